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
    cell_leakage_power : 0.0012901046 ;
    leakage_power () {
      when : "!A&!B&!C" ;
      value : 5.233e-05 ;
    }
    leakage_power () {
      when : "!A&!B&C" ;
      value : 5.33089e-05 ;
    }
    leakage_power () {
      when : "!A&B&!C" ;
      value : 6.8158e-05 ;
    }
    leakage_power () {
      when : "!A&B&C" ;
      value : 0.000141799 ;
    }
    leakage_power () {
      when : "A&!B&!C" ;
      value : 9.19296e-05 ;
    }
    leakage_power () {
      when : "A&!B&C" ;
      value : 0.00015247 ;
    }
    leakage_power () {
      when : "A&B&!C" ;
      value : 0.000190331 ;
    }
    leakage_power () {
      when : "A&B&C" ;
      value : 0.00957051 ;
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
      capacitance : 0.0020375194 ;
      rise_capacitance : 0.0020416889 ;
      fall_capacitance : 0.00203335 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B") {
      direction : input ;
      capacitance : 0.0020005167 ;
      rise_capacitance : 0.0020189056 ;
      fall_capacitance : 0.0019821278 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("C") {
      direction : input ;
      capacitance : 0.0019931472 ;
      rise_capacitance : 0.0020140944 ;
      fall_capacitance : 0.0019722 ;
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
          values ("0.0229693, 0.0257434, 0.0276547, 0.0300261, 0.0366125, 0.0467945, 0.0627203, 0.0879118, 0.128047, 0.192251, 0.295168, 0.460283, 0.725282, 1.15066", \
            "0.0284195, 0.0311114, 0.0329935, 0.0353493, 0.0419752, 0.0522981, 0.0684285, 0.0938233, 0.134132, 0.198472, 0.301484, 0.466663, 0.731704, 1.15711", \
            "0.042111, 0.0449434, 0.0467226, 0.0489747, 0.0554202, 0.0656641, 0.0818581, 0.107438, 0.14798, 0.212533, 0.315715, 0.481019, 0.746146, 1.17161", \
            "0.0525408, 0.0561416, 0.0584922, 0.0612818, 0.0683562, 0.0784415, 0.0945398, 0.120123, 0.160743, 0.225416, 0.328714, 0.494111, 0.759307, 1.18481", \
            "0.0660301, 0.0705804, 0.0735439, 0.0770517, 0.0859857, 0.0980118, 0.114226, 0.139696, 0.180314, 0.245068, 0.348484, 0.513992, 0.779278, 1.20485", \
            "0.0833928, 0.0891988, 0.0929735, 0.0974346, 0.108758, 0.123906, 0.143754, 0.169886, 0.210369, 0.275116, 0.378604, 0.544223, 0.80961, 1.23527", \
            "0.105719, 0.11315, 0.117979, 0.123684, 0.138149, 0.157419, 0.182503, 0.214692, 0.25652, 0.321097, 0.424563, 0.590236, 0.855723, 1.28147", \
            "0.134575, 0.14404, 0.150206, 0.1575, 0.175999, 0.200639, 0.232611, 0.273361, 0.324862, 0.391479, 0.494731, 0.660347, 0.925861, 1.35168", \
            "0.172342, 0.184265, 0.192062, 0.201307, 0.224859, 0.25634, 0.297227, 0.349194, 0.41444, 0.496058, 0.601892, 0.767247, 1.03261, 1.45844", \
            "0.222647, 0.237458, 0.24718, 0.258755, 0.288413, 0.328361, 0.380534, 0.446985, 0.530192, 0.633573, 0.762087, 0.930241, 1.19527, 1.62085", \
            "0.254107, 0.270532, 0.281339, 0.294228, 0.32734, 0.372156, 0.430944, 0.506026, 0.600099, 0.716792, 0.861222, 1.04144, 1.30617, 1.73156", \
            "0.29092, 0.30909, 0.321062, 0.335365, 0.372218, 0.422326, 0.488383, 0.5731, 0.679477, 0.81132, 0.97402, 1.17555, 1.44305, 1.86812") ;
        }
        cell_fall ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0226398, 0.0252881, 0.0271233, 0.0294116, 0.0358337, 0.0458972, 0.0618056, 0.0871349, 0.12764, 0.192554, 0.29669, 0.463818, 0.732085, 1.16273", \
            "0.026045, 0.0287089, 0.03057, 0.0328993, 0.0394459, 0.0496712, 0.0657441, 0.0912136, 0.131823, 0.196811, 0.300996, 0.468156, 0.736444, 1.1671", \
            "0.0346648, 0.0377931, 0.0398664, 0.0423567, 0.0488318, 0.059081, 0.0752897, 0.10093, 0.141703, 0.206819, 0.311099, 0.478323, 0.746652, 1.17734", \
            "0.0400493, 0.0438736, 0.0464033, 0.0494352, 0.0573202, 0.0682295, 0.0843393, 0.110016, 0.150859, 0.216052, 0.320395, 0.487666, 0.756028, 1.18673", \
            "0.0457967, 0.0505096, 0.053622, 0.0573495, 0.0670188, 0.0803549, 0.0984266, 0.124065, 0.164915, 0.230155, 0.334556, 0.501879, 0.770281, 1.20101", \
            "0.0513929, 0.0572452, 0.061106, 0.065724, 0.0776713, 0.0940845, 0.116181, 0.145565, 0.186543, 0.251744, 0.356159, 0.523515, 0.791952, 1.22271", \
            "0.0559204, 0.0632211, 0.0680354, 0.0737856, 0.0886365, 0.108978, 0.136229, 0.172205, 0.21941, 0.284869, 0.389173, 0.556488, 0.824927, 1.2557", \
            "0.0578694, 0.0669845, 0.0729927, 0.0801702, 0.0986949, 0.124019, 0.15783, 0.202251, 0.260052, 0.335194, 0.439729, 0.606825, 0.875153, 1.30588", \
            "0.0548756, 0.0662196, 0.0737014, 0.0826459, 0.105743, 0.13731, 0.17942, 0.234557, 0.305918, 0.397893, 0.516785, 0.683837, 0.951775, 1.38228", \
            "0.0432878, 0.0573291, 0.0665957, 0.0776813, 0.106362, 0.145646, 0.198102, 0.266751, 0.35532, 0.468846, 0.614214, 0.801597, 1.06889, 1.49875", \
            "0.0326196, 0.0481964, 0.0584902, 0.0708041, 0.102688, 0.146436, 0.204935, 0.281529, 0.380338, 0.506718, 0.668049, 0.87479, 1.14903, 1.57833", \
            "0.0174816, 0.0347408, 0.0461392, 0.0597947, 0.0951947, 0.143837, 0.209, 0.294437, 0.404677, 0.545539, 0.72486, 0.953671, 1.24823, 1.67674") ;
        }
        rise_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0172595, 0.0205716, 0.022916, 0.025888, 0.0344212, 0.0481203, 0.07011, 0.1054067, 0.1620695, 0.25303, 0.399054, 0.633473, 1.009797, 1.613922", \
            "0.01726, 0.0205733, 0.0229184, 0.0258899, 0.0344254, 0.0481242, 0.0701116, 0.1054087, 0.1620704, 0.253031, 0.399054, 0.633473, 1.0098, 1.613928", \
            "0.0208983, 0.023326, 0.0251603, 0.0275995, 0.035091, 0.0481244, 0.070118, 0.105408, 0.162075, 0.253032, 0.399057, 0.633474, 1.009799, 1.613921", \
            "0.026938, 0.028956, 0.030383, 0.032347, 0.038659, 0.050137, 0.070447, 0.105416, 0.162084, 0.253032, 0.399057, 0.633477, 1.009802, 1.613927", \
            "0.034373, 0.037176, 0.039045, 0.041297, 0.046848, 0.056381, 0.074234, 0.106327, 0.162089, 0.253053, 0.399064, 0.633475, 1.009803, 1.613924", \
            "0.04463, 0.048027, 0.050262, 0.052939, 0.05991, 0.069612, 0.084373, 0.112558, 0.163751, 0.253041, 0.399085, 0.633488, 1.009808, 1.613923", \
            "0.05835, 0.062622, 0.065407, 0.068721, 0.077194, 0.088836, 0.104749, 0.128375, 0.173423, 0.255612, 0.399071, 0.633486, 1.009823, 1.613946", \
            "0.076243, 0.081779, 0.085358, 0.089585, 0.100298, 0.114663, 0.133772, 0.159377, 0.197443, 0.270056, 0.402553, 0.633521, 1.009828, 1.61393", \
            "0.099272, 0.106491, 0.111158, 0.116677, 0.130534, 0.148859, 0.172632, 0.20357, 0.244391, 0.305965, 0.423575, 0.63784, 1.00992, 1.61401", \
            "0.128985, 0.138253, 0.14433, 0.15148, 0.16953, 0.19335, 0.22386, 0.26258, 0.31199, 0.37681, 0.47668, 0.66774, 1.0149, 1.6141", \
            "0.14713, 0.15754, 0.16437, 0.17246, 0.19301, 0.22023, 0.25505, 0.2988, 0.35388, 0.42483, 0.52169, 0.69885, 1.02915, 1.61412", \
            "0.16804, 0.17963, 0.18729, 0.19639, 0.21966, 0.25065, 0.29042, 0.34016, 0.40215, 0.48058, 0.58288, 0.74551, 1.05653, 1.61918") ;
        }
        fall_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0192608, 0.022474, 0.0247403, 0.0276053, 0.0358104, 0.0489415, 0.0699825, 0.1037286, 0.1578798, 0.244792, 0.384304, 0.608261, 0.967787, 1.544943", \
            "0.0189796, 0.0222258, 0.0245502, 0.0274702, 0.0357599, 0.0489309, 0.0699822, 0.1037306, 0.1578806, 0.244792, 0.384304, 0.608262, 0.967783, 1.544936", \
            "0.0234883, 0.0259274, 0.0277245, 0.0300681, 0.0371503, 0.0492717, 0.0698556, 0.103733, 0.157883, 0.244796, 0.384306, 0.608262, 0.967785, 1.544942", \
            "0.027479, 0.030763, 0.032998, 0.035684, 0.04184, 0.052577, 0.071352, 0.103722, 0.157895, 0.244799, 0.384312, 0.608265, 0.967784, 1.544938", \
            "0.033349, 0.036866, 0.03925, 0.042145, 0.049929, 0.060694, 0.077279, 0.106749, 0.158128, 0.244801, 0.384321, 0.608266, 0.967783, 1.544941", \
            "0.042033, 0.046059, 0.048731, 0.051971, 0.060539, 0.072886, 0.090418, 0.116487, 0.163223, 0.245331, 0.384342, 0.608271, 0.96779, 1.544949", \
            "0.053938, 0.058776, 0.061959, 0.065763, 0.07566, 0.089601, 0.109201, 0.136971, 0.178466, 0.253214, 0.385102, 0.608296, 0.967821, 1.544948", \
            "0.069741, 0.075732, 0.079655, 0.084307, 0.096253, 0.112668, 0.135146, 0.166175, 0.209873, 0.276393, 0.396715, 0.609166, 0.967831, 1.544971", \
            "0.090535, 0.098036, 0.102925, 0.108719, 0.12351, 0.143519, 0.170288, 0.206298, 0.255337, 0.324038, 0.431217, 0.625618, 0.96864, 1.54506", \
            "0.118031, 0.127382, 0.133484, 0.140738, 0.159198, 0.184069, 0.216931, 0.260087, 0.31722, 0.39473, 0.5029, 0.67624, 0.99109, 1.54553", \
            "0.135057, 0.145476, 0.152285, 0.16036, 0.18101, 0.2088, 0.24545, 0.29319, 0.35564, 0.439, 0.55348, 0.7216, 1.01949, 1.55366", \
            "0.15481, 0.16639, 0.17396, 0.18297, 0.20601, 0.23709, 0.27802, 0.33109, 0.39985, 0.49025, 0.61243, 0.78349, 1.06459, 1.57527") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0323497, 0.0348978, 0.0366775, 0.0389101, 0.0452231, 0.0551788, 0.070948, 0.096042, 0.136123, 0.200296, 0.30318, 0.468241, 0.733144, 1.15835", \
            "0.0376829, 0.0402713, 0.0420789, 0.0443473, 0.0507575, 0.0608405, 0.0767483, 0.101973, 0.142162, 0.206416, 0.309357, 0.474456, 0.739384, 1.16461", \
            "0.0512715, 0.0538269, 0.0556217, 0.0578786, 0.0642888, 0.0744177, 0.0904302, 0.115805, 0.156156, 0.220554, 0.323607, 0.488788, 0.753771, 1.17903", \
            "0.064075, 0.0668237, 0.0686143, 0.0708318, 0.0771739, 0.0872514, 0.103247, 0.128648, 0.169063, 0.233543, 0.336676, 0.501918, 0.766946, 1.19224", \
            "0.0808822, 0.0842992, 0.0865958, 0.0893862, 0.0967503, 0.107121, 0.123026, 0.148383, 0.18881, 0.253348, 0.356558, 0.521873, 0.786959, 1.21229", \
            "0.102634, 0.106951, 0.109852, 0.113358, 0.122614, 0.135603, 0.153397, 0.178695, 0.21905, 0.28358, 0.386833, 0.552216, 0.817365, 1.24275", \
            "0.130691, 0.136186, 0.139866, 0.144321, 0.15607, 0.172506, 0.194866, 0.224625, 0.265338, 0.329755, 0.432968, 0.598381, 0.863584, 1.28902", \
            "0.16683, 0.173833, 0.17853, 0.184218, 0.199201, 0.220149, 0.248551, 0.286106, 0.334906, 0.400287, 0.503342, 0.66866, 0.933866, 1.35934", \
            "0.21357, 0.222466, 0.228443, 0.235694, 0.254812, 0.281564, 0.317827, 0.365616, 0.427297, 0.506038, 0.610661, 0.775747, 1.0408, 1.46623", \
            "0.27457, 0.285778, 0.293319, 0.302486, 0.326729, 0.360801, 0.407108, 0.468154, 0.546731, 0.64634, 0.771881, 0.938926, 1.20364, 1.6288", \
            "0.312072, 0.324584, 0.333035, 0.343295, 0.370488, 0.408822, 0.461069, 0.530063, 0.618872, 0.731234, 0.872264, 1.05019, 1.3146, 1.73959", \
            "0.355446, 0.369367, 0.378787, 0.390242, 0.420654, 0.463659, 0.522487, 0.600402, 0.7008, 0.82769, 0.986495, 1.18502, 1.45154, 1.87621") ;
        }
        cell_fall ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0290681, 0.0316461, 0.0334383, 0.0356805, 0.0420082, 0.0519881, 0.0678325, 0.0931171, 0.133592, 0.198487, 0.302611, 0.46973, 0.73799, 1.16863", \
            "0.0327609, 0.035391, 0.0372199, 0.0395082, 0.0459485, 0.056059, 0.0720292, 0.0974182, 0.137972, 0.202921, 0.307081, 0.474224, 0.7425, 1.17315", \
            "0.040724, 0.043715, 0.0457322, 0.0481385, 0.0547105, 0.0649392, 0.0810615, 0.10661, 0.147301, 0.212359, 0.316596, 0.48379, 0.7521, 1.18277", \
            "0.0464098, 0.0497304, 0.0519761, 0.0547233, 0.0621697, 0.0730685, 0.0893019, 0.114955, 0.155753, 0.220899, 0.325205, 0.492447, 0.76079, 1.19148", \
            "0.0532486, 0.0572333, 0.0598909, 0.063101, 0.0715991, 0.0838508, 0.101645, 0.127609, 0.168554, 0.233833, 0.338242, 0.505562, 0.773957, 1.20468", \
            "0.0604911, 0.0654659, 0.0687665, 0.0727312, 0.0830807, 0.0975415, 0.117683, 0.146281, 0.187924, 0.253412, 0.357988, 0.525433, 0.793916, 1.2247", \
            "0.067203, 0.0735054, 0.0776759, 0.0826727, 0.0956424, 0.113532, 0.137767, 0.170607, 0.216407, 0.282989, 0.387867, 0.555529, 0.824168, 1.25506", \
            "0.0718482, 0.0798942, 0.085207, 0.0915633, 0.108003, 0.130529, 0.160705, 0.20058, 0.253558, 0.326607, 0.43297, 0.601055, 0.869979, 1.30107", \
            "0.0719336, 0.0822311, 0.0890242, 0.0971394, 0.118086, 0.146672, 0.184715, 0.23447, 0.299019, 0.383709, 0.499832, 0.669757, 0.93927, 1.37074", \
            "0.0636938, 0.0768313, 0.0854872, 0.0958318, 0.12251, 0.158849, 0.207065, 0.269767, 0.350318, 0.453524, 0.587984, 0.772191, 1.04385, 1.47616", \
            "0.0548693, 0.06964, 0.0793889, 0.0910302, 0.121068, 0.161995, 0.216277, 0.286776, 0.377088, 0.492149, 0.63979, 0.836296, 1.11452, 1.54757", \
            "0.0418063, 0.0583671, 0.0692979, 0.0823668, 0.1161, 0.16211, 0.223169, 0.302448, 0.403828, 0.532501, 0.696103, 0.908653, 1.20052, 1.63525") ;
        }
        rise_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0239986, 0.0273335, 0.0296927, 0.0326785, 0.0412505, 0.0549942, 0.0770381, 0.112399, 0.1691279, 0.260149, 0.406216, 0.640643, 1.016915, 1.6209", \
            "0.024002, 0.027335, 0.029697, 0.0326841, 0.041255, 0.0549967, 0.0770409, 0.1124004, 0.1691286, 0.260149, 0.406215, 0.640643, 1.016919, 1.620898", \
            "0.0250505, 0.0280679, 0.0302373, 0.0330272, 0.0412584, 0.055003, 0.077045, 0.112409, 0.16913, 0.260152, 0.406217, 0.640643, 1.016914, 1.620906", \
            "0.029013, 0.03161, 0.033514, 0.035973, 0.04334, 0.05585, 0.077058, 0.112408, 0.169143, 0.260154, 0.406217, 0.640645, 1.016913, 1.620905", \
            "0.036792, 0.03951, 0.041216, 0.04327, 0.04953, 0.060486, 0.079656, 0.112824, 0.169134, 0.26017, 0.406228, 0.640647, 1.016923, 1.620902", \
            "0.047111, 0.050355, 0.052522, 0.055128, 0.06201, 0.071614, 0.088133, 0.117858, 0.17024, 0.260183, 0.406247, 0.640649, 1.016932, 1.62091", \
            "0.061173, 0.06517, 0.067833, 0.071002, 0.07929, 0.090817, 0.106609, 0.131975, 0.178702, 0.262142, 0.406258, 0.640672, 1.01694, 1.620921", \
            "0.079878, 0.084974, 0.088326, 0.092309, 0.102617, 0.11669, 0.135696, 0.161316, 0.201069, 0.275425, 0.409186, 0.640714, 1.01698, 1.62095", \
            "0.10426, 0.110847, 0.115171, 0.120309, 0.133477, 0.151212, 0.174683, 0.205485, 0.246404, 0.309718, 0.429033, 0.64456, 1.01705, 1.62094", \
            "0.13552, 0.14412, 0.14976, 0.15644, 0.17355, 0.1965, 0.22633, 0.26464, 0.31398, 0.37877, 0.48057, 0.67339, 1.02154, 1.62106", \
            "0.15425, 0.16404, 0.17048, 0.17815, 0.19768, 0.22388, 0.25782, 0.30103, 0.35593, 0.42688, 0.52464, 0.70381, 1.03544, 1.62107", \
            "0.17546, 0.18656, 0.1939, 0.20263, 0.22497, 0.25489, 0.29362, 0.34264, 0.40419, 0.48251, 0.58494, 0.74963, 1.06238, 1.62587") ;
        }
        fall_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.01937, 0.022547, 0.0247958, 0.027646, 0.0358265, 0.0489455, 0.0699832, 0.1037294, 0.1578792, 0.244792, 0.384304, 0.608261, 0.967782, 1.544944", \
            "0.0194392, 0.0225934, 0.0248317, 0.0276734, 0.0358391, 0.0489498, 0.0699855, 0.1037299, 0.1578804, 0.244792, 0.384305, 0.608261, 0.967786, 1.544939", \
            "0.0220875, 0.0248269, 0.0268171, 0.0293852, 0.0369328, 0.0493705, 0.07003, 0.10374, 0.157888, 0.244796, 0.384306, 0.608263, 0.967788, 1.544939", \
            "0.025838, 0.028728, 0.030678, 0.032946, 0.039779, 0.051507, 0.071196, 0.103865, 0.157894, 0.244802, 0.384307, 0.608262, 0.967782, 1.544942", \
            "0.031042, 0.034002, 0.036054, 0.038624, 0.045829, 0.056699, 0.074854, 0.106029, 0.158287, 0.244816, 0.384312, 0.60827, 0.967787, 1.544942", \
            "0.038988, 0.042208, 0.044414, 0.04714, 0.054649, 0.066097, 0.083737, 0.112128, 0.161681, 0.245495, 0.384324, 0.608284, 0.967795, 1.54495", \
            "0.050309, 0.053975, 0.056466, 0.059518, 0.067788, 0.080031, 0.098303, 0.12638, 0.171436, 0.250614, 0.385253, 0.608276, 0.967821, 1.544949", \
            "0.066012, 0.070324, 0.073231, 0.076775, 0.086269, 0.100022, 0.11991, 0.149078, 0.193491, 0.265618, 0.392699, 0.609402, 0.967839, 1.544992", \
            "0.087502, 0.092668, 0.096139, 0.10036, 0.111602, 0.127632, 0.15025, 0.182268, 0.228731, 0.299351, 0.415201, 0.61993, 0.96898, 1.54503", \
            "0.116767, 0.122963, 0.127155, 0.132256, 0.145808, 0.165007, 0.191654, 0.22844, 0.2797, 0.35372, 0.46607, 0.65295, 0.98336, 1.54603", \
            "0.13506, 0.14185, 0.14646, 0.15207, 0.16701, 0.1882, 0.21745, 0.25735, 0.31221, 0.38955, 0.50374, 0.68397, 1.00158, 1.55165", \
            "0.15623, 0.16369, 0.16877, 0.17495, 0.19147, 0.2149, 0.2472, 0.29091, 0.35012, 0.4319, 0.54961, 0.72869, 1.03117, 1.5653") ;
        }
      }
      timing () {
        related_pin : "C" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0379319, 0.0405737, 0.042414, 0.0447183, 0.0512109, 0.0613937, 0.0774246, 0.102795, 0.143148, 0.207575, 0.31069, 0.475963, 0.741064, 1.16647", \
            "0.0435774, 0.046249, 0.0481063, 0.0504332, 0.0569753, 0.0672153, 0.0833055, 0.108729, 0.149126, 0.213585, 0.316723, 0.482011, 0.747123, 1.17253", \
            "0.057387, 0.0600658, 0.0619333, 0.0642685, 0.0708458, 0.0811394, 0.0972978, 0.122804, 0.16328, 0.227808, 0.330998, 0.496323, 0.76146, 1.18689", \
            "0.0705476, 0.0731509, 0.0749849, 0.0772984, 0.0838505, 0.0941363, 0.110308, 0.135833, 0.176346, 0.240915, 0.344142, 0.509496, 0.774653, 1.2001", \
            "0.0897263, 0.0927585, 0.0948124, 0.097319, 0.103976, 0.114121, 0.130249, 0.155769, 0.19629, 0.260884, 0.364146, 0.529533, 0.794716, 1.22018", \
            "0.114528, 0.118302, 0.120855, 0.123975, 0.132291, 0.1442, 0.160827, 0.186251, 0.226735, 0.291315, 0.394589, 0.560001, 0.825208, 1.25069", \
            "0.146615, 0.151356, 0.15457, 0.158494, 0.168939, 0.183874, 0.20463, 0.232808, 0.273204, 0.337709, 0.440938, 0.60633, 0.871557, 1.29705", \
            "0.188018, 0.194018, 0.198086, 0.203036, 0.21628, 0.235191, 0.261416, 0.296805, 0.34363, 0.408431, 0.51153, 0.676833, 0.942008, 1.36749", \
            "0.241494, 0.249071, 0.254228, 0.26052, 0.277355, 0.301408, 0.334757, 0.379646, 0.438675, 0.515143, 0.619057, 0.784156, 1.04916, 1.47455", \
            "0.310907, 0.32045, 0.326967, 0.334909, 0.356268, 0.386862, 0.429333, 0.486585, 0.56161, 0.658164, 0.781202, 0.947534, 1.21223, 1.63734", \
            "0.353232, 0.363949, 0.371236, 0.380177, 0.40415, 0.438569, 0.486514, 0.55113, 0.63589, 0.744736, 0.882869, 1.05888, 1.32332, 1.74825", \
            "0.401913, 0.413866, 0.422032, 0.432016, 0.458847, 0.497527, 0.551516, 0.62448, 0.720256, 0.843122, 0.998603, 1.19444, 1.46039, 1.885") ;
        }
        cell_fall ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0315992, 0.0341788, 0.0359718, 0.0382151, 0.0445445, 0.0545259, 0.0703714, 0.0956567, 0.136132, 0.201026, 0.305149, 0.472267, 0.740525, 1.17116", \
            "0.0351407, 0.037774, 0.0396055, 0.041896, 0.0483436, 0.0584605, 0.0744355, 0.0998293, 0.140385, 0.205336, 0.309497, 0.476639, 0.744913, 1.17556", \
            "0.0423671, 0.0451586, 0.0470564, 0.0493953, 0.0559156, 0.0661347, 0.0822554, 0.107807, 0.148501, 0.213558, 0.317796, 0.48499, 0.753298, 1.18396", \
            "0.0474638, 0.0504638, 0.0525227, 0.0550688, 0.0620925, 0.072691, 0.0888769, 0.114505, 0.155288, 0.220423, 0.324722, 0.49196, 0.760297, 1.19098", \
            "0.0538056, 0.0571706, 0.0594544, 0.0622567, 0.0698939, 0.0813421, 0.0985349, 0.124426, 0.165306, 0.230544, 0.334925, 0.502227, 0.770609, 1.20132", \
            "0.0609724, 0.0650142, 0.0677198, 0.0709988, 0.0797367, 0.0924608, 0.111133, 0.138825, 0.180352, 0.245721, 0.350224, 0.517619, 0.786068, 1.21683", \
            "0.0679344, 0.073025, 0.07641, 0.0804829, 0.0911532, 0.106162, 0.127291, 0.157629, 0.202125, 0.268623, 0.373308, 0.540854, 0.809414, 1.24025", \
            "0.0730787, 0.0796253, 0.0839626, 0.0891655, 0.102693, 0.121391, 0.146809, 0.181551, 0.230542, 0.301817, 0.408189, 0.575984, 0.844735, 1.27571", \
            "0.0737641, 0.0822746, 0.0879008, 0.0946334, 0.112061, 0.135935, 0.167881, 0.210099, 0.266541, 0.345163, 0.459019, 0.62908, 0.898185, 1.3294", \
            "0.0657446, 0.0768716, 0.0842106, 0.092978, 0.115597, 0.146406, 0.187277, 0.240492, 0.309323, 0.400028, 0.525563, 0.707065, 0.978976, 1.41069", \
            "0.05659, 0.0693147, 0.0776929, 0.0877007, 0.113479, 0.148526, 0.194888, 0.254982, 0.33208, 0.431637, 0.565439, 0.755095, 1.03368, 1.46581", \
            "0.0427212, 0.0572344, 0.0667926, 0.0781938, 0.107542, 0.147394, 0.200012, 0.268014, 0.354748, 0.46533, 0.6099, 0.809654, 1.09862, 1.53357") ;
        }
        rise_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.030603, 0.0339731, 0.036348, 0.0393503, 0.0479402, 0.0616857, 0.0837208, 0.1190791, 0.1758303, 0.26691, 0.413074, 0.647636, 1.024078, 1.628288", \
            "0.0305991, 0.0339708, 0.0363513, 0.0393514, 0.0479443, 0.0616864, 0.083723, 0.1190802, 0.1758311, 0.266911, 0.413074, 0.647636, 1.024084, 1.628288", \
            "0.0306025, 0.0338828, 0.0362079, 0.0391729, 0.047877, 0.061683, 0.083734, 0.11909, 0.175833, 0.266914, 0.413075, 0.647636, 1.024078, 1.628285", \
            "0.033028, 0.036009, 0.038135, 0.04085, 0.048786, 0.061889, 0.083709, 0.119095, 0.175841, 0.26692, 0.41308, 0.647636, 1.024078, 1.628291", \
            "0.03966, 0.042184, 0.044014, 0.046382, 0.053408, 0.065239, 0.085267, 0.119206, 0.175856, 0.266928, 0.413087, 0.647645, 1.024087, 1.628282", \
            "0.050179, 0.05328, 0.055366, 0.057887, 0.064458, 0.074595, 0.092292, 0.123163, 0.176514, 0.26694, 0.413093, 0.647644, 1.024091, 1.628295", \
            "0.064399, 0.068193, 0.070722, 0.073769, 0.08179, 0.093117, 0.108906, 0.135747, 0.183869, 0.26843, 0.41313, 0.647677, 1.024095, 1.628299", \
            "0.083609, 0.088344, 0.091496, 0.095298, 0.10519, 0.118916, 0.137707, 0.163183, 0.204623, 0.280562, 0.41557, 0.647718, 1.024135, 1.6283", \
            "0.108956, 0.115031, 0.119047, 0.123882, 0.1364, 0.153589, 0.176631, 0.207261, 0.24812, 0.31323, 0.434294, 0.65114, 1.02421, 1.62837", \
            "0.14176, 0.14965, 0.1549, 0.16115, 0.17732, 0.19934, 0.2285, 0.26641, 0.31565, 0.38052, 0.48418, 0.67876, 1.0283, 1.62842", \
            "0.16148, 0.17048, 0.17642, 0.18358, 0.20205, 0.22715, 0.26021, 0.30286, 0.35757, 0.42855, 0.52736, 0.70852, 1.04172, 1.62842", \
            "0.1837, 0.19395, 0.20076, 0.20889, 0.22998, 0.25868, 0.29635, 0.34464, 0.40584, 0.48419, 0.58665, 0.75349, 1.06804, 1.63286") ;
        }
        fall_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0193721, 0.0225481, 0.024797, 0.0276471, 0.0358271, 0.0489459, 0.0699823, 0.1037288, 0.1578794, 0.244791, 0.384304, 0.608261, 0.967787, 1.544944", \
            "0.0194088, 0.0225728, 0.0248167, 0.0276614, 0.035836, 0.0489504, 0.0699838, 0.103731, 0.1578806, 0.244793, 0.384304, 0.608261, 0.967783, 1.54494", \
            "0.0208862, 0.0238021, 0.0258987, 0.0285783, 0.0363938, 0.0491383, 0.070015, 0.10374, 0.157881, 0.244795, 0.384307, 0.608262, 0.96778, 1.544945", \
            "0.023415, 0.026331, 0.028366, 0.030867, 0.038237, 0.050529, 0.070744, 0.103834, 0.157897, 0.244799, 0.384309, 0.608264, 0.967784, 1.54494", \
            "0.027245, 0.030132, 0.032181, 0.034775, 0.042221, 0.053986, 0.07326, 0.105398, 0.158268, 0.244805, 0.384322, 0.608268, 0.967785, 1.54494", \
            "0.033661, 0.036562, 0.038607, 0.041187, 0.048573, 0.060381, 0.079276, 0.109685, 0.160898, 0.245551, 0.384325, 0.608279, 0.967792, 1.54495", \
            "0.043587, 0.046658, 0.048793, 0.051462, 0.058969, 0.07076, 0.089468, 0.119415, 0.167858, 0.249699, 0.385487, 0.608313, 0.967816, 1.544965", \
            "0.058041, 0.061476, 0.063837, 0.066768, 0.074832, 0.087093, 0.105959, 0.135639, 0.183194, 0.260566, 0.391773, 0.609909, 0.967864, 1.54498", \
            "0.07862, 0.08258, 0.085293, 0.088636, 0.097724, 0.111201, 0.131191, 0.161407, 0.208601, 0.284367, 0.408281, 0.61914, 0.96979, 1.54506", \
            "0.107794, 0.112375, 0.115517, 0.119408, 0.12996, 0.145385, 0.167686, 0.200039, 0.24839, 0.32369, 0.44458, 0.64374, 0.98311, 1.54743", \
            "0.12666, 0.13155, 0.13494, 0.13913, 0.15054, 0.16721, 0.19115, 0.22531, 0.27518, 0.35101, 0.47131, 0.66628, 0.99731, 1.55367", \
            "0.14904, 0.15426, 0.15789, 0.16239, 0.17474, 0.19286, 0.21874, 0.25521, 0.30739, 0.38466, 0.50487, 0.69826, 1.0193, 1.56595") ;
        }
      }
    }
  }

  cell ("sky130_fd_sc_hd__inv_8") {
    area : 11.2608 ;
    cell_leakage_power : 0.013313665 ;
    leakage_power () {
      when : "!A" ;
      value : 0.00112723 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.0255001 ;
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
      capacitance : 0.016348611 ;
      rise_capacitance : 0.016298889 ;
      fall_capacitance : 0.016398333 ;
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
          values ("0.0137735, 0.0153254, 0.0171897, 0.02059, 0.0232114, 0.0267267, 0.0314403, 0.0377743, 0.0463163, 0.0578887, 0.073635, 0.095137, 0.164939, 0.296454, 0.544732, 1.01373", \
            "0.0200153, 0.0214015, 0.0231073, 0.0262972, 0.0288063, 0.0322207, 0.0368621, 0.043167, 0.0517331, 0.0633756, 0.0792226, 0.100839, 0.170853, 0.302522, 0.550896, 1.01995", \
            "0.0305685, 0.0330161, 0.0356648, 0.0399369, 0.0428843, 0.0463425, 0.0508279, 0.0569898, 0.0654376, 0.0770049, 0.0928319, 0.114486, 0.184691, 0.316584, 0.565129, 1.03429", \
            "0.0380803, 0.0412035, 0.0445713, 0.049978, 0.0536872, 0.0582141, 0.0636881, 0.0701445, 0.0784936, 0.0899716, 0.105727, 0.127332, 0.197541, 0.329528, 0.578185, 1.04743", \
            "0.0476961, 0.0517063, 0.0560236, 0.0629351, 0.0676597, 0.0734045, 0.0803145, 0.0885642, 0.0983627, 0.110002, 0.12565, 0.147167, 0.217264, 0.349287, 0.598048, 1.0674", \
            "0.0600328, 0.0651748, 0.0707185, 0.0795898, 0.0856459, 0.0929944, 0.101808, 0.11228, 0.124644, 0.139188, 0.156261, 0.177646, 0.247544, 0.379479, 0.628292, 1.09774", \
            "0.076084, 0.0826055, 0.089669, 0.101019, 0.10878, 0.118202, 0.129494, 0.142884, 0.158635, 0.177063, 0.198575, 0.223687, 0.293894, 0.425618, 0.674365, 1.14388", \
            "0.0975086, 0.105621, 0.114477, 0.128824, 0.138694, 0.150719, 0.165167, 0.182313, 0.202464, 0.225991, 0.25333, 0.285038, 0.364731, 0.496083, 0.744592, 1.21407", \
            "0.110997, 0.11998, 0.129824, 0.145849, 0.156925, 0.170455, 0.186751, 0.20613, 0.228927, 0.255533, 0.286423, 0.322175, 0.41154, 0.5442, 0.79251, 1.26188", \
            "0.126881, 0.136784, 0.147679, 0.165502, 0.177873, 0.193044, 0.211369, 0.233225, 0.258987, 0.289086, 0.32401, 0.364387, 0.464877, 0.603607, 0.851691, 1.32088", \
            "0.168037, 0.179945, 0.193134, 0.214905, 0.230158, 0.248988, 0.271917, 0.299478, 0.332175, 0.370541, 0.415183, 0.466782, 0.594602, 0.764378, 1.01488, 1.4835", \
            "0.194732, 0.207724, 0.222165, 0.246098, 0.26293, 0.283788, 0.309285, 0.340063, 0.376732, 0.419925, 0.470309, 0.528642, 0.673048, 0.86398, 1.12614, 1.59441", \
            "0.226737, 0.240864, 0.256627, 0.282857, 0.30137, 0.324389, 0.352631, 0.386866, 0.427847, 0.476329, 0.533084, 0.598949, 0.762164, 0.977336, 1.26345, 1.7312") ;
        }
        cell_fall ("delay_13x16") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.52812786, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00178511, 0.0033729685, 0.00637323, 0.0087605864, 0.012042226, 0.016553139, 0.0227538, 0.03127718, 0.042993345, 0.059098286, 0.081236, 0.15349553, 0.29003, 0.54801219, 1.03547") ;
          values ("0.0086686, 0.00934639, 0.0101561, 0.0116169, 0.0127304, 0.0142134, 0.0161933, 0.0188518, 0.0224451, 0.0273298, 0.0339992, 0.0431308, 0.0728504, 0.128928, 0.234844, 0.43495", \
            "0.0114495, 0.0125978, 0.0138532, 0.0158869, 0.0172866, 0.0189944, 0.0210078, 0.0236939, 0.0273241, 0.0322481, 0.0389528, 0.0481151, 0.0778793, 0.133983, 0.239914, 0.440028", \
            "0.0144906, 0.0163033, 0.0182831, 0.0214979, 0.0237191, 0.0264349, 0.0297162, 0.03364, 0.0382998, 0.0438121, 0.0505433, 0.0597224, 0.0895251, 0.145661, 0.251613, 0.451739", \
            "0.0157481, 0.0180455, 0.0205488, 0.0246046, 0.0274039, 0.0308278, 0.034966, 0.0399155, 0.0457884, 0.0527175, 0.0608712, 0.0704714, 0.100251, 0.15638, 0.262337, 0.462467", \
            "0.0163264, 0.0192535, 0.0224363, 0.0275794, 0.031122, 0.0354504, 0.0406763, 0.0469233, 0.0543325, 0.0630625, 0.0733089, 0.0853149, 0.116639, 0.172718, 0.278646, 0.478769", \
            "0.0154998, 0.0192433, 0.0233056, 0.0298579, 0.0343614, 0.0398561, 0.0464781, 0.0543836, 0.0637469, 0.0747644, 0.0876754, 0.102759, 0.140945, 0.197639, 0.303474, 0.503552", \
            "0.0120932, 0.0168859, 0.0220814, 0.030451, 0.0361967, 0.0431955, 0.0516211, 0.0616584, 0.0735246, 0.0874643, 0.103764, 0.122775, 0.170673, 0.235729, 0.341323, 0.541255", \
            "0.00426923, 0.0103941, 0.0170303, 0.0277194, 0.0350531, 0.0439838, 0.0547279, 0.0675131, 0.0825988, 0.10029, 0.120933, 0.144959, 0.205248, 0.286584, 0.399087, 0.598683", \
            "-0.00212386, 0.00478252, 0.0122714, 0.0243372, 0.0326201, 0.0427064, 0.0548355, 0.0692708, 0.0862985, 0.106249, 0.129509, 0.156542, 0.224271, 0.315372, 0.438558, 0.637855", \
            "-0.0107657, -0.00299492, 0.00543971, 0.0190397, 0.028385, 0.0397668, 0.0534597, 0.0697576, 0.0889787, 0.111489, 0.137714, 0.168164, 0.244304, 0.346437, 0.484041, 0.686247", \
            "-0.0372196, -0.0274714, -0.0168563, 0.00032352, 0.0121581, 0.0266029, 0.0440116, 0.0647539, 0.0892357, 0.117907, 0.151291, 0.189995, 0.28646, 0.415166, 0.587489, 0.819964", \
            "-0.0566109, -0.0457497, -0.0338931, -0.0146526, -0.00137615, 0.014856, 0.0344446, 0.057814, 0.0854151, 0.117763, 0.155431, 0.199094, 0.307792, 0.452471, 0.645613, 0.905253", \
            "-0.0814764, -0.0694207, -0.0562214, -0.0347356, -0.0198728, -0.00166753, 0.0203307, 0.0466185, 0.077715, 0.114192, 0.156685, 0.205947, 0.328498, 0.491278, 0.707965, 0.998288") ;
        }
        rise_transition ("delay_13x16") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.52812786, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00178511, 0.0033729685, 0.00637323, 0.0087605864, 0.012042226, 0.016553139, 0.0227538, 0.03127718, 0.042993345, 0.059098286, 0.081236, 0.15349553, 0.29003, 0.54801219, 1.03547") ;
          values ("0.0068933, 0.008651, 0.0108267, 0.0149354, 0.0182024, 0.0226897, 0.0288601, 0.0373374, 0.0489885, 0.0650009, 0.0870105, 0.1172631, 0.2160041, 0.402572, 0.755089, 1.421167", \
            "0.0078633, 0.0092167, 0.0110417, 0.0149351, 0.0182011, 0.0226927, 0.0288594, 0.0373413, 0.0489919, 0.065003, 0.0870122, 0.1172637, 0.216004, 0.402572, 0.755092, 1.421173", \
            "0.0135024, 0.0152167, 0.0171195, 0.019509, 0.0217821, 0.0252339, 0.0303894, 0.0379766, 0.0490073, 0.065006, 0.087016, 0.117267, 0.216007, 0.402574, 0.75509, 1.42117", \
            "0.017322, 0.019344, 0.02156, 0.025212, 0.0278, 0.030504, 0.034771, 0.041343, 0.051215, 0.065791, 0.087023, 0.117277, 0.216015, 0.402574, 0.755089, 1.421175", \
            "0.02268, 0.025177, 0.02786, 0.032219, 0.035251, 0.039018, 0.043699, 0.049088, 0.057444, 0.070292, 0.089541, 0.117836, 0.216014, 0.402584, 0.755098, 1.421173", \
            "0.029808, 0.033008, 0.036411, 0.041823, 0.045521, 0.050054, 0.055585, 0.062338, 0.070501, 0.081139, 0.097809, 0.12322, 0.216096, 0.402599, 0.755103, 1.421177", \
            "0.039027, 0.043189, 0.047607, 0.054559, 0.059245, 0.064915, 0.071723, 0.079878, 0.089684, 0.101568, 0.116024, 0.137683, 0.221507, 0.402618, 0.755104, 1.421195", \
            "0.050866, 0.056222, 0.061959, 0.071025, 0.077119, 0.084425, 0.093103, 0.103331, 0.115388, 0.12969, 0.1468, 0.167465, 0.239656, 0.406144, 0.75511, 1.421199", \
            "0.058064, 0.064068, 0.070564, 0.08089, 0.087851, 0.096202, 0.106093, 0.117683, 0.131246, 0.14716, 0.165967, 0.188541, 0.256331, 0.413691, 0.755195, 1.4212", \
            "0.066351, 0.073036, 0.080327, 0.09202, 0.099969, 0.109523, 0.120802, 0.134018, 0.149367, 0.167246, 0.188157, 0.212873, 0.2801, 0.427061, 0.75596, 1.42127", \
            "0.087306, 0.095342, 0.104295, 0.118997, 0.129152, 0.14149, 0.15621, 0.17348, 0.19348, 0.21644, 0.24291, 0.27352, 0.35202, 0.47977, 0.77634, 1.42136", \
            "0.1007, 0.10941, 0.11921, 0.13545, 0.1468, 0.1607, 0.1774, 0.1971, 0.21996, 0.24621, 0.27627, 0.31076, 0.39758, 0.52447, 0.80154, 1.42293", \
            "0.11671, 0.12603, 0.13664, 0.15447, 0.16703, 0.18259, 0.20139, 0.22377, 0.24987, 0.2799, 0.3142, 0.35332, 0.45027, 0.58536, 0.84136, 1.43421") ;
        }
        fall_transition ("delay_13x16") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.52812786, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00178511, 0.0033729685, 0.00637323, 0.0087605864, 0.012042226, 0.016553139, 0.0227538, 0.03127718, 0.042993345, 0.059098286, 0.081236, 0.15349553, 0.29003, 0.54801219, 1.03547") ;
          values ("0.0029245, 0.0034859, 0.0042356, 0.0058352, 0.007124, 0.0088952, 0.0113306, 0.0146782, 0.0192787, 0.0256014, 0.0342943, 0.046243, 0.0852438, 0.1589362, 0.298179, 0.561277", \
            "0.0049946, 0.00574, 0.006563, 0.0078738, 0.008745, 0.0100855, 0.0120973, 0.0150628, 0.0193678, 0.0256026, 0.0342988, 0.0462466, 0.0852445, 0.1589376, 0.298179, 0.561277", \
            "0.008688, 0.0098184, 0.0110418, 0.0130304, 0.0144164, 0.0161337, 0.0182578, 0.0208639, 0.0240428, 0.0288721, 0.0361803, 0.0469905, 0.085256, 0.158944, 0.29818, 0.561279", \
            "0.0116526, 0.0130805, 0.0146117, 0.0170691, 0.0187669, 0.0208555, 0.0234102, 0.026528, 0.03032, 0.034892, 0.04103, 0.050518, 0.085804, 0.158953, 0.298185, 0.561281", \
            "0.015689, 0.017511, 0.019451, 0.022533, 0.024642, 0.027219, 0.030345, 0.034126, 0.038685, 0.044182, 0.050819, 0.058968, 0.090083, 0.159086, 0.298199, 0.561282", \
            "0.021189, 0.023527, 0.026001, 0.029903, 0.032552, 0.035765, 0.03964, 0.044287, 0.04985, 0.056501, 0.064465, 0.074015, 0.101391, 0.163457, 0.298228, 0.561294", \
            "0.028727, 0.031723, 0.034884, 0.03985, 0.043201, 0.047247, 0.052094, 0.057868, 0.064734, 0.072883, 0.082565, 0.094088, 0.124286, 0.17778, 0.301191, 0.561299", \
            "0.039133, 0.042947, 0.046981, 0.05331, 0.057569, 0.062694, 0.068808, 0.076049, 0.084597, 0.094687, 0.106587, 0.12066, 0.157118, 0.209426, 0.317855, 0.562088", \
            "0.045767, 0.050057, 0.054602, 0.061742, 0.066552, 0.072331, 0.07921, 0.087343, 0.096915, 0.108183, 0.121424, 0.137022, 0.177276, 0.234148, 0.334507, 0.567188", \
            "0.0536, 0.058411, 0.063522, 0.071575, 0.077003, 0.083526, 0.091276, 0.100433, 0.111177, 0.123774, 0.138546, 0.155904, 0.200402, 0.262894, 0.359172, 0.578636", \
            "0.073858, 0.079833, 0.08625, 0.096458, 0.10336, 0.111674, 0.121559, 0.133209, 0.146831, 0.162715, 0.1812, 0.20278, 0.257629, 0.33365, 0.44066, 0.62985", \
            "0.086947, 0.093548, 0.100706, 0.112152, 0.119918, 0.129301, 0.140472, 0.153632, 0.169, 0.18689, 0.20766, 0.23182, 0.29292, 0.37703, 0.49469, 0.6761", \
            "0.10259, 0.10984, 0.11777, 0.13055, 0.13929, 0.14987, 0.16247, 0.17736, 0.19472, 0.2149, 0.23829, 0.26539, 0.33357, 0.42691, 0.55654, 0.74173") ;
        }
      }
    }
  }
}
