/* the tt library's units and thresholds, and detff_c_x1 with its setup_rising table of D but no hold table */
library (esguard_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
    index_2 ("0.0186, 0.51636, 2.5074");
  }
  cell (detff_c_x1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ("0.0580781, -0.0698346, -0.249047", "0.214416, 0.0555097, -0.152147", \
                  "1.28969, 0.91932, 0.345186");
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ("0.0580781, -0.0698346, -0.249047", "0.214416, 0.0555097, -0.152147", \
                  "1.28969, 0.91932, 0.345186");
        }
      }
    }
  }
}
