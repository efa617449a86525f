library (compare_voltage_template) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (slew_2x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.1") ;
    index_2 ("0.001, 0.01, 0.1") ;
  }
  lu_table_template (volt_2x3) {
    variable_1 : input_net_transition ;
    variable_2 : voltage ;
    index_1 ("0.01, 0.1") ;
    index_2 ("0.001, 0.01, 0.1") ;
  }
  lu_table_template (pin_2x3) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.1") ;
    index_2 ("0.001, 0.01, 0.1") ;
  }
  cell (test__inv) {
    pin (A) {
      direction : input ;
    }
    pin (B) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      timing () {
        related_pin : "A" ;
        cell_rise (volt_2x3) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.010, 0.020, 0.040", \
                  "0.020, 0.040, 0.080") ;
        }
        cell_fall (slew_2x3) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.050, 0.060, 0.080", \
                  "0.070, 0.090, 0.120") ;
        }
      }
    }
  }
}
