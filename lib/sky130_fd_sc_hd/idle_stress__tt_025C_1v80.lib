/* idle-stress liberty --library sky130_fd_sc_hd --corner tt_025C_1v80 (every table from the project's own ngspice runs) */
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
    cell_leakage_power : 0.0011476845 ;
    leakage_power () {
      when : "!A&!B&!C" ;
      value : 5.93229e-05 ;
    }
    leakage_power () {
      when : "!A&!B&C" ;
      value : 6.21315e-05 ;
    }
    leakage_power () {
      when : "!A&B&!C" ;
      value : 8.10586e-05 ;
    }
    leakage_power () {
      when : "!A&B&C" ;
      value : 0.00022505 ;
    }
    leakage_power () {
      when : "A&!B&!C" ;
      value : 0.000100983 ;
    }
    leakage_power () {
      when : "A&!B&C" ;
      value : 0.000216917 ;
    }
    leakage_power () {
      when : "A&B&!C" ;
      value : 0.000252393 ;
    }
    leakage_power () {
      when : "A&B&C" ;
      value : 0.00818362 ;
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
      capacitance : 0.0020568806 ;
      rise_capacitance : 0.0020596778 ;
      fall_capacitance : 0.0020540833 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B") {
      direction : input ;
      capacitance : 0.0020197222 ;
      rise_capacitance : 0.0020373944 ;
      fall_capacitance : 0.00200205 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("C") {
      direction : input ;
      capacitance : 0.0020123389 ;
      rise_capacitance : 0.0020320944 ;
      fall_capacitance : 0.0019925833 ;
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
          values ("0.0220846, 0.0247381, 0.0265685, 0.0288398, 0.0351502, 0.0449017, 0.0601411, 0.0842319, 0.122599, 0.183967, 0.282327, 0.440126, 0.693383, 1.09991", \
            "0.027403, 0.0299689, 0.0317636, 0.0340138, 0.040348, 0.050225, 0.0656588, 0.089949, 0.128489, 0.189991, 0.288447, 0.446311, 0.699609, 1.10616", \
            "0.0404546, 0.0433384, 0.0451532, 0.0472951, 0.0534361, 0.0632135, 0.0786892, 0.103147, 0.141911, 0.203621, 0.302245, 0.460234, 0.713618, 1.12022", \
            "0.0500988, 0.0536806, 0.0560208, 0.0588007, 0.0659225, 0.0756522, 0.0910211, 0.115466, 0.154296, 0.216118, 0.314854, 0.472934, 0.726387, 1.13304", \
            "0.0624482, 0.0669593, 0.0699002, 0.0733852, 0.082278, 0.0942714, 0.110176, 0.134491, 0.173304, 0.235194, 0.334037, 0.492224, 0.745765, 1.15248", \
            "0.0781928, 0.0839147, 0.0876409, 0.0920541, 0.103284, 0.118347, 0.138133, 0.16386, 0.20252, 0.26438, 0.36328, 0.521566, 0.775205, 1.182", \
            "0.098312, 0.105557, 0.110284, 0.115886, 0.130137, 0.149213, 0.17414, 0.206218, 0.247398, 0.309073, 0.407923, 0.566243, 0.819963, 1.22685", \
            "0.124313, 0.133401, 0.139349, 0.146412, 0.164449, 0.188661, 0.220267, 0.26074, 0.312052, 0.377503, 0.476117, 0.634345, 0.888066, 1.295", \
            "0.158538, 0.169773, 0.177161, 0.185966, 0.208575, 0.239136, 0.279216, 0.330557, 0.395337, 0.476648, 0.580301, 0.738225, 0.991766, 1.39866", \
            "0.204494, 0.218226, 0.227282, 0.238109, 0.266083, 0.304231, 0.354728, 0.419793, 0.501962, 0.604631, 0.732661, 0.896677, 1.14982, 1.55645", \
            "0.2334, 0.248529, 0.258518, 0.270478, 0.301442, 0.343868, 0.400304, 0.473382, 0.56593, 0.681512, 0.825226, 1.00467, 1.25762, 1.66399", \
            "0.267342, 0.283974, 0.294975, 0.308154, 0.342355, 0.389379, 0.452264, 0.534146, 0.638264, 0.768461, 0.93006, 1.13087, 1.39067, 1.79672") ;
        }
        cell_fall ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0220685, 0.0246519, 0.0264421, 0.0286752, 0.034938, 0.044743, 0.0602287, 0.0848699, 0.124261, 0.187382, 0.288635, 0.45113, 0.711959, 1.13066", \
            "0.0253713, 0.0279586, 0.0297691, 0.0320372, 0.0384153, 0.0483788, 0.0640316, 0.0888176, 0.12832, 0.191518, 0.292823, 0.455353, 0.716203, 1.13492", \
            "0.0335476, 0.0366489, 0.0387061, 0.0411769, 0.0475658, 0.0575184, 0.0732924, 0.098244, 0.137911, 0.201243, 0.302647, 0.465244, 0.726139, 1.14488", \
            "0.038465, 0.0422511, 0.0447577, 0.047763, 0.0555878, 0.0664508, 0.0821073, 0.107085, 0.146814, 0.210221, 0.311689, 0.474335, 0.735264, 1.15403", \
            "0.0435381, 0.0481955, 0.0512753, 0.0549666, 0.0645481, 0.0777811, 0.0957234, 0.12078, 0.160502, 0.223948, 0.325473, 0.48817, 0.749139, 1.16793", \
            "0.0481895, 0.0539515, 0.0577605, 0.0623175, 0.0741328, 0.0903995, 0.112326, 0.141505, 0.181595, 0.244986, 0.34651, 0.509238, 0.77024, 1.18906", \
            "0.0514642, 0.0586068, 0.0633258, 0.0689757, 0.0836023, 0.103699, 0.130696, 0.166399, 0.213268, 0.277301, 0.378693, 0.541365, 0.80236, 1.22119", \
            "0.0518997, 0.0607226, 0.0665579, 0.0735424, 0.091651, 0.116534, 0.149916, 0.193904, 0.251265, 0.32586, 0.428025, 0.590444, 0.851302, 1.27008", \
            "0.0472576, 0.0580917, 0.0652631, 0.0738608, 0.0961849, 0.12693, 0.168233, 0.222621, 0.293297, 0.384553, 0.502573, 0.665593, 0.92602, 1.34453", \
            "0.0340836, 0.0473012, 0.056064, 0.066571, 0.0939193, 0.131707, 0.182654, 0.249905, 0.337254, 0.449663, 0.593915, 0.779881, 1.04032, 1.45814", \
            "0.0227084, 0.0372851, 0.0469442, 0.0585422, 0.0887413, 0.130533, 0.187001, 0.261689, 0.358822, 0.483745, 0.643714, 0.848934, 1.11857, 1.53578", \
            "0.00696759, 0.0230225, 0.0336644, 0.0464431, 0.0797478, 0.125909, 0.188389, 0.271235, 0.379181, 0.51808, 0.69567, 0.922721, 1.21501, 1.63181") ;
        }
        rise_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0166363, 0.0198116, 0.0220611, 0.0249109, 0.033095, 0.0462325, 0.0673215, 0.1011728, 0.1555135, 0.2427478, 0.382789, 0.607603, 0.968505, 1.547881", \
            "0.0166362, 0.0198128, 0.0220616, 0.0249118, 0.0330991, 0.0462364, 0.0673224, 0.1011732, 0.1555136, 0.242749, 0.382789, 0.607603, 0.968503, 1.547882", \
            "0.0209274, 0.0231632, 0.024861, 0.0271307, 0.0341382, 0.0463429, 0.067328, 0.101176, 0.15552, 0.242752, 0.382791, 0.607604, 0.968505, 1.547888", \
            "0.026956, 0.029255, 0.030553, 0.032354, 0.0382, 0.048914, 0.068001, 0.101184, 0.155528, 0.242758, 0.382795, 0.607605, 0.968511, 1.547886", \
            "0.034289, 0.037127, 0.039009, 0.041269, 0.047033, 0.055853, 0.072516, 0.102708, 0.155535, 0.242772, 0.382801, 0.607608, 0.968515, 1.547887", \
            "0.044274, 0.047733, 0.050014, 0.052727, 0.059775, 0.069639, 0.083666, 0.11, 0.15816, 0.242768, 0.382818, 0.607614, 0.968515, 1.547896", \
            "0.057361, 0.061758, 0.064626, 0.068013, 0.076674, 0.088497, 0.104551, 0.127267, 0.16939, 0.246764, 0.382818, 0.607641, 0.968541, 1.547886", \
            "0.074139, 0.079817, 0.083506, 0.087871, 0.098901, 0.113616, 0.133089, 0.158965, 0.195569, 0.263548, 0.388349, 0.607674, 0.968559, 1.547916", \
            "0.095615, 0.102884, 0.107623, 0.113234, 0.127477, 0.146365, 0.170833, 0.202389, 0.24374, 0.302687, 0.412871, 0.61493, 0.96863, 1.54797", \
            "0.123586, 0.132615, 0.138584, 0.1457, 0.16391, 0.18829, 0.21976, 0.25959, 0.31012, 0.37565, 0.47091, 0.65005, 0.97747, 1.54796", \
            "0.14084, 0.15083, 0.15746, 0.16539, 0.18581, 0.21338, 0.24911, 0.29428, 0.35086, 0.42305, 0.51873, 0.68462, 0.99545, 1.54878", \
            "0.16091, 0.1719, 0.17921, 0.18799, 0.21074, 0.24175, 0.28229, 0.3336, 0.39745, 0.47753, 0.58115, 0.73531, 1.02727, 1.55814") ;
        }
        fall_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0189245, 0.0220609, 0.0242733, 0.0270698, 0.0350761, 0.0478884, 0.0684183, 0.1013448, 0.154181, 0.2389834, 0.37511, 0.593631, 0.944425, 1.507577", \
            "0.0186958, 0.0217814, 0.0240567, 0.0269111, 0.0350143, 0.0478765, 0.0684194, 0.1013455, 0.154182, 0.238984, 0.37511, 0.593632, 0.944425, 1.507573", \
            "0.0235489, 0.0258827, 0.0276141, 0.0298715, 0.036689, 0.0483894, 0.0682863, 0.10135, 0.154189, 0.238985, 0.375113, 0.593632, 0.944431, 1.50758", \
            "0.027351, 0.0306, 0.032805, 0.035506, 0.041665, 0.052008, 0.070122, 0.101454, 0.154197, 0.238994, 0.375117, 0.593636, 0.944429, 1.507576", \
            "0.033207, 0.036721, 0.039079, 0.041951, 0.049664, 0.060487, 0.076504, 0.104913, 0.154643, 0.239006, 0.375126, 0.593634, 0.944437, 1.507576", \
            "0.041763, 0.045786, 0.048468, 0.051697, 0.060248, 0.07251, 0.090084, 0.115321, 0.160401, 0.239858, 0.375135, 0.593654, 0.944443, 1.507584", \
            "0.053336, 0.058203, 0.061405, 0.065228, 0.075168, 0.08909, 0.108601, 0.136194, 0.176624, 0.248751, 0.376389, 0.593677, 0.944461, 1.507603", \
            "0.068542, 0.07456, 0.0785, 0.083181, 0.095227, 0.11173, 0.134267, 0.165252, 0.208637, 0.273406, 0.389472, 0.595157, 0.944489, 1.507609", \
            "0.088534, 0.095972, 0.100844, 0.106639, 0.121504, 0.1417, 0.168687, 0.204818, 0.253824, 0.322164, 0.426253, 0.613918, 0.94609, 1.50771", \
            "0.115115, 0.124237, 0.130227, 0.137366, 0.155712, 0.180672, 0.213858, 0.257422, 0.314882, 0.39231, 0.4999, 0.66796, 0.972, 1.50902", \
            "0.131698, 0.14175, 0.148384, 0.15627, 0.17663, 0.20437, 0.24124, 0.28948, 0.35248, 0.43602, 0.55009, 0.71501, 1.00268, 1.51921", \
            "0.15105, 0.16213, 0.16945, 0.17817, 0.20068, 0.23145, 0.27246, 0.32606, 0.39552, 0.48647, 0.60859, 0.77832, 1.05045, 1.54378") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0311459, 0.033588, 0.0352928, 0.0374308, 0.0434749, 0.0530016, 0.0680847, 0.0920806, 0.130403, 0.191757, 0.290121, 0.447931, 0.701199, 1.10773", \
            "0.0363141, 0.0387898, 0.0405217, 0.042693, 0.0488288, 0.0584784, 0.0736985, 0.0978245, 0.136255, 0.197691, 0.296112, 0.453961, 0.707255, 1.1138", \
            "0.0495438, 0.0519814, 0.0536947, 0.0558505, 0.0619767, 0.0716602, 0.086973, 0.11124, 0.149828, 0.211405, 0.309939, 0.467869, 0.721218, 1.1278", \
            "0.0617084, 0.0644417, 0.066284, 0.0684719, 0.0745186, 0.0841425, 0.0994281, 0.123713, 0.162357, 0.224013, 0.322622, 0.480612, 0.734005, 1.14062", \
            "0.0773437, 0.0807412, 0.0830243, 0.0857953, 0.0931335, 0.103477, 0.118667, 0.142895, 0.18154, 0.243242, 0.341924, 0.499983, 0.753432, 1.16009", \
            "0.0974028, 0.101669, 0.104539, 0.10802, 0.117212, 0.130145, 0.14788, 0.172379, 0.210932, 0.272615, 0.371325, 0.529443, 0.782954, 1.18966", \
            "0.123026, 0.128433, 0.132058, 0.136465, 0.148073, 0.164373, 0.186624, 0.216278, 0.255952, 0.3175, 0.41615, 0.574282, 0.827832, 1.23459", \
            "0.15584, 0.162658, 0.167243, 0.172804, 0.187525, 0.208172, 0.236302, 0.273624, 0.322254, 0.386089, 0.484557, 0.642569, 0.8961, 1.30287", \
            "0.19817, 0.206714, 0.212477, 0.219474, 0.238031, 0.264177, 0.299836, 0.347118, 0.408398, 0.486846, 0.588911, 0.74667, 1.00001, 1.4067", \
            "0.253679, 0.264248, 0.271394, 0.2801, 0.303258, 0.336101, 0.381152, 0.441075, 0.518737, 0.617667, 0.742758, 0.905329, 1.15826, 1.56466", \
            "0.287991, 0.299692, 0.307619, 0.317281, 0.34303, 0.379665, 0.430131, 0.497492, 0.584968, 0.696316, 0.836634, 1.01349, 1.26617, 1.67233", \
            "0.327848, 0.340758, 0.349515, 0.360201, 0.388753, 0.429503, 0.485856, 0.561428, 0.659842, 0.785246, 0.942993, 1.1408, 1.39933, 1.80514") ;
        }
        cell_fall ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0284244, 0.0309425, 0.032692, 0.0348802, 0.0410492, 0.0507693, 0.0661885, 0.0907828, 0.130143, 0.193243, 0.294482, 0.456969, 0.717791, 1.13649", \
            "0.0319361, 0.0345034, 0.0362885, 0.0385208, 0.0448031, 0.0546554, 0.0702046, 0.0949087, 0.134352, 0.19751, 0.298789, 0.461301, 0.722139, 1.14084", \
            "0.0393787, 0.0423191, 0.0443296, 0.0467388, 0.0531864, 0.0631578, 0.0788603, 0.103728, 0.143317, 0.206589, 0.30795, 0.470517, 0.731391, 1.15012", \
            "0.0445888, 0.0478747, 0.0500933, 0.052804, 0.0601379, 0.0709309, 0.0867723, 0.111744, 0.151444, 0.21481, 0.316242, 0.478861, 0.739771, 1.15852", \
            "0.0506276, 0.0545917, 0.0572339, 0.0604228, 0.068847, 0.0809458, 0.0984572, 0.123906, 0.163755, 0.227256, 0.328799, 0.4915, 0.752465, 1.17126", \
            "0.0566678, 0.0616166, 0.0649001, 0.0688444, 0.0791383, 0.0934999, 0.113428, 0.141594, 0.182384, 0.246102, 0.347819, 0.510651, 0.771709, 1.19056", \
            "0.061664, 0.0679126, 0.072051, 0.0770119, 0.0898986, 0.107681, 0.131756, 0.164276, 0.209402, 0.274567, 0.376594, 0.539652, 0.800873, 1.21984", \
            "0.0640023, 0.0719194, 0.077159, 0.0834334, 0.0996927, 0.122021, 0.151976, 0.191578, 0.244049, 0.316025, 0.420016, 0.583514, 0.845033, 1.2642", \
            "0.0612821, 0.0712902, 0.077908, 0.0858315, 0.106353, 0.134487, 0.172093, 0.221409, 0.285476, 0.369333, 0.483724, 0.64969, 0.911817, 1.33139", \
            "0.0501088, 0.0626381, 0.0709369, 0.0808666, 0.106611, 0.141938, 0.189161, 0.250961, 0.3307, 0.433071, 0.566152, 0.747536, 1.01258, 1.43301", \
            "0.0399334, 0.0538996, 0.0631363, 0.0742046, 0.102919, 0.142383, 0.195207, 0.264375, 0.353534, 0.467553, 0.613886, 0.807826, 1.08063, 1.50184", \
            "0.0257103, 0.0411877, 0.0514432, 0.0637404, 0.0956764, 0.139643, 0.198608, 0.27595, 0.375664, 0.502901, 0.66509, 0.87537, 1.16263, 1.58632") ;
        }
        rise_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0232848, 0.0264834, 0.0287461, 0.031611, 0.0398323, 0.053018, 0.0741665, 0.108092, 0.1625178, 0.2498464, 0.389985, 0.614899, 0.975899, 1.555376", \
            "0.0232877, 0.0264865, 0.0287465, 0.0316122, 0.0398336, 0.0530212, 0.074167, 0.1080925, 0.162519, 0.249846, 0.389985, 0.614898, 0.975897, 1.555378", \
            "0.0247677, 0.0275925, 0.0296276, 0.0322577, 0.0400057, 0.053024, 0.07417, 0.108102, 0.162524, 0.24985, 0.389986, 0.6149, 0.975906, 1.55538", \
            "0.029217, 0.031627, 0.0334, 0.035697, 0.042594, 0.054351, 0.074359, 0.108104, 0.162535, 0.249857, 0.389991, 0.6149, 0.975902, 1.555376", \
            "0.037041, 0.03975, 0.041573, 0.043645, 0.049472, 0.059699, 0.077685, 0.108956, 0.162531, 0.249868, 0.389995, 0.614901, 0.975908, 1.55537", \
            "0.047276, 0.050534, 0.052698, 0.055314, 0.062195, 0.071759, 0.087185, 0.115045, 0.16443, 0.249881, 0.390018, 0.61492, 0.975914, 1.555378", \
            "0.061051, 0.065084, 0.067751, 0.070953, 0.079284, 0.090866, 0.106838, 0.130651, 0.174461, 0.253137, 0.390038, 0.614949, 0.97593, 1.555385", \
            "0.079015, 0.084151, 0.087553, 0.091585, 0.102013, 0.116274, 0.135454, 0.161244, 0.198994, 0.268724, 0.394912, 0.614986, 0.975969, 1.555414", \
            "0.10196, 0.108608, 0.112987, 0.118186, 0.131564, 0.149658, 0.173534, 0.204766, 0.246028, 0.306261, 0.418219, 0.62154, 0.97601, 1.55547", \
            "0.13103, 0.1396, 0.14524, 0.15197, 0.16927, 0.19261, 0.22317, 0.26232, 0.31248, 0.37803, 0.47466, 0.65565, 0.98429, 1.55545", \
            "0.14844, 0.15811, 0.16447, 0.1721, 0.19172, 0.21827, 0.25303, 0.29735, 0.35344, 0.42542, 0.52159, 0.68955, 1.00185, 1.55616", \
            "0.16819, 0.17905, 0.18623, 0.1948, 0.21701, 0.24718, 0.28668, 0.33702, 0.40016, 0.48005, 0.58351, 0.73939, 1.03306, 1.56513") ;
        }
        fall_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.019041, 0.0221395, 0.0243338, 0.0271139, 0.0350938, 0.0478928, 0.0684182, 0.1013459, 0.1541813, 0.238984, 0.37511, 0.593631, 0.944433, 1.507581", \
            "0.0191258, 0.0221962, 0.024377, 0.0271464, 0.0351103, 0.047897, 0.0684213, 0.1013468, 0.1541821, 0.238984, 0.37511, 0.593631, 0.94443, 1.507578", \
            "0.022046, 0.0246712, 0.0265875, 0.0290683, 0.036381, 0.0484652, 0.06849, 0.101353, 0.154186, 0.238989, 0.375112, 0.593632, 0.944429, 1.507573", \
            "0.025843, 0.028661, 0.030637, 0.032899, 0.039444, 0.050757, 0.069862, 0.1016, 0.154187, 0.238995, 0.375112, 0.593634, 0.944433, 1.507575", \
            "0.031194, 0.034094, 0.036097, 0.038609, 0.045642, 0.056336, 0.073807, 0.104005, 0.154799, 0.239, 0.375126, 0.593641, 0.94444, 1.507584", \
            "0.039254, 0.042422, 0.044592, 0.047272, 0.054642, 0.065857, 0.083219, 0.110586, 0.158535, 0.239965, 0.375123, 0.593663, 0.944435, 1.507585", \
            "0.050634, 0.054253, 0.05671, 0.059724, 0.06789, 0.079956, 0.097911, 0.125382, 0.169024, 0.245656, 0.376429, 0.593659, 0.944468, 1.507597", \
            "0.06627, 0.070528, 0.073409, 0.076921, 0.086331, 0.099951, 0.119609, 0.148355, 0.1919, 0.261797, 0.384818, 0.595274, 0.94449, 1.507632", \
            "0.087487, 0.092559, 0.095984, 0.100171, 0.111314, 0.127274, 0.149786, 0.181618, 0.227524, 0.296758, 0.408963, 0.607142, 0.94617, 1.50763", \
            "0.116095, 0.122122, 0.126225, 0.131252, 0.144656, 0.163816, 0.190514, 0.227256, 0.27834, 0.35155, 0.4618, 0.64271, 0.96272, 1.50948", \
            "0.133832, 0.14042, 0.14491, 0.15041, 0.16518, 0.18627, 0.21562, 0.25564, 0.31049, 0.38726, 0.49988, 0.67546, 0.98253, 1.51634", \
            "0.15421, 0.16142, 0.16636, 0.17242, 0.18869, 0.212, 0.24438, 0.28837, 0.34781, 0.42937, 0.54586, 0.72174, 1.01436, 1.5318") ;
        }
      }
      timing () {
        related_pin : "C" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0365143, 0.0390443, 0.0408068, 0.043013, 0.0492276, 0.0589701, 0.0743021, 0.0985598, 0.137136, 0.198721, 0.297286, 0.455265, 0.70867, 1.11531", \
            "0.0419782, 0.0445367, 0.0463179, 0.0485458, 0.0548099, 0.0646111, 0.0800031, 0.104315, 0.142936, 0.204554, 0.303142, 0.461137, 0.714553, 1.1212", \
            "0.0553927, 0.0579545, 0.0597408, 0.061978, 0.0682738, 0.0781228, 0.0935797, 0.11797, 0.15667, 0.218356, 0.316996, 0.475029, 0.72847, 1.13514", \
            "0.0682903, 0.0707303, 0.0724692, 0.0746651, 0.0809155, 0.0907509, 0.106213, 0.130622, 0.169353, 0.231078, 0.329754, 0.487815, 0.741276, 1.14796", \
            "0.0862556, 0.0892713, 0.0913147, 0.0938048, 0.100479, 0.110197, 0.125599, 0.149991, 0.188723, 0.250467, 0.349174, 0.507265, 0.760752, 1.16745", \
            "0.109325, 0.113067, 0.115595, 0.118682, 0.126949, 0.138802, 0.155365, 0.179625, 0.218309, 0.280027, 0.378737, 0.536847, 0.790356, 1.19707", \
            "0.138889, 0.143563, 0.146735, 0.150607, 0.160961, 0.175783, 0.196425, 0.224505, 0.263487, 0.325115, 0.423765, 0.58184, 0.835357, 1.24208", \
            "0.176732, 0.182612, 0.186598, 0.191457, 0.204501, 0.223185, 0.249169, 0.28435, 0.331008, 0.393874, 0.492363, 0.65034, 0.903774, 1.31048", \
            "0.225364, 0.232713, 0.237703, 0.243837, 0.260239, 0.283818, 0.316671, 0.36112, 0.419766, 0.495942, 0.596912, 0.754627, 1.00789, 1.41446", \
            "0.28849, 0.297598, 0.303826, 0.311434, 0.331973, 0.361602, 0.403077, 0.459331, 0.533534, 0.629457, 0.752042, 0.913472, 1.16636, 1.57262", \
            "0.327151, 0.337245, 0.344156, 0.352645, 0.375523, 0.408617, 0.455086, 0.518315, 0.601841, 0.709714, 0.847165, 1.02174, 1.27435, 1.68039", \
            "0.371739, 0.382912, 0.390597, 0.399958, 0.425368, 0.462248, 0.514203, 0.585144, 0.67909, 0.800521, 0.954957, 1.15013, 1.40763, 1.8133") ;
        }
        cell_fall ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0309345, 0.0334543, 0.0352047, 0.0373939, 0.0435649, 0.0532864, 0.0687069, 0.093302, 0.132663, 0.195762, 0.297001, 0.459486, 0.720305, 1.139", \
            "0.034273, 0.036843, 0.0386296, 0.0408647, 0.0471531, 0.0570128, 0.072568, 0.0972769, 0.136723, 0.199884, 0.301163, 0.463674, 0.72451, 1.14321", \
            "0.040987, 0.0437366, 0.045612, 0.0479143, 0.0542861, 0.0642416, 0.079941, 0.10481, 0.1444, 0.207673, 0.309034, 0.471601, 0.732474, 1.1512", \
            "0.0456115, 0.0485604, 0.0505828, 0.0530822, 0.0599714, 0.0703969, 0.0861798, 0.111123, 0.150805, 0.214159, 0.315584, 0.478197, 0.739102, 1.15785", \
            "0.0512017, 0.0545296, 0.0567842, 0.0595472, 0.0670623, 0.0783035, 0.0951605, 0.120485, 0.160262, 0.22372, 0.325231, 0.487911, 0.748864, 1.16764", \
            "0.0571699, 0.0611906, 0.0638798, 0.0671352, 0.0757894, 0.0883388, 0.106691, 0.133849, 0.174473, 0.238063, 0.339699, 0.502478, 0.763501, 1.18233", \
            "0.0623302, 0.0673951, 0.0707638, 0.074817, 0.0854298, 0.100325, 0.121199, 0.151035, 0.194679, 0.259714, 0.361531, 0.524465, 0.785606, 1.20452", \
            "0.0649032, 0.0713895, 0.0756939, 0.0808571, 0.0942937, 0.112874, 0.138109, 0.172456, 0.220648, 0.290555, 0.394529, 0.557713, 0.819053, 1.2381", \
            "0.06213, 0.0705043, 0.0760437, 0.0826787, 0.0998867, 0.123518, 0.155202, 0.197081, 0.25288, 0.330201, 0.441854, 0.607968, 0.869664, 1.28895", \
            "0.0499258, 0.0607117, 0.0678476, 0.0763867, 0.0984731, 0.128685, 0.168956, 0.221586, 0.289779, 0.379398, 0.502816, 0.680759, 0.946159, 1.36594", \
            "0.0385687, 0.0507966, 0.0588668, 0.0685218, 0.0934992, 0.127633, 0.173067, 0.232293, 0.308556, 0.407081, 0.538883, 0.725005, 0.99786, 1.41816", \
            "0.0226047, 0.0363881, 0.0454908, 0.0563786, 0.0845428, 0.123033, 0.174248, 0.24093, 0.326486, 0.435895, 0.578619, 0.774909, 1.05814, 1.48234") ;
        }
        rise_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.029806, 0.033035, 0.0353124, 0.0381899, 0.0464253, 0.0596074, 0.0807401, 0.1146537, 0.16909, 0.256458, 0.396666, 0.621671, 0.982779, 1.562361", \
            "0.0297976, 0.0330332, 0.0353085, 0.0381924, 0.0464287, 0.0596107, 0.0807431, 0.1146556, 0.1690915, 0.256459, 0.396667, 0.62167, 0.98278, 1.562366", \
            "0.030042, 0.0331365, 0.0353369, 0.0381346, 0.0463144, 0.059593, 0.080751, 0.114664, 0.169097, 0.256462, 0.396668, 0.621672, 0.982775, 1.562364", \
            "0.032961, 0.035751, 0.037745, 0.040295, 0.047761, 0.060124, 0.080714, 0.114664, 0.169099, 0.256463, 0.39667, 0.621674, 0.982782, 1.562367", \
            "0.040287, 0.042635, 0.044336, 0.046538, 0.053097, 0.064186, 0.083022, 0.115083, 0.169115, 0.256472, 0.396672, 0.621679, 0.982779, 1.562367", \
            "0.050613, 0.053703, 0.055777, 0.058295, 0.064986, 0.074546, 0.09109, 0.120087, 0.170439, 0.256478, 0.396694, 0.621696, 0.982793, 1.562362", \
            "0.064728, 0.06851, 0.071026, 0.074082, 0.082099, 0.093409, 0.109084, 0.134195, 0.179334, 0.2591, 0.396721, 0.621714, 0.982799, 1.562378", \
            "0.083466, 0.088222, 0.091377, 0.095182, 0.105129, 0.118928, 0.137801, 0.16345, 0.202343, 0.27358, 0.400932, 0.621756, 0.98282, 1.562377", \
            "0.107686, 0.113811, 0.117859, 0.122709, 0.135345, 0.152726, 0.17605, 0.206951, 0.24808, 0.309544, 0.423203, 0.62773, 0.98287, 1.56239", \
            "0.13846, 0.14634, 0.15156, 0.15786, 0.17414, 0.1965, 0.22614, 0.26473, 0.31461, 0.38006, 0.47806, 0.66068, 0.99064, 1.56247", \
            "0.15674, 0.16567, 0.17162, 0.17873, 0.1973, 0.22267, 0.2564, 0.29991, 0.35559, 0.42738, 0.52409, 0.69388, 1.00765, 1.56297", \
            "0.17731, 0.18739, 0.19412, 0.20221, 0.22324, 0.25213, 0.29047, 0.33988, 0.40249, 0.48205, 0.58547, 0.74286, 1.03826, 1.57168") ;
        }
        fall_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0190431, 0.0221409, 0.0243348, 0.0271146, 0.0350941, 0.047893, 0.0684188, 0.1013457, 0.1541808, 0.238984, 0.375109, 0.593631, 0.944429, 1.507581", \
            "0.0190854, 0.0221705, 0.0243586, 0.0271309, 0.0351012, 0.0478989, 0.0684215, 0.1013464, 0.1541815, 0.238984, 0.37511, 0.593631, 0.944428, 1.50758", \
            "0.0207314, 0.0235502, 0.0255799, 0.0281836, 0.0357716, 0.0481646, 0.068459, 0.101358, 0.154189, 0.238986, 0.375113, 0.593633, 0.944426, 1.507575", \
            "0.023333, 0.026167, 0.028176, 0.030641, 0.037756, 0.049667, 0.069334, 0.101525, 0.154195, 0.238996, 0.375116, 0.593635, 0.944432, 1.507579", \
            "0.027337, 0.030131, 0.032118, 0.034637, 0.041875, 0.053387, 0.072031, 0.103268, 0.154725, 0.239004, 0.375126, 0.593636, 0.944432, 1.507577", \
            "0.033977, 0.036793, 0.038775, 0.041281, 0.04845, 0.059926, 0.078322, 0.107844, 0.157584, 0.239969, 0.375123, 0.593657, 0.944442, 1.507587", \
            "0.044106, 0.047105, 0.049192, 0.051797, 0.059121, 0.070603, 0.088805, 0.117947, 0.165019, 0.244477, 0.376621, 0.593672, 0.944466, 1.507587", \
            "0.058721, 0.062084, 0.064401, 0.067273, 0.075189, 0.087213, 0.105646, 0.134606, 0.180938, 0.256071, 0.383482, 0.595732, 0.94451, 1.507596", \
            "0.07941, 0.083258, 0.085915, 0.089191, 0.098126, 0.111404, 0.131086, 0.160747, 0.206888, 0.280659, 0.401074, 0.605903, 0.947174, 1.50771", \
            "0.108605, 0.112993, 0.116029, 0.119791, 0.130118, 0.145333, 0.167429, 0.199444, 0.247054, 0.32074, 0.43867, 0.63208, 0.96176, 1.51094", \
            "0.12736, 0.13201, 0.13526, 0.13928, 0.1504, 0.16683, 0.19056, 0.22452, 0.27385, 0.34832, 0.46591, 0.65583, 0.97682, 1.51808", \
            "0.14946, 0.15435, 0.15781, 0.16212, 0.1741, 0.19192, 0.21761, 0.25396, 0.30586, 0.38215, 0.49988, 0.68881, 1.00026, 1.53145") ;
        }
      }
    }
  }

  cell ("sky130_fd_sc_hd__inv_8") {
    area : 11.2608 ;
    cell_leakage_power : 0.01181044 ;
    leakage_power () {
      when : "!A" ;
      value : 0.00179908 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.0218218 ;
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
      capacitance : 0.016487694 ;
      rise_capacitance : 0.0164345 ;
      fall_capacitance : 0.016540889 ;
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
          values ("0.0132912, 0.0147639, 0.0165382, 0.0197844, 0.0222914, 0.0256575, 0.0301733, 0.036241, 0.0444211, 0.0554989, 0.0705665, 0.0911355, 0.15789, 0.283646, 0.521038, 0.969467", \
            "0.0193941, 0.0207093, 0.022323, 0.0253543, 0.0277456, 0.031005, 0.0354405, 0.0414711, 0.0496669, 0.0608079, 0.0759721, 0.0966522, 0.163618, 0.289528, 0.527016, 0.9755", \
            "0.0289408, 0.0313696, 0.0340034, 0.0382604, 0.0412025, 0.0447773, 0.0490508, 0.0549283, 0.0629948, 0.0740513, 0.089183, 0.109892, 0.177037, 0.303165, 0.540825, 0.98942", \
            "0.0357482, 0.0388321, 0.0421665, 0.0475344, 0.0512247, 0.0557364, 0.0611985, 0.0677455, 0.0757102, 0.0866709, 0.101724, 0.122378, 0.189509, 0.315726, 0.553493, 1.00217", \
            "0.0443902, 0.0483181, 0.0525645, 0.0593895, 0.0640698, 0.0697725, 0.0766467, 0.0848672, 0.0946455, 0.106173, 0.121112, 0.141667, 0.208677, 0.334909, 0.572773, 1.02155", \
            "0.0554783, 0.0604396, 0.0658253, 0.0745052, 0.0804611, 0.0877127, 0.0964378, 0.106833, 0.119136, 0.133632, 0.150698, 0.171325, 0.23811, 0.364238, 0.602137, 1.05101", \
            "0.0700901, 0.0762418, 0.0829684, 0.0938954, 0.101433, 0.110638, 0.121727, 0.134935, 0.150532, 0.168837, 0.190249, 0.215291, 0.283201, 0.409084, 0.646893, 1.09581", \
            "0.0899474, 0.0974239, 0.105665, 0.119182, 0.12859, 0.140149, 0.154151, 0.170891, 0.190696, 0.213922, 0.241022, 0.272543, 0.351989, 0.477607, 0.715139, 1.16397", \
            "0.102597, 0.110792, 0.119856, 0.13479, 0.14523, 0.158106, 0.173762, 0.192547, 0.214824, 0.240992, 0.27152, 0.306985, 0.395969, 0.524398, 0.761716, 1.21043", \
            "0.117593, 0.126548, 0.136484, 0.15292, 0.164459, 0.178741, 0.196178, 0.217191, 0.24219, 0.271631, 0.306017, 0.345958, 0.445857, 0.582203, 0.819246, 1.26775", \
            "0.156783, 0.1674, 0.179241, 0.198966, 0.212911, 0.230281, 0.251656, 0.277628, 0.308818, 0.345828, 0.389303, 0.439945, 0.5664, 0.735365, 0.977962, 1.42583", \
            "0.182379, 0.193892, 0.206776, 0.228299, 0.243564, 0.262628, 0.286158, 0.314872, 0.349509, 0.39081, 0.439526, 0.496445, 0.638838, 0.828548, 1.0862, 1.53365", \
            "0.213195, 0.225643, 0.239622, 0.263062, 0.279731, 0.3006, 0.326426, 0.358057, 0.396376, 0.442282, 0.496696, 0.560549, 0.720779, 0.934134, 1.21917, 1.66669") ;
        }
        cell_fall ("delay_13x16") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.52812786, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00178511, 0.0033729685, 0.00637323, 0.0087605864, 0.012042226, 0.016553139, 0.0227538, 0.03127718, 0.042993345, 0.059098286, 0.081236, 0.15349553, 0.29003, 0.54801219, 1.03547") ;
          values ("0.0085109, 0.00917104, 0.00996145, 0.0113906, 0.0124816, 0.0139354, 0.0158767, 0.0184821, 0.0220012, 0.0267828, 0.0333085, 0.042241, 0.0713062, 0.126143, 0.229712, 0.425381", \
            "0.0110284, 0.0121695, 0.0134192, 0.015448, 0.016847, 0.0185556, 0.0205685, 0.0231979, 0.0267525, 0.0315727, 0.038135, 0.0470992, 0.0762113, 0.131076, 0.234661, 0.430339", \
            "0.0135565, 0.0153521, 0.0173167, 0.0205125, 0.0227242, 0.0254327, 0.0287088, 0.0326312, 0.037293, 0.0428093, 0.0494481, 0.0584273, 0.0875767, 0.142475, 0.246082, 0.441773", \
            "0.0143799, 0.0166463, 0.0191221, 0.0231438, 0.0259255, 0.0293331, 0.0334577, 0.0383973, 0.0442638, 0.0511923, 0.0593499, 0.068931, 0.0980518, 0.152942, 0.256554, 0.452248", \
            "0.0143595, 0.0172273, 0.0203554, 0.0254323, 0.0289403, 0.0332347, 0.0384303, 0.044653, 0.052042, 0.0607614, 0.0710015, 0.0830091, 0.114067, 0.1689, 0.272481, 0.468168", \
            "0.0127475, 0.0163785, 0.0203368, 0.026755, 0.0311877, 0.0366102, 0.0431683, 0.051018, 0.0603328, 0.0713133, 0.0841985, 0.0992717, 0.137449, 0.193254, 0.296736, 0.492371", \
            "0.00836367, 0.0129576, 0.0179622, 0.0260746, 0.0316744, 0.0385291, 0.046813, 0.056726, 0.0684835, 0.0823345, 0.0985693, 0.11753, 0.165378, 0.230413, 0.333722, 0.529204", \
            "-0.00060661, 0.00518382, 0.0114925, 0.0217208, 0.0287856, 0.0374343, 0.0478938, 0.0604136, 0.0752635, 0.092752, 0.113236, 0.137132, 0.197268, 0.278538, 0.390194, 0.585317", \
            "-0.0076187, -0.00113635, 0.00593105, 0.0173969, 0.0253209, 0.0350253, 0.0467685, 0.0608289, 0.0775133, 0.0971657, 0.120183, 0.147026, 0.214501, 0.305474, 0.428611, 0.62361", \
            "-0.0168983, -0.0096591, -0.00175941, 0.0110726, 0.0199517, 0.0308282, 0.0439991, 0.0597791, 0.0785159, 0.100597, 0.126459, 0.156615, 0.232361, 0.334285, 0.471808, 0.670916", \
            "-0.0446491, -0.0357081, -0.0259102, -0.00993373, 0.00114983, 0.0147615, 0.0312741, 0.0510957, 0.07467, 0.102495, 0.135117, 0.173187, 0.268736, 0.39693, 0.568993, 0.801366", \
            "-0.0646772, -0.054792, -0.0439287, -0.0261638, -0.0138145, 0.00137261, 0.0198264, 0.0419972, 0.0684028, 0.0995968, 0.13621, 0.178962, 0.2863, 0.430189, 0.622932, 0.882367", \
            "-0.0901539, -0.0792631, -0.0672559, -0.0475609, -0.0338304, -0.016918, 0.00366322, 0.0284402, 0.0579765, 0.0929174, 0.13398, 0.181954, 0.302536, 0.4641, 0.680133, 0.97014") ;
        }
        rise_transition ("delay_13x16") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.52812786, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00178511, 0.0033729685, 0.00637323, 0.0087605864, 0.012042226, 0.016553139, 0.0227538, 0.03127718, 0.042993345, 0.059098286, 0.081236, 0.15349553, 0.29003, 0.54801219, 1.03547") ;
          values ("0.00669, 0.0083786, 0.0104647, 0.0144058, 0.0175428, 0.0218504, 0.027769, 0.0359031, 0.0470822, 0.0624462, 0.0835634, 0.112589, 0.2073267, 0.38633, 0.724554, 1.363632", \
            "0.0079829, 0.0092224, 0.0109111, 0.0144195, 0.0175415, 0.0218516, 0.027772, 0.0359067, 0.0470846, 0.0624478, 0.0835637, 0.1125908, 0.207328, 0.38633, 0.724555, 1.363623", \
            "0.0135596, 0.0152828, 0.0171955, 0.01972, 0.0217949, 0.0249906, 0.0297971, 0.0369131, 0.0473077, 0.062452, 0.083574, 0.112593, 0.207331, 0.386331, 0.724557, 1.363625", \
            "0.017315, 0.019355, 0.021584, 0.025257, 0.027857, 0.030726, 0.034653, 0.040759, 0.049997, 0.063712, 0.083728, 0.112601, 0.207338, 0.386335, 0.724563, 1.363627", \
            "0.022451, 0.024989, 0.027729, 0.032142, 0.035206, 0.039007, 0.043706, 0.04915, 0.056909, 0.068903, 0.086987, 0.113674, 0.207351, 0.38634, 0.724565, 1.363633", \
            "0.029124, 0.032391, 0.035878, 0.041416, 0.045193, 0.049793, 0.055404, 0.06223, 0.070575, 0.080701, 0.096272, 0.12009, 0.2078, 0.386362, 0.724558, 1.363633", \
            "0.037611, 0.041799, 0.046294, 0.053425, 0.058249, 0.064074, 0.071042, 0.079371, 0.089323, 0.101334, 0.11577, 0.136002, 0.214722, 0.386344, 0.724582, 1.363632", \
            "0.048571, 0.053785, 0.059481, 0.068643, 0.074877, 0.082397, 0.091342, 0.101878, 0.114263, 0.128866, 0.146221, 0.167162, 0.235144, 0.391966, 0.724649, 1.363674", \
            "0.055336, 0.061081, 0.067405, 0.077696, 0.084763, 0.093313, 0.103491, 0.115453, 0.129427, 0.145777, 0.16496, 0.187826, 0.253203, 0.401091, 0.724654, 1.36369", \
            "0.063233, 0.069506, 0.076479, 0.087939, 0.095878, 0.105562, 0.117131, 0.130756, 0.146624, 0.165021, 0.186494, 0.211698, 0.278463, 0.416314, 0.72688, 1.36374", \
            "0.08359, 0.090883, 0.099153, 0.113033, 0.122833, 0.134974, 0.14969, 0.16722, 0.18778, 0.21156, 0.23892, 0.27045, 0.35039, 0.47377, 0.7526, 1.36383", \
            "0.09682, 0.1046, 0.11349, 0.12858, 0.13935, 0.15275, 0.1692, 0.18894, 0.21224, 0.23931, 0.27041, 0.30603, 0.39501, 0.52122, 0.78121, 1.36811", \
            "0.11278, 0.12098, 0.13049, 0.14676, 0.1585, 0.17323, 0.19143, 0.21347, 0.23976, 0.27043, 0.30583, 0.34639, 0.44615, 0.58327, 0.82517, 1.38402") ;
        }
        fall_transition ("delay_13x16") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.52812786, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00178511, 0.0033729685, 0.00637323, 0.0087605864, 0.012042226, 0.016553139, 0.0227538, 0.03127718, 0.042993345, 0.059098286, 0.081236, 0.15349553, 0.29003, 0.54801219, 1.03547") ;
          values ("0.0029294, 0.0034673, 0.0041895, 0.0057204, 0.0069808, 0.0087138, 0.011096, 0.0143699, 0.0188718, 0.0250572, 0.0335615, 0.0452498, 0.0834044, 0.1554964, 0.291715, 0.5491", \
            "0.0050037, 0.0057487, 0.0065721, 0.0079303, 0.0087597, 0.0100423, 0.0119768, 0.0148421, 0.0190135, 0.0250602, 0.0335646, 0.0452535, 0.0834067, 0.1554976, 0.291715, 0.549099", \
            "0.0087084, 0.0098427, 0.011069, 0.013058, 0.0144436, 0.0161612, 0.0182789, 0.0208815, 0.0240083, 0.0286476, 0.0357054, 0.0461675, 0.083417, 0.155504, 0.291716, 0.549101", \
            "0.0116374, 0.0130775, 0.0146201, 0.0170911, 0.0187914, 0.020883, 0.023441, 0.026554, 0.030336, 0.034935, 0.040842, 0.049984, 0.084154, 0.155513, 0.291721, 0.549103", \
            "0.015584, 0.017426, 0.019389, 0.022503, 0.024628, 0.027218, 0.030357, 0.03414, 0.038703, 0.044201, 0.050826, 0.058865, 0.088857, 0.155783, 0.291738, 0.549112", \
            "0.020938, 0.023286, 0.025783, 0.029732, 0.032408, 0.035659, 0.039567, 0.044244, 0.049829, 0.056497, 0.064466, 0.074004, 0.10082, 0.160767, 0.291759, 0.549118", \
            "0.028285, 0.031254, 0.034413, 0.03941, 0.042797, 0.046892, 0.051799, 0.057642, 0.064568, 0.072771, 0.082495, 0.094044, 0.124264, 0.176054, 0.295563, 0.549165", \
            "0.038486, 0.042199, 0.046162, 0.052454, 0.056727, 0.061894, 0.068076, 0.075417, 0.084087, 0.094293, 0.106305, 0.12046, 0.157029, 0.20911, 0.313646, 0.550512", \
            "0.045026, 0.049158, 0.053582, 0.060628, 0.065419, 0.07122, 0.078164, 0.086403, 0.096112, 0.107533, 0.120939, 0.136673, 0.177094, 0.234055, 0.331335, 0.556536", \
            "0.052779, 0.05736, 0.062298, 0.070172, 0.075545, 0.08205, 0.089842, 0.099086, 0.109983, 0.12278, 0.137751, 0.155303, 0.200111, 0.26274, 0.357194, 0.569194", \
            "0.072982, 0.078555, 0.08462, 0.094423, 0.101133, 0.109308, 0.119108, 0.130769, 0.144502, 0.160588, 0.179381, 0.201302, 0.256787, 0.33325, 0.44049, 0.62385", \
            "0.086155, 0.092238, 0.098919, 0.109803, 0.11729, 0.126426, 0.137425, 0.150487, 0.165923, 0.18399, 0.20508, 0.22962, 0.29158, 0.37636, 0.49435, 0.67237", \
            "0.102, 0.10858, 0.1159, 0.12792, 0.13626, 0.14646, 0.15876, 0.17343, 0.19075, 0.21104, 0.2347, 0.26226, 0.33151, 0.42579, 0.55602, 0.74039") ;
        }
      }
    }
  }
}
