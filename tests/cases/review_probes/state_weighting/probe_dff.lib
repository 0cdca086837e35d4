/* ------------------------------------------------------------------ */
/* probe_dff.lib: two probe flops, CLK energy by state                */
/* ------------------------------------------------------------------ */
library (probe_dff_lib) {
  delay_model                 : table_lookup ;
  time_unit                   : "1ns" ;
  voltage_unit                : "1V" ;
  current_unit                : "1mA" ;
  pulling_resistance_unit     : "1kohm" ;
  leakage_power_unit          : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_process                 : 1.0 ;
  nom_temperature             : 25.0 ;
  nom_voltage                 : 1.80 ;
  input_threshold_pct_rise    : 50 ;
  input_threshold_pct_fall    : 50 ;
  output_threshold_pct_rise   : 50 ;
  output_threshold_pct_fall   : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  voltage_map (VPWR, 1.80) ;
  voltage_map (VGND, 0.00) ;
  operating_conditions (tt) {
    process     : 1.0 ;
    temperature : 25.0 ;
    voltage     : 1.80 ;
  }
  default_operating_conditions : tt ;

  cell (probe_dff) {
    area               : 20.0 ;
    cell_leakage_power : 0.0 ;
    pg_pin (VPWR) {
      pg_type      : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type      : primary_ground ;
      voltage_name : VGND ;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK" ;
      next_state : "D" ;
    }

    pin (CLK) {
      direction      : input ;
      clock          : true ;
      capacitance    : 0.0 ;
      related_ground_pin : VGND ;
      related_power_pin  : VPWR ;

      /* held-Q clock energy, D equal to Q */
      internal_power () {
        when           : "D&Q" ;
        related_pg_pin : VPWR ;
        rise_power (scalar) { values ("0.010") ; }
        fall_power (scalar) { values ("0.020") ; }
      }
      internal_power () {
        when           : "!D&!Q" ;
        related_pg_pin : VPWR ;
        rise_power (scalar) { values ("0.010") ; }
        fall_power (scalar) { values ("0.020") ; }
      }

      /* CLK fall only, D not equal to Q */
      internal_power () {
        when           : "D&!Q" ;
        related_pg_pin : VPWR ;
        fall_power (scalar) { values ("0.020") ; }
      }
      internal_power () {
        when           : "!D&Q" ;
        related_pg_pin : VPWR ;
        fall_power (scalar) { values ("0.020") ; }
      }
    }

    pin (D) {
      direction      : input ;
      capacitance    : 0.0 ;
      related_ground_pin : VGND ;
      related_power_pin  : VPWR ;
      timing () {
        related_pin     : "CLK" ;
        timing_type     : setup_rising ;
        rise_constraint (scalar) { values ("0.1") ; }
        fall_constraint (scalar) { values ("0.1") ; }
      }
      timing () {
        related_pin     : "CLK" ;
        timing_type     : hold_rising ;
        rise_constraint (scalar) { values ("0.0") ; }
        fall_constraint (scalar) { values ("0.0") ; }
      }
    }

    pin (Q) {
      direction      : output ;
      function       : "IQ" ;
      related_ground_pin : VGND ;
      related_power_pin  : VPWR ;
      timing () {
        related_pin     : "CLK" ;
        timing_type     : rising_edge ;
        timing_sense    : non_unate ;
        cell_rise (scalar)       { values ("0.3") ; }
        cell_fall (scalar)       { values ("0.3") ; }
        rise_transition (scalar) { values ("0.1") ; }
        fall_transition (scalar) { values ("0.1") ; }
      }

      /* whole CLK rise event, clock share included */
      internal_power () {
        related_pin    : "CLK" ;
        related_pg_pin : VPWR ;
        rise_power (scalar) { values ("0.030") ; }
        fall_power (scalar) { values ("0.030") ; }
      }
    }
  }

  cell (probe_dff_split) {
    area               : 20.0 ;
    cell_leakage_power : 0.0 ;
    pg_pin (VPWR) {
      pg_type      : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type      : primary_ground ;
      voltage_name : VGND ;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK" ;
      next_state : "D" ;
    }

    pin (CLK) {
      direction      : input ;
      clock          : true ;
      capacitance    : 0.0 ;
      related_ground_pin : VGND ;
      related_power_pin  : VPWR ;

      /* held-Q clock energy, every D and Q state */
      internal_power () {
        related_pg_pin : VPWR ;
        rise_power (scalar) { values ("0.010") ; }
        fall_power (scalar) { values ("0.020") ; }
      }
    }

    pin (D) {
      direction      : input ;
      capacitance    : 0.0 ;
      related_ground_pin : VGND ;
      related_power_pin  : VPWR ;
      timing () {
        related_pin     : "CLK" ;
        timing_type     : setup_rising ;
        rise_constraint (scalar) { values ("0.1") ; }
        fall_constraint (scalar) { values ("0.1") ; }
      }
      timing () {
        related_pin     : "CLK" ;
        timing_type     : hold_rising ;
        rise_constraint (scalar) { values ("0.0") ; }
        fall_constraint (scalar) { values ("0.0") ; }
      }
    }

    pin (Q) {
      direction      : output ;
      function       : "IQ" ;
      related_ground_pin : VGND ;
      related_power_pin  : VPWR ;
      timing () {
        related_pin     : "CLK" ;
        timing_type     : rising_edge ;
        timing_sense    : non_unate ;
        cell_rise (scalar)       { values ("0.3") ; }
        cell_fall (scalar)       { values ("0.3") ; }
        rise_transition (scalar) { values ("0.1") ; }
        fall_transition (scalar) { values ("0.1") ; }
      }

      /* CLK rise event less the held-Q clock energy */
      internal_power () {
        related_pin    : "CLK" ;
        related_pg_pin : VPWR ;
        rise_power (scalar) { values ("0.020") ; }
        fall_power (scalar) { values ("0.020") ; }
      }
    }
  }
}
