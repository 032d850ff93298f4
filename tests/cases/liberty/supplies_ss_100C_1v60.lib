/* The supply attributes of a library at ss_100C_1v60, as the writer puts them */
library ("pufade_ss_100C_1v60") {
    operating_conditions ("ss_100C_1v60") {
        process : 1.000000000;
        voltage : 1.600000000;
        temperature : 100.0000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_100C_1v60";
    nom_process : 1.000000000;
    nom_voltage : 1.600000000;
    nom_temperature : 100.0000000;
    voltage_map("VSS", 0.000000000);
    voltage_map("KAPWR", 1.600000000);
    voltage_map("LOWLVPWR", 1.600000000);
    voltage_map("VGND", 0.000000000);
    voltage_map("VNB", 0.000000000);
    voltage_map("VPB", 1.600000000);
    voltage_map("VPWR", 1.600000000);
    voltage_map("VPWRIN", 1.600000000);
}
