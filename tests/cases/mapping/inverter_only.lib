/* Inverter alone, which ABC cannot map onto */
library ("mapping_inverter_only") {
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
}
