/* Every attribute form that the parser reads */
library (forms) {
    define(def_sim_opt,library,string);
    define(sim_opt, timing, string);
    technology("cmos");
    time_unit : "1ns";
    delay_model : table_lookup;
    nom_voltage : 1.80 ;
    no_semicolon : plain
    quoted_no_semicolon : "x y"
    escaped : "say \"hi\"";
    commented : 5 /* volts */ ;
    capacitive_load_unit(1.0, "pf");
    library_features(report_delay_calculation)
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        index_1("1, 2");
    }
    cell (buf)
    {
        leakage_power () { value : 0.01; when : "A"; }
        pin ("X") {
            function : "(A)"
            timing () {
                cell_rise ("del_1_2_2") {
                    values("0.1, 0.2", \
                        "0.3, 0.4");
                }
            }
        }
    }
}
