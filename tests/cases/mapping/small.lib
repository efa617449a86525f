/* Small library for mapping, with made-up tables */
library ("mapping_small") {
  technology ("cmos") ;
  delay_model : "table_lookup" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, "pf") ;
  nom_process : 1.0 ;
  nom_temperature : 25.0 ;
  nom_voltage : 1.8 ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 1.0") ;
    index_2 ("0.001, 0.1") ;
  }

  cell ("test__inv") {
    area : 3.0 ;
    pin ("A") {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin ("Y") {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.1 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_2x2") {
          values ("0.0370, 0.4330", \
                  "0.3340, 0.7300") ;
        }
        cell_fall ("delay_2x2") {
          values ("0.0255, 0.3225", \
                  "0.2730, 0.5700") ;
        }
        rise_transition ("delay_2x2") {
          values ("0.0400, 0.8320", \
                  "0.2380, 1.0300") ;
        }
        fall_transition ("delay_2x2") {
          values ("0.0328, 0.6268", \
                  "0.2110, 0.8050") ;
        }
      }
    }
  }

  cell ("test__nand2") {
    area : 4.0 ;
    pin ("A") {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin ("B") {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin ("Y") {
      direction : output ;
      function : "!(A&B)" ;
      max_capacitance : 0.1 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_2x2") {
          values ("0.0420, 0.4380", \
                  "0.3390, 0.7350") ;
        }
        cell_fall ("delay_2x2") {
          values ("0.0305, 0.3275", \
                  "0.2780, 0.5750") ;
        }
        rise_transition ("delay_2x2") {
          values ("0.0450, 0.8370", \
                  "0.2430, 1.0350") ;
        }
        fall_transition ("delay_2x2") {
          values ("0.0378, 0.6318", \
                  "0.2160, 0.8100") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_2x2") {
          values ("0.0470, 0.4430", \
                  "0.3440, 0.7400") ;
        }
        cell_fall ("delay_2x2") {
          values ("0.0355, 0.3325", \
                  "0.2830, 0.5800") ;
        }
        rise_transition ("delay_2x2") {
          values ("0.0500, 0.8420", \
                  "0.2480, 1.0400") ;
        }
        fall_transition ("delay_2x2") {
          values ("0.0428, 0.6368", \
                  "0.2210, 0.8150") ;
        }
      }
    }
  }

  cell ("test__buf") {
    area : 5.0 ;
    pin ("A") {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin ("Y") {
      direction : output ;
      function : "A" ;
      max_capacitance : 0.1 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise ("delay_2x2") {
          values ("0.0670, 0.4630", \
                  "0.3640, 0.7600") ;
        }
        cell_fall ("delay_2x2") {
          values ("0.0555, 0.3525", \
                  "0.3030, 0.6000") ;
        }
        rise_transition ("delay_2x2") {
          values ("0.0700, 0.8620", \
                  "0.2680, 1.0600") ;
        }
        fall_transition ("delay_2x2") {
          values ("0.0628, 0.6568", \
                  "0.2410, 0.8350") ;
        }
      }
    }
  }
}
