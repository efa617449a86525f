library (compare_fresh) {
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
          values ("0.010, 0.020, 0.040", \
                  "0.020, 0.040, 0.080") ;
        }
        cell_fall (slew_2x3) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.050, 0.060, 0.080", \
                  "0.070, 0.090, 0.120") ;
        }
        rise_transition (slew_2x3) {
          values ("0.020, 0.030, 0.050", \
                  "0.040, 0.050, 0.100") ;
        }
        fall_transition (slew_2x3) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.00101, 0.00099, 0.030", \
                  "0.040, 0.050, 0.060") ;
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
          values ("0.020, 0.030, 0.050", \
                  "0.030, 0.040, 0.060", \
                  "0.080, 0.090, 0.110") ;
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
          values ("0.0005, -0.0005, 0.0009", \
                  "0.0001, 0.0002, 0.0003", \
                  "-0.0009, 0.0, 0.0008") ;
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
