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
    cell_leakage_power : 0.00031517993 ;
    leakage_power () {
      when : "!A&!B&!C" ;
      value : 4.75073e-05 ;
    }
    leakage_power () {
      when : "!A&!B&C" ;
      value : 4.78883e-05 ;
    }
    leakage_power () {
      when : "!A&B&!C" ;
      value : 5.93072e-05 ;
    }
    leakage_power () {
      when : "!A&B&C" ;
      value : 0.000100935 ;
    }
    leakage_power () {
      when : "A&!B&!C" ;
      value : 8.63856e-05 ;
    }
    leakage_power () {
      when : "A&!B&C" ;
      value : 0.000121778 ;
    }
    leakage_power () {
      when : "A&B&!C" ;
      value : 0.000160548 ;
    }
    leakage_power () {
      when : "A&B&C" ;
      value : 0.00189709 ;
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
      capacitance : 0.0022358167 ;
      rise_capacitance : 0.0022347111 ;
      fall_capacitance : 0.0022369222 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B") {
      direction : input ;
      capacitance : 0.0021935 ;
      rise_capacitance : 0.0022079389 ;
      fall_capacitance : 0.0021790611 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("C") {
      direction : input ;
      capacitance : 0.0021884667 ;
      rise_capacitance : 0.0022058833 ;
      fall_capacitance : 0.00217105 ;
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
          values ("0.0207385, 0.0230302, 0.026435, 0.031485, 0.0390318, 0.0504552, 0.0679443, 0.0949113, 0.136667, 0.201462, 0.302109, 0.701613", \
            "0.0246623, 0.026913, 0.030318, 0.0354398, 0.043129, 0.0547272, 0.0723799, 0.0994863, 0.141351, 0.206225, 0.306925, 0.70649", \
            "0.03486, 0.0369819, 0.040258, 0.0452884, 0.0529719, 0.064668, 0.0824937, 0.109794, 0.15183, 0.216843, 0.317648, 0.717335", \
            "0.0432271, 0.04596, 0.0497626, 0.0547693, 0.0623651, 0.0740271, 0.0918854, 0.119266, 0.161409, 0.226517, 0.3274, 0.727188", \
            "0.0535818, 0.0570628, 0.0618914, 0.0684115, 0.0769865, 0.0885484, 0.106367, 0.133781, 0.176009, 0.241223, 0.3422, 0.742125", \
            "0.066541, 0.0710158, 0.0772121, 0.0855543, 0.0964953, 0.110549, 0.128694, 0.156064, 0.198323, 0.263617, 0.364701, 0.764793", \
            "0.0826384, 0.0884067, 0.096394, 0.107136, 0.121195, 0.139162, 0.161755, 0.190253, 0.232463, 0.297793, 0.398937, 0.799224", \
            "0.102616, 0.110008, 0.120274, 0.134113, 0.152232, 0.175358, 0.204305, 0.240127, 0.284669, 0.349952, 0.451125, 0.85154", \
            "0.127624, 0.13697, 0.150027, 0.16773, 0.191012, 0.220807, 0.258089, 0.304032, 0.360221, 0.429521, 0.530644, 0.931092", \
            "0.159504, 0.171121, 0.187457, 0.209789, 0.239419, 0.277604, 0.325592, 0.384765, 0.456863, 0.544342, 0.651762, 1.05213", \
            "0.201015, 0.215246, 0.235369, 0.263086, 0.300227, 0.348621, 0.40999, 0.486094, 0.578953, 0.691205, 0.826691, 1.23626") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0241345, 0.0266788, 0.0305243, 0.0363268, 0.0451163, 0.0585331, 0.0791687, 0.111074, 0.160544, 0.23736, 0.356714, 0.83055", \
            "0.0261728, 0.0287795, 0.0327287, 0.0386826, 0.0476582, 0.0612654, 0.0820675, 0.114102, 0.163666, 0.240546, 0.359943, 0.833826", \
            "0.0330284, 0.0354709, 0.0393054, 0.0452527, 0.0543271, 0.0681128, 0.0891295, 0.121369, 0.171101, 0.248107, 0.367593, 0.841576", \
            "0.038471, 0.041542, 0.0459293, 0.0520059, 0.0609436, 0.0747338, 0.0958195, 0.128161, 0.177998, 0.255094, 0.374647, 0.848713", \
            "0.0447206, 0.0484622, 0.053795, 0.0612257, 0.0713717, 0.0851909, 0.10625, 0.13864, 0.188568, 0.265758, 0.385393, 0.859565", \
            "0.0515812, 0.0561815, 0.0627259, 0.0718182, 0.084183, 0.100697, 0.122541, 0.154857, 0.204803, 0.282056, 0.401771, 0.876065", \
            "0.0586588, 0.0643487, 0.0724326, 0.0836402, 0.0988355, 0.119039, 0.145521, 0.180012, 0.229801, 0.307024, 0.426762, 0.901158", \
            "0.0653184, 0.0723582, 0.0823589, 0.0962191, 0.114986, 0.139864, 0.172334, 0.214296, 0.268406, 0.345359, 0.464981, 0.939355", \
            "0.0705865, 0.0792619, 0.0915981, 0.108713, 0.131904, 0.162636, 0.202662, 0.254163, 0.320023, 0.404339, 0.523552, 0.99756", \
            "0.0729408, 0.0835818, 0.0987154, 0.119755, 0.14831, 0.186238, 0.235659, 0.299149, 0.380003, 0.482654, 0.613489, 1.08641", \
            "0.0699603, 0.0829499, 0.101434, 0.127154, 0.162148, 0.208742, 0.269636, 0.347984, 0.447654, 0.573675, 0.732924, 1.2223") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.021193733, 0.0247844, 0.030367867, 0.039046, 0.052534133, 0.073497467, 0.1060804, 0.15672613, 0.23545427, 0.35783333, 0.54807467, 1.3035293", \
            "0.0211928, 0.024787467, 0.0303692, 0.039050533, 0.052535467, 0.0734996, 0.10608133, 0.15672813, 0.2354536, 0.35783467, 0.548076, 1.3035253", \
            "0.023385067, 0.026271733, 0.031079067, 0.039083867, 0.052541333, 0.073505333, 0.10609, 0.156728, 0.23545733, 0.35783733, 0.54807733, 1.3035293", \
            "0.029039867, 0.031262267, 0.03517, 0.041994667, 0.053717333, 0.073516, 0.106088, 0.15674133, 0.23546267, 0.35784133, 0.54808, 1.3035253", \
            "0.037509333, 0.040438667, 0.044345333, 0.04968, 0.059464, 0.076832, 0.10672, 0.15674533, 0.23547467, 0.35784667, 0.54808533, 1.3035333", \
            "0.048138667, 0.051654667, 0.056630667, 0.063549333, 0.072509333, 0.086865333, 0.11292, 0.15849467, 0.23547867, 0.35784533, 0.548096, 1.303536", \
            "0.062533333, 0.066932, 0.073064, 0.081436, 0.092714667, 0.10782133, 0.12934, 0.16893067, 0.23891467, 0.35787733, 0.54813067, 1.3035413", \
            "0.081332, 0.087016, 0.094858667, 0.10538933, 0.11932133, 0.137496, 0.16137867, 0.19485067, 0.255656, 0.36375733, 0.54810667, 1.3035813", \
            "0.10524933, 0.11268933, 0.12296267, 0.13666933, 0.15446, 0.177216, 0.206212, 0.243616, 0.295708, 0.38975733, 0.5574, 1.30366", \
            "0.13550267, 0.14515067, 0.15854267, 0.1765, 0.19978533, 0.22915733, 0.26579467, 0.31158133, 0.36988, 0.45089733, 0.59701333, 1.30364", \
            "0.17438667, 0.18652, 0.2036, 0.22684, 0.25726667, 0.29584, 0.34337333, 0.40142667, 0.47308, 0.56350667, 0.68965333, 1.3239467") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0265664, 0.030623067, 0.036910533, 0.046659333, 0.061779067, 0.0852448, 0.12168547, 0.1783016, 0.266288, 0.40304533, 0.615624, 1.459764", \
            "0.026416933, 0.030522933, 0.036858267, 0.046639467, 0.061775333, 0.0852456, 0.12168507, 0.17830347, 0.266288, 0.40304533, 0.615624, 1.4597613", \
            "0.028016533, 0.031565067, 0.037286267, 0.046540667, 0.061583467, 0.085220133, 0.12169107, 0.17830533, 0.266292, 0.403048, 0.61562533, 1.4597587", \
            "0.033156533, 0.036171867, 0.041144133, 0.0493384, 0.062904, 0.085246667, 0.12166133, 0.178316, 0.26629733, 0.403052, 0.615628, 1.459764", \
            "0.038650667, 0.042842667, 0.049013333, 0.056962667, 0.068846667, 0.088921333, 0.12261467, 0.17825733, 0.266312, 0.40305733, 0.61563067, 1.4597627", \
            "0.047336, 0.051922667, 0.058565333, 0.068102667, 0.081672, 0.099626667, 0.12968267, 0.180904, 0.26627733, 0.403084, 0.615636, 1.4597627", \
            "0.059782667, 0.065129333, 0.07274, 0.083429333, 0.098362667, 0.11918667, 0.14751067, 0.19306667, 0.271528, 0.403232, 0.61566933, 1.4597867", \
            "0.076433333, 0.082946667, 0.092110667, 0.10474, 0.12198267, 0.14543067, 0.1775, 0.22148, 0.291264, 0.41211867, 0.61609733, 1.4597933", \
            "0.098142667, 0.10621867, 0.11754267, 0.13300267, 0.15374933, 0.18128133, 0.21799333, 0.267532, 0.33547467, 0.44310667, 0.630332, 1.4598373", \
            "0.12647067, 0.13649333, 0.150516, 0.169692, 0.195264, 0.22876533, 0.272456, 0.329728, 0.40616933, 0.51096133, 0.67776533, 1.4609333", \
            "0.163824, 0.17618667, 0.19351467, 0.21723333, 0.24892, 0.29037333, 0.34378667, 0.41237333, 0.50136, 0.61938667, 0.78110667, 1.49304") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0289644, 0.0310372, 0.0342004, 0.0390254, 0.0464017, 0.0577193, 0.0751559, 0.102112, 0.143882, 0.208704, 0.309381, 0.70894", \
            "0.0328711, 0.0349903, 0.03822, 0.043134, 0.0506138, 0.0620379, 0.0795716, 0.106607, 0.148438, 0.213304, 0.314012, 0.713605", \
            "0.0427612, 0.0448824, 0.0481276, 0.0530811, 0.0606358, 0.072171, 0.0898376, 0.117007, 0.158955, 0.223912, 0.324687, 0.724359", \
            "0.0523262, 0.0544057, 0.0576171, 0.0625462, 0.0700933, 0.0816469, 0.0993586, 0.126594, 0.168615, 0.233639, 0.334466, 0.734206", \
            "0.0655786, 0.0681829, 0.0719492, 0.0772477, 0.0847404, 0.0962652, 0.113983, 0.141258, 0.183341, 0.248437, 0.34933, 0.749159", \
            "0.0822873, 0.0856058, 0.090389, 0.0971292, 0.106384, 0.118757, 0.136435, 0.163703, 0.205817, 0.270967, 0.371931, 0.771871", \
            "0.10332, 0.107566, 0.113701, 0.122329, 0.13415, 0.149926, 0.170514, 0.19804, 0.240137, 0.305311, 0.406312, 0.806374", \
            "0.129605, 0.135052, 0.142932, 0.154029, 0.169227, 0.189462, 0.215756, 0.249262, 0.292511, 0.357656, 0.458667, 0.858804", \
            "0.162384, 0.169362, 0.179437, 0.19369, 0.213237, 0.239281, 0.273078, 0.31596, 0.369595, 0.437405, 0.538374, 0.938498", \
            "0.203497, 0.212306, 0.225095, 0.243229, 0.268242, 0.301694, 0.345189, 0.400365, 0.469107, 0.553856, 0.659684, 1.05971", \
            "0.255818, 0.266764, 0.282734, 0.305506, 0.337121, 0.379736, 0.435488, 0.506477, 0.594957, 0.70362, 0.836269, 1.24403") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0306088, 0.033095, 0.036862, 0.042575, 0.0512795, 0.0646271, 0.0852125, 0.117083, 0.166531, 0.243332, 0.362675, 0.836498", \
            "0.0331333, 0.0356951, 0.0395716, 0.0454258, 0.0542885, 0.0677898, 0.0885057, 0.120477, 0.169997, 0.246848, 0.366225, 0.840084", \
            "0.039449, 0.0420323, 0.0459446, 0.0518734, 0.0608668, 0.0745438, 0.0954467, 0.127588, 0.177243, 0.254194, 0.373641, 0.847579", \
            "0.0446035, 0.0475247, 0.0518351, 0.0579177, 0.0669588, 0.0807032, 0.101706, 0.133958, 0.183715, 0.260746, 0.380254, 0.854263", \
            "0.0511781, 0.0544522, 0.0592306, 0.0661479, 0.0761229, 0.0901562, 0.111259, 0.143636, 0.193519, 0.270663, 0.390258, 0.864375", \
            "0.0590861, 0.0630427, 0.0687201, 0.07673, 0.0879349, 0.103668, 0.125826, 0.158357, 0.208404, 0.285702, 0.405422, 0.879703", \
            "0.067676, 0.0726145, 0.0796605, 0.089488, 0.102928, 0.121128, 0.145991, 0.180683, 0.230992, 0.308503, 0.428413, 0.902949", \
            "0.0761842, 0.0824152, 0.0912804, 0.103591, 0.120297, 0.142534, 0.171867, 0.211037, 0.265035, 0.34304, 0.463247, 0.938195", \
            "0.0834872, 0.0913644, 0.10256, 0.118077, 0.139058, 0.166816, 0.202942, 0.249693, 0.311085, 0.394914, 0.515932, 0.991606", \
            "0.0879791, 0.0979048, 0.112003, 0.131531, 0.157911, 0.192736, 0.237858, 0.295606, 0.369308, 0.465048, 0.594995, 1.07245", \
            "0.0875032, 0.0998906, 0.117499, 0.141901, 0.174899, 0.218493, 0.274964, 0.347011, 0.43811, 0.553324, 0.702025, 1.19461") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.029042, 0.032648, 0.038248667, 0.0469528, 0.0604776, 0.081491067, 0.11414133, 0.1648708, 0.24369173, 0.366176, 0.55652533, 1.3121933", \
            "0.0290428, 0.032651467, 0.0382552, 0.046956933, 0.060481067, 0.0814932, 0.11414227, 0.16487187, 0.24369307, 0.366176, 0.55652533, 1.3122053", \
            "0.029223867, 0.0326504, 0.038244, 0.046959333, 0.060483333, 0.081504133, 0.11414787, 0.16487333, 0.24369733, 0.36617867, 0.55652533, 1.3121973", \
            "0.0323144, 0.03532, 0.040157333, 0.047982667, 0.060705333, 0.081504, 0.11415333, 0.16488133, 0.24370133, 0.36617867, 0.55652667, 1.312204", \
            "0.040141333, 0.042602667, 0.046664, 0.053376, 0.064577333, 0.083282667, 0.11430533, 0.16489467, 0.2437, 0.36619333, 0.55653067, 1.3122013", \
            "0.051073333, 0.054414667, 0.059218667, 0.065810667, 0.075192, 0.091312, 0.11902133, 0.16591867, 0.243724, 0.36621467, 0.55654667, 1.3122133", \
            "0.065837333, 0.069932, 0.07576, 0.083870667, 0.094998667, 0.109764, 0.13335467, 0.17482667, 0.24629733, 0.36622933, 0.556584, 1.312212", \
            "0.085598667, 0.090772, 0.098073333, 0.10813333, 0.12167067, 0.13969067, 0.16349067, 0.198632, 0.26147467, 0.371172, 0.556588, 1.3122147", \
            "0.11126, 0.11798, 0.12738267, 0.14022533, 0.157284, 0.17956267, 0.20833067, 0.24580267, 0.29943867, 0.39554933, 0.56486533, 1.3122733", \
            "0.14384267, 0.152588, 0.16485467, 0.18159867, 0.20375333, 0.23218933, 0.26820533, 0.31373733, 0.37206533, 0.45462, 0.60284, 1.3122533", \
            "0.18462667, 0.196, 0.21202667, 0.23396, 0.26293333, 0.30010667, 0.34646667, 0.40388, 0.4752, 0.56581333, 0.69349333, 1.3315333") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.026638, 0.030671867, 0.036939733, 0.046672667, 0.0617828, 0.0852456, 0.12168573, 0.17830227, 0.26628707, 0.40304533, 0.615624, 1.4597533", \
            "0.026658133, 0.030686667, 0.036951467, 0.046679067, 0.061787467, 0.085248267, 0.12168627, 0.17830347, 0.266288, 0.403044, 0.615624, 1.4597627", \
            "0.0277688, 0.031486, 0.0373748, 0.046849333, 0.0618348, 0.085263733, 0.1216952, 0.17830667, 0.266292, 0.403048, 0.61562533, 1.4597547", \
            "0.030945867, 0.034338533, 0.039838933, 0.048696, 0.062856, 0.085462667, 0.121712, 0.178308, 0.266292, 0.403052, 0.615628, 1.4597627", \
            "0.036333333, 0.039994667, 0.045549333, 0.053428, 0.066521333, 0.088006667, 0.12269067, 0.178356, 0.266308, 0.40306267, 0.61563467, 1.4597627", \
            "0.044158667, 0.047950667, 0.053668, 0.062296, 0.075350667, 0.094670667, 0.12717067, 0.18050267, 0.26640267, 0.403072, 0.615648, 1.4597653", \
            "0.055850667, 0.060037333, 0.066242667, 0.075381333, 0.088824, 0.10886133, 0.13875867, 0.188136, 0.27022533, 0.403444, 0.61564667, 1.4597733", \
            "0.072253333, 0.077084, 0.084162667, 0.0944, 0.10908133, 0.13017467, 0.16104667, 0.20724933, 0.28275067, 0.40952267, 0.61636933, 1.45978", \
            "0.094590667, 0.10032533, 0.10868267, 0.120644, 0.137464, 0.161016, 0.19411333, 0.241804, 0.31312667, 0.42935867, 0.62576533, 1.4598907", \
            "0.124604, 0.13150133, 0.14154133, 0.15586933, 0.17583333, 0.20324133, 0.24072133, 0.29249333, 0.36644133, 0.47655733, 0.65648667, 1.4611867", \
            "0.164508, 0.17281467, 0.185, 0.20237333, 0.2266, 0.25952, 0.30369333, 0.36296, 0.44381333, 0.55824, 0.72869333, 1.4822533") ;
        }
      }
      timing () {
        related_pin : "C" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0334549, 0.0356326, 0.0389409, 0.0439567, 0.0515671, 0.0631504, 0.0808646, 0.108091, 0.150111, 0.215155, 0.316024, 0.715885", \
            "0.0376064, 0.039808, 0.0431471, 0.0482004, 0.0558513, 0.0674737, 0.0852232, 0.112478, 0.15452, 0.21958, 0.320461, 0.720334", \
            "0.0477587, 0.0499782, 0.0533463, 0.058443, 0.0661503, 0.0778355, 0.0956562, 0.122976, 0.165073, 0.230176, 0.331088, 0.730997", \
            "0.0573944, 0.0595917, 0.062945, 0.0680412, 0.0757626, 0.0874761, 0.105326, 0.132685, 0.174821, 0.239957, 0.340895, 0.740836", \
            "0.0722526, 0.0745826, 0.0779198, 0.0828749, 0.0905415, 0.102251, 0.120122, 0.147508, 0.189677, 0.254851, 0.355822, 0.755806", \
            "0.0915155, 0.0944248, 0.0986716, 0.104734, 0.113194, 0.124898, 0.142737, 0.170133, 0.212322, 0.27752, 0.378524, 0.778562", \
            "0.115944, 0.119628, 0.125012, 0.132691, 0.143393, 0.157949, 0.177305, 0.204639, 0.246827, 0.312033, 0.413049, 0.813137", \
            "0.146693, 0.151377, 0.15823, 0.168038, 0.181708, 0.20026, 0.224852, 0.256761, 0.299375, 0.36457, 0.465577, 0.865673", \
            "0.185184, 0.191162, 0.199908, 0.212426, 0.229944, 0.253735, 0.285236, 0.32596, 0.377652, 0.4445, 0.545478, 0.9455", \
            "0.233419, 0.240975, 0.252074, 0.268021, 0.290388, 0.32092, 0.361375, 0.413648, 0.479792, 0.562327, 0.666975, 1.0669", \
            "0.29434, 0.303772, 0.317673, 0.337809, 0.36614, 0.405068, 0.456895, 0.524104, 0.6091, 0.714802, 0.845027, 1.25141") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.033149, 0.0356378, 0.0394071, 0.0451221, 0.0538283, 0.0671773, 0.0877636, 0.119635, 0.169082, 0.245883, 0.365225, 0.839043", \
            "0.0357016, 0.0382648, 0.0421443, 0.0480019, 0.0568687, 0.070373, 0.0910914, 0.123064, 0.172585, 0.249437, 0.368813, 0.842668", \
            "0.0414284, 0.0439963, 0.0479019, 0.0538323, 0.0628323, 0.0765189, 0.0974306, 0.129578, 0.179239, 0.256193, 0.375642, 0.849579", \
            "0.046118, 0.0488546, 0.0529211, 0.0589029, 0.0679219, 0.0816597, 0.102665, 0.134917, 0.184676, 0.26171, 0.381218, 0.855225", \
            "0.0520045, 0.0549417, 0.0593164, 0.0657933, 0.075345, 0.089263, 0.110328, 0.142683, 0.192553, 0.269687, 0.389276, 0.863383", \
            "0.0593867, 0.0627093, 0.0675812, 0.0746752, 0.0849827, 0.0999788, 0.121829, 0.15428, 0.204271, 0.281527, 0.401224, 0.875475", \
            "0.0678441, 0.0718673, 0.0776653, 0.085898, 0.0975125, 0.11398, 0.137565, 0.171693, 0.221955, 0.299362, 0.4192, 0.893657", \
            "0.0764421, 0.0815121, 0.0887634, 0.0989131, 0.11286, 0.131887, 0.158155, 0.195194, 0.248359, 0.326358, 0.446389, 0.921152", \
            "0.0838144, 0.0903051, 0.0995548, 0.112422, 0.129906, 0.153226, 0.184136, 0.225816, 0.2838, 0.366508, 0.48757, 0.962796", \
            "0.0878966, 0.0962614, 0.108145, 0.124614, 0.146872, 0.176282, 0.214536, 0.264115, 0.329779, 0.420234, 0.548711, 1.02589", \
            "0.085731, 0.0964984, 0.111762, 0.132855, 0.161269, 0.198654, 0.246916, 0.308472, 0.387009, 0.489777, 0.630457, 1.12138") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.036912133, 0.040533067, 0.046143067, 0.054839333, 0.068334267, 0.089301867, 0.12190147, 0.17260053, 0.25142587, 0.37395067, 0.56437467, 1.3202587", \
            "0.036912533, 0.040533467, 0.046144267, 0.054840933, 0.068336533, 0.0893028, 0.1219036, 0.17260147, 0.25142667, 0.37395067, 0.56437467, 1.320264", \
            "0.036572267, 0.040309867, 0.0460244, 0.054790533, 0.068330133, 0.0893136, 0.12191173, 0.17260667, 0.251428, 0.37395333, 0.564376, 1.3202587", \
            "0.037936, 0.041288, 0.046553333, 0.054897333, 0.068182667, 0.089286667, 0.12191733, 0.17260933, 0.251436, 0.37395467, 0.564376, 1.32026", \
            "0.043548, 0.046454667, 0.051106667, 0.058553333, 0.070582667, 0.090098667, 0.12187467, 0.17260933, 0.251432, 0.373968, 0.56437733, 1.3202613", \
            "0.054816, 0.058006667, 0.062485333, 0.068756, 0.079141333, 0.096444, 0.125276, 0.17314267, 0.25146, 0.373968, 0.564388, 1.3202547", \
            "0.069644, 0.073521333, 0.079089333, 0.08694, 0.097828, 0.11269333, 0.137748, 0.18067867, 0.25330267, 0.37398, 0.564424, 1.320276", \
            "0.089865333, 0.094673333, 0.101584, 0.11122133, 0.124408, 0.14214133, 0.16566267, 0.20248533, 0.26705067, 0.37811067, 0.56446, 1.320308", \
            "0.116632, 0.12279867, 0.131544, 0.14371067, 0.16018667, 0.18199067, 0.21048, 0.24784933, 0.30296, 0.40100533, 0.571792, 1.32036", \
            "0.15106267, 0.159084, 0.17046133, 0.18614933, 0.20728933, 0.234916, 0.27038, 0.315624, 0.373972, 0.45805333, 0.60838667, 1.3203467", \
            "0.19442667, 0.20484, 0.21966667, 0.24021333, 0.26781333, 0.30364, 0.34902667, 0.40590667, 0.47705333, 0.56764, 0.69684, 1.3388") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.026639067, 0.030673333, 0.036940533, 0.046672933, 0.0617832, 0.085245467, 0.12168573, 0.17830173, 0.26628773, 0.40304533, 0.615624, 1.45976", \
            "0.026656533, 0.030686533, 0.03695, 0.046677467, 0.061784667, 0.085246533, 0.12168773, 0.17830253, 0.266288, 0.40304667, 0.61562533, 1.4597573", \
            "0.027112267, 0.031004133, 0.037123733, 0.046752933, 0.0618132, 0.085259333, 0.12169333, 0.17830533, 0.26629333, 0.403048, 0.61562667, 1.4597547", \
            "0.0291044, 0.0327584, 0.038568, 0.04778, 0.062334667, 0.085365333, 0.12171067, 0.17831733, 0.26629733, 0.403048, 0.615628, 1.45976", \
            "0.032814667, 0.036517333, 0.042248, 0.050872, 0.064768, 0.087026667, 0.12236933, 0.17835333, 0.266312, 0.40305867, 0.61563067, 1.459764", \
            "0.038630667, 0.042293333, 0.047997333, 0.056852, 0.070568, 0.091568, 0.12557333, 0.18003467, 0.26651867, 0.403084, 0.61563333, 1.4597627", \
            "0.048254667, 0.051964, 0.057678667, 0.066488, 0.080088, 0.10114, 0.13360667, 0.18561467, 0.26964533, 0.40367867, 0.61565333, 1.459776", \
            "0.062870667, 0.066861333, 0.0729, 0.081989333, 0.095704, 0.11665067, 0.14893333, 0.19907067, 0.278892, 0.40889333, 0.61678933, 1.4597987", \
            "0.083861333, 0.088389333, 0.095129333, 0.10508667, 0.11968667, 0.141216, 0.17354933, 0.22324533, 0.30052267, 0.42368267, 0.62505067, 1.4598467", \
            "0.11341333, 0.118648, 0.12643867, 0.13781333, 0.15419733, 0.17760667, 0.21144133, 0.26158133, 0.33821067, 0.45749333, 0.64815333, 1.4625733", \
            "0.15470933, 0.16073333, 0.16978133, 0.18306667, 0.20209333, 0.22885333, 0.26630667, 0.31944, 0.3972, 0.51569333, 0.70021333, 1.4820267") ;
        }
      }
    }
  }

  cell ("sky130_fd_sc_hdll__inv_8") {
    area : 12.512 ;
    cell_leakage_power : 0.0029326425 ;
    leakage_power () {
      when : "!A" ;
      value : 0.000806605 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.00505868 ;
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
      capacitance : 0.01801825 ;
      rise_capacitance : 0.018149778 ;
      fall_capacitance : 0.017886722 ;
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
          values ("0.0122589, 0.0136094, 0.0151521, 0.0178487, 0.0198589, 0.0224914, 0.0304735, 0.0444314, 0.0693747, 0.114593, 0.197103, 0.348025, 0.624305", \
            "0.0168064, 0.0180065, 0.0194072, 0.0219221, 0.0238428, 0.0264021, 0.034341, 0.048415, 0.0735549, 0.118956, 0.201598, 0.352603, 0.628932", \
            "0.0254691, 0.0273208, 0.0292602, 0.0323319, 0.0343019, 0.03674, 0.044454, 0.0584085, 0.0836043, 0.129188, 0.212026, 0.363182, 0.639611", \
            "0.0311671, 0.0335479, 0.0360355, 0.0399569, 0.0426175, 0.0458407, 0.0541547, 0.0679779, 0.0930988, 0.138706, 0.221635, 0.37289, 0.649395", \
            "0.0382019, 0.0412833, 0.0444991, 0.0495592, 0.0529818, 0.0571159, 0.0678999, 0.0827972, 0.107791, 0.15334, 0.236315, 0.387667, 0.664263", \
            "0.0468398, 0.0508216, 0.0549816, 0.0615311, 0.0659587, 0.0713001, 0.0851743, 0.1042, 0.130395, 0.175825, 0.258756, 0.410174, 0.686867", \
            "0.0575217, 0.0626073, 0.0679432, 0.0763787, 0.0820978, 0.0890002, 0.106926, 0.131388, 0.16404, 0.210267, 0.293089, 0.444481, 0.721246", \
            "0.0711003, 0.0774501, 0.0841692, 0.0948748, 0.10218, 0.111037, 0.13414, 0.1657, 0.207602, 0.262662, 0.345516, 0.496801, 0.773553", \
            "0.0889995, 0.0967509, 0.105013, 0.118316, 0.127477, 0.138662, 0.16813, 0.208743, 0.26273, 0.33318, 0.425438, 0.576562, 0.85318", \
            "0.113288, 0.122598, 0.132583, 0.148788, 0.160043, 0.173889, 0.210862, 0.262621, 0.332062, 0.422705, 0.539891, 0.698007, 0.974425", \
            "0.128714, 0.138874, 0.149799, 0.167586, 0.179985, 0.195285, 0.2364, 0.294515, 0.373066, 0.475904, 0.608629, 0.780694, 1.05703", \
            "0.146953, 0.158022, 0.169946, 0.189418, 0.203026, 0.219868, 0.265392, 0.330357, 0.418971, 0.535569, 0.686068, 0.879928, 1.15893") ;
        }
        cell_fall ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0083663, 0.0090384, 0.00980512, 0.0111433, 0.0121393, 0.0134417, 0.0173868, 0.0242987, 0.0366936, 0.0592184, 0.100365, 0.175658, 0.313511", \
            "0.011258, 0.0121474, 0.0130957, 0.0146006, 0.0155884, 0.0168978, 0.0209082, 0.0279231, 0.0404115, 0.0630009, 0.104187, 0.179503, 0.317368", \
            "0.0148124, 0.0162023, 0.0176843, 0.0200707, 0.0217147, 0.0237237, 0.0290445, 0.0365341, 0.0490985, 0.0717704, 0.11302, 0.188375, 0.326264", \
            "0.0167437, 0.0184934, 0.0203556, 0.0233497, 0.0254117, 0.027933, 0.0346218, 0.0440142, 0.0571696, 0.0798583, 0.121132, 0.196511, 0.334414", \
            "0.0185516, 0.0207627, 0.0231124, 0.0268823, 0.0294758, 0.0326451, 0.0410543, 0.0528665, 0.069063, 0.0922306, 0.133498, 0.208885, 0.3468", \
            "0.0198941, 0.0226937, 0.0256641, 0.0304253, 0.0336961, 0.0376909, 0.0482779, 0.0631415, 0.0834862, 0.11101, 0.152381, 0.22773, 0.365634", \
            "0.0202032, 0.02375, 0.0275093, 0.0335273, 0.037658, 0.0427009, 0.0560547, 0.0747781, 0.10037, 0.134863, 0.181264, 0.256467, 0.394293", \
            "0.018559, 0.023053, 0.0278093, 0.0354147, 0.0406317, 0.0469982, 0.0638512, 0.0874626, 0.11969, 0.163023, 0.220978, 0.300352, 0.437959", \
            "0.0135401, 0.0192162, 0.0252194, 0.0348114, 0.0413912, 0.0494179, 0.0706684, 0.100451, 0.141078, 0.1956, 0.268262, 0.36513, 0.504572", \
            "0.00299154, 0.0101093, 0.0176419, 0.0296891, 0.037956, 0.048047, 0.0747828, 0.1123, 0.163519, 0.232213, 0.323533, 0.444724, 0.606209", \
            "-0.0053226, 0.00261981, 0.0110337, 0.0244993, 0.0337478, 0.0450436, 0.0749962, 0.117064, 0.174552, 0.251675, 0.354128, 0.48985, 0.670182", \
            "-0.0163699, -0.00752883, 0.00184358, 0.0168702, 0.0271989, 0.0398247, 0.0733459, 0.12048, 0.184978, 0.27156, 0.386528, 0.538614, 0.740225") ;
        }
        rise_transition ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0089061333, 0.010814133, 0.013076133, 0.017218533, 0.02044, 0.024798, 0.038666, 0.064046933, 0.11050947, 0.1955836, 0.35136973, 0.63665467, 1.1590947", \
            "0.0089933333, 0.010818667, 0.013075867, 0.017217067, 0.0204404, 0.024799467, 0.038670933, 0.064047333, 0.11051133, 0.19558373, 0.35137067, 0.63665333, 1.1590893", \
            "0.0154996, 0.016856, 0.018007067, 0.020690533, 0.023077733, 0.026573333, 0.038916667, 0.064050933, 0.11051853, 0.195588, 0.35136933, 0.636656, 1.1590893", \
            "0.019045067, 0.021188667, 0.023462133, 0.027136533, 0.0289156, 0.0316532, 0.04212, 0.064650667, 0.11052533, 0.195596, 0.35137733, 0.63665733, 1.1590973", \
            "0.024389333, 0.026990667, 0.029716, 0.034057333, 0.037054667, 0.040752, 0.049958667, 0.069290667, 0.111184, 0.1956, 0.35138133, 0.63666133, 1.1591027", \
            "0.031732, 0.035016, 0.038424, 0.043776, 0.047409333, 0.051830667, 0.063665333, 0.080744, 0.11728533, 0.19595333, 0.35140267, 0.63667467, 1.1590987", \
            "0.041245333, 0.045513333, 0.049928, 0.056766667, 0.061346667, 0.066861333, 0.081290667, 0.10180133, 0.133264, 0.20308, 0.35141467, 0.63668933, 1.1591187", \
            "0.053225333, 0.058777333, 0.06452, 0.073464, 0.079433333, 0.086550667, 0.10483067, 0.129908, 0.164988, 0.22440133, 0.35820267, 0.63672, 1.1591293", \
            "0.068484, 0.075466667, 0.082809333, 0.094410667, 0.10221467, 0.11155733, 0.13539467, 0.167248, 0.20999733, 0.269484, 0.38515333, 0.64108133, 1.1592307", \
            "0.08858, 0.097052, 0.10612533, 0.120728, 0.13072133, 0.142832, 0.17407467, 0.215688, 0.26983067, 0.34192133, 0.44700667, 0.67245333, 1.1603333", \
            "0.10119733, 0.11040667, 0.12036667, 0.136528, 0.14771867, 0.16134933, 0.19688133, 0.24458667, 0.30626667, 0.38664, 0.49692, 0.70530667, 1.1695867", \
            "0.11606667, 0.12604, 0.13688, 0.15464, 0.16702667, 0.18222667, 0.22242667, 0.27705333, 0.34757333, 0.43809333, 0.55928, 0.75446667, 1.1919467") ;
        }
        fall_transition ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0036909333, 0.0045650667, 0.0056044, 0.0075118667, 0.0089968, 0.011006267, 0.017410267, 0.0291336, 0.0506032, 0.0899212, 0.16192293, 0.29378133, 0.53525333", \
            "0.0054490667, 0.0062372, 0.0069138667, 0.0083473333, 0.0095713333, 0.011328533, 0.017410533, 0.029134267, 0.050606267, 0.0899224, 0.16192373, 0.29378133, 0.53525333", \
            "0.0091930667, 0.010404133, 0.0116808, 0.013735733, 0.01516, 0.016921067, 0.0216144, 0.031004533, 0.0508032, 0.0899352, 0.1619304, 0.29378533, 0.53525467", \
            "0.012278267, 0.013800267, 0.015390133, 0.0179144, 0.019646267, 0.021771467, 0.0275152, 0.0359948, 0.053387067, 0.090084, 0.16194, 0.29378533, 0.53525467", \
            "0.016457867, 0.018401067, 0.020414667, 0.023581333, 0.025730667, 0.028342667, 0.035317333, 0.045394667, 0.060657333, 0.093386667, 0.16193733, 0.29379867, 0.53525733", \
            "0.022078667, 0.024572, 0.027149333, 0.031166667, 0.033873333, 0.037145333, 0.045754667, 0.057973333, 0.0753, 0.10343733, 0.16546667, 0.29382667, 0.53527733", \
            "0.029676, 0.032870667, 0.036164, 0.04128, 0.044714667, 0.048848, 0.059622667, 0.074672, 0.095645333, 0.12511733, 0.178588, 0.296492, 0.535308", \
            "0.040061333, 0.04412, 0.048304, 0.0548, 0.059162667, 0.0644, 0.077986667, 0.096750667, 0.122504, 0.15808, 0.208676, 0.31246267, 0.53631733", \
            "0.054357333, 0.059478667, 0.06476, 0.072990667, 0.078506667, 0.085138667, 0.10231733, 0.12589733, 0.157896, 0.201444, 0.26148, 0.35282133, 0.55360533", \
            "0.074122667, 0.080532, 0.087177333, 0.09756, 0.104536, 0.11293333, 0.13466667, 0.164432, 0.20451733, 0.25844667, 0.33166933, 0.43280133, 0.605588", \
            "0.086710667, 0.093861333, 0.101288, 0.11294667, 0.12079067, 0.13023733, 0.154712, 0.18816533, 0.233124, 0.29334267, 0.37461067, 0.48588, 0.65204", \
            "0.101596, 0.10952667, 0.117832, 0.13089467, 0.13970267, 0.15032667, 0.17788667, 0.21552533, 0.26604, 0.3334, 0.42373333, 0.54662667, 0.71769333") ;
        }
      }
    }
  }
}
