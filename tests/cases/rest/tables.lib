/* Written tables of the rest bench tests, made up by hand */
library (rest_tables) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.2, 0.8") ;
    index_2 ("0.005, 0.05") ;
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.8") ;
    index_2 ("0.005, 0.05") ;
  }
  cell ("sky130_fd_sc_hd__inv_8") {
    pin ("A") {
      direction : input ;
    }
    pin ("Y") {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_3x2") {
          index_1 ("0.05, 0.2, 0.8") ;
          index_2 ("0.005, 0.05") ;
          values ("0.021, 0.083", \
                  "0.044, 0.112", \
                  "0.101, 0.205") ;
        }
        cell_fall ("delay_3x2") {
          index_1 ("0.05, 0.2, 0.8") ;
          index_2 ("0.005, 0.05") ;
          values ("0.017, 0.061", \
                  "0.035, 0.087", \
                  "0.072, 0.156") ;
        }
        rise_transition ("delay_3x2") {
          index_1 ("0.05, 0.2, 0.8") ;
          index_2 ("0.005, 0.05") ;
          values ("0.024, 0.131", \
                  "0.052, 0.148", \
                  "0.163, 0.242") ;
        }
        fall_transition ("delay_3x2") {
          index_1 ("0.05, 0.2, 0.8") ;
          index_2 ("0.005, 0.05") ;
          values ("0.016, 0.086", \
                  "0.041, 0.101", \
                  "0.126, 0.182") ;
        }
      }
    }
  }
  cell ("test__nand2") {
    pin ("A") {
      direction : input ;
    }
    pin ("B") {
      direction : input ;
    }
    pin ("Y") {
      direction : output ;
      function : "!(A&B)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        when : "B" ;
        cell_rise ("delay_3x2") {
          values ("0.011, 0.012", "0.013, 0.014", "0.015, 0.016") ;
        }
        cell_fall ("delay_3x2") {
          values ("0.021, 0.022", "0.023, 0.024", "0.025, 0.026") ;
        }
        rise_transition ("delay_3x2") {
          values ("0.031, 0.032", "0.033, 0.034", "0.035, 0.036") ;
        }
        fall_transition ("delay_3x2") {
          values ("0.041, 0.042", "0.043, 0.044", "0.045, 0.046") ;
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_3x2") {
          values ("0.051, 0.052", "0.053, 0.054", "0.055, 0.056") ;
        }
        cell_fall ("delay_3x2") {
          values ("0.061, 0.062", "0.063, 0.064", "0.065, 0.066") ;
        }
        rise_transition ("delay_3x2") {
          values ("0.071, 0.072", "0.073, 0.074", "0.075, 0.076") ;
        }
        fall_transition ("delay_3x2") {
          values ("0.081, 0.082", "0.083, 0.084", "0.085, 0.086") ;
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise ("delay_3x2") {
          values ("0.091, 0.092", "0.093, 0.094", "0.095, 0.096") ;
        }
        cell_fall ("delay_3x2") {
          values ("0.101, 0.102", "0.103, 0.104", "0.105, 0.106") ;
        }
        rise_transition ("delay_3x2") {
          values ("0.111, 0.112", "0.113, 0.114", "0.115, 0.116") ;
        }
        fall_transition ("delay_3x2") {
          values ("0.121, 0.122", "0.123, 0.124", "0.125, 0.126") ;
        }
      }
    }
  }
  cell ("test__narrow") {
    pin ("A") {
      direction : input ;
    }
    pin ("Y") {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_2x2") {
          values ("0.011, 0.012", "0.013, 0.014") ;
        }
        cell_fall ("delay_2x2") {
          values ("0.021, 0.022", "0.023, 0.024") ;
        }
        rise_transition ("delay_2x2") {
          values ("0.031, 0.032", "0.033, 0.034") ;
        }
        fall_transition ("delay_2x2") {
          values ("0.041, 0.042", "0.043, 0.044") ;
        }
      }
    }
  }
}
