/* idle-stress liberty --library sky130_fd_sc_hd --corner tt_025C_1v80_random_10y (every table from the project's own ngspice runs) */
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
    cell_leakage_power : 0.0012807281 ;
    leakage_power () {
      when : "!A&!B&!C" ;
      value : 5.29249e-05 ;
    }
    leakage_power () {
      when : "!A&!B&C" ;
      value : 5.40084e-05 ;
    }
    leakage_power () {
      when : "!A&B&!C" ;
      value : 6.92649e-05 ;
    }
    leakage_power () {
      when : "!A&B&C" ;
      value : 0.000147788 ;
    }
    leakage_power () {
      when : "A&!B&!C" ;
      value : 9.26603e-05 ;
    }
    leakage_power () {
      when : "A&!B&C" ;
      value : 0.000156915 ;
    }
    leakage_power () {
      when : "A&B&!C" ;
      value : 0.000194693 ;
    }
    leakage_power () {
      when : "A&B&C" ;
      value : 0.00947757 ;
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
      capacitance : 0.0020388472 ;
      rise_capacitance : 0.0020429222 ;
      fall_capacitance : 0.0020347722 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B") {
      direction : input ;
      capacitance : 0.0020018944 ;
      rise_capacitance : 0.0020202278 ;
      fall_capacitance : 0.0019835611 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("C") {
      direction : input ;
      capacitance : 0.0019944722 ;
      rise_capacitance : 0.00201535 ;
      fall_capacitance : 0.0019735944 ;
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
          values ("0.0229121, 0.0256785, 0.0275851, 0.0299501, 0.0365191, 0.0466741, 0.0625562, 0.087677, 0.127698, 0.19172, 0.294343, 0.458986, 0.723229, 1.14739", \
            "0.0283539, 0.0310379, 0.0329142, 0.0352635, 0.0418709, 0.0521659, 0.0682518, 0.0935757, 0.133771, 0.197929, 0.300647, 0.465354, 0.729639, 1.15382", \
            "0.0420076, 0.0448487, 0.0466219, 0.0488669, 0.0552939, 0.0655069, 0.0816561, 0.107164, 0.147592, 0.211962, 0.314851, 0.479684, 0.744054, 1.1683", \
            "0.0523891, 0.0559882, 0.0583383, 0.0611278, 0.0682092, 0.0782639, 0.0943161, 0.119826, 0.16033, 0.224822, 0.327824, 0.492751, 0.757191, 1.18148", \
            "0.0658083, 0.0703555, 0.0733178, 0.0768235, 0.0857565, 0.0977802, 0.11397, 0.139366, 0.179868, 0.244438, 0.34756, 0.512595, 0.777125, 1.20148", \
            "0.0830701, 0.0888708, 0.0926432, 0.0971006, 0.108419, 0.123561, 0.143406, 0.169506, 0.209871, 0.274433, 0.377623, 0.542773, 0.807405, 1.23184", \
            "0.105262, 0.112679, 0.117504, 0.123202, 0.137652, 0.156913, 0.181988, 0.214169, 0.255943, 0.320336, 0.423502, 0.588704, 0.853428, 1.27796", \
            "0.133944, 0.143385, 0.149536, 0.156817, 0.175287, 0.199899, 0.231849, 0.272584, 0.324072, 0.390597, 0.493548, 0.658692, 0.923442, 1.34805", \
            "0.171505, 0.183384, 0.19115, 0.200368, 0.223857, 0.255279, 0.296119, 0.348046, 0.413259, 0.49486, 0.600524, 0.765408, 1.03001, 1.45461", \
            "0.221579, 0.236311, 0.245989, 0.257512, 0.287052, 0.326881, 0.378945, 0.445307, 0.528453, 0.631789, 0.760275, 0.928131, 1.19238, 1.61674", \
            "0.252919, 0.269252, 0.279997, 0.292811, 0.325778, 0.370425, 0.429061, 0.504013, 0.597996, 0.714616, 0.859009, 1.03914, 1.3031, 1.72725", \
            "0.289606, 0.307659, 0.319555, 0.333773, 0.370435, 0.420324, 0.486175, 0.570705, 0.676934, 0.808672, 0.971322, 1.1728, 1.43976, 1.8636") ;
        }
        cell_fall ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0225853, 0.0252271, 0.027058, 0.0293409, 0.0357475, 0.0457864, 0.0616548, 0.0869194, 0.12732, 0.192066, 0.295933, 0.462629, 0.730201, 1.15973", \
            "0.0259819, 0.0286383, 0.030495, 0.0328181, 0.0393483, 0.0495487, 0.065582, 0.0909867, 0.131493, 0.196313, 0.300229, 0.466956, 0.734549, 1.16409", \
            "0.0345611, 0.0376872, 0.0397592, 0.0422475, 0.048713, 0.0589346, 0.075102, 0.100677, 0.141346, 0.206296, 0.310306, 0.477097, 0.744733, 1.1743", \
            "0.0399007, 0.0437214, 0.0462488, 0.0492789, 0.0571593, 0.068066, 0.0841304, 0.109742, 0.15048, 0.215505, 0.319579, 0.486417, 0.754085, 1.18368", \
            "0.0455808, 0.0502899, 0.0534005, 0.0571266, 0.066788, 0.0801153, 0.0981762, 0.123758, 0.164502, 0.229574, 0.333705, 0.500597, 0.768303, 1.19792", \
            "0.0510832, 0.0569296, 0.0607869, 0.0653997, 0.0773378, 0.0937398, 0.115822, 0.145188, 0.186079, 0.251111, 0.355255, 0.522179, 0.789922, 1.21957", \
            "0.0554756, 0.0627668, 0.0675756, 0.073317, 0.0881541, 0.108478, 0.135711, 0.171665, 0.21884, 0.28416, 0.388192, 0.555075, 0.822818, 1.25247", \
            "0.0572494, 0.0663445, 0.0723428, 0.0795077, 0.0980038, 0.123296, 0.157078, 0.201464, 0.259233, 0.334328, 0.438637, 0.605295, 0.872924, 1.30253", \
            "0.0540331, 0.0653417, 0.0728027, 0.0817232, 0.104767, 0.136279, 0.178334, 0.233418, 0.304735, 0.396652, 0.515466, 0.682131, 0.949368, 1.37875", \
            "0.0421781, 0.0561602, 0.0653922, 0.0764337, 0.105022, 0.144204, 0.196558, 0.26511, 0.353599, 0.467037, 0.612318, 0.799581, 1.06622, 1.49496", \
            "0.0313563, 0.0468581, 0.0571048, 0.0693657, 0.101133, 0.144746, 0.20311, 0.279579, 0.378264, 0.504542, 0.66578, 0.872383, 1.14618, 1.57435", \
            "0.0160546, 0.0332157, 0.0445638, 0.0581575, 0.0934035, 0.14187, 0.20685, 0.292112, 0.402198, 0.542918, 0.722114, 0.950786, 1.24514, 1.67253") ;
        }
        rise_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0172192, 0.0205212, 0.0228613, 0.0258247, 0.0343361, 0.0479985, 0.0699289, 0.1051328, 0.1616452, 0.2523654, 0.398002, 0.631799, 1.007126, 1.609649", \
            "0.0172193, 0.020524, 0.0228631, 0.0258268, 0.0343398, 0.048002, 0.0699292, 0.1051335, 0.1616457, 0.252365, 0.398002, 0.6318, 1.007121, 1.609657", \
            "0.0208993, 0.0233139, 0.0251425, 0.0275687, 0.0350249, 0.0480036, 0.069938, 0.10514, 0.161652, 0.252369, 0.398003, 0.631801, 1.007127, 1.609657", \
            "0.026938, 0.028972, 0.03039, 0.032343, 0.03863, 0.050054, 0.070284, 0.10514, 0.161659, 0.252373, 0.398008, 0.631802, 1.007124, 1.609656", \
            "0.034371, 0.037171, 0.039043, 0.041291, 0.046858, 0.056337, 0.074116, 0.106085, 0.161663, 0.252385, 0.398015, 0.631809, 1.007132, 1.60966", \
            "0.044615, 0.048017, 0.050252, 0.052929, 0.059904, 0.069626, 0.084318, 0.112389, 0.163382, 0.252376, 0.398022, 0.631825, 1.007131, 1.609665", \
            "0.058281, 0.062571, 0.065364, 0.068682, 0.07717, 0.088811, 0.104747, 0.128286, 0.173159, 0.255014, 0.398026, 0.631838, 1.007139, 1.609661", \
            "0.076103, 0.081651, 0.085241, 0.089478, 0.100201, 0.114596, 0.13373, 0.15936, 0.197323, 0.269623, 0.401642, 0.631836, 1.007149, 1.60969", \
            "0.099012, 0.106231, 0.110911, 0.116434, 0.130331, 0.148697, 0.172535, 0.20348, 0.244347, 0.305726, 0.422846, 0.63636, 1.00725, 1.60975", \
            "0.128589, 0.137849, 0.143888, 0.15103, 0.16916, 0.19303, 0.2236, 0.26239, 0.31192, 0.37675, 0.47626, 0.66653, 1.01245, 1.60984", \
            "0.14664, 0.15702, 0.16383, 0.17193, 0.19251, 0.21974, 0.25466, 0.29851, 0.3537, 0.42477, 0.52142, 0.69787, 1.02693, 1.60986", \
            "0.16746, 0.17903, 0.18665, 0.19574, 0.21897, 0.25001, 0.28988, 0.33974, 0.40185, 0.4804, 0.58273, 0.74482, 1.05452, 1.61514") ;
        }
        fall_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0192301, 0.0224353, 0.0246973, 0.0275558, 0.0357416, 0.0488429, 0.0698368, 0.103507, 0.1575347, 0.244249, 0.383445, 0.606893, 0.965605, 1.541447", \
            "0.018953, 0.022185, 0.0245038, 0.0274181, 0.0356895, 0.0488311, 0.069838, 0.1035082, 0.1575345, 0.244249, 0.383445, 0.606894, 0.965601, 1.54145", \
            "0.0234927, 0.0259217, 0.0277115, 0.0300473, 0.0371051, 0.049189, 0.0697057, 0.103505, 0.157541, 0.244254, 0.383448, 0.606894, 0.965599, 1.541451", \
            "0.027464, 0.030745, 0.032979, 0.035684, 0.041821, 0.05252, 0.071239, 0.103507, 0.157546, 0.244261, 0.383449, 0.606895, 0.965601, 1.54145", \
            "0.033337, 0.036859, 0.039236, 0.04213, 0.049904, 0.060679, 0.077209, 0.106573, 0.1578, 0.244269, 0.383455, 0.606904, 0.965605, 1.541448", \
            "0.042007, 0.046039, 0.048712, 0.051949, 0.060511, 0.072855, 0.090385, 0.116369, 0.162957, 0.244809, 0.383487, 0.606914, 0.965614, 1.541459", \
            "0.0539, 0.05874, 0.061922, 0.06572, 0.075629, 0.089567, 0.109147, 0.136917, 0.178293, 0.252793, 0.384281, 0.606918, 0.965635, 1.541468", \
            "0.069656, 0.075651, 0.079577, 0.084227, 0.096186, 0.112599, 0.135064, 0.166113, 0.209771, 0.276121, 0.396001, 0.607859, 0.965643, 1.541501", \
            "0.090384, 0.097886, 0.102777, 0.108572, 0.123364, 0.1434, 0.170181, 0.206179, 0.255218, 0.323882, 0.430759, 0.624526, 0.96648, 1.54157", \
            "0.117795, 0.12714, 0.133241, 0.140486, 0.158943, 0.183838, 0.216731, 0.259878, 0.31707, 0.39454, 0.50259, 0.67549, 0.98932, 1.5421", \
            "0.134784, 0.145182, 0.151985, 0.16006, 0.18069, 0.20849, 0.24516, 0.29293, 0.35538, 0.43874, 0.55314, 0.721, 1.01791, 1.55046", \
            "0.15449, 0.16604, 0.1736, 0.18257, 0.2056, 0.23667, 0.27762, 0.33074, 0.39956, 0.48993, 0.61209, 0.78307, 1.06323, 1.57234") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0322726, 0.0348137, 0.036588, 0.038814, 0.045109, 0.0550359, 0.0707588, 0.0957787, 0.135741, 0.199723, 0.302302, 0.466873, 0.730991, 1.15494", \
            "0.0375945, 0.0401757, 0.0419774, 0.0442403, 0.0506315, 0.0606849, 0.0765467, 0.101697, 0.141768, 0.205831, 0.308467, 0.473077, 0.737219, 1.16118", \
            "0.05116, 0.0537068, 0.0554971, 0.0577463, 0.0641371, 0.0742364, 0.0902018, 0.115502, 0.155734, 0.219942, 0.32269, 0.487381, 0.751579, 1.17558", \
            "0.0639274, 0.0666713, 0.0684684, 0.0706784, 0.0770004, 0.0870471, 0.102995, 0.128321, 0.168617, 0.232907, 0.335734, 0.500487, 0.764729, 1.18876", \
            "0.0806514, 0.084073, 0.0863696, 0.0891526, 0.0965192, 0.106882, 0.122739, 0.14802, 0.188328, 0.252672, 0.355578, 0.520404, 0.784705, 1.20878", \
            "0.1023, 0.106614, 0.109509, 0.113019, 0.122265, 0.135253, 0.153044, 0.178279, 0.218512, 0.28285, 0.385796, 0.550691, 0.815056, 1.23918", \
            "0.130207, 0.135682, 0.139368, 0.143824, 0.155554, 0.171978, 0.194336, 0.224088, 0.264718, 0.328944, 0.43185, 0.596768, 0.86119, 1.28537", \
            "0.166123, 0.173112, 0.177812, 0.18349, 0.198454, 0.219375, 0.247762, 0.285298, 0.334092, 0.399352, 0.502098, 0.666924, 0.931343, 1.35556", \
            "0.212581, 0.221448, 0.227416, 0.234647, 0.25372, 0.280435, 0.316658, 0.364417, 0.426074, 0.504794, 0.609229, 0.773821, 1.03807, 1.46225", \
            "0.273241, 0.284398, 0.291908, 0.301058, 0.32522, 0.359204, 0.405426, 0.466404, 0.544927, 0.6445, 0.770007, 0.936703, 1.20063, 1.62452", \
            "0.310545, 0.322996, 0.331399, 0.341617, 0.368717, 0.406939, 0.45907, 0.527954, 0.616682, 0.728977, 0.869971, 1.04777, 1.31138, 1.7351", \
            "0.353683, 0.367554, 0.376906, 0.388303, 0.418595, 0.461452, 0.520122, 0.597876, 0.698144, 0.82495, 0.983687, 1.18216, 1.44808, 1.87149") ;
        }
        cell_fall ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0290069, 0.0315792, 0.0333673, 0.0356041, 0.0419165, 0.0518717, 0.0676761, 0.092896, 0.133267, 0.197994, 0.301848, 0.468535, 0.736101, 1.16562", \
            "0.0326852, 0.0353091, 0.0371339, 0.0394167, 0.0458417, 0.0559276, 0.0718577, 0.0971823, 0.137632, 0.202413, 0.306305, 0.473015, 0.740596, 1.17013", \
            "0.040603, 0.0435891, 0.0456072, 0.0480124, 0.0545718, 0.0647754, 0.0808571, 0.106342, 0.14693, 0.21182, 0.315788, 0.482551, 0.750166, 1.17972", \
            "0.0462469, 0.0495641, 0.0518073, 0.054551, 0.0619866, 0.0728752, 0.0890707, 0.114659, 0.155354, 0.220333, 0.324369, 0.491181, 0.758829, 1.1884", \
            "0.0530142, 0.0569973, 0.0596533, 0.0628612, 0.0713523, 0.0835894, 0.101357, 0.127269, 0.168113, 0.233224, 0.337366, 0.504254, 0.771954, 1.20157", \
            "0.0601475, 0.0651202, 0.0684195, 0.0723829, 0.0827275, 0.0971784, 0.117301, 0.145858, 0.187418, 0.25274, 0.357049, 0.524061, 0.791852, 1.22152", \
            "0.0666994, 0.0729988, 0.0771671, 0.0821607, 0.0951247, 0.113006, 0.137227, 0.170037, 0.215773, 0.282218, 0.38683, 0.554063, 0.822008, 1.25178", \
            "0.0711183, 0.0791578, 0.0844672, 0.0908171, 0.107246, 0.129759, 0.159916, 0.199768, 0.252701, 0.32565, 0.431785, 0.599443, 0.867672, 1.29765", \
            "0.0709049, 0.0811855, 0.0879675, 0.0960729, 0.116992, 0.145546, 0.183564, 0.233285, 0.297799, 0.382415, 0.498374, 0.667924, 0.936748, 1.36711", \
            "0.0623138, 0.0754079, 0.0840436, 0.0943574, 0.120974, 0.157248, 0.205403, 0.26804, 0.348544, 0.45168, 0.586015, 0.769958, 1.04099, 1.47219", \
            "0.053287, 0.0680085, 0.0777209, 0.0893245, 0.11927, 0.160103, 0.21429, 0.284704, 0.374934, 0.489919, 0.637451, 0.833722, 1.11143, 1.54337", \
            "0.0400316, 0.0565183, 0.0673951, 0.0804094, 0.114019, 0.15989, 0.220812, 0.299961, 0.401228, 0.52982, 0.693308, 0.905648, 1.19709, 1.63076") ;
        }
        rise_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0239557, 0.0272798, 0.0296337, 0.0326122, 0.0411592, 0.0548661, 0.0768492, 0.1121127, 0.1686851, 0.259457, 0.405122, 0.638905, 1.014145, 1.616475", \
            "0.0239583, 0.0272807, 0.029638, 0.0326139, 0.0411647, 0.0548672, 0.0768516, 0.1121126, 0.168686, 0.259458, 0.405122, 0.638905, 1.014141, 1.616475", \
            "0.0250374, 0.0280386, 0.0301988, 0.0329776, 0.0411694, 0.054873, 0.076857, 0.112121, 0.16869, 0.25946, 0.405124, 0.638906, 1.014142, 1.616469", \
            "0.02903, 0.031612, 0.033509, 0.035958, 0.043293, 0.05575, 0.076873, 0.112119, 0.168699, 0.259466, 0.405129, 0.638909, 1.014146, 1.616473", \
            "0.036813, 0.039528, 0.041251, 0.043297, 0.049528, 0.060437, 0.079524, 0.112559, 0.168695, 0.259472, 0.405137, 0.638914, 1.014153, 1.616478", \
            "0.047131, 0.050379, 0.052543, 0.055145, 0.062028, 0.071624, 0.088067, 0.117661, 0.169845, 0.259491, 0.405156, 0.638921, 1.01415, 1.616482", \
            "0.061175, 0.065187, 0.067843, 0.071023, 0.079295, 0.090837, 0.106634, 0.13189, 0.178412, 0.26153, 0.40516, 0.63895, 1.014153, 1.61648", \
            "0.079837, 0.084941, 0.08829, 0.092291, 0.102575, 0.116669, 0.135693, 0.161319, 0.200934, 0.274965, 0.40822, 0.63897, 1.014212, 1.6165", \
            "0.104124, 0.110718, 0.115042, 0.120182, 0.133373, 0.151121, 0.174622, 0.205424, 0.246385, 0.309479, 0.428297, 0.64295, 1.01427, 1.61653", \
            "0.13522, 0.1438, 0.14946, 0.15616, 0.17329, 0.19626, 0.22612, 0.2645, 0.31392, 0.37878, 0.4801, 0.67216, 1.01902, 1.61665", \
            "0.15385, 0.16365, 0.17008, 0.17774, 0.19731, 0.22351, 0.25752, 0.3008, 0.3558, 0.42676, 0.52444, 0.70283, 1.0331, 1.61666", \
            "0.17492, 0.18605, 0.19337, 0.2021, 0.22442, 0.25439, 0.29318, 0.3423, 0.40395, 0.48242, 0.58486, 0.74882, 1.06033, 1.6217") ;
        }
        fall_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0193389, 0.0225093, 0.0247535, 0.0275965, 0.0357589, 0.0488474, 0.069837, 0.1035063, 0.1575347, 0.24425, 0.383445, 0.606894, 0.965596, 1.541453", \
            "0.0194091, 0.0225568, 0.0247883, 0.0276244, 0.0357716, 0.0488536, 0.0698395, 0.1035078, 0.1575355, 0.24425, 0.383445, 0.606894, 0.965604, 1.541453", \
            "0.0220808, 0.0248106, 0.0267923, 0.0293547, 0.0368817, 0.0492853, 0.06989, 0.10352, 0.157541, 0.244252, 0.383447, 0.606895, 0.965606, 1.541453", \
            "0.025837, 0.028723, 0.030677, 0.032941, 0.039746, 0.051434, 0.071072, 0.103648, 0.157552, 0.244253, 0.383452, 0.606899, 0.965607, 1.541452", \
            "0.031054, 0.034012, 0.036057, 0.038614, 0.04581, 0.05666, 0.074749, 0.105841, 0.157969, 0.244276, 0.383457, 0.606905, 0.965604, 1.541454", \
            "0.039008, 0.042224, 0.044429, 0.047152, 0.054644, 0.066074, 0.083694, 0.111987, 0.161378, 0.244972, 0.383479, 0.606903, 0.965614, 1.541454", \
            "0.050343, 0.054002, 0.056488, 0.059538, 0.067798, 0.080031, 0.098265, 0.126285, 0.171208, 0.250148, 0.384417, 0.606931, 0.965636, 1.541468", \
            "0.066049, 0.070349, 0.073251, 0.076792, 0.086274, 0.100015, 0.119876, 0.149016, 0.193331, 0.265237, 0.391957, 0.608074, 0.965678, 1.541494", \
            "0.08753, 0.092672, 0.096149, 0.100373, 0.111591, 0.127603, 0.15023, 0.182238, 0.228642, 0.299107, 0.414618, 0.618709, 0.96687, 1.5415", \
            "0.116739, 0.122931, 0.127113, 0.132203, 0.145734, 0.164933, 0.191587, 0.228349, 0.27963, 0.35354, 0.46568, 0.652, 0.98144, 1.54257", \
            "0.135, 0.14178, 0.14638, 0.15198, 0.16692, 0.18807, 0.21733, 0.25726, 0.31209, 0.38937, 0.50338, 0.6832, 0.99979, 1.54836", \
            "0.15611, 0.16356, 0.16862, 0.17479, 0.19129, 0.21471, 0.24703, 0.29073, 0.34992, 0.43175, 0.54927, 0.72805, 1.02953, 1.5622") ;
        }
      }
      timing () {
        related_pin : "C" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0378464, 0.0404804, 0.0423161, 0.0446133, 0.0510878, 0.0612411, 0.0772259, 0.102523, 0.142758, 0.206997, 0.309812, 0.474603, 0.738933, 1.1631", \
            "0.0434798, 0.0461445, 0.0479958, 0.0503156, 0.0568397, 0.0670513, 0.0830955, 0.108446, 0.148725, 0.212996, 0.315834, 0.480641, 0.74498, 1.16915", \
            "0.0572648, 0.0599349, 0.0617967, 0.0641259, 0.0706847, 0.0809493, 0.0970608, 0.122493, 0.162853, 0.227192, 0.330083, 0.494926, 0.759292, 1.18348", \
            "0.0704075, 0.072999, 0.0748284, 0.0771352, 0.0836654, 0.093924, 0.110048, 0.135499, 0.175894, 0.240275, 0.343203, 0.508075, 0.772461, 1.19667", \
            "0.089513, 0.0925459, 0.0945989, 0.0971033, 0.103761, 0.113872, 0.129953, 0.155399, 0.195802, 0.260208, 0.363171, 0.528075, 0.792487, 1.21671", \
            "0.114211, 0.117981, 0.120536, 0.12365, 0.131961, 0.143862, 0.16048, 0.185828, 0.226194, 0.290584, 0.393557, 0.558489, 0.822925, 1.24717", \
            "0.146141, 0.150875, 0.154086, 0.157999, 0.168453, 0.183376, 0.204118, 0.232292, 0.272582, 0.336897, 0.439823, 0.604735, 0.869188, 1.29345", \
            "0.187327, 0.19332, 0.197365, 0.202325, 0.215554, 0.234454, 0.260646, 0.296026, 0.342841, 0.407497, 0.510291, 0.675113, 0.939507, 1.36376", \
            "0.240483, 0.248055, 0.253216, 0.259478, 0.276289, 0.300303, 0.333619, 0.378496, 0.437491, 0.513937, 0.617633, 0.782243, 1.04647, 1.47063", \
            "0.309521, 0.31903, 0.325542, 0.333448, 0.354761, 0.385277, 0.427687, 0.484864, 0.559852, 0.656356, 0.779368, 0.945346, 1.20926, 1.63313", \
            "0.351622, 0.362291, 0.369559, 0.378475, 0.402357, 0.436703, 0.484547, 0.549073, 0.63375, 0.742545, 0.880629, 1.0565, 1.32015, 1.74384", \
            "0.400078, 0.411961, 0.42007, 0.43001, 0.456762, 0.495322, 0.549175, 0.622009, 0.717685, 0.840457, 0.995844, 1.19166, 1.45698, 1.88034") ;
        }
        cell_fall ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.031536, 0.0341098, 0.0358988, 0.0381366, 0.0444508, 0.0544074, 0.0702128, 0.0954335, 0.135804, 0.200531, 0.304385, 0.47107, 0.738633, 1.16815", \
            "0.0350606, 0.0376877, 0.0395147, 0.0417999, 0.0482324, 0.0583243, 0.0742597, 0.0995887, 0.140041, 0.204824, 0.308716, 0.475426, 0.743005, 1.17253", \
            "0.0422412, 0.0450296, 0.046925, 0.04926, 0.0557654, 0.0659594, 0.0820403, 0.107526, 0.148117, 0.213008, 0.316976, 0.483738, 0.751352, 1.1809", \
            "0.0472954, 0.0502909, 0.0523463, 0.054888, 0.0618988, 0.0724811, 0.0886282, 0.114191, 0.154871, 0.219839, 0.323869, 0.490675, 0.758318, 1.18789", \
            "0.0535696, 0.0569312, 0.0592123, 0.0620106, 0.0696363, 0.0810649, 0.098226, 0.124063, 0.16484, 0.22991, 0.334022, 0.500892, 0.76858, 1.19818", \
            "0.0606273, 0.0646674, 0.0673714, 0.070648, 0.0793781, 0.0920858, 0.110728, 0.138369, 0.179811, 0.245011, 0.349247, 0.516209, 0.783967, 1.21361", \
            "0.0674231, 0.0725116, 0.0758956, 0.0799671, 0.0906334, 0.105631, 0.126736, 0.157027, 0.201443, 0.267804, 0.37222, 0.539334, 0.807199, 1.23693", \
            "0.0723252, 0.0788668, 0.0832022, 0.0884024, 0.101924, 0.120613, 0.146017, 0.180721, 0.229638, 0.300786, 0.406931, 0.574297, 0.842355, 1.27221", \
            "0.0726618, 0.0811666, 0.086789, 0.0935161, 0.110928, 0.134789, 0.166717, 0.208908, 0.265293, 0.343795, 0.457446, 0.62713, 0.895543, 1.32565", \
            "0.0641899, 0.0752995, 0.0826218, 0.0913767, 0.113963, 0.144733, 0.185566, 0.238741, 0.307529, 0.398141, 0.52348, 0.704653, 0.975952, 1.40655", \
            "0.0547718, 0.0674613, 0.0758222, 0.0858067, 0.111535, 0.146522, 0.192828, 0.252871, 0.329909, 0.429382, 0.563007, 0.752338, 1.03039, 1.4614", \
            "0.0406369, 0.0550822, 0.0646046, 0.0759777, 0.105253, 0.145015, 0.19755, 0.265468, 0.352133, 0.462627, 0.607031, 0.806469, 1.09491, 1.52885") ;
        }
        rise_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.030561, 0.0339207, 0.0362893, 0.0392829, 0.0478493, 0.0615583, 0.0835338, 0.1187966, 0.1753949, 0.26623, 0.412, 0.64593, 1.021362, 1.623939", \
            "0.0305571, 0.0339187, 0.0362927, 0.0392864, 0.0478538, 0.0615606, 0.0835356, 0.1187971, 0.1753949, 0.26623, 0.411999, 0.64593, 1.021359, 1.623939", \
            "0.030574, 0.0338403, 0.0361597, 0.039114, 0.047783, 0.061555, 0.083547, 0.118806, 0.175399, 0.266232, 0.412001, 0.645929, 1.021359, 1.623932", \
            "0.033028, 0.035996, 0.038112, 0.04082, 0.048721, 0.061778, 0.083522, 0.118813, 0.175399, 0.266239, 0.412004, 0.645933, 1.021364, 1.623933", \
            "0.039707, 0.042215, 0.044042, 0.046397, 0.053392, 0.065176, 0.085128, 0.118944, 0.175417, 0.266234, 0.412009, 0.645936, 1.02137, 1.62394", \
            "0.05021, 0.053313, 0.055398, 0.057925, 0.064508, 0.074594, 0.09222, 0.122958, 0.176111, 0.266252, 0.41203, 0.645942, 1.021369, 1.62395", \
            "0.064448, 0.068233, 0.070753, 0.07381, 0.081832, 0.093152, 0.108911, 0.135639, 0.183564, 0.26781, 0.412055, 0.645978, 1.021387, 1.623958", \
            "0.083621, 0.088364, 0.091529, 0.095311, 0.105199, 0.118943, 0.137709, 0.163221, 0.204467, 0.280096, 0.41459, 0.645982, 1.021372, 1.62397", \
            "0.108902, 0.11498, 0.119014, 0.123843, 0.136376, 0.153542, 0.176632, 0.207286, 0.248157, 0.312992, 0.433544, 0.64957, 1.0215, 1.624", \
            "0.14157, 0.14946, 0.1547, 0.16096, 0.17715, 0.19918, 0.22837, 0.26632, 0.31558, 0.3805, 0.48378, 0.67762, 1.02578, 1.62409", \
            "0.16119, 0.17017, 0.17613, 0.18326, 0.20176, 0.22688, 0.26, 0.30272, 0.35745, 0.42852, 0.52713, 0.70749, 1.03942, 1.6241", \
            "0.18327, 0.19352, 0.20032, 0.20848, 0.22955, 0.25826, 0.296, 0.34438, 0.40569, 0.48406, 0.5866, 0.75277, 1.06605, 1.62879") ;
        }
        fall_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0193412, 0.0225107, 0.0247544, 0.0275971, 0.035759, 0.0488475, 0.0698373, 0.1035069, 0.1575341, 0.244249, 0.383444, 0.606894, 0.965603, 1.541445", \
            "0.0193789, 0.022536, 0.0247741, 0.0276126, 0.0357683, 0.0488517, 0.0698393, 0.1035083, 0.1575343, 0.24425, 0.383445, 0.606894, 0.965606, 1.541448", \
            "0.0208726, 0.0237769, 0.0258667, 0.0285418, 0.0363352, 0.0490473, 0.069867, 0.103514, 0.157541, 0.244255, 0.383448, 0.606895, 0.965601, 1.541451", \
            "0.023406, 0.026314, 0.028348, 0.030843, 0.038193, 0.050449, 0.070614, 0.103621, 0.157553, 0.244255, 0.383452, 0.606898, 0.965608, 1.541449", \
            "0.02725, 0.030129, 0.032171, 0.034759, 0.04219, 0.053928, 0.073142, 0.1052, 0.157945, 0.244265, 0.383457, 0.606903, 0.965608, 1.541449", \
            "0.03369, 0.03658, 0.038614, 0.041196, 0.04856, 0.060337, 0.079181, 0.109516, 0.160586, 0.245021, 0.38348, 0.606905, 0.965609, 1.541452", \
            "0.043634, 0.046696, 0.048827, 0.051492, 0.058983, 0.070739, 0.0894, 0.119277, 0.16759, 0.249207, 0.384663, 0.606952, 0.965613, 1.541467", \
            "0.058108, 0.061533, 0.063894, 0.066812, 0.07486, 0.087108, 0.105937, 0.135547, 0.182979, 0.260155, 0.390981, 0.608588, 0.965672, 1.541481", \
            "0.078701, 0.082651, 0.085361, 0.088687, 0.097782, 0.111241, 0.131177, 0.161351, 0.208452, 0.284024, 0.407575, 0.617907, 0.96769, 1.54157", \
            "0.107889, 0.112441, 0.115591, 0.119462, 0.129989, 0.14542, 0.167678, 0.199984, 0.24826, 0.32342, 0.44403, 0.64263, 0.98109, 1.54401", \
            "0.12674, 0.13163, 0.135, 0.13916, 0.15055, 0.16724, 0.19113, 0.22527, 0.27505, 0.35078, 0.47078, 0.66526, 0.99539, 1.55037", \
            "0.14912, 0.15431, 0.15791, 0.16242, 0.17473, 0.19285, 0.2187, 0.25515, 0.30723, 0.38448, 0.50438, 0.69738, 1.01747, 1.56268") ;
        }
      }
    }
  }

  cell ("sky130_fd_sc_hd__inv_8") {
    area : 11.2608 ;
    cell_leakage_power : 0.013209805 ;
    leakage_power () {
      when : "!A" ;
      value : 0.00117341 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.0252462 ;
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
      capacitance : 0.016358361 ;
      rise_capacitance : 0.016308333 ;
      fall_capacitance : 0.016408389 ;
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
          values ("0.0137401, 0.0152866, 0.0171447, 0.0205346, 0.0231482, 0.0266538, 0.0313543, 0.0376701, 0.0461879, 0.0577267, 0.0734273, 0.0948661, 0.164461, 0.295585, 0.543123, 1.01073", \
            "0.0199736, 0.0213542, 0.0230541, 0.0262331, 0.0287339, 0.032138, 0.0367655, 0.0430521, 0.0515928, 0.0632016, 0.0790029, 0.100556, 0.170363, 0.301641, 0.549275, 1.01693", \
            "0.0304608, 0.0329075, 0.0355549, 0.0398262, 0.0427734, 0.0462375, 0.0507079, 0.0568514, 0.0652731, 0.0768055, 0.0925857, 0.114175, 0.184174, 0.315674, 0.56348, 1.03125", \
            "0.0379264, 0.0410469, 0.0444128, 0.0498171, 0.0535255, 0.0580511, 0.0635247, 0.0699834, 0.0783063, 0.0897492, 0.105458, 0.126998, 0.196997, 0.328594, 0.57651, 1.04436", \
            "0.047478, 0.0514826, 0.0557962, 0.062702, 0.0674246, 0.0731655, 0.0800739, 0.0883218, 0.0981198, 0.109747, 0.125347, 0.146798, 0.216685, 0.348317, 0.596337, 1.06429", \
            "0.0597314, 0.0648627, 0.0703958, 0.0792559, 0.0853051, 0.0926468, 0.101456, 0.111922, 0.124284, 0.138825, 0.155905, 0.177225, 0.246911, 0.378451, 0.626524, 1.09457", \
            "0.0756876, 0.0821851, 0.0892258, 0.100548, 0.108297, 0.117705, 0.128983, 0.142361, 0.158103, 0.176525, 0.198034, 0.22314, 0.29318, 0.424506, 0.672514, 1.14063", \
            "0.0970178, 0.105085, 0.113897, 0.128188, 0.138029, 0.150023, 0.164444, 0.181563, 0.201694, 0.225204, 0.252527, 0.284225, 0.363894, 0.494842, 0.742602, 1.21068", \
            "0.110461, 0.119386, 0.129174, 0.145124, 0.156155, 0.169642, 0.185896, 0.205238, 0.228001, 0.254581, 0.285452, 0.321186, 0.410526, 0.542878, 0.790437, 1.25842", \
            "0.126301, 0.136134, 0.146956, 0.16468, 0.176995, 0.192102, 0.210372, 0.232173, 0.257887, 0.287941, 0.32283, 0.363187, 0.463638, 0.602176, 0.849512, 1.31729", \
            "0.16738, 0.179184, 0.192271, 0.213888, 0.229046, 0.247767, 0.270596, 0.298045, 0.330642, 0.368924, 0.413485, 0.465025, 0.592764, 0.762496, 1.01241, 1.47963", \
            "0.194045, 0.206917, 0.221238, 0.244985, 0.261702, 0.282423, 0.307785, 0.338411, 0.374943, 0.418014, 0.468293, 0.526529, 0.670819, 0.861676, 1.12348, 1.59034", \
            "0.226023, 0.240018, 0.25564, 0.281654, 0.300021, 0.322879, 0.350946, 0.384991, 0.425788, 0.474104, 0.530704, 0.596439, 0.759461, 0.974526, 1.26055, 1.72689") ;
        }
        cell_fall ("delay_13x16") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.52812786, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00178511, 0.0033729685, 0.00637323, 0.0087605864, 0.012042226, 0.016553139, 0.0227538, 0.03127718, 0.042993345, 0.059098286, 0.081236, 0.15349553, 0.29003, 0.54801219, 1.03547") ;
          values ("0.00865428, 0.00933046, 0.0101385, 0.0115962, 0.0127077, 0.0141879, 0.0161643, 0.0188178, 0.0224042, 0.0272795, 0.0339358, 0.0430494, 0.0727097, 0.128675, 0.23438, 0.434085", \
            "0.0114118, 0.0125596, 0.0138145, 0.0158478, 0.0172475, 0.0189553, 0.0209681, 0.0236492, 0.0272724, 0.0321868, 0.0388784, 0.0480228, 0.077728, 0.13372, 0.239439, 0.439152", \
            "0.0144061, 0.0162174, 0.0181965, 0.02141, 0.0236299, 0.0263457, 0.0296269, 0.0335504, 0.0382103, 0.0437227, 0.0504446, 0.0596057, 0.0893493, 0.145373, 0.251113, 0.450839", \
            "0.0156231, 0.0179181, 0.0204196, 0.0244734, 0.0272718, 0.0306943, 0.0348313, 0.0397804, 0.0456534, 0.0525818, 0.0607359, 0.0703335, 0.100053, 0.156071, 0.261816, 0.461545", \
            "0.0161435, 0.0190664, 0.0222454, 0.0273844, 0.0309255, 0.0352513, 0.0404745, 0.046721, 0.0541279, 0.0628572, 0.0731048, 0.0851109, 0.116408, 0.172372, 0.27809, 0.477812", \
            "0.0152372, 0.0189724, 0.0230281, 0.0295712, 0.0340708, 0.0395602, 0.0461796, 0.0540815, 0.0634405, 0.0744568, 0.0873642, 0.102449, 0.140634, 0.197246, 0.302867, 0.502545", \
            "0.0117244, 0.0165041, 0.021686, 0.0300381, 0.0357745, 0.0427637, 0.0511793, 0.0612112, 0.0730691, 0.0870028, 0.1033, 0.122308, 0.170203, 0.23526, 0.34064, 0.540171", \
            "0.00376601, 0.00986631, 0.01648, 0.0271361, 0.0344517, 0.0433633, 0.0540863, 0.0668551, 0.0819265, 0.0996044, 0.120239, 0.144254, 0.204536, 0.285872, 0.398291, 0.597482", \
            "-0.00270737, 0.00416885, 0.0116271, 0.0236488, 0.0319064, 0.0419676, 0.0540715, 0.0684822, 0.0854872, 0.10542, 0.128662, 0.155686, 0.223404, 0.31449, 0.437677, 0.636575", \
            "-0.0114366, -0.00370501, 0.0046888, 0.0182337, 0.0275445, 0.0388934, 0.0525497, 0.0688136, 0.0880029, 0.110485, 0.136686, 0.16712, 0.243233, 0.345354, 0.482955, 0.68487", \
            "-0.038094, -0.0284083, -0.0178542, -0.000763149, 0.0110149, 0.025398, 0.0427422, 0.0634213, 0.087842, 0.116459, 0.149788, 0.18845, 0.28486, 0.413534, 0.585854, 0.818314", \
            "-0.0576025, -0.046817, -0.0350374, -0.0159103, -0.00270218, 0.0134522, 0.0329574, 0.0562408, 0.0837614, 0.116033, 0.153629, 0.197236, 0.305854, 0.450482, 0.643606, 0.903221", \
            "-0.0825996, -0.070634, -0.0575267, -0.0361828, -0.0214036, -0.0032964, 0.0186012, 0.0447746, 0.0757602, 0.112132, 0.154531, 0.203708, 0.326132, 0.488847, 0.70548, 0.99578") ;
        }
        rise_transition ("delay_13x16") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.52812786, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00178511, 0.0033729685, 0.00637323, 0.0087605864, 0.012042226, 0.016553139, 0.0227538, 0.03127718, 0.042993345, 0.059098286, 0.081236, 0.15349553, 0.29003, 0.54801219, 1.03547") ;
          values ("0.0068791, 0.0086326, 0.0108018, 0.0148992, 0.0181569, 0.0226335, 0.0287856, 0.0372391, 0.0488577, 0.0648268, 0.0867755, 0.1169437, 0.2154124, 0.401464, 0.753007, 1.417246", \
            "0.0078703, 0.0092157, 0.0110317, 0.0148988, 0.0181552, 0.0226355, 0.0287863, 0.037242, 0.04886, 0.0648301, 0.0867766, 0.1169449, 0.215413, 0.401465, 0.753006, 1.417244", \
            "0.0135075, 0.0152183, 0.0171277, 0.0195229, 0.021778, 0.0252159, 0.030348, 0.0379051, 0.0488889, 0.064834, 0.08678, 0.116948, 0.215418, 0.401465, 0.753012, 1.417249", \
            "0.017324, 0.019348, 0.021565, 0.025218, 0.027803, 0.030517, 0.034761, 0.041298, 0.05113, 0.065644, 0.086788, 0.116959, 0.215421, 0.401471, 0.753006, 1.417249", \
            "0.022668, 0.025166, 0.02786, 0.032217, 0.035245, 0.039022, 0.0437, 0.049081, 0.057397, 0.070189, 0.089363, 0.117544, 0.215432, 0.401466, 0.753012, 1.417245", \
            "0.029763, 0.032971, 0.036381, 0.041801, 0.045502, 0.050041, 0.055579, 0.062341, 0.070521, 0.081102, 0.097704, 0.122992, 0.215531, 0.401496, 0.753014, 1.417256", \
            "0.038931, 0.043097, 0.047521, 0.054487, 0.059193, 0.064864, 0.071684, 0.079854, 0.08967, 0.101562, 0.115994, 0.137554, 0.221038, 0.401514, 0.753041, 1.41726", \
            "0.050696, 0.056042, 0.061788, 0.070861, 0.076976, 0.084294, 0.092994, 0.103244, 0.115314, 0.129642, 0.146767, 0.167449, 0.23934, 0.405151, 0.753075, 1.417274", \
            "0.057849, 0.063842, 0.070332, 0.080667, 0.087641, 0.09601, 0.105923, 0.117545, 0.131134, 0.147063, 0.165926, 0.188491, 0.256089, 0.412788, 0.753107, 1.41728", \
            "0.066102, 0.072758, 0.080037, 0.091733, 0.099688, 0.109239, 0.120564, 0.13381, 0.149203, 0.167111, 0.188055, 0.212816, 0.279982, 0.426292, 0.7539, 1.41736", \
            "0.086993, 0.094992, 0.103898, 0.118537, 0.128673, 0.14102, 0.15576, 0.17306, 0.1931, 0.21614, 0.24265, 0.27331, 0.35192, 0.47933, 0.77467, 1.41743", \
            "0.10037, 0.109, 0.11874, 0.13491, 0.14623, 0.16011, 0.17681, 0.19651, 0.21942, 0.24576, 0.2759, 0.31044, 0.3974, 0.52421, 0.80006, 1.4191", \
            "0.11635, 0.12559, 0.13612, 0.15384, 0.16636, 0.18186, 0.20065, 0.22301, 0.24916, 0.27927, 0.31366, 0.35288, 0.44996, 0.58523, 0.84017, 1.43074") ;
        }
        fall_transition ("delay_13x16") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.52812786, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00178511, 0.0033729685, 0.00637323, 0.0087605864, 0.012042226, 0.016553139, 0.0227538, 0.03127718, 0.042993345, 0.059098286, 0.081236, 0.15349553, 0.29003, 0.54801219, 1.03547") ;
          values ("0.0029249, 0.0034841, 0.0042314, 0.005825, 0.0071111, 0.0088784, 0.0113092, 0.0146504, 0.0192412, 0.0255524, 0.0342276, 0.0461528, 0.0850772, 0.1586261, 0.297594, 0.560176", \
            "0.0049953, 0.0057405, 0.0065638, 0.0078787, 0.0087452, 0.0100805, 0.0120864, 0.0150422, 0.0193345, 0.0255528, 0.0342322, 0.0461566, 0.0850797, 0.1586261, 0.297595, 0.560176", \
            "0.0086907, 0.0098215, 0.0110454, 0.0130328, 0.0144166, 0.0161381, 0.0182604, 0.0208677, 0.0240393, 0.0288507, 0.0361371, 0.0469157, 0.085091, 0.158633, 0.297598, 0.560178", \
            "0.0116528, 0.0130813, 0.0146135, 0.0170711, 0.018769, 0.0208573, 0.0234122, 0.02653, 0.030321, 0.034897, 0.041011, 0.050467, 0.085653, 0.158638, 0.297605, 0.560182", \
            "0.015683, 0.017506, 0.019447, 0.022532, 0.024643, 0.027219, 0.030346, 0.034129, 0.038687, 0.044181, 0.05082, 0.058961, 0.08997, 0.158772, 0.297608, 0.560188", \
            "0.021172, 0.023512, 0.025987, 0.029894, 0.032544, 0.035761, 0.039636, 0.044284, 0.04985, 0.056504, 0.064462, 0.074016, 0.101342, 0.163216, 0.297642, 0.56019", \
            "0.028692, 0.03169, 0.034853, 0.039821, 0.043175, 0.047226, 0.052075, 0.057858, 0.064724, 0.072875, 0.082562, 0.094085, 0.12429, 0.177613, 0.300663, 0.560223", \
            "0.039076, 0.042886, 0.046918, 0.053249, 0.05751, 0.062641, 0.068754, 0.076008, 0.084564, 0.094662, 0.106575, 0.120644, 0.157119, 0.20939, 0.317461, 0.561027", \
            "0.045702, 0.04998, 0.054517, 0.061657, 0.066468, 0.072253, 0.07914, 0.087283, 0.096862, 0.10814, 0.121393, 0.137012, 0.177261, 0.234137, 0.334237, 0.566228", \
            "0.053525, 0.058318, 0.063421, 0.071464, 0.076891, 0.083418, 0.091175, 0.100342, 0.111103, 0.123713, 0.1385, 0.155856, 0.200388, 0.262881, 0.358998, 0.577759", \
            "0.073769, 0.079715, 0.086104, 0.096287, 0.103182, 0.111487, 0.121371, 0.133031, 0.146667, 0.162571, 0.181078, 0.2027, 0.257581, 0.33362, 0.44065, 0.62933", \
            "0.08685, 0.093422, 0.100541, 0.11194, 0.1197, 0.129068, 0.140234, 0.153399, 0.16878, 0.18669, 0.20749, 0.23169, 0.29283, 0.37701, 0.49468, 0.67576", \
            "0.1025, 0.1097, 0.11758, 0.13032, 0.13902, 0.14959, 0.16218, 0.17705, 0.19442, 0.21462, 0.23804, 0.26519, 0.33346, 0.42685, 0.55652, 0.74159") ;
        }
      }
    }
  }
}
