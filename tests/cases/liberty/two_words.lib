library (bad) {
    time_unit : "1ns";
    default_wire_load_mode : top voltage_unit : 1V;
}
