/* Written for SWEPT's tests: a library header with a time unit no tool
   knows, to check that SWEPT refuses it by name.  Not a kit file. */
library (bad_header) {
  delay_model : table_lookup;
  time_unit : "1parsec";
  voltage_unit : "1V";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 50;
  nom_voltage : 0.7;
  nom_temperature : 25;
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
  }
}
