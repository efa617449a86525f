/* idle-stress liberty --library sky130_fd_sc_hd --corner tt_025C_1v80_sleep_10y (every table from the project's own ngspice runs) */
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
  slew_derate_from_library : 1.0000000000 ;
  slew_lower_threshold_pct_fall : 20.000000000 ;
  slew_lower_threshold_pct_rise : 20.000000000 ;
  slew_upper_threshold_pct_fall : 80.00000000 ;
  slew_upper_threshold_pct_rise : 80.00000000 ;
  capacitive_load_unit (1.0000000000, "pf") ;
  voltage_map ("VSS", 0.0000000000) ;
  voltage_map ("KAPWR", 1.8000000000) ;
  voltage_map ("LOWLVPWR", 1.8000000000) ;
  voltage_map ("VGND", 0.0000000000) ;
  voltage_map ("VNB", 0.0000000000) ;
  voltage_map ("VPB", 1.8000000000) ;
  voltage_map ("VPWR", 1.8000000000) ;
  voltage_map ("VPWRIN", 1.8000000000) ;
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8000000000 ;
    process : 1.0000000000 ;
    temperature : 25.000000000 ;
    tree_type : "balanced_tree" ;
  }
  default_operating_conditions : "tt_025C_1v80" ;
  lu_table_template ("delay_12x14") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
    index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
  }
  lu_table_template ("delay_13x16") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.52812786, 0.650743, 0.98798507, 1.217365, 1.5") ;
    index_2 ("0.0005, 0.00178511, 0.0033729685, 0.00637323, 0.0087605864, 0.012042226, 0.016553139, 0.0227538, 0.03127718, 0.042993345, 0.059098286, 0.081236, 0.15349553, 0.29003, 0.54801219, 1.03547") ;
  }

  cell ("sky130_fd_sc_hd__nand3_1") {
    area : 5.0048 ;
    cell_leakage_power : 0.0013002357 ;
    leakage_power () {
      when : "!A&!B&!C" ;
      value : 5.27516e-05 ;
    }
    leakage_power () {
      when : "!A&!B&C" ;
      value : 5.37867e-05 ;
    }
    leakage_power () {
      when : "!A&B&!C" ;
      value : 6.89527e-05 ;
    }
    leakage_power () {
      when : "!A&B&C" ;
      value : 0.000146132 ;
    }
    leakage_power () {
      when : "A&!B&!C" ;
      value : 9.23667e-05 ;
    }
    leakage_power () {
      when : "A&!B&C" ;
      value : 0.000155207 ;
    }
    leakage_power () {
      when : "A&B&!C" ;
      value : 0.000192879 ;
    }
    leakage_power () {
      when : "A&B&C" ;
      value : 0.00963981 ;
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
      capacitance : 0.0020370583 ;
      rise_capacitance : 0.0020412833 ;
      fall_capacitance : 0.0020328333 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B") {
      direction : input ;
      capacitance : 0.0020002417 ;
      rise_capacitance : 0.0020186056 ;
      fall_capacitance : 0.0019818778 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("C") {
      direction : input ;
      capacitance : 0.001992875 ;
      rise_capacitance : 0.0020138 ;
      fall_capacitance : 0.00197195 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("Y") {
      direction : output ;
      function : "(!A) | (!B) | (!C)" ;
      max_capacitance : 0.146494 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0230148, 0.0257964, 0.0277124, 0.03009, 0.0366933, 0.0469009, 0.0628662, 0.0881191, 0.128351, 0.192711, 0.295876, 0.461389, 0.727027, 1.15343", \
            "0.0284707, 0.0311693, 0.0330564, 0.0354179, 0.0420606, 0.0524098, 0.06858, 0.0940377, 0.134445, 0.19894, 0.302201, 0.467778, 0.733459, 1.15989", \
            "0.0421943, 0.0450195, 0.0468028, 0.049061, 0.0555226, 0.0657921, 0.0820257, 0.107669, 0.148311, 0.21302, 0.316452, 0.482155, 0.747922, 1.17441", \
            "0.0526669, 0.0562679, 0.0586184, 0.0614079, 0.0684761, 0.078587, 0.0947242, 0.12037, 0.161091, 0.225921, 0.329469, 0.495266, 0.761102, 1.18763", \
            "0.0662209, 0.0707717, 0.0737346, 0.0772427, 0.0861769, 0.0982034, 0.114439, 0.139971, 0.180688, 0.245601, 0.349266, 0.515177, 0.781102, 1.2077", \
            "0.0836812, 0.0894872, 0.0932629, 0.0977231, 0.109048, 0.124197, 0.144044, 0.170203, 0.210788, 0.275692, 0.379431, 0.545448, 0.811481, 1.23816", \
            "0.106156, 0.113586, 0.118415, 0.124123, 0.138586, 0.157858, 0.182944, 0.215133, 0.257005, 0.321736, 0.425456, 0.591528, 0.85766, 1.28443", \
            "0.135232, 0.144702, 0.150865, 0.158159, 0.176664, 0.201308, 0.233279, 0.27403, 0.325533, 0.392222, 0.49573, 0.661742, 0.927902, 1.35475", \
            "0.173329, 0.185257, 0.193053, 0.202305, 0.225857, 0.257349, 0.298234, 0.350208, 0.415455, 0.497072, 0.603049, 0.768799, 1.0348, 1.46167", \
            "0.224125, 0.238943, 0.248677, 0.260254, 0.28992, 0.329879, 0.38206, 0.44852, 0.531729, 0.635119, 0.76363, 0.932028, 1.19771, 1.62432", \
            "0.25592, 0.272355, 0.283172, 0.296057, 0.329187, 0.374014, 0.43281, 0.507905, 0.601992, 0.718681, 0.86312, 1.04341, 1.30876, 1.73519", \
            "0.293145, 0.311321, 0.323304, 0.337607, 0.374487, 0.424605, 0.490687, 0.575414, 0.681803, 0.813655, 0.976356, 1.17789, 1.44585, 1.87195") ;
        }
        cell_fall ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0225981, 0.0252409, 0.0270725, 0.0293563, 0.035766, 0.0458108, 0.0616903, 0.0869743, 0.127407, 0.192206, 0.296159, 0.462991, 0.730785, 1.16067", \
            "0.0260007, 0.028659, 0.0305166, 0.032841, 0.0393746, 0.0495807, 0.0656241, 0.0910472, 0.131584, 0.196457, 0.300458, 0.467322, 0.735136, 1.16503", \
            "0.0345912, 0.0377184, 0.039791, 0.04228, 0.0487483, 0.0589773, 0.0751555, 0.100748, 0.141448, 0.206449, 0.310543, 0.477471, 0.745327, 1.17525", \
            "0.0399403, 0.0437633, 0.046292, 0.0493232, 0.057206, 0.0681136, 0.0841911, 0.109821, 0.15059, 0.215666, 0.319823, 0.486798, 0.754686, 1.18463", \
            "0.0456323, 0.0503448, 0.0534572, 0.0571849, 0.0668513, 0.0801831, 0.0982483, 0.123847, 0.164622, 0.229745, 0.33396, 0.500987, 0.768913, 1.19889", \
            "0.0511475, 0.0569994, 0.0608606, 0.0654764, 0.0774221, 0.0938319, 0.115922, 0.145296, 0.186214, 0.251297, 0.355525, 0.522584, 0.790546, 1.22054", \
            "0.0555473, 0.0628487, 0.0676627, 0.0734114, 0.0882624, 0.108601, 0.135847, 0.171814, 0.219002, 0.284366, 0.388483, 0.555501, 0.823463, 1.25347", \
            "0.0573036, 0.0664201, 0.0724318, 0.0796065, 0.0981316, 0.12345, 0.157258, 0.201667, 0.259456, 0.334572, 0.438955, 0.60575, 0.8736, 1.30356", \
            "0.0540131, 0.0653632, 0.072848, 0.0817875, 0.104883, 0.136453, 0.178558, 0.233685, 0.305039, 0.396991, 0.515839, 0.682629, 0.950088, 1.37983", \
            "0.0419777, 0.0560166, 0.0652862, 0.0763754, 0.105056, 0.144342, 0.1968, 0.265438, 0.354001, 0.467499, 0.612832, 0.800151, 1.067, 1.4961", \
            "0.0309963, 0.0465774, 0.056867, 0.0691838, 0.101082, 0.144828, 0.203333, 0.279931, 0.378715, 0.505076, 0.666381, 0.873052, 1.14701, 1.57554", \
            "0.0154764, 0.0327308, 0.0441415, 0.0578021, 0.0932135, 0.141862, 0.207033, 0.292463, 0.402694, 0.543528, 0.722817, 0.951571, 1.24602, 1.67377") ;
        }
        rise_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0172947, 0.0206138, 0.0229632, 0.0259408, 0.0344942, 0.0482235, 0.070262, 0.1056385, 0.1624268, 0.253591, 0.399941, 0.634884, 1.012048, 1.617527", \
            "0.0172942, 0.0206147, 0.0229649, 0.0259432, 0.0344975, 0.0482262, 0.0702646, 0.1056396, 0.1624271, 0.253592, 0.399942, 0.634884, 1.012051, 1.617524", \
            "0.0209, 0.0233376, 0.0251844, 0.0276278, 0.0351489, 0.048226, 0.07027, 0.105643, 0.162429, 0.253595, 0.399942, 0.634885, 1.01205, 1.617525", \
            "0.026933, 0.028943, 0.03038, 0.032352, 0.038691, 0.050213, 0.070583, 0.105649, 0.162439, 0.253598, 0.399947, 0.634885, 1.012044, 1.617531", \
            "0.034373, 0.037179, 0.039043, 0.041291, 0.046839, 0.056419, 0.074334, 0.10653, 0.162448, 0.253614, 0.399945, 0.634893, 1.012046, 1.617528", \
            "0.044634, 0.048034, 0.050262, 0.052944, 0.05991, 0.069596, 0.084417, 0.112706, 0.16407, 0.253605, 0.399975, 0.634889, 1.012056, 1.617534", \
            "0.058346, 0.062628, 0.065417, 0.068723, 0.077207, 0.088842, 0.104743, 0.128448, 0.173654, 0.256115, 0.399959, 0.634909, 1.012064, 1.617527", \
            "0.076254, 0.081781, 0.085376, 0.089597, 0.100309, 0.114663, 0.133775, 0.159369, 0.197557, 0.270418, 0.403372, 0.634941, 1.012106, 1.61756", \
            "0.099289, 0.1065, 0.111189, 0.116689, 0.130547, 0.14887, 0.172638, 0.203584, 0.244417, 0.30614, 0.424187, 0.63909, 1.01217, 1.61757", \
            "0.129043, 0.138304, 0.14435, 0.1515, 0.16959, 0.1934, 0.22391, 0.26259, 0.31203, 0.37678, 0.477, 0.66874, 1.01696, 1.61769", \
            "0.14717, 0.15759, 0.1644, 0.1725, 0.19307, 0.22026, 0.25506, 0.29882, 0.35394, 0.42486, 0.52183, 0.69965, 1.03101, 1.6177", \
            "0.16808, 0.1797, 0.18732, 0.19643, 0.21971, 0.2507, 0.29047, 0.34016, 0.40217, 0.48056, 0.58291, 0.74604, 1.0582, 1.62259") ;
        }
        fall_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0192409, 0.0224486, 0.0247121, 0.0275726, 0.0357644, 0.0488756, 0.0698842, 0.1035796, 0.1576463, 0.244425, 0.383722, 0.607334, 0.966301, 1.542574", \
            "0.0189624, 0.0221989, 0.0245194, 0.0274356, 0.0357124, 0.0488643, 0.0698847, 0.1035802, 0.1576474, 0.244425, 0.383722, 0.607334, 0.966305, 1.542575", \
            "0.0234922, 0.0259246, 0.0277162, 0.030054, 0.037121, 0.0492169, 0.0697551, 0.103579, 0.157652, 0.24443, 0.383724, 0.607336, 0.966306, 1.542569", \
            "0.027466, 0.03075, 0.032985, 0.035685, 0.041828, 0.05254, 0.071277, 0.103577, 0.15766, 0.244436, 0.383729, 0.607338, 0.966301, 1.542572", \
            "0.033342, 0.036862, 0.039241, 0.042136, 0.049912, 0.060686, 0.077234, 0.106633, 0.157907, 0.244441, 0.383735, 0.607342, 0.966306, 1.54258", \
            "0.042019, 0.04605, 0.048724, 0.05196, 0.060522, 0.072868, 0.090399, 0.11641, 0.163046, 0.244979, 0.383764, 0.607356, 0.966321, 1.542577", \
            "0.053936, 0.058773, 0.06195, 0.065747, 0.075653, 0.089588, 0.109171, 0.136941, 0.178356, 0.252935, 0.384544, 0.607358, 0.966341, 1.542595", \
            "0.069734, 0.075733, 0.079647, 0.084291, 0.096246, 0.112646, 0.135104, 0.166151, 0.209817, 0.27622, 0.396224, 0.608287, 0.966328, 1.542617", \
            "0.090537, 0.098031, 0.102922, 0.108707, 0.123495, 0.143517, 0.170276, 0.206251, 0.255281, 0.323953, 0.430924, 0.624889, 0.96717, 1.54269", \
            "0.118043, 0.127396, 0.133502, 0.14073, 0.159215, 0.184079, 0.216935, 0.260029, 0.3172, 0.39466, 0.50273, 0.67577, 0.98989, 1.5432", \
            "0.135057, 0.145483, 0.1523, 0.16037, 0.181, 0.20882, 0.24542, 0.29315, 0.35555, 0.43889, 0.55328, 0.72124, 1.01844, 1.55149", \
            "0.15482, 0.1664, 0.17399, 0.18299, 0.20603, 0.23709, 0.27799, 0.33107, 0.39982, 0.49013, 0.61227, 0.78326, 1.0637, 1.5733") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0324191, 0.0349725, 0.0367561, 0.0389932, 0.045319, 0.0552955, 0.0710974, 0.0962435, 0.136408, 0.200714, 0.303812, 0.469217, 0.734673, 1.16077", \
            "0.0377568, 0.0403504, 0.0421622, 0.0444367, 0.0508585, 0.0609628, 0.0769037, 0.102181, 0.142454, 0.206841, 0.309997, 0.475441, 0.740922, 1.16703", \
            "0.051361, 0.053922, 0.0557192, 0.057982, 0.0644052, 0.0745548, 0.0906009, 0.116028, 0.156464, 0.220997, 0.324265, 0.489791, 0.755327, 1.18148", \
            "0.0641943, 0.0669431, 0.0687272, 0.0709503, 0.0773057, 0.0874043, 0.103433, 0.128887, 0.169387, 0.234003, 0.337349, 0.502937, 0.768519, 1.1947", \
            "0.0810553, 0.0844741, 0.0867732, 0.0895591, 0.096926, 0.107299, 0.123237, 0.148646, 0.189159, 0.253832, 0.357258, 0.522917, 0.788557, 1.21478", \
            "0.102904, 0.107215, 0.110112, 0.113622, 0.122873, 0.135864, 0.153655, 0.178997, 0.219436, 0.284102, 0.38757, 0.553297, 0.819005, 1.24528", \
            "0.131091, 0.13658, 0.140262, 0.144718, 0.15646, 0.172897, 0.195258, 0.225015, 0.265783, 0.330333, 0.433762, 0.599524, 0.86528, 1.29161", \
            "0.167427, 0.174435, 0.179124, 0.184814, 0.199795, 0.220747, 0.249143, 0.286698, 0.335492, 0.400956, 0.504226, 0.669889, 0.935649, 1.36202", \
            "0.214461, 0.223355, 0.229326, 0.236585, 0.255696, 0.282449, 0.318715, 0.366496, 0.42819, 0.506924, 0.611681, 0.777118, 1.04272, 1.46905", \
            "0.275907, 0.28712, 0.294647, 0.303829, 0.32806, 0.362131, 0.408459, 0.469499, 0.548074, 0.647678, 0.773224, 0.940505, 1.20578, 1.63182", \
            "0.313708, 0.326206, 0.33465, 0.344914, 0.372119, 0.410464, 0.462704, 0.531718, 0.620524, 0.732891, 0.873916, 1.05191, 1.31688, 1.74275", \
            "0.357431, 0.371342, 0.380753, 0.392223, 0.422639, 0.46566, 0.524514, 0.602414, 0.702813, 0.829726, 0.988534, 1.18706, 1.454, 1.87954") ;
        }
        cell_fall ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.029022, 0.0315951, 0.0333839, 0.0356217, 0.0419376, 0.0518992, 0.0677151, 0.0929548, 0.133358, 0.198138, 0.302078, 0.468902, 0.736689, 1.16657", \
            "0.0327102, 0.0353353, 0.0371608, 0.0394446, 0.0458728, 0.0559645, 0.0719054, 0.0972489, 0.13773, 0.202564, 0.306541, 0.473388, 0.741191, 1.17108", \
            "0.0406484, 0.0436356, 0.0456529, 0.0480579, 0.0546201, 0.06483, 0.0809231, 0.106425, 0.147044, 0.211986, 0.316038, 0.482937, 0.750773, 1.18068", \
            "0.0463093, 0.0496274, 0.0518711, 0.0546157, 0.0620538, 0.0729438, 0.0891495, 0.114756, 0.155481, 0.220511, 0.324632, 0.491579, 0.759448, 1.18938", \
            "0.0531038, 0.0570873, 0.0597438, 0.0629522, 0.0714452, 0.083686, 0.10146, 0.127387, 0.16826, 0.233422, 0.337647, 0.50467, 0.772591, 1.20256", \
            "0.0602764, 0.0652502, 0.0685502, 0.0725138, 0.0828602, 0.0973144, 0.117442, 0.14601, 0.187594, 0.252965, 0.357358, 0.524506, 0.792515, 1.22254", \
            "0.0668808, 0.0731831, 0.0773529, 0.0823481, 0.0953153, 0.1132, 0.137427, 0.170247, 0.216001, 0.282487, 0.387181, 0.554548, 0.822712, 1.25284", \
            "0.0713628, 0.079409, 0.0847218, 0.091076, 0.107514, 0.130035, 0.160203, 0.200066, 0.253014, 0.325993, 0.432198, 0.599989, 0.868438, 1.29877", \
            "0.0711965, 0.081494, 0.088288, 0.0964044, 0.117348, 0.145927, 0.183967, 0.233709, 0.298243, 0.382885, 0.498896, 0.668562, 0.937604, 1.36831", \
            "0.0625849, 0.0757156, 0.0843765, 0.0947181, 0.121392, 0.157729, 0.205941, 0.268629, 0.349172, 0.452346, 0.586728, 0.770754, 1.04199, 1.47353", \
            "0.05348, 0.068267, 0.0780115, 0.0896546, 0.119689, 0.160614, 0.214892, 0.285384, 0.375678, 0.490713, 0.638296, 0.834647, 1.11251, 1.54481", \
            "0.0400919, 0.0566598, 0.0675993, 0.0806636, 0.114396, 0.160404, 0.221464, 0.300731, 0.402096, 0.530758, 0.694311, 0.906732, 1.19831, 1.63232") ;
        }
        rise_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0240529, 0.0273961, 0.0297587, 0.0327522, 0.0413396, 0.0551112, 0.0771984, 0.1126272, 0.1694655, 0.260663, 0.407012, 0.641895, 1.018895, 1.624055", \
            "0.0240577, 0.0273979, 0.0297638, 0.032756, 0.0413433, 0.0551144, 0.0771992, 0.1126282, 0.169466, 0.260664, 0.407013, 0.641894, 1.018891, 1.624055", \
            "0.0250906, 0.0281134, 0.0302867, 0.0330898, 0.0413467, 0.055119, 0.077203, 0.112637, 0.169471, 0.260668, 0.407015, 0.641895, 1.018897, 1.624054", \
            "0.029025, 0.031639, 0.033544, 0.03601, 0.043404, 0.055947, 0.077215, 0.112639, 0.16948, 0.260667, 0.407018, 0.641897, 1.018899, 1.624055", \
            "0.036801, 0.039526, 0.04122, 0.043279, 0.049557, 0.060554, 0.079776, 0.113037, 0.169475, 0.260685, 0.40702, 0.6419, 1.018903, 1.624057", \
            "0.047118, 0.050376, 0.052532, 0.055143, 0.062024, 0.071641, 0.088206, 0.118024, 0.170544, 0.260699, 0.407037, 0.64191, 1.018903, 1.624056", \
            "0.061191, 0.065204, 0.067855, 0.071038, 0.079314, 0.090829, 0.106614, 0.132075, 0.178943, 0.262601, 0.407058, 0.641914, 1.018923, 1.624067", \
            "0.079923, 0.085003, 0.08836, 0.092342, 0.102643, 0.116724, 0.135707, 0.161325, 0.201184, 0.275772, 0.409888, 0.641966, 1.018943, 1.62408", \
            "0.104319, 0.110886, 0.115228, 0.120366, 0.133508, 0.151263, 0.174704, 0.205513, 0.246423, 0.309883, 0.429592, 0.64573, 1.01903, 1.62412", \
            "0.1356, 0.14419, 0.14984, 0.15653, 0.17364, 0.19656, 0.22638, 0.26467, 0.31397, 0.37882, 0.4809, 0.67429, 1.02333, 1.6242", \
            "0.15436, 0.16416, 0.17059, 0.17825, 0.19779, 0.22393, 0.25785, 0.30106, 0.35594, 0.42693, 0.52479, 0.7045, 1.03712, 1.6242", \
            "0.17558, 0.1867, 0.19403, 0.20275, 0.22506, 0.25498, 0.29372, 0.34268, 0.40428, 0.48256, 0.58495, 0.75018, 1.06383, 1.62883") ;
        }
        fall_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.01935, 0.0225225, 0.0247682, 0.0276134, 0.0357817, 0.0488798, 0.0698849, 0.1035791, 0.1576461, 0.244425, 0.383721, 0.607334, 0.966308, 1.542566", \
            "0.0194198, 0.0225696, 0.0248033, 0.0276411, 0.0357944, 0.0488857, 0.0698877, 0.1035807, 0.1576478, 0.244426, 0.383722, 0.607334, 0.966301, 1.54257", \
            "0.022083, 0.0248151, 0.0267999, 0.0293645, 0.0368988, 0.0493134, 0.069935, 0.103591, 0.157653, 0.244426, 0.383725, 0.607336, 0.9663, 1.542577", \
            "0.025837, 0.028723, 0.030674, 0.03294, 0.039755, 0.051458, 0.071113, 0.103719, 0.157662, 0.244431, 0.383728, 0.607339, 0.966309, 1.542575", \
            "0.031048, 0.034005, 0.036053, 0.038616, 0.045815, 0.056671, 0.074783, 0.105902, 0.158076, 0.244451, 0.38373, 0.607345, 0.966308, 1.542579", \
            "0.038994, 0.042215, 0.044419, 0.047144, 0.054644, 0.066081, 0.083705, 0.112022, 0.161475, 0.245137, 0.383752, 0.607345, 0.966311, 1.542573", \
            "0.050329, 0.05399, 0.056477, 0.059532, 0.067793, 0.08003, 0.098276, 0.126314, 0.171281, 0.250298, 0.384687, 0.607361, 0.966342, 1.542597", \
            "0.066043, 0.070348, 0.073254, 0.076797, 0.086271, 0.100018, 0.119891, 0.149038, 0.193383, 0.265358, 0.392188, 0.608498, 0.966383, 1.542623", \
            "0.087553, 0.092696, 0.096174, 0.100398, 0.11162, 0.127626, 0.150253, 0.18226, 0.228676, 0.29919, 0.414808, 0.6191, 0.96754, 1.54262", \
            "0.116818, 0.123019, 0.127203, 0.132293, 0.145831, 0.16502, 0.19166, 0.228418, 0.27967, 0.35361, 0.46582, 0.6523, 0.98205, 1.54368", \
            "0.13514, 0.14193, 0.14652, 0.15214, 0.16707, 0.18821, 0.21746, 0.25736, 0.31214, 0.38946, 0.50352, 0.68345, 1.00035, 1.54942", \
            "0.15633, 0.16377, 0.16885, 0.17502, 0.19152, 0.21494, 0.24721, 0.29089, 0.35006, 0.43185, 0.54942, 0.72827, 1.03005, 1.56319") ;
        }
      }
      timing () {
        related_pin : "C" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0380231, 0.0406692, 0.0425127, 0.0448212, 0.0513256, 0.0615274, 0.0775891, 0.103009, 0.143441, 0.207995, 0.311314, 0.476915, 0.742543, 1.16879", \
            "0.0436741, 0.04635, 0.048211, 0.0505409, 0.0570966, 0.0673553, 0.0834763, 0.10895, 0.149426, 0.214012, 0.317355, 0.48297, 0.748609, 1.17487", \
            "0.0574991, 0.0601833, 0.0620545, 0.0643931, 0.0709824, 0.0812952, 0.0974851, 0.123041, 0.163597, 0.228252, 0.331647, 0.4973, 0.762964, 1.18924", \
            "0.0706707, 0.0732809, 0.0751191, 0.0774369, 0.0840017, 0.0943081, 0.11051, 0.136086, 0.176678, 0.241375, 0.344807, 0.510489, 0.776174, 1.20246", \
            "0.0899037, 0.0929358, 0.0949892, 0.0974962, 0.104148, 0.114317, 0.130476, 0.156045, 0.196646, 0.261367, 0.364835, 0.530551, 0.796261, 1.22257", \
            "0.114797, 0.118566, 0.12112, 0.124238, 0.132554, 0.144456, 0.161089, 0.186564, 0.227128, 0.291835, 0.395315, 0.561055, 0.826792, 1.25312", \
            "0.147009, 0.151749, 0.154959, 0.158884, 0.169328, 0.18426, 0.205013, 0.233188, 0.273654, 0.338286, 0.44172, 0.607445, 0.873195, 1.29954", \
            "0.188607, 0.194606, 0.198669, 0.203619, 0.216864, 0.235769, 0.261997, 0.297377, 0.344198, 0.409095, 0.5124, 0.678032, 0.943736, 1.37007", \
            "0.242362, 0.249949, 0.255098, 0.261399, 0.278217, 0.302285, 0.335626, 0.380502, 0.439534, 0.515998, 0.620058, 0.785487, 1.05102, 1.47725", \
            "0.312213, 0.321773, 0.328285, 0.336218, 0.357556, 0.388147, 0.430636, 0.487869, 0.562903, 0.659462, 0.782493, 0.94906, 1.21429, 1.64025", \
            "0.354838, 0.365541, 0.37283, 0.381786, 0.405735, 0.440153, 0.48809, 0.55272, 0.637484, 0.746321, 0.884454, 1.06055, 1.32552, 1.75129", \
            "0.403871, 0.41582, 0.423968, 0.433957, 0.460796, 0.499488, 0.553471, 0.626432, 0.722197, 0.845066, 1.00055, 1.19639, 1.46274, 1.88821") ;
        }
        cell_fall ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0315527, 0.0341274, 0.0359171, 0.038156, 0.0444736, 0.0544368, 0.0702538, 0.0954942, 0.135898, 0.200677, 0.304616, 0.471439, 0.739223, 1.1691", \
            "0.0350884, 0.0377167, 0.0395446, 0.0418307, 0.0482664, 0.0583643, 0.0743105, 0.0996584, 0.140142, 0.204978, 0.308955, 0.475802, 0.743602, 1.17348", \
            "0.0422902, 0.0450791, 0.046975, 0.0493108, 0.0558198, 0.0660203, 0.0821114, 0.107616, 0.148238, 0.21318, 0.317233, 0.484132, 0.751966, 1.18187", \
            "0.0473627, 0.0503594, 0.0524158, 0.0549586, 0.0619728, 0.0725587, 0.0887163, 0.114298, 0.155008, 0.220027, 0.324141, 0.491083, 0.758947, 1.18887", \
            "0.0536653, 0.0570279, 0.0593097, 0.0621092, 0.0697378, 0.0811719, 0.0983414, 0.124193, 0.165001, 0.230122, 0.334317, 0.501323, 0.769231, 1.19918", \
            "0.0607677, 0.0648081, 0.0675127, 0.0707898, 0.0795221, 0.0922345, 0.110885, 0.13854, 0.180007, 0.245259, 0.349577, 0.516674, 0.784651, 1.21465", \
            "0.0676282, 0.0727179, 0.0761023, 0.0801745, 0.0908421, 0.105844, 0.126956, 0.15726, 0.2017, 0.268101, 0.3726, 0.539849, 0.807933, 1.23801", \
            "0.072619, 0.0791634, 0.0835009, 0.0887028, 0.102229, 0.120923, 0.146331, 0.181048, 0.229988, 0.301174, 0.407387, 0.574887, 0.843164, 1.27337", \
            "0.0730656, 0.0815752, 0.0872027, 0.0939352, 0.111359, 0.135231, 0.167172, 0.209377, 0.265782, 0.344322, 0.458036, 0.627836, 0.896467, 1.32693", \
            "0.0646882, 0.0758138, 0.0831526, 0.0919208, 0.114536, 0.14534, 0.186207, 0.239412, 0.308227, 0.398875, 0.524279, 0.705554, 0.977044, 1.408", \
            "0.0552877, 0.0680023, 0.0763868, 0.0863918, 0.112171, 0.147213, 0.193575, 0.253663, 0.330747, 0.430258, 0.563946, 0.753381, 1.03159, 1.46296", \
            "0.041123, 0.0556157, 0.0651678, 0.0765744, 0.105927, 0.145777, 0.198398, 0.266396, 0.353119, 0.463668, 0.608141, 0.807686, 1.09629, 1.53055") ;
        }
        rise_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0306786, 0.034053, 0.0364342, 0.0394412, 0.0480482, 0.0618198, 0.0838964, 0.1193212, 0.1761776, 0.267427, 0.413861, 0.648856, 1.026002, 1.631313", \
            "0.0306725, 0.034052, 0.0364367, 0.0394399, 0.0480515, 0.0618232, 0.0838992, 0.1193226, 0.1761775, 0.267427, 0.413862, 0.648856, 1.026, 1.631315", \
            "0.0306667, 0.0339587, 0.0362897, 0.0392592, 0.047987, 0.061818, 0.083909, 0.119331, 0.176183, 0.267431, 0.413863, 0.648857, 1.025997, 1.631315", \
            "0.033076, 0.036064, 0.038196, 0.040918, 0.048877, 0.06201, 0.083884, 0.119336, 0.176193, 0.267434, 0.413863, 0.64886, 1.026001, 1.631315", \
            "0.039674, 0.042207, 0.044036, 0.046416, 0.053466, 0.065327, 0.085413, 0.119433, 0.176204, 0.267449, 0.413873, 0.648863, 1.026005, 1.631321", \
            "0.050199, 0.053307, 0.055391, 0.057912, 0.064474, 0.074641, 0.092393, 0.123355, 0.176839, 0.267454, 0.413868, 0.648874, 1.026001, 1.631325", \
            "0.064434, 0.068232, 0.070755, 0.073803, 0.081815, 0.093135, 0.108946, 0.135869, 0.184127, 0.268905, 0.413917, 0.64889, 1.026027, 1.631333", \
            "0.083661, 0.088394, 0.091554, 0.095334, 0.105229, 0.118962, 0.137745, 0.163194, 0.204778, 0.280928, 0.416296, 0.648945, 1.026062, 1.63136", \
            "0.109039, 0.115103, 0.119133, 0.123943, 0.136453, 0.153649, 0.176668, 0.207298, 0.248148, 0.313437, 0.434845, 0.65226, 1.02612, 1.63141", \
            "0.14187, 0.14977, 0.15499, 0.16124, 0.17739, 0.19943, 0.22856, 0.26647, 0.31569, 0.38055, 0.48452, 0.67967, 1.03008, 1.63144", \
            "0.16161, 0.17059, 0.17655, 0.18368, 0.20215, 0.22724, 0.26026, 0.3029, 0.35762, 0.42856, 0.52753, 0.70926, 1.04334, 1.63143", \
            "0.18386, 0.19411, 0.20089, 0.20903, 0.23011, 0.25876, 0.29646, 0.34469, 0.40588, 0.48424, 0.58666, 0.75399, 1.06943, 1.63569") ;
        }
        fall_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0193523, 0.0225238, 0.024769, 0.0276138, 0.0357819, 0.0488792, 0.0698852, 0.1035787, 0.1576465, 0.244424, 0.383722, 0.607334, 0.966303, 1.542576", \
            "0.0193896, 0.0225489, 0.0247888, 0.0276292, 0.0357912, 0.0488838, 0.0698864, 0.1035811, 0.1576474, 0.244425, 0.383722, 0.607334, 0.966299, 1.542572", \
            "0.0208763, 0.0237854, 0.0258762, 0.0285532, 0.0363543, 0.0490766, 0.069917, 0.103588, 0.157651, 0.24443, 0.383723, 0.607336, 0.966307, 1.542568", \
            "0.023408, 0.026319, 0.028353, 0.030849, 0.038206, 0.050475, 0.070657, 0.10369, 0.157665, 0.244428, 0.383729, 0.607339, 0.96631, 1.542572", \
            "0.027247, 0.030128, 0.032172, 0.03476, 0.0422, 0.053946, 0.073176, 0.105264, 0.158053, 0.244437, 0.383737, 0.607341, 0.966308, 1.54257", \
            "0.033676, 0.036572, 0.038609, 0.04119, 0.048561, 0.06035, 0.07921, 0.109569, 0.160686, 0.245205, 0.383753, 0.607346, 0.966315, 1.54257", \
            "0.043617, 0.046678, 0.048812, 0.051479, 0.058975, 0.07074, 0.08942, 0.119319, 0.167674, 0.249364, 0.384928, 0.607392, 0.96632, 1.542596", \
            "0.058083, 0.06151, 0.063875, 0.066798, 0.074846, 0.087101, 0.10594, 0.135573, 0.183045, 0.260282, 0.391235, 0.609017, 0.966382, 1.542594", \
            "0.078686, 0.082636, 0.085345, 0.088684, 0.097772, 0.111238, 0.131186, 0.161372, 0.208496, 0.284128, 0.407794, 0.618293, 0.96836, 1.5427", \
            "0.107884, 0.112451, 0.115602, 0.119469, 0.130013, 0.145444, 0.167712, 0.200005, 0.24832, 0.32351, 0.4442, 0.64296, 0.98173, 1.54511", \
            "0.12676, 0.13165, 0.13504, 0.1392, 0.15059, 0.16729, 0.19119, 0.22533, 0.27513, 0.35086, 0.47096, 0.66558, 0.99599, 1.55142", \
            "0.14916, 0.15437, 0.15799, 0.1625, 0.17483, 0.19295, 0.21881, 0.25522, 0.30734, 0.38456, 0.50454, 0.69765, 1.01806, 1.56372") ;
        }
      }
    }
  }

  cell ("sky130_fd_sc_hd__inv_8") {
    area : 11.2608 ;
    cell_leakage_power : 0.013436955 ;
    leakage_power () {
      when : "!A" ;
      value : 0.00116171 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.0257122 ;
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
      capacitance : 0.016345139 ;
      rise_capacitance : 0.016295 ;
      fall_capacitance : 0.016395278 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("Y") {
      direction : output ;
      function : "(!A)" ;
      max_capacitance : 1.03547 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_13x16") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.52812786, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00178511, 0.0033729685, 0.00637323, 0.0087605864, 0.012042226, 0.016553139, 0.0227538, 0.03127718, 0.042993345, 0.059098286, 0.081236, 0.15349553, 0.29003, 0.54801219, 1.03547") ;
          values ("0.0137965, 0.015352, 0.017221, 0.0206303, 0.0232585, 0.0267826, 0.0315085, 0.0378588, 0.0464226, 0.0580246, 0.073811, 0.0953673, 0.165344, 0.297189, 0.546089, 1.01626", \
            "0.0200463, 0.0214364, 0.0231466, 0.0263448, 0.0288605, 0.0322835, 0.0369367, 0.043258, 0.0518456, 0.0635176, 0.0794052, 0.101076, 0.171266, 0.303266, 0.552261, 1.02249", \
            "0.0306555, 0.0331033, 0.0357517, 0.0400239, 0.0429712, 0.0464252, 0.050922, 0.0571005, 0.0655693, 0.077166, 0.0930327, 0.114742, 0.185124, 0.317347, 0.566516, 1.03686", \
            "0.0382114, 0.0413344, 0.0447028, 0.0501096, 0.0538189, 0.0583462, 0.0638204, 0.0702745, 0.078645, 0.0901525, 0.105947, 0.127606, 0.197992, 0.330311, 0.57959, 1.05001", \
            "0.0478937, 0.0519037, 0.0562219, 0.0631337, 0.0678584, 0.0736034, 0.0805147, 0.0887643, 0.0985625, 0.110213, 0.1259, 0.14747, 0.217747, 0.3501, 0.599483, 1.07001", \
            "0.0603286, 0.065472, 0.0710166, 0.0798896, 0.085946, 0.0932943, 0.102109, 0.112582, 0.124945, 0.13949, 0.156557, 0.177995, 0.248071, 0.380337, 0.629773, 1.1004", \
            "0.0765276, 0.0830512, 0.0901171, 0.10147, 0.109234, 0.118657, 0.129949, 0.143338, 0.15909, 0.177523, 0.199033, 0.224146, 0.294493, 0.426547, 0.675914, 1.14661", \
            "0.0981717, 0.106291, 0.115149, 0.1295, 0.139375, 0.151403, 0.165853, 0.183002, 0.203156, 0.226682, 0.254023, 0.285731, 0.365436, 0.497123, 0.746256, 1.2169", \
            "0.111808, 0.120796, 0.130647, 0.146681, 0.157759, 0.171293, 0.187593, 0.206972, 0.229777, 0.256389, 0.287276, 0.323031, 0.412397, 0.54531, 0.794249, 1.26478", \
            "0.127871, 0.137782, 0.148686, 0.166515, 0.178897, 0.194069, 0.212403, 0.234261, 0.260029, 0.290132, 0.325058, 0.365436, 0.465933, 0.604812, 0.853505, 1.32389", \
            "0.169518, 0.181435, 0.194635, 0.216424, 0.231682, 0.250521, 0.273468, 0.301031, 0.333738, 0.372122, 0.416765, 0.468377, 0.596202, 0.765978, 1.01696, 1.48676", \
            "0.196544, 0.209547, 0.224001, 0.247953, 0.264798, 0.285665, 0.311185, 0.341969, 0.378651, 0.421859, 0.472252, 0.530589, 0.675014, 0.865953, 1.12839, 1.59782", \
            "0.228957, 0.243098, 0.258875, 0.285126, 0.303652, 0.326685, 0.354948, 0.389203, 0.430206, 0.478706, 0.535478, 0.601341, 0.764591, 0.979768, 1.26591, 1.73482") ;
        }
        cell_fall ("delay_13x16") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.52812786, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00178511, 0.0033729685, 0.00637323, 0.0087605864, 0.012042226, 0.016553139, 0.0227538, 0.03127718, 0.042993345, 0.059098286, 0.081236, 0.15349553, 0.29003, 0.54801219, 1.03547") ;
          values ("0.00865711, 0.00933362, 0.0101419, 0.0115999, 0.0127114, 0.0141917, 0.0161683, 0.0188223, 0.0224098, 0.0272867, 0.0339458, 0.0430634, 0.0727378, 0.12873, 0.234486, 0.434289", \
            "0.0114201, 0.0125685, 0.0138237, 0.0158572, 0.0172567, 0.0189642, 0.0209767, 0.0236583, 0.0272825, 0.0321985, 0.0388925, 0.0480406, 0.0777593, 0.133778, 0.239548, 0.439359", \
            "0.014423, 0.0162358, 0.018216, 0.021431, 0.0236514, 0.0263674, 0.0296486, 0.033572, 0.0382314, 0.0437433, 0.0504666, 0.0596313, 0.0893878, 0.145438, 0.251229, 0.451052", \
            "0.0156451, 0.0179427, 0.0204459, 0.0245027, 0.027302, 0.0307256, 0.0348636, 0.039813, 0.045686, 0.0526141, 0.0607676, 0.0703652, 0.100098, 0.156141, 0.261937, 0.461763", \
            "0.0161693, 0.0190969, 0.0222797, 0.0274234, 0.0309666, 0.0352953, 0.0405205, 0.0467683, 0.0541767, 0.0629063, 0.0731535, 0.0851592, 0.116462, 0.172452, 0.27822, 0.47804", \
            "0.0152599, 0.0190037, 0.0230664, 0.0296195, 0.0341243, 0.0396185, 0.0462422, 0.054148, 0.0635105, 0.0745292, 0.0874378, 0.102523, 0.140708, 0.197339, 0.30301, 0.502785", \
            "0.0117265, 0.016521, 0.0217177, 0.0300874, 0.0358343, 0.042834, 0.0512595, 0.0613001, 0.0731658, 0.087105, 0.103406, 0.122417, 0.170315, 0.235371, 0.340803, 0.54043", \
            "0.00370625, 0.00983232, 0.0164717, 0.027163, 0.0345012, 0.0434336, 0.0541756, 0.0669627, 0.0820509, 0.0997424, 0.120388, 0.144412, 0.204703, 0.286041, 0.398481, 0.59777", \
            "-0.00282174, 0.0040879, 0.0115803, 0.0236512, 0.031934, 0.0420223, 0.0541582, 0.0685953, 0.0856227, 0.105576, 0.128835, 0.155871, 0.223606, 0.3147, 0.437887, 0.636883", \
            "-0.0116301, -0.00385426, 0.00458396, 0.0181913, 0.0275354, 0.038921, 0.0526201, 0.0689228, 0.0881457, 0.110657, 0.136883, 0.167337, 0.243476, 0.345609, 0.483215, 0.685201", \
            "-0.0385469, -0.0287924, -0.018171, -0.000981065, 0.01086, 0.0253108, 0.0427268, 0.0634769, 0.0879663, 0.116643, 0.150023, 0.188729, 0.285201, 0.413908, 0.586245, 0.81871", \
            "-0.0582537, -0.0473858, -0.0355216, -0.0162721, -0.00298205, 0.0132561, 0.0328529, 0.0562267, 0.083843, 0.116199, 0.15387, 0.197542, 0.30625, 0.450929, 0.644078, 0.903708", \
            "-0.0835124, -0.071448, -0.0582365, -0.036741, -0.0218673, -0.00365538, 0.0183584, 0.0446598, 0.0757622, 0.112244, 0.154756, 0.204029, 0.326585, 0.48938, 0.706058, 0.996378") ;
        }
        rise_transition ("delay_13x16") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.52812786, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00178511, 0.0033729685, 0.00637323, 0.0087605864, 0.012042226, 0.016553139, 0.0227538, 0.03127718, 0.042993345, 0.059098286, 0.081236, 0.15349553, 0.29003, 0.54801219, 1.03547") ;
          values ("0.0069049, 0.0086679, 0.0108466, 0.0149658, 0.0182401, 0.022739, 0.028922, 0.0374199, 0.0490974, 0.0651474, 0.0872082, 0.1175306, 0.2165006, 0.403501, 0.756836, 1.424466", \
            "0.0078612, 0.0092198, 0.0110522, 0.0149657, 0.0182396, 0.0227407, 0.0289231, 0.0374205, 0.0491013, 0.0651483, 0.0872096, 0.1175314, 0.216501, 0.403501, 0.756834, 1.424463", \
            "0.0135007, 0.0152138, 0.0171101, 0.0195032, 0.0217884, 0.0252525, 0.0304298, 0.0380444, 0.0491133, 0.06515, 0.087215, 0.117538, 0.216504, 0.403504, 0.756841, 1.424458", \
            "0.017325, 0.019348, 0.021558, 0.025211, 0.027798, 0.030497, 0.034783, 0.041382, 0.051296, 0.065917, 0.08722, 0.117544, 0.216511, 0.403506, 0.75684, 1.424463", \
            "0.022682, 0.025179, 0.027866, 0.03222, 0.035253, 0.039017, 0.043701, 0.049095, 0.057484, 0.070368, 0.089692, 0.118079, 0.216509, 0.403514, 0.75684, 1.424461", \
            "0.02981, 0.033008, 0.036415, 0.041824, 0.04552, 0.050056, 0.055582, 0.06234, 0.070478, 0.081167, 0.097905, 0.123411, 0.216572, 0.403518, 0.75685, 1.424468", \
            "0.039038, 0.043196, 0.047615, 0.054567, 0.059254, 0.064923, 0.071723, 0.079876, 0.089693, 0.101574, 0.116041, 0.137787, 0.221898, 0.403543, 0.75685, 1.424466", \
            "0.050885, 0.056235, 0.061978, 0.071037, 0.077137, 0.084442, 0.093114, 0.103335, 0.115404, 0.12969, 0.146802, 0.167452, 0.239918, 0.406987, 0.756878, 1.424511", \
            "0.058083, 0.064094, 0.070579, 0.080909, 0.087882, 0.096232, 0.106105, 0.117683, 0.131254, 0.147165, 0.165973, 0.188543, 0.256526, 0.414436, 0.756929, 1.42452", \
            "0.06638, 0.07306, 0.080348, 0.092057, 0.100003, 0.109542, 0.120841, 0.134034, 0.149387, 0.167258, 0.188147, 0.212897, 0.280179, 0.427703, 0.75768, 1.42453", \
            "0.087334, 0.095385, 0.104351, 0.119035, 0.129188, 0.14152, 0.15627, 0.17351, 0.1935, 0.21649, 0.24293, 0.27355, 0.35203, 0.48011, 0.77774, 1.42466", \
            "0.10075, 0.10946, 0.11924, 0.13551, 0.14685, 0.16075, 0.17747, 0.19716, 0.21999, 0.24624, 0.27628, 0.31076, 0.39762, 0.52462, 0.80276, 1.42612", \
            "0.11673, 0.12607, 0.13669, 0.15452, 0.16712, 0.18264, 0.20148, 0.22384, 0.24995, 0.27998, 0.31427, 0.35334, 0.4503, 0.58534, 0.84233, 1.43714") ;
        }
        fall_transition ("delay_13x16") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.52812786, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00178511, 0.0033729685, 0.00637323, 0.0087605864, 0.012042226, 0.016553139, 0.0227538, 0.03127718, 0.042993345, 0.059098286, 0.081236, 0.15349553, 0.29003, 0.54801219, 1.03547") ;
          values ("0.0029249, 0.0034846, 0.0042326, 0.0058275, 0.0071141, 0.0088825, 0.0113144, 0.0146572, 0.0192503, 0.0255642, 0.0342436, 0.0461749, 0.0851177, 0.1587016, 0.297737, 0.560445", \
            "0.0049951, 0.0057405, 0.0065632, 0.0078773, 0.0087451, 0.0100819, 0.0120894, 0.0150477, 0.0193429, 0.0255649, 0.0342484, 0.0461783, 0.0851199, 0.1587016, 0.297738, 0.560446", \
            "0.0086884, 0.0098186, 0.0110433, 0.0130298, 0.0144145, 0.0161354, 0.0182588, 0.0208662, 0.02404, 0.0288567, 0.0361482, 0.046934, 0.085131, 0.158709, 0.297741, 0.560447", \
            "0.0116529, 0.0130802, 0.0146116, 0.0170694, 0.018767, 0.0208558, 0.023409, 0.026528, 0.03032, 0.034896, 0.041016, 0.05048, 0.08569, 0.158715, 0.297747, 0.56045", \
            "0.015689, 0.017511, 0.019451, 0.022533, 0.024643, 0.027218, 0.030344, 0.034126, 0.038686, 0.04418, 0.05082, 0.058963, 0.089998, 0.158845, 0.297752, 0.560456", \
            "0.02119, 0.023529, 0.026001, 0.029905, 0.032553, 0.035766, 0.03964, 0.044286, 0.04985, 0.056503, 0.064464, 0.074016, 0.101356, 0.163276, 0.297784, 0.560455", \
            "0.028731, 0.031727, 0.034889, 0.039853, 0.043205, 0.04725, 0.052094, 0.057871, 0.064733, 0.072882, 0.082565, 0.094089, 0.124291, 0.177656, 0.300789, 0.560483", \
            "0.039139, 0.042956, 0.046988, 0.053316, 0.057577, 0.062702, 0.068807, 0.07605, 0.084598, 0.094687, 0.106591, 0.120655, 0.157124, 0.209403, 0.31756, 0.561287", \
            "0.045772, 0.050065, 0.054606, 0.061753, 0.066555, 0.072335, 0.079219, 0.087351, 0.096921, 0.108182, 0.121424, 0.137033, 0.177275, 0.234144, 0.334309, 0.566459", \
            "0.053608, 0.058415, 0.063532, 0.071589, 0.077011, 0.08353, 0.091293, 0.100444, 0.111191, 0.123785, 0.138554, 0.155895, 0.200402, 0.262893, 0.359044, 0.577982", \
            "0.073871, 0.079848, 0.086267, 0.096472, 0.103382, 0.111695, 0.121586, 0.133226, 0.146844, 0.162719, 0.181216, 0.202803, 0.257629, 0.33365, 0.44066, 0.62945", \
            "0.086956, 0.093562, 0.100726, 0.112162, 0.119949, 0.129334, 0.140508, 0.153651, 0.16902, 0.18691, 0.20769, 0.23184, 0.29292, 0.37706, 0.49469, 0.67585", \
            "0.1026, 0.10986, 0.11778, 0.13058, 0.13932, 0.1499, 0.16252, 0.17739, 0.19476, 0.21493, 0.2383, 0.26542, 0.3336, 0.42691, 0.55655, 0.74164") ;
        }
      }
    }
  }
}
