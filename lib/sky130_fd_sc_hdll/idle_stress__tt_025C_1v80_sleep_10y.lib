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
    cell_leakage_power : 0.00033797709 ;
    leakage_power () {
      when : "!A&!B&!C" ;
      value : 4.2249e-05 ;
    }
    leakage_power () {
      when : "!A&!B&C" ;
      value : 4.23443e-05 ;
    }
    leakage_power () {
      when : "!A&B&!C" ;
      value : 4.996e-05 ;
    }
    leakage_power () {
      when : "!A&B&C" ;
      value : 7.00924e-05 ;
    }
    leakage_power () {
      when : "A&!B&!C" ;
      value : 8.0648e-05 ;
    }
    leakage_power () {
      when : "A&!B&C" ;
      value : 9.8006e-05 ;
    }
    leakage_power () {
      when : "A&B&!C" ;
      value : 0.000137627 ;
    }
    leakage_power () {
      when : "A&B&C" ;
      value : 0.00218289 ;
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
      capacitance : 0.0022148028 ;
      rise_capacitance : 0.0022141111 ;
      fall_capacitance : 0.0022154944 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B") {
      direction : input ;
      capacitance : 0.0021715028 ;
      rise_capacitance : 0.0021866722 ;
      fall_capacitance : 0.0021563333 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("C") {
      direction : input ;
      capacitance : 0.0021662944 ;
      rise_capacitance : 0.0021843833 ;
      fall_capacitance : 0.0021482056 ;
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
          values ("0.0217023, 0.0241114, 0.0276869, 0.0329909, 0.0409249, 0.0529481, 0.0713688, 0.0997835, 0.14379, 0.212084, 0.31817, 0.739274", \
            "0.0257141, 0.0280881, 0.0316761, 0.0370655, 0.0451543, 0.0573586, 0.075946, 0.104502, 0.148618, 0.21699, 0.32313, 0.744294", \
            "0.0361452, 0.0383937, 0.0418584, 0.0471688, 0.0552669, 0.0675859, 0.0863593, 0.115114, 0.159406, 0.227919, 0.334164, 0.755452", \
            "0.0452322, 0.0479707, 0.0516821, 0.056886, 0.0649036, 0.0771959, 0.0960127, 0.124856, 0.16926, 0.237871, 0.344196, 0.765585", \
            "0.056541, 0.0600385, 0.0648839, 0.0714162, 0.0799048, 0.0920999, 0.110885, 0.139775, 0.184272, 0.252995, 0.359418, 0.780945", \
            "0.0708814, 0.0753952, 0.0816333, 0.0900154, 0.100988, 0.115059, 0.13381, 0.162668, 0.207205, 0.276014, 0.382553, 0.804254", \
            "0.0889392, 0.0947942, 0.10288, 0.113723, 0.127864, 0.145901, 0.168536, 0.197776, 0.242282, 0.311137, 0.417749, 0.83965", \
            "0.111591, 0.119179, 0.129667, 0.143734, 0.162063, 0.185362, 0.214447, 0.25035, 0.295907, 0.364724, 0.471373, 0.893437", \
            "0.140069, 0.149823, 0.163354, 0.18156, 0.205327, 0.235539, 0.273142, 0.319329, 0.375676, 0.446466, 0.553072, 0.9752", \
            "0.176263, 0.188621, 0.205873, 0.229225, 0.259875, 0.298988, 0.347739, 0.407492, 0.479985, 0.567724, 0.677509, 1.09957", \
            "0.223092, 0.238497, 0.260132, 0.28966, 0.328765, 0.379062, 0.442092, 0.519503, 0.613318, 0.726222, 0.862126, 1.28876") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0246974, 0.0273043, 0.0312433, 0.0371883, 0.0462009, 0.0599709, 0.0811646, 0.113946, 0.164785, 0.243734, 0.366407, 0.853432", \
            "0.0268219, 0.0294976, 0.0335483, 0.0396505, 0.0488505, 0.0628076, 0.0841616, 0.117066, 0.167993, 0.247002, 0.369716, 0.856783", \
            "0.0337961, 0.036317, 0.0402829, 0.0464031, 0.0557215, 0.0698685, 0.0914406, 0.124546, 0.175635, 0.254764, 0.377561, 0.864724", \
            "0.0396152, 0.042718, 0.0471475, 0.0532688, 0.0624897, 0.076659, 0.0983088, 0.131522, 0.182717, 0.261933, 0.384796, 0.872036", \
            "0.0463348, 0.0501206, 0.0555101, 0.0630123, 0.0732454, 0.0873431, 0.108991, 0.142267, 0.193556, 0.272869, 0.395811, 0.883154", \
            "0.0538755, 0.0585394, 0.0651625, 0.0743551, 0.0868337, 0.103482, 0.125629, 0.158858, 0.210182, 0.289569, 0.412592, 0.900055", \
            "0.0618912, 0.0676833, 0.0758885, 0.0872462, 0.102608, 0.123, 0.149696, 0.184537, 0.235746, 0.31512, 0.438181, 0.925753", \
            "0.0697425, 0.0769607, 0.0871775, 0.101291, 0.120332, 0.145504, 0.17828, 0.220582, 0.275147, 0.354304, 0.477272, 0.964853", \
            "0.0763595, 0.0853539, 0.0980869, 0.115664, 0.139354, 0.170597, 0.21112, 0.263117, 0.329502, 0.41453, 0.53713, 1.0244", \
            "0.0800591, 0.0912274, 0.107046, 0.128905, 0.158381, 0.197247, 0.247566, 0.311882, 0.393525, 0.497013, 0.628965, 1.11525", \
            "0.0781915, 0.0919896, 0.111544, 0.138615, 0.175168, 0.223451, 0.286, 0.365869, 0.466889, 0.594168, 0.754718, 1.2541") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.022036667, 0.025797333, 0.0316432, 0.040729867, 0.0548544, 0.076805333, 0.1109244, 0.1639592, 0.24639933, 0.37455067, 0.57376267, 1.3648453", \
            "0.022035333, 0.025796933, 0.031644, 0.040734267, 0.054856133, 0.076806933, 0.11092587, 0.16396067, 0.24639893, 0.37455067, 0.573764, 1.3648507", \
            "0.023636933, 0.026773867, 0.031974133, 0.040735067, 0.054860133, 0.0768084, 0.11092733, 0.163964, 0.24640267, 0.374552, 0.57376533, 1.364852", \
            "0.0287236, 0.031189067, 0.035478267, 0.042888, 0.055505333, 0.076814667, 0.11093467, 0.16397467, 0.24640133, 0.37455733, 0.57376533, 1.3648467", \
            "0.037448, 0.040366667, 0.043876, 0.049762667, 0.060405333, 0.079129333, 0.11112, 0.16398, 0.246408, 0.37455333, 0.573772, 1.3648493", \
            "0.048210667, 0.051693333, 0.056634667, 0.063505333, 0.072365333, 0.087965333, 0.116076, 0.164832, 0.24642533, 0.37458133, 0.57377067, 1.364852", \
            "0.063021333, 0.06732, 0.073342667, 0.081612, 0.092796, 0.10746133, 0.13077067, 0.173496, 0.24837067, 0.37459067, 0.57381733, 1.3648587", \
            "0.082757333, 0.088268, 0.095889333, 0.106192, 0.119836, 0.137832, 0.16145067, 0.19688267, 0.26243733, 0.37809733, 0.57380267, 1.3648787", \
            "0.10836133, 0.115604, 0.125552, 0.13882, 0.15611067, 0.17837067, 0.20691333, 0.24401067, 0.29876933, 0.40006533, 0.57948133, 1.3649427", \
            "0.140984, 0.150564, 0.163752, 0.18124933, 0.203804, 0.23227333, 0.267936, 0.31292133, 0.37064667, 0.45577333, 0.61296, 1.3649733", \
            "0.18254667, 0.19498667, 0.21226667, 0.23541333, 0.26526667, 0.30266667, 0.34864, 0.40505333, 0.47536, 0.5648, 0.69738667, 1.3771733") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.027038667, 0.031193733, 0.037636, 0.0476244, 0.063116533, 0.0871604, 0.12449733, 0.1825076, 0.2726576, 0.41277733, 0.630584, 1.4954827", \
            "0.026904267, 0.031106667, 0.037591467, 0.0476052, 0.063114133, 0.087160667, 0.12449933, 0.1825084, 0.27265733, 0.41277867, 0.63058533, 1.4954853", \
            "0.028225067, 0.0319056, 0.037835733, 0.047408533, 0.062953333, 0.087140133, 0.12450347, 0.18251067, 0.27266, 0.41278, 0.63058533, 1.4954827", \
            "0.033094933, 0.036235867, 0.0414004, 0.0498996, 0.063965333, 0.087064, 0.12448267, 0.18252267, 0.272668, 0.41278533, 0.63058933, 1.49548", \
            "0.038836, 0.043084, 0.04932, 0.057145333, 0.069474667, 0.090290667, 0.12513733, 0.18249467, 0.27268133, 0.412784, 0.63059333, 1.495484", \
            "0.047561333, 0.052161333, 0.058845333, 0.068472, 0.082126667, 0.10038933, 0.13155467, 0.18455067, 0.27263467, 0.412816, 0.6306, 1.495484", \
            "0.060253333, 0.065577333, 0.073173333, 0.083892, 0.098896, 0.11988267, 0.14852267, 0.19575333, 0.27694267, 0.41281067, 0.63063867, 1.4954893", \
            "0.077461333, 0.083938667, 0.093036, 0.105596, 0.12279333, 0.14629467, 0.17855067, 0.222952, 0.29521733, 0.42034133, 0.63067467, 1.4955053", \
            "0.10009467, 0.10818, 0.11943733, 0.13478133, 0.155348, 0.182756, 0.219444, 0.26917467, 0.33776, 0.449204, 0.64284533, 1.4955587", \
            "0.12966933, 0.13981333, 0.15392133, 0.17305733, 0.19842933, 0.23167067, 0.275012, 0.33209067, 0.40875467, 0.51463067, 0.687216, 1.4957867", \
            "0.16847467, 0.18115333, 0.19881467, 0.22281067, 0.25456, 0.29574667, 0.34864, 0.41657333, 0.50518667, 0.62337333, 0.787, 1.52344") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.030251, 0.0324274, 0.0357507, 0.0408236, 0.0485836, 0.0604963, 0.0788558, 0.107243, 0.151236, 0.219509, 0.325545, 0.746368", \
            "0.0342803, 0.0365075, 0.0399001, 0.0450641, 0.0529289, 0.0649481, 0.0834044, 0.111871, 0.155924, 0.22424, 0.330306, 0.751163", \
            "0.0444306, 0.0466624, 0.0500768, 0.055288, 0.0632362, 0.0753726, 0.0939673, 0.122571, 0.166741, 0.235149, 0.341282, 0.762218", \
            "0.0542211, 0.0564227, 0.0598095, 0.0650026, 0.0729469, 0.0851087, 0.103753, 0.132426, 0.176674, 0.245149, 0.351336, 0.772339", \
            "0.0684274, 0.0710437, 0.0748195, 0.0800801, 0.0879769, 0.100117, 0.118774, 0.147494, 0.191808, 0.26036, 0.366614, 0.787708", \
            "0.0865369, 0.0898778, 0.0946842, 0.101454, 0.110732, 0.123206, 0.141825, 0.170547, 0.2149, 0.283513, 0.389841, 0.81105", \
            "0.109606, 0.113901, 0.120089, 0.128778, 0.140661, 0.15649, 0.177117, 0.205804, 0.250147, 0.318791, 0.425164, 0.846509", \
            "0.138791, 0.144343, 0.152347, 0.163569, 0.178914, 0.199276, 0.225671, 0.259264, 0.303929, 0.372548, 0.478945, 0.900382", \
            "0.175578, 0.182734, 0.193075, 0.207602, 0.227466, 0.25382, 0.287874, 0.33096, 0.384748, 0.45445, 0.560816, 0.982253", \
            "0.221954, 0.231132, 0.244429, 0.263154, 0.288826, 0.322947, 0.367062, 0.422719, 0.491822, 0.576824, 0.685399, 1.10676", \
            "0.280866, 0.292511, 0.309403, 0.333326, 0.366266, 0.410275, 0.467349, 0.539431, 0.628771, 0.73805, 0.871116, 1.29608") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0312451, 0.0337892, 0.037646, 0.0435004, 0.052429, 0.0661322, 0.0872781, 0.120027, 0.170845, 0.249779, 0.372442, 0.859453", \
            "0.0339052, 0.0365269, 0.0404947, 0.0464891, 0.055573, 0.0694238, 0.0906938, 0.123537, 0.174423, 0.253404, 0.376099, 0.863144", \
            "0.0404977, 0.0431397, 0.0471471, 0.0532234, 0.0624419, 0.0764688, 0.0979223, 0.130928, 0.181941, 0.261017, 0.383777, 0.870896", \
            "0.0460336, 0.0490057, 0.0533314, 0.0595073, 0.0687714, 0.0828697, 0.104424, 0.137537, 0.188649, 0.2678, 0.390617, 0.877802", \
            "0.0531143, 0.0564244, 0.0612642, 0.0682841, 0.0783987, 0.0926743, 0.114331, 0.14757, 0.198806, 0.278064, 0.400963, 0.88825", \
            "0.0618616, 0.0658435, 0.071561, 0.0796402, 0.0909754, 0.106942, 0.129426, 0.162819, 0.214219, 0.293624, 0.416645, 0.904087", \
            "0.071701, 0.0766742, 0.0837661, 0.0936572, 0.107193, 0.125563, 0.150759, 0.185956, 0.237594, 0.317218, 0.440419, 0.928104", \
            "0.0819659, 0.0882651, 0.0972158, 0.109631, 0.12646, 0.148852, 0.178437, 0.218093, 0.272936, 0.352938, 0.476431, 0.964521", \
            "0.0915398, 0.0995726, 0.11096, 0.126702, 0.147926, 0.175941, 0.212357, 0.259495, 0.321627, 0.406813, 0.530903, 1.0197", \
            "0.0986331, 0.10889, 0.12341, 0.143439, 0.170369, 0.205749, 0.251406, 0.309677, 0.384022, 0.4809, 0.612952, 1.10323", \
            "0.100645, 0.11368, 0.132118, 0.157544, 0.191696, 0.236488, 0.294105, 0.367178, 0.459228, 0.575498, 0.725986, 1.22946") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0300276, 0.033802933, 0.039668933, 0.048780133, 0.062935333, 0.084927067, 0.11909293, 0.1721764, 0.25465587, 0.38282267, 0.582004, 1.3727387", \
            "0.030031467, 0.033808933, 0.039674, 0.0487836, 0.0629372, 0.0849288, 0.11909387, 0.17217853, 0.25465747, 0.382824, 0.582004, 1.372736", \
            "0.029997733, 0.0337916, 0.039668267, 0.048783733, 0.0629404, 0.0849388, 0.11910227, 0.17217867, 0.25466133, 0.382824, 0.58200533, 1.3727413", \
            "0.032478667, 0.035724, 0.040925333, 0.049332, 0.062945333, 0.084938667, 0.119104, 0.172188, 0.25466667, 0.38282533, 0.58200667, 1.3727413", \
            "0.039514667, 0.042210667, 0.046608, 0.053878667, 0.065948, 0.085988, 0.11910667, 0.17220133, 0.25467333, 0.38283467, 0.58200933, 1.3727307", \
            "0.050716, 0.054076, 0.058882667, 0.065258667, 0.0754, 0.092797333, 0.12254533, 0.17256533, 0.254688, 0.382852, 0.58202667, 1.3727413", \
            "0.065593333, 0.069681333, 0.075505333, 0.083612, 0.09474, 0.10971733, 0.13512667, 0.17970533, 0.256008, 0.38287867, 0.58206, 1.3727467", \
            "0.085785333, 0.090925333, 0.098182667, 0.10817333, 0.12166267, 0.13958667, 0.16320267, 0.20096933, 0.268516, 0.38563467, 0.582056, 1.3727747", \
            "0.11260933, 0.11922267, 0.12848933, 0.14116533, 0.15803733, 0.18004933, 0.20860667, 0.24573733, 0.30280267, 0.40610133, 0.58701333, 1.3728", \
            "0.14732, 0.15598667, 0.168152, 0.18461733, 0.20627333, 0.23418667, 0.26958533, 0.31456667, 0.37246, 0.45974667, 0.61908, 1.37284", \
            "0.19141333, 0.20286667, 0.21888, 0.24057333, 0.26901333, 0.30533333, 0.35057333, 0.40674667, 0.47701333, 0.56678667, 0.7014, 1.3845333") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.027106533, 0.031240133, 0.037663467, 0.0476368, 0.063120133, 0.087160533, 0.12449813, 0.1825064, 0.2726572, 0.41277733, 0.630584, 1.4954813", \
            "0.027124133, 0.031253333, 0.037673333, 0.0476428, 0.063122133, 0.0871632, 0.1244992, 0.18250787, 0.27265733, 0.41277867, 0.63058533, 1.4954707", \
            "0.028041067, 0.03187, 0.03799, 0.047771067, 0.0631652, 0.0871772, 0.12450693, 0.182512, 0.27266133, 0.41278133, 0.63058667, 1.49548", \
            "0.031002933, 0.034545467, 0.040250667, 0.049390667, 0.063969333, 0.087308, 0.12452133, 0.182512, 0.27266533, 0.412784, 0.63058933, 1.4954853", \
            "0.036321333, 0.040082667, 0.045608, 0.053792, 0.067378667, 0.08956, 0.12526133, 0.182544, 0.27267867, 0.41279333, 0.630596, 1.4954773", \
            "0.043949333, 0.047816, 0.053664, 0.062494667, 0.075708, 0.095744, 0.129368, 0.18430267, 0.27273733, 0.41280133, 0.63061067, 1.4954813", \
            "0.055510667, 0.059758667, 0.066064, 0.075356, 0.089054667, 0.10954, 0.140188, 0.19131467, 0.27594133, 0.41296667, 0.63061067, 1.4954867", \
            "0.071909333, 0.076781333, 0.083938667, 0.094290667, 0.10915867, 0.13057333, 0.16205467, 0.20930133, 0.28749333, 0.41824133, 0.63094533, 1.4954947", \
            "0.094498667, 0.100292, 0.108708, 0.12072533, 0.13767467, 0.16140133, 0.19486933, 0.24339733, 0.31621733, 0.43656667, 0.63914933, 1.4956013", \
            "0.12516133, 0.132156, 0.14230267, 0.15670267, 0.17671733, 0.20414533, 0.24174133, 0.29399467, 0.368936, 0.48137067, 0.66758933, 1.4964267", \
            "0.16639333, 0.17491467, 0.18726667, 0.20478667, 0.22908, 0.26192, 0.30596, 0.36517333, 0.44646667, 0.56232, 0.73634667, 1.51444") ;
        }
      }
      timing () {
        related_pin : "C" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0349773, 0.0372637, 0.0407386, 0.0460103, 0.0540137, 0.0662016, 0.0848486, 0.113517, 0.157772, 0.226282, 0.33253, 0.753716", \
            "0.0392582, 0.0415668, 0.0450727, 0.0503797, 0.0584219, 0.070648, 0.0893292, 0.118026, 0.162302, 0.230827, 0.337087, 0.758284", \
            "0.0496973, 0.0520275, 0.0555649, 0.0609168, 0.0690158, 0.0813061, 0.100058, 0.12882, 0.17315, 0.241717, 0.348007, 0.76924", \
            "0.059569, 0.0618885, 0.0654223, 0.0707788, 0.0788964, 0.0912163, 0.109999, 0.138801, 0.183171, 0.251771, 0.358087, 0.779353", \
            "0.0750232, 0.0773262, 0.080711, 0.0859817, 0.0940694, 0.106395, 0.125204, 0.154034, 0.19844, 0.26708, 0.373429, 0.794739", \
            "0.0956981, 0.0986279, 0.102894, 0.108984, 0.11744, 0.129638, 0.148431, 0.177277, 0.221706, 0.290375, 0.39676, 0.818126", \
            "0.122201, 0.12593, 0.131345, 0.139078, 0.149831, 0.164448, 0.183908, 0.212717, 0.257151, 0.325831, 0.432235, 0.85366", \
            "0.155956, 0.16071, 0.167651, 0.177564, 0.191337, 0.210013, 0.234712, 0.266704, 0.311122, 0.379796, 0.486196, 0.907644", \
            "0.198719, 0.204809, 0.213729, 0.226475, 0.244213, 0.26827, 0.299994, 0.340899, 0.392749, 0.461893, 0.568267, 0.989665", \
            "0.252744, 0.260529, 0.27197, 0.288358, 0.311242, 0.342296, 0.383271, 0.435993, 0.502472, 0.585255, 0.693056, 1.11436", \
            "0.321142, 0.331049, 0.345628, 0.366588, 0.395955, 0.435962, 0.488915, 0.557091, 0.642918, 0.749214, 0.879853, 1.3039") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0337963, 0.0363429, 0.0402019, 0.046058, 0.0549883, 0.0686928, 0.0898395, 0.122588, 0.173406, 0.25234, 0.375002, 0.862009", \
            "0.036507, 0.039131, 0.0431018, 0.0490997, 0.0581866, 0.0720406, 0.0933126, 0.126158, 0.177044, 0.256026, 0.378719, 0.86576", \
            "0.0425436, 0.0451754, 0.0491793, 0.0552583, 0.0644858, 0.0785226, 0.0999837, 0.132996, 0.184015, 0.263094, 0.385856, 0.872973", \
            "0.0475942, 0.0503858, 0.0544977, 0.0606071, 0.0698551, 0.0839495, 0.105506, 0.138624, 0.189737, 0.268891, 0.391708, 0.878891", \
            "0.0539867, 0.0569745, 0.0614289, 0.0680283, 0.077757, 0.091961, 0.113584, 0.146803, 0.198028, 0.277278, 0.400172, 0.887449", \
            "0.0621722, 0.0655323, 0.0704687, 0.0776729, 0.0881612, 0.103442, 0.125694, 0.159005, 0.210349, 0.289723, 0.412718, 0.900132", \
            "0.071897, 0.0759451, 0.0817844, 0.0900933, 0.101856, 0.118589, 0.142607, 0.17741, 0.228931, 0.308454, 0.431589, 0.919199", \
            "0.0823791, 0.0874837, 0.0947809, 0.104995, 0.119044, 0.138274, 0.164936, 0.202642, 0.256859, 0.336792, 0.460124, 0.948031", \
            "0.0923871, 0.0989529, 0.108297, 0.12128, 0.138902, 0.162402, 0.193615, 0.235892, 0.29491, 0.379255, 0.503319, 0.991692", \
            "0.0998801, 0.108414, 0.120521, 0.13726, 0.15982, 0.18956, 0.228167, 0.27825, 0.344848, 0.436921, 0.567953, 1.05782", \
            "0.101629, 0.11277, 0.128526, 0.150232, 0.179351, 0.217484, 0.266485, 0.328765, 0.408168, 0.512427, 0.655648, 1.15791") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.038015867, 0.041812, 0.0476924, 0.056802933, 0.0709368, 0.092889867, 0.12701627, 0.1800808, 0.26257627, 0.39080133, 0.59007733, 1.3811", \
            "0.0380164, 0.0418148, 0.047694933, 0.056803733, 0.070939467, 0.092890533, 0.1270184, 0.18008173, 0.262578, 0.39080133, 0.59007733, 1.3810933", \
            "0.037815467, 0.041684133, 0.047625333, 0.056775867, 0.070940267, 0.092899733, 0.1270224, 0.18008667, 0.26258133, 0.39080267, 0.59007867, 1.381096", \
            "0.038504, 0.042092, 0.047732, 0.056624, 0.070849333, 0.092890667, 0.127036, 0.180096, 0.26258667, 0.39080667, 0.59008267, 1.3810947", \
            "0.043281333, 0.046441333, 0.051457333, 0.059466667, 0.072338667, 0.093186667, 0.12700133, 0.180096, 0.2626, 0.390816, 0.59008, 1.3811013", \
            "0.054261333, 0.057472, 0.061678667, 0.068504, 0.079721333, 0.098322667, 0.12919333, 0.18018, 0.26261467, 0.39082667, 0.59008933, 1.3811067", \
            "0.069068, 0.072956, 0.078544, 0.086422667, 0.097145333, 0.11292667, 0.13991067, 0.185936, 0.26342933, 0.39084133, 0.590132, 1.381104", \
            "0.089456, 0.094286667, 0.10119467, 0.11082133, 0.12401467, 0.14173867, 0.16555467, 0.205176, 0.27449733, 0.393036, 0.59015867, 1.381156", \
            "0.11690133, 0.12304, 0.13180933, 0.143924, 0.16027467, 0.181972, 0.21034933, 0.24755733, 0.306652, 0.41199333, 0.59435333, 1.3812187", \
            "0.15305467, 0.16103467, 0.17232933, 0.18791333, 0.208764, 0.236052, 0.27110533, 0.316024, 0.37400933, 0.46342667, 0.62482667, 1.3811467", \
            "0.19950667, 0.20997333, 0.22478667, 0.24516, 0.27236, 0.3076, 0.35210667, 0.40802667, 0.47826667, 0.56825333, 0.70512, 1.39216") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.027108, 0.0312408, 0.0376636, 0.047636933, 0.063120533, 0.087161067, 0.1244976, 0.1825068, 0.2726564, 0.41277733, 0.630584, 1.4954733", \
            "0.027122933, 0.031252933, 0.037673333, 0.047640933, 0.063123733, 0.087162267, 0.124498, 0.18250853, 0.27265733, 0.41277733, 0.63058533, 1.495476", \
            "0.027486, 0.031498533, 0.0378072, 0.047698533, 0.063144, 0.087176133, 0.12450267, 0.18250933, 0.27266, 0.41278, 0.63058533, 1.495484", \
            "0.0293172, 0.033101333, 0.039093333, 0.048573333, 0.06354, 0.08724, 0.124516, 0.18252267, 0.27266667, 0.41278267, 0.630588, 1.4954733", \
            "0.032930667, 0.036734667, 0.042556, 0.051450667, 0.065797333, 0.088704, 0.12502, 0.182528, 0.27268267, 0.412788, 0.630596, 1.4954773", \
            "0.0385, 0.042278667, 0.048154667, 0.057257333, 0.071333333, 0.092942667, 0.12795867, 0.18394267, 0.272764, 0.412816, 0.6306, 1.495488", \
            "0.047822667, 0.051633333, 0.057516, 0.066576, 0.080565333, 0.10219733, 0.13548267, 0.18911333, 0.27554933, 0.413188, 0.630612, 1.4954933", \
            "0.062197333, 0.066272, 0.072436, 0.081733333, 0.0958, 0.117292, 0.15043733, 0.20178933, 0.284172, 0.41782933, 0.63142667, 1.4955213", \
            "0.083069333, 0.087674667, 0.094532, 0.104652, 0.11948, 0.14145467, 0.17453733, 0.225512, 0.3047, 0.431656, 0.638824, 1.49558", \
            "0.112652, 0.118008, 0.12595467, 0.13749733, 0.154076, 0.1778, 0.212136, 0.26324, 0.34173733, 0.464004, 0.66049067, 1.49744", \
            "0.15427733, 0.16056, 0.16985333, 0.18342667, 0.20269333, 0.22964, 0.26734667, 0.32096, 0.40017333, 0.52124, 0.71037333, 1.51496") ;
        }
      }
    }
  }

  cell ("sky130_fd_sc_hdll__inv_8") {
    area : 12.512 ;
    cell_leakage_power : 0.003189937 ;
    leakage_power () {
      when : "!A" ;
      value : 0.000557554 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.00582232 ;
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
      capacitance : 0.017847111 ;
      rise_capacitance : 0.017977944 ;
      fall_capacitance : 0.017716278 ;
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
          values ("0.0127737, 0.0142071, 0.0158397, 0.0186823, 0.0207965, 0.023562, 0.0319475, 0.0466265, 0.0728862, 0.120516, 0.207442, 0.366452, 0.657546", \
            "0.0174171, 0.0186974, 0.0201857, 0.0228476, 0.0248747, 0.0275725, 0.035929, 0.0507355, 0.0771976, 0.125011, 0.212069, 0.371162, 0.662305", \
            "0.0268396, 0.0286982, 0.0306415, 0.0336616, 0.035579, 0.0381586, 0.0463015, 0.0610042, 0.0875369, 0.135542, 0.2228, 0.382045, 0.673286", \
            "0.0331579, 0.0355546, 0.0380538, 0.0419866, 0.0446502, 0.0478735, 0.0562466, 0.0708245, 0.0972895, 0.145327, 0.232682, 0.392028, 0.683347", \
            "0.0410579, 0.0441767, 0.0474236, 0.05252, 0.0559605, 0.0601086, 0.0709074, 0.0860287, 0.112374, 0.160363, 0.247774, 0.407222, 0.698633", \
            "0.0508887, 0.0549551, 0.0591872, 0.0658223, 0.0702962, 0.0756783, 0.0896222, 0.108685, 0.135576, 0.183454, 0.270836, 0.43036, 0.721871", \
            "0.0631114, 0.0683854, 0.0738861, 0.0825229, 0.0883467, 0.0953534, 0.113461, 0.138054, 0.170776, 0.218818, 0.3061, 0.465615, 0.757208", \
            "0.0784893, 0.0852304, 0.0922984, 0.103456, 0.111002, 0.1201, 0.143638, 0.17554, 0.217653, 0.272806, 0.359947, 0.519357, 0.810957", \
            "0.0983688, 0.1068, 0.115707, 0.129886, 0.139549, 0.151251, 0.181698, 0.223096, 0.277629, 0.348408, 0.442019, 0.601269, 0.892767", \
            "0.124895, 0.135212, 0.146198, 0.163856, 0.175998, 0.190806, 0.229739, 0.283212, 0.353918, 0.44536, 0.563018, 0.725999, 1.01729", \
            "0.141576, 0.152924, 0.165042, 0.184604, 0.19812, 0.214655, 0.258418, 0.318976, 0.399379, 0.503454, 0.636915, 0.810942, 1.10216", \
            "0.161198, 0.173632, 0.186955, 0.208541, 0.223506, 0.241891, 0.290863, 0.3592, 0.450514, 0.568968, 0.720604, 0.915086, 1.20678") ;
        }
        cell_fall ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.00850257, 0.00918992, 0.00997295, 0.0113374, 0.0123521, 0.0136782, 0.0176973, 0.0247478, 0.037405, 0.0604184, 0.102465, 0.179409, 0.320287", \
            "0.0115399, 0.0124351, 0.013388, 0.0148722, 0.0158831, 0.0172212, 0.0213127, 0.0284679, 0.0412157, 0.0642903, 0.106374, 0.183339, 0.324229", \
            "0.0154484, 0.0168508, 0.0183448, 0.0207464, 0.0223981, 0.0244137, 0.0297412, 0.0372752, 0.0501048, 0.0732607, 0.115404, 0.192408, 0.333319", \
            "0.0176888, 0.019458, 0.0213381, 0.0243559, 0.0264311, 0.0289655, 0.0356744, 0.0450719, 0.0583502, 0.0815266, 0.123696, 0.200721, 0.341647", \
            "0.0199382, 0.0221839, 0.0245648, 0.0283749, 0.0309909, 0.0341822, 0.0426311, 0.0544675, 0.070668, 0.0941626, 0.136331, 0.213364, 0.354301", \
            "0.0218784, 0.0247432, 0.0277721, 0.0326091, 0.0359223, 0.0399596, 0.0506248, 0.0655456, 0.0859189, 0.113449, 0.155612, 0.232609, 0.37354", \
            "0.0229519, 0.0266164, 0.0304845, 0.0366491, 0.0408638, 0.0459919, 0.0595054, 0.0783548, 0.104026, 0.138559, 0.185085, 0.261955, 0.402809", \
            "0.0222336, 0.0269284, 0.0318756, 0.0397482, 0.0451228, 0.0516557, 0.0688388, 0.0927239, 0.125144, 0.168587, 0.226593, 0.306739, 0.447392", \
            "0.018264, 0.0242651, 0.030587, 0.0406353, 0.0474926, 0.0558219, 0.0777062, 0.108061, 0.149118, 0.203918, 0.276733, 0.373664, 0.515377", \
            "0.00881192, 0.0164374, 0.0244738, 0.0372569, 0.0459811, 0.0565839, 0.0844411, 0.123066, 0.175199, 0.244526, 0.336225, 0.457615, 0.61921", \
            "0.00103474, 0.0095995, 0.0186325, 0.0330157, 0.042838, 0.0547809, 0.0861876, 0.129746, 0.188532, 0.266594, 0.369624, 0.505656, 0.686153", \
            "-0.00950178, 9.25088e-05, 0.0102235, 0.0263692, 0.0374134, 0.0508459, 0.0862144, 0.135323, 0.201599, 0.28955, 0.40539, 0.557992, 0.759859") ;
        }
        rise_transition ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0091744, 0.011171067, 0.013539733, 0.0178748, 0.021247067, 0.025808533, 0.040325333, 0.066892133, 0.11552613, 0.20457853, 0.36764933, 0.666276, 1.213148", \
            "0.0091833333, 0.011172667, 0.013539467, 0.017874, 0.021246667, 0.025809333, 0.0403292, 0.066894267, 0.1155276, 0.20457933, 0.36765067, 0.666276, 1.2131533", \
            "0.0153792, 0.016265333, 0.017613867, 0.020606, 0.023223733, 0.027023067, 0.040337867, 0.066892667, 0.11553253, 0.20458267, 0.36765067, 0.66627733, 1.2131493", \
            "0.018918667, 0.021057867, 0.023324, 0.0265388, 0.028482933, 0.0315284, 0.042918667, 0.067104, 0.11554267, 0.20458933, 0.36765733, 0.66628, 1.2131493", \
            "0.024361333, 0.026928, 0.029638667, 0.033962667, 0.036948, 0.040634667, 0.049966667, 0.070913333, 0.11575733, 0.204588, 0.36766, 0.666284, 1.213156", \
            "0.032014667, 0.035241333, 0.038584, 0.043853333, 0.047448, 0.051830667, 0.063612, 0.081222667, 0.12062133, 0.20461067, 0.367672, 0.66628533, 1.21316", \
            "0.042192, 0.046374667, 0.050668, 0.057356, 0.061828, 0.067249333, 0.081465333, 0.10184267, 0.13491467, 0.20991067, 0.3677, 0.666324, 1.2131693", \
            "0.055265333, 0.060782667, 0.066441333, 0.075157333, 0.080958667, 0.087870667, 0.10568667, 0.13035733, 0.164912, 0.22867067, 0.37197333, 0.666316, 1.2131933", \
            "0.07184, 0.079017333, 0.086448, 0.097957333, 0.10561333, 0.11469867, 0.13776933, 0.168772, 0.21077733, 0.27055333, 0.39493333, 0.668304, 1.2132827", \
            "0.093188, 0.10221467, 0.11172667, 0.12672267, 0.13678267, 0.148828, 0.17931333, 0.21952533, 0.27213467, 0.34308, 0.45156, 0.69365333, 1.2133333", \
            "0.10631467, 0.11632133, 0.126932, 0.14382933, 0.155304, 0.169076, 0.204136, 0.250288, 0.30997333, 0.38865333, 0.49869333, 0.72254667, 1.2185733", \
            "0.12161333, 0.13258667, 0.14434667, 0.16325333, 0.17617333, 0.19178667, 0.23202667, 0.28522667, 0.35328, 0.44144, 0.56088, 0.76713333, 1.2358") ;
        }
        fall_transition ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0037552, 0.0046482667, 0.0057102667, 0.0076586667, 0.009176, 0.01123, 0.0177704, 0.029747467, 0.051682667, 0.091850267, 0.1654104, 0.30011973, 0.54681467", \
            "0.0054512, 0.0061788, 0.0068917333, 0.0083868, 0.0096576, 0.011476, 0.017771867, 0.029751867, 0.051686267, 0.091852267, 0.16541133, 0.30012, 0.54681333", \
            "0.0091698667, 0.010382267, 0.0116616, 0.013716667, 0.015143467, 0.016903733, 0.021643067, 0.031388133, 0.051801067, 0.091861067, 0.165416, 0.30012533, 0.546816", \
            "0.012262267, 0.013776933, 0.015363867, 0.0178832, 0.019616, 0.021744, 0.027498267, 0.0361016, 0.0541232, 0.091928, 0.16542267, 0.30012933, 0.54681867", \
            "0.016505067, 0.018430667, 0.020428, 0.023574667, 0.025714667, 0.028318667, 0.035288, 0.045374667, 0.060993333, 0.094834667, 0.16543733, 0.30014133, 0.54682267", \
            "0.022269333, 0.024744, 0.027289333, 0.031262667, 0.033944, 0.037190667, 0.045758667, 0.057957333, 0.075305333, 0.104288, 0.168336, 0.300136, 0.54684267", \
            "0.030106667, 0.033292, 0.03656, 0.041624, 0.045016, 0.049101333, 0.059769333, 0.074730667, 0.095665333, 0.12510267, 0.18058133, 0.30216933, 0.54686667", \
            "0.040798667, 0.044901333, 0.049096, 0.055576, 0.059901333, 0.065081333, 0.078494667, 0.097053333, 0.12264933, 0.158152, 0.20932133, 0.31680133, 0.547436", \
            "0.055456, 0.060710667, 0.066090667, 0.074393333, 0.07992, 0.086528, 0.10352933, 0.12677867, 0.15842, 0.20170667, 0.26162533, 0.35508, 0.56267467", \
            "0.075602667, 0.082292, 0.089164, 0.099793333, 0.10688133, 0.11534, 0.13701867, 0.16641867, 0.20591733, 0.259248, 0.33209067, 0.433024, 0.61152", \
            "0.088373333, 0.095894667, 0.10364667, 0.11566533, 0.12368, 0.133268, 0.15781333, 0.19095467, 0.23524667, 0.29466933, 0.375288, 0.48622667, 0.65594667", \
            "0.10338533, 0.11182267, 0.12053867, 0.13411467, 0.14319867, 0.15405733, 0.181868, 0.21932533, 0.26909333, 0.33546667, 0.42492, 0.54722667, 0.71906667") ;
        }
      }
    }
  }
}
