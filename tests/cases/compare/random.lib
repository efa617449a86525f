library (compare_random) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (slew_2x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.1") ;
    index_2 ("0.001, 0.01, 0.1") ;
  }
  lu_table_template (load_3x3) {
    variable_1 : total_output_net_capacitance ;
    variable_2 : input_net_transition ;
    index_1 ("0.001, 0.01, 0.1") ;
    index_2 ("0.01, 0.1, 0.5") ;
  }
  cell (test__inv) {
    pin (A) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (slew_2x3) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.0101, 0.0204, 0.0412", \
                  "0.0208, 0.0420, 0.0880") ;
        }
        cell_fall (slew_2x3) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.056, 0.0612, 0.0832", \
                  "0.0742, 0.0972, 0.1212") ;
        }
        rise_transition (slew_2x3) {
          values ("0.0204, 0.0309, 0.040", \
                  "0.0404, 0.052, 0.105") ;
        }
        fall_transition (slew_2x3) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.00111, 0.00199, 0.0303", \
                  "0.0404, 0.0510, 0.0606") ;
        }
      }
    }
  }
  cell (test__nand2) {
    pin (A) {
      direction : input ;
    }
    pin (B) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A&B)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (load_3x3) {
          index_1 ("0.001, 0.01, 0.1") ;
          index_2 ("0.01, 0.1, 0.5") ;
          values ("0.0206, 0.0303, 0.0510", \
                  "0.0318, 0.0420, 0.0624", \
                  "0.0872, 0.0963, 0.1188") ;
        }
        cell_fall (load_3x3) {
          index_1 ("0.001, 0.01, 0.1") ;
          index_2 ("0.01, 0.1, 0.5") ;
          values ("0.020, 0.025, 0.040", \
                  "0.030, 0.035, 0.050", \
                  "0.070, 0.075, 0.090") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        cell_rise (load_3x3) {
          index_1 ("0.001, 0.01, 0.1") ;
          index_2 ("0.01, 0.1, 0.5") ;
          values ("0.0025, 0.0015, 0.0029", \
                  "0.0021, 0.0022, 0.0023", \
                  "0.0011, 0.002, 0.0028") ;
        }
        cell_fall (load_3x3) {
          index_1 ("0.001, 0.01, 0.1") ;
          index_2 ("0.01, 0.1, 0.5") ;
          values ("0.020, 0.025, 0.040", \
                  "0.030, 0.035, 0.050", \
                  "0.070, 0.075, 0.090") ;
        }
      }
    }
  }
}
