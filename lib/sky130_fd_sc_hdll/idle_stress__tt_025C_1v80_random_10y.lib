/* idle-stress liberty --library sky130_fd_sc_hdll --corner tt_025C_1v80_random_10y (every table from the project's own ngspice runs) */
library ("idle_stress__tt_025C_1v80_random_10y") {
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
    cell_leakage_power : 0.00033550943 ;
    leakage_power () {
      when : "!A&!B&!C" ;
      value : 4.18899e-05 ;
    }
    leakage_power () {
      when : "!A&!B&C" ;
      value : 4.19742e-05 ;
    }
    leakage_power () {
      when : "!A&B&!C" ;
      value : 4.93215e-05 ;
    }
    leakage_power () {
      when : "!A&B&C" ;
      value : 6.83953e-05 ;
    }
    leakage_power () {
      when : "A&!B&!C" ;
      value : 8.0317e-05 ;
    }
    leakage_power () {
      when : "A&!B&C" ;
      value : 9.69475e-05 ;
    }
    leakage_power () {
      when : "A&B&!C" ;
      value : 0.00013665 ;
    }
    leakage_power () {
      when : "A&B&C" ;
      value : 0.00216858 ;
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
      capacitance : 0.0022153167 ;
      rise_capacitance : 0.0022146167 ;
      fall_capacitance : 0.0022160167 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B") {
      direction : input ;
      capacitance : 0.0021718639 ;
      rise_capacitance : 0.0021870333 ;
      fall_capacitance : 0.0021566944 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("C") {
      direction : input ;
      capacitance : 0.0021666333 ;
      rise_capacitance : 0.0021847167 ;
      fall_capacitance : 0.00214855 ;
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
          values ("0.0216549, 0.0240569, 0.0276222, 0.0329113, 0.0408234, 0.0528141, 0.0711853, 0.0995244, 0.143414, 0.211528, 0.317333, 0.737323", \
            "0.025664, 0.0280315, 0.0316099, 0.036984, 0.0450497, 0.0572208, 0.0757583, 0.104238, 0.148236, 0.216428, 0.322286, 0.742336", \
            "0.036084, 0.038326, 0.0417812, 0.0470772, 0.0551533, 0.0674383, 0.0861608, 0.114839, 0.159012, 0.227343, 0.333306, 0.753479", \
            "0.0451373, 0.0478759, 0.0515931, 0.0567836, 0.0647786, 0.0770382, 0.0958035, 0.12457, 0.168854, 0.237284, 0.343326, 0.7636", \
            "0.0563975, 0.0598946, 0.0647394, 0.071272, 0.0797616, 0.0919244, 0.110659, 0.139471, 0.183848, 0.252388, 0.358528, 0.778939", \
            "0.0706639, 0.0751782, 0.0814161, 0.0897968, 0.10077, 0.114841, 0.133554, 0.162335, 0.206753, 0.275381, 0.381633, 0.802219", \
            "0.0886099, 0.0944647, 0.102551, 0.113391, 0.127533, 0.145568, 0.168205, 0.197398, 0.241786, 0.310458, 0.416783, 0.837571", \
            "0.111095, 0.118684, 0.12917, 0.143234, 0.161564, 0.184863, 0.213942, 0.249847, 0.295339, 0.36397, 0.470341, 0.891281", \
            "0.139322, 0.149072, 0.162602, 0.180804, 0.204567, 0.234775, 0.272383, 0.318562, 0.374911, 0.445611, 0.551926, 0.97294", \
            "0.175136, 0.187498, 0.204737, 0.228083, 0.258732, 0.297842, 0.346589, 0.406331, 0.478831, 0.566565, 0.676207, 1.09715", \
            "0.221403, 0.236801, 0.258426, 0.287945, 0.32704, 0.377335, 0.440355, 0.517752, 0.611555, 0.724475, 0.860372, 1.28606") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0247468, 0.027359, 0.031306, 0.0372629, 0.0462931, 0.0600893, 0.0813228, 0.114165, 0.165098, 0.244193, 0.367092, 0.855012", \
            "0.0268707, 0.0295518, 0.0336109, 0.0397255, 0.048944, 0.0629281, 0.0843229, 0.117289, 0.16831, 0.247465, 0.370405, 0.858369", \
            "0.0338507, 0.0363779, 0.040353, 0.0464858, 0.0558226, 0.0699968, 0.091611, 0.124779, 0.175964, 0.25524, 0.378264, 0.866323", \
            "0.0396995, 0.0428038, 0.0472348, 0.0533595, 0.0626001, 0.0767967, 0.0984891, 0.131766, 0.183056, 0.26242, 0.385509, 0.873647", \
            "0.0464595, 0.0502466, 0.0556375, 0.0631418, 0.073379, 0.0874968, 0.109187, 0.142527, 0.193913, 0.273373, 0.396543, 0.884785", \
            "0.0540622, 0.0587268, 0.065352, 0.0745453, 0.0870283, 0.103682, 0.125851, 0.159143, 0.210564, 0.2901, 0.413351, 0.901714", \
            "0.0621726, 0.0679634, 0.0761728, 0.0875289, 0.102896, 0.123292, 0.149997, 0.184862, 0.236168, 0.315692, 0.438982, 0.927455", \
            "0.0701664, 0.077384, 0.0876021, 0.101718, 0.120763, 0.145939, 0.178722, 0.221036, 0.275632, 0.35494, 0.478139, 0.966621", \
            "0.0770071, 0.0859977, 0.0987302, 0.116311, 0.140002, 0.17125, 0.211778, 0.263786, 0.330194, 0.415264, 0.538094, 1.02627", \
            "0.0810451, 0.0922074, 0.108024, 0.129884, 0.159364, 0.198225, 0.24855, 0.312883, 0.394541, 0.498061, 0.630081, 1.11727", \
            "0.0796971, 0.0934845, 0.113043, 0.140102, 0.176659, 0.224945, 0.287492, 0.367374, 0.468401, 0.595709, 0.756308, 1.25635") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.021993067, 0.0257444, 0.031577467, 0.040643467, 0.054733733, 0.076634, 0.11067427, 0.163586, 0.24583333, 0.37368533, 0.572436, 1.3616747", \
            "0.021991333, 0.025744, 0.0315804, 0.040647467, 0.054735067, 0.076636267, 0.1106764, 0.1635864, 0.245834, 0.37368667, 0.572436, 1.361676", \
            "0.023618933, 0.026746533, 0.031925467, 0.040647467, 0.054740267, 0.0766364, 0.1106808, 0.163592, 0.24583333, 0.37368933, 0.57243733, 1.3616827", \
            "0.028732267, 0.031183867, 0.035456533, 0.042832, 0.055412, 0.076644, 0.11068267, 0.16360267, 0.24584133, 0.37369333, 0.57244, 1.3616827", \
            "0.037444, 0.040370667, 0.043893333, 0.049749333, 0.060346667, 0.079, 0.110884, 0.16360667, 0.24585067, 0.37369867, 0.57244533, 1.361672", \
            "0.048218667, 0.051698667, 0.056636, 0.063508, 0.072362667, 0.087901333, 0.11589867, 0.16450267, 0.24586267, 0.373704, 0.57245467, 1.3616867", \
            "0.063014667, 0.067318667, 0.073354667, 0.081614667, 0.092798667, 0.10746933, 0.13068533, 0.17324267, 0.24786533, 0.37372133, 0.57249067, 1.3616893", \
            "0.082750667, 0.088269333, 0.095897333, 0.10618533, 0.119848, 0.137808, 0.161472, 0.19677733, 0.262068, 0.37735733, 0.57248267, 1.361696", \
            "0.10834533, 0.11559067, 0.125548, 0.13883067, 0.1561, 0.178348, 0.20691467, 0.24402667, 0.29861333, 0.39952667, 0.57830133, 1.3617947", \
            "0.140932, 0.15054, 0.16369733, 0.18120133, 0.203792, 0.23226267, 0.26792133, 0.31290933, 0.37061333, 0.45550667, 0.61210667, 1.36184", \
            "0.18246667, 0.19492, 0.21221333, 0.23533333, 0.26524, 0.30258667, 0.34858667, 0.40506667, 0.47532, 0.56485333, 0.69697333, 1.3742933") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.027069333, 0.0312312, 0.037684, 0.0476884, 0.063205733, 0.0872884, 0.12468653, 0.18279, 0.2730868, 0.413436, 0.631596, 1.4979", \
            "0.026935067, 0.0311448, 0.037639467, 0.0476708, 0.063202133, 0.087288533, 0.1246884, 0.18279107, 0.27308667, 0.413436, 0.63159733, 1.4978947", \
            "0.028237333, 0.031926133, 0.037871467, 0.0474656, 0.063046933, 0.0872744, 0.12468973, 0.18279333, 0.273088, 0.41343733, 0.63159867, 1.4979013", \
            "0.033091333, 0.036241333, 0.041417733, 0.049940267, 0.064036, 0.087190667, 0.12467467, 0.18280267, 0.273096, 0.41344133, 0.6316, 1.497896", \
            "0.038852, 0.0431, 0.04934, 0.057154667, 0.069516, 0.090382667, 0.12530933, 0.18277867, 0.27311333, 0.41344667, 0.631608, 1.4979027", \
            "0.047568, 0.052173333, 0.058857333, 0.068492, 0.082137333, 0.10043867, 0.13168267, 0.18479467, 0.273064, 0.41347333, 0.63160667, 1.497904", \
            "0.060257333, 0.065589333, 0.073189333, 0.083912, 0.098916, 0.11991867, 0.148592, 0.195936, 0.27730667, 0.41345467, 0.63163867, 1.4979053", \
            "0.077472, 0.083946667, 0.093041333, 0.105608, 0.122828, 0.146328, 0.17858933, 0.223056, 0.295492, 0.42088133, 0.63168533, 1.4979373", \
            "0.10010667, 0.10817333, 0.11944933, 0.134792, 0.15537333, 0.18280933, 0.219508, 0.26925867, 0.3379, 0.449592, 0.64368, 1.4979387", \
            "0.129676, 0.13979867, 0.15391333, 0.17304667, 0.19846, 0.231692, 0.27505067, 0.33216933, 0.40889067, 0.514836, 0.68783733, 1.49816", \
            "0.168456, 0.181136, 0.19881867, 0.22281467, 0.25454667, 0.29577333, 0.34864, 0.41666667, 0.50525333, 0.62356, 0.78728, 1.52544") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0301794, 0.0323509, 0.0356663, 0.0407278, 0.0484701, 0.0603558, 0.0786735, 0.106996, 0.150889, 0.219005, 0.324799, 0.744658", \
            "0.0342064, 0.0364286, 0.039813, 0.0449655, 0.052812, 0.0648039, 0.083218, 0.11162, 0.155572, 0.223732, 0.329555, 0.749448", \
            "0.0443472, 0.0465747, 0.0499809, 0.0551806, 0.0631103, 0.0752187, 0.0937708, 0.122308, 0.166378, 0.234628, 0.340519, 0.76049", \
            "0.0541285, 0.0563252, 0.0597039, 0.0648838, 0.0728114, 0.0849453, 0.103546, 0.132154, 0.1763, 0.244618, 0.350561, 0.770599", \
            "0.0682932, 0.0709091, 0.0746858, 0.0799456, 0.0878249, 0.099937, 0.118552, 0.147206, 0.191418, 0.259812, 0.365822, 0.785951", \
            "0.0863346, 0.0896769, 0.0944849, 0.101255, 0.110534, 0.123001, 0.141577, 0.170233, 0.214484, 0.282939, 0.389024, 0.809267", \
            "0.1093, 0.113598, 0.119785, 0.128477, 0.140366, 0.156194, 0.176826, 0.20545, 0.249693, 0.318178, 0.424309, 0.844686", \
            "0.138347, 0.14389, 0.151885, 0.163121, 0.178461, 0.198832, 0.225229, 0.25882, 0.303413, 0.371876, 0.478028, 0.898498", \
            "0.174902, 0.182054, 0.192398, 0.206928, 0.226789, 0.25314, 0.287198, 0.330292, 0.384078, 0.453683, 0.559805, 0.980278", \
            "0.220949, 0.230119, 0.243406, 0.262145, 0.287825, 0.32194, 0.36604, 0.421704, 0.490816, 0.575812, 0.684243, 1.10464", \
            "0.279352, 0.291, 0.307869, 0.331798, 0.364746, 0.408744, 0.465808, 0.5379, 0.627243, 0.736514, 0.869582, 1.29373") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0312986, 0.0338478, 0.0377123, 0.043578, 0.0525238, 0.0662528, 0.0874381, 0.120247, 0.171159, 0.250239, 0.373128, 0.861035", \
            "0.0339598, 0.0365867, 0.0405623, 0.046569, 0.0556704, 0.0695477, 0.0908578, 0.123762, 0.174742, 0.253869, 0.37679, 0.864731", \
            "0.0405629, 0.0432095, 0.0472241, 0.0533122, 0.0625489, 0.0766035, 0.098097, 0.131165, 0.182273, 0.261495, 0.384481, 0.872497", \
            "0.0461195, 0.0490953, 0.0534223, 0.0596068, 0.0688878, 0.0830133, 0.104609, 0.137784, 0.188991, 0.268289, 0.391332, 0.879415", \
            "0.053229, 0.0565415, 0.0613856, 0.0684131, 0.078536, 0.0928342, 0.114531, 0.147833, 0.199164, 0.27857, 0.401696, 0.889879", \
            "0.062027, 0.0660103, 0.0717304, 0.0798138, 0.0911583, 0.107142, 0.129654, 0.163107, 0.214602, 0.294155, 0.417404, 0.905744", \
            "0.0719469, 0.0769211, 0.0840146, 0.0939085, 0.107449, 0.125831, 0.15105, 0.186286, 0.238018, 0.317788, 0.441216, 0.929802", \
            "0.0823335, 0.0886335, 0.097586, 0.110004, 0.126836, 0.149237, 0.178835, 0.218524, 0.273426, 0.353571, 0.477291, 0.966279", \
            "0.0920952, 0.100128, 0.111517, 0.12726, 0.148491, 0.176508, 0.212936, 0.260092, 0.322272, 0.407552, 0.531857, 1.02155", \
            "0.099476, 0.109733, 0.124252, 0.144284, 0.171214, 0.206598, 0.252267, 0.310552, 0.384923, 0.481873, 0.614071, 1.10523", \
            "0.10193, 0.114959, 0.133401, 0.158824, 0.192977, 0.237772, 0.29539, 0.368487, 0.460558, 0.576865, 0.72746, 1.23168") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.029958667, 0.033726267, 0.039578267, 0.048671333, 0.062797467, 0.0847448, 0.11884187, 0.1718176, 0.25413013, 0.38203867, 0.580816, 1.3699547", \
            "0.029960933, 0.0337312, 0.039582533, 0.048676, 0.062801067, 0.0847448, 0.11884293, 0.17181893, 0.25413173, 0.38203867, 0.58081733, 1.3699467", \
            "0.029928533, 0.033711067, 0.039576533, 0.048673733, 0.062803333, 0.0847556, 0.11884893, 0.17182267, 0.25413333, 0.38204, 0.58081733, 1.369956", \
            "0.03244, 0.035673333, 0.040862667, 0.049236, 0.062809333, 0.084757333, 0.11885067, 0.17182267, 0.25413867, 0.38204533, 0.58081867, 1.3699573", \
            "0.039505333, 0.042193333, 0.046578667, 0.053825333, 0.065854667, 0.085828, 0.11885733, 0.17184133, 0.25414, 0.38204267, 0.580828, 1.369956", \
            "0.050697333, 0.054057333, 0.058874667, 0.065246667, 0.075353333, 0.092706667, 0.122352, 0.172228, 0.25416, 0.38207467, 0.58083733, 1.3699627", \
            "0.065557333, 0.069657333, 0.075481333, 0.083598667, 0.094712, 0.10968, 0.13501467, 0.179436, 0.255536, 0.38209467, 0.58087467, 1.369968", \
            "0.085765333, 0.090905333, 0.098153333, 0.10815067, 0.12163067, 0.13956, 0.163176, 0.200812, 0.26815733, 0.38494267, 0.58086, 1.3700093", \
            "0.11254667, 0.119168, 0.128464, 0.141144, 0.15800533, 0.17999467, 0.208596, 0.245736, 0.30260133, 0.40558267, 0.58597467, 1.369988", \
            "0.147228, 0.155904, 0.16808133, 0.18455333, 0.206244, 0.234116, 0.269552, 0.314544, 0.37247467, 0.45945333, 0.61826667, 1.37008", \
            "0.19129333, 0.20273333, 0.21876, 0.24048, 0.26896, 0.30526667, 0.35046667, 0.40666667, 0.47692, 0.56672, 0.70096, 1.3820267") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.027136533, 0.0312768, 0.037710267, 0.047700267, 0.063209467, 0.0872884, 0.12468627, 0.18279067, 0.2730872, 0.413436, 0.631596, 1.497896", \
            "0.0271532, 0.031290133, 0.037719867, 0.047705867, 0.0632112, 0.0872892, 0.12468733, 0.18279133, 0.273088, 0.413436, 0.63159733, 1.497892", \
            "0.028059867, 0.031896, 0.038031867, 0.047833467, 0.063253067, 0.0873008, 0.1246928, 0.182792, 0.27308933, 0.413436, 0.63159867, 1.497896", \
            "0.031012267, 0.034563467, 0.040281333, 0.04944, 0.064048, 0.087430667, 0.12470933, 0.1828, 0.27309067, 0.41343867, 0.63159867, 1.4979", \
            "0.036324, 0.040092, 0.045621333, 0.053821333, 0.067436, 0.089664, 0.125436, 0.182828, 0.27310133, 0.413452, 0.631604, 1.497896", \
            "0.043941333, 0.047812, 0.053673333, 0.062514667, 0.075736, 0.095826667, 0.12951733, 0.18456, 0.27316267, 0.413468, 0.63161867, 1.497904", \
            "0.055492, 0.059742667, 0.066056, 0.075356, 0.089074667, 0.10958933, 0.1403, 0.19154133, 0.27632933, 0.41361467, 0.63162133, 1.4979227", \
            "0.07188, 0.076762667, 0.08392, 0.094281333, 0.10916, 0.1306, 0.162124, 0.20944267, 0.28782933, 0.41882933, 0.63193733, 1.4979413", \
            "0.094450667, 0.10025467, 0.10867467, 0.12071733, 0.137672, 0.16139867, 0.19492267, 0.24350667, 0.31641867, 0.43707467, 0.64006533, 1.4980027", \
            "0.125088, 0.13210133, 0.14226133, 0.15665067, 0.17669333, 0.20415867, 0.24174, 0.29404267, 0.36906533, 0.48167867, 0.66834267, 1.4988", \
            "0.166288, 0.174812, 0.1872, 0.20474667, 0.22901333, 0.26190667, 0.30592, 0.36521333, 0.44654667, 0.5626, 0.73685333, 1.5166533") ;
        }
      }
      timing () {
        related_pin : "C" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0348856, 0.0371674, 0.0406355, 0.0458967, 0.0538836, 0.0660458, 0.084653, 0.11326, 0.157419, 0.22578, 0.331797, 0.752064", \
            "0.039162, 0.0414679, 0.0449662, 0.0502627, 0.058288, 0.0704883, 0.0891295, 0.117764, 0.161944, 0.230321, 0.336349, 0.756627", \
            "0.0495926, 0.0519191, 0.0554488, 0.0607897, 0.0688718, 0.081136, 0.0998475, 0.128547, 0.172781, 0.241199, 0.347258, 0.767572", \
            "0.0594544, 0.0617689, 0.0652951, 0.0706415, 0.0787418, 0.0910357, 0.109778, 0.138518, 0.182791, 0.251242, 0.357327, 0.777673", \
            "0.0748866, 0.077198, 0.080572, 0.0858305, 0.0938997, 0.106199, 0.124967, 0.153735, 0.198044, 0.266535, 0.372652, 0.793042", \
            "0.0954938, 0.0984293, 0.102694, 0.108786, 0.117248, 0.129417, 0.148169, 0.176953, 0.221285, 0.289805, 0.395958, 0.816403", \
            "0.121905, 0.125627, 0.131044, 0.138781, 0.149537, 0.164154, 0.183609, 0.212355, 0.256692, 0.325223, 0.431395, 0.851899", \
            "0.155507, 0.160261, 0.167205, 0.177118, 0.190895, 0.209576, 0.234275, 0.266272, 0.310604, 0.37913, 0.485297, 0.905822", \
            "0.198043, 0.204134, 0.213053, 0.225807, 0.243549, 0.267608, 0.299345, 0.340252, 0.392102, 0.461135, 0.567279, 0.987752", \
            "0.251719, 0.259539, 0.270965, 0.287367, 0.310254, 0.341301, 0.382299, 0.435021, 0.501504, 0.584282, 0.691931, 1.11232", \
            "0.319623, 0.329547, 0.34416, 0.365083, 0.394482, 0.434491, 0.487447, 0.555614, 0.641459, 0.747747, 0.878381, 1.30165") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0338496, 0.0364012, 0.0402679, 0.0461355, 0.0550828, 0.0688131, 0.0899991, 0.122809, 0.17372, 0.2528, 0.375688, 0.86359", \
            "0.0365627, 0.0391919, 0.0431706, 0.0491803, 0.0582851, 0.0721654, 0.0934775, 0.126383, 0.177364, 0.256491, 0.379411, 0.867348", \
            "0.0426121, 0.0452486, 0.0492599, 0.0553509, 0.064596, 0.0786601, 0.100162, 0.133236, 0.18435, 0.263575, 0.386563, 0.874577", \
            "0.0476818, 0.0504765, 0.0545929, 0.0607122, 0.0699775, 0.0840989, 0.105697, 0.138877, 0.190084, 0.269386, 0.39243, 0.88051", \
            "0.0541017, 0.0570933, 0.0615531, 0.0681618, 0.0779028, 0.0921295, 0.113793, 0.147075, 0.198396, 0.277793, 0.400914, 0.889089", \
            "0.0623323, 0.0656948, 0.0706358, 0.0778478, 0.0883491, 0.103651, 0.125933, 0.159305, 0.210746, 0.290267, 0.41349, 0.901802", \
            "0.0721306, 0.0761802, 0.0820218, 0.090336, 0.102109, 0.11886, 0.14291, 0.17776, 0.229372, 0.309043, 0.432405, 0.920916", \
            "0.0827287, 0.087834, 0.0951326, 0.105349, 0.119404, 0.138647, 0.165336, 0.203089, 0.25738, 0.337451, 0.461008, 0.949816", \
            "0.0929148, 0.0994805, 0.108826, 0.121811, 0.139436, 0.162941, 0.194172, 0.236488, 0.295577, 0.380036, 0.50431, 0.993583", \
            "0.10068, 0.109214, 0.12132, 0.13806, 0.160626, 0.190368, 0.228985, 0.27909, 0.345745, 0.437926, 0.569133, 1.05988", \
            "0.102846, 0.113983, 0.12974, 0.151449, 0.180571, 0.218707, 0.267708, 0.330005, 0.409438, 0.513783, 0.657169, 1.16021") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.037924133, 0.041712667, 0.047579733, 0.056672933, 0.070778133, 0.0926868, 0.12674667, 0.179708, 0.2620444, 0.39002, 0.58891333, 1.3784133", \
            "0.037921333, 0.041714267, 0.0475832, 0.056673867, 0.070778, 0.092688933, 0.12674773, 0.17970933, 0.26204427, 0.39002133, 0.58891333, 1.3784133", \
            "0.037718667, 0.041581067, 0.047512133, 0.056644, 0.070780267, 0.092693467, 0.12675133, 0.17971467, 0.26204667, 0.390024, 0.58891467, 1.3784053", \
            "0.038428, 0.042010667, 0.047629333, 0.0565, 0.070685333, 0.092688, 0.126768, 0.17972, 0.26205467, 0.390024, 0.58891733, 1.3784173", \
            "0.043236, 0.046388, 0.051389333, 0.059370667, 0.072210667, 0.092996, 0.12673467, 0.17972533, 0.26206267, 0.39002933, 0.58892267, 1.37842", \
            "0.054230667, 0.057444, 0.061664, 0.068458667, 0.079636, 0.09818, 0.12896933, 0.179816, 0.26208267, 0.390032, 0.58893467, 1.3784187", \
            "0.069012, 0.072916, 0.078510667, 0.086389333, 0.097121333, 0.11285067, 0.139756, 0.185648, 0.262924, 0.390064, 0.58896667, 1.3784293", \
            "0.089396, 0.094236, 0.10114667, 0.110788, 0.123968, 0.14170933, 0.165512, 0.205008, 0.274112, 0.39233067, 0.58899333, 1.3784547", \
            "0.11683733, 0.122988, 0.131748, 0.14386133, 0.16024133, 0.18193067, 0.21033733, 0.24751733, 0.306436, 0.41144533, 0.59330933, 1.378528", \
            "0.152952, 0.160916, 0.17220267, 0.18778667, 0.20870533, 0.23596933, 0.27101867, 0.31599867, 0.37394933, 0.46312, 0.62406667, 1.3784933", \
            "0.19933333, 0.20982667, 0.22464, 0.24505333, 0.27226667, 0.30748, 0.35208, 0.408, 0.47826667, 0.56826667, 0.70470667, 1.3897733") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.027137733, 0.031278133, 0.037710667, 0.047700267, 0.063209333, 0.087288, 0.12468613, 0.18279027, 0.2730868, 0.413436, 0.631596, 1.4978893", \
            "0.027153333, 0.031289333, 0.037720533, 0.047705733, 0.063213067, 0.087291067, 0.1246876, 0.18279093, 0.27308667, 0.413436, 0.63159733, 1.497896", \
            "0.027512267, 0.031532667, 0.037852667, 0.0477592, 0.063232933, 0.087304267, 0.12469067, 0.18279467, 0.27308933, 0.41343867, 0.63159867, 1.497896", \
            "0.029334533, 0.033124, 0.039130667, 0.048626667, 0.063622667, 0.087366667, 0.12470667, 0.18280667, 0.27309733, 0.41344267, 0.63160133, 1.4978933", \
            "0.03294, 0.036753333, 0.042577333, 0.051493333, 0.065870667, 0.088816, 0.12520133, 0.18281333, 0.27311067, 0.41345067, 0.63160667, 1.497896", \
            "0.038497333, 0.042282667, 0.048170667, 0.057292, 0.071385333, 0.093037333, 0.12812667, 0.18420533, 0.27318533, 0.41347333, 0.631608, 1.4979067", \
            "0.047801333, 0.051621333, 0.057512, 0.066593333, 0.080605333, 0.102276, 0.13562267, 0.189364, 0.27595333, 0.41384267, 0.63162267, 1.4979173", \
            "0.06216, 0.066241333, 0.072413333, 0.081721333, 0.095814667, 0.117344, 0.150548, 0.20198933, 0.28453867, 0.41843067, 0.63241867, 1.49792", \
            "0.083004, 0.087618667, 0.094492, 0.10461333, 0.119476, 0.141464, 0.17461733, 0.22567333, 0.30499733, 0.43222533, 0.63977467, 1.4980227", \
            "0.112568, 0.11793467, 0.12587333, 0.13745467, 0.15404533, 0.177768, 0.21216533, 0.26333333, 0.34197467, 0.464444, 0.66134933, 1.4997867", \
            "0.15416267, 0.16044, 0.16977333, 0.18333333, 0.20261333, 0.22961333, 0.26732, 0.32104, 0.40034667, 0.5216, 0.71106667, 1.5171867") ;
        }
      }
    }
  }

  cell ("sky130_fd_sc_hdll__inv_8") {
    area : 12.512 ;
    cell_leakage_power : 0.0031610535 ;
    leakage_power () {
      when : "!A" ;
      value : 0.000544077 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.00577803 ;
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
      capacitance : 0.017851083 ;
      rise_capacitance : 0.017981444 ;
      fall_capacitance : 0.017720722 ;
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
          values ("0.0127508, 0.0141802, 0.0158082, 0.0186427, 0.020751, 0.0235087, 0.0318703, 0.046508, 0.0726946, 0.120192, 0.20688, 0.365453, 0.655747", \
            "0.0173888, 0.0186654, 0.0201495, 0.0228037, 0.0248255, 0.0275156, 0.0358488, 0.0506141, 0.0770022, 0.124684, 0.211502, 0.370157, 0.6605", \
            "0.0267739, 0.0286323, 0.0305757, 0.0336036, 0.0355161, 0.0380891, 0.0462089, 0.0608709, 0.0873295, 0.135201, 0.222219, 0.381026, 0.671467", \
            "0.0330586, 0.0354555, 0.0379544, 0.041887, 0.044551, 0.0477743, 0.0561411, 0.0706785, 0.097071, 0.144974, 0.232089, 0.390997, 0.681514", \
            "0.0409079, 0.0440273, 0.0472739, 0.0523695, 0.0558102, 0.0599578, 0.0707568, 0.0858624, 0.112136, 0.159991, 0.24716, 0.406171, 0.696781", \
            "0.0506635, 0.0547291, 0.0589616, 0.0655956, 0.0700683, 0.0754517, 0.0893955, 0.108457, 0.135307, 0.183052, 0.270191, 0.429277, 0.719988", \
            "0.0627737, 0.0680462, 0.0735458, 0.0821803, 0.088004, 0.095011, 0.113118, 0.137711, 0.170431, 0.218367, 0.305409, 0.464486, 0.755277", \
            "0.0779816, 0.0847214, 0.0917874, 0.102941, 0.110488, 0.119583, 0.143119, 0.17502, 0.217132, 0.272281, 0.359183, 0.518156, 0.808954", \
            "0.0976144, 0.106038, 0.114941, 0.129118, 0.138778, 0.150473, 0.180913, 0.222309, 0.27684, 0.347617, 0.441139, 0.599962, 0.890649", \
            "0.123767, 0.134078, 0.145056, 0.162707, 0.174842, 0.189639, 0.22856, 0.282025, 0.352714, 0.444157, 0.56181, 0.724511, 1.01501", \
            "0.140199, 0.151538, 0.163645, 0.183197, 0.196698, 0.213228, 0.256972, 0.317511, 0.397915, 0.501978, 0.635431, 0.80933, 1.09975", \
            "0.159515, 0.171937, 0.185245, 0.206815, 0.221773, 0.240146, 0.289089, 0.357417, 0.448709, 0.567155, 0.718787, 0.913268, 1.20423") ;
        }
        cell_fall ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.00851448, 0.00920315, 0.00998765, 0.0113548, 0.0123714, 0.0137001, 0.0177264, 0.0247886, 0.0374664, 0.0605162, 0.102629, 0.179695, 0.320794", \
            "0.0115621, 0.0124574, 0.0134104, 0.0148933, 0.0159061, 0.0172466, 0.0213456, 0.0285132, 0.0412819, 0.0643935, 0.106543, 0.18363, 0.324742", \
            "0.0154994, 0.0169016, 0.0183955, 0.020797, 0.0224488, 0.0244647, 0.0297927, 0.0373317, 0.0501829, 0.0733763, 0.115587, 0.192712, 0.333846", \
            "0.017766, 0.0195352, 0.0214154, 0.0244327, 0.0265082, 0.0290422, 0.0357516, 0.0451497, 0.0584395, 0.0816543, 0.12389, 0.201037, 0.342185", \
            "0.0200558, 0.0223016, 0.0246817, 0.0284916, 0.0311074, 0.0342988, 0.0427476, 0.0545845, 0.0707852, 0.0943076, 0.136544, 0.2137, 0.354859", \
            "0.0220579, 0.024922, 0.027951, 0.0327874, 0.0361006, 0.0401373, 0.050801, 0.0657234, 0.0860961, 0.113627, 0.155852, 0.232972, 0.374125", \
            "0.0232253, 0.02689, 0.0307571, 0.0369214, 0.0411358, 0.0462621, 0.0597763, 0.0786248, 0.104294, 0.138828, 0.185367, 0.262361, 0.403438", \
            "0.0226534, 0.0273455, 0.0322921, 0.0401625, 0.0455377, 0.0520695, 0.0692481, 0.0931322, 0.12555, 0.168997, 0.227001, 0.307207, 0.448085", \
            "0.0189068, 0.0249066, 0.031226, 0.0412711, 0.0481258, 0.0564551, 0.0783311, 0.108683, 0.149738, 0.20454, 0.277349, 0.374283, 0.516169", \
            "0.00979801, 0.0174214, 0.0254531, 0.0382285, 0.0469505, 0.0575505, 0.0854028, 0.124016, 0.176143, 0.245469, 0.337164, 0.458556, 0.620151", \
            "0.00225707, 0.0108167, 0.0198448, 0.0342187, 0.0440396, 0.0559788, 0.0873708, 0.130927, 0.189693, 0.267752, 0.370782, 0.506816, 0.687309", \
            "-0.00798939, 0.001599, 0.0117226, 0.0278607, 0.0388983, 0.0523275, 0.0876784, 0.136775, 0.203048, 0.290978, 0.406823, 0.55941, 0.761278") ;
        }
        rise_transition ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0091602667, 0.011151467, 0.0135144, 0.017839867, 0.0212024, 0.025753067, 0.040235333, 0.066737867, 0.11525453, 0.20409147, 0.366768, 0.66467467, 1.210228", \
            "0.0091694667, 0.0111536, 0.013513867, 0.017839067, 0.021203333, 0.025754667, 0.0402396, 0.066740933, 0.11525707, 0.204092, 0.36676933, 0.66467467, 1.2102293", \
            "0.015378267, 0.0162856, 0.017624133, 0.020604, 0.023206933, 0.0269924, 0.0402512, 0.0667428, 0.115264, 0.20409333, 0.366772, 0.66467467, 1.2102307", \
            "0.0189208, 0.021057067, 0.023324133, 0.026563067, 0.028498, 0.031520667, 0.042865333, 0.066969333, 0.115272, 0.20410267, 0.36677067, 0.66467733, 1.2102227", \
            "0.024358667, 0.026933333, 0.029641333, 0.033957333, 0.036948, 0.040632, 0.049957333, 0.070817333, 0.11550133, 0.20410667, 0.36678533, 0.66467867, 1.2102293", \
            "0.032013333, 0.035234667, 0.038585333, 0.043849333, 0.047442667, 0.051830667, 0.063609333, 0.081185333, 0.12042933, 0.20412933, 0.36680267, 0.66469333, 1.210236", \
            "0.042178667, 0.046377333, 0.050664, 0.057353333, 0.061841333, 0.067238667, 0.081473333, 0.10184, 0.134812, 0.20953867, 0.36682267, 0.66470933, 1.21024", \
            "0.055257333, 0.060768, 0.066428, 0.075149333, 0.080945333, 0.087862667, 0.10568133, 0.13036133, 0.164924, 0.22843333, 0.371224, 0.664724, 1.2102413", \
            "0.07182, 0.078982667, 0.086413333, 0.09794, 0.105596, 0.114696, 0.13776533, 0.168768, 0.21077733, 0.27047867, 0.394352, 0.66682267, 1.2103573", \
            "0.093153333, 0.10217867, 0.11167867, 0.126676, 0.13675467, 0.14877867, 0.17929333, 0.219496, 0.272104, 0.34304533, 0.45133333, 0.69245333, 1.2104", \
            "0.10628267, 0.11627467, 0.126876, 0.14378533, 0.15525067, 0.16899467, 0.204096, 0.25029467, 0.30992, 0.38868, 0.49858667, 0.7216, 1.2158667", \
            "0.12158667, 0.13254667, 0.14426667, 0.16316, 0.17608, 0.19174667, 0.23198667, 0.28513333, 0.35324, 0.44142667, 0.56092, 0.76641333, 1.2333867") ;
        }
        fall_transition ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0037594667, 0.0046545333, 0.0057178667, 0.00767, 0.0091894667, 0.011246667, 0.0177976, 0.0297932, 0.0517616, 0.091991867, 0.16566627, 0.3005848, 0.54766267", \
            "0.0054501333, 0.0061748, 0.0068904, 0.0083889333, 0.0096645333, 0.011487333, 0.017798533, 0.029796667, 0.051765333, 0.091993333, 0.16566773, 0.30058667, 0.54766267", \
            "0.0091724, 0.010382667, 0.0116612, 0.013715333, 0.015143467, 0.016904667, 0.0216464, 0.031414533, 0.051874533, 0.092000133, 0.16566933, 0.30058667, 0.54766533", \
            "0.012262, 0.013777067, 0.015363333, 0.017885333, 0.019617333, 0.021742267, 0.027497733, 0.0361088, 0.054180267, 0.092068, 0.16567467, 0.30059067, 0.547664", \
            "0.016503867, 0.018430667, 0.020426667, 0.023573333, 0.025713333, 0.028318667, 0.035286667, 0.045372, 0.061018667, 0.094945333, 0.16569333, 0.300604, 0.54767467", \
            "0.022266667, 0.024741333, 0.027289333, 0.031262667, 0.033945333, 0.037192, 0.04576, 0.057957333, 0.0753, 0.10434933, 0.16854933, 0.300604, 0.547692", \
            "0.030104, 0.033290667, 0.036556, 0.041621333, 0.045016, 0.0491, 0.059770667, 0.074732, 0.095661333, 0.12511067, 0.18073333, 0.30258133, 0.547724", \
            "0.040794667, 0.044894667, 0.049090667, 0.055572, 0.059892, 0.065077333, 0.078492, 0.097053333, 0.122648, 0.158152, 0.20936267, 0.31711733, 0.54824533", \
            "0.055445333, 0.0607, 0.066078667, 0.074384, 0.079913333, 0.086521333, 0.10351733, 0.12677733, 0.158408, 0.20170267, 0.261616, 0.35523733, 0.56332667", \
            "0.075585333, 0.082272, 0.089146667, 0.099778667, 0.10685867, 0.115324, 0.13700933, 0.16640267, 0.20590133, 0.25923867, 0.33207333, 0.433, 0.61196", \
            "0.088354667, 0.095876, 0.10362533, 0.11564533, 0.12366667, 0.13324667, 0.15778667, 0.190944, 0.23524267, 0.29466933, 0.37530267, 0.48621333, 0.65624", \
            "0.103368, 0.11180133, 0.12052533, 0.13409333, 0.143164, 0.154024, 0.18183333, 0.21931067, 0.26908, 0.33545333, 0.42489333, 0.54722667, 0.71909333") ;
        }
      }
    }
  }
}
