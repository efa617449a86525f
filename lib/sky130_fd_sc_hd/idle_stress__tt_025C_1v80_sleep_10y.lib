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
    cell_leakage_power : 0.0012944909 ;
    leakage_power () {
      when : "!A&!B&!C" ;
      value : 5.34057e-05 ;
    }
    leakage_power () {
      when : "!A&!B&C" ;
      value : 5.45704e-05 ;
    }
    leakage_power () {
      when : "!A&B&!C" ;
      value : 7.01829e-05 ;
    }
    leakage_power () {
      when : "!A&B&C" ;
      value : 0.000153095 ;
    }
    leakage_power () {
      when : "A&!B&!C" ;
      value : 9.31802e-05 ;
    }
    leakage_power () {
      when : "A&!B&C" ;
      value : 0.000160358 ;
    }
    leakage_power () {
      when : "A&B&!C" ;
      value : 0.000197875 ;
    }
    leakage_power () {
      when : "A&B&C" ;
      value : 0.00957326 ;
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
      capacitance : 0.0020381139 ;
      rise_capacitance : 0.0020422722 ;
      fall_capacitance : 0.0020339556 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B") {
      direction : input ;
      capacitance : 0.0020014528 ;
      rise_capacitance : 0.0020197556 ;
      fall_capacitance : 0.00198315 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("C") {
      direction : input ;
      capacitance : 0.0019940389 ;
      rise_capacitance : 0.0020148944 ;
      fall_capacitance : 0.0019731833 ;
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
          values ("0.0229767, 0.0257534, 0.0276665, 0.0300402, 0.0366329, 0.0468235, 0.0627609, 0.0879684, 0.128126, 0.192367, 0.29534, 0.460544, 0.725687, 1.15129", \
            "0.0284266, 0.03112, 0.0330033, 0.0353607, 0.0419917, 0.0523227, 0.0684653, 0.0938774, 0.134211, 0.198588, 0.301656, 0.466925, 0.73211, 1.15774", \
            "0.0421259, 0.0449567, 0.0467365, 0.0489895, 0.0554382, 0.0656883, 0.081893, 0.10749, 0.148058, 0.212649, 0.315889, 0.481284, 0.746556, 1.17224", \
            "0.0525675, 0.0561673, 0.0585175, 0.0613066, 0.0683793, 0.0784698, 0.0945769, 0.120176, 0.160822, 0.225533, 0.32889, 0.494379, 0.75972, 1.18546", \
            "0.0660776, 0.070626, 0.0735882, 0.0770954, 0.0860271, 0.0980518, 0.11427, 0.139754, 0.180396, 0.245189, 0.348663, 0.514265, 0.779696, 1.2055", \
            "0.0834781, 0.0892788, 0.0930519, 0.0975099, 0.108829, 0.123974, 0.143818, 0.169955, 0.21046, 0.275245, 0.378791, 0.544502, 0.810036, 1.23592", \
            "0.105873, 0.113294, 0.118117, 0.123818, 0.138272, 0.157533, 0.18261, 0.214794, 0.256628, 0.321239, 0.424763, 0.590528, 0.856162, 1.28214", \
            "0.134861, 0.144308, 0.150459, 0.15774, 0.176219, 0.200839, 0.232791, 0.273528, 0.325021, 0.391648, 0.494957, 0.660661, 0.926322, 1.35238", \
            "0.172869, 0.184755, 0.19253, 0.201752, 0.225253, 0.256695, 0.297536, 0.349474, 0.414699, 0.496301, 0.60216, 0.7676, 1.03311, 1.45917", \
            "0.223608, 0.23836, 0.248043, 0.259576, 0.289146, 0.329, 0.381085, 0.44747, 0.53063, 0.633969, 0.762459, 0.930657, 1.19583, 1.62163", \
            "0.255393, 0.271741, 0.282501, 0.295335, 0.328331, 0.373014, 0.431672, 0.506657, 0.600659, 0.717295, 0.861692, 1.04191, 1.30676, 1.73238", \
            "0.292624, 0.310696, 0.322618, 0.336848, 0.373549, 0.423492, 0.489374, 0.573947, 0.680214, 0.811979, 0.974619, 1.17611, 1.4437, 1.869") ;
        }
        cell_fall ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0225362, 0.0251715, 0.026998, 0.0292756, 0.0356673, 0.045684, 0.0615184, 0.0867298, 0.127046, 0.191658, 0.295309, 0.46166, 0.728678, 1.15732", \
            "0.0259303, 0.02858, 0.0304325, 0.0327499, 0.0392653, 0.0494422, 0.0654407, 0.0907908, 0.131212, 0.195897, 0.299597, 0.465979, 0.733018, 1.16167", \
            "0.0344744, 0.0375995, 0.0396705, 0.0421579, 0.0486154, 0.0588136, 0.0749449, 0.100465, 0.141047, 0.205861, 0.309654, 0.4761, 0.74318, 1.17186", \
            "0.0397732, 0.0435925, 0.0461192, 0.0491484, 0.0570262, 0.0679317, 0.0839578, 0.109513, 0.150163, 0.215053, 0.318909, 0.485401, 0.752514, 1.18121", \
            "0.0453886, 0.0500973, 0.0532076, 0.0569326, 0.0665922, 0.0799145, 0.0979677, 0.123503, 0.164159, 0.229094, 0.333008, 0.499551, 0.766702, 1.19543", \
            "0.0507924, 0.0566402, 0.0604952, 0.065108, 0.077045, 0.0934435, 0.115517, 0.144873, 0.185694, 0.250588, 0.354514, 0.521091, 0.788277, 1.21703", \
            "0.0550353, 0.0623272, 0.0671343, 0.0728762, 0.087715, 0.108033, 0.135263, 0.171207, 0.218362, 0.283573, 0.387385, 0.55392, 0.821105, 1.24987", \
            "0.0565739, 0.0656732, 0.0716717, 0.0788353, 0.097338, 0.122625, 0.156407, 0.200781, 0.258532, 0.3336, 0.437731, 0.604039, 0.871107, 1.29982", \
            "0.0529944, 0.0643111, 0.0717754, 0.0806945, 0.103744, 0.135265, 0.177319, 0.232395, 0.303703, 0.395586, 0.514358, 0.680718, 0.947395, 1.37589", \
            "0.0405776, 0.0545662, 0.0638024, 0.0748552, 0.103454, 0.142649, 0.195016, 0.263563, 0.352051, 0.465459, 0.610702, 0.797889, 1.06401, 1.49186", \
            "0.0293653, 0.0448839, 0.0551309, 0.0674013, 0.0991915, 0.14282, 0.201197, 0.277677, 0.376357, 0.502617, 0.663811, 0.870349, 1.14382, 1.57109", \
            "0.0135821, 0.0307562, 0.0421193, 0.0557187, 0.0909949, 0.139489, 0.204494, 0.289772, 0.399862, 0.540558, 0.719722, 0.948329, 1.24256, 1.66906") ;
        }
        rise_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0172674, 0.020581, 0.0229262, 0.0258999, 0.0344373, 0.0481431, 0.0701437, 0.1054588, 0.1621495, 0.253156, 0.399252, 0.633788, 1.010301, 1.61473", \
            "0.0172676, 0.0205825, 0.0229288, 0.0259019, 0.0344415, 0.0481465, 0.070146, 0.1054603, 0.1621508, 0.253157, 0.399253, 0.633788, 1.010302, 1.614734", \
            "0.020902, 0.023332, 0.0251693, 0.0276085, 0.0351058, 0.0481473, 0.070153, 0.105461, 0.162155, 0.253156, 0.399254, 0.633788, 1.010298, 1.614733", \
            "0.02694, 0.028956, 0.030386, 0.032352, 0.038668, 0.050157, 0.070478, 0.105469, 0.162164, 0.253158, 0.399256, 0.633792, 1.010298, 1.614725", \
            "0.034371, 0.037176, 0.039044, 0.041298, 0.046849, 0.056392, 0.074258, 0.106371, 0.162169, 0.253179, 0.39926, 0.633792, 1.010304, 1.614736", \
            "0.044616, 0.048018, 0.050253, 0.052933, 0.059905, 0.069608, 0.084384, 0.11259, 0.163822, 0.253167, 0.399285, 0.633808, 1.01031, 1.614737", \
            "0.058296, 0.062579, 0.065376, 0.06869, 0.077175, 0.088825, 0.10474, 0.128389, 0.173472, 0.255729, 0.399268, 0.633802, 1.010323, 1.614746", \
            "0.076124, 0.081669, 0.085272, 0.089503, 0.100236, 0.114614, 0.133743, 0.159359, 0.197457, 0.270135, 0.402742, 0.633835, 1.010336, 1.61474", \
            "0.099069, 0.10629, 0.110975, 0.11648, 0.130381, 0.148733, 0.172535, 0.203522, 0.244365, 0.305993, 0.423704, 0.63811, 1.01042, 1.6148", \
            "0.12867, 0.137929, 0.14399, 0.15115, 0.16924, 0.19311, 0.22369, 0.26244, 0.31192, 0.37675, 0.47672, 0.66795, 1.01536, 1.61489", \
            "0.14673, 0.15714, 0.16395, 0.17205, 0.1926, 0.21987, 0.25471, 0.29857, 0.35377, 0.42473, 0.52168, 0.69901, 1.02955, 1.61492", \
            "0.16757, 0.17916, 0.18678, 0.19586, 0.21913, 0.25016, 0.28998, 0.33981, 0.40192, 0.48042, 0.58281, 0.74561, 1.05689, 1.61995") ;
        }
        fall_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0192064, 0.0224051, 0.0246636, 0.0275174, 0.0356887, 0.0487659, 0.0697215, 0.1033302, 0.1572613, 0.24382, 0.382763, 0.60581, 0.963871, 1.538679", \
            "0.0189325, 0.0221532, 0.0244674, 0.0273773, 0.0356357, 0.0487542, 0.0697226, 0.1033316, 0.1572622, 0.243819, 0.382763, 0.605809, 0.963866, 1.538682", \
            "0.023498, 0.0259175, 0.0277036, 0.0300342, 0.0370701, 0.0491213, 0.0695874, 0.103333, 0.157268, 0.243822, 0.382766, 0.605811, 0.963875, 1.538674", \
            "0.027455, 0.030732, 0.032958, 0.035682, 0.041806, 0.052474, 0.071151, 0.103336, 0.157267, 0.243831, 0.382768, 0.605814, 0.963876, 1.538683", \
            "0.033324, 0.036848, 0.039222, 0.042114, 0.049887, 0.060665, 0.077151, 0.106436, 0.157541, 0.243845, 0.382773, 0.605821, 0.96387, 1.53868", \
            "0.042006, 0.046028, 0.048699, 0.051935, 0.060493, 0.07283, 0.09036, 0.116288, 0.162749, 0.244396, 0.382803, 0.605835, 0.963883, 1.538675", \
            "0.053897, 0.058733, 0.061909, 0.065712, 0.075622, 0.08955, 0.109112, 0.136884, 0.178163, 0.252464, 0.38362, 0.605855, 0.963892, 1.538693", \
            "0.069662, 0.075661, 0.07957, 0.084221, 0.096174, 0.112569, 0.13505, 0.166079, 0.209699, 0.275916, 0.395481, 0.606816, 0.963932, 1.53873", \
            "0.090405, 0.097893, 0.102781, 0.108581, 0.123376, 0.1434, 0.170179, 0.206119, 0.255174, 0.323783, 0.430406, 0.623681, 0.96478, 1.53878", \
            "0.117837, 0.127179, 0.133278, 0.140503, 0.158987, 0.183866, 0.216734, 0.259845, 0.31703, 0.39444, 0.50246, 0.67492, 0.98783, 1.53937", \
            "0.134813, 0.145223, 0.152018, 0.16009, 0.18071, 0.20853, 0.24515, 0.29288, 0.35537, 0.4386, 0.55302, 0.72056, 1.01666, 1.54792", \
            "0.15455, 0.16608, 0.17365, 0.18265, 0.20566, 0.23673, 0.27763, 0.33074, 0.39952, 0.48985, 0.6119, 0.78278, 1.06217, 1.57002") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0323659, 0.0349139, 0.0366936, 0.0389262, 0.0452388, 0.0551938, 0.0709613, 0.0960523, 0.136128, 0.200293, 0.303165, 0.468206, 0.733079, 1.15824", \
            "0.0376942, 0.0402824, 0.0420898, 0.0443594, 0.0507681, 0.0608507, 0.0767576, 0.10198, 0.142165, 0.206411, 0.30934, 0.474421, 0.739319, 1.16449", \
            "0.0512808, 0.0538353, 0.0556293, 0.057886, 0.0642951, 0.0744228, 0.090434, 0.115806, 0.156154, 0.220546, 0.323588, 0.48875, 0.753704, 1.17892", \
            "0.0640865, 0.0668346, 0.0686223, 0.0708391, 0.0771795, 0.0872551, 0.103249, 0.128647, 0.169059, 0.233533, 0.336654, 0.501878, 0.766877, 1.19212", \
            "0.0808958, 0.0843152, 0.0866077, 0.0893943, 0.0967592, 0.107125, 0.123027, 0.14838, 0.188803, 0.253334, 0.356534, 0.521831, 0.786888, 1.21217", \
            "0.102664, 0.106975, 0.109874, 0.113379, 0.122625, 0.135609, 0.153397, 0.178691, 0.21904, 0.283563, 0.386804, 0.55217, 0.817291, 1.24263", \
            "0.130739, 0.136226, 0.139908, 0.144355, 0.156096, 0.172519, 0.19487, 0.224622, 0.265327, 0.329735, 0.432936, 0.598331, 0.863505, 1.2889", \
            "0.16693, 0.173922, 0.178611, 0.184291, 0.199255, 0.220184, 0.248568, 0.286107, 0.334897, 0.400267, 0.503307, 0.668605, 0.933782, 1.35921", \
            "0.213787, 0.222659, 0.228615, 0.235862, 0.254938, 0.281657, 0.317878, 0.365637, 0.427295, 0.506019, 0.610625, 0.775689, 1.04071, 1.46609", \
            "0.275026, 0.286183, 0.293712, 0.302848, 0.327018, 0.361013, 0.40726, 0.468237, 0.54676, 0.646331, 0.771847, 0.938867, 1.20355, 1.62865", \
            "0.312716, 0.325202, 0.333595, 0.343814, 0.370932, 0.409172, 0.461294, 0.530207, 0.618936, 0.731242, 0.872234, 1.05013, 1.3145, 1.73944", \
            "0.356349, 0.370231, 0.379597, 0.39098, 0.421294, 0.46417, 0.522859, 0.600624, 0.700914, 0.82773, 0.986476, 1.18496, 1.45145, 1.87605") ;
        }
        cell_fall ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0297128, 0.0322802, 0.0340653, 0.0362982, 0.0425982, 0.0525335, 0.0683057, 0.0934738, 0.133761, 0.198355, 0.301995, 0.468338, 0.735352, 1.16399", \
            "0.0334507, 0.0360698, 0.0378918, 0.0401706, 0.0465849, 0.0566521, 0.0725506, 0.0978248, 0.138192, 0.20284, 0.306518, 0.472885, 0.739914, 1.16856", \
            "0.0415028, 0.0444541, 0.0464215, 0.048792, 0.0553179, 0.065499, 0.0815475, 0.106979, 0.147485, 0.212241, 0.315994, 0.482413, 0.749476, 1.17815", \
            "0.0472403, 0.0505025, 0.0527147, 0.0554257, 0.0627918, 0.0735816, 0.089734, 0.115268, 0.155878, 0.220723, 0.324545, 0.491012, 0.758107, 1.1868", \
            "0.0541764, 0.0580746, 0.0606816, 0.0638365, 0.0722179, 0.0843492, 0.102017, 0.127841, 0.168597, 0.233573, 0.337499, 0.504041, 0.77119, 1.19991", \
            "0.0615284, 0.0663887, 0.069622, 0.0735125, 0.0837008, 0.0979928, 0.117972, 0.146402, 0.187845, 0.253031, 0.357124, 0.523791, 0.791029, 1.21981", \
            "0.0683188, 0.0744771, 0.0785614, 0.0834642, 0.0962288, 0.113902, 0.137924, 0.170557, 0.21614, 0.282429, 0.386824, 0.553712, 0.821104, 1.24999", \
            "0.0729516, 0.0808204, 0.0860295, 0.0922704, 0.108458, 0.130718, 0.160624, 0.200249, 0.252988, 0.325747, 0.431662, 0.598976, 0.866654, 1.29575", \
            "0.0727981, 0.0828958, 0.0895688, 0.0975509, 0.118207, 0.146477, 0.184211, 0.233665, 0.297942, 0.382332, 0.498066, 0.667287, 0.935565, 1.36505", \
            "0.0638197, 0.0767681, 0.0853088, 0.0955213, 0.121907, 0.157918, 0.205796, 0.26816, 0.348392, 0.451294, 0.585391, 0.769035, 1.03955, 1.46987", \
            "0.0543107, 0.0689275, 0.0785667, 0.090098, 0.119865, 0.160479, 0.214431, 0.284585, 0.374569, 0.489312, 0.6366, 0.832571, 1.10981, 1.54088", \
            "0.0402918, 0.0567462, 0.0675939, 0.0805612, 0.114078, 0.159813, 0.220563, 0.2995, 0.400541, 0.528876, 0.692133, 0.904203, 1.19522, 1.62807") ;
        }
        rise_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0240282, 0.0273635, 0.0297223, 0.0327083, 0.0412794, 0.055022, 0.0770647, 0.1124218, 0.1691448, 0.260157, 0.406209, 0.640612, 1.016848, 1.620771", \
            "0.0240319, 0.0273648, 0.0297268, 0.032712, 0.0412836, 0.0550254, 0.0770666, 0.1124235, 0.169146, 0.260157, 0.406209, 0.640612, 1.016843, 1.62077", \
            "0.0250846, 0.0281003, 0.0302683, 0.033059, 0.0412876, 0.05503, 0.077071, 0.112432, 0.169147, 0.26016, 0.40621, 0.640613, 1.016849, 1.620769", \
            "0.029049, 0.031647, 0.033548, 0.036006, 0.043373, 0.05588, 0.077085, 0.11243, 0.169161, 0.260162, 0.406211, 0.640615, 1.01685, 1.620769", \
            "0.036835, 0.039545, 0.041253, 0.043305, 0.049564, 0.060519, 0.079687, 0.112848, 0.169151, 0.260178, 0.406222, 0.640617, 1.016852, 1.620769", \
            "0.047145, 0.050402, 0.052566, 0.055163, 0.062047, 0.071648, 0.088167, 0.117886, 0.170259, 0.260192, 0.40624, 0.640622, 1.016855, 1.620779", \
            "0.061214, 0.065212, 0.067871, 0.071041, 0.079322, 0.090853, 0.106638, 0.132004, 0.178723, 0.262154, 0.406251, 0.64065, 1.016867, 1.620785", \
            "0.07989, 0.084985, 0.088337, 0.09232, 0.10263, 0.116706, 0.135717, 0.161338, 0.201093, 0.27544, 0.409185, 0.640687, 1.016903, 1.62082", \
            "0.104205, 0.110779, 0.115121, 0.120262, 0.133424, 0.151186, 0.174666, 0.205479, 0.246412, 0.309729, 0.429038, 0.64454, 1.01697, 1.6208", \
            "0.13535, 0.14393, 0.14957, 0.15628, 0.1734, 0.19635, 0.22622, 0.26456, 0.31393, 0.37876, 0.48057, 0.67337, 1.02148, 1.62093", \
            "0.15399, 0.16379, 0.17021, 0.17785, 0.19745, 0.22362, 0.2576, 0.30088, 0.35583, 0.42684, 0.52463, 0.70379, 1.03538, 1.62094", \
            "0.17511, 0.18623, 0.19353, 0.20225, 0.2246, 0.25451, 0.29333, 0.34236, 0.40405, 0.4824, 0.58489, 0.74959, 1.06232, 1.62574") ;
        }
        fall_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0193154, 0.0224793, 0.0247204, 0.0275587, 0.0357056, 0.0487705, 0.0697218, 0.1033301, 0.1572607, 0.243819, 0.382764, 0.605809, 0.963867, 1.538678", \
            "0.0193656, 0.0225123, 0.0247474, 0.0275788, 0.0357163, 0.0487756, 0.0697235, 0.1033329, 0.1572613, 0.243821, 0.382764, 0.605809, 0.96387, 1.538671", \
            "0.0217497, 0.0245217, 0.0265289, 0.0291106, 0.0366791, 0.0491064, 0.069763, 0.103339, 0.157269, 0.243821, 0.382765, 0.605811, 0.963869, 1.538679", \
            "0.025355, 0.028275, 0.030201, 0.032492, 0.039393, 0.051156, 0.070844, 0.103453, 0.157276, 0.243825, 0.382771, 0.605814, 0.963872, 1.53868", \
            "0.030328, 0.03333, 0.035406, 0.038003, 0.04527, 0.056186, 0.074396, 0.105535, 0.157658, 0.243847, 0.382777, 0.605818, 0.963872, 1.538686", \
            "0.037974, 0.041259, 0.043501, 0.046268, 0.053866, 0.06541, 0.083126, 0.111542, 0.160996, 0.244515, 0.3828, 0.605825, 0.963881, 1.538684", \
            "0.048934, 0.052682, 0.055224, 0.058334, 0.066731, 0.079112, 0.097518, 0.125656, 0.170681, 0.249605, 0.383714, 0.605853, 0.963893, 1.538699", \
            "0.064174, 0.068598, 0.071574, 0.075196, 0.084859, 0.098809, 0.118852, 0.148184, 0.192675, 0.264599, 0.391218, 0.606984, 0.963958, 1.538707", \
            "0.085163, 0.090468, 0.094032, 0.098359, 0.109808, 0.126061, 0.148932, 0.181161, 0.227785, 0.298326, 0.413794, 0.617602, 0.96514, 1.53877", \
            "0.114007, 0.120372, 0.12466, 0.129865, 0.143643, 0.1631, 0.190029, 0.227051, 0.27857, 0.35255, 0.46478, 0.65092, 0.97976, 1.53982", \
            "0.13225, 0.1392, 0.14389, 0.14959, 0.16475, 0.18615, 0.21565, 0.25583, 0.31091, 0.38832, 0.50246, 0.68213, 0.99814, 1.54568", \
            "0.15357, 0.16112, 0.16624, 0.17251, 0.18918, 0.21281, 0.24529, 0.28926, 0.3487, 0.43059, 0.54831, 0.727, 1.02802, 1.5596") ;
        }
      }
      timing () {
        related_pin : "C" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0379677, 0.0406084, 0.0424478, 0.0447513, 0.0512417, 0.0614216, 0.0774485, 0.102813, 0.143158, 0.207571, 0.310666, 0.475907, 0.740959, 1.16629", \
            "0.0436092, 0.04628, 0.0481366, 0.0504623, 0.0570029, 0.0672403, 0.0833269, 0.108746, 0.149133, 0.21358, 0.316698, 0.481954, 0.747017, 1.17235", \
            "0.0574154, 0.0600929, 0.0619598, 0.064294, 0.0708692, 0.0811603, 0.0973152, 0.122816, 0.163285, 0.2278, 0.33097, 0.496265, 0.761353, 1.1867", \
            "0.0705736, 0.0731761, 0.0750094, 0.0773222, 0.0838723, 0.0941551, 0.110323, 0.135843, 0.176348, 0.240904, 0.344112, 0.509435, 0.774544, 1.19991", \
            "0.0897586, 0.0927872, 0.0948394, 0.0973424, 0.103995, 0.114138, 0.130262, 0.155776, 0.196289, 0.26087, 0.364114, 0.52947, 0.794604, 1.21999", \
            "0.114573, 0.118339, 0.12089, 0.124006, 0.132314, 0.144218, 0.160839, 0.186256, 0.226731, 0.291298, 0.394553, 0.559934, 0.825093, 1.2505", \
            "0.146686, 0.151411, 0.154629, 0.158532, 0.168977, 0.183899, 0.204642, 0.232813, 0.273197, 0.337689, 0.440896, 0.606258, 0.871436, 1.29686", \
            "0.188132, 0.194122, 0.198166, 0.20312, 0.216343, 0.235235, 0.261436, 0.29681, 0.343622, 0.408407, 0.511484, 0.676754, 0.94188, 1.36729", \
            "0.241689, 0.249245, 0.254394, 0.260669, 0.277477, 0.301493, 0.334806, 0.379667, 0.438667, 0.515113, 0.619006, 0.78407, 1.04902, 1.47433", \
            "0.311274, 0.320819, 0.327316, 0.335229, 0.356512, 0.387046, 0.429462, 0.486648, 0.561622, 0.658134, 0.781144, 0.947441, 1.21208, 1.63712", \
            "0.353797, 0.364453, 0.371717, 0.38062, 0.404506, 0.43885, 0.486703, 0.551242, 0.635929, 0.744716, 0.882807, 1.05879, 1.32317, 1.74802", \
            "0.402703, 0.414612, 0.422701, 0.432639, 0.459412, 0.497987, 0.551836, 0.624671, 0.720336, 0.843121, 0.998541, 1.19434, 1.46023, 1.88475") ;
        }
        cell_fall ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0329166, 0.0354843, 0.0372691, 0.0395022, 0.0458024, 0.0557378, 0.0715101, 0.0966784, 0.136966, 0.20156, 0.3052, 0.471543, 0.738557, 1.16719", \
            "0.0365864, 0.039207, 0.0410303, 0.0433099, 0.0497289, 0.059799, 0.0757009, 0.100977, 0.141345, 0.205995, 0.309673, 0.47604, 0.74307, 1.17172", \
            "0.0441308, 0.0468459, 0.0487051, 0.0510128, 0.0574894, 0.0676621, 0.0837095, 0.109145, 0.149651, 0.214408, 0.318163, 0.484582, 0.751646, 1.18032", \
            "0.04945, 0.052382, 0.0543999, 0.0569013, 0.0638237, 0.0742791, 0.0903813, 0.115891, 0.156486, 0.221322, 0.325137, 0.4916, 0.758693, 1.18738", \
            "0.0560771, 0.0593291, 0.0615476, 0.0642798, 0.0717664, 0.0830536, 0.100074, 0.125792, 0.16648, 0.231414, 0.335312, 0.501837, 0.768975, 1.19769", \
            "0.0636741, 0.067531, 0.0701279, 0.0732899, 0.0817821, 0.0942642, 0.112702, 0.140154, 0.181428, 0.246493, 0.350508, 0.517126, 0.784331, 1.2131", \
            "0.0712274, 0.0760536, 0.0792808, 0.0831809, 0.0934724, 0.108095, 0.128876, 0.158901, 0.203079, 0.269219, 0.373416, 0.540186, 0.807498, 1.23634", \
            "0.0770859, 0.0832749, 0.0873984, 0.0923665, 0.105375, 0.123523, 0.148419, 0.182712, 0.231306, 0.302164, 0.408022, 0.57504, 0.842545, 1.27152", \
            "0.0785239, 0.0865652, 0.0919152, 0.0983416, 0.115091, 0.138248, 0.16949, 0.211076, 0.266984, 0.345114, 0.45841, 0.627705, 0.895566, 1.32479", \
            "0.0710215, 0.081575, 0.0885768, 0.0969719, 0.118759, 0.148682, 0.188682, 0.241091, 0.309226, 0.399329, 0.524246, 0.704973, 0.975709, 1.40543", \
            "0.0618371, 0.0739553, 0.0819838, 0.091593, 0.116494, 0.150598, 0.196024, 0.255253, 0.331575, 0.430465, 0.563618, 0.752478, 1.02996, 1.46009", \
            "0.0475688, 0.0614823, 0.0706805, 0.0816827, 0.110151, 0.149046, 0.200695, 0.267783, 0.353689, 0.463546, 0.607435, 0.806381, 1.09423, 1.52732") ;
        }
        rise_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.0306578, 0.0340267, 0.0364023, 0.0394038, 0.0479934, 0.0617379, 0.0837705, 0.1191239, 0.1758673, 0.266933, 0.413074, 0.647598, 1.023986, 1.628094", \
            "0.0306534, 0.0340254, 0.0364009, 0.0394042, 0.0479977, 0.0617394, 0.0837732, 0.119125, 0.1758677, 0.266934, 0.413074, 0.647599, 1.023982, 1.628084", \
            "0.0306579, 0.0339387, 0.036262, 0.0392275, 0.047931, 0.061735, 0.083783, 0.119134, 0.17587, 0.266936, 0.413075, 0.647598, 1.023988, 1.628094", \
            "0.033088, 0.036066, 0.038192, 0.040908, 0.048842, 0.061942, 0.083758, 0.11914, 0.175878, 0.266943, 0.413079, 0.647598, 1.02398, 1.628091", \
            "0.039724, 0.042245, 0.044074, 0.046442, 0.053466, 0.065295, 0.08532, 0.11925, 0.175893, 0.26695, 0.413087, 0.647603, 1.023982, 1.628095", \
            "0.050256, 0.053345, 0.055433, 0.057953, 0.064523, 0.074656, 0.09235, 0.123214, 0.176554, 0.266963, 0.413094, 0.647606, 1.023989, 1.628101", \
            "0.064496, 0.068277, 0.070803, 0.073851, 0.081863, 0.093185, 0.108967, 0.135804, 0.183915, 0.268457, 0.41313, 0.647643, 1.023998, 1.628101", \
            "0.083695, 0.088428, 0.091577, 0.095376, 0.105258, 0.11897, 0.137761, 0.163239, 0.204674, 0.280596, 0.415577, 0.647681, 1.024035, 1.6281", \
            "0.109004, 0.115068, 0.119089, 0.123926, 0.136438, 0.153622, 0.176674, 0.207304, 0.248161, 0.313271, 0.434305, 0.6511, 1.02412, 1.62818", \
            "0.14173, 0.14962, 0.15484, 0.16109, 0.17726, 0.1993, 0.22847, 0.2664, 0.31566, 0.38054, 0.4842, 0.67875, 1.02821, 1.62823", \
            "0.16136, 0.17034, 0.17632, 0.18343, 0.2019, 0.22703, 0.26008, 0.30278, 0.35754, 0.42855, 0.52737, 0.70851, 1.04164, 1.62823", \
            "0.18348, 0.19374, 0.20054, 0.20869, 0.22976, 0.2584, 0.29616, 0.34446, 0.40573, 0.48415, 0.58664, 0.75348, 1.06797, 1.63267") ;
        }
        fall_transition ("delay_12x14") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00080267677, 0.0010170119, 0.00128858, 0.0020686275, 0.00332088, 0.005331193, 0.00855846, 0.013739348, 0.0220565, 0.035408533, 0.0568433, 0.091253506, 0.146494") ;
          values ("0.019317, 0.0224801, 0.0247202, 0.0275586, 0.0357051, 0.0487701, 0.0697224, 0.1033306, 0.1572611, 0.24382, 0.382764, 0.605809, 0.963873, 1.538674", \
            "0.019339, 0.0224948, 0.0247336, 0.0275671, 0.0357129, 0.0487745, 0.0697235, 0.1033329, 0.157262, 0.24382, 0.382764, 0.60581, 0.963864, 1.538675", \
            "0.0204863, 0.0234404, 0.0255557, 0.0282571, 0.0361003, 0.048886, 0.069744, 0.10334, 0.157269, 0.243821, 0.382765, 0.605811, 0.963869, 1.538679", \
            "0.022781, 0.025733, 0.027744, 0.030274, 0.037741, 0.050093, 0.070334, 0.103407, 0.157269, 0.243829, 0.38277, 0.605814, 0.963866, 1.538676", \
            "0.026174, 0.029136, 0.031229, 0.033878, 0.041431, 0.05327, 0.072655, 0.104818, 0.157578, 0.243837, 0.38278, 0.605817, 0.963877, 1.538677", \
            "0.031941, 0.034949, 0.037062, 0.03972, 0.047291, 0.0593, 0.078356, 0.108893, 0.160067, 0.244516, 0.382789, 0.605821, 0.963878, 1.538682", \
            "0.041015, 0.044228, 0.046453, 0.049229, 0.056992, 0.069079, 0.088082, 0.118277, 0.166822, 0.24854, 0.383895, 0.60587, 0.963889, 1.538683", \
            "0.054344, 0.057982, 0.060481, 0.063556, 0.071971, 0.084641, 0.10394, 0.13402, 0.181836, 0.259208, 0.390079, 0.607426, 0.963934, 1.538716", \
            "0.073413, 0.077681, 0.080587, 0.084148, 0.093745, 0.107785, 0.128344, 0.15911, 0.206774, 0.282707, 0.406478, 0.61663, 0.9659, 1.53879", \
            "0.100679, 0.105717, 0.109151, 0.113345, 0.124591, 0.140789, 0.163848, 0.196932, 0.2459, 0.3216, 0.44253, 0.64115, 0.97924, 1.54122", \
            "0.11853, 0.12396, 0.12767, 0.13223, 0.14442, 0.16198, 0.18677, 0.22176, 0.27234, 0.34863, 0.46912, 0.66367, 0.99345, 1.54757", \
            "0.14001, 0.14583, 0.14981, 0.15473, 0.16795, 0.18704, 0.21383, 0.25119, 0.30416, 0.38199, 0.50253, 0.69575, 1.0155, 1.55984") ;
        }
      }
    }
  }

  cell ("sky130_fd_sc_hd__inv_8") {
    area : 11.2608 ;
    cell_leakage_power : 0.01337749 ;
    leakage_power () {
      when : "!A" ;
      value : 0.00121638 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.0255386 ;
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
      capacitance : 0.016353083 ;
      rise_capacitance : 0.016302556 ;
      fall_capacitance : 0.016403611 ;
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
          values ("0.0137722, 0.0153239, 0.0171887, 0.0205905, 0.0232135, 0.0267311, 0.031448, 0.0377865, 0.0463342, 0.0579136, 0.0736689, 0.0951821, 0.165018, 0.296594, 0.544986, 1.0142", \
            "0.0200167, 0.0214027, 0.0231087, 0.0262992, 0.0288092, 0.032225, 0.0368687, 0.0431767, 0.051748, 0.0633972, 0.0792532, 0.100881, 0.170931, 0.302662, 0.55115, 1.02042", \
            "0.030581, 0.0330277, 0.0356757, 0.0399472, 0.0428944, 0.0463521, 0.050839, 0.0570039, 0.0654549, 0.0770277, 0.0928625, 0.114528, 0.184768, 0.316724, 0.565385, 1.03476", \
            "0.0381069, 0.0412283, 0.0445943, 0.049999, 0.0537074, 0.0582337, 0.0637073, 0.0701632, 0.078516, 0.0899985, 0.105761, 0.127376, 0.197619, 0.32967, 0.578443, 1.04791", \
            "0.0477489, 0.0517552, 0.0560687, 0.0629759, 0.0676984, 0.0734414, 0.0803497, 0.0885981, 0.0983958, 0.110036, 0.125691, 0.147217, 0.217347, 0.349432, 0.59831, 1.06787", \
            "0.060136, 0.0652691, 0.0708049, 0.0796672, 0.0857182, 0.0930625, 0.101871, 0.11234, 0.124701, 0.139243, 0.156313, 0.177707, 0.247636, 0.379632, 0.628561, 1.09823", \
            "0.0762906, 0.0827916, 0.0898376, 0.101166, 0.108917, 0.118328, 0.129611, 0.142991, 0.158734, 0.177158, 0.198665, 0.223774, 0.294002, 0.425784, 0.674645, 1.14438", \
            "0.097909, 0.105985, 0.114807, 0.129108, 0.138959, 0.150958, 0.165383, 0.182509, 0.202644, 0.226154, 0.253482, 0.285181, 0.364866, 0.496273, 0.744893, 1.21458", \
            "0.111545, 0.120481, 0.130282, 0.146245, 0.157289, 0.170786, 0.187047, 0.206393, 0.229169, 0.255754, 0.286623, 0.322363, 0.411709, 0.544407, 0.792825, 1.26241", \
            "0.12762, 0.137467, 0.148307, 0.166049, 0.178375, 0.193495, 0.211777, 0.233588, 0.259312, 0.289377, 0.324278, 0.364631, 0.465094, 0.603837, 0.852026, 1.32143", \
            "0.169338, 0.181162, 0.194273, 0.215923, 0.231095, 0.249843, 0.272686, 0.300156, 0.332773, 0.371083, 0.415658, 0.467215, 0.594965, 0.764702, 1.01527, 1.4841", \
            "0.196431, 0.20933, 0.223674, 0.247461, 0.264198, 0.284949, 0.310336, 0.340997, 0.377559, 0.420656, 0.47095, 0.529216, 0.673521, 0.864394, 1.12657, 1.59504", \
            "0.228939, 0.242959, 0.258611, 0.284665, 0.303066, 0.325951, 0.354056, 0.388146, 0.428976, 0.477321, 0.533955, 0.59971, 0.762792, 0.977869, 1.26394, 1.73188") ;
        }
        cell_fall ("delay_13x16") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.52812786, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00178511, 0.0033729685, 0.00637323, 0.0087605864, 0.012042226, 0.016553139, 0.0227538, 0.03127718, 0.042993345, 0.059098286, 0.081236, 0.15349553, 0.29003, 0.54801219, 1.03547") ;
          values ("0.00864057, 0.00931523, 0.0101215, 0.011576, 0.012685, 0.014162, 0.0161343, 0.0187825, 0.0223619, 0.0272281, 0.0338721, 0.0429691, 0.0725759, 0.128441, 0.233955, 0.433303", \
            "0.0113768, 0.0125247, 0.0137794, 0.0158125, 0.017212, 0.0189195, 0.0209313, 0.0236068, 0.0272228, 0.0321277, 0.0388066, 0.0479341, 0.0775852, 0.133476, 0.239005, 0.438361", \
            "0.0143254, 0.0161369, 0.018116, 0.0213297, 0.0235498, 0.0262657, 0.0295467, 0.0334697, 0.0381289, 0.0436408, 0.0503535, 0.0594973, 0.0891862, 0.145108, 0.250659, 0.450026", \
            "0.0154996, 0.0177955, 0.020297, 0.0243517, 0.0271495, 0.0305732, 0.0347097, 0.0396586, 0.0455308, 0.052459, 0.0606127, 0.0702073, 0.0998714, 0.155787, 0.261341, 0.460712", \
            "0.015955, 0.0188789, 0.0220581, 0.0271986, 0.0307391, 0.0350653, 0.0402897, 0.0465372, 0.0539429, 0.0626719, 0.0729197, 0.0849261, 0.116198, 0.17206, 0.277587, 0.476949", \
            "0.0149482, 0.0186847, 0.0227413, 0.0292865, 0.0337872, 0.0392778, 0.0458976, 0.0538004, 0.063159, 0.0741752, 0.087083, 0.102168, 0.140352, 0.196889, 0.302318, 0.501637", \
            "0.011279, 0.0160606, 0.0212455, 0.0296006, 0.0353384, 0.04233, 0.0507478, 0.0607817, 0.072641, 0.0865754, 0.102875, 0.121883, 0.169778, 0.234831, 0.340023, 0.539194", \
            "0.00307771, 0.00918201, 0.0158014, 0.0264635, 0.0337831, 0.0427004, 0.0534284, 0.0661973, 0.0812748, 0.0989524, 0.119594, 0.143605, 0.20389, 0.285227, 0.397572, 0.596401", \
            "-0.00356267, 0.00331983, 0.0107833, 0.0228152, 0.0310786, 0.0411422, 0.0532544, 0.0676709, 0.0846785, 0.104613, 0.127862, 0.154888, 0.222602, 0.313692, 0.43688, 0.635422", \
            "-0.0125004, -0.00476094, 0.0036408, 0.0171996, 0.026516, 0.0378691, 0.0515361, 0.067809, 0.0870049, 0.10949, 0.135697, 0.16613, 0.242251, 0.344369, 0.481973, 0.68363", \
            "-0.0397388, -0.0300385, -0.0194734, -0.00236662, 0.00942504, 0.0238206, 0.0411793, 0.0618712, 0.0863046, 0.11493, 0.148272, 0.186946, 0.28336, 0.412042, 0.584356, 0.816824", \
            "-0.0596474, -0.048845, -0.0370478, -0.0179019, -0.00467495, 0.0114921, 0.0310174, 0.0543152, 0.0818523, 0.114139, 0.151758, 0.195372, 0.304002, 0.448655, 0.641767, 0.901385", \
            "-0.0851387, -0.0731562, -0.0600285, -0.0386564, -0.0238596, -0.00573493, 0.0161828, 0.0423881, 0.073394, 0.109778, 0.1522, 0.201404, 0.323855, 0.486582, 0.703216, 0.993515") ;
        }
        rise_transition ("delay_13x16") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.52812786, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00178511, 0.0033729685, 0.00637323, 0.0087605864, 0.012042226, 0.016553139, 0.0227538, 0.03127718, 0.042993345, 0.059098286, 0.081236, 0.15349553, 0.29003, 0.54801219, 1.03547") ;
          values ("0.0068954, 0.0086546, 0.0108304, 0.0149409, 0.0182093, 0.0226986, 0.0288713, 0.0373524, 0.0490083, 0.0650278, 0.0870469, 0.1173112, 0.2160939, 0.40274, 0.755406, 1.421763", \
            "0.0078662, 0.0092201, 0.011046, 0.0149406, 0.0182078, 0.0227015, 0.0288708, 0.0373568, 0.0490116, 0.0650292, 0.0870479, 0.1173126, 0.216094, 0.40274, 0.755408, 1.421768", \
            "0.013507, 0.0152215, 0.0171241, 0.0195135, 0.0217876, 0.0252412, 0.0303994, 0.0379921, 0.0490269, 0.065032, 0.087051, 0.117316, 0.216096, 0.402741, 0.755404, 1.421772", \
            "0.017326, 0.019343, 0.021563, 0.025216, 0.027804, 0.030507, 0.034779, 0.041353, 0.051236, 0.065815, 0.087059, 0.117326, 0.216106, 0.402742, 0.755411, 1.421765", \
            "0.022671, 0.025172, 0.027857, 0.032218, 0.035251, 0.039019, 0.043701, 0.049092, 0.057455, 0.07031, 0.08957, 0.117881, 0.216102, 0.402753, 0.755406, 1.421768", \
            "0.029776, 0.032976, 0.036387, 0.041805, 0.045504, 0.050042, 0.055577, 0.062334, 0.070496, 0.081145, 0.097827, 0.123256, 0.216182, 0.402766, 0.755425, 1.421775", \
            "0.038948, 0.043115, 0.047537, 0.054503, 0.059201, 0.06488, 0.07169, 0.079855, 0.089666, 0.101556, 0.116022, 0.137701, 0.221578, 0.402786, 0.755414, 1.421782", \
            "0.050732, 0.056083, 0.061822, 0.070898, 0.077005, 0.08433, 0.093014, 0.103258, 0.115344, 0.12965, 0.146773, 0.167447, 0.239694, 0.406297, 0.755429, 1.421806", \
            "0.057895, 0.063894, 0.07038, 0.08071, 0.08769, 0.096061, 0.105954, 0.11756, 0.131156, 0.147097, 0.165919, 0.188511, 0.256356, 0.413819, 0.755509, 1.42181", \
            "0.066157, 0.072816, 0.080092, 0.091784, 0.099738, 0.109304, 0.120619, 0.133849, 0.14923, 0.167135, 0.188071, 0.212811, 0.280086, 0.427173, 0.7563, 1.42186", \
            "0.087063, 0.095068, 0.103974, 0.118629, 0.128768, 0.14111, 0.15584, 0.17312, 0.19315, 0.21621, 0.24271, 0.27338, 0.35195, 0.47981, 0.77659, 1.42196", \
            "0.10043, 0.10909, 0.11883, 0.13502, 0.14633, 0.16022, 0.17693, 0.19664, 0.21954, 0.24586, 0.27594, 0.31053, 0.39748, 0.52444, 0.80176, 1.4235", \
            "0.11642, 0.12569, 0.13623, 0.15397, 0.16652, 0.18199, 0.20081, 0.22318, 0.24929, 0.27938, 0.31377, 0.35294, 0.45008, 0.58526, 0.84151, 1.43474") ;
        }
        fall_transition ("delay_13x16") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.52812786, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.00178511, 0.0033729685, 0.00637323, 0.0087605864, 0.012042226, 0.016553139, 0.0227538, 0.03127718, 0.042993345, 0.059098286, 0.081236, 0.15349553, 0.29003, 0.54801219, 1.03547") ;
          values ("0.0029257, 0.0034826, 0.0042279, 0.0058158, 0.0070994, 0.0088634, 0.01129, 0.0146255, 0.0192078, 0.0255089, 0.0341689, 0.0460728, 0.0849293, 0.1583476, 0.297073, 0.559193", \
            "0.0049952, 0.0057413, 0.0065636, 0.0078829, 0.0087458, 0.0100769, 0.0120769, 0.0150244, 0.0193065, 0.025509, 0.0341725, 0.0460745, 0.0849317, 0.1583487, 0.297073, 0.559194", \
            "0.0086895, 0.009821, 0.0110447, 0.0130305, 0.0144183, 0.0161385, 0.0182602, 0.0208698, 0.0240354, 0.0288315, 0.0360995, 0.0468522, 0.084943, 0.158354, 0.297077, 0.559196", \
            "0.0116527, 0.0130815, 0.0146124, 0.017071, 0.0187688, 0.0208575, 0.0234128, 0.02653, 0.030322, 0.034901, 0.040993, 0.050427, 0.085517, 0.158354, 0.297083, 0.559198", \
            "0.015684, 0.017507, 0.019448, 0.022534, 0.024643, 0.027217, 0.030347, 0.034127, 0.038688, 0.044183, 0.050819, 0.058954, 0.089871, 0.158509, 0.297082, 0.559205", \
            "0.021175, 0.023515, 0.025988, 0.029896, 0.032546, 0.035762, 0.039636, 0.044286, 0.049848, 0.056501, 0.064466, 0.074016, 0.101299, 0.163001, 0.297117, 0.559216", \
            "0.0287, 0.031696, 0.03486, 0.039828, 0.04318, 0.047228, 0.052078, 0.05786, 0.064723, 0.072877, 0.082562, 0.094085, 0.124293, 0.177486, 0.300204, 0.559248", \
            "0.039089, 0.042901, 0.046931, 0.053258, 0.057519, 0.062653, 0.06877, 0.076012, 0.084577, 0.094663, 0.106579, 0.120645, 0.157121, 0.209358, 0.317109, 0.56008", \
            "0.045712, 0.049995, 0.054535, 0.061676, 0.066486, 0.072265, 0.079154, 0.087296, 0.096881, 0.108146, 0.121408, 0.13702, 0.177257, 0.234131, 0.333985, 0.565376", \
            "0.053539, 0.058335, 0.063442, 0.07149, 0.076915, 0.083438, 0.091201, 0.100361, 0.11112, 0.123733, 0.138518, 0.155872, 0.200408, 0.262874, 0.358846, 0.576981", \
            "0.073788, 0.079733, 0.086134, 0.096313, 0.103218, 0.111522, 0.12142, 0.13306, 0.14669, 0.162589, 0.181122, 0.202717, 0.257601, 0.33363, 0.44064, 0.62886", \
            "0.086871, 0.093443, 0.10057, 0.111979, 0.119748, 0.129118, 0.140294, 0.153434, 0.16882, 0.18672, 0.20751, 0.2317, 0.29283, 0.37701, 0.49466, 0.67546", \
            "0.10252, 0.10973, 0.11763, 0.13036, 0.13907, 0.14964, 0.16224, 0.17711, 0.19449, 0.21468, 0.23808, 0.26521, 0.33348, 0.42683, 0.55652, 0.74146") ;
        }
      }
    }
  }
}
