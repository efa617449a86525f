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
    cell_leakage_power : 0.00033714189 ;
    leakage_power () {
      when : "!A&!B&!C" ;
      value : 4.2797e-05 ;
    }
    leakage_power () {
      when : "!A&!B&C" ;
      value : 4.29219e-05 ;
    }
    leakage_power () {
      when : "!A&B&!C" ;
      value : 5.09358e-05 ;
    }
    leakage_power () {
      when : "!A&B&C" ;
      value : 7.28152e-05 ;
    }
    leakage_power () {
      when : "A&!B&!C" ;
      value : 8.12116e-05 ;
    }
    leakage_power () {
      when : "A&!B&C" ;
      value : 9.99716e-05 ;
    }
    leakage_power () {
      when : "A&B&!C" ;
      value : 0.000139562 ;
    }
    leakage_power () {
      when : "A&B&C" ;
      value : 0.00216692 ;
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
      capacitance : 0.0022140889 ;
      rise_capacitance : 0.0022134111 ;
      fall_capacitance : 0.0022147667 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B") {
      direction : input ;
      capacitance : 0.0021710306 ;
      rise_capacitance : 0.0021862 ;
      fall_capacitance : 0.0021558611 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("C") {
      direction : input ;
      capacitance : 0.0021658278 ;
      rise_capacitance : 0.0021839278 ;
      fall_capacitance : 0.0021477278 ;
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
          values ("0.021783, 0.0242035, 0.0277972, 0.0331271, 0.0410992, 0.0531797, 0.071687, 0.100235, 0.144447, 0.213059, 0.319639, 0.742702", \
            "0.0257931, 0.0281788, 0.0317838, 0.0372, 0.0453278, 0.0575905, 0.076266, 0.104956, 0.149278, 0.21797, 0.324604, 0.747728", \
            "0.0362296, 0.0384893, 0.0419702, 0.0473059, 0.0554424, 0.0678207, 0.0866828, 0.115573, 0.160073, 0.228907, 0.335647, 0.758896", \
            "0.0453528, 0.0480939, 0.0518015, 0.0570307, 0.0650857, 0.0774366, 0.0963419, 0.125323, 0.169933, 0.238867, 0.345688, 0.76904", \
            "0.056715, 0.0602146, 0.0650631, 0.0716016, 0.0800992, 0.0923512, 0.111225, 0.140251, 0.184956, 0.254001, 0.360922, 0.784413", \
            "0.0711393, 0.0756543, 0.0818961, 0.0902816, 0.101262, 0.115348, 0.134169, 0.163163, 0.20791, 0.277044, 0.384077, 0.807744", \
            "0.0893318, 0.0951864, 0.103272, 0.114116, 0.128265, 0.146311, 0.168968, 0.198304, 0.243016, 0.312193, 0.419307, 0.843176", \
            "0.11219, 0.119776, 0.130263, 0.144331, 0.162661, 0.185967, 0.215064, 0.251, 0.296694, 0.365829, 0.472978, 0.897013", \
            "0.140984, 0.150737, 0.164268, 0.182471, 0.206233, 0.236442, 0.274058, 0.320265, 0.376658, 0.447648, 0.554745, 0.97885", \
            "0.177671, 0.190028, 0.207266, 0.230609, 0.261262, 0.300368, 0.349114, 0.408875, 0.481406, 0.569213, 0.67931, 1.10334", \
            "0.225249, 0.240645, 0.262271, 0.291789, 0.330884, 0.381164, 0.444187, 0.5216, 0.615419, 0.728377, 0.86439, 1.2927") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0246161, 0.0272148, 0.0311411, 0.0370671, 0.0460515, 0.059779, 0.0809081, 0.11359, 0.164276, 0.242987, 0.36529, 0.850845", \
            "0.026741, 0.0294081, 0.0334455, 0.0395278, 0.0486983, 0.0626118, 0.0838999, 0.116704, 0.167477, 0.246247, 0.36859, 0.854189", \
            "0.0337072, 0.0362176, 0.0401687, 0.0462684, 0.0555571, 0.0696592, 0.0911642, 0.124168, 0.175101, 0.253991, 0.376417, 0.862109", \
            "0.0394784, 0.04258, 0.0470066, 0.0531222, 0.0623111, 0.0764354, 0.098018, 0.131129, 0.182166, 0.261142, 0.383633, 0.869403", \
            "0.0461356, 0.0499201, 0.055307, 0.0628056, 0.0730312, 0.0870963, 0.108675, 0.141849, 0.19298, 0.272052, 0.394622, 0.880493", \
            "0.0535808, 0.0582446, 0.0648641, 0.0740522, 0.0865253, 0.103165, 0.125275, 0.158401, 0.209567, 0.28871, 0.41136, 0.89735", \
            "0.0614547, 0.0672429, 0.0754466, 0.0867991, 0.102155, 0.122539, 0.149219, 0.18402, 0.23507, 0.314199, 0.436885, 0.922983", \
            "0.069087, 0.0763027, 0.086518, 0.100629, 0.119662, 0.144823, 0.177585, 0.219864, 0.274377, 0.353288, 0.47588, 0.961983", \
            "0.0753778, 0.0843682, 0.0970963, 0.114674, 0.138356, 0.169587, 0.210095, 0.262069, 0.328414, 0.413368, 0.53559, 1.02139", \
            "0.0785765, 0.089741, 0.105559, 0.127414, 0.15688, 0.195735, 0.246039, 0.310329, 0.39194, 0.495367, 0.6272, 1.112", \
            "0.0759526, 0.0897416, 0.109299, 0.136359, 0.172917, 0.22118, 0.283715, 0.363551, 0.464546, 0.591762, 0.752222, 1.2505") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0221164, 0.025892933, 0.031764267, 0.040889333, 0.055071867, 0.0771152, 0.111376, 0.164632, 0.2474168, 0.37610267, 0.576148, 1.3705253", \
            "0.022116133, 0.025894533, 0.031763867, 0.040889867, 0.0550752, 0.077117867, 0.11137813, 0.164634, 0.24741667, 0.37610267, 0.576148, 1.370536", \
            "0.0236856, 0.026845467, 0.0320756, 0.040894667, 0.0550768, 0.077119467, 0.1113864, 0.16463733, 0.247416, 0.37610533, 0.576148, 1.3705373", \
            "0.028736133, 0.031228533, 0.035543867, 0.042998667, 0.055697333, 0.077121333, 0.11138667, 0.16463867, 0.24742667, 0.376108, 0.57614933, 1.3705333", \
            "0.037464, 0.040388, 0.043885333, 0.049824, 0.060549333, 0.079390667, 0.11155467, 0.16465467, 0.24743333, 0.37611733, 0.57615733, 1.3705307", \
            "0.048226667, 0.051716, 0.056652, 0.063546667, 0.072433333, 0.088132, 0.11643733, 0.16546133, 0.24744, 0.37614267, 0.57617333, 1.370544", \
            "0.063022667, 0.067334667, 0.073362667, 0.08164, 0.092832, 0.10752933, 0.13098933, 0.17400667, 0.24932533, 0.37614667, 0.57617733, 1.3705453", \
            "0.082746667, 0.088262667, 0.095890667, 0.10619733, 0.11985733, 0.13788533, 0.16152667, 0.19720933, 0.26317733, 0.37953733, 0.57617333, 1.3705813", \
            "0.10832133, 0.11557333, 0.12554, 0.13882, 0.156128, 0.17838667, 0.20699733, 0.24416667, 0.299256, 0.40117733, 0.581704, 1.370552", \
            "0.14094, 0.15052667, 0.16368933, 0.18120267, 0.20376267, 0.23221067, 0.267916, 0.31298933, 0.37086533, 0.45648, 0.61469333, 1.3706533", \
            "0.18248, 0.19492, 0.21217333, 0.23530667, 0.26521333, 0.3026, 0.34856, 0.40504, 0.47548, 0.56512, 0.69846667, 1.3824667") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0269856, 0.031130533, 0.037555867, 0.047517467, 0.062968133, 0.086947067, 0.12418547, 0.1820388, 0.271948, 0.41169467, 0.62891867, 1.4915", \
            "0.026851067, 0.0310416, 0.037510267, 0.047499333, 0.062964933, 0.086947067, 0.12418613, 0.18203973, 0.27194853, 0.41169467, 0.62892, 1.4914987", \
            "0.0282032, 0.031869467, 0.037776, 0.0473148, 0.0628016, 0.08693, 0.12419267, 0.18204667, 0.271952, 0.411696, 0.62892, 1.491496", \
            "0.0331024, 0.036233333, 0.041369333, 0.049839733, 0.063846667, 0.086864, 0.12416533, 0.18205333, 0.27195467, 0.411696, 0.628924, 1.4915067", \
            "0.038814667, 0.04306, 0.049289333, 0.057132, 0.069404, 0.090137333, 0.12485333, 0.18202533, 0.271964, 0.41171067, 0.628928, 1.491508", \
            "0.047538667, 0.052144, 0.058826667, 0.068433333, 0.082105333, 0.100304, 0.13134133, 0.18414267, 0.271924, 0.41172533, 0.628944, 1.491512", \
            "0.060233333, 0.065556, 0.073146667, 0.083854667, 0.098854667, 0.11982133, 0.14841467, 0.195444, 0.27634, 0.41173733, 0.62897867, 1.491524", \
            "0.077448, 0.083914667, 0.093002667, 0.10557467, 0.122744, 0.146232, 0.17847067, 0.22280133, 0.294784, 0.419444, 0.629068, 1.491552", \
            "0.10008933, 0.108152, 0.11940667, 0.13476133, 0.15533067, 0.18271333, 0.21935067, 0.269024, 0.33755067, 0.448524, 0.641464, 1.4916187", \
            "0.129664, 0.13978267, 0.15388533, 0.17301067, 0.198408, 0.23158, 0.27491333, 0.331928, 0.40851867, 0.51426667, 0.68615867, 1.4919067", \
            "0.16845867, 0.181128, 0.19880267, 0.22277467, 0.25452, 0.29572, 0.34856, 0.41645333, 0.50502667, 0.62302667, 0.78642667, 1.5201067") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.030379, 0.0325646, 0.0359018, 0.0409963, 0.0487892, 0.0607527, 0.0791904, 0.107699, 0.15188, 0.220444, 0.326934, 0.749559", \
            "0.034406, 0.0366425, 0.0400497, 0.0452352, 0.0531339, 0.0652052, 0.0837403, 0.112329, 0.15657, 0.225178, 0.331699, 0.754358", \
            "0.0445595, 0.0467994, 0.0502289, 0.0554617, 0.0634442, 0.0756328, 0.0943073, 0.123034, 0.167393, 0.236094, 0.342682, 0.765421", \
            "0.0543545, 0.0565652, 0.0599666, 0.065181, 0.0731597, 0.0853734, 0.104098, 0.132895, 0.177332, 0.246101, 0.352743, 0.775549", \
            "0.0686058, 0.0712259, 0.0750028, 0.080269, 0.0882001, 0.100391, 0.119128, 0.147972, 0.192476, 0.261322, 0.368032, 0.79093", \
            "0.0867934, 0.0901307, 0.0949408, 0.101713, 0.110999, 0.123498, 0.142196, 0.17104, 0.215584, 0.284492, 0.391275, 0.814291", \
            "0.109986, 0.114277, 0.120463, 0.129153, 0.141038, 0.156879, 0.177518, 0.206324, 0.250856, 0.319795, 0.426628, 0.849775", \
            "0.139349, 0.1449, 0.152892, 0.164121, 0.179464, 0.199834, 0.226244, 0.259868, 0.304681, 0.373594, 0.480445, 0.903686", \
            "0.176416, 0.183576, 0.193907, 0.208444, 0.228299, 0.254654, 0.288714, 0.331815, 0.385644, 0.45556, 0.562382, 0.985618", \
            "0.223239, 0.232425, 0.245701, 0.26443, 0.29008, 0.324193, 0.368294, 0.423976, 0.493104, 0.578174, 0.687069, 1.11023", \
            "0.282858, 0.294469, 0.311346, 0.335265, 0.368202, 0.41219, 0.469214, 0.541317, 0.630652, 0.739994, 0.873148, 1.2997") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0311546, 0.0336907, 0.0375354, 0.0433713, 0.0522722, 0.0659335, 0.0870151, 0.119665, 0.170329, 0.249026, 0.371319, 0.856861", \
            "0.0338108, 0.0364241, 0.040379, 0.0463546, 0.0554098, 0.0692178, 0.0904223, 0.123166, 0.173898, 0.252641, 0.374965, 0.860541", \
            "0.0403816, 0.0430168, 0.0470118, 0.0530692, 0.0622588, 0.0762419, 0.0976289, 0.130533, 0.181392, 0.260229, 0.382618, 0.868267", \
            "0.0458787, 0.0488448, 0.0531694, 0.0593315, 0.0685683, 0.0826227, 0.104111, 0.137123, 0.188078, 0.266991, 0.389436, 0.875151", \
            "0.0529061, 0.0562122, 0.0610451, 0.0680529, 0.0781526, 0.0923955, 0.113986, 0.147124, 0.198204, 0.277222, 0.399749, 0.885565", \
            "0.0615613, 0.0655411, 0.0712551, 0.0793266, 0.090647, 0.106587, 0.129031, 0.162324, 0.213567, 0.292732, 0.41538, 0.901352", \
            "0.0712571, 0.0762287, 0.0833171, 0.0932032, 0.106732, 0.125084, 0.150242, 0.185379, 0.236863, 0.316248, 0.439077, 0.925292", \
            "0.0813041, 0.0876011, 0.0965497, 0.10896, 0.12578, 0.148162, 0.177722, 0.217327, 0.27208, 0.351846, 0.474968, 0.961588", \
            "0.0905505, 0.0985797, 0.109963, 0.125699, 0.146918, 0.174922, 0.21132, 0.258427, 0.320481, 0.405516, 0.529259, 1.01659", \
            "0.0971483, 0.107402, 0.121916, 0.141938, 0.168856, 0.204224, 0.249863, 0.308113, 0.382413, 0.479172, 0.610995, 1.09984", \
            "0.0984173, 0.111443, 0.129875, 0.15529, 0.18943, 0.234209, 0.291795, 0.364845, 0.456858, 0.573059, 0.723373, 1.22564") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0301584, 0.0339488, 0.039835867, 0.048983733, 0.063194, 0.085269867, 0.11957, 0.17285773, 0.2556564, 0.38431733, 0.584264, 1.3780467", \
            "0.030162, 0.0339536, 0.039842133, 0.0489852, 0.063196533, 0.085272533, 0.11957187, 0.1728596, 0.255656, 0.38431733, 0.584264, 1.37804", \
            "0.030126533, 0.033937467, 0.039838533, 0.048989333, 0.0631976, 0.0852836, 0.1195788, 0.17286533, 0.25565867, 0.38431867, 0.584264, 1.3780467", \
            "0.032566667, 0.035834667, 0.041066667, 0.049510667, 0.063204, 0.085282667, 0.11958267, 0.17287467, 0.25566133, 0.38432267, 0.584268, 1.3780493", \
            "0.039557333, 0.042272, 0.046704, 0.054013333, 0.066148, 0.0863, 0.11958533, 0.172884, 0.25568, 0.38433067, 0.584276, 1.3780507", \
            "0.050781333, 0.054137333, 0.058950667, 0.065321333, 0.075530667, 0.093044, 0.12294133, 0.173236, 0.25568933, 0.38432533, 0.58427733, 1.3780507", \
            "0.065646667, 0.069733333, 0.075558667, 0.083689333, 0.094826667, 0.10984933, 0.13542133, 0.18026267, 0.25692667, 0.38436933, 0.58429867, 1.37806", \
            "0.085848, 0.090989333, 0.098244, 0.108224, 0.121736, 0.13968667, 0.163348, 0.20135867, 0.26929333, 0.387028, 0.58432267, 1.3780733", \
            "0.112664, 0.11926133, 0.12856, 0.14122, 0.15807733, 0.180128, 0.20869467, 0.2459, 0.303328, 0.407232, 0.58904933, 1.3781587", \
            "0.14737467, 0.15602133, 0.16814933, 0.18460133, 0.206316, 0.23420933, 0.269632, 0.31466667, 0.372668, 0.46048, 0.62078667, 1.37812", \
            "0.19144, 0.20285333, 0.21885333, 0.24058667, 0.26905333, 0.30529333, 0.35061333, 0.40684, 0.4772, 0.56713333, 0.70257333, 1.38944") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.027053867, 0.031178, 0.037583067, 0.047529467, 0.062971867, 0.0869484, 0.12418547, 0.1820392, 0.2719476, 0.41169467, 0.62892, 1.4915053", \
            "0.027073733, 0.031190533, 0.037592667, 0.047535467, 0.0629756, 0.086950267, 0.1241856, 0.18203933, 0.271948, 0.41169467, 0.62892, 1.491496", \
            "0.028010133, 0.031827067, 0.037918667, 0.0476664, 0.063017467, 0.0869644, 0.1241948, 0.18204667, 0.27195067, 0.411696, 0.62892133, 1.4914987", \
            "0.030996667, 0.034519333, 0.0402, 0.049309333, 0.063846667, 0.087102667, 0.12421067, 0.182052, 0.27195867, 0.41170133, 0.62892133, 1.491508", \
            "0.03632, 0.040068, 0.045597333, 0.053746667, 0.067274667, 0.089388, 0.124976, 0.18207333, 0.27197333, 0.4117, 0.62892533, 1.4915053", \
            "0.043966667, 0.047824, 0.05366, 0.062465333, 0.075661333, 0.095622667, 0.12911467, 0.18388133, 0.27203333, 0.41171467, 0.62894, 1.4915107", \
            "0.055541333, 0.059778667, 0.066069333, 0.075349333, 0.089029333, 0.10946, 0.140032, 0.19094267, 0.27531333, 0.411904, 0.62896933, 1.4915267", \
            "0.071954667, 0.076825333, 0.083968, 0.094312, 0.109156, 0.13054133, 0.16192667, 0.20906933, 0.28694133, 0.41727733, 0.62933067, 1.4915467", \
            "0.094561333, 0.10034933, 0.108748, 0.12077067, 0.13767733, 0.16137333, 0.19478533, 0.24321733, 0.31588667, 0.435724, 0.637636, 1.491628", \
            "0.12524933, 0.132236, 0.142364, 0.156756, 0.17673467, 0.20415333, 0.24172667, 0.29388533, 0.36870533, 0.48086267, 0.66636667, 1.4925067", \
            "0.16650267, 0.175004, 0.18734667, 0.20488, 0.22909333, 0.26193333, 0.30592, 0.36506667, 0.44629333, 0.56192, 0.73550667, 1.5107867") ;
        }
      }
      timing () {
        related_pin : "C" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0351487, 0.0374435, 0.0409319, 0.0462247, 0.0542609, 0.0664996, 0.0852255, 0.114017, 0.158461, 0.227265, 0.333971, 0.756973", \
            "0.0394281, 0.0417464, 0.0452658, 0.0505951, 0.0586707, 0.0709479, 0.0897081, 0.118527, 0.162993, 0.231813, 0.33853, 0.761544", \
            "0.0498728, 0.0522125, 0.0557632, 0.0611368, 0.0692693, 0.0816116, 0.100444, 0.129328, 0.173849, 0.242711, 0.349458, 0.772509", \
            "0.0597512, 0.0620801, 0.0656264, 0.0710056, 0.0791571, 0.0915287, 0.11039, 0.139316, 0.183876, 0.252772, 0.359546, 0.782629", \
            "0.0752237, 0.0775183, 0.080923, 0.0862188, 0.09434, 0.106718, 0.125607, 0.154559, 0.199157, 0.268093, 0.3749, 0.798027", \
            "0.0959737, 0.0989056, 0.103175, 0.109267, 0.117723, 0.129979, 0.148852, 0.177821, 0.22244, 0.291405, 0.398249, 0.821433", \
            "0.122605, 0.126331, 0.131749, 0.139477, 0.150237, 0.164858, 0.184356, 0.21329, 0.257914, 0.326889, 0.43375, 0.856994", \
            "0.156546, 0.1613, 0.168238, 0.178142, 0.191925, 0.210603, 0.235314, 0.267336, 0.311929, 0.380898, 0.487758, 0.911025", \
            "0.199591, 0.2057, 0.214608, 0.227349, 0.245092, 0.269142, 0.300864, 0.341786, 0.393681, 0.463063, 0.569897, 0.993117", \
            "0.25407, 0.261881, 0.273299, 0.289662, 0.312529, 0.343586, 0.384552, 0.437282, 0.503792, 0.586645, 0.69479, 1.11791", \
            "0.323157, 0.333086, 0.347639, 0.36859, 0.397918, 0.437925, 0.490851, 0.559027, 0.644848, 0.751199, 0.881933, 1.30759") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0337049, 0.0362435, 0.0400901, 0.0459279, 0.0548304, 0.068493, 0.0895754, 0.122225, 0.17289, 0.251586, 0.373878, 0.859416", \
            "0.0364089, 0.0390246, 0.0429827, 0.0489615, 0.0580196, 0.0718307, 0.0930378, 0.125783, 0.176515, 0.255258, 0.377582, 0.863154", \
            "0.0424201, 0.0450438, 0.0490356, 0.0550958, 0.064294, 0.0782865, 0.0996819, 0.132593, 0.183457, 0.262297, 0.384688, 0.870336", \
            "0.047434, 0.0502192, 0.0543256, 0.0604186, 0.0696385, 0.0836893, 0.105179, 0.138195, 0.189152, 0.268066, 0.390513, 0.876225", \
            "0.0537735, 0.0567556, 0.0612008, 0.0677859, 0.0774945, 0.0916621, 0.113218, 0.146336, 0.197404, 0.276415, 0.398936, 0.884743", \
            "0.0618737, 0.0652296, 0.0701586, 0.0773502, 0.0878178, 0.103065, 0.125269, 0.15848, 0.209666, 0.288799, 0.411423, 0.897364", \
            "0.0714599, 0.0755057, 0.0813414, 0.0896415, 0.101388, 0.11809, 0.14206, 0.176787, 0.228159, 0.307442, 0.430204, 0.916343", \
            "0.0817262, 0.086829, 0.0941241, 0.104333, 0.118374, 0.137582, 0.164201, 0.201833, 0.25593, 0.335641, 0.458602, 0.945033", \
            "0.0914058, 0.0979695, 0.107312, 0.120291, 0.137908, 0.161397, 0.192582, 0.234795, 0.293701, 0.377863, 0.501586, 0.988483", \
            "0.0984011, 0.106933, 0.119036, 0.135771, 0.158328, 0.188056, 0.226649, 0.276693, 0.343199, 0.4351, 0.56585, 1.0543", \
            "0.0993991, 0.110533, 0.126287, 0.147989, 0.177104, 0.21523, 0.264219, 0.326471, 0.405815, 0.509937, 0.65289, 1.15389") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.038191333, 0.042003733, 0.047907867, 0.057055733, 0.071246933, 0.0932868, 0.12754947, 0.18082147, 0.26364013, 0.392364, 0.59241467, 1.386504", \
            "0.038194133, 0.0420044, 0.047907067, 0.057059333, 0.071248533, 0.0932896, 0.12755053, 0.18082227, 0.26364013, 0.392364, 0.592416, 1.386508", \
            "0.038000667, 0.041881333, 0.0478436, 0.0570336, 0.071250533, 0.0933004, 0.12755947, 0.18082667, 0.26364133, 0.392364, 0.592416, 1.3865133", \
            "0.03866, 0.042265333, 0.047934667, 0.056872, 0.071165333, 0.093288, 0.12756667, 0.180836, 0.26364533, 0.392368, 0.59242, 1.3865133", \
            "0.043388, 0.046562667, 0.051604, 0.05966, 0.072617333, 0.093562667, 0.12753867, 0.18083467, 0.263664, 0.39237733, 0.592424, 1.3865173", \
            "0.054353333, 0.057553333, 0.061768, 0.068626667, 0.079921333, 0.098632, 0.129656, 0.18091867, 0.263676, 0.39240133, 0.59243733, 1.386524", \
            "0.069149333, 0.073044, 0.078629333, 0.086524, 0.097241333, 0.11312933, 0.140272, 0.186556, 0.26445733, 0.392396, 0.59245333, 1.3865373", \
            "0.089524, 0.094376, 0.10128267, 0.11092667, 0.12412267, 0.14186533, 0.16577733, 0.20564267, 0.27534267, 0.394472, 0.59250667, 1.386556", \
            "0.11701333, 0.12316533, 0.13187867, 0.144016, 0.16036133, 0.182072, 0.210488, 0.24777067, 0.307216, 0.413188, 0.596532, 1.386584", \
            "0.153164, 0.16109733, 0.17241333, 0.18799733, 0.20883067, 0.23615733, 0.27124, 0.31618133, 0.374272, 0.46425333, 0.62661333, 1.3865867", \
            "0.19958667, 0.21004, 0.22485333, 0.24521333, 0.27242667, 0.3076, 0.35225333, 0.40808, 0.47850667, 0.56858667, 0.70628, 1.3970267") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.027055867, 0.0311788, 0.037583733, 0.0475296, 0.062972, 0.086947733, 0.1241852, 0.18203987, 0.27194827, 0.41169467, 0.62892, 1.4915", \
            "0.027069867, 0.031190667, 0.037593333, 0.047533333, 0.062975467, 0.0869488, 0.12418667, 0.18204093, 0.27194933, 0.41169467, 0.62892, 1.4915053", \
            "0.027445067, 0.031440133, 0.0377308, 0.0475948, 0.062993733, 0.0869628, 0.12419333, 0.18204533, 0.27195333, 0.411696, 0.62892, 1.4915013", \
            "0.029293733, 0.0330612, 0.039032, 0.048488, 0.063404, 0.087028, 0.12420133, 0.18205067, 0.27195467, 0.4117, 0.628924, 1.4915013", \
            "0.032913333, 0.036705333, 0.042521333, 0.051382667, 0.065677333, 0.088517333, 0.12472267, 0.18206267, 0.271972, 0.41170667, 0.628924, 1.491508", \
            "0.038502667, 0.042270667, 0.048126667, 0.057205333, 0.071245333, 0.092782667, 0.12769867, 0.18351067, 0.272048, 0.41172667, 0.628944, 1.4915067", \
            "0.047854667, 0.051665333, 0.057521333, 0.066556, 0.080505333, 0.10207067, 0.13526133, 0.18872667, 0.27488267, 0.41212533, 0.62897067, 1.4915253", \
            "0.062268, 0.066330667, 0.072476, 0.081746667, 0.095776, 0.117212, 0.15026133, 0.20149333, 0.28357733, 0.41684267, 0.62979467, 1.491564", \
            "0.083166667, 0.087764, 0.094609333, 0.10470933, 0.11951733, 0.14142133, 0.17443867, 0.22525067, 0.304216, 0.43076933, 0.637264, 1.4915427", \
            "0.11279733, 0.11813467, 0.126056, 0.13760667, 0.15415867, 0.17782, 0.21207467, 0.263092, 0.341344, 0.46329067, 0.65906267, 1.4935733", \
            "0.15448267, 0.16074667, 0.17001333, 0.18353333, 0.20278667, 0.22973333, 0.26734667, 0.32094667, 0.39990667, 0.52068, 0.70926667, 1.5113067") ;
        }
      }
    }
  }

  cell ("sky130_fd_sc_hdll__inv_8") {
    area : 12.512 ;
    cell_leakage_power : 0.0031795895 ;
    leakage_power () {
      when : "!A" ;
      value : 0.000578949 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.00578023 ;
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
      capacitance : 0.017842389 ;
      rise_capacitance : 0.017973889 ;
      fall_capacitance : 0.017710889 ;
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
          values ("0.0128082, 0.014248, 0.0158878, 0.0187433, 0.0208672, 0.0236453, 0.0320692, 0.0468153, 0.0731935, 0.121036, 0.208351, 0.36807, 0.660461", \
            "0.0174545, 0.0187404, 0.0202353, 0.0229088, 0.0249453, 0.0276552, 0.0360493, 0.0509231, 0.0775045, 0.125533, 0.21298, 0.372783, 0.665223", \
            "0.0269121, 0.0287721, 0.0307176, 0.0337317, 0.0356563, 0.0382479, 0.0464274, 0.0611958, 0.0878483, 0.136069, 0.223717, 0.383673, 0.676214", \
            "0.0332632, 0.0356613, 0.0381616, 0.042097, 0.0447631, 0.0479896, 0.0563799, 0.0710232, 0.0976071, 0.14586, 0.233606, 0.393665, 0.686282", \
            "0.0412158, 0.044336, 0.0475838, 0.0526817, 0.0561234, 0.0602743, 0.0710816, 0.0862397, 0.112703, 0.160907, 0.248709, 0.40887, 0.701581", \
            "0.0511308, 0.0551967, 0.0594281, 0.0660652, 0.070538, 0.075923, 0.0898726, 0.108951, 0.135925, 0.184015, 0.271791, 0.432024, 0.724838", \
            "0.0634845, 0.0687572, 0.0742551, 0.0828908, 0.0887135, 0.0957201, 0.113832, 0.138436, 0.171186, 0.219412, 0.307083, 0.467307, 0.760201", \
            "0.0790647, 0.0858031, 0.0928675, 0.10402, 0.111568, 0.120662, 0.1442, 0.176104, 0.21824, 0.273446, 0.360975, 0.521097, 0.814003", \
            "0.0992553, 0.10768, 0.116586, 0.130756, 0.140418, 0.152112, 0.182552, 0.223947, 0.278491, 0.349311, 0.443125, 0.603077, 0.89588", \
            "0.126254, 0.136569, 0.147547, 0.165196, 0.177332, 0.192134, 0.231047, 0.284512, 0.355204, 0.446684, 0.56442, 0.727919, 1.02052", \
            "0.143262, 0.154602, 0.166713, 0.186266, 0.199769, 0.216301, 0.260038, 0.320573, 0.400972, 0.505064, 0.638597, 0.812952, 1.10546", \
            "0.163284, 0.17571, 0.189023, 0.210599, 0.225555, 0.243929, 0.29287, 0.361191, 0.452485, 0.570937, 0.722628, 0.917272, 1.21018") ;
        }
        cell_fall ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.00848347, 0.00916891, 0.00994977, 0.0113104, 0.0123223, 0.0136449, 0.0176534, 0.0246864, 0.0373132, 0.0602717, 0.102218, 0.17898, 0.319524", \
            "0.0115044, 0.0123997, 0.0133525, 0.0148393, 0.0158474, 0.0171817, 0.0212623, 0.0283994, 0.041116, 0.0641353, 0.106118, 0.182901, 0.323457", \
            "0.0153695, 0.016772, 0.0182662, 0.0206676, 0.0223194, 0.024335, 0.029662, 0.037189, 0.0499866, 0.0730864, 0.115129, 0.191949, 0.332527", \
            "0.0175699, 0.0193394, 0.0212197, 0.0242373, 0.0263127, 0.0288473, 0.0355558, 0.0449533, 0.0582146, 0.0813347, 0.123403, 0.200244, 0.340836", \
            "0.0197593, 0.0220054, 0.0243854, 0.0281961, 0.0308116, 0.0340039, 0.0424531, 0.0542894, 0.070489, 0.0939433, 0.136011, 0.212859, 0.353461", \
            "0.0216079, 0.0244726, 0.0275019, 0.0323391, 0.0356527, 0.0396891, 0.0503543, 0.0652752, 0.0856499, 0.113179, 0.15525, 0.232062, 0.372658", \
            "0.0225422, 0.0262071, 0.0300764, 0.0362404, 0.0404563, 0.0455843, 0.0590987, 0.0779464, 0.103618, 0.138153, 0.18466, 0.261342, 0.401861", \
            "0.0216145, 0.0263083, 0.0312564, 0.0391298, 0.0445044, 0.0510374, 0.0682191, 0.0921073, 0.124526, 0.167968, 0.225972, 0.306031, 0.446347", \
            "0.0173258, 0.0233282, 0.0296485, 0.0396992, 0.0465561, 0.0548854, 0.0767678, 0.107123, 0.148185, 0.202985, 0.275799, 0.372727, 0.514182", \
            "0.00739142, 0.0150167, 0.0230519, 0.0358348, 0.0445596, 0.0551621, 0.0830207, 0.121649, 0.173783, 0.243109, 0.334806, 0.456197, 0.61779", \
            "-0.000713995, 0.00785136, 0.0168829, 0.0312651, 0.0410877, 0.053033, 0.0844355, 0.128001, 0.186776, 0.264837, 0.367868, 0.503904, 0.684406", \
            "-0.0116543, -0.00206078, 0.00806814, 0.0242153, 0.0352595, 0.0486931, 0.084057, 0.133164, 0.199445, 0.287387, 0.403238, 0.555834, 0.757696") ;
        }
        rise_transition ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0092005333, 0.011205467, 0.0135836, 0.017936, 0.021322267, 0.025901867, 0.040476, 0.067149067, 0.11597827, 0.20538653, 0.36911067, 0.668932, 1.2179947", \
            "0.0092088, 0.011206533, 0.013583733, 0.017936533, 0.0213208, 0.025901733, 0.040477867, 0.06715, 0.11598, 0.20538693, 0.36911067, 0.668932, 1.217996", \
            "0.015379467, 0.016255733, 0.017617733, 0.020634, 0.023265333, 0.027088267, 0.0404852, 0.067150933, 0.11598253, 0.20538933, 0.369112, 0.66893333, 1.2179933", \
            "0.0189276, 0.021065067, 0.023338, 0.0265308, 0.0284952, 0.0315596, 0.043022667, 0.067338667, 0.11599467, 0.20539333, 0.36911067, 0.668936, 1.217996", \
            "0.024365333, 0.02694, 0.029644, 0.033976, 0.036965333, 0.040653333, 0.050022667, 0.071097333, 0.116188, 0.205412, 0.36912133, 0.66893333, 1.2179987", \
            "0.032010667, 0.035230667, 0.038576, 0.043861333, 0.047452, 0.051837333, 0.063649333, 0.081334667, 0.12098533, 0.20542, 0.36912533, 0.66895333, 1.2180053", \
            "0.042184, 0.046368, 0.050668, 0.057338667, 0.061836, 0.067250667, 0.081486667, 0.10189867, 0.13514933, 0.210592, 0.36915867, 0.668972, 1.2180013", \
            "0.055245333, 0.060758667, 0.066421333, 0.075136, 0.080937333, 0.087850667, 0.105684, 0.13039333, 0.164992, 0.22917733, 0.37326, 0.668956, 1.2180573", \
            "0.071813333, 0.078978667, 0.086414667, 0.097924, 0.10558267, 0.114684, 0.13775467, 0.168764, 0.21083867, 0.27082, 0.39600933, 0.67089333, 1.218096", \
            "0.093145333, 0.10218, 0.11167467, 0.12666, 0.136732, 0.14876, 0.17927733, 0.21946133, 0.272172, 0.343224, 0.45218667, 0.69585333, 1.2181867", \
            "0.106284, 0.11627867, 0.12687867, 0.143788, 0.15524267, 0.168992, 0.20409333, 0.250276, 0.30993333, 0.38873333, 0.49912, 0.72438667, 1.2231867", \
            "0.12158667, 0.13253333, 0.14428, 0.16317333, 0.17610667, 0.19174667, 0.23197333, 0.28512, 0.35321333, 0.44146667, 0.56114667, 0.76865333, 1.2400667") ;
        }
        fall_transition ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.003748, 0.0046394667, 0.0056990667, 0.0076422667, 0.009156, 0.011204667, 0.017730267, 0.029680533, 0.051562933, 0.091638, 0.16502493, 0.29942, 0.54553867", \
            "0.0054528, 0.0061869333, 0.0068952, 0.0083841333, 0.0096501333, 0.011461333, 0.017731733, 0.029684133, 0.051566533, 0.0916392, 0.16502667, 0.29942, 0.54553733", \
            "0.0091738667, 0.010383733, 0.011664, 0.013720267, 0.015145067, 0.016906933, 0.021638667, 0.0313484, 0.051691733, 0.091651067, 0.16503333, 0.299424, 0.54553867", \
            "0.012264133, 0.01378, 0.015365067, 0.017886533, 0.0196196, 0.021746267, 0.027501067, 0.036091867, 0.054041467, 0.091724, 0.16504133, 0.29942933, 0.54554133", \
            "0.016507867, 0.018432, 0.020433333, 0.023574667, 0.025714667, 0.028324, 0.035292, 0.045381333, 0.060956, 0.094669333, 0.16505333, 0.29944133, 0.54554667", \
            "0.022273333, 0.024746667, 0.027294667, 0.031266667, 0.033949333, 0.037193333, 0.045758667, 0.057958667, 0.075309333, 0.10419733, 0.16801333, 0.29943733, 0.545556", \
            "0.030110667, 0.033297333, 0.036565333, 0.041628, 0.045022667, 0.049106667, 0.059774667, 0.074733333, 0.095669333, 0.12511333, 0.18034933, 0.30154667, 0.54556667", \
            "0.040804, 0.044905333, 0.049102667, 0.05558, 0.059905333, 0.065082667, 0.078498667, 0.09706, 0.12265067, 0.158164, 0.209264, 0.316324, 0.54621733", \
            "0.055457333, 0.060713333, 0.066094667, 0.074396, 0.079924, 0.086534667, 0.10353067, 0.12678533, 0.15842533, 0.20172133, 0.261628, 0.35483867, 0.56168667", \
            "0.075605333, 0.082293333, 0.089168, 0.099790667, 0.10688133, 0.11533867, 0.137028, 0.16642, 0.20591467, 0.25926533, 0.33210667, 0.43302133, 0.61086667", \
            "0.088374667, 0.095889333, 0.103648, 0.11566133, 0.12368533, 0.13327067, 0.15781467, 0.19096533, 0.23524267, 0.294672, 0.37528933, 0.48622667, 0.65550667", \
            "0.10338133, 0.11182, 0.120548, 0.13412933, 0.143204, 0.15406667, 0.18187333, 0.21933333, 0.26912, 0.33546667, 0.42494667, 0.54721333, 0.71896") ;
        }
      }
    }
  }
}
