/* time_unit runs on into the next attribute */
library (bad) {
    delay_model : table_lookup;
    time_unit : "1ns" voltage_unit : "1V";
}
