library (bad) {
    time_unit : "1ns";
    /* never closed
    voltage_unit : "1V";
}
