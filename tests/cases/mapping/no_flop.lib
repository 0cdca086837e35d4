/* ------------------------------------------------------------------ */
/* no_flop.lib: one buffer and no sequential cell                     */
/* ------------------------------------------------------------------ */
library (no_flop) {
  delay_model          : table_lookup ;
  time_unit            : "1ns" ;
  voltage_unit         : "1V" ;
  current_unit         : "1mA" ;
  leakage_power_unit   : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_process          : 1.0 ;
  nom_temperature      : 25.0 ;
  nom_voltage          : 1.80 ;

  cell (probe_buf) {
    area : 5.0 ;
    pin (A) {
      direction   : input ;
      capacitance : 0.002 ;
    }
    pin (X) {
      direction : output ;
      function  : "A" ;
      timing () {
        related_pin     : "A" ;
        timing_sense    : positive_unate ;
        cell_rise (scalar)       { values ("0.10") ; }
        cell_fall (scalar)       { values ("0.10") ; }
        rise_transition (scalar) { values ("0.05") ; }
        fall_transition (scalar) { values ("0.05") ; }
      }
    }
  }
}
