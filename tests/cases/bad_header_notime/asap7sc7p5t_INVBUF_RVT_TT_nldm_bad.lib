/* Written for SWEPT's tests: a library header without a time_unit, to
   check that SWEPT names the file and the line of the library group.
   Not a kit file. */
library (bad_header_notime) {
  delay_model : table_lookup;
  voltage_unit : "1V";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 50;
  nom_voltage : 0.7;
  nom_temperature : 25;
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
  }
}
