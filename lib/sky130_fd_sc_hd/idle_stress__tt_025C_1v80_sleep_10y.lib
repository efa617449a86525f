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
          values ("0.0289521, 0.0315185, 0.0333027, 0.0355346, 0.0418328, 0.0517666, 0.0675374, 0.0927045, 0.132991, 0.197584, 0.301223, 0.467565, 0.734577, 1.16321", \
            "0.0326252, 0.0352431, 0.037064, 0.0393413, 0.0457525, 0.0558158, 0.0717113, 0.0969825, 0.137347, 0.201994, 0.30567, 0.472035, 0.739062, 1.16771", \
            "0.0405132, 0.043495, 0.0455131, 0.0479168, 0.0544646, 0.0646466, 0.0806944, 0.106124, 0.146627, 0.211381, 0.315133, 0.48155, 0.748611, 1.17728", \
            "0.0461272, 0.0494415, 0.0516823, 0.0544231, 0.0618489, 0.072727, 0.0888902, 0.114425, 0.155034, 0.219876, 0.323697, 0.490162, 0.757255, 1.18594", \
            "0.0528414, 0.0568227, 0.0594778, 0.062684, 0.071169, 0.0833934, 0.101137, 0.127008, 0.167765, 0.23274, 0.336666, 0.503206, 0.770353, 1.19907", \
            "0.0598907, 0.0648622, 0.0681605, 0.0721229, 0.0824644, 0.0969072, 0.117013, 0.145535, 0.187027, 0.252213, 0.356306, 0.52297, 0.790207, 1.21899", \
            "0.0663145, 0.0726128, 0.0767801, 0.0817732, 0.0947343, 0.112611, 0.136821, 0.169607, 0.215291, 0.281626, 0.38602, 0.552908, 0.820296, 1.24918", \
            "0.0705391, 0.0785743, 0.0838833, 0.0902332, 0.106658, 0.129168, 0.159317, 0.199155, 0.252053, 0.32492, 0.430875, 0.598185, 0.865858, 1.29495", \
            "0.070023, 0.0803025, 0.0870831, 0.0951856, 0.116105, 0.144657, 0.182668, 0.232378, 0.296872, 0.381432, 0.49726, 0.666509, 0.934782, 1.36426", \
            "0.0609484, 0.0740494, 0.0826844, 0.0930045, 0.119619, 0.155894, 0.204043, 0.26668, 0.347159, 0.450272, 0.584516, 0.76825, 1.03878, 1.46909", \
            "0.0516032, 0.0663201, 0.0760317, 0.0876404, 0.117597, 0.158429, 0.212624, 0.283036, 0.373247, 0.488203, 0.635667, 0.83176, 1.10905, 1.54011", \
            "0.0379179, 0.0544213, 0.0653004, 0.078326, 0.111939, 0.157821, 0.218752, 0.2979, 0.399156, 0.527714, 0.691161, 0.903358, 1.19445, 1.6273") ;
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
          values ("0.0193149, 0.0224801, 0.0247207, 0.0275587, 0.0357059, 0.0487707, 0.0697221, 0.1033304, 0.1572609, 0.243819, 0.382764, 0.60581, 0.963873, 1.538677", \
            "0.019386, 0.0225286, 0.0247559, 0.0275864, 0.0357175, 0.0487766, 0.0697231, 0.1033322, 0.1572616, 0.24382, 0.382764, 0.60581, 0.963872, 1.538677", \
            "0.0220768, 0.0247958, 0.0267739, 0.0293303, 0.036841, 0.0492186, 0.069776, 0.103344, 0.157264, 0.243824, 0.382766, 0.60581, 0.963875, 1.538678", \
            "0.025836, 0.028715, 0.030673, 0.032935, 0.039718, 0.051376, 0.070975, 0.10348, 0.157279, 0.243827, 0.38277, 0.60581, 0.963874, 1.538676", \
            "0.031061, 0.034014, 0.036056, 0.038612, 0.045791, 0.056626, 0.074663, 0.105691, 0.157705, 0.243846, 0.38278, 0.605815, 0.963879, 1.538676", \
            "0.039025, 0.042233, 0.04444, 0.047158, 0.054639, 0.066056, 0.083655, 0.111861, 0.161137, 0.24456, 0.382803, 0.605824, 0.963883, 1.538689", \
            "0.050364, 0.05402, 0.056505, 0.059552, 0.067805, 0.08002, 0.098233, 0.126207, 0.171023, 0.249776, 0.383752, 0.605868, 0.96388, 1.538689", \
            "0.066078, 0.070373, 0.073283, 0.076822, 0.086298, 0.100027, 0.119851, 0.148966, 0.193207, 0.264933, 0.391353, 0.607016, 0.963953, 1.538706", \
            "0.087573, 0.092726, 0.096197, 0.100412, 0.111624, 0.127638, 0.150224, 0.182214, 0.228572, 0.298914, 0.414156, 0.617736, 0.96518, 1.53877", \
            "0.116821, 0.122999, 0.127185, 0.132271, 0.1458, 0.16498, 0.191629, 0.228328, 0.2796, 0.35341, 0.46538, 0.65124, 0.97991, 1.53982", \
            "0.13509, 0.14186, 0.14647, 0.15207, 0.16697, 0.18813, 0.21736, 0.25729, 0.31204, 0.38926, 0.50312, 0.68259, 0.99835, 1.54576", \
            "0.15624, 0.16367, 0.16873, 0.1749, 0.19139, 0.2148, 0.24705, 0.29078, 0.34993, 0.43168, 0.54903, 0.72756, 1.02831, 1.55972") ;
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
          values ("0.0314807, 0.0340487, 0.0358337, 0.0380665, 0.0443665, 0.0543019, 0.0700739, 0.0952417, 0.135529, 0.200121, 0.30376, 0.470099, 0.737109, 1.16574", \
            "0.0349988, 0.0376199, 0.0394427, 0.041723, 0.048141, 0.0582105, 0.074112, 0.0993872, 0.139755, 0.204404, 0.30808, 0.474444, 0.741469, 1.17011", \
            "0.0421504, 0.0449357, 0.0468287, 0.0491601, 0.0556529, 0.0658244, 0.0818703, 0.107302, 0.147808, 0.212563, 0.316316, 0.482732, 0.749791, 1.17845", \
            "0.0471758, 0.0501674, 0.0522197, 0.0547577, 0.0617574, 0.0723248, 0.0884386, 0.113947, 0.154541, 0.219374, 0.323187, 0.489646, 0.756735, 1.18541", \
            "0.0534033, 0.0567618, 0.0590406, 0.0618359, 0.0694517, 0.0808637, 0.0979973, 0.123789, 0.164479, 0.229413, 0.333309, 0.499832, 0.766964, 1.19568", \
            "0.0603843, 0.0644227, 0.0671255, 0.0704005, 0.0791238, 0.0918177, 0.110434, 0.138033, 0.179403, 0.244466, 0.348486, 0.5151, 0.782304, 1.21106", \
            "0.0670588, 0.0721474, 0.0755302, 0.0796009, 0.0902628, 0.105253, 0.126338, 0.156591, 0.200941, 0.267187, 0.371383, 0.538152, 0.805461, 1.2343", \
            "0.0717739, 0.0783172, 0.0826514, 0.0878517, 0.101371, 0.120055, 0.145447, 0.180125, 0.228982, 0.300025, 0.405984, 0.573005, 0.840507, 1.26947", \
            "0.0718317, 0.0803322, 0.0859544, 0.0926813, 0.110093, 0.13395, 0.165874, 0.208049, 0.264392, 0.342799, 0.456283, 0.625675, 0.893521, 1.32274", \
            "0.0629164, 0.0740226, 0.0813531, 0.0901066, 0.112689, 0.143459, 0.184291, 0.237459, 0.306226, 0.39677, 0.521958, 0.702866, 0.973674, 1.40338", \
            "0.0532003, 0.0658787, 0.0742466, 0.0842305, 0.109963, 0.144952, 0.191256, 0.251302, 0.328314, 0.427743, 0.561235, 0.750308, 1.02792, 1.45805", \
            "0.0386747, 0.0531307, 0.0626473, 0.0740212, 0.103301, 0.143072, 0.195606, 0.263521, 0.35018, 0.460649, 0.604941, 0.804137, 1.09215, 1.52528") ;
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
          values ("0.0193174, 0.0224816, 0.0247217, 0.0275594, 0.0357062, 0.0487711, 0.0697216, 0.1033313, 0.1572606, 0.243819, 0.382763, 0.60581, 0.963871, 1.538679", \
            "0.0193562, 0.0225075, 0.0247417, 0.0275746, 0.0357153, 0.0487724, 0.0697254, 0.1033312, 0.1572619, 0.243819, 0.382764, 0.60581, 0.963865, 1.538673", \
            "0.0208587, 0.023757, 0.025844, 0.0285126, 0.0362896, 0.0489745, 0.069755, 0.103335, 0.157269, 0.243823, 0.382767, 0.605812, 0.963865, 1.538682", \
            "0.023398, 0.026299, 0.028331, 0.030826, 0.038157, 0.050385, 0.07051, 0.103451, 0.157279, 0.24383, 0.382768, 0.605813, 0.963874, 1.538682", \
            "0.027253, 0.030127, 0.032165, 0.034747, 0.04216, 0.05388, 0.073052, 0.105041, 0.157681, 0.243842, 0.38277, 0.605821, 0.963877, 1.538685", \
            "0.033708, 0.036591, 0.038625, 0.041192, 0.048545, 0.060294, 0.079103, 0.109376, 0.160337, 0.2446, 0.382805, 0.605824, 0.963886, 1.538686", \
            "0.043668, 0.046723, 0.04885, 0.051508, 0.058985, 0.070722, 0.08934, 0.119163, 0.167371, 0.248812, 0.383995, 0.605874, 0.963903, 1.538696", \
            "0.058154, 0.061573, 0.063929, 0.066845, 0.07489, 0.087113, 0.105908, 0.135468, 0.182803, 0.259818, 0.390347, 0.607543, 0.963914, 1.53873", \
            "0.078775, 0.082716, 0.085419, 0.088752, 0.097815, 0.111253, 0.131168, 0.161306, 0.208327, 0.283742, 0.407049, 0.616844, 0.96602, 1.53878", \
            "0.107989, 0.112546, 0.115681, 0.119542, 0.130063, 0.145473, 0.167708, 0.200009, 0.24817, 0.32321, 0.44359, 0.64178, 0.97948, 1.54129", \
            "0.12687, 0.13175, 0.13511, 0.13928, 0.15065, 0.16731, 0.19117, 0.22526, 0.27499, 0.35062, 0.47036, 0.66443, 0.99386, 1.54775", \
            "0.14926, 0.15444, 0.15805, 0.16254, 0.17483, 0.19291, 0.21877, 0.25522, 0.30724, 0.38435, 0.50405, 0.69666, 1.01601, 1.56006") ;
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
