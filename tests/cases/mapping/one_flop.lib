/* ------------------------------------------------------------------ */
/* one_flop.lib: one positive-edge D flip-flop                        */
/* ------------------------------------------------------------------ */
library (one_flop) {
  delay_model          : table_lookup ;
  time_unit            : "1ns" ;
  voltage_unit         : "1V" ;
  current_unit         : "1mA" ;
  leakage_power_unit   : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_process          : 1.0 ;
  nom_temperature      : 25.0 ;
  nom_voltage          : 1.80 ;

  cell (probe_dff) {
    area : 20.0 ;
    ff (IQ, IQN) {
      clocked_on : "CLK" ;
      next_state : "D" ;
    }
    pin (CLK) {
      direction   : input ;
      clock       : true ;
      capacitance : 0.002 ;
    }
    pin (D) {
      direction   : input ;
      capacitance : 0.002 ;
    }
    pin (Q) {
      direction : output ;
      function  : "IQ" ;
      timing () {
        related_pin     : "CLK" ;
        timing_type     : rising_edge ;
        timing_sense    : non_unate ;
        cell_rise (scalar)       { values ("0.30") ; }
        cell_fall (scalar)       { values ("0.30") ; }
        rise_transition (scalar) { values ("0.10") ; }
        fall_transition (scalar) { values ("0.10") ; }
      }
    }
  }
}
