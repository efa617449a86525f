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
    cell_leakage_power : 0.00033523365 ;
    leakage_power () {
      when : "!A&!B&!C" ;
      value : 4.18884e-05 ;
    }
    leakage_power () {
      when : "!A&!B&C" ;
      value : 4.19945e-05 ;
    }
    leakage_power () {
      when : "!A&B&!C" ;
      value : 4.93355e-05 ;
    }
    leakage_power () {
      when : "!A&B&C" ;
      value : 6.84125e-05 ;
    }
    leakage_power () {
      when : "A&!B&!C" ;
      value : 8.03248e-05 ;
    }
    leakage_power () {
      when : "A&!B&C" ;
      value : 9.69475e-05 ;
    }
    leakage_power () {
      when : "A&B&!C" ;
      value : 0.000136656 ;
    }
    leakage_power () {
      when : "A&B&C" ;
      value : 0.00216631 ;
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
      capacitance : 0.0022135 ;
      rise_capacitance : 0.0022128333 ;
      fall_capacitance : 0.0022141667 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B") {
      direction : input ;
      capacitance : 0.0021700583 ;
      rise_capacitance : 0.0021852722 ;
      fall_capacitance : 0.0021548444 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("C") {
      direction : input ;
      capacitance : 0.0021648306 ;
      rise_capacitance : 0.0021829611 ;
      fall_capacitance : 0.0021467 ;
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
          values ("0.0217748, 0.0241926, 0.0277819, 0.0331059, 0.0410704, 0.0531413, 0.0716356, 0.100165, 0.14435, 0.21292, 0.319436, 0.742248", \
            "0.0257868, 0.0281707, 0.0317724, 0.0371833, 0.0453035, 0.0575557, 0.0762171, 0.104887, 0.149182, 0.217831, 0.324401, 0.747273", \
            "0.0362212, 0.0384798, 0.0419588, 0.0472909, 0.0554212, 0.0677896, 0.0866373, 0.115507, 0.159977, 0.228768, 0.335443, 0.758438", \
            "0.0453372, 0.0480785, 0.0517871, 0.0570135, 0.0650633, 0.0774054, 0.0962969, 0.125257, 0.169838, 0.238727, 0.345482, 0.76858", \
            "0.0566867, 0.060187, 0.0650363, 0.0715752, 0.0800725, 0.092317, 0.111178, 0.140185, 0.184859, 0.25386, 0.360714, 0.78395", \
            "0.0710882, 0.0756051, 0.0818485, 0.090236, 0.101218, 0.115304, 0.134116, 0.163091, 0.207809, 0.276899, 0.383865, 0.807276", \
            "0.0892384, 0.0950975, 0.103188, 0.114037, 0.128189, 0.146239, 0.168897, 0.198223, 0.242907, 0.31204, 0.419088, 0.842699", \
            "0.112018, 0.119615, 0.130112, 0.144193, 0.162531, 0.185845, 0.214949, 0.250887, 0.296568, 0.365662, 0.472745, 0.896522", \
            "0.140668, 0.150441, 0.163991, 0.182218, 0.206006, 0.236237, 0.273865, 0.320085, 0.376482, 0.447455, 0.554487, 0.978337", \
            "0.177074, 0.189468, 0.206761, 0.230155, 0.26085, 0.300004, 0.348787, 0.408577, 0.481124, 0.568942, 0.679012, 1.10279", \
            "0.224148, 0.239613, 0.261324, 0.290944, 0.330134, 0.380513, 0.443612, 0.521086, 0.614959, 0.727945, 0.863976, 1.29209") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0247347, 0.0273461, 0.0312919, 0.0372471, 0.0462753, 0.0600697, 0.0813018, 0.114143, 0.165075, 0.24417, 0.367068, 0.854988", \
            "0.0268645, 0.029545, 0.033603, 0.0397157, 0.0489316, 0.0629129, 0.0843051, 0.117269, 0.168289, 0.247443, 0.370382, 0.858346", \
            "0.0338471, 0.0363743, 0.0403492, 0.0464812, 0.0558163, 0.0699878, 0.0915988, 0.124764, 0.175946, 0.25522, 0.378242, 0.8663", \
            "0.0396934, 0.0427987, 0.0472306, 0.0533559, 0.0625958, 0.0767909, 0.0984799, 0.131753, 0.18304, 0.262402, 0.385489, 0.873625", \
            "0.046448, 0.0502369, 0.0556297, 0.063136, 0.0733744, 0.087492, 0.10918, 0.142517, 0.1939, 0.273357, 0.396525, 0.884763", \
            "0.0540407, 0.0587081, 0.0653364, 0.0745335, 0.0870197, 0.103676, 0.125845, 0.159136, 0.210554, 0.290086, 0.413335, 0.901693", \
            "0.0621311, 0.0679272, 0.0761416, 0.0875045, 0.102878, 0.12328, 0.149988, 0.184855, 0.236159, 0.315681, 0.438968, 0.927435", \
            "0.0700849, 0.0773099, 0.0875392, 0.101666, 0.120724, 0.145911, 0.178703, 0.221024, 0.275622, 0.354929, 0.478126, 0.966603", \
            "0.0768341, 0.0858427, 0.0985979, 0.116199, 0.139915, 0.171185, 0.211734, 0.263756, 0.330175, 0.41525, 0.53808, 1.02625", \
            "0.0806874, 0.0918868, 0.107743, 0.129646, 0.159171, 0.198083, 0.24845, 0.312813, 0.394496, 0.498032, 0.630061, 1.11725", \
            "0.0790011, 0.0928439, 0.112462, 0.139607, 0.176249, 0.224623, 0.287258, 0.367209, 0.468295, 0.595641, 0.756265, 1.25632") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.022106267, 0.0258812, 0.0317492, 0.0408696, 0.055044533, 0.0770764, 0.11132027, 0.1645484, 0.24728813, 0.375908, 0.575848, 1.369816", \
            "0.0221064, 0.025882667, 0.031748933, 0.0408708, 0.055048, 0.077078267, 0.11132173, 0.1645484, 0.24728867, 0.375908, 0.575848, 1.369816", \
            "0.0236776, 0.026835333, 0.032062267, 0.040874, 0.0550488, 0.077081467, 0.11132973, 0.164552, 0.24729067, 0.37590933, 0.57584933, 1.3698187", \
            "0.028731733, 0.031221467, 0.035532933, 0.042984, 0.055673333, 0.077082667, 0.11133067, 0.164556, 0.24729867, 0.375912, 0.57584933, 1.3698187", \
            "0.037458667, 0.040382667, 0.043882667, 0.049814667, 0.060530667, 0.079357333, 0.11150133, 0.16456667, 0.247304, 0.37592267, 0.575856, 1.36982", \
            "0.048226667, 0.051713333, 0.056645333, 0.063541333, 0.072426667, 0.088112, 0.11639467, 0.16538133, 0.247312, 0.375948, 0.575872, 1.369828", \
            "0.063041333, 0.067345333, 0.073368, 0.081642667, 0.092834667, 0.107512, 0.13096667, 0.17394667, 0.24920933, 0.37595067, 0.575884, 1.36984", \
            "0.0828, 0.088306667, 0.095926667, 0.10623467, 0.11987867, 0.137892, 0.161532, 0.19717867, 0.26309333, 0.379364, 0.575876, 1.369868", \
            "0.10849067, 0.11572933, 0.125652, 0.1389, 0.15619333, 0.17844, 0.20701733, 0.244172, 0.29921467, 0.401048, 0.58143867, 1.3698413", \
            "0.141244, 0.15081733, 0.16397333, 0.18144667, 0.203948, 0.23235733, 0.268032, 0.31304933, 0.370888, 0.45644, 0.61450667, 1.3699333", \
            "0.18294667, 0.19541333, 0.21268, 0.23578667, 0.26562667, 0.30293333, 0.34885333, 0.40521333, 0.47558667, 0.56516, 0.69841333, 1.3818267") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0270692, 0.031231067, 0.037683867, 0.0476884, 0.0632056, 0.087287867, 0.12468667, 0.18279, 0.27308653, 0.41343467, 0.63159733, 1.497892", \
            "0.026934933, 0.031144533, 0.037639467, 0.047670667, 0.063202667, 0.0872888, 0.12468813, 0.18279067, 0.273088, 0.413436, 0.631596, 1.4979", \
            "0.028238667, 0.031927067, 0.037871867, 0.047466667, 0.0630456, 0.0872744, 0.12469, 0.18279467, 0.273088, 0.41343733, 0.63159867, 1.497892", \
            "0.033093867, 0.036242667, 0.041419067, 0.049941067, 0.064036, 0.087190667, 0.12467467, 0.182804, 0.27309733, 0.41344133, 0.6316, 1.4979", \
            "0.038856, 0.0431, 0.049342667, 0.057154667, 0.069517333, 0.090384, 0.12530933, 0.18277867, 0.273112, 0.41344667, 0.631608, 1.497904", \
            "0.047574667, 0.052178667, 0.05886, 0.068494667, 0.08214, 0.10044133, 0.13168533, 0.18479733, 0.273064, 0.41347333, 0.63160667, 1.497904", \
            "0.060273333, 0.065605333, 0.073201333, 0.083924, 0.098925333, 0.11992533, 0.148596, 0.19593867, 0.27730933, 0.413456, 0.63164, 1.497904", \
            "0.077521333, 0.083990667, 0.093082667, 0.10564267, 0.122852, 0.146344, 0.17860267, 0.223064, 0.29549733, 0.420884, 0.63168933, 1.4979347", \
            "0.10021733, 0.10829067, 0.119544, 0.134872, 0.155432, 0.182852, 0.21953867, 0.26928, 0.33791467, 0.44960533, 0.643688, 1.497948", \
            "0.129872, 0.140012, 0.15411733, 0.17324667, 0.19860133, 0.231824, 0.275148, 0.33223867, 0.40892667, 0.514852, 0.68784933, 1.49816", \
            "0.16878133, 0.18146133, 0.19914667, 0.223132, 0.25488, 0.29604, 0.34889333, 0.41682667, 0.50537333, 0.62362667, 0.78733333, 1.5254533") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0303603, 0.0325458, 0.0358831, 0.0409777, 0.0487713, 0.0607361, 0.0791762, 0.107689, 0.151876, 0.220449, 0.326954, 0.749633", \
            "0.0343928, 0.036629, 0.0400363, 0.0452215, 0.0531202, 0.0651921, 0.0837289, 0.112321, 0.156568, 0.225185, 0.331719, 0.754432", \
            "0.0445501, 0.0467904, 0.0502203, 0.055454, 0.0634361, 0.0756251, 0.0943006, 0.123029, 0.167394, 0.236103, 0.342704, 0.765496", \
            "0.0543459, 0.0565571, 0.0599591, 0.0651743, 0.0731538, 0.0853684, 0.104094, 0.132894, 0.177335, 0.246111, 0.352767, 0.775626", \
            "0.0685952, 0.0712146, 0.0749943, 0.080263, 0.0881955, 0.100388, 0.119128, 0.147973, 0.192482, 0.261335, 0.368058, 0.791008", \
            "0.0867741, 0.0901193, 0.0949295, 0.101704, 0.110995, 0.123496, 0.142197, 0.171045, 0.215593, 0.284509, 0.391304, 0.814372", \
            "0.109951, 0.114247, 0.12044, 0.129142, 0.14103, 0.156875, 0.177519, 0.20633, 0.250869, 0.319816, 0.426661, 0.849859", \
            "0.139293, 0.144853, 0.152851, 0.16409, 0.179443, 0.199825, 0.226244, 0.259874, 0.304695, 0.373618, 0.480482, 0.903774", \
            "0.176299, 0.183472, 0.19382, 0.208377, 0.228253, 0.254626, 0.288707, 0.331821, 0.38566, 0.455586, 0.562423, 0.985712", \
            "0.222994, 0.232194, 0.245519, 0.264268, 0.289963, 0.324117, 0.368255, 0.423967, 0.493116, 0.578201, 0.687112, 1.11033", \
            "0.282318, 0.294001, 0.310947, 0.334914, 0.367915, 0.411981, 0.469099, 0.541256, 0.630643, 0.740018, 0.873195, 1.29981") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.031285, 0.0338332, 0.0376964, 0.0435605, 0.0525046, 0.0662323, 0.0874164, 0.120225, 0.171136, 0.250216, 0.373104, 0.861011", \
            "0.0339525, 0.0365784, 0.0405527, 0.0465569, 0.0556559, 0.0695308, 0.0908389, 0.123742, 0.17472, 0.253847, 0.376767, 0.864708", \
            "0.0405602, 0.0432064, 0.04722, 0.0533065, 0.0625408, 0.0765924, 0.0980829, 0.131148, 0.182254, 0.261474, 0.384459, 0.872474", \
            "0.0461174, 0.0490931, 0.0534198, 0.0596034, 0.0688827, 0.0830056, 0.104598, 0.13777, 0.188974, 0.26827, 0.391312, 0.879392", \
            "0.0532268, 0.0565394, 0.0613835, 0.0684107, 0.0785332, 0.0928293, 0.114524, 0.147822, 0.19915, 0.278553, 0.401677, 0.889857", \
            "0.0620233, 0.0660069, 0.0717272, 0.0798109, 0.0911553, 0.107139, 0.129648, 0.1631, 0.214591, 0.294141, 0.417386, 0.905723", \
            "0.0719378, 0.0769129, 0.0840074, 0.0939023, 0.107444, 0.125826, 0.151045, 0.18628, 0.238009, 0.317776, 0.441201, 0.929782", \
            "0.0823093, 0.0886118, 0.0975671, 0.109988, 0.126824, 0.149227, 0.178827, 0.218517, 0.273418, 0.353561, 0.477278, 0.96626", \
            "0.0920288, 0.100068, 0.111465, 0.127217, 0.148457, 0.176482, 0.212916, 0.260078, 0.322261, 0.407542, 0.531846, 1.02154", \
            "0.0992995, 0.109571, 0.124112, 0.144168, 0.171123, 0.206529, 0.252217, 0.310516, 0.384899, 0.481855, 0.614056, 1.10521", \
            "0.10149, 0.114561, 0.133045, 0.158524, 0.192736, 0.237588, 0.295259, 0.368394, 0.460494, 0.576824, 0.727432, 1.23166") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.030122133, 0.0339124, 0.039800267, 0.0489484, 0.0631596, 0.085238267, 0.1195404, 0.1728348, 0.2556404, 0.38431467, 0.584284, 1.3781427", \
            "0.030125733, 0.033917467, 0.039806267, 0.048949467, 0.063161733, 0.085240133, 0.11954267, 0.1728352, 0.25564067, 0.38431467, 0.584284, 1.378148", \
            "0.030089867, 0.033900533, 0.039803067, 0.048951733, 0.063162133, 0.085252133, 0.11954987, 0.17284133, 0.255644, 0.38431733, 0.58428533, 1.3781533", \
            "0.032524, 0.035792, 0.041026667, 0.049473333, 0.063169333, 0.085250667, 0.11955333, 0.17285067, 0.25564667, 0.38432133, 0.58428933, 1.3781547", \
            "0.039509333, 0.042225333, 0.046658667, 0.053968, 0.066106667, 0.086265333, 0.11955733, 0.17286, 0.25566533, 0.38433067, 0.584296, 1.3781533", \
            "0.050710667, 0.054077333, 0.058898667, 0.065273333, 0.075486667, 0.093002667, 0.12290667, 0.17320933, 0.25567467, 0.384324, 0.584296, 1.3781507", \
            "0.065572, 0.069674667, 0.075493333, 0.083633333, 0.094776, 0.10980533, 0.13538133, 0.18023067, 0.25690933, 0.38436933, 0.58431867, 1.3781693", \
            "0.085777333, 0.090930667, 0.098186667, 0.10818, 0.121688, 0.13964533, 0.163308, 0.201324, 0.26926667, 0.38702133, 0.58434133, 1.3781907", \
            "0.112644, 0.11924267, 0.12854, 0.1412, 0.15805067, 0.18010133, 0.20866, 0.24586933, 0.30329867, 0.40721467, 0.58907067, 1.378268", \
            "0.14744533, 0.1561, 0.16824267, 0.18468667, 0.20635733, 0.23425067, 0.26964933, 0.31467067, 0.37266, 0.46046667, 0.62078667, 1.37824", \
            "0.19170667, 0.20314667, 0.21913333, 0.24081333, 0.26928, 0.30550667, 0.35076, 0.40692, 0.47724, 0.56713333, 0.70258667, 1.3895333") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.027136667, 0.031276667, 0.0377104, 0.0477004, 0.063209333, 0.0872892, 0.1246872, 0.18279, 0.27308733, 0.41343467, 0.63159733, 1.4979013", \
            "0.027153333, 0.031290133, 0.0377208, 0.047706, 0.063210533, 0.087289067, 0.12468853, 0.18279067, 0.27308667, 0.413436, 0.63159733, 1.4978973", \
            "0.028060667, 0.031896933, 0.0380324, 0.047833333, 0.063253333, 0.087304667, 0.12469293, 0.182792, 0.27308933, 0.41343733, 0.6316, 1.4979", \
            "0.031012267, 0.034563733, 0.040282667, 0.049441333, 0.064048, 0.087433333, 0.12470933, 0.18279867, 0.27309067, 0.41344, 0.6316, 1.4979027", \
            "0.036322667, 0.040090667, 0.04562, 0.053821333, 0.067444, 0.089665333, 0.125436, 0.182828, 0.27310267, 0.413452, 0.631604, 1.4978987", \
            "0.043937333, 0.047809333, 0.053670667, 0.062512, 0.075734667, 0.095826667, 0.12951867, 0.18456, 0.273164, 0.41346933, 0.63161733, 1.4979053", \
            "0.055488, 0.059738667, 0.066053333, 0.075353333, 0.089073333, 0.10958933, 0.14030267, 0.19154267, 0.27632933, 0.41361467, 0.63162133, 1.4979227", \
            "0.071881333, 0.076764, 0.08392, 0.094281333, 0.10916, 0.1306, 0.16212667, 0.209444, 0.287832, 0.41883067, 0.631928, 1.4979387", \
            "0.094478667, 0.10027867, 0.10869067, 0.120732, 0.137684, 0.161408, 0.19492933, 0.24351067, 0.316424, 0.437076, 0.64006933, 1.4979987", \
            "0.12517333, 0.132168, 0.14232533, 0.15672533, 0.176752, 0.2042, 0.24177467, 0.29406667, 0.36908267, 0.481696, 0.66834, 1.4988133", \
            "0.16649067, 0.17501067, 0.18737333, 0.20490667, 0.22918667, 0.26202667, 0.30605333, 0.36529333, 0.4466, 0.56261333, 0.73686667, 1.5166667") ;
        }
      }
      timing () {
        related_pin : "C" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.0351123, 0.0374082, 0.0408979, 0.0461925, 0.0542309, 0.0664726, 0.0852028, 0.114, 0.158454, 0.227273, 0.334002, 0.757091", \
            "0.0393955, 0.0417145, 0.045235, 0.0505655, 0.058643, 0.0709229, 0.0896871, 0.118512, 0.162988, 0.231822, 0.338562, 0.761662", \
            "0.0498442, 0.0521848, 0.0557365, 0.0611115, 0.0692457, 0.0815902, 0.100426, 0.129316, 0.173846, 0.242722, 0.349492, 0.772628", \
            "0.0597247, 0.0620545, 0.0656018, 0.0709835, 0.0791357, 0.0915097, 0.110375, 0.139306, 0.183875, 0.252785, 0.359581, 0.782749", \
            "0.0752017, 0.0774959, 0.0809012, 0.086198, 0.0943208, 0.106701, 0.125594, 0.154552, 0.199158, 0.268108, 0.374937, 0.79815", \
            "0.0959424, 0.0988759, 0.10315, 0.109244, 0.117707, 0.129964, 0.148842, 0.177816, 0.222445, 0.291424, 0.398289, 0.821558", \
            "0.122565, 0.126284, 0.131712, 0.139455, 0.150216, 0.164847, 0.184348, 0.213289, 0.257922, 0.326911, 0.433794, 0.857123", \
            "0.156484, 0.161243, 0.168187, 0.178097, 0.191899, 0.210585, 0.235309, 0.267337, 0.311941, 0.380925, 0.487807, 0.91116", \
            "0.19947, 0.205595, 0.214507, 0.227265, 0.245035, 0.269104, 0.30085, 0.341789, 0.393696, 0.463094, 0.569952, 0.993259", \
            "0.253857, 0.26167, 0.273118, 0.289513, 0.312416, 0.34351, 0.384514, 0.437276, 0.503811, 0.586683, 0.694852, 1.11806", \
            "0.322722, 0.332685, 0.34726, 0.368281, 0.397669, 0.437745, 0.490745, 0.558984, 0.644857, 0.751246, 0.882008, 1.30776") ;
        }
        cell_fall ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.033836, 0.0363867, 0.040252, 0.0461179, 0.0550637, 0.0687925, 0.0899774, 0.122786, 0.173697, 0.252776, 0.375664, 0.863566", \
            "0.0365553, 0.0391835, 0.0431607, 0.0491683, 0.0582706, 0.0721485, 0.0934586, 0.126363, 0.177342, 0.256469, 0.379388, 0.867325", \
            "0.0426094, 0.0452454, 0.0492558, 0.0553452, 0.064588, 0.0786491, 0.100148, 0.133219, 0.184331, 0.263554, 0.386541, 0.874554", \
            "0.0476801, 0.0504745, 0.0545905, 0.0607089, 0.0699725, 0.0840912, 0.105686, 0.138863, 0.190068, 0.269367, 0.392409, 0.880487", \
            "0.0541004, 0.0570919, 0.0615515, 0.0681597, 0.0778998, 0.0921247, 0.113786, 0.147064, 0.198382, 0.277776, 0.400895, 0.889067", \
            "0.0623311, 0.0656936, 0.0706345, 0.0778462, 0.088347, 0.103648, 0.125928, 0.159298, 0.210735, 0.290253, 0.413473, 0.901781", \
            "0.0721279, 0.0761777, 0.0820194, 0.0903337, 0.102106, 0.118857, 0.142906, 0.177755, 0.229364, 0.309031, 0.43239, 0.920897", \
            "0.0827192, 0.0878254, 0.0951252, 0.105342, 0.119398, 0.138641, 0.165331, 0.203083, 0.257373, 0.337442, 0.460996, 0.949798", \
            "0.092883, 0.0994518, 0.108801, 0.12179, 0.139418, 0.162927, 0.194161, 0.236479, 0.295569, 0.380027, 0.5043, 0.993567", \
            "0.100584, 0.109126, 0.121243, 0.137994, 0.160573, 0.190328, 0.228954, 0.279067, 0.345727, 0.437912, 0.56912, 1.05986", \
            "0.102582, 0.113739, 0.12952, 0.151259, 0.180415, 0.218585, 0.267619, 0.329941, 0.409393, 0.51375, 0.657144, 1.16019") ;
        }
        rise_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.038125733, 0.0419384, 0.0478424, 0.056991733, 0.071183467, 0.093226267, 0.12749293, 0.18077307, 0.263604, 0.39234933, 0.59243467, 1.3866573", \
            "0.0381288, 0.041939867, 0.0478432, 0.0569948, 0.0711868, 0.093229067, 0.1274944, 0.18077347, 0.26360387, 0.39234933, 0.59243333, 1.38666", \
            "0.037934, 0.041815733, 0.0477776, 0.056968533, 0.071186133, 0.093240267, 0.12750307, 0.18077867, 0.26360667, 0.39234933, 0.59243467, 1.386664", \
            "0.038588, 0.042196, 0.047864, 0.056805333, 0.071101333, 0.093228, 0.127512, 0.180788, 0.26360933, 0.39235333, 0.59243867, 1.3866627", \
            "0.043310667, 0.046490667, 0.051533333, 0.059590667, 0.072546667, 0.093501333, 0.12748133, 0.18078533, 0.263628, 0.39236133, 0.59244267, 1.386664", \
            "0.05426, 0.057469333, 0.061690667, 0.068552, 0.079848, 0.098562667, 0.129596, 0.18086533, 0.26364, 0.39238667, 0.592456, 1.3866667", \
            "0.069032, 0.072942667, 0.078536, 0.086432, 0.097162667, 0.11305333, 0.14020267, 0.18649733, 0.26441733, 0.39238, 0.59247067, 1.3866893", \
            "0.089421333, 0.094262667, 0.101156, 0.11083067, 0.124028, 0.141776, 0.165704, 0.20557333, 0.275292, 0.394452, 0.59251733, 1.3867", \
            "0.11689733, 0.12304933, 0.13177467, 0.143912, 0.16027467, 0.181976, 0.21042133, 0.24769733, 0.30715867, 0.41315733, 0.59654, 1.3867453", \
            "0.153088, 0.16103467, 0.17235333, 0.18793867, 0.208784, 0.23609733, 0.27118533, 0.31612, 0.37422, 0.46421333, 0.6266, 1.3867467", \
            "0.19968, 0.21010667, 0.22492, 0.24530667, 0.27246667, 0.30768, 0.35229333, 0.40809333, 0.47849333, 0.56854667, 0.70626667, 1.3972533") ;
        }
        fall_transition ("delay_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5") ;
          index_2 ("0.0005, 0.00077727087, 0.0012083, 0.0018783278, 0.0029199, 0.0045390323, 0.007056, 0.010968708, 0.0170511, 0.026506393, 0.0412049, 0.0995736") ;
          values ("0.027137867, 0.031278133, 0.037710533, 0.0477004, 0.063209333, 0.0872888, 0.1246872, 0.1827896, 0.27308693, 0.413436, 0.631596, 1.4978947", \
            "0.027153333, 0.0312896, 0.037720533, 0.0477056, 0.063212267, 0.087290933, 0.12468747, 0.1827904, 0.27308667, 0.41343733, 0.63159733, 1.4979013", \
            "0.027512533, 0.031531867, 0.037853067, 0.047760133, 0.063233067, 0.087304267, 0.124692, 0.182796, 0.27308933, 0.41343867, 0.63159867, 1.4979", \
            "0.029335467, 0.033124, 0.039130667, 0.048626667, 0.063624, 0.087368, 0.12470667, 0.18280667, 0.27309733, 0.41344267, 0.63160267, 1.4978973", \
            "0.032938667, 0.036753333, 0.042578667, 0.051493333, 0.065870667, 0.088816, 0.12520133, 0.18281333, 0.27311067, 0.41345067, 0.631608, 1.4978987", \
            "0.038494667, 0.04228, 0.048168, 0.057290667, 0.071385333, 0.093037333, 0.128128, 0.18420667, 0.27318533, 0.41347333, 0.631608, 1.497908", \
            "0.047796, 0.051616, 0.057508, 0.066588, 0.0806, 0.10227467, 0.135624, 0.189364, 0.27595333, 0.41384133, 0.63162267, 1.4979173", \
            "0.062154667, 0.066234667, 0.072406667, 0.081717333, 0.095809333, 0.11734, 0.15054533, 0.201988, 0.28453733, 0.418432, 0.63241867, 1.497916", \
            "0.083008, 0.087622667, 0.094494667, 0.104616, 0.119476, 0.141464, 0.17461733, 0.22567333, 0.30499733, 0.43222533, 0.639776, 1.4980187", \
            "0.112596, 0.11796533, 0.12590133, 0.13748, 0.154064, 0.17779067, 0.21217733, 0.263344, 0.341988, 0.46445067, 0.661356, 1.4997867", \
            "0.15425467, 0.16052, 0.16985333, 0.18342667, 0.20268, 0.22969333, 0.26738667, 0.32106667, 0.40037333, 0.52162667, 0.71108, 1.5171867") ;
        }
      }
    }
  }

  cell ("sky130_fd_sc_hdll__inv_8") {
    area : 12.512 ;
    cell_leakage_power : 0.00315798 ;
    leakage_power () {
      when : "!A" ;
      value : 0.00054404 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.00577192 ;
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
      capacitance : 0.017836556 ;
      rise_capacitance : 0.017967222 ;
      fall_capacitance : 0.017705889 ;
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
          values ("0.0128103, 0.0142503, 0.0158893, 0.0187431, 0.0208653, 0.0236409, 0.0320576, 0.0467929, 0.0731549, 0.120972, 0.208241, 0.36788, 0.660124", \
            "0.0174551, 0.0187411, 0.0202359, 0.0229086, 0.0249442, 0.0276525, 0.0360411, 0.0509046, 0.0774691, 0.125471, 0.212872, 0.372593, 0.664886", \
            "0.0269073, 0.0287676, 0.0307132, 0.0337278, 0.0356519, 0.0382426, 0.0464182, 0.0611785, 0.0878153, 0.136008, 0.223609, 0.383483, 0.675875", \
            "0.0332513, 0.0356502, 0.0381509, 0.0420867, 0.0447527, 0.0479791, 0.0563678, 0.0710039, 0.0975733, 0.145799, 0.233498, 0.393473, 0.685942", \
            "0.0411891, 0.0443111, 0.0475602, 0.0526591, 0.0561022, 0.0602535, 0.071061, 0.086215, 0.112665, 0.160844, 0.2486, 0.408676, 0.701239", \
            "0.0510757, 0.0551454, 0.0593806, 0.0660208, 0.0704961, 0.0758826, 0.0898353, 0.108915, 0.135881, 0.183947, 0.271677, 0.431827, 0.724491", \
            "0.0633717, 0.0686544, 0.0741608, 0.0828041, 0.088633, 0.0956443, 0.113764, 0.138373, 0.171126, 0.219334, 0.306961, 0.467104, 0.759847", \
            "0.0788372, 0.0855951, 0.0926794, 0.103852, 0.11141, 0.120517, 0.144074, 0.175996, 0.218141, 0.273353, 0.360838, 0.52088, 0.813637", \
            "0.0988078, 0.107272, 0.116208, 0.130427, 0.140111, 0.151836, 0.182322, 0.223754, 0.278323, 0.349158, 0.442962, 0.602838, 0.895494", \
            "0.125418, 0.135792, 0.146832, 0.164559, 0.176744, 0.191598, 0.230614, 0.284156, 0.354915, 0.446427, 0.564186, 0.727642, 1.0201", \
            "0.142142, 0.153553, 0.16574, 0.185397, 0.198959, 0.215558, 0.259437, 0.320101, 0.400582, 0.504732, 0.638297, 0.812646, 1.10501", \
            "0.161804, 0.174313, 0.187716, 0.209412, 0.224451, 0.242914, 0.292043, 0.360532, 0.451958, 0.570502, 0.722248, 0.916918, 1.2097") ;
        }
        cell_fall ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.00851142, 0.00919995, 0.00998423, 0.0113508, 0.012367, 0.0136951, 0.0177201, 0.024781, 0.0374578, 0.0605071, 0.10262, 0.179685, 0.320784", \
            "0.0115587, 0.0124544, 0.0134077, 0.0148909, 0.0159035, 0.0172437, 0.0213415, 0.0285074, 0.0412746, 0.0643851, 0.106534, 0.183621, 0.324732", \
            "0.0154928, 0.016896, 0.0183907, 0.0207933, 0.0224455, 0.0244617, 0.02979, 0.0373283, 0.0501776, 0.0733694, 0.115579, 0.192703, 0.333837", \
            "0.0177561, 0.0195264, 0.0214077, 0.0244267, 0.0265032, 0.0290379, 0.0357484, 0.0451466, 0.0584354, 0.0816483, 0.123883, 0.201029, 0.342177", \
            "0.0200389, 0.0222868, 0.024669, 0.0284814, 0.0310986, 0.0342914, 0.0427428, 0.0545809, 0.0707816, 0.0943027, 0.136538, 0.213692, 0.35485", \
            "0.0220269, 0.0248951, 0.0279275, 0.0327686, 0.0360847, 0.0401238, 0.0507921, 0.0657177, 0.0860919, 0.113623, 0.155846, 0.232964, 0.374117", \
            "0.0231652, 0.0268364, 0.0307109, 0.0368833, 0.0411029, 0.0462345, 0.0597576, 0.0786138, 0.104288, 0.138823, 0.185362, 0.262354, 0.40343", \
            "0.022533, 0.0272387, 0.0321978, 0.0400855, 0.0454681, 0.0520095, 0.0692073, 0.0931072, 0.125536, 0.168988, 0.226995, 0.307201, 0.448078", \
            "0.0186739, 0.0246934, 0.0310335, 0.0411078, 0.0479808, 0.056326, 0.078243, 0.108627, 0.149704, 0.204521, 0.277339, 0.374276, 0.516162", \
            "0.00935635, 0.0170129, 0.0250784, 0.037903, 0.0466555, 0.057286, 0.085205, 0.123888, 0.176065, 0.245425, 0.337141, 0.458542, 0.620142", \
            "0.00165739, 0.0102606, 0.0193299, 0.033766, 0.0436249, 0.0556032, 0.0870913, 0.130731, 0.189577, 0.267687, 0.370748, 0.506796, 0.687297", \
            "-0.00879111, 0.000848333, 0.0110235, 0.0272381, 0.0383222, 0.0518039, 0.0872775, 0.136494, 0.202865, 0.290878, 0.406766, 0.559382, 0.761261") ;
        }
        rise_transition ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.009198, 0.0112032, 0.0135792, 0.017929467, 0.021314133, 0.025891733, 0.0404592, 0.0671208, 0.11592867, 0.2052972, 0.368948, 0.66863867, 1.2174573", \
            "0.009206, 0.011203067, 0.013579067, 0.01793, 0.0213128, 0.0258916, 0.0404616, 0.067121733, 0.11593027, 0.20529787, 0.36894933, 0.66863867, 1.21746", \
            "0.015374133, 0.016249867, 0.017611067, 0.0206252, 0.0232568, 0.027078267, 0.040469067, 0.0671224, 0.11593227, 0.20530133, 0.368948, 0.66863867, 1.21746", \
            "0.018919467, 0.021055733, 0.0233292, 0.026524533, 0.028487333, 0.031552267, 0.043008, 0.067312, 0.11594533, 0.205304, 0.36895067, 0.66864133, 1.217464", \
            "0.024358667, 0.026934667, 0.029637333, 0.033962667, 0.036956, 0.040645333, 0.050013333, 0.071074667, 0.11614, 0.20532133, 0.36896, 0.66864133, 1.2174573", \
            "0.032013333, 0.035241333, 0.038588, 0.04386, 0.047450667, 0.051834667, 0.063642667, 0.081321333, 0.12094533, 0.20532933, 0.36896133, 0.66865867, 1.217468", \
            "0.042225333, 0.046404, 0.050696, 0.057372, 0.061858667, 0.067266667, 0.081488, 0.10189733, 0.135128, 0.21052, 0.36899733, 0.66868, 1.2174733", \
            "0.055354667, 0.060865333, 0.066509333, 0.075221333, 0.081008, 0.087916, 0.105712, 0.13040933, 0.165, 0.229124, 0.373124, 0.66865867, 1.2175187", \
            "0.072005333, 0.079186667, 0.086609333, 0.098106667, 0.10575467, 0.11481867, 0.13785467, 0.16884, 0.21087067, 0.27082133, 0.39589867, 0.670616, 1.2175707", \
            "0.093434667, 0.10249467, 0.11201867, 0.12699867, 0.137076, 0.14908933, 0.17951467, 0.21967067, 0.272268, 0.34327067, 0.45216, 0.69562667, 1.21764", \
            "0.10661067, 0.11664267, 0.12729333, 0.14421733, 0.15568133, 0.169416, 0.204468, 0.25052667, 0.31013333, 0.38884, 0.49913333, 0.72422667, 1.2226933", \
            "0.12194667, 0.13297333, 0.14476, 0.16370667, 0.17662667, 0.19229333, 0.23248, 0.28556, 0.35352, 0.44164, 0.56122667, 0.76856, 1.2396267") ;
        }
        fall_transition ("delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.217365, 1.5") ;
          index_2 ("0.0005, 0.0016768, 0.0030707739, 0.0056236, 0.0076101727, 0.010298515, 0.0188597, 0.034537819, 0.0632492, 0.11582873, 0.212118, 0.38845235, 0.711374") ;
          values ("0.0037597333, 0.0046544, 0.0057178667, 0.0076694667, 0.0091892, 0.011246533, 0.017797467, 0.0297932, 0.0517616, 0.091992, 0.1656656, 0.30058573, 0.54766267", \
            "0.0054517333, 0.0061765333, 0.0068918667, 0.0083904, 0.0096657333, 0.011488133, 0.017798533, 0.0297968, 0.051765333, 0.0919924, 0.16566773, 0.30058533, 0.54766267", \
            "0.0091732, 0.010383067, 0.011662, 0.013716133, 0.015144267, 0.016905733, 0.021646, 0.031416267, 0.051875333, 0.092, 0.165668, 0.30058667, 0.547664", \
            "0.0122644, 0.013778, 0.015363333, 0.0178856, 0.0196176, 0.021742133, 0.0274984, 0.036111733, 0.054182267, 0.092068, 0.16567467, 0.30059067, 0.547664", \
            "0.0165092, 0.018433333, 0.020429333, 0.023576, 0.025713333, 0.028318667, 0.035288, 0.045374667, 0.061021333, 0.094946667, 0.165692, 0.300604, 0.54767467", \
            "0.022284, 0.024752, 0.0273, 0.031269333, 0.033952, 0.037196, 0.045762667, 0.05796, 0.075304, 0.104352, 0.168552, 0.300604, 0.54769067", \
            "0.030136, 0.033318667, 0.036584, 0.041641333, 0.045033333, 0.049117333, 0.05978, 0.074738667, 0.095665333, 0.12511467, 0.180736, 0.302584, 0.547724", \
            "0.040848, 0.044952, 0.049146667, 0.05562, 0.059944, 0.06512, 0.078521333, 0.097070667, 0.12265733, 0.15815733, 0.209368, 0.31712133, 0.54824667", \
            "0.055533333, 0.060794667, 0.066173333, 0.074477333, 0.080002667, 0.086610667, 0.103596, 0.12682933, 0.15843733, 0.20171867, 0.26162667, 0.355244, 0.56334", \
            "0.075712, 0.082413333, 0.089298667, 0.099934667, 0.10702933, 0.11548667, 0.137152, 0.16652533, 0.20598533, 0.25928267, 0.33210667, 0.43301467, 0.61198667", \
            "0.088497333, 0.09604, 0.10380933, 0.115848, 0.123876, 0.13345333, 0.157996, 0.19110267, 0.23536533, 0.29474267, 0.37533867, 0.48624, 0.65625333", \
            "0.10352933, 0.11199067, 0.12073867, 0.13435067, 0.14342933, 0.154292, 0.18211067, 0.21953733, 0.26925333, 0.33556, 0.42497333, 0.54725333, 0.7192") ;
        }
      }
    }
  }
}
