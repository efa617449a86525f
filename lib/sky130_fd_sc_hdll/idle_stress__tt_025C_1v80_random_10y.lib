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
    cell_leakage_power : 0.0003338273 ;
    leakage_power () {
      when : "!A&!B&!C" ;
      value : 4.23864e-05 ;
    }
    leakage_power () {
      when : "!A&!B&C" ;
      value : 4.24894e-05 ;
    }
    leakage_power () {
      when : "!A&B&!C" ;
      value : 5.01942e-05 ;
    }
    leakage_power () {
      when : "!A&B&C" ;
      value : 7.07372e-05 ;
    }
    leakage_power () {
      when : "A&!B&!C" ;
      value : 8.08197e-05 ;
    }
    leakage_power () {
      when : "A&!B&C" ;
      value : 9.86445e-05 ;
    }
    leakage_power () {
      when : "A&B&!C" ;
      value : 0.000138327 ;
    }
    leakage_power () {
      when : "A&B&C" ;
      value : 0.00214702 ;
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
      capacitance : 0.0022148917 ;
      rise_capacitance : 0.0022142 ;
      fall_capacitance : 0.0022155833 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B") {
      direction : input ;
      capacitance : 0.0021715944 ;
      rise_capacitance : 0.0021867611 ;
      fall_capacitance : 0.0021564278 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("C") {
      direction : input ;
      capacitance : 0.0021663611 ;
      rise_capacitance : 0.00218445 ;
      fall_capacitance : 0.0021482722 ;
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
          values ("0.0217148, 0.0241261, 0.0277051, 0.0330141, 0.0409555, 0.0529898, 0.071427, 0.0998673, 0.143913, 0.212268, 0.318448, 0.739927", \
            "0.0257214, 0.0280975, 0.0316887, 0.037083, 0.0451794, 0.0573949, 0.0759992, 0.104581, 0.148736, 0.21717, 0.323404, 0.744943", \
            "0.0361423, 0.0383925, 0.0418601, 0.0471747, 0.0552804, 0.0676106, 0.0864011, 0.115182, 0.159514, 0.228088, 0.334428, 0.75609", \
            "0.0452177, 0.0479588, 0.0516747, 0.0568837, 0.0649075, 0.0772108, 0.0960445, 0.124914, 0.169358, 0.23803, 0.34445, 0.766215", \
            "0.0565105, 0.0600099, 0.0648583, 0.071397, 0.0798951, 0.0921006, 0.110903, 0.139818, 0.184355, 0.25314, 0.359658, 0.78156", \
            "0.070832, 0.0753461, 0.0815864, 0.0899725, 0.100952, 0.115038, 0.133805, 0.16269, 0.207267, 0.276138, 0.382771, 0.804847", \
            "0.088866, 0.09472, 0.102806, 0.113649, 0.127795, 0.145842, 0.168498, 0.197765, 0.242311, 0.311227, 0.417935, 0.840212", \
            "0.111492, 0.119075, 0.12956, 0.143624, 0.161953, 0.185257, 0.214355, 0.250287, 0.295888, 0.364762, 0.47151, 0.89395", \
            "0.139942, 0.149689, 0.16321, 0.181405, 0.205164, 0.235371, 0.272982, 0.319185, 0.375574, 0.446435, 0.553125, 0.975639", \
            "0.176115, 0.18846, 0.20569, 0.229021, 0.259652, 0.298749, 0.34749, 0.407245, 0.479773, 0.567572, 0.677462, 1.0999", \
            "0.222939, 0.23832, 0.259925, 0.289413, 0.328482, 0.378736, 0.441734, 0.519127, 0.612945, 0.725902, 0.861901, 1.2889") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0246749, 0.0272799, 0.0312157, 0.037156, 0.0461611, 0.0599196, 0.0810953, 0.113848, 0.164644, 0.243525, 0.366092, 0.852697", \
            "0.0267983, 0.0294718, 0.0335191, 0.0396163, 0.0488088, 0.0627543, 0.0840903, 0.116966, 0.16785, 0.246791, 0.369399, 0.856047", \
            "0.0337706, 0.0362888, 0.0402505, 0.0463651, 0.0556756, 0.0698098, 0.0913646, 0.124442, 0.175488, 0.254549, 0.37724, 0.863983", \
            "0.039578, 0.0426802, 0.0471087, 0.0532282, 0.0624402, 0.0765972, 0.0982288, 0.131414, 0.182565, 0.261713, 0.38447, 0.87129", \
            "0.0462833, 0.0500679, 0.0554562, 0.0629569, 0.0731875, 0.0872759, 0.108905, 0.142153, 0.193397, 0.272643, 0.395479, 0.882402", \
            "0.0538017, 0.0584651, 0.0650863, 0.0742768, 0.0867529, 0.103398, 0.125534, 0.158734, 0.210014, 0.289332, 0.412249, 0.899293", \
            "0.0617871, 0.0675769, 0.0757798, 0.0871336, 0.102493, 0.122881, 0.149571, 0.1844, 0.235564, 0.314867, 0.437824, 0.924976", \
            "0.0695931, 0.0768088, 0.0870234, 0.101132, 0.120168, 0.145334, 0.178103, 0.220396, 0.274944, 0.354031, 0.476893, 0.964053", \
            "0.0761488, 0.0851397, 0.0978658, 0.115437, 0.139119, 0.170353, 0.210867, 0.262853, 0.329223, 0.414225, 0.536718, 1.02357", \
            "0.0797648, 0.0909262, 0.106735, 0.128583, 0.158045, 0.196899, 0.247203, 0.311502, 0.393128, 0.496593, 0.628504, 1.11436", \
            "0.0777839, 0.0915705, 0.11111, 0.138161, 0.174694, 0.222952, 0.285478, 0.365321, 0.466319, 0.593568, 0.754083, 1.25314") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0220548, 0.025818933, 0.0316696, 0.040764667, 0.054901067, 0.0768712, 0.11102, 0.16410027, 0.24661107, 0.374872, 0.57425733, 1.3660293", \
            "0.0220536, 0.025818667, 0.031670667, 0.040768533, 0.054903333, 0.076872, 0.11102027, 0.1641016, 0.24661147, 0.37487333, 0.57425867, 1.3660267", \
            "0.023661067, 0.026799067, 0.032003067, 0.0407684, 0.0549068, 0.076874267, 0.11102493, 0.164104, 0.246616, 0.374876, 0.57425867, 1.366028", \
            "0.028751067, 0.0312172, 0.0355132, 0.042922667, 0.055558667, 0.07688, 0.11102933, 0.16411467, 0.246616, 0.37487867, 0.57426267, 1.3660213", \
            "0.037468, 0.040397333, 0.043913333, 0.049806667, 0.06046, 0.079202667, 0.11122, 0.16412133, 0.24661733, 0.37487733, 0.574264, 1.3660307", \
            "0.048224, 0.051708, 0.05666, 0.063548, 0.072424, 0.088042667, 0.11618533, 0.16497333, 0.24663867, 0.37490667, 0.57426933, 1.3660213", \
            "0.063013333, 0.067316, 0.073353333, 0.081636, 0.092836, 0.10753733, 0.13087067, 0.17365067, 0.24859333, 0.374912, 0.57430933, 1.366044", \
            "0.082725333, 0.08824, 0.095872, 0.10618133, 0.11985067, 0.137872, 0.161552, 0.19704133, 0.26265467, 0.37843867, 0.57429733, 1.3660627", \
            "0.10828533, 0.11554267, 0.125492, 0.13877467, 0.156084, 0.178372, 0.206956, 0.24415333, 0.299, 0.400396, 0.58001867, 1.3661173", \
            "0.14085467, 0.15042667, 0.16363333, 0.18114667, 0.203712, 0.23222, 0.267932, 0.31298667, 0.370812, 0.45610667, 0.61349333, 1.36616", \
            "0.18234667, 0.1948, 0.21208, 0.23522667, 0.26506667, 0.30250667, 0.34853333, 0.40504, 0.47545333, 0.56512, 0.69792, 1.3784133") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.027022133, 0.0311736, 0.0376112, 0.047591867, 0.063072133, 0.087097467, 0.12440653, 0.18237013, 0.27245093, 0.412464, 0.630104, 1.4943293", \
            "0.0268876, 0.031086533, 0.037566667, 0.047572667, 0.063070533, 0.087099067, 0.12440707, 0.18237213, 0.27245173, 0.412464, 0.630104, 1.4943333", \
            "0.028215733, 0.0318944, 0.037817467, 0.047380933, 0.0629076, 0.0870852, 0.1244136, 0.18237467, 0.272456, 0.41246667, 0.63010533, 1.4943373", \
            "0.033096267, 0.036235467, 0.0413908, 0.049881333, 0.063926667, 0.087004, 0.12439067, 0.18238667, 0.27246133, 0.41247067, 0.63010667, 1.494328", \
            "0.038837333, 0.043078667, 0.049312, 0.057142667, 0.069453333, 0.090245333, 0.12505467, 0.18235867, 0.27247333, 0.41247333, 0.63010933, 1.494328", \
            "0.047558667, 0.052157333, 0.058841333, 0.068461333, 0.08212, 0.10036267, 0.131492, 0.18443067, 0.272428, 0.41250133, 0.63012267, 1.49434", \
            "0.060250667, 0.065566667, 0.073164, 0.083885333, 0.098884, 0.119864, 0.14848533, 0.19566, 0.27676667, 0.41252133, 0.63016, 1.494352", \
            "0.077448, 0.083925333, 0.093024, 0.10558533, 0.122772, 0.14627467, 0.17852267, 0.22289333, 0.29507733, 0.420092, 0.630208, 1.4943573", \
            "0.10007333, 0.108156, 0.11941067, 0.13476133, 0.15532933, 0.18272667, 0.21940533, 0.269124, 0.33768933, 0.44899467, 0.64243467, 1.4944307", \
            "0.129624, 0.13976667, 0.153872, 0.17301333, 0.19838667, 0.23162267, 0.27496533, 0.33203333, 0.40867467, 0.514488, 0.68689733, 1.4946533", \
            "0.1684, 0.18108, 0.19873067, 0.22272267, 0.25448, 0.29566667, 0.34856, 0.41648, 0.50512, 0.62325333, 0.7868, 1.5224667") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0302817, 0.0324606, 0.0357877, 0.0408661, 0.0486349, 0.0605609, 0.078941, 0.10736, 0.151402, 0.219751, 0.325907, 0.747202", \
            "0.0343055, 0.0365352, 0.0399318, 0.0451013, 0.0529751, 0.065008, 0.083485, 0.111984, 0.156086, 0.224479, 0.330664, 0.751993", \
            "0.0444455, 0.0466797, 0.0500979, 0.0553148, 0.063272, 0.0754221, 0.0940379, 0.122674, 0.166893, 0.235378, 0.341631, 0.763039", \
            "0.0542277, 0.0564317, 0.0598221, 0.0650209, 0.072974, 0.0851494, 0.103815, 0.132521, 0.176817, 0.24537, 0.351676, 0.773152", \
            "0.0684229, 0.0710404, 0.0748204, 0.0800862, 0.0879916, 0.100145, 0.118823, 0.147575, 0.191939, 0.260568, 0.366942, 0.788509", \
            "0.0865192, 0.0898561, 0.0946678, 0.101444, 0.110728, 0.123216, 0.141855, 0.170609, 0.215012, 0.283702, 0.39015, 0.811833", \
            "0.109565, 0.113864, 0.12005, 0.128744, 0.140634, 0.156474, 0.17712, 0.205838, 0.250231, 0.318952, 0.425445, 0.847262", \
            "0.138733, 0.144286, 0.152283, 0.163509, 0.178852, 0.199227, 0.225637, 0.259259, 0.303971, 0.372667, 0.479183, 0.901093", \
            "0.1755, 0.182654, 0.192992, 0.207513, 0.227372, 0.253724, 0.287787, 0.330898, 0.384726, 0.454505, 0.560987, 0.982899", \
            "0.221866, 0.231047, 0.244335, 0.263041, 0.288698, 0.322809, 0.36692, 0.422584, 0.491723, 0.576786, 0.685478, 1.10731", \
            "0.280795, 0.292421, 0.309315, 0.333215, 0.366118, 0.4101, 0.467146, 0.539214, 0.628569, 0.737884, 0.871044, 1.29648") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0312184, 0.0337605, 0.0376142, 0.0434637, 0.0523848, 0.0660764, 0.0872042, 0.119925, 0.170699, 0.249565, 0.372123, 0.858714", \
            "0.0338754, 0.036495, 0.0404595, 0.0464489, 0.0555253, 0.0693644, 0.0906162, 0.123431, 0.174273, 0.253187, 0.375776, 0.862401", \
            "0.0404588, 0.0430992, 0.047103, 0.0531742, 0.0623849, 0.0764, 0.0978353, 0.130813, 0.181782, 0.26079, 0.383444, 0.870143", \
            "0.0459807, 0.0489512, 0.0532772, 0.0594495, 0.0687062, 0.0827925, 0.104329, 0.137413, 0.188481, 0.267565, 0.390276, 0.877041", \
            "0.0530427, 0.0563516, 0.0611896, 0.0682063, 0.0783175, 0.0925842, 0.114223, 0.147434, 0.198626, 0.277816, 0.40061, 0.887476", \
            "0.061759, 0.0657401, 0.0714566, 0.0795336, 0.0908649, 0.106825, 0.129299, 0.162664, 0.21402, 0.293356, 0.416272, 0.903294", \
            "0.0715507, 0.0765232, 0.0836138, 0.0935033, 0.107038, 0.125402, 0.150588, 0.18577, 0.237365, 0.316921, 0.440016, 0.927282", \
            "0.0817452, 0.0880433, 0.0969929, 0.109406, 0.126232, 0.148621, 0.178198, 0.21784, 0.27266, 0.352595, 0.475983, 0.963654", \
            "0.0912177, 0.0992479, 0.110633, 0.126371, 0.147592, 0.175604, 0.212011, 0.25914, 0.32125, 0.406396, 0.530388, 1.01877", \
            "0.098168, 0.108419, 0.122934, 0.142956, 0.169878, 0.205251, 0.250896, 0.309159, 0.383489, 0.480333, 0.612324, 1.1022", \
            "0.0999833, 0.113006, 0.131434, 0.156847, 0.190984, 0.23576, 0.293354, 0.366413, 0.458446, 0.574692, 0.725132, 1.22826") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.030064933, 0.033844133, 0.039716133, 0.048836933, 0.0630076, 0.085023333, 0.11922533, 0.1723672, 0.2549348, 0.38323867, 0.582632, 1.374216", \
            "0.030068267, 0.0338496, 0.0397216, 0.04884, 0.063008533, 0.085024933, 0.11922573, 0.17236707, 0.25493413, 0.38323867, 0.582632, 1.3742053", \
            "0.0300344, 0.033832533, 0.039716267, 0.048840667, 0.063012267, 0.0850352, 0.11923547, 0.17237067, 0.25493867, 0.38324133, 0.58263067, 1.3742093", \
            "0.032518667, 0.035768, 0.040976, 0.049389333, 0.063018667, 0.085036, 0.119236, 0.17238, 0.254944, 0.38324267, 0.58263467, 1.3742053", \
            "0.039554667, 0.042254667, 0.046658667, 0.053941333, 0.066025333, 0.086086667, 0.11923867, 0.172392, 0.25495333, 0.38325333, 0.58263467, 1.374212", \
            "0.050761333, 0.054117333, 0.058934667, 0.065314667, 0.075470667, 0.092897333, 0.12268, 0.17276133, 0.25496533, 0.38326267, 0.58265467, 1.3742213", \
            "0.065612, 0.069704, 0.075538667, 0.083656, 0.094796, 0.109804, 0.13526, 0.17989867, 0.25628267, 0.383292, 0.582684, 1.374224", \
            "0.085788, 0.090934667, 0.098186667, 0.10819867, 0.121696, 0.139648, 0.163324, 0.20114933, 0.26879867, 0.386036, 0.58268533, 1.3742413", \
            "0.112584, 0.11919467, 0.12846933, 0.14115467, 0.15804267, 0.18007333, 0.208692, 0.24589733, 0.30306133, 0.40650933, 0.58761867, 1.3742867", \
            "0.147252, 0.15590933, 0.168072, 0.184548, 0.20621867, 0.23416267, 0.269616, 0.31466267, 0.37269467, 0.46010667, 0.61968, 1.37432", \
            "0.19128, 0.20270667, 0.21870667, 0.2404, 0.26890667, 0.3052, 0.35050667, 0.40676, 0.47709333, 0.56706667, 0.70198667, 1.3860133") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.02709, 0.031220933, 0.037638933, 0.047604267, 0.063075867, 0.087097067, 0.1244068, 0.1823712, 0.27245147, 0.41246533, 0.63010267, 1.4943333", \
            "0.027108267, 0.031233867, 0.037648667, 0.047610533, 0.063078533, 0.087100533, 0.12440733, 0.182372, 0.27245067, 0.41246533, 0.630104, 1.494328", \
            "0.028032133, 0.031858, 0.037968133, 0.047739733, 0.063121067, 0.0871152, 0.12441573, 0.18237733, 0.272456, 0.41246667, 0.63010533, 1.494336", \
            "0.031003067, 0.0345376, 0.040236, 0.049366667, 0.063933333, 0.087248, 0.12442933, 0.18237867, 0.27246, 0.41247067, 0.630108, 1.4943267", \
            "0.036322667, 0.04008, 0.045612, 0.053781333, 0.067349333, 0.089510667, 0.12517867, 0.18240667, 0.27247467, 0.41247733, 0.63011467, 1.494336", \
            "0.043956, 0.047821333, 0.053669333, 0.062488, 0.075697333, 0.095708, 0.12929733, 0.18418133, 0.27253333, 0.41248133, 0.63012933, 1.4943387", \
            "0.05552, 0.059766667, 0.066068, 0.075358667, 0.089048, 0.10951867, 0.14014533, 0.19120933, 0.27576133, 0.41265733, 0.63013867, 1.4943427", \
            "0.071924, 0.076797333, 0.083946667, 0.0943, 0.10915733, 0.13056667, 0.16202667, 0.20923867, 0.28733867, 0.41796667, 0.63048, 1.4943573", \
            "0.094509333, 0.100304, 0.108724, 0.12073733, 0.13766667, 0.161396, 0.19484133, 0.24334533, 0.31612933, 0.43632667, 0.63872267, 1.49446", \
            "0.12516133, 0.13216933, 0.142316, 0.15670667, 0.17670933, 0.20412267, 0.241736, 0.293964, 0.36886267, 0.481236, 0.66724667, 1.4952933", \
            "0.16637867, 0.17490133, 0.18725333, 0.20478667, 0.22904, 0.26188, 0.30593333, 0.36514667, 0.44641333, 0.56218667, 0.73610667, 1.5133867") ;
        }
      }
      timing () {
        related_pin : "C" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0350248, 0.0373139, 0.0407929, 0.046071, 0.0540841, 0.0662872, 0.0849579, 0.113663, 0.157975, 0.226573, 0.332958, 0.754687", \
            "0.0393006, 0.0416122, 0.0451222, 0.0504358, 0.0584881, 0.0707296, 0.0894345, 0.118168, 0.162501, 0.231114, 0.337511, 0.759252", \
            "0.0497309, 0.0520645, 0.0556054, 0.0609638, 0.069073, 0.0813787, 0.100155, 0.128953, 0.173341, 0.241996, 0.348423, 0.7702", \
            "0.059595, 0.0619174, 0.0654553, 0.0708183, 0.0789459, 0.0912814, 0.110088, 0.138927, 0.183354, 0.252043, 0.358496, 0.780305", \
            "0.0750408, 0.077343, 0.0807325, 0.08601, 0.0941078, 0.106449, 0.125282, 0.154148, 0.198612, 0.26734, 0.373827, 0.795681", \
            "0.0957042, 0.0986367, 0.102903, 0.108998, 0.117461, 0.129675, 0.148493, 0.177375, 0.221861, 0.290619, 0.397141, 0.819051", \
            "0.122193, 0.125917, 0.131342, 0.139072, 0.149836, 0.16446, 0.183945, 0.212791, 0.257281, 0.32605, 0.43259, 0.85456", \
            "0.155937, 0.160688, 0.167631, 0.177546, 0.191319, 0.210005, 0.234716, 0.266744, 0.311215, 0.379978, 0.486515, 0.908507", \
            "0.198691, 0.204777, 0.213693, 0.226436, 0.244174, 0.268231, 0.299969, 0.340898, 0.392792, 0.462018, 0.568529, 0.990472", \
            "0.252714, 0.2605, 0.271937, 0.288312, 0.311188, 0.342235, 0.383212, 0.435948, 0.502461, 0.585307, 0.693233, 1.11508", \
            "0.321163, 0.331067, 0.345609, 0.366571, 0.3959, 0.435889, 0.488824, 0.556993, 0.642838, 0.749179, 0.879907, 1.30449") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0337684, 0.0363129, 0.0401686, 0.0460199, 0.0549426, 0.0686354, 0.0897639, 0.122485, 0.173259, 0.252125, 0.374681, 0.861268", \
            "0.0364748, 0.0390966, 0.0430641, 0.049057, 0.0581362, 0.0719784, 0.0932323, 0.126049, 0.176892, 0.255805, 0.378393, 0.865014", \
            "0.0425005, 0.0451301, 0.0491307, 0.0552046, 0.0644241, 0.0784494, 0.0998918, 0.132876, 0.183851, 0.262862, 0.385518, 0.872215", \
            "0.0475373, 0.0503271, 0.0544378, 0.0605427, 0.069783, 0.0838661, 0.105403, 0.138493, 0.189562, 0.268647, 0.391359, 0.878122", \
            "0.0539097, 0.0568959, 0.0613477, 0.0679433, 0.0776668, 0.091861, 0.113465, 0.146656, 0.197837, 0.277019, 0.399807, 0.886664", \
            "0.0620633, 0.0654221, 0.0703565, 0.0775571, 0.0880399, 0.103312, 0.125551, 0.158834, 0.210134, 0.289439, 0.412329, 0.899322", \
            "0.0717375, 0.0757846, 0.081623, 0.0899293, 0.101687, 0.118412, 0.142417, 0.1772, 0.228679, 0.308135, 0.431164, 0.918354", \
            "0.0821417, 0.0872455, 0.0945428, 0.104755, 0.118801, 0.138024, 0.164675, 0.202361, 0.256545, 0.336417, 0.459643, 0.947129", \
            "0.0920339, 0.0985981, 0.107942, 0.120924, 0.138542, 0.162039, 0.193244, 0.235502, 0.29449, 0.378786, 0.502754, 0.990706", \
            "0.0993575, 0.107889, 0.119992, 0.136729, 0.159284, 0.189018, 0.22762, 0.277692, 0.344264, 0.436289, 0.567245, 1.05671", \
            "0.100864, 0.111995, 0.127748, 0.149449, 0.178558, 0.216682, 0.265674, 0.327942, 0.407325, 0.511546, 0.654693, 1.1566") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.038069467, 0.0418704, 0.0477588, 0.056881467, 0.071032933, 0.0930132, 0.1271824, 0.1803112, 0.26290853, 0.39128933, 0.59080933, 1.3827893", \
            "0.038071467, 0.0418736, 0.0477608, 0.056883067, 0.071036133, 0.0930128, 0.1271832, 0.18031333, 0.2629088, 0.39129067, 0.59080933, 1.3828", \
            "0.0378716, 0.0417444, 0.047692133, 0.0568552, 0.0710356, 0.0930244, 0.12718947, 0.18031467, 0.26291333, 0.391292, 0.59081067, 1.3828013", \
            "0.038561333, 0.042152, 0.0478, 0.056706667, 0.070945333, 0.093013333, 0.12720133, 0.180328, 0.262916, 0.391296, 0.590812, 1.3827947", \
            "0.043333333, 0.046497333, 0.051522667, 0.059544, 0.07244, 0.093309333, 0.12716667, 0.180328, 0.26293333, 0.39130533, 0.590816, 1.3828027", \
            "0.054304, 0.057528, 0.061741333, 0.068574667, 0.079813333, 0.098444, 0.129352, 0.18041467, 0.26294667, 0.39131867, 0.59081467, 1.3828027", \
            "0.069102667, 0.072992, 0.078590667, 0.086485333, 0.09722, 0.113036, 0.140068, 0.18616667, 0.263768, 0.391328, 0.59086267, 1.382808", \
            "0.089481333, 0.094312, 0.101228, 0.11086933, 0.12407067, 0.141836, 0.16568533, 0.20538267, 0.27482, 0.393508, 0.590896, 1.382856", \
            "0.11690533, 0.12304533, 0.13181867, 0.14393867, 0.16030933, 0.182032, 0.21046267, 0.247732, 0.30692933, 0.41246133, 0.59506933, 1.3829013", \
            "0.15301067, 0.16099733, 0.17229733, 0.18788533, 0.20874667, 0.23605333, 0.271152, 0.316148, 0.374228, 0.46385333, 0.62554667, 1.3828533", \
            "0.1994, 0.20985333, 0.22466667, 0.24504, 0.27226667, 0.30753333, 0.35208, 0.40805333, 0.47842667, 0.5686, 0.70572, 1.3938267") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0270916, 0.031221333, 0.037639333, 0.0476048, 0.063076133, 0.0870984, 0.12440573, 0.18237107, 0.27245147, 0.412464, 0.630104, 1.494328", \
            "0.027106267, 0.0312336, 0.0376488, 0.047608, 0.063079867, 0.0870992, 0.1244072, 0.1823712, 0.272452, 0.412464, 0.630104, 1.494324", \
            "0.027473333, 0.031481067, 0.037784133, 0.0476672, 0.063099333, 0.087112667, 0.124412, 0.18237333, 0.27245467, 0.41246667, 0.630104, 1.4943347", \
            "0.029311333, 0.033089333, 0.039076, 0.048548, 0.0635, 0.087178667, 0.124424, 0.18238667, 0.27245733, 0.412468, 0.63010533, 1.4943387", \
            "0.032925333, 0.036728, 0.042548, 0.051434667, 0.065765333, 0.088650667, 0.12493467, 0.18238933, 0.27247733, 0.41247067, 0.630112, 1.4943373", \
            "0.0385, 0.042278667, 0.048148, 0.057244, 0.071310667, 0.092897333, 0.12788667, 0.18381867, 0.27256133, 0.41250133, 0.63012267, 1.4943413", \
            "0.047836, 0.051645333, 0.057517333, 0.066572, 0.080549333, 0.102164, 0.13542533, 0.18900133, 0.27535733, 0.41287867, 0.63013867, 1.49434", \
            "0.06222, 0.066292, 0.072450667, 0.081737333, 0.095794667, 0.117272, 0.15039067, 0.201712, 0.28400533, 0.417548, 0.63095733, 1.4943893", \
            "0.0831, 0.087696, 0.094552, 0.10466133, 0.11950267, 0.14144933, 0.17451067, 0.22544, 0.304568, 0.43139333, 0.63836, 1.4944267", \
            "0.11269067, 0.118048, 0.12598533, 0.13752667, 0.15410533, 0.17780667, 0.21211867, 0.26320133, 0.34162933, 0.46381467, 0.66008933, 1.49632", \
            "0.15433333, 0.16058667, 0.16990667, 0.18344, 0.20270667, 0.22965333, 0.26736, 0.32097333, 0.40010667, 0.52109333, 0.71006667, 1.51392") ;
        }
      }
    }
  }

  cell ("sky130_fd_sc_hdll__inv_8") {
    area : 12.512 ;
    cell_leakage_power : 0.0031408565 ;
    leakage_power () {
      when : "!A" ;
      value : 0.000562063 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.00571965 ;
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
      capacitance : 0.017848417 ;
      rise_capacitance : 0.017979333 ;
      fall_capacitance : 0.0177175 ;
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
          values ("0.012776, 0.0142101, 0.0158436, 0.0186879, 0.0208034, 0.0235707, 0.031962, 0.046651, 0.0729281, 0.120589, 0.207572, 0.366685, 0.657968", \
            "0.0174149, 0.0186956, 0.0201846, 0.0228477, 0.0248763, 0.0275757, 0.0359377, 0.050754, 0.0772337, 0.125079, 0.212194, 0.37139, 0.662721", \
            "0.0268207, 0.0286807, 0.0306259, 0.033651, 0.0355696, 0.0381508, 0.0462984, 0.0610106, 0.0875607, 0.135597, 0.222912, 0.382261, 0.673691", \
            "0.0331259, 0.0355236, 0.0380242, 0.0419595, 0.0446258, 0.0478518, 0.0562334, 0.0708199, 0.0973026, 0.145371, 0.232784, 0.392234, 0.683741", \
            "0.0410097, 0.0441287, 0.0473764, 0.0524733, 0.0559154, 0.0600658, 0.0708739, 0.0860092, 0.112372, 0.160392, 0.247859, 0.407411, 0.699012", \
            "0.0508219, 0.0548861, 0.0591168, 0.0657515, 0.0702251, 0.0756088, 0.0895594, 0.108636, 0.13555, 0.183458, 0.270897, 0.430525, 0.722226", \
            "0.0630216, 0.0682928, 0.0737881, 0.0824223, 0.088243, 0.0952496, 0.113358, 0.137962, 0.170709, 0.218787, 0.306125, 0.465743, 0.757526", \
            "0.0783766, 0.0851093, 0.0921701, 0.103318, 0.110859, 0.119952, 0.143482, 0.175387, 0.21752, 0.272721, 0.359917, 0.519431, 0.81122", \
            "0.0982389, 0.106653, 0.115547, 0.129708, 0.13936, 0.151052, 0.181477, 0.222863, 0.277402, 0.348219, 0.441907, 0.601261, 0.892946", \
            "0.12475, 0.13505, 0.146013, 0.163639, 0.175765, 0.190549, 0.229441, 0.282878, 0.353563, 0.445023, 0.562754, 0.725865, 1.01734", \
            "0.141432, 0.152752, 0.164847, 0.184374, 0.197859, 0.214369, 0.258077, 0.318581, 0.398953, 0.503029, 0.636548, 0.810723, 1.10213", \
            "0.161056, 0.173458, 0.186749, 0.20829, 0.223229, 0.241586, 0.290479, 0.358744, 0.450003, 0.568438, 0.720124, 0.914751, 1.20664") ;
        }
        cell_fall ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.00849775, 0.00918474, 0.0099674, 0.0113312, 0.0123455, 0.013671, 0.0176884, 0.0247355, 0.0373865, 0.0603882, 0.102413, 0.179319, 0.320125", \
            "0.0115311, 0.0124265, 0.0133794, 0.0148644, 0.0158747, 0.017212, 0.0213016, 0.0284535, 0.041195, 0.0642581, 0.10632, 0.183246, 0.324064", \
            "0.0154304, 0.0168326, 0.0183265, 0.0207282, 0.0223798, 0.0243955, 0.0297233, 0.0372563, 0.0500795, 0.0732239, 0.115346, 0.192311, 0.333151", \
            "0.0176626, 0.0194315, 0.0213115, 0.0243294, 0.0264041, 0.0289387, 0.0356476, 0.0450456, 0.0583208, 0.081486, 0.123634, 0.200619, 0.341474", \
            "0.0199001, 0.0221456, 0.0245259, 0.028336, 0.0309513, 0.0341427, 0.0425914, 0.054428, 0.070629, 0.0941155, 0.136263, 0.213257, 0.354122", \
            "0.0218241, 0.0246876, 0.0277159, 0.0325523, 0.0358647, 0.0399014, 0.0505658, 0.0654863, 0.0858602, 0.113391, 0.155534, 0.232492, 0.373351", \
            "0.0228733, 0.0265365, 0.0304037, 0.0365669, 0.0407801, 0.0459074, 0.0594186, 0.0782666, 0.103937, 0.138471, 0.184993, 0.261824, 0.402607", \
            "0.0221244, 0.0268153, 0.0317613, 0.0396293, 0.0450024, 0.0515329, 0.0687117, 0.0925944, 0.125013, 0.168454, 0.22646, 0.306587, 0.447168", \
            "0.0181124, 0.0241088, 0.0304254, 0.0404678, 0.0473212, 0.0556465, 0.0775214, 0.107869, 0.148922, 0.203719, 0.276534, 0.373463, 0.515121", \
            "0.00860581, 0.0162233, 0.0242513, 0.0370236, 0.0457406, 0.0563368, 0.0841776, 0.122788, 0.174909, 0.244229, 0.335923, 0.457312, 0.618906", \
            "0.000795845, 0.00934987, 0.0183728, 0.0327417, 0.0425562, 0.0544884, 0.0858736, 0.129412, 0.188181, 0.266228, 0.369253, 0.505283, 0.68578", \
            "-0.00977948, -0.000197421, 0.0099201, 0.0260487, 0.0370809, 0.0505014, 0.0858418, 0.134923, 0.201175, 0.289107, 0.404938, 0.557538, 0.759399") ;
        }
        rise_transition ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0091802667, 0.011178267, 0.013548533, 0.017886133, 0.021261067, 0.025825467, 0.040351467, 0.0669356, 0.1156016, 0.20471133, 0.36788933, 0.66671067, 1.2139333", \
            "0.0091894667, 0.01118, 0.013548267, 0.017886533, 0.021260667, 0.025826133, 0.0403552, 0.0669376, 0.11560147, 0.2047128, 0.36788933, 0.66670933, 1.2139467", \
            "0.0153924, 0.0162844, 0.017633733, 0.020627067, 0.023245733, 0.027046533, 0.040365467, 0.066936267, 0.1156068, 0.20471733, 0.367892, 0.66671067, 1.213944", \
            "0.018927467, 0.0210692, 0.0233356, 0.026566533, 0.028511467, 0.031555867, 0.042953333, 0.067146667, 0.11561867, 0.204724, 0.367896, 0.66671333, 1.2139453", \
            "0.02436, 0.026933333, 0.029641333, 0.033972, 0.036966667, 0.04066, 0.050012, 0.070966667, 0.11583467, 0.20472267, 0.36789733, 0.66671867, 1.2139453", \
            "0.032002667, 0.035236, 0.038582667, 0.043853333, 0.047456, 0.051846667, 0.063644, 0.081285333, 0.120712, 0.20474667, 0.36790933, 0.666716, 1.2139427", \
            "0.042170667, 0.046354667, 0.050658667, 0.057337333, 0.061822667, 0.067245333, 0.081488, 0.1019, 0.135012, 0.21005867, 0.36794, 0.66675733, 1.21396", \
            "0.055221333, 0.060737333, 0.066396, 0.075113333, 0.080922667, 0.087841333, 0.10568, 0.130392, 0.16501733, 0.22884133, 0.37222667, 0.666756, 1.2139907", \
            "0.071766667, 0.078928, 0.08636, 0.097874667, 0.10553067, 0.114624, 0.13771733, 0.16876, 0.21083733, 0.27072933, 0.39521867, 0.668764, 1.2140707", \
            "0.093070667, 0.1021, 0.11159067, 0.12657467, 0.136644, 0.14869467, 0.17918533, 0.21944267, 0.27210267, 0.343184, 0.45188, 0.69416, 1.21412", \
            "0.10620133, 0.11617867, 0.126788, 0.14366667, 0.15513867, 0.16889733, 0.20398667, 0.25018267, 0.30992, 0.38874667, 0.499, 0.72308, 1.21944", \
            "0.12148, 0.13242667, 0.14416, 0.16304, 0.17594667, 0.1916, 0.2318, 0.28504, 0.35316, 0.44148, 0.56117333, 0.76764, 1.2366533") ;
        }
        fall_transition ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0037537333, 0.0046462667, 0.005708, 0.0076552, 0.0091718667, 0.0112248, 0.017761733, 0.0297332, 0.051657067, 0.0918044, 0.16532747, 0.29996987, 0.54654", \
            "0.0054526667, 0.0061813333, 0.0068930667, 0.0083868, 0.0096573333, 0.0114732, 0.017763333, 0.029737333, 0.051660667, 0.091806533, 0.16532827, 0.29997067, 0.54654", \
            "0.0091736, 0.0103848, 0.011664267, 0.013719467, 0.015145467, 0.016906267, 0.021643067, 0.03138, 0.051777733, 0.091816133, 0.16533333, 0.29997467, 0.54654267", \
            "0.0122664, 0.013779733, 0.015366933, 0.017886933, 0.019618267, 0.0217472, 0.027499733, 0.036100933, 0.054104933, 0.091886667, 0.16534133, 0.29997867, 0.54654667", \
            "0.016506933, 0.018433333, 0.020433333, 0.023576, 0.025717333, 0.028324, 0.035290667, 0.045377333, 0.060986667, 0.094798667, 0.16535467, 0.299992, 0.54654667", \
            "0.022270667, 0.024744, 0.027292, 0.031266667, 0.033946667, 0.037193333, 0.04576, 0.05796, 0.075309333, 0.10427067, 0.16826533, 0.29998267, 0.54656533", \
            "0.030105333, 0.033292, 0.036558667, 0.041624, 0.045018667, 0.049101333, 0.059769333, 0.074732, 0.095669333, 0.12510667, 0.18053067, 0.302036, 0.546588", \
            "0.040793333, 0.044894667, 0.049086667, 0.055570667, 0.059894667, 0.065074667, 0.078492, 0.097056, 0.12265333, 0.15815733, 0.20931067, 0.31669867, 0.547176", \
            "0.055441333, 0.060694667, 0.066074667, 0.074373333, 0.079904, 0.086509333, 0.10351467, 0.126768, 0.15842, 0.201704, 0.261628, 0.35502933, 0.56246267", \
            "0.075578667, 0.082261333, 0.089133333, 0.09976, 0.10684533, 0.11530667, 0.13698533, 0.16639467, 0.205904, 0.25924667, 0.33209467, 0.43302533, 0.61138667", \
            "0.088341333, 0.095857333, 0.10360667, 0.11562, 0.12363733, 0.13322, 0.15776667, 0.19092133, 0.235216, 0.29464533, 0.37528133, 0.48621333, 0.65586667", \
            "0.103348, 0.11177733, 0.12049067, 0.13405733, 0.14313867, 0.154, 0.18180533, 0.219264, 0.26906667, 0.33542667, 0.42490667, 0.54721333, 0.71897333") ;
        }
      }
    }
  }
}
