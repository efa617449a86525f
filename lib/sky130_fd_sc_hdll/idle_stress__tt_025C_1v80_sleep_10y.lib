/* idle-stress liberty --library sky130_fd_sc_hdll --corner tt_025C_1v80_sleep_10y (every table from the project's own ngspice runs) */
library ("idle_stress__tt_025C_1v80_sleep_10y") {
  technology ("cmos") ;
  delay_model : "table_lookup" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  leakage_power_unit : "1nW" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  default_cell_leakage_power : 0.0000000000 ;
  default_fanout_load : 1.0000000000 ;
  default_inout_pin_cap : 0.0000000000 ;
  default_input_pin_cap : 0.0000000000 ;
  default_max_transition : 1.5000000000 ;
  default_output_pin_cap : 0.0000000000 ;
  default_leakage_power_density : 0.0000000000 ;
  input_threshold_pct_fall : 50.000000000 ;
  input_threshold_pct_rise : 50.000000000 ;
  nom_process : 1.0000000000 ;
  nom_temperature : 25.000000000 ;
  nom_voltage : 1.8000000000 ;
  output_threshold_pct_fall : 50.000000000 ;
  output_threshold_pct_rise : 50.000000000 ;
  slew_derate_from_library : 0.7500000000 ;
  slew_lower_threshold_pct_fall : 20.000000000 ;
  slew_lower_threshold_pct_rise : 20.000000000 ;
  slew_upper_threshold_pct_fall : 80.00000000 ;
  slew_upper_threshold_pct_rise : 80.00000000 ;
  capacitive_load_unit (1.0000000000, "pf") ;
  voltage_map ("VPWR", 1.8000000000) ;
  voltage_map ("VGND", 0.0000000000) ;
  voltage_map ("VNB", 0.0000000000) ;
  voltage_map ("VPB", 1.8000000000) ;
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8000000000 ;
    process : 1.0000000000 ;
    temperature : 25.000000000 ;
    tree_type : "balanced_tree" ;
  }
  default_operating_conditions : "tt_025C_1v80" ;
  lu_table_template ("delay_11x12") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
    index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
  }
  lu_table_template ("delay_12x13") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
    index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
  }

  cell ("sky130_fd_sc_hdll__nand3_1") {
    area : 6.256 ;
    cell_leakage_power : 0.00033770606 ;
    leakage_power () {
      when : "!A&!B&!C" ;
      value : 4.22428e-05 ;
    }
    leakage_power () {
      when : "!A&!B&C" ;
      value : 4.23521e-05 ;
    }
    leakage_power () {
      when : "!A&B&!C" ;
      value : 4.99632e-05 ;
    }
    leakage_power () {
      when : "!A&B&C" ;
      value : 7.00986e-05 ;
    }
    leakage_power () {
      when : "A&!B&!C" ;
      value : 8.06371e-05 ;
    }
    leakage_power () {
      when : "A&!B&C" ;
      value : 9.79857e-05 ;
    }
    leakage_power () {
      when : "A&B&!C" ;
      value : 0.000137649 ;
    }
    leakage_power () {
      when : "A&B&C" ;
      value : 0.00218072 ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
      voltage_name : "VPWR" ;
    }
    pg_pin ("VGND") {
      pg_type : primary_ground ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VPB") {
      pg_type : nwell ;
      voltage_name : "VPB" ;
    }
    pg_pin ("VNB") {
      pg_type : pwell ;
      voltage_name : "VNB" ;
    }
    pin ("A") {
      direction : input ;
      capacitance : 0.0022129861 ;
      rise_capacitance : 0.0022123278 ;
      fall_capacitance : 0.0022136444 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B") {
      direction : input ;
      capacitance : 0.0021696972 ;
      rise_capacitance : 0.0021849111 ;
      fall_capacitance : 0.0021544833 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("C") {
      direction : input ;
      capacitance : 0.0021644889 ;
      rise_capacitance : 0.0021826278 ;
      fall_capacitance : 0.00214635 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("Y") {
      direction : output ;
      function : "(!A) | (!B) | (!C)" ;
      max_capacitance : 0.0995736 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0218229, 0.0242476, 0.0278472, 0.0331862, 0.0411729, 0.0532765, 0.0718208, 0.100426, 0.144729, 0.213483, 0.320282, 0.744219", \
            "0.0258372, 0.0282281, 0.03184, 0.0372662, 0.0454087, 0.0576946, 0.0764067, 0.105154, 0.149567, 0.218399, 0.325253, 0.74925", \
            "0.0362825, 0.0385477, 0.0420362, 0.047383, 0.0555356, 0.0679383, 0.0868369, 0.115786, 0.160375, 0.229349, 0.336308, 0.76043", \
            "0.0454321, 0.0481736, 0.0518762, 0.057117, 0.0651889, 0.077565, 0.0965076, 0.125547, 0.170246, 0.239321, 0.34636, 0.770584", \
            "0.0568308, 0.0603315, 0.0651798, 0.0717192, 0.0802163, 0.0924948, 0.111407, 0.140493, 0.185285, 0.254471, 0.361611, 0.785974", \
            "0.0713067, 0.0758232, 0.0820669, 0.0904543, 0.101437, 0.115523, 0.134372, 0.163426, 0.208265, 0.277541, 0.384791, 0.80933", \
            "0.0895676, 0.0954288, 0.10352, 0.114367, 0.128522, 0.146569, 0.169228, 0.198604, 0.243406, 0.312724, 0.42006, 0.844799", \
            "0.112517, 0.120114, 0.130612, 0.14469, 0.163032, 0.186347, 0.21545, 0.25139, 0.297139, 0.366417, 0.473785, 0.898692", \
            "0.141416, 0.151189, 0.164745, 0.182976, 0.206763, 0.236993, 0.274628, 0.320844, 0.377246, 0.448315, 0.555637, 0.980611", \
            "0.178194, 0.190595, 0.207891, 0.23129, 0.261998, 0.301156, 0.349941, 0.409727, 0.482281, 0.570102, 0.68032, 1.10523", \
            "0.225839, 0.241307, 0.263028, 0.292651, 0.331866, 0.382246, 0.445358, 0.522845, 0.616705, 0.729697, 0.865732, 1.29479") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0246853, 0.0272915, 0.0312292, 0.0371725, 0.0461831, 0.0599513, 0.0811436, 0.113924, 0.164763, 0.243711, 0.366384, 0.853408", \
            "0.0268157, 0.0294908, 0.0335403, 0.0396406, 0.0488381, 0.0627924, 0.0841439, 0.117046, 0.167972, 0.24698, 0.369693, 0.85676", \
            "0.0337926, 0.0363134, 0.0402792, 0.0463985, 0.0557152, 0.0698596, 0.0914283, 0.124531, 0.175617, 0.254744, 0.37754, 0.864701", \
            "0.0396092, 0.0427129, 0.0471433, 0.0532651, 0.0624853, 0.0766527, 0.0982997, 0.13151, 0.182701, 0.261915, 0.384775, 0.872013", \
            "0.0463228, 0.0501109, 0.0555023, 0.0630065, 0.0732408, 0.0873383, 0.108984, 0.142258, 0.193543, 0.272853, 0.395793, 0.883133", \
            "0.0538537, 0.0585207, 0.065147, 0.0743433, 0.0868251, 0.103476, 0.125624, 0.158851, 0.210172, 0.289555, 0.412575, 0.900034", \
            "0.0618504, 0.067647, 0.0758576, 0.0872214, 0.10259, 0.122987, 0.149687, 0.18453, 0.235737, 0.315108, 0.438166, 0.925733", \
            "0.0696584, 0.0768862, 0.0871158, 0.10124, 0.120293, 0.145475, 0.17826, 0.220569, 0.275137, 0.354293, 0.477259, 0.964835", \
            "0.076187, 0.0852002, 0.0979509, 0.115555, 0.139268, 0.170533, 0.211076, 0.263088, 0.329483, 0.414516, 0.537116, 1.02439", \
            "0.0797075, 0.0909038, 0.106763, 0.128672, 0.158191, 0.197106, 0.247466, 0.311813, 0.39348, 0.496985, 0.628945, 1.11523", \
            "0.0775003, 0.0913443, 0.110974, 0.138115, 0.174768, 0.223135, 0.28577, 0.365706, 0.466783, 0.594099, 0.754676, 1.25407") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.022151467, 0.025934, 0.031816267, 0.040957067, 0.055166133, 0.0772496, 0.11157347, 0.16492547, 0.24786, 0.37678133, 0.57718933, 1.3730173", \
            "0.0221508, 0.025936267, 0.031816267, 0.040958133, 0.055168933, 0.077251867, 0.1115744, 0.1649268, 0.24786107, 0.37678133, 0.57718933, 1.37302", \
            "0.023696267, 0.026868133, 0.032114533, 0.040962533, 0.055169067, 0.0772556, 0.1115828, 0.164932, 0.24786267, 0.376784, 0.577192, 1.3730187", \
            "0.028722933, 0.031227867, 0.035560533, 0.043038667, 0.055772, 0.077253333, 0.11158533, 0.16493333, 0.24787067, 0.37678667, 0.57719467, 1.3730267", \
            "0.037456, 0.040384, 0.043868, 0.049829333, 0.060592, 0.079489333, 0.11173867, 0.164944, 0.24788133, 0.37679733, 0.57719867, 1.3730147", \
            "0.048228, 0.051716, 0.056656, 0.063538667, 0.072430667, 0.088176, 0.11657333, 0.16573467, 0.24788, 0.37681733, 0.57721333, 1.3730227", \
            "0.063037333, 0.067350667, 0.073373333, 0.08164, 0.092837333, 0.10751333, 0.13105333, 0.17419867, 0.24972533, 0.37682667, 0.57720533, 1.3730267", \
            "0.082817333, 0.088326667, 0.095937333, 0.106224, 0.11988, 0.13789733, 0.16151867, 0.197312, 0.26346133, 0.38014267, 0.57721333, 1.373056", \
            "0.10850533, 0.11573733, 0.12567333, 0.13893067, 0.15621067, 0.178432, 0.20703733, 0.24419733, 0.29942, 0.401644, 0.58262267, 1.3730867", \
            "0.141256, 0.15083467, 0.164008, 0.18147467, 0.20397867, 0.23239867, 0.268008, 0.313036, 0.37091333, 0.45669333, 0.61538667, 1.37312", \
            "0.18301333, 0.19545333, 0.21276, 0.23586667, 0.26564, 0.30297333, 0.34884, 0.40525333, 0.47558667, 0.56522667, 0.69878667, 1.3847067") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.027038533, 0.031193333, 0.037635867, 0.047624267, 0.063116533, 0.087159867, 0.12449733, 0.1825076, 0.2726572, 0.41277733, 0.63058533, 1.4954747", \
            "0.026904, 0.0311064, 0.037591333, 0.047604933, 0.063114667, 0.0871608, 0.12449893, 0.182508, 0.27265733, 0.41277867, 0.630584, 1.495476", \
            "0.0282264, 0.031906667, 0.037836533, 0.0474096, 0.062953333, 0.087138933, 0.12450387, 0.18250933, 0.27266, 0.41278, 0.63058667, 1.4954733", \
            "0.033097333, 0.0362384, 0.041401733, 0.049901867, 0.063968, 0.087062667, 0.124484, 0.18252133, 0.272668, 0.41278533, 0.63058933, 1.4954827", \
            "0.03884, 0.043085333, 0.049322667, 0.057148, 0.069477333, 0.090292, 0.12514, 0.18249333, 0.27268133, 0.412784, 0.63059333, 1.4954867", \
            "0.047566667, 0.052166667, 0.058849333, 0.068474667, 0.082130667, 0.10039333, 0.13155733, 0.184552, 0.27263467, 0.412816, 0.63060133, 1.4954853", \
            "0.060273333, 0.065588, 0.073185333, 0.083898667, 0.098904, 0.11988933, 0.148528, 0.19575733, 0.27694533, 0.41281067, 0.63063867, 1.4955027", \
            "0.077513333, 0.083986667, 0.093076, 0.10562933, 0.122816, 0.146312, 0.178564, 0.22296, 0.29522267, 0.42034533, 0.63067867, 1.4955013", \
            "0.10020667, 0.108284, 0.119528, 0.13487467, 0.15542667, 0.182804, 0.21947067, 0.26919333, 0.337776, 0.44920533, 0.64285333, 1.495568", \
            "0.12988267, 0.14000133, 0.15410667, 0.17323733, 0.19860667, 0.23179733, 0.27510267, 0.33214533, 0.40880267, 0.51464667, 0.687228, 1.4957867", \
            "0.16878, 0.181484, 0.19915467, 0.22314933, 0.25488, 0.29604, 0.34886667, 0.41672, 0.50530667, 0.62344, 0.78702667, 1.5234533") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.030433, 0.0326234, 0.035968, 0.0410744, 0.0488858, 0.0608778, 0.0793601, 0.107938, 0.152226, 0.220958, 0.327707, 0.75136", \
            "0.0344674, 0.0367086, 0.0401232, 0.0453207, 0.0532377, 0.0653374, 0.083917, 0.112575, 0.156923, 0.225698, 0.332477, 0.756164", \
            "0.0446336, 0.0468789, 0.0503171, 0.0555616, 0.0635634, 0.0757802, 0.0944988, 0.123294, 0.167761, 0.236628, 0.343475, 0.767241", \
            "0.0544397, 0.0566558, 0.0600658, 0.0652923, 0.0732905, 0.0855331, 0.104302, 0.133168, 0.177712, 0.246648, 0.353548, 0.777382", \
            "0.0687325, 0.0713509, 0.0751281, 0.0803971, 0.0883489, 0.100568, 0.119352, 0.148264, 0.192875, 0.261887, 0.368856, 0.792782", \
            "0.0869769, 0.090321, 0.0951306, 0.101902, 0.111194, 0.123703, 0.142446, 0.171361, 0.216012, 0.285086, 0.392127, 0.81617", \
            "0.11025, 0.114549, 0.120743, 0.129436, 0.141331, 0.157172, 0.17781, 0.206686, 0.251327, 0.320434, 0.427527, 0.851701", \
            "0.139746, 0.145307, 0.153308, 0.164541, 0.179889, 0.200271, 0.226688, 0.260316, 0.305214, 0.374297, 0.481405, 0.905678", \
            "0.176981, 0.184153, 0.194504, 0.209053, 0.228926, 0.255294, 0.289373, 0.332493, 0.38633, 0.456356, 0.56344, 0.987707", \
            "0.224008, 0.233214, 0.246521, 0.265291, 0.290989, 0.325139, 0.369265, 0.424988, 0.494128, 0.579213, 0.688274, 1.11247", \
            "0.283832, 0.295504, 0.312461, 0.336441, 0.369448, 0.41352, 0.470618, 0.542799, 0.632168, 0.741561, 0.874729, 1.30217") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0312315, 0.0337747, 0.0376301, 0.0434828, 0.0524099, 0.0661117, 0.0872564, 0.120004, 0.170821, 0.249756, 0.372419, 0.85943", \
            "0.0338979, 0.0365186, 0.0404848, 0.046477, 0.0555585, 0.0694069, 0.0906748, 0.123516, 0.174401, 0.253382, 0.376076, 0.86312", \
            "0.040495, 0.0431364, 0.047143, 0.0532177, 0.0624338, 0.0764578, 0.0979082, 0.130911, 0.181922, 0.260996, 0.383755, 0.870873", \
            "0.0460315, 0.0490035, 0.0533289, 0.0595039, 0.0687662, 0.082862, 0.104413, 0.137523, 0.188632, 0.267781, 0.390596, 0.877779", \
            "0.0531122, 0.0564223, 0.0612621, 0.0682816, 0.0783955, 0.0926694, 0.114324, 0.147559, 0.198792, 0.278047, 0.400944, 0.888228", \
            "0.0618579, 0.0658401, 0.0715579, 0.0796373, 0.0909723, 0.106939, 0.129421, 0.162812, 0.214208, 0.293609, 0.416628, 0.904066", \
            "0.0716919, 0.076666, 0.0837589, 0.093651, 0.107188, 0.125559, 0.150754, 0.18595, 0.237586, 0.317206, 0.440404, 0.928084", \
            "0.0819418, 0.0882434, 0.097197, 0.109615, 0.126447, 0.148842, 0.178428, 0.218086, 0.272929, 0.352928, 0.476418, 0.964503", \
            "0.0914737, 0.0995131, 0.110909, 0.12666, 0.147893, 0.175916, 0.212337, 0.259481, 0.321616, 0.406803, 0.530892, 1.01969", \
            "0.098458, 0.10873, 0.123271, 0.143322, 0.170278, 0.20568, 0.251355, 0.309642, 0.383998, 0.480882, 0.612937, 1.10322", \
            "0.100213, 0.113278, 0.131765, 0.157244, 0.191457, 0.236306, 0.293968, 0.367083, 0.459165, 0.575456, 0.725958, 1.22944") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.030192, 0.0339904, 0.039891333, 0.049058, 0.063298667, 0.085422267, 0.11979453, 0.17319773, 0.25617093, 0.38510667, 0.58548267, 1.3809573", \
            "0.030196533, 0.033995733, 0.039895867, 0.049061333, 0.063301333, 0.085423333, 0.1197952, 0.17319747, 0.2561728, 0.385108, 0.58548267, 1.380956", \
            "0.030159067, 0.0339808, 0.039894133, 0.049063867, 0.063302667, 0.085435867, 0.11980107, 0.17320267, 0.256176, 0.38510933, 0.585484, 1.3809587", \
            "0.032561333, 0.035842667, 0.041094667, 0.049564, 0.063306667, 0.085433333, 0.119808, 0.17321333, 0.25617733, 0.38510933, 0.58548533, 1.3809573", \
            "0.039516, 0.04224, 0.046692, 0.054028, 0.066208, 0.086424, 0.11981333, 0.173224, 0.25619467, 0.385116, 0.58549067, 1.38096", \
            "0.050734667, 0.054098667, 0.058917333, 0.065277333, 0.075530667, 0.093112, 0.123096, 0.17355733, 0.256208, 0.38513067, 0.58549467, 1.3809613", \
            "0.065592, 0.0697, 0.075524, 0.083652, 0.094786667, 0.109836, 0.13550933, 0.18049733, 0.25738133, 0.38516, 0.58549333, 1.3809653", \
            "0.085824, 0.090954667, 0.0982, 0.10821733, 0.12171067, 0.139672, 0.16333733, 0.20148133, 0.26963333, 0.38775467, 0.585548, 1.3810107", \
            "0.112688, 0.11928667, 0.128584, 0.14124933, 0.158076, 0.180132, 0.20868533, 0.24587467, 0.30349067, 0.40774, 0.59011733, 1.381072", \
            "0.147536, 0.156176, 0.16829333, 0.18473333, 0.20643333, 0.23426533, 0.26963867, 0.314656, 0.37267733, 0.46073333, 0.6216, 1.3810133", \
            "0.19184, 0.20325333, 0.21925333, 0.24092, 0.26937333, 0.30554667, 0.3508, 0.40696, 0.47728, 0.56716, 0.703, 1.39204") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.027106533, 0.031240267, 0.037663467, 0.047636667, 0.063120133, 0.08716, 0.12449773, 0.18250707, 0.27265733, 0.41277867, 0.63058533, 1.495472", \
            "0.0271244, 0.031253333, 0.037673333, 0.0476428, 0.063122667, 0.087163067, 0.1244992, 0.18250853, 0.27265733, 0.41277733, 0.630584, 1.495476", \
            "0.0280416, 0.031870933, 0.037990533, 0.047770933, 0.063165333, 0.087177333, 0.12450707, 0.182512, 0.27266133, 0.41278, 0.63058667, 1.495484", \
            "0.031002933, 0.034545733, 0.040250667, 0.049390667, 0.063969333, 0.087309333, 0.12452133, 0.182512, 0.27266533, 0.412784, 0.63058933, 1.4954747", \
            "0.03632, 0.04008, 0.045612, 0.053792, 0.067378667, 0.08956, 0.12526267, 0.18254267, 0.27267733, 0.412792, 0.630596, 1.49548", \
            "0.043946667, 0.047813333, 0.053661333, 0.062493333, 0.075706667, 0.095742667, 0.12936933, 0.184304, 0.27273733, 0.41280267, 0.63061067, 1.4954827", \
            "0.055505333, 0.059754667, 0.066061333, 0.075353333, 0.089053333, 0.10953867, 0.14018933, 0.191316, 0.27594267, 0.41296667, 0.63061067, 1.4954867", \
            "0.071912, 0.076782667, 0.083937333, 0.094292, 0.10915733, 0.13057333, 0.162056, 0.20930267, 0.287496, 0.418244, 0.63094933, 1.495492", \
            "0.094522667, 0.10031467, 0.10873067, 0.12074267, 0.13768533, 0.16141067, 0.194876, 0.24340267, 0.31622267, 0.436568, 0.63915333, 1.4956093", \
            "0.12522933, 0.13223867, 0.142384, 0.15677467, 0.17677333, 0.20418267, 0.24178, 0.29401867, 0.36894, 0.48137467, 0.667588, 1.4964133", \
            "0.16658133, 0.17507067, 0.18746667, 0.20498667, 0.22922667, 0.26204, 0.30606667, 0.36526667, 0.44652, 0.56236, 0.73636, 1.51444") ;
        }
      }
      timing () {
        related_pin : "C" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.035205, 0.0375052, 0.0410018, 0.046307, 0.0543621, 0.0666298, 0.0854002, 0.11426, 0.158811, 0.22778, 0.334742, 0.758759", \
            "0.039491, 0.0418148, 0.0453421, 0.0506841, 0.058778, 0.0710839, 0.0898885, 0.118776, 0.163349, 0.232334, 0.339307, 0.763335", \
            "0.04995, 0.0522949, 0.0558536, 0.0612396, 0.0693908, 0.0817621, 0.100638, 0.129591, 0.174218, 0.243245, 0.350248, 0.774313", \
            "0.0598393, 0.0621736, 0.0657286, 0.0711223, 0.0792916, 0.0916919, 0.110597, 0.139591, 0.184258, 0.253318, 0.360348, 0.784445", \
            "0.0753349, 0.0776257, 0.0810412, 0.0863504, 0.094492, 0.106899, 0.125833, 0.154854, 0.199557, 0.268658, 0.375721, 0.799862", \
            "0.0961485, 0.0990801, 0.103352, 0.109441, 0.1179, 0.130187, 0.149106, 0.178143, 0.222869, 0.291998, 0.399098, 0.823296", \
            "0.122859, 0.126583, 0.132015, 0.13975, 0.150512, 0.165137, 0.184649, 0.213653, 0.258384, 0.327524, 0.434642, 0.8589", \
            "0.156933, 0.161697, 0.16864, 0.178543, 0.192338, 0.211024, 0.235743, 0.267769, 0.312462, 0.381596, 0.488713, 0.912995", \
            "0.200156, 0.206253, 0.215173, 0.227926, 0.245686, 0.269757, 0.301508, 0.342439, 0.394343, 0.463856, 0.57095, 0.995186", \
            "0.254846, 0.26267, 0.274109, 0.29051, 0.313408, 0.34449, 0.385495, 0.438252, 0.504782, 0.587656, 0.695988, 1.12012", \
            "0.324206, 0.33416, 0.348762, 0.369775, 0.399167, 0.439244, 0.492234, 0.560477, 0.646329, 0.752719, 0.883479, 1.31004") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0337828, 0.0363284, 0.040186, 0.0460406, 0.0549692, 0.0686723, 0.0898178, 0.122566, 0.173383, 0.252317, 0.374979, 0.861985", \
            "0.0364997, 0.0391227, 0.0430919, 0.0490877, 0.0581722, 0.0720237, 0.0932937, 0.126137, 0.177022, 0.256003, 0.378696, 0.865736", \
            "0.042541, 0.0451723, 0.0491752, 0.0552527, 0.0644778, 0.0785117, 0.0999697, 0.132979, 0.183996, 0.263073, 0.385834, 0.87295", \
            "0.0475925, 0.0503838, 0.0544953, 0.0606038, 0.06985, 0.0839419, 0.105495, 0.13861, 0.18972, 0.268872, 0.391687, 0.878868", \
            "0.0539854, 0.0569731, 0.0614273, 0.0680263, 0.077754, 0.0919562, 0.113576, 0.146792, 0.198014, 0.277261, 0.400153, 0.887427", \
            "0.0621711, 0.0655312, 0.0704675, 0.0776713, 0.0881592, 0.103439, 0.125689, 0.158997, 0.210338, 0.289708, 0.412701, 0.900111", \
            "0.0718944, 0.0759427, 0.0817821, 0.090091, 0.101853, 0.118586, 0.142604, 0.177405, 0.228923, 0.308443, 0.431574, 0.91918", \
            "0.0823696, 0.0874752, 0.0947738, 0.104988, 0.119038, 0.138268, 0.164931, 0.202637, 0.256852, 0.336783, 0.460112, 0.948013", \
            "0.0923555, 0.0989243, 0.108272, 0.121259, 0.138885, 0.162388, 0.193604, 0.235883, 0.294902, 0.379246, 0.503309, 0.991676", \
            "0.099785, 0.108327, 0.120443, 0.137195, 0.159767, 0.189519, 0.228136, 0.278228, 0.344831, 0.436907, 0.56794, 1.05781", \
            "0.101367, 0.112524, 0.128306, 0.150045, 0.179197, 0.217364, 0.266396, 0.328701, 0.408123, 0.512395, 0.655623, 1.15789") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.038218667, 0.042038933, 0.047956133, 0.0571236, 0.071344133, 0.0934312, 0.12776547, 0.18115, 0.26414213, 0.393136, 0.59360933, 1.389376", \
            "0.038221333, 0.042038267, 0.047955733, 0.0571264, 0.0713448, 0.093432533, 0.1277668, 0.1811512, 0.26414267, 0.39313733, 0.59360933, 1.389372", \
            "0.038031467, 0.041918533, 0.0478916, 0.057102533, 0.0713468, 0.0934432, 0.12777453, 0.181156, 0.26414667, 0.39314, 0.59361067, 1.3893733", \
            "0.038664, 0.042284, 0.047965333, 0.056929333, 0.071265333, 0.093430667, 0.12778267, 0.18116133, 0.26415067, 0.39314133, 0.59361067, 1.3893707", \
            "0.043354667, 0.046542667, 0.051596, 0.059678667, 0.072678667, 0.093689333, 0.12775733, 0.18116, 0.26416267, 0.39314133, 0.59361333, 1.3893773", \
            "0.054286667, 0.057496, 0.061714667, 0.068592, 0.079930667, 0.098702667, 0.12982, 0.18123333, 0.26417467, 0.39317333, 0.59363467, 1.3893867", \
            "0.069085333, 0.072977333, 0.078562667, 0.086466667, 0.097177333, 0.11312267, 0.14035333, 0.18678533, 0.264924, 0.39316267, 0.59362533, 1.3893827", \
            "0.089476, 0.094314667, 0.101216, 0.11087067, 0.12405733, 0.14181467, 0.16576933, 0.20576267, 0.275676, 0.395168, 0.593692, 1.3893933", \
            "0.11696133, 0.12311467, 0.13186267, 0.143964, 0.160348, 0.182008, 0.21047867, 0.24771733, 0.30739867, 0.41367467, 0.59761333, 1.3894013", \
            "0.15319733, 0.161156, 0.172428, 0.18802933, 0.20888667, 0.23615867, 0.27124667, 0.31613333, 0.374244, 0.46450667, 0.62744, 1.38948", \
            "0.1998, 0.21026667, 0.22506667, 0.24542667, 0.27262667, 0.30776, 0.35237333, 0.4082, 0.47857333, 0.56857333, 0.70674667, 1.39964") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.027108133, 0.0312408, 0.037663733, 0.047637067, 0.063120533, 0.087160533, 0.1244972, 0.18250747, 0.2726564, 0.41277733, 0.63058533, 1.4954787", \
            "0.027122933, 0.031253067, 0.037673333, 0.0476408, 0.063124267, 0.087162, 0.12449787, 0.18250787, 0.27265867, 0.41277867, 0.63058533, 1.4954813", \
            "0.027486267, 0.031498933, 0.037807467, 0.047698267, 0.063144133, 0.087176133, 0.12450267, 0.182508, 0.27266, 0.41278, 0.63058533, 1.4954747", \
            "0.0293168, 0.0331, 0.039094667, 0.048574667, 0.063541333, 0.087241333, 0.12451467, 0.18252267, 0.27266533, 0.41278267, 0.630588, 1.4954773", \
            "0.032928, 0.036734667, 0.042556, 0.051450667, 0.065797333, 0.088704, 0.12502, 0.182528, 0.27268267, 0.412788, 0.630596, 1.49548", \
            "0.038496, 0.042276, 0.048152, 0.057257333, 0.071332, 0.092941333, 0.12796, 0.18394267, 0.272764, 0.412816, 0.6306, 1.4954893", \
            "0.047814667, 0.051626667, 0.057510667, 0.066572, 0.080562667, 0.10219467, 0.13548267, 0.18911467, 0.27554933, 0.413188, 0.63061067, 1.4954933", \
            "0.062193333, 0.066266667, 0.072432, 0.081728, 0.095796, 0.117288, 0.15043467, 0.201788, 0.28417333, 0.41783067, 0.63142667, 1.4955187", \
            "0.083072, 0.087677333, 0.094533333, 0.104652, 0.11947867, 0.14145333, 0.17453733, 0.22551067, 0.3047, 0.431656, 0.63881333, 1.495588", \
            "0.112684, 0.11803333, 0.12598533, 0.13752267, 0.154104, 0.17781867, 0.212148, 0.26325067, 0.34173733, 0.464012, 0.66048267, 1.49744", \
            "0.154376, 0.16065333, 0.16996, 0.18349333, 0.20278667, 0.22970667, 0.26741333, 0.32101333, 0.4002, 0.52125333, 0.71038667, 1.51496") ;
        }
      }
    }
  }

  cell ("sky130_fd_sc_hdll__inv_8") {
    area : 12.512 ;
    cell_leakage_power : 0.003187048 ;
    leakage_power () {
      when : "!A" ;
      value : 0.000557566 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.00581653 ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
      voltage_name : "VPWR" ;
    }
    pg_pin ("VGND") {
      pg_type : primary_ground ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VPB") {
      pg_type : nwell ;
      voltage_name : "VPB" ;
    }
    pg_pin ("VNB") {
      pg_type : pwell ;
      voltage_name : "VNB" ;
    }
    pin ("A") {
      direction : input ;
      capacitance : 0.017832583 ;
      rise_capacitance : 0.017963722 ;
      fall_capacitance : 0.017701444 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("Y") {
      direction : output ;
      function : "(!A)" ;
      max_capacitance : 0.711374 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0128333, 0.0142772, 0.0159211, 0.0187829, 0.0209113, 0.0236949, 0.0321356, 0.0469125, 0.0733483, 0.121298, 0.208809, 0.368888, 0.66194", \
            "0.0174835, 0.0187732, 0.0202722, 0.0229527, 0.024994, 0.0277099, 0.0361218, 0.0510274, 0.0776665, 0.125801, 0.213445, 0.373607, 0.666708", \
            "0.0269729, 0.0288336, 0.0307788, 0.0337858, 0.0357147, 0.0383131, 0.0465114, 0.0613128, 0.088024, 0.136351, 0.224195, 0.384511, 0.677711", \
            "0.0333507, 0.0357496, 0.0382508, 0.0421861, 0.0448522, 0.0480789, 0.0564737, 0.0711507, 0.0977946, 0.146155, 0.234097, 0.394514, 0.687792", \
            "0.0413386, 0.0444604, 0.0477096, 0.05281, 0.0562526, 0.0604031, 0.0712109, 0.0863829, 0.112906, 0.161219, 0.249217, 0.409738, 0.703109", \
            "0.0513009, 0.0553702, 0.0596065, 0.0662464, 0.0707226, 0.0761106, 0.0900621, 0.109142, 0.136154, 0.184353, 0.272327, 0.432917, 0.726393", \
            "0.0637104, 0.0689926, 0.0745004, 0.0831465, 0.0889763, 0.0959869, 0.114108, 0.138718, 0.171471, 0.219788, 0.307658, 0.468241, 0.761797", \
            "0.0793434, 0.0861055, 0.0931902, 0.104366, 0.111926, 0.121034, 0.144595, 0.176516, 0.218664, 0.27388, 0.361606, 0.522091, 0.815661", \
            "0.0995654, 0.108032, 0.116975, 0.131198, 0.140887, 0.152612, 0.183105, 0.224542, 0.279115, 0.34995, 0.443846, 0.604164, 0.897626", \
            "0.126547, 0.136928, 0.147973, 0.165716, 0.177905, 0.19276, 0.23179, 0.285349, 0.356106, 0.447636, 0.56539, 0.729133, 1.02241", \
            "0.143521, 0.154943, 0.167134, 0.186807, 0.200379, 0.216983, 0.260886, 0.321555, 0.402055, 0.506212, 0.639786, 0.814263, 1.10744", \
            "0.163489, 0.176012, 0.189422, 0.211137, 0.226184, 0.244658, 0.293812, 0.362323, 0.453768, 0.572321, 0.724066, 0.918746, 1.21227") ;
        }
        cell_fall ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0084995, 0.00918671, 0.00996952, 0.0113334, 0.0123477, 0.0136733, 0.017691, 0.0247401, 0.0373965, 0.0604092, 0.102455, 0.1794, 0.320277", \
            "0.0115364, 0.012432, 0.0133852, 0.0148698, 0.0158805, 0.0172182, 0.0213085, 0.0284621, 0.0412084, 0.064282, 0.106365, 0.18333, 0.324219", \
            "0.015442, 0.0168452, 0.01834, 0.0207426, 0.0223948, 0.0244108, 0.0297385, 0.0372718, 0.0500995, 0.0732538, 0.115396, 0.192399, 0.33331", \
            "0.0176786, 0.0194492, 0.0213305, 0.02435, 0.0264259, 0.0289611, 0.0356713, 0.0450689, 0.058346, 0.081521, 0.123688, 0.200712, 0.341637", \
            "0.0199213, 0.0221692, 0.024552, 0.0283648, 0.030982, 0.0341748, 0.0426262, 0.054464, 0.0706645, 0.0941577, 0.136325, 0.213356, 0.354292", \
            "0.0218478, 0.0247163, 0.0277489, 0.0325906, 0.0359061, 0.0399458, 0.0506158, 0.0655399, 0.0859147, 0.113445, 0.155606, 0.232602, 0.373531", \
            "0.0228918, 0.0265632, 0.0304388, 0.0366123, 0.0408313, 0.0459646, 0.0594869, 0.0783434, 0.104019, 0.138554, 0.185079, 0.261948, 0.402801", \
            "0.0221137, 0.0268209, 0.0317808, 0.0396693, 0.0450548, 0.0515966, 0.0687977, 0.0926993, 0.12513, 0.168579, 0.226586, 0.306732, 0.447384", \
            "0.0180301, 0.0240532, 0.0303962, 0.0404748, 0.0473495, 0.055697, 0.0776151, 0.108003, 0.149085, 0.2039, 0.276722, 0.373656, 0.515369", \
            "0.00837117, 0.0160312, 0.0241001, 0.0369296, 0.0456873, 0.0563194, 0.0842474, 0.12294, 0.175122, 0.244483, 0.336201, 0.457601, 0.619201", \
            "0.0004372, 0.00904413, 0.0181186, 0.032562, 0.0424225, 0.0544114, 0.0859034, 0.129556, 0.188412, 0.266525, 0.369587, 0.505636, 0.686141", \
            "-0.0103031, -0.000655802, 0.00952418, 0.0257476, 0.0368375, 0.0503256, 0.0858083, 0.135037, 0.20142, 0.289444, 0.405334, 0.557964, 0.759843") ;
        }
        rise_transition ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0092134667, 0.011221733, 0.013604667, 0.017966133, 0.021358267, 0.025946667, 0.040550533, 0.067276267, 0.1162032, 0.20578787, 0.36983867, 0.670256, 1.220408", \
            "0.0092205333, 0.011222, 0.013604933, 0.017966267, 0.021357467, 0.025946667, 0.040550267, 0.067278267, 0.11620373, 0.20578893, 0.36983867, 0.670256, 1.220416", \
            "0.015348, 0.016230533, 0.017601067, 0.020629733, 0.0232716, 0.027108267, 0.0405568, 0.067278267, 0.11621067, 0.20579067, 0.36984, 0.67025733, 1.2204093", \
            "0.018916267, 0.021054, 0.023324267, 0.026501467, 0.028478533, 0.031554267, 0.043058667, 0.067449333, 0.11621867, 0.205792, 0.369844, 0.67025867, 1.2204093", \
            "0.024353333, 0.026924, 0.029638667, 0.033966667, 0.036956, 0.040645333, 0.050029333, 0.071169333, 0.11639467, 0.20581867, 0.36985467, 0.67026533, 1.2204147", \
            "0.032014667, 0.035237333, 0.038589333, 0.043857333, 0.047450667, 0.051833333, 0.063642667, 0.081354667, 0.12114267, 0.20582133, 0.36986533, 0.670276, 1.2204107", \
            "0.042232, 0.046410667, 0.050696, 0.057377333, 0.061849333, 0.067258667, 0.081493333, 0.10189733, 0.135224, 0.210912, 0.369884, 0.67028133, 1.2204333", \
            "0.055358667, 0.060870667, 0.066521333, 0.075226667, 0.081017333, 0.087918667, 0.10572933, 0.13041333, 0.16497333, 0.229372, 0.37389467, 0.67028667, 1.220448", \
            "0.072036, 0.079204, 0.086636, 0.098138667, 0.105768, 0.11485733, 0.13788, 0.16883467, 0.21089067, 0.27087333, 0.39648, 0.67215333, 1.2204733", \
            "0.093474667, 0.10253467, 0.11204933, 0.12705067, 0.137124, 0.14913467, 0.17957333, 0.21966133, 0.27227467, 0.343276, 0.45244, 0.69684, 1.2206", \
            "0.10665067, 0.11669333, 0.127336, 0.14427733, 0.15572267, 0.16949467, 0.20449467, 0.25058, 0.31012, 0.38886667, 0.49924, 0.72522667, 1.2254267", \
            "0.122, 0.13302667, 0.14482667, 0.16374667, 0.17670667, 0.19234667, 0.23254667, 0.2856, 0.35352, 0.44161333, 0.56122667, 0.76929333, 1.2421067") ;
        }
        fall_transition ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0037550667, 0.0046482667, 0.0057104, 0.0076588, 0.0091758667, 0.0112296, 0.017770267, 0.0297476, 0.051682533, 0.0918504, 0.16540973, 0.30012053, 0.54681467", \
            "0.0054524, 0.0061805333, 0.0068932, 0.0083885333, 0.0096598667, 0.011477067, 0.017771867, 0.029751867, 0.051686267, 0.091852667, 0.16541133, 0.30012133, 0.54681467", \
            "0.0091712, 0.010382533, 0.011662533, 0.013717733, 0.015144267, 0.016905067, 0.021644667, 0.031389867, 0.051802, 0.091860933, 0.165416, 0.300124, 0.546816", \
            "0.0122644, 0.013777867, 0.015364533, 0.017884, 0.019616267, 0.0217444, 0.027498933, 0.036104667, 0.054125067, 0.091932, 0.16542267, 0.300128, 0.54681867", \
            "0.016509067, 0.018436, 0.020432, 0.023574667, 0.025714667, 0.028321333, 0.035288, 0.045376, 0.060997333, 0.094837333, 0.16543733, 0.30014267, 0.546824", \
            "0.022282667, 0.024754667, 0.0273, 0.031270667, 0.033949333, 0.037194667, 0.04576, 0.057958667, 0.075308, 0.10429067, 0.16833733, 0.30013467, 0.54684267", \
            "0.030137333, 0.033322667, 0.036588, 0.041646667, 0.045038667, 0.049117333, 0.059778667, 0.074736, 0.095668, 0.125108, 0.18058267, 0.30217067, 0.54686667", \
            "0.040854667, 0.044956, 0.049153333, 0.055628, 0.059948, 0.065121333, 0.078525333, 0.097073333, 0.12265867, 0.15815867, 0.209328, 0.31680533, 0.54743733", \
            "0.055541333, 0.060802667, 0.066185333, 0.074490667, 0.080018667, 0.086621333, 0.10359867, 0.12682667, 0.158452, 0.20172133, 0.261636, 0.35508667, 0.56267467", \
            "0.075725333, 0.082425333, 0.089316, 0.099958667, 0.10704667, 0.11550133, 0.137176, 0.16653733, 0.205996, 0.25929733, 0.33211333, 0.43303733, 0.61153333", \
            "0.088508, 0.096057333, 0.10383067, 0.115864, 0.12389467, 0.13348667, 0.15801467, 0.19113867, 0.23536133, 0.29473867, 0.37533467, 0.48624, 0.65596", \
            "0.10354533, 0.11200133, 0.12075867, 0.13436267, 0.143464, 0.15433467, 0.182136, 0.21955733, 0.26929333, 0.33556, 0.42498667, 0.54726667, 0.71910667") ;
        }
      }
    }
  }
}
