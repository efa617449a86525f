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
    cell_leakage_power : 0.00034708574 ;
    leakage_power () {
      when : "!A&!B&!C" ;
      value : 4.55167e-05 ;
    }
    leakage_power () {
      when : "!A&!B&C" ;
      value : 4.57618e-05 ;
    }
    leakage_power () {
      when : "!A&B&!C" ;
      value : 5.56898e-05 ;
    }
    leakage_power () {
      when : "!A&B&C" ;
      value : 8.77392e-05 ;
    }
    leakage_power () {
      when : "A&!B&!C" ;
      value : 8.41624e-05 ;
    }
    leakage_power () {
      when : "A&!B&C" ;
      value : 0.000111537 ;
    }
    leakage_power () {
      when : "A&B&!C" ;
      value : 0.000150669 ;
    }
    leakage_power () {
      when : "A&B&C" ;
      value : 0.00219561 ;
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
      capacitance : 0.0022167917 ;
      rise_capacitance : 0.0022160667 ;
      fall_capacitance : 0.0022175167 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B") {
      direction : input ;
      capacitance : 0.00217435 ;
      rise_capacitance : 0.00218935 ;
      fall_capacitance : 0.00215935 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("C") {
      direction : input ;
      capacitance : 0.0021692361 ;
      rise_capacitance : 0.0021872222 ;
      fall_capacitance : 0.00215125 ;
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
          values ("0.0217318, 0.0241507, 0.0277415, 0.0330663, 0.0410272, 0.053085, 0.0715522, 0.100033, 0.144138, 0.212582, 0.318898, 0.74091", \
            "0.0257374, 0.0281179, 0.0317173, 0.0371251, 0.0452412, 0.057483, 0.076121, 0.104747, 0.148964, 0.217489, 0.323861, 0.745935", \
            "0.0361766, 0.038429, 0.0419006, 0.0472238, 0.0553436, 0.0676978, 0.0865229, 0.115351, 0.15975, 0.228419, 0.334899, 0.757101", \
            "0.0452902, 0.0480278, 0.0517355, 0.0569501, 0.0649852, 0.0773102, 0.0961748, 0.125093, 0.169603, 0.238373, 0.344936, 0.767243", \
            "0.0566451, 0.06014, 0.0649832, 0.071514, 0.0800028, 0.0922255, 0.111054, 0.140016, 0.184619, 0.253503, 0.360166, 0.782615", \
            "0.0710681, 0.0755752, 0.0818071, 0.0901823, 0.101151, 0.11522, 0.134001, 0.162925, 0.207568, 0.276538, 0.383317, 0.805944", \
            "0.089277, 0.0951181, 0.103185, 0.11401, 0.12814, 0.146164, 0.168795, 0.198072, 0.242675, 0.311686, 0.418541, 0.841373", \
            "0.112207, 0.119763, 0.130214, 0.144241, 0.162534, 0.185804, 0.214866, 0.250758, 0.296363, 0.365326, 0.472214, 0.895209", \
            "0.141218, 0.1509, 0.16435, 0.182466, 0.206149, 0.236288, 0.273842, 0.319986, 0.37631, 0.447166, 0.55399, 0.977051", \
            "0.178407, 0.190632, 0.207712, 0.230879, 0.261355, 0.300308, 0.348929, 0.408573, 0.481006, 0.568707, 0.678588, 1.10155", \
            "0.227011, 0.242184, 0.263525, 0.292717, 0.33146, 0.381416, 0.444162, 0.521356, 0.614988, 0.727789, 0.863627, 1.29095") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0242798, 0.0268413, 0.0307116, 0.0365535, 0.0454103, 0.0589429, 0.0797715, 0.111988, 0.161952, 0.239541, 0.360101, 0.838737", \
            "0.0263891, 0.0290172, 0.0329949, 0.03899, 0.0480296, 0.0617449, 0.0827303, 0.115067, 0.165117, 0.242765, 0.363365, 0.842043", \
            "0.0333111, 0.0357727, 0.0396561, 0.0456623, 0.0548137, 0.0687138, 0.0899107, 0.122443, 0.172652, 0.250417, 0.371098, 0.849869", \
            "0.0388673, 0.0419573, 0.0463662, 0.0524587, 0.0614973, 0.0754141, 0.0966878, 0.129323, 0.179633, 0.257483, 0.378228, 0.857074", \
            "0.0452514, 0.0490215, 0.0543889, 0.0618591, 0.0720464, 0.085962, 0.107226, 0.139921, 0.190321, 0.268263, 0.389085, 0.868031", \
            "0.0522858, 0.056931, 0.0635271, 0.072683, 0.0851161, 0.101694, 0.123648, 0.156288, 0.206718, 0.284727, 0.405625, 0.884686", \
            "0.0595524, 0.065317, 0.0734876, 0.0847998, 0.100105, 0.120417, 0.147012, 0.181628, 0.231933, 0.309918, 0.430852, 0.910012", \
            "0.0663063, 0.0734834, 0.0836493, 0.0976978, 0.116663, 0.141739, 0.174392, 0.216528, 0.27081, 0.348567, 0.469397, 0.94855", \
            "0.0713489, 0.080274, 0.0929204, 0.110393, 0.133963, 0.165067, 0.205433, 0.257235, 0.323376, 0.407991, 0.52843, 1.00725", \
            "0.0727978, 0.0838534, 0.099527, 0.121213, 0.150484, 0.189129, 0.239221, 0.303281, 0.384624, 0.487734, 0.619027, 1.09682", \
            "0.0677127, 0.0813387, 0.100666, 0.127448, 0.163673, 0.211587, 0.273762, 0.353246, 0.453857, 0.580665, 0.740618, 1.23374") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.022071867, 0.025839867, 0.031696533, 0.040801467, 0.054951733, 0.076945067, 0.1111288, 0.16426347, 0.24685933, 0.37525467, 0.574844, 1.367424", \
            "0.0220708, 0.025839867, 0.0316976, 0.040804133, 0.054954933, 0.076946, 0.1111296, 0.16426493, 0.24686107, 0.37525467, 0.57484533, 1.3674227", \
            "0.023665733, 0.026810267, 0.032021333, 0.040806, 0.054957733, 0.076949467, 0.11113547, 0.164264, 0.246864, 0.37525733, 0.57484667, 1.3674253", \
            "0.028739733, 0.031216267, 0.035515067, 0.042938667, 0.055592, 0.076950667, 0.11113867, 0.16427467, 0.24686933, 0.375256, 0.57484933, 1.367424", \
            "0.037468, 0.040388, 0.043886667, 0.049794667, 0.060474667, 0.079252, 0.111316, 0.164284, 0.246868, 0.375264, 0.57484667, 1.3674227", \
            "0.048217333, 0.051702667, 0.056636, 0.063521333, 0.072394667, 0.088034667, 0.11623333, 0.165108, 0.24688533, 0.375292, 0.574864, 1.36744", \
            "0.062950667, 0.067278667, 0.073318667, 0.081601333, 0.092790667, 0.107456, 0.13084933, 0.17370933, 0.24879333, 0.37529733, 0.57489067, 1.3674427", \
            "0.082513333, 0.088065333, 0.095736, 0.106068, 0.11977333, 0.13779733, 0.16142133, 0.19697333, 0.26274133, 0.37872533, 0.574876, 1.36748", \
            "0.107796, 0.11508133, 0.125108, 0.13846, 0.15585333, 0.17817467, 0.20683733, 0.24398933, 0.29890267, 0.40049333, 0.58045867, 1.3674867", \
            "0.139908, 0.14954667, 0.16278933, 0.180376, 0.20308, 0.23170933, 0.26755333, 0.312684, 0.37056533, 0.45593333, 0.61362667, 1.3675467", \
            "0.18085333, 0.19328, 0.21057333, 0.23377333, 0.2638, 0.30145333, 0.34773333, 0.40448, 0.47497333, 0.56465333, 0.69761333, 1.3794933") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0267356, 0.030828, 0.037171867, 0.0470084, 0.062263733, 0.0859392, 0.12270667, 0.17983027, 0.2686028, 0.406584, 0.621064, 1.4727493", \
            "0.026593333, 0.030731733, 0.037123733, 0.046988533, 0.062258267, 0.085940267, 0.1227076, 0.17983093, 0.26860347, 0.406584, 0.621064, 1.4727453", \
            "0.028084667, 0.031682133, 0.037480533, 0.0468544, 0.062082667, 0.085916533, 0.12271493, 0.179832, 0.26860533, 0.40658533, 0.62106533, 1.4727493", \
            "0.033124667, 0.036184133, 0.0412308, 0.049534133, 0.06328, 0.085912, 0.12268667, 0.179844, 0.26861333, 0.40658933, 0.621068, 1.472756", \
            "0.038710667, 0.042924, 0.049116, 0.05702, 0.069069333, 0.089417333, 0.12352533, 0.17980267, 0.26861867, 0.406596, 0.621076, 1.4727493", \
            "0.04744, 0.052018667, 0.058681333, 0.068234667, 0.081868, 0.099909333, 0.13036533, 0.182196, 0.26856533, 0.40661333, 0.621076, 1.472756", \
            "0.060086667, 0.065412, 0.072982667, 0.083664, 0.098608, 0.11947067, 0.14787333, 0.19404933, 0.273476, 0.40668267, 0.62112267, 1.472764", \
            "0.077197333, 0.083662667, 0.092757333, 0.10530933, 0.122468, 0.145852, 0.17794667, 0.22203733, 0.29272533, 0.415152, 0.62141867, 1.4727933", \
            "0.099641333, 0.10770267, 0.118972, 0.13431467, 0.15489067, 0.18223867, 0.21881333, 0.26833333, 0.336372, 0.44536, 0.63483867, 1.4728853", \
            "0.12893867, 0.13904533, 0.153116, 0.172252, 0.19765467, 0.23086933, 0.27417067, 0.33112267, 0.407468, 0.51252, 0.68129067, 1.4736533", \
            "0.167396, 0.180004, 0.19760133, 0.22151733, 0.25325333, 0.29445333, 0.34737333, 0.41526667, 0.50366667, 0.62146667, 0.78362667, 1.5042133") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0303837, 0.0325657, 0.0358971, 0.040982, 0.0487593, 0.0606973, 0.0790946, 0.10754, 0.151622, 0.220033, 0.326288, 0.747982", \
            "0.0343967, 0.0366301, 0.0400316, 0.0452085, 0.0530932, 0.0651411, 0.0836381, 0.112165, 0.15631, 0.224766, 0.331051, 0.75278", \
            "0.0445443, 0.0467797, 0.0502018, 0.0554248, 0.0633922, 0.0755578, 0.0941956, 0.122863, 0.167128, 0.235679, 0.342034, 0.763844", \
            "0.0543443, 0.0565481, 0.0599412, 0.0651441, 0.073106, 0.0852952, 0.103982, 0.13272, 0.177063, 0.245684, 0.352094, 0.773974", \
            "0.068606, 0.0712134, 0.0749866, 0.0802377, 0.0881497, 0.100314, 0.119012, 0.147795, 0.192205, 0.260904, 0.367383, 0.789357", \
            "0.0868043, 0.0901323, 0.0949345, 0.10169, 0.110955, 0.123429, 0.142084, 0.170865, 0.215314, 0.284074, 0.390627, 0.81272", \
            "0.11002, 0.114301, 0.120471, 0.129141, 0.141003, 0.156815, 0.177421, 0.20616, 0.250593, 0.319383, 0.425983, 0.848209", \
            "0.139476, 0.144988, 0.152958, 0.164151, 0.179455, 0.199783, 0.226146, 0.259717, 0.304436, 0.373195, 0.479812, 0.902133", \
            "0.176698, 0.183817, 0.194096, 0.20857, 0.228356, 0.254641, 0.288633, 0.331666, 0.385418, 0.455192, 0.561773, 0.984084", \
            "0.223913, 0.233012, 0.246206, 0.264798, 0.29034, 0.324314, 0.368283, 0.423858, 0.492875, 0.577827, 0.686508, 1.10873", \
            "0.284368, 0.295838, 0.312556, 0.336222, 0.368916, 0.412622, 0.469423, 0.541325, 0.630467, 0.739649, 0.872625, 1.29826") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0307704, 0.0332708, 0.0370612, 0.0428147, 0.0515894, 0.0650565, 0.0858381, 0.118023, 0.167965, 0.245541, 0.366091, 0.844714", \
            "0.0333875, 0.0359643, 0.0398639, 0.0457545, 0.0546815, 0.0682931, 0.0891962, 0.121473, 0.171482, 0.249103, 0.369684, 0.84834", \
            "0.0398355, 0.0424378, 0.0463786, 0.052351, 0.0614116, 0.0751959, 0.0962783, 0.128714, 0.178849, 0.256561, 0.377207, 0.855935", \
            "0.0451362, 0.0480754, 0.0523924, 0.0584996, 0.0676103, 0.0814671, 0.102649, 0.135192, 0.185422, 0.26321, 0.383911, 0.862704", \
            "0.0518967, 0.0551849, 0.0599859, 0.066939, 0.0769667, 0.0910687, 0.112354, 0.145024, 0.195377, 0.27327, 0.394053, 0.872946", \
            "0.0601003, 0.0640696, 0.0697648, 0.0778023, 0.0890547, 0.104869, 0.127133, 0.159962, 0.210479, 0.28852, 0.409422, 0.88847", \
            "0.0691039, 0.0740635, 0.0811355, 0.0909962, 0.104481, 0.122749, 0.147733, 0.182602, 0.233374, 0.311635, 0.432719, 0.912012", \
            "0.0781231, 0.084402, 0.0933263, 0.105706, 0.122483, 0.144805, 0.174246, 0.213603, 0.26792, 0.346619, 0.468006, 0.947701", \
            "0.0858789, 0.0938742, 0.105214, 0.120896, 0.14205, 0.169979, 0.206275, 0.253209, 0.314902, 0.399233, 0.521353, 1.00178", \
            "0.0903784, 0.100561, 0.114987, 0.134901, 0.161699, 0.196938, 0.242431, 0.300512, 0.374542, 0.470761, 0.601505, 1.08362", \
            "0.0887601, 0.101653, 0.11991, 0.14511, 0.179005, 0.22353, 0.280864, 0.35365, 0.445374, 0.561172, 0.710631, 1.20724") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.030213733, 0.033997067, 0.039873067, 0.049003467, 0.063186, 0.085219467, 0.1194512, 0.17263307, 0.25526533, 0.383668, 0.583216, 1.3754053", \
            "0.0302168, 0.0340016, 0.039879467, 0.049004533, 0.0631884, 0.0852216, 0.11945227, 0.17263413, 0.25526587, 0.38366933, 0.583216, 1.3753973", \
            "0.0301832, 0.0339852, 0.039874533, 0.049007333, 0.063191067, 0.0852324, 0.11945973, 0.17264, 0.255268, 0.38367067, 0.58321733, 1.375404", \
            "0.032644, 0.035904, 0.041122667, 0.049541333, 0.063197333, 0.085232, 0.11946133, 0.17264933, 0.25527467, 0.383676, 0.58321733, 1.3754053", \
            "0.039668, 0.042369333, 0.046785333, 0.054073333, 0.066173333, 0.086265333, 0.11946533, 0.17265867, 0.255288, 0.383684, 0.58322267, 1.375404", \
            "0.050925333, 0.054261333, 0.059073333, 0.065412, 0.075586667, 0.093042667, 0.122856, 0.173016, 0.25528933, 0.38368533, 0.583236, 1.3754133", \
            "0.065802667, 0.069896, 0.075708, 0.083801333, 0.094909333, 0.10988533, 0.13537867, 0.18008667, 0.256568, 0.38372267, 0.583264, 1.3754293", \
            "0.085997333, 0.091125333, 0.098374667, 0.10835067, 0.12182267, 0.13973467, 0.163352, 0.20124267, 0.26898133, 0.38640267, 0.58327333, 1.375416", \
            "0.11267467, 0.11927333, 0.128576, 0.14124267, 0.15810533, 0.18014933, 0.20869333, 0.24583867, 0.30309733, 0.40670533, 0.58808667, 1.375504", \
            "0.147056, 0.15571467, 0.16787333, 0.18437067, 0.20610133, 0.23402533, 0.2695, 0.31455067, 0.37246933, 0.46008, 0.61992, 1.37548", \
            "0.19054667, 0.20196, 0.21796, 0.23969333, 0.26825333, 0.30465333, 0.35006667, 0.40646667, 0.47690667, 0.56674667, 0.70185333, 1.3869333") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.026807733, 0.0308772, 0.037201333, 0.047021467, 0.062267867, 0.0859404, 0.12270587, 0.17982933, 0.26860227, 0.40658267, 0.62106533, 1.4727533", \
            "0.026826933, 0.0308928, 0.037211467, 0.047027067, 0.062270933, 0.0859432, 0.12270787, 0.1798304, 0.26860267, 0.406584, 0.62106533, 1.472748", \
            "0.027863467, 0.031623733, 0.0375924, 0.0471816, 0.0623144, 0.085953333, 0.12271653, 0.17983333, 0.26860667, 0.40658667, 0.62106533, 1.4727547", \
            "0.030953333, 0.034399733, 0.039980267, 0.048944, 0.063256, 0.08612, 0.12273467, 0.179844, 0.268608, 0.406588, 0.62106933, 1.4727547", \
            "0.036301333, 0.039998667, 0.045552, 0.053538667, 0.066816, 0.088561333, 0.123612, 0.179868, 0.268628, 0.4066, 0.62107067, 1.472756", \
            "0.044032, 0.047861333, 0.053633333, 0.062333333, 0.075461333, 0.09504, 0.12796133, 0.18187333, 0.26869333, 0.40660667, 0.62108667, 1.4727507", \
            "0.055682667, 0.059892, 0.066134667, 0.075330667, 0.088870667, 0.10907333, 0.13926267, 0.189276, 0.27232, 0.40687733, 0.62111867, 1.4727773", \
            "0.072150667, 0.076989333, 0.084090667, 0.094365333, 0.109112, 0.13030267, 0.161384, 0.20798533, 0.28446133, 0.412704, 0.62169333, 1.47278", \
            "0.094772, 0.10051467, 0.10888267, 0.12084267, 0.137668, 0.16124933, 0.194444, 0.24244533, 0.31428, 0.43197733, 0.63061733, 1.4728747", \
            "0.1254, 0.13233467, 0.14242267, 0.15675067, 0.176676, 0.20398, 0.241396, 0.293272, 0.367408, 0.478376, 0.66053467, 1.4739467", \
            "0.166468, 0.174904, 0.18718133, 0.20461333, 0.22878667, 0.26154667, 0.30548, 0.36442667, 0.44526667, 0.56006667, 0.73156, 1.4939733") ;
        }
      }
      timing () {
        related_pin : "C" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0351967, 0.0374852, 0.0409646, 0.0462442, 0.0542612, 0.0664713, 0.085154, 0.113879, 0.158222, 0.22687, 0.333334, 0.755386", \
            "0.0394678, 0.0417805, 0.0452916, 0.0506088, 0.0586662, 0.070916, 0.0896342, 0.118388, 0.162754, 0.231417, 0.337893, 0.759958", \
            "0.0499063, 0.0522402, 0.0557824, 0.0611438, 0.0692588, 0.0815745, 0.100366, 0.129187, 0.173608, 0.242316, 0.348823, 0.770925", \
            "0.0597841, 0.0621073, 0.065645, 0.0710116, 0.0791449, 0.0914899, 0.110311, 0.139174, 0.183636, 0.252377, 0.358912, 0.781047", \
            "0.0752634, 0.0775461, 0.0809428, 0.0862271, 0.0943299, 0.10668, 0.125528, 0.154417, 0.198916, 0.267699, 0.374267, 0.796448", \
            "0.096038, 0.0989565, 0.103216, 0.109285, 0.11772, 0.129947, 0.148778, 0.177682, 0.222203, 0.291014, 0.397619, 0.819858", \
            "0.122712, 0.126412, 0.131812, 0.139518, 0.150253, 0.164835, 0.184293, 0.213161, 0.257684, 0.326505, 0.433127, 0.855426", \
            "0.156731, 0.16146, 0.168372, 0.178235, 0.191968, 0.210605, 0.23526, 0.267226, 0.311717, 0.380529, 0.487147, 0.909467", \
            "0.199927, 0.205997, 0.214847, 0.227522, 0.24521, 0.269182, 0.300839, 0.341685, 0.393491, 0.462722, 0.569312, 0.991577", \
            "0.254713, 0.262477, 0.273809, 0.290078, 0.31283, 0.343767, 0.384608, 0.437218, 0.503608, 0.58633, 0.69425, 1.1164", \
            "0.324514, 0.334342, 0.348741, 0.369499, 0.398657, 0.438427, 0.491131, 0.559089, 0.644716, 0.750888, 0.881436, 1.30617") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0333154, 0.0358182, 0.0396107, 0.0453659, 0.0541422, 0.0676106, 0.088393, 0.120578, 0.170521, 0.248095, 0.368645, 0.847263", \
            "0.0359685, 0.0385474, 0.0424495, 0.0483441, 0.0572738, 0.0708887, 0.0917942, 0.124073, 0.174083, 0.251704, 0.372285, 0.850936", \
            "0.0418392, 0.0444279, 0.0483639, 0.0543387, 0.063406, 0.0772004, 0.098291, 0.130734, 0.180873, 0.258589, 0.379236, 0.857963", \
            "0.0466689, 0.049425, 0.0535062, 0.0595277, 0.0686183, 0.0824702, 0.103655, 0.1362, 0.186431, 0.264221, 0.384922, 0.863713", \
            "0.052745, 0.0557008, 0.0601042, 0.0666232, 0.0762376, 0.0902429, 0.111494, 0.144141, 0.194481, 0.272366, 0.393142, 0.872025", \
            "0.0604234, 0.0637602, 0.0686556, 0.0757892, 0.0861604, 0.101254, 0.123239, 0.155983, 0.206445, 0.284449, 0.405325, 0.884343", \
            "0.0693321, 0.073367, 0.0791829, 0.0874451, 0.0991149, 0.115678, 0.139417, 0.173782, 0.224477, 0.302632, 0.423649, 0.902863", \
            "0.0785588, 0.0836515, 0.0909318, 0.101116, 0.115111, 0.13422, 0.160636, 0.197918, 0.251459, 0.330144, 0.451356, 0.930861", \
            "0.0866923, 0.09324, 0.10256, 0.115509, 0.133085, 0.156506, 0.187557, 0.229473, 0.287845, 0.37115, 0.493284, 0.973268", \
            "0.0914472, 0.0999418, 0.112, 0.128679, 0.151167, 0.180818, 0.2193, 0.269142, 0.335203, 0.42628, 0.555705, 1.03748", \
            "0.0892829, 0.100344, 0.115995, 0.137572, 0.166543, 0.204511, 0.253339, 0.315402, 0.394428, 0.497863, 0.639543, 1.13465") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.038324933, 0.042130533, 0.0480252, 0.0571572, 0.0713224, 0.093321867, 0.12751707, 0.180686, 0.26333933, 0.391804, 0.591452, 1.3839333", \
            "0.038327467, 0.04213, 0.048024133, 0.057160533, 0.071324667, 0.093323867, 0.12751853, 0.180686, 0.26334027, 0.391804, 0.591452, 1.3839347", \
            "0.0381336, 0.0420092, 0.047962133, 0.057133733, 0.0713256, 0.0933348, 0.12752707, 0.18068933, 0.26334267, 0.39180667, 0.59145333, 1.3839373", \
            "0.038808, 0.042404, 0.048062667, 0.05698, 0.07124, 0.093322667, 0.127536, 0.18070267, 0.26334267, 0.39181067, 0.591456, 1.3839347", \
            "0.04356, 0.046732, 0.051758667, 0.059789333, 0.072708, 0.093605333, 0.12750533, 0.1807, 0.263364, 0.39182, 0.59146267, 1.383936", \
            "0.054568, 0.05776, 0.061956, 0.068789333, 0.080045333, 0.098708, 0.12964933, 0.18078667, 0.263376, 0.39183867, 0.59146667, 1.3839507", \
            "0.069428, 0.073318667, 0.078881333, 0.086732, 0.097412, 0.11324533, 0.140312, 0.18646933, 0.26417333, 0.39184, 0.5915, 1.3839547", \
            "0.089884, 0.094701333, 0.10157467, 0.11118667, 0.12432667, 0.142048, 0.165864, 0.205612, 0.27512267, 0.39395867, 0.59154, 1.3839853", \
            "0.11733067, 0.123464, 0.13218667, 0.14424533, 0.16057867, 0.18226933, 0.21061333, 0.24780933, 0.307084, 0.41276533, 0.595628, 1.38404", \
            "0.153288, 0.161232, 0.17252267, 0.188104, 0.20892, 0.236244, 0.27131333, 0.31621467, 0.37420267, 0.46393333, 0.62584, 1.3841333", \
            "0.19929333, 0.20972, 0.22450667, 0.24492, 0.27212, 0.30736, 0.35205333, 0.40796, 0.47837333, 0.56832, 0.70565333, 1.3947067") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.026809067, 0.030877733, 0.037202133, 0.047021733, 0.062268, 0.0859404, 0.122706, 0.1798304, 0.268602, 0.406584, 0.621064, 1.4727547", \
            "0.026825467, 0.030891333, 0.037211333, 0.047026, 0.06227, 0.085942133, 0.1227064, 0.1798308, 0.26860267, 0.406584, 0.62106533, 1.4727547", \
            "0.027242533, 0.031178667, 0.037370133, 0.0470904, 0.0622948, 0.085951333, 0.122716, 0.179832, 0.26860533, 0.40658667, 0.621064, 1.472756", \
            "0.029172133, 0.032872267, 0.038750667, 0.048061333, 0.062774667, 0.086044, 0.12272533, 0.17983733, 0.26861333, 0.40659067, 0.62106667, 1.4727573", \
            "0.032832, 0.036573333, 0.042346667, 0.051061333, 0.065128, 0.087632, 0.123332, 0.17987733, 0.26862133, 0.40659733, 0.62107467, 1.472756", \
            "0.038537333, 0.042248, 0.048012, 0.056962667, 0.070829333, 0.092044, 0.126424, 0.18143867, 0.26878133, 0.40661067, 0.62107333, 1.47276", \
            "0.048034667, 0.051786667, 0.057565333, 0.066469333, 0.080213333, 0.10148533, 0.13425733, 0.18685867, 0.271792, 0.40710533, 0.62112, 1.472776", \
            "0.062586667, 0.066606667, 0.072684, 0.081842667, 0.095685333, 0.11683867, 0.149464, 0.20004667, 0.28080667, 0.41212533, 0.62205067, 1.472788", \
            "0.083609333, 0.088162667, 0.094946667, 0.10495467, 0.11962667, 0.14128667, 0.173884, 0.22404267, 0.30204533, 0.42653067, 0.63008933, 1.4728147", \
            "0.113352, 0.11864667, 0.1265, 0.137928, 0.15438267, 0.17784667, 0.21183067, 0.26227333, 0.339496, 0.459868, 0.65261733, 1.4753333", \
            "0.155108, 0.16127733, 0.17046667, 0.18389333, 0.203, 0.22977333, 0.26721333, 0.32038667, 0.39858667, 0.51789333, 0.70397333, 1.4938") ;
        }
      }
    }
  }

  cell ("sky130_fd_sc_hdll__inv_8") {
    area : 12.512 ;
    cell_leakage_power : 0.0032780525 ;
    leakage_power () {
      when : "!A" ;
      value : 0.000699815 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.00585629 ;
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
      capacitance : 0.017865861 ;
      rise_capacitance : 0.017998889 ;
      fall_capacitance : 0.017732833 ;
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
          values ("0.0127697, 0.0142042, 0.0158391, 0.0186887, 0.0208094, 0.0235842, 0.0319981, 0.0467204, 0.0730459, 0.120783, 0.207898, 0.367248, 0.65896", \
            "0.0174193, 0.0186996, 0.020189, 0.0228544, 0.0248862, 0.0275896, 0.0359684, 0.050816, 0.0773466, 0.125273, 0.212524, 0.371959, 0.663722", \
            "0.026866, 0.0287234, 0.0306661, 0.0336836, 0.0356031, 0.0381869, 0.0463463, 0.0610827, 0.0876798, 0.135798, 0.223253, 0.382845, 0.67471", \
            "0.0332142, 0.0356084, 0.0381058, 0.0420372, 0.0447006, 0.0479243, 0.0563035, 0.0709119, 0.0974367, 0.145585, 0.233137, 0.392834, 0.684777", \
            "0.0411742, 0.0442865, 0.0475281, 0.0526187, 0.0560564, 0.0602033, 0.0710003, 0.0861345, 0.112535, 0.160631, 0.248238, 0.408035, 0.700076", \
            "0.0511182, 0.0551699, 0.0593895, 0.0660111, 0.0704759, 0.0758518, 0.0897846, 0.108843, 0.135765, 0.183743, 0.271319, 0.43119, 0.72333", \
            "0.0635593, 0.0688011, 0.0742723, 0.0828753, 0.0886802, 0.0956688, 0.113747, 0.138319, 0.171031, 0.219151, 0.306617, 0.466475, 0.758697", \
            "0.0793683, 0.0860394, 0.0930455, 0.104121, 0.111629, 0.120683, 0.144149, 0.175991, 0.218072, 0.27321, 0.360526, 0.520269, 0.812501", \
            "0.100064, 0.108363, 0.117147, 0.131165, 0.140736, 0.152345, 0.182622, 0.223888, 0.278327, 0.349052, 0.442706, 0.602278, 0.894395", \
            "0.128003, 0.138117, 0.148901, 0.166275, 0.178247, 0.192873, 0.231453, 0.284623, 0.355103, 0.446426, 0.564005, 0.727165, 1.01907", \
            "0.14571, 0.156811, 0.168685, 0.187892, 0.201188, 0.217486, 0.260752, 0.320871, 0.400966, 0.504826, 0.638166, 0.812229, 1.10403", \
            "0.166634, 0.178779, 0.191811, 0.212964, 0.227657, 0.245739, 0.294048, 0.361778, 0.452614, 0.570751, 0.722183, 0.916574, 1.20879") ;
        }
        cell_fall ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.00840524, 0.00908193, 0.0098529, 0.011197, 0.0121967, 0.0135038, 0.0174664, 0.0244196, 0.0369037, 0.0596029, 0.101076, 0.176971, 0.315927", \
            "0.0113499, 0.0122435, 0.0131948, 0.0146928, 0.0156879, 0.0170056, 0.0210377, 0.0280923, 0.0406647, 0.0634241, 0.104933, 0.180848, 0.319816", \
            "0.0150168, 0.0164166, 0.0179081, 0.0203061, 0.0219557, 0.0239693, 0.0292931, 0.0367917, 0.0494404, 0.0722772, 0.113845, 0.189797, 0.328787", \
            "0.0170374, 0.0188031, 0.0206799, 0.0236924, 0.025765, 0.0282965, 0.0349998, 0.0443932, 0.0575842, 0.0804384, 0.122028, 0.198001, 0.337004", \
            "0.0189579, 0.0211975, 0.023572, 0.0273749, 0.0299861, 0.033174, 0.0416142, 0.0534448, 0.0696411, 0.0929146, 0.134501, 0.21048, 0.349492", \
            "0.0204113, 0.0232635, 0.0262819, 0.0311051, 0.034411, 0.0384403, 0.0490905, 0.0640001, 0.0843658, 0.111891, 0.153536, 0.229477, 0.368478", \
            "0.0207709, 0.0244134, 0.0282618, 0.0343999, 0.0385996, 0.0437125, 0.0571982, 0.0760232, 0.101679, 0.136204, 0.182642, 0.258444, 0.397364", \
            "0.0190173, 0.0236726, 0.0285832, 0.0364052, 0.0417517, 0.0482535, 0.0653765, 0.0892143, 0.121601, 0.165022, 0.223013, 0.302664, 0.441376", \
            "0.0135486, 0.0194858, 0.0257429, 0.0357033, 0.0425072, 0.0507794, 0.0725446, 0.1028, 0.14378, 0.198538, 0.27132, 0.368238, 0.508486", \
            "0.00192659, 0.00945011, 0.0173832, 0.0300184, 0.0386527, 0.0491547, 0.076798, 0.115219, 0.167192, 0.236407, 0.328039, 0.449396, 0.610957", \
            "-0.00728082, 0.00115706, 0.0100626, 0.024256, 0.0339649, 0.0457802, 0.0769015, 0.120182, 0.178731, 0.256629, 0.359557, 0.495537, 0.676015", \
            "-0.0195455, -0.0101083, -0.000135738, 0.0157802, 0.026678, 0.0399526, 0.0749498, 0.123682, 0.189636, 0.277341, 0.393046, 0.545555, 0.747348") ;
        }
        rise_transition ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0091858667, 0.011186267, 0.013558933, 0.017902, 0.0212812, 0.0258512, 0.0403944, 0.0670108, 0.11573587, 0.20495347, 0.36833067, 0.66751333, 1.2154093", \
            "0.0091954667, 0.011188, 0.013558933, 0.017902533, 0.0212828, 0.025852, 0.040398, 0.067012533, 0.1157368, 0.20495413, 0.36832933, 0.66751333, 1.215412", \
            "0.015403467, 0.016281733, 0.0176348, 0.020633467, 0.0232552, 0.027062, 0.040406933, 0.067012267, 0.11573973, 0.20496, 0.368332, 0.66751467, 1.215412", \
            "0.018951067, 0.021087067, 0.0233536, 0.0265564, 0.028508, 0.031557867, 0.042973333, 0.067214667, 0.115752, 0.20496533, 0.368336, 0.66751467, 1.2154027", \
            "0.024377333, 0.026950667, 0.029664, 0.033988, 0.036974667, 0.040662667, 0.050001333, 0.071, 0.115956, 0.20497333, 0.36833333, 0.66752267, 1.215408", \
            "0.031976, 0.035202667, 0.038566667, 0.043854667, 0.047450667, 0.051837333, 0.063633333, 0.081270667, 0.12078267, 0.20498667, 0.36834, 0.66752667, 1.2154147", \
            "0.042036, 0.046232, 0.050553333, 0.057266667, 0.06176, 0.067194667, 0.081449333, 0.101844, 0.13500267, 0.210216, 0.36838, 0.66756133, 1.2154227", \
            "0.054892, 0.060421333, 0.066096, 0.074868, 0.080697333, 0.087657333, 0.10555733, 0.13029867, 0.164876, 0.22885467, 0.37255467, 0.66756933, 1.2154573", \
            "0.071168, 0.078322667, 0.085748, 0.097298667, 0.10499733, 0.11415067, 0.13736667, 0.168504, 0.21066933, 0.27055467, 0.39536667, 0.66949333, 1.2155413", \
            "0.092204, 0.10114533, 0.11058133, 0.12554133, 0.13561733, 0.14769867, 0.178352, 0.21886667, 0.27175067, 0.34289333, 0.45165333, 0.69457333, 1.2155867", \
            "0.10520133, 0.115064, 0.12555867, 0.14235733, 0.15379467, 0.16757067, 0.20281867, 0.24932267, 0.30932, 0.38836, 0.49862667, 0.72322667, 1.2206667", \
            "0.12038667, 0.13117333, 0.14276, 0.16146667, 0.17430667, 0.18989333, 0.2302, 0.28372, 0.35230667, 0.44082667, 0.56061333, 0.76761333, 1.2377067") ;
        }
        fall_transition ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0037138667, 0.0045950667, 0.0056429333, 0.0075649333, 0.0090621333, 0.0110876, 0.0175408, 0.029357867, 0.0509964, 0.090624933, 0.1631948, 0.2960928, 0.53947067", \
            "0.0054522667, 0.0062192, 0.0069077333, 0.0083641333, 0.0096057333, 0.011383733, 0.017540933, 0.029360267, 0.0510004, 0.0906252, 0.1631964, 0.29609333, 0.53947067", \
            "0.009176, 0.010387067, 0.011666533, 0.013720933, 0.015146667, 0.016912133, 0.0216232, 0.031145867, 0.051166, 0.090632667, 0.16320213, 0.296096, 0.539472", \
            "0.012267067, 0.013784133, 0.0153684, 0.017890533, 0.0196224, 0.021750133, 0.0275048, 0.0360356, 0.053664267, 0.090757333, 0.163208, 0.29609733, 0.53947467", \
            "0.016497467, 0.018429333, 0.020426667, 0.023577333, 0.025717333, 0.028328, 0.035293333, 0.045385333, 0.060785333, 0.093914667, 0.16321867, 0.296116, 0.53947867", \
            "0.022236, 0.024714667, 0.027268, 0.031249333, 0.033937333, 0.037189333, 0.045762667, 0.057964, 0.075313333, 0.103756, 0.16652133, 0.296128, 0.53948", \
            "0.030024, 0.033213333, 0.036486667, 0.041562667, 0.044965333, 0.049058667, 0.059748, 0.074725333, 0.095668, 0.125124, 0.17933333, 0.29856, 0.53952667", \
            "0.040645333, 0.044742667, 0.04894, 0.055429333, 0.05976, 0.064957333, 0.078409333, 0.097002667, 0.12262933, 0.15815467, 0.20893867, 0.314012, 0.54039467", \
            "0.055206667, 0.060438667, 0.065810667, 0.074108, 0.079636, 0.086257333, 0.1033, 0.12662933, 0.15833067, 0.20167333, 0.2616, 0.35365867, 0.5569", \
            "0.075250667, 0.081886667, 0.088716, 0.099314667, 0.10638933, 0.11484533, 0.13656267, 0.166048, 0.205668, 0.259116, 0.33201067, 0.43299067, 0.607756", \
            "0.087968, 0.095413333, 0.10310267, 0.11506533, 0.123056, 0.13263067, 0.15718933, 0.19041867, 0.234884, 0.29443733, 0.37516533, 0.48618667, 0.65354667", \
            "0.10292667, 0.11126933, 0.11991467, 0.13339867, 0.14243067, 0.15326267, 0.18104267, 0.218576, 0.26853333, 0.33510667, 0.42473333, 0.54713333, 0.71822667") ;
        }
      }
    }
  }
}
