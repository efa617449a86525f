/* idle-stress liberty --library sky130_fd_sc_hdll --corner tt_025C_1v80 (every table from the project's own ngspice runs) */
library ("idle_stress__tt_025C_1v80") {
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
    cell_leakage_power : 0.0003144246 ;
    leakage_power () {
      when : "!A&!B&!C" ;
      value : 4.75323e-05 ;
    }
    leakage_power () {
      when : "!A&!B&C" ;
      value : 4.79039e-05 ;
    }
    leakage_power () {
      when : "!A&B&!C" ;
      value : 5.92932e-05 ;
    }
    leakage_power () {
      when : "!A&B&C" ;
      value : 0.000100932 ;
    }
    leakage_power () {
      when : "A&!B&!C" ;
      value : 8.64074e-05 ;
    }
    leakage_power () {
      when : "A&!B&C" ;
      value : 0.000121801 ;
    }
    leakage_power () {
      when : "A&B&!C" ;
      value : 0.000160547 ;
    }
    leakage_power () {
      when : "A&B&C" ;
      value : 0.00189098 ;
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
      capacitance : 0.0022339722 ;
      rise_capacitance : 0.0022329111 ;
      fall_capacitance : 0.0022350333 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B") {
      direction : input ;
      capacitance : 0.0021916639 ;
      rise_capacitance : 0.0022061556 ;
      fall_capacitance : 0.0021771722 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("C") {
      direction : input ;
      capacitance : 0.0021866333 ;
      rise_capacitance : 0.0022041111 ;
      fall_capacitance : 0.0021691556 ;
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
          values ("0.0208508, 0.0231576, 0.0265845, 0.0316671, 0.0392629, 0.050761, 0.0683648, 0.0955088, 0.137539, 0.20276, 0.304068, 0.706199", \
            "0.0247777, 0.0270434, 0.0304708, 0.0356259, 0.0433662, 0.05504, 0.072809, 0.100093, 0.142233, 0.207533, 0.308895, 0.711086", \
            "0.0349902, 0.0371262, 0.0404252, 0.0454887, 0.0532239, 0.0649974, 0.0829409, 0.110418, 0.152732, 0.218172, 0.319639, 0.721954", \
            "0.043425, 0.0461608, 0.0499683, 0.0549866, 0.0626333, 0.0743719, 0.0923486, 0.119908, 0.162328, 0.227865, 0.329411, 0.731828", \
            "0.0538672, 0.0573511, 0.0621846, 0.068712, 0.0772821, 0.0889181, 0.106857, 0.134451, 0.176956, 0.242598, 0.344242, 0.746795", \
            "0.0669569, 0.0714356, 0.0776391, 0.0859881, 0.0969401, 0.111009, 0.129225, 0.156776, 0.199315, 0.265037, 0.366787, 0.769508", \
            "0.0832494, 0.0890244, 0.0970183, 0.107772, 0.121843, 0.139826, 0.162443, 0.191031, 0.233523, 0.299279, 0.401097, 0.804007", \
            "0.103503, 0.110907, 0.121191, 0.135048, 0.153184, 0.17633, 0.205306, 0.241162, 0.285834, 0.351541, 0.453383, 0.856437", \
            "0.128898, 0.138269, 0.151357, 0.169092, 0.192411, 0.222236, 0.25955, 0.305538, 0.361784, 0.431267, 0.533059, 0.936148", \
            "0.16131, 0.17297, 0.189362, 0.211762, 0.241458, 0.279709, 0.327751, 0.386979, 0.459138, 0.546708, 0.65442, 1.05742", \
            "0.203559, 0.217856, 0.23807, 0.265894, 0.303163, 0.351668, 0.41316, 0.489366, 0.582296, 0.694652, 0.830283, 1.24192") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0241226, 0.0266663, 0.0305107, 0.0363116, 0.0450993, 0.0585143, 0.0791484, 0.111052, 0.160522, 0.237338, 0.356691, 0.830527", \
            "0.0261664, 0.0287726, 0.0327209, 0.0386731, 0.0476463, 0.0612509, 0.0820505, 0.114083, 0.163645, 0.240524, 0.35992, 0.833803", \
            "0.0330233, 0.0354664, 0.0393009, 0.0452476, 0.0543208, 0.0681038, 0.0891178, 0.121354, 0.171084, 0.248088, 0.367572, 0.841554", \
            "0.0384626, 0.0415349, 0.0459234, 0.052001, 0.0609384, 0.0747272, 0.0958105, 0.128149, 0.177983, 0.255076, 0.374628, 0.848691", \
            "0.0447052, 0.0484489, 0.0537841, 0.0612173, 0.0713651, 0.085185, 0.106242, 0.138631, 0.188555, 0.265742, 0.385375, 0.859544", \
            "0.0515531, 0.0561564, 0.0627046, 0.0718016, 0.0841706, 0.100687, 0.122533, 0.154849, 0.204792, 0.282043, 0.401755, 0.876045", \
            "0.0586036, 0.0643001, 0.0723905, 0.0836066, 0.0988094, 0.119021, 0.145508, 0.180002, 0.229791, 0.307012, 0.426748, 0.90114", \
            "0.0652063, 0.0722589, 0.0822734, 0.0961491, 0.114929, 0.139823, 0.172306, 0.214277, 0.268392, 0.345346, 0.464966, 0.939337", \
            "0.070355, 0.0790528, 0.0914127, 0.108559, 0.131781, 0.162545, 0.202598, 0.25412, 0.319994, 0.404319, 0.523534, 0.997542", \
            "0.0724878, 0.0831591, 0.09834, 0.11943, 0.148052, 0.186036, 0.235515, 0.299047, 0.379935, 0.48261, 0.613461, 1.08639", \
            "0.0691161, 0.0821502, 0.100705, 0.126514, 0.161599, 0.208305, 0.269311, 0.347753, 0.447499, 0.573574, 0.732859, 1.22227") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0212996, 0.024912267, 0.030526933, 0.039256, 0.052822933, 0.073907867, 0.10668133, 0.157622, 0.23680733, 0.3599, 0.55124933, 1.3110973", \
            "0.021299733, 0.0249144, 0.030529733, 0.039257867, 0.052825733, 0.0739092, 0.10668187, 0.1576224, 0.23680693, 0.3599, 0.55124933, 1.3111067", \
            "0.023435333, 0.026346267, 0.0312, 0.039277067, 0.052829067, 0.073916267, 0.1066832, 0.15762933, 0.23681067, 0.35990133, 0.55125067, 1.3111067", \
            "0.029031467, 0.0312784, 0.0352308, 0.042121333, 0.053949333, 0.073921333, 0.10669067, 0.15763467, 0.236812, 0.35990667, 0.551252, 1.3111027", \
            "0.037522667, 0.040466667, 0.044326667, 0.049728, 0.059612, 0.077130667, 0.107272, 0.15763733, 0.236816, 0.35991067, 0.55125867, 1.3111093", \
            "0.048162667, 0.05168, 0.056661333, 0.063588, 0.072548, 0.087036, 0.11332533, 0.159288, 0.23682533, 0.35994, 0.55126267, 1.3111173", \
            "0.062569333, 0.066969333, 0.073097333, 0.081474667, 0.092762667, 0.10784267, 0.12955867, 0.16954, 0.24010667, 0.35994933, 0.55129467, 1.3111213", \
            "0.081429333, 0.087090667, 0.094936, 0.10546667, 0.11938667, 0.13756533, 0.16151733, 0.19519467, 0.25656667, 0.36552, 0.55127867, 1.311128", \
            "0.105436, 0.11286933, 0.12312267, 0.136808, 0.154576, 0.17731867, 0.20630667, 0.24381067, 0.29622933, 0.39113733, 0.56018933, 1.31118", \
            "0.13582933, 0.145456, 0.15883867, 0.17680533, 0.200068, 0.22940933, 0.26594533, 0.31175067, 0.37017067, 0.451644, 0.59913333, 1.3111733", \
            "0.17484, 0.18697333, 0.20409333, 0.22732, 0.25776, 0.29628, 0.34368, 0.40172, 0.47336, 0.56397333, 0.69081333, 1.33044") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.026566133, 0.030622933, 0.036910267, 0.046659333, 0.061779067, 0.085244667, 0.12168587, 0.17830213, 0.26628813, 0.40304533, 0.615624, 1.4597547", \
            "0.0264164, 0.030522667, 0.036857867, 0.0466392, 0.0617752, 0.085246267, 0.12168627, 0.17830333, 0.26628853, 0.40304533, 0.615624, 1.4597653", \
            "0.028018, 0.031566133, 0.037287333, 0.0465412, 0.0615836, 0.085223333, 0.12169067, 0.17830533, 0.26629067, 0.403048, 0.61562533, 1.4597613", \
            "0.0331596, 0.0361736, 0.041146667, 0.04934, 0.062906667, 0.085246667, 0.12166133, 0.178316, 0.26629733, 0.403052, 0.615628, 1.4597653", \
            "0.038653333, 0.042845333, 0.049016, 0.056965333, 0.068849333, 0.088922667, 0.122616, 0.17825733, 0.26631333, 0.40305733, 0.61563067, 1.4597627", \
            "0.047342667, 0.051929333, 0.058569333, 0.068106667, 0.081676, 0.099632, 0.12968533, 0.18090533, 0.26627733, 0.403084, 0.61563467, 1.4597627", \
            "0.059805333, 0.065156, 0.072757333, 0.083446667, 0.098372, 0.119196, 0.14751733, 0.19307067, 0.27152933, 0.403232, 0.61567067, 1.4597853", \
            "0.076497333, 0.083014667, 0.092166667, 0.10479067, 0.12201867, 0.145456, 0.17752133, 0.22149333, 0.291272, 0.412124, 0.61609733, 1.4597907", \
            "0.09826, 0.10634667, 0.117648, 0.13309867, 0.153832, 0.18135867, 0.218048, 0.26756267, 0.33549733, 0.44312, 0.63033467, 1.459836", \
            "0.12666533, 0.13668533, 0.15073333, 0.16989333, 0.19546667, 0.22894, 0.2726, 0.32982, 0.40624, 0.51099467, 0.67778133, 1.4609467", \
            "0.16409467, 0.17646267, 0.19380133, 0.21757333, 0.24926667, 0.29070667, 0.34409333, 0.4126, 0.50153333, 0.61948, 0.78116, 1.4930533") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0291347, 0.0312205, 0.0344037, 0.03926, 0.0466838, 0.0580752, 0.0756257, 0.102758, 0.144803, 0.21005, 0.311389, 0.713575", \
            "0.0330461, 0.0351791, 0.03843, 0.043375, 0.0509031, 0.0624015, 0.0800496, 0.107262, 0.149368, 0.21466, 0.316029, 0.718249", \
            "0.0429512, 0.0450862, 0.0483529, 0.053339, 0.0609423, 0.0725526, 0.0903347, 0.117682, 0.159905, 0.225289, 0.326726, 0.729025", \
            "0.0525325, 0.0546258, 0.0578596, 0.0628211, 0.0704172, 0.082046, 0.0998732, 0.127287, 0.169584, 0.235035, 0.336525, 0.738892", \
            "0.0658758, 0.0684871, 0.0722591, 0.0775482, 0.0850903, 0.0966906, 0.114525, 0.141979, 0.184339, 0.249862, 0.351419, 0.753876", \
            "0.0827209, 0.0860444, 0.090832, 0.0975754, 0.106844, 0.119226, 0.13702, 0.164467, 0.20686, 0.272439, 0.374063, 0.776634", \
            "0.103954, 0.108205, 0.114345, 0.122984, 0.134813, 0.150603, 0.171214, 0.198873, 0.241247, 0.306849, 0.408514, 0.811208", \
            "0.130538, 0.135994, 0.143882, 0.154995, 0.170202, 0.19045, 0.216763, 0.250309, 0.293725, 0.359298, 0.460972, 0.863737", \
            "0.163749, 0.170718, 0.180826, 0.195094, 0.214653, 0.240736, 0.27455, 0.317474, 0.371169, 0.439206, 0.540842, 0.94359", \
            "0.205459, 0.214278, 0.227097, 0.245277, 0.270315, 0.303818, 0.347376, 0.402593, 0.471391, 0.556234, 0.662403, 1.06506", \
            "0.258594, 0.269577, 0.285614, 0.308447, 0.340155, 0.382847, 0.438699, 0.509762, 0.598314, 0.707101, 0.839869, 1.24974") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0305957, 0.033081, 0.0368468, 0.0425582, 0.0512611, 0.0646073, 0.0851916, 0.117061, 0.166508, 0.243309, 0.362652, 0.836474", \
            "0.0331264, 0.0356872, 0.0395623, 0.0454145, 0.0542749, 0.0677737, 0.0884875, 0.120457, 0.169976, 0.246826, 0.366202, 0.840061", \
            "0.0394463, 0.0420292, 0.0459408, 0.0518682, 0.0608593, 0.0745335, 0.0954334, 0.127572, 0.177225, 0.254174, 0.37362, 0.847557", \
            "0.0446009, 0.0475221, 0.0518324, 0.0579144, 0.0669541, 0.0806961, 0.101696, 0.133945, 0.183698, 0.260728, 0.380234, 0.854241", \
            "0.0511747, 0.0544491, 0.0592276, 0.0661449, 0.0761193, 0.0901515, 0.111252, 0.143626, 0.193505, 0.270647, 0.390239, 0.864354", \
            "0.0590793, 0.0630365, 0.0687146, 0.0767252, 0.0879305, 0.103664, 0.125821, 0.158349, 0.208394, 0.285688, 0.405405, 0.879683", \
            "0.0676599, 0.0726, 0.0796478, 0.0894772, 0.10292, 0.121121, 0.145984, 0.180676, 0.230983, 0.308492, 0.428399, 0.90293", \
            "0.0761429, 0.082378, 0.0912482, 0.103564, 0.120275, 0.142517, 0.171854, 0.211026, 0.265025, 0.343029, 0.463234, 0.938177", \
            "0.0833764, 0.0912656, 0.102474, 0.118005, 0.139, 0.166772, 0.202909, 0.24967, 0.311068, 0.394899, 0.515918, 0.991589", \
            "0.0877077, 0.0976561, 0.111782, 0.131344, 0.157762, 0.192621, 0.237774, 0.295547, 0.369268, 0.46502, 0.594974, 1.07243", \
            "0.0868922, 0.0993269, 0.116985, 0.141455, 0.174528, 0.218203, 0.274755, 0.346865, 0.43801, 0.553257, 0.70198, 1.19458") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.029195467, 0.032821867, 0.038456667, 0.0472116, 0.0608156, 0.081952667, 0.1147924, 0.16581773, 0.2450992, 0.368296, 0.55975333, 1.3198227", \
            "0.029196667, 0.032822933, 0.038460933, 0.047215867, 0.060816933, 0.081955467, 0.11479293, 0.165818, 0.2450992, 0.368296, 0.55975333, 1.3198213", \
            "0.029344667, 0.03281, 0.038452667, 0.047216133, 0.060818667, 0.081965067, 0.1148012, 0.16582267, 0.24510267, 0.368296, 0.55975467, 1.319824", \
            "0.032378933, 0.035416, 0.040298667, 0.048193333, 0.061010667, 0.081965333, 0.11480667, 0.16583067, 0.245108, 0.36829867, 0.55975733, 1.3198293", \
            "0.040128, 0.042622667, 0.046712, 0.053492, 0.064806667, 0.083670667, 0.114916, 0.16584267, 0.24512133, 0.368304, 0.55976267, 1.3198267", \
            "0.051105333, 0.054441333, 0.059261333, 0.065821333, 0.075293333, 0.091569333, 0.11950933, 0.166768, 0.24512267, 0.36831067, 0.55977733, 1.3198293", \
            "0.065849333, 0.069961333, 0.075793333, 0.083917333, 0.095053333, 0.10986267, 0.13366533, 0.175504, 0.24756533, 0.368344, 0.55979867, 1.3198413", \
            "0.085652, 0.090804, 0.098110667, 0.10818133, 0.121748, 0.13977867, 0.16357733, 0.19905467, 0.26245733, 0.37301867, 0.559828, 1.319876", \
            "0.11140667, 0.11807867, 0.12749467, 0.14033733, 0.15741467, 0.17968533, 0.20849067, 0.24595067, 0.300004, 0.39702933, 0.56772667, 1.319932", \
            "0.14408667, 0.15282533, 0.16512667, 0.18183733, 0.20393067, 0.232376, 0.26839067, 0.313928, 0.37228667, 0.45542667, 0.60509333, 1.3199067", \
            "0.18509333, 0.19646667, 0.21248, 0.23441333, 0.26338667, 0.30048, 0.34684, 0.40422667, 0.47558667, 0.56622667, 0.6948, 1.3383733") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.026638267, 0.030671867, 0.036939867, 0.046672667, 0.061782933, 0.085245333, 0.12168573, 0.178302, 0.2662876, 0.40304533, 0.615624, 1.4597587", \
            "0.026658267, 0.030686533, 0.036951467, 0.046679067, 0.061786933, 0.0852484, 0.12168653, 0.1783032, 0.266288, 0.40304533, 0.615624, 1.4597533", \
            "0.027769733, 0.031486933, 0.0373752, 0.04685, 0.061835467, 0.085264133, 0.1216956, 0.17830667, 0.26629333, 0.403048, 0.61562667, 1.4597573", \
            "0.0309464, 0.0343392, 0.03984, 0.048697333, 0.062857333, 0.085462667, 0.121712, 0.17830933, 0.266292, 0.403052, 0.615628, 1.4597653", \
            "0.036332, 0.039994667, 0.045549333, 0.053428, 0.066522667, 0.088006667, 0.122692, 0.178356, 0.26630667, 0.40306133, 0.61563467, 1.459764", \
            "0.044154667, 0.047946667, 0.053664, 0.062294667, 0.075350667, 0.094670667, 0.127172, 0.18050267, 0.26640267, 0.403072, 0.61564667, 1.4597653", \
            "0.055849333, 0.060036, 0.066241333, 0.07538, 0.088824, 0.10886133, 0.13876, 0.18813733, 0.27022533, 0.40344533, 0.61564667, 1.4597853", \
            "0.072265333, 0.077093333, 0.084169333, 0.094408, 0.10908533, 0.13017733, 0.16104933, 0.207252, 0.282752, 0.409524, 0.61636933, 1.4597907", \
            "0.094638667, 0.10037067, 0.10872133, 0.12068267, 0.13748933, 0.16103867, 0.194128, 0.241816, 0.31313467, 0.42935733, 0.625772, 1.4598867", \
            "0.12470133, 0.13160933, 0.141656, 0.15595733, 0.17593733, 0.20332933, 0.24078667, 0.29253067, 0.36646267, 0.476568, 0.656496, 1.4611733", \
            "0.16470133, 0.17304, 0.185204, 0.20258667, 0.22678667, 0.25973333, 0.30388, 0.36309333, 0.44388, 0.55830667, 0.72873333, 1.4822533") ;
        }
      }
      timing () {
        related_pin : "C" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0336683, 0.035859, 0.0391873, 0.0442342, 0.0518925, 0.0635498, 0.0813785, 0.108782, 0.151077, 0.216547, 0.318079, 0.720567", \
            "0.0378264, 0.0400422, 0.043401, 0.0484855, 0.0561836, 0.0678807, 0.0857448, 0.113177, 0.155494, 0.220981, 0.322524, 0.725024", \
            "0.047996, 0.05023, 0.0536193, 0.058748, 0.0665019, 0.0782625, 0.0961976, 0.123696, 0.166068, 0.231597, 0.333172, 0.735708", \
            "0.0576478, 0.0598585, 0.063236, 0.0683637, 0.0761331, 0.0879221, 0.105887, 0.133424, 0.175835, 0.241398, 0.342998, 0.745568", \
            "0.0725662, 0.0748932, 0.0782271, 0.0832209, 0.0909397, 0.102727, 0.120714, 0.148277, 0.190722, 0.256323, 0.357955, 0.760569", \
            "0.0919591, 0.0948769, 0.0991273, 0.105194, 0.113665, 0.125415, 0.143373, 0.170946, 0.213411, 0.279037, 0.380703, 0.783371", \
            "0.116593, 0.120292, 0.125665, 0.133354, 0.14407, 0.158639, 0.178006, 0.205522, 0.247986, 0.313619, 0.415297, 0.818019", \
            "0.147648, 0.152338, 0.159201, 0.169003, 0.182681, 0.20126, 0.22588, 0.257819, 0.30064, 0.366262, 0.467935, 0.870664", \
            "0.186591, 0.192565, 0.201323, 0.213871, 0.231379, 0.255215, 0.286731, 0.327481, 0.379238, 0.446355, 0.548002, 0.950661", \
            "0.235452, 0.243045, 0.25413, 0.27011, 0.292524, 0.323064, 0.363573, 0.415899, 0.482095, 0.564715, 0.66974, 1.07229", \
            "0.297227, 0.306707, 0.320651, 0.340811, 0.369242, 0.408203, 0.460119, 0.527384, 0.612484, 0.718276, 0.848641, 1.25719") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.033136, 0.0356239, 0.0393919, 0.0451053, 0.0538099, 0.0671575, 0.0877426, 0.119613, 0.16906, 0.24586, 0.365202, 0.83902", \
            "0.0356946, 0.0382569, 0.042135, 0.0479906, 0.0568551, 0.070357, 0.0910733, 0.123045, 0.172564, 0.249415, 0.368791, 0.842645", \
            "0.0414258, 0.0439933, 0.0478981, 0.0538272, 0.0628249, 0.0765084, 0.0974174, 0.129562, 0.179221, 0.256173, 0.375621, 0.849556", \
            "0.0461161, 0.0488526, 0.0529188, 0.0588999, 0.0679173, 0.0816527, 0.102655, 0.134904, 0.18466, 0.261692, 0.381198, 0.855203", \
            "0.0520028, 0.0549399, 0.0593145, 0.0657911, 0.0753421, 0.0892586, 0.110321, 0.142673, 0.19254, 0.269671, 0.389257, 0.863362", \
            "0.0593843, 0.062707, 0.067579, 0.0746729, 0.0849802, 0.0999755, 0.121825, 0.154273, 0.204261, 0.281514, 0.401208, 0.875455", \
            "0.0678378, 0.0718615, 0.0776601, 0.0858933, 0.0975082, 0.113975, 0.13756, 0.171688, 0.221947, 0.299351, 0.419186, 0.893638", \
            "0.0764228, 0.0814947, 0.088748, 0.0989, 0.112849, 0.131878, 0.158147, 0.195187, 0.248351, 0.326348, 0.446377, 0.921134", \
            "0.0837563, 0.0902515, 0.0995078, 0.112382, 0.129874, 0.153201, 0.184117, 0.2258, 0.283788, 0.366496, 0.487558, 0.96278", \
            "0.0877357, 0.09611, 0.10801, 0.124498, 0.146778, 0.176209, 0.214481, 0.264075, 0.329749, 0.420211, 0.548692, 1.02587", \
            "0.0853189, 0.096115, 0.111414, 0.132551, 0.161016, 0.198451, 0.246766, 0.308364, 0.386933, 0.489723, 0.630417, 1.12135") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.037102133, 0.0407452, 0.0463892, 0.055137867, 0.068713867, 0.089804933, 0.12259813, 0.17359453, 0.25288067, 0.37612, 0.567652, 1.3279333", \
            "0.0371028, 0.040740933, 0.046389333, 0.0551392, 0.0687152, 0.089807733, 0.1225992, 0.1735944, 0.25288027, 0.37612, 0.567652, 1.32794", \
            "0.036779867, 0.0405336, 0.046280267, 0.0550896, 0.0687092, 0.089812, 0.12260307, 0.17360133, 0.25288133, 0.37612133, 0.56765467, 1.3279333", \
            "0.038073333, 0.041448, 0.046762667, 0.055168, 0.068568, 0.089793333, 0.12261067, 0.173608, 0.25289067, 0.37612, 0.567656, 1.3279347", \
            "0.043588, 0.04654, 0.051226667, 0.058742667, 0.070865333, 0.090545333, 0.12257333, 0.17360667, 0.25290533, 0.376128, 0.56765867, 1.327936", \
            "0.054849333, 0.058049333, 0.06248, 0.068825333, 0.079314667, 0.096758667, 0.12583333, 0.17406933, 0.252908, 0.37615333, 0.567672, 1.3279467", \
            "0.069678667, 0.073552, 0.07912, 0.086988, 0.097901333, 0.112852, 0.13811333, 0.181424, 0.25462933, 0.376136, 0.56770133, 1.3279533", \
            "0.089901333, 0.094732, 0.10163733, 0.11128267, 0.12444933, 0.14221467, 0.165792, 0.20297333, 0.26808667, 0.38003333, 0.56774, 1.3279773", \
            "0.116708, 0.12285333, 0.13162933, 0.14383333, 0.16029067, 0.18206667, 0.21061333, 0.248016, 0.30358667, 0.40255333, 0.57479333, 1.328052", \
            "0.15127333, 0.159264, 0.17062133, 0.18634667, 0.20747333, 0.23503733, 0.270528, 0.31584667, 0.37427333, 0.45893333, 0.61062667, 1.3280667", \
            "0.19482667, 0.20525333, 0.22008, 0.24065333, 0.2682, 0.304, 0.3494, 0.4062, 0.47726667, 0.56797333, 0.69822667, 1.3456933") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.026639333, 0.030673333, 0.036940533, 0.0466728, 0.061783067, 0.0852452, 0.1216856, 0.17830133, 0.26628693, 0.40304533, 0.615624, 1.459764", \
            "0.026656133, 0.030686533, 0.03695, 0.046677333, 0.061784133, 0.085246533, 0.12168653, 0.17830227, 0.266288, 0.40304533, 0.615624, 1.4597613", \
            "0.0271128, 0.0310044, 0.037123733, 0.046753333, 0.061813733, 0.0852608, 0.12169333, 0.178304, 0.266292, 0.403048, 0.61562667, 1.4597573", \
            "0.029104133, 0.032758267, 0.038568, 0.04778, 0.062334667, 0.085365333, 0.12171067, 0.17831733, 0.26629733, 0.40304667, 0.615628, 1.4597627", \
            "0.032813333, 0.036516, 0.042248, 0.050870667, 0.064768, 0.087026667, 0.12237067, 0.17835333, 0.26631333, 0.40305867, 0.61563067, 1.4597533", \
            "0.038626667, 0.042289333, 0.047993333, 0.056850667, 0.070566667, 0.091568, 0.12557333, 0.18003467, 0.26652, 0.403084, 0.61563333, 1.4597627", \
            "0.048249333, 0.051958667, 0.057674667, 0.066482667, 0.080084, 0.101136, 0.133596, 0.18561333, 0.26964533, 0.40368, 0.61565333, 1.4597733", \
            "0.062869333, 0.066861333, 0.072898667, 0.081986667, 0.095701333, 0.11664667, 0.14893067, 0.19907067, 0.27889333, 0.40889333, 0.61679067, 1.459796", \
            "0.083877333, 0.088402667, 0.095144, 0.105096, 0.119696, 0.14122267, 0.173552, 0.223248, 0.300524, 0.42368267, 0.625056, 1.4598547", \
            "0.11346, 0.118696, 0.126484, 0.13786533, 0.15423867, 0.17763733, 0.21147733, 0.261596, 0.33822, 0.457488, 0.64815467, 1.4625733", \
            "0.154788, 0.160848, 0.16988667, 0.18316, 0.2022, 0.22896, 0.26641333, 0.31952, 0.39726667, 0.51570667, 0.70022667, 1.48204") ;
        }
      }
    }
  }

  cell ("sky130_fd_sc_hdll__inv_8") {
    area : 12.512 ;
    cell_leakage_power : 0.0029245335 ;
    leakage_power () {
      when : "!A" ;
      value : 0.000806667 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.0050424 ;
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
      capacitance : 0.018003472 ;
      rise_capacitance : 0.018135167 ;
      fall_capacitance : 0.017871778 ;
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
          values ("0.0123146, 0.0136747, 0.0152282, 0.0179423, 0.0199661, 0.0226152, 0.0306492, 0.0446978, 0.0698045, 0.11532, 0.198372, 0.350286, 0.628383", \
            "0.0168686, 0.0180775, 0.0194885, 0.0220207, 0.0239542, 0.0265307, 0.0345217, 0.0486869, 0.0739915, 0.119691, 0.202876, 0.354873, 0.633019", \
            "0.0256009, 0.0274544, 0.0293961, 0.0324715, 0.0344306, 0.0368851, 0.0446508, 0.0586974, 0.0840585, 0.129942, 0.213324, 0.365474, 0.64372", \
            "0.0313564, 0.0337393, 0.0362286, 0.0401543, 0.0428175, 0.0460439, 0.0543698, 0.0682837, 0.0935699, 0.139476, 0.222951, 0.375201, 0.653523", \
            "0.038475, 0.0415596, 0.0447782, 0.0498427, 0.0532698, 0.0574072, 0.0682017, 0.0831326, 0.108291, 0.15414, 0.237661, 0.390007, 0.668421", \
            "0.0472359, 0.0512238, 0.0553892, 0.0619458, 0.0663769, 0.0717222, 0.0856091, 0.104655, 0.130938, 0.176668, 0.26015, 0.412561, 0.691071", \
            "0.0580868, 0.0631831, 0.0685316, 0.0769816, 0.0827065, 0.0896177, 0.10756, 0.132046, 0.164731, 0.211179, 0.294547, 0.446937, 0.725516", \
            "0.0718877, 0.0782625, 0.0850025, 0.0957404, 0.103062, 0.111934, 0.135066, 0.166663, 0.2086, 0.263725, 0.347081, 0.499355, 0.777934", \
            "0.0900829, 0.0978747, 0.106177, 0.119537, 0.12873, 0.139948, 0.169481, 0.210153, 0.264194, 0.33471, 0.427167, 0.579277, 0.857716", \
            "0.114779, 0.124147, 0.134191, 0.150484, 0.161797, 0.175702, 0.212797, 0.264677, 0.334208, 0.424939, 0.542247, 0.700963, 0.979195", \
            "0.130468, 0.140698, 0.151694, 0.169585, 0.182049, 0.197428, 0.238708, 0.29699, 0.375663, 0.478617, 0.611469, 0.783839, 1.06198", \
            "0.149028, 0.160171, 0.172176, 0.191771, 0.20546, 0.222397, 0.268133, 0.333311, 0.422105, 0.538863, 0.689491, 0.883571, 1.16409") ;
        }
        cell_fall ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.00836328, 0.00903525, 0.00980176, 0.0111395, 0.012135, 0.0134369, 0.0173807, 0.0242913, 0.0366852, 0.0592095, 0.100356, 0.175649, 0.313502", \
            "0.0112542, 0.012144, 0.0130927, 0.0145981, 0.0155857, 0.0168949, 0.0209042, 0.0279176, 0.0404045, 0.0629928, 0.104178, 0.179494, 0.317359", \
            "0.0148046, 0.0161954, 0.0176783, 0.0200658, 0.0217105, 0.0237201, 0.0290414, 0.0365306, 0.0490934, 0.0717637, 0.113012, 0.188367, 0.326255", \
            "0.0167316, 0.0184826, 0.0203462, 0.0233421, 0.0254049, 0.0279273, 0.0346177, 0.0440106, 0.0571654, 0.0798522, 0.121125, 0.196502, 0.334405", \
            "0.0185304, 0.0207443, 0.0230964, 0.0268693, 0.0294644, 0.0326354, 0.0410476, 0.0528619, 0.0690588, 0.0922256, 0.133492, 0.208877, 0.346792", \
            "0.0198546, 0.022659, 0.0256336, 0.0304008, 0.0336746, 0.0376723, 0.0482653, 0.0631336, 0.0834807, 0.111006, 0.152375, 0.227723, 0.365626", \
            "0.0201252, 0.0236805, 0.0274472, 0.0334757, 0.0376136, 0.0426627, 0.0560282, 0.0747619, 0.10036, 0.134856, 0.181259, 0.25646, 0.394285", \
            "0.0184092, 0.0229171, 0.0276852, 0.0353085, 0.0405372, 0.0469156, 0.0637928, 0.0874265, 0.119669, 0.16301, 0.22097, 0.300345, 0.437951", \
            "0.0132584, 0.0189557, 0.0249786, 0.0346026, 0.0412, 0.0492493, 0.0705423, 0.10037, 0.14103, 0.195572, 0.268247, 0.365121, 0.504564", \
            "0.00248046, 0.00963061, 0.0171969, 0.0292891, 0.0375871, 0.0477122, 0.0745244, 0.112118, 0.163408, 0.232149, 0.323497, 0.444704, 0.606197", \
            "-0.00600077, 0.00198073, 0.0104315, 0.0239559, 0.0332434, 0.0445782, 0.0746255, 0.116797, 0.174379, 0.251574, 0.354074, 0.48982, 0.670166", \
            "-0.0172611, -0.00837642, 0.00104376, 0.0161389, 0.0265135, 0.0391913, 0.0728268, 0.1201, 0.184719, 0.271412, 0.386442, 0.53857, 0.740201") ;
        }
        rise_transition ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0089414667, 0.0108608, 0.013136, 0.017301067, 0.020542267, 0.024925467, 0.038875067, 0.0644036, 0.11113587, 0.1967044, 0.35339827, 0.64034267, 1.165824", \
            "0.0090013333, 0.010865333, 0.013136133, 0.0173016, 0.020542267, 0.0249268, 0.038875867, 0.064406133, 0.11113773, 0.19670627, 0.35339733, 0.640344, 1.1658187", \
            "0.015503733, 0.016814267, 0.017984533, 0.0207036, 0.023115467, 0.0266424, 0.0390984, 0.0644048, 0.111144, 0.196708, 0.3534, 0.640344, 1.1658307", \
            "0.019039733, 0.021189733, 0.023465733, 0.027142667, 0.028893333, 0.031668, 0.042236, 0.06496, 0.111152, 0.196708, 0.353404, 0.640344, 1.1658267", \
            "0.024393333, 0.026986667, 0.029718667, 0.034074667, 0.037072, 0.040770667, 0.050004, 0.069518667, 0.11175333, 0.19670933, 0.35341067, 0.64035067, 1.1658307", \
            "0.031749333, 0.035036, 0.038434667, 0.043790667, 0.04742, 0.051852, 0.063712, 0.080849333, 0.11773067, 0.197024, 0.353412, 0.64035733, 1.1658333", \
            "0.041305333, 0.045574667, 0.049978667, 0.056796, 0.061388, 0.066897333, 0.081328, 0.10186933, 0.133516, 0.20397067, 0.353436, 0.64037733, 1.165828", \
            "0.05336, 0.058894667, 0.064652, 0.07358, 0.079534667, 0.086641333, 0.10489333, 0.12999333, 0.165108, 0.22501467, 0.35996267, 0.64042533, 1.16588", \
            "0.068678667, 0.075674667, 0.083036, 0.094633333, 0.10244, 0.111756, 0.13554933, 0.16737067, 0.21014933, 0.26975067, 0.38645467, 0.64440933, 1.1658827", \
            "0.088833333, 0.097333333, 0.106436, 0.121068, 0.131092, 0.14320133, 0.17441467, 0.21591067, 0.270008, 0.34209733, 0.44771867, 0.67525333, 1.1669333", \
            "0.10146133, 0.11072933, 0.12073333, 0.13694533, 0.14815067, 0.16180267, 0.197336, 0.24496267, 0.30654667, 0.38694667, 0.49736, 0.70765333, 1.17568", \
            "0.11636, 0.12637333, 0.13728, 0.15512, 0.16754667, 0.1828, 0.22301333, 0.27757333, 0.34797333, 0.43846667, 0.55969333, 0.75624, 1.1975733") ;
        }
        fall_transition ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0036909333, 0.0045650667, 0.0056045333, 0.0075118667, 0.0089969333, 0.011006933, 0.0174104, 0.0291336, 0.0506032, 0.089921067, 0.1619232, 0.29378187, 0.535252", \
            "0.0054501333, 0.0062392, 0.0069157333, 0.0083484, 0.0095724, 0.011329467, 0.017410667, 0.029134267, 0.0506064, 0.0899212, 0.16192347, 0.29378133, 0.535252", \
            "0.0091942667, 0.0104048, 0.0116808, 0.0137368, 0.015161067, 0.016922267, 0.021616133, 0.031006267, 0.050804267, 0.0899348, 0.1619316, 0.29378533, 0.53525467", \
            "0.012279467, 0.0138016, 0.015390267, 0.017914933, 0.019647867, 0.021772133, 0.027515867, 0.0359956, 0.0533892, 0.090082667, 0.16193867, 0.29378533, 0.53525467", \
            "0.016464, 0.018407467, 0.02042, 0.023584, 0.025732, 0.028345333, 0.03532, 0.045396, 0.060661333, 0.093388, 0.16193733, 0.2938, 0.53525733", \
            "0.022096, 0.024590667, 0.027164, 0.031178667, 0.033884, 0.037152, 0.045758667, 0.057977333, 0.075302667, 0.10344, 0.165468, 0.29382667, 0.53527733", \
            "0.029709333, 0.032906667, 0.036192, 0.041308, 0.044741333, 0.048873333, 0.059641333, 0.074681333, 0.095652, 0.12512267, 0.17859333, 0.29649333, 0.535308", \
            "0.040109333, 0.044174667, 0.048354667, 0.054858667, 0.059216, 0.064452, 0.078025333, 0.096781333, 0.12252133, 0.15809067, 0.20868267, 0.312468, 0.53631867", \
            "0.05442, 0.059549333, 0.064842667, 0.073074667, 0.078602667, 0.085237333, 0.10239867, 0.125968, 0.15794, 0.20147067, 0.26149467, 0.35283067, 0.553608", \
            "0.074198667, 0.080626667, 0.087281333, 0.097684, 0.10468267, 0.11308533, 0.13483333, 0.16456933, 0.20462267, 0.258516, 0.33170133, 0.432816, 0.6056", \
            "0.086794667, 0.093962667, 0.10141867, 0.11309867, 0.12096267, 0.13041467, 0.154892, 0.188356, 0.23327333, 0.293448, 0.37467333, 0.48590667, 0.65205333", \
            "0.10167333, 0.10964133, 0.11796667, 0.13104933, 0.13989467, 0.150548, 0.17812267, 0.21578933, 0.26624, 0.33356, 0.42382667, 0.54668, 0.71772") ;
        }
      }
    }
  }
}
