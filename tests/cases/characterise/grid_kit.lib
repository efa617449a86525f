/* The hd inv_8 on the first interval of each kit axis, a 2 by 2 grid, so that the grid command settles
   in a few short ngspice runs; delays and transitions are made up */
library ("grid_kit__tt_025C_1v80") {
    define (default_arc_mode, library, string) ;
    technology ("cmos") ;
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    leakage_power_unit : "1nW" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    capacitive_load_unit (1.0000, "pf") ;
    default_max_transition : 1.2500 ;
    default_arc_mode : "worst_edges" ;
    default_operating_conditions : "tt_025C_1v80" ;
    operating_conditions ("ss_n40C_1v44") {
        voltage : 1.4400 ;
        process : 1.0000 ;
        temperature : -40.000 ;
    }
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000 ;
        process : 1.0000 ;
        temperature : 25.000 ;
        tree_type : "balanced_tree" ;
    }
    wire_load ("Small") {
        capacitance : 1.0e-05 ;
        fanout_length (1, 20.0) ;
    }
    default_wire_load : "Small" ;
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1 ("1, 2") ;
        index_2 ("1, 2") ;
    }
    voltage_map ("VPWR", 1.8000) ;
    voltage_map ("VGND", 0.0000) ;
    voltage_map ("VNB", 0.0000) ;
    voltage_map ("VPB", 1.8000) ;
    input_threshold_pct_fall : 50.000 ;
    input_threshold_pct_rise : 50.000 ;
    nom_process : 1.0000 ;
    nom_temperature : 25.000 ;
    nom_voltage : 1.8000 ;
    output_threshold_pct_fall : 50.000 ;
    output_threshold_pct_rise : 50.000 ;
    slew_derate_from_library : 0.6000 ;
    slew_lower_threshold_pct_fall : 20.000 ;
    slew_lower_threshold_pct_rise : 20.000 ;
    slew_upper_threshold_pct_fall : 80.000 ;
    slew_upper_threshold_pct_rise : 80.000 ;

    cell ("sky130_fd_sc_hd__inv_8") {
        area : 11.260800 ;
        pin ("A") {
            capacitance : 0.0177 ;
            direction : "input" ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "(!A)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100, 0.0231") ;
                    index_2 ("0.0005, 0.0018") ;
                    values ("0.01, 0.02", "0.03, 0.04") ;
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100, 0.0231") ;
                    index_2 ("0.0005, 0.0018") ;
                    values ("0.01, 0.02", "0.03, 0.04") ;
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.0100, 0.0231") ;
                    index_2 ("0.0005, 0.0018") ;
                    values ("0.01, 0.02", "0.03, 0.04") ;
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.0100, 0.0231") ;
                    index_2 ("0.0005, 0.0018") ;
                    values ("0.01, 0.02", "0.03, 0.04") ;
                }
            }
        }
    }
}
