library ("sky130_fd_sc_hd__clkbuf_8__ff_n40C_1v85") {
    /* Written by cellvtscale: cellvtscale liberty --library sky130hd --corner ff_n40C_1v85 --cell sky130_fd_sc_hd__clkbuf_8 */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    nom_process : 1;
    nom_temperature : -40;
    nom_voltage : 1.85;
    voltage_map ("KAPWR", 1.85);
    voltage_map ("LOWLVPWR", 1.85);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.85);
    voltage_map ("VPWR", 1.85);
    voltage_map ("VPWRIN", 1.85);
    operating_conditions ("ff_n40C_1v85") {
        process : 1;
        temperature : -40;
        voltage : 1.85;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ff_n40C_1v85";
  lu_table_template ("delay_14x11") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  power_lut_template ("energy_14x11") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  cell ("sky130_fd_sc_hd__clkbuf_8") {
    area : 13.7632;
    cell_leakage_power : 0.0245481;
    leakage_power () {
      when : "!A";
      value : 0.0392642;
    }
    leakage_power () {
      when : "A";
      value : 0.0098321;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0042593;
      rise_capacitance : 0.00426086;
      fall_capacitance : 0.00425774;
      max_transition : 1.5;
    }
    pin ("X") {
      direction : "output";
      function : "(A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 1.18196;
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_14x11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
          index_2 ("0.0005, 0.00182491, 0.00666061, 0.0154853, 0.02431, 0.0565186, 0.0887273, 0.147505, 0.206283, 0.323839, 1.18196");
          values ( \
            "0.0617838, 0.0637676, 0.0700769, 0.0798715, 0.0887394, 0.118717, 0.147689, 0.200081, 0.252177, 0.356701, 1.11626", \
            "0.0660665, 0.0680501, 0.0743764, 0.0841641, 0.0930216, 0.122991, 0.151982, 0.204362, 0.256534, 0.361023, 1.12076", \
            "0.0762929, 0.0782471, 0.0845653, 0.0943397, 0.10316, 0.133078, 0.162029, 0.214491, 0.266788, 0.371155, 1.131", \
            "0.0882524, 0.0902302, 0.0964843, 0.106216, 0.115004, 0.144833, 0.173824, 0.2264, 0.278841, 0.382434, 1.14271", \
            "0.0989879, 0.101048, 0.107441, 0.117246, 0.126045, 0.15584, 0.184761, 0.237336, 0.289348, 0.394053, 1.15371", \
            "0.117085, 0.119419, 0.126545, 0.136927, 0.145996, 0.175967, 0.204817, 0.257109, 0.309813, 0.413535, 1.17397", \
            "0.12986, 0.132464, 0.140254, 0.151304, 0.160676, 0.190918, 0.219794, 0.272063, 0.324308, 0.428387, 1.18846", \
            "0.140718, 0.143529, 0.152014, 0.163903, 0.173706, 0.204366, 0.233215, 0.285492, 0.337516, 0.441728, 1.20034", \
            "0.148798, 0.15182, 0.160939, 0.173608, 0.183868, 0.215068, 0.243906, 0.296032, 0.348302, 0.452072, 1.2112", \
            "0.159609, 0.162954, 0.173076, 0.187098, 0.198312, 0.230924, 0.259885, 0.311819, 0.363748, 0.468151, 1.22776", \
            "0.166256, 0.16986, 0.180898, 0.196256, 0.208513, 0.24298, 0.272329, 0.324077, 0.375896, 0.479687, 1.2382", \
            "0.168862, 0.172667, 0.184465, 0.200964, 0.214133, 0.250507, 0.280454, 0.332196, 0.383836, 0.487877, 1.24545", \
            "0.168606, 0.1726, 0.185051, 0.202528, 0.216484, 0.254791, 0.285429, 0.33731, 0.38879, 0.492375, 1.24962", \
            "0.166258, 0.170364, 0.183321, 0.20174, 0.216451, 0.256525, 0.28799, 0.340171, 0.391499, 0.494737, 1.25173");
        }
        rise_transition ("delay_14x11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
          index_2 ("0.0005, 0.00182491, 0.00666061, 0.0154853, 0.02431, 0.0565186, 0.0887273, 0.147505, 0.206283, 0.323839, 1.18196");
          values ( \
            "0.0170635, 0.0186475, 0.0242296, 0.0342573, 0.0444615, 0.083238, 0.123127, 0.197158, 0.271298, 0.419435, 1.50124", \
            "0.0170874, 0.0186207, 0.0242355, 0.0342227, 0.0444594, 0.083258, 0.123129, 0.19712, 0.27098, 0.419504, 1.50093", \
            "0.0170796, 0.0186404, 0.0242368, 0.0342511, 0.0445152, 0.0831586, 0.123166, 0.197126, 0.270975, 0.419536, 1.50125", \
            "0.017328, 0.0188391, 0.0244305, 0.0344271, 0.0446035, 0.0833233, 0.123138, 0.196954, 0.271103, 0.419007, 1.50123", \
            "0.0188748, 0.0203117, 0.0254777, 0.035069, 0.0450396, 0.0833553, 0.123214, 0.196966, 0.271229, 0.419618, 1.50143", \
            "0.0227023, 0.0241244, 0.0290427, 0.0380127, 0.0473193, 0.0845204, 0.123819, 0.197102, 0.271215, 0.419325, 1.50118", \
            "0.0259655, 0.0274871, 0.0323313, 0.0409241, 0.0498517, 0.0857369, 0.124546, 0.197484, 0.27148, 0.419027, 1.50209", \
            "0.0293147, 0.0308528, 0.0359938, 0.0443572, 0.0528528, 0.0874641, 0.125554, 0.197998, 0.271402, 0.419042, 1.50207", \
            "0.0322058, 0.0339406, 0.0392445, 0.0475211, 0.0557757, 0.0892401, 0.126462, 0.198137, 0.271462, 0.419166, 1.50357", \
            "0.0373936, 0.039227, 0.0450588, 0.0537722, 0.0616449, 0.0930925, 0.12887, 0.199401, 0.272403, 0.419684, 1.5023", \
            "0.0424705, 0.0445283, 0.0508689, 0.060185, 0.0682313, 0.0980987, 0.132095, 0.200865, 0.27314, 0.420041, 1.5011", \
            "0.0470023, 0.0491454, 0.0560388, 0.065891, 0.0740939, 0.103059, 0.135785, 0.202803, 0.274048, 0.420763, 1.50117", \
            "0.0511359, 0.0534267, 0.0607279, 0.071058, 0.0795272, 0.108172, 0.139573, 0.204926, 0.275177, 0.421287, 1.50103", \
            "0.0549908, 0.057346, 0.0649107, 0.0758867, 0.0850148, 0.1133, 0.143633, 0.207085, 0.27663, 0.42172, 1.5009");
        }
        cell_fall ("delay_14x11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
          index_2 ("0.0005, 0.00182491, 0.00666061, 0.0154853, 0.02431, 0.0565186, 0.0887273, 0.147505, 0.206283, 0.323839, 1.18196");
          values ( \
            "0.0921908, 0.0942022, 0.10034, 0.108993, 0.116061, 0.136723, 0.154199, 0.18331, 0.211137, 0.265833, 0.662737", \
            "0.097326, 0.0993324, 0.105469, 0.114122, 0.121189, 0.141855, 0.159337, 0.188423, 0.216258, 0.270925, 0.667981", \
            "0.109773, 0.111783, 0.117905, 0.126541, 0.133598, 0.154249, 0.171718, 0.200823, 0.228664, 0.283324, 0.680195", \
            "0.12463, 0.126635, 0.132762, 0.141386, 0.148439, 0.169059, 0.186536, 0.215671, 0.24352, 0.298174, 0.694987", \
            "0.139769, 0.14177, 0.147878, 0.156491, 0.163532, 0.184146, 0.201639, 0.230788, 0.258649, 0.313328, 0.710068", \
            "0.174481, 0.17651, 0.182672, 0.191349, 0.198386, 0.219033, 0.23655, 0.265707, 0.293587, 0.348295, 0.745807", \
            "0.205378, 0.207585, 0.214328, 0.223677, 0.231132, 0.252276, 0.269906, 0.299163, 0.327037, 0.381692, 0.779509", \
            "0.236658, 0.239059, 0.246341, 0.256481, 0.264522, 0.286804, 0.304962, 0.33458, 0.362544, 0.417176, 0.814757", \
            "0.264769, 0.267309, 0.275101, 0.285933, 0.294522, 0.317972, 0.33661, 0.36671, 0.394927, 0.449592, 0.846755", \
            "0.31466, 0.317437, 0.326028, 0.338017, 0.347543, 0.373275, 0.393094, 0.424083, 0.452676, 0.507688, 0.904247", \
            "0.36517, 0.368152, 0.377443, 0.390574, 0.400999, 0.429022, 0.450306, 0.482596, 0.511646, 0.566904, 0.962942", \
            "0.410769, 0.413904, 0.423762, 0.437828, 0.449034, 0.479156, 0.501713, 0.535466, 0.565153, 0.62074, 1.01629", \
            "0.452909, 0.456187, 0.466514, 0.481377, 0.493279, 0.525294, 0.549069, 0.584177, 0.614621, 0.670682, 1.06619", \
            "0.49248, 0.495875, 0.506619, 0.522143, 0.534656, 0.568266, 0.593224, 0.629742, 0.661002, 0.717635, 1.11342");
        }
        fall_transition ("delay_14x11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
          index_2 ("0.0005, 0.00182491, 0.00666061, 0.0154853, 0.02431, 0.0565186, 0.0887273, 0.147505, 0.206283, 0.323839, 1.18196");
          values ( \
            "0.0201079, 0.0213222, 0.0250871, 0.0307151, 0.0357941, 0.0536374, 0.0713341, 0.104533, 0.138637, 0.208501, 0.73263", \
            "0.0201084, 0.021329, 0.0250883, 0.0307119, 0.0358088, 0.0536295, 0.0713776, 0.10449, 0.138675, 0.208662, 0.732725", \
            "0.0201123, 0.0213194, 0.0250889, 0.0307322, 0.0358238, 0.0536123, 0.0713502, 0.104529, 0.138648, 0.208681, 0.73267", \
            "0.0200905, 0.0213313, 0.0250934, 0.0307533, 0.0358575, 0.0536445, 0.0713659, 0.104547, 0.138617, 0.208675, 0.73271", \
            "0.0201194, 0.0213321, 0.02512, 0.0307814, 0.0358956, 0.0537027, 0.0714124, 0.104499, 0.138656, 0.208694, 0.732674", \
            "0.021204, 0.0223745, 0.0259555, 0.0314694, 0.0364706, 0.0540559, 0.0716474, 0.104675, 0.138748, 0.208769, 0.732577", \
            "0.0243609, 0.0255985, 0.029323, 0.0346577, 0.0392748, 0.0559034, 0.072912, 0.105301, 0.139037, 0.208795, 0.732919", \
            "0.0276278, 0.0289406, 0.0329515, 0.0385431, 0.0432492, 0.0593765, 0.0756467, 0.107233, 0.14039, 0.209476, 0.732814", \
            "0.0306374, 0.0320084, 0.0362506, 0.0420796, 0.0469998, 0.0628319, 0.0787636, 0.109535, 0.142083, 0.210352, 0.732101", \
            "0.036053, 0.0375205, 0.0420833, 0.0485904, 0.0538015, 0.0697127, 0.0849092, 0.114233, 0.145807, 0.21262, 0.732656", \
            "0.0415993, 0.0431197, 0.0479785, 0.0551121, 0.0606448, 0.0772532, 0.0919457, 0.119996, 0.15033, 0.215574, 0.732611", \
            "0.046659, 0.0481997, 0.0533396, 0.0608785, 0.0669187, 0.0837961, 0.0985973, 0.125866, 0.15504, 0.218575, 0.73398", \
            "0.0513527, 0.0528387, 0.0581487, 0.0660764, 0.072522, 0.0903962, 0.105206, 0.131753, 0.159919, 0.221739, 0.733511", \
            "0.0556728, 0.0571965, 0.0625631, 0.0708979, 0.0776272, 0.0961107, 0.111475, 0.137563, 0.165076, 0.225424, 0.734335");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_14x11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
          index_2 ("0.0005, 0.00182491, 0.00666061, 0.0154853, 0.02431, 0.0565186, 0.0887273, 0.147505, 0.206283, 0.323839, 1.18196");
          values ( \
            "0.0408419, 0.0409963, 0.04155, 0.0424116, 0.043126, 0.0448125, 0.0456951, 0.0465022, 0.0469087, 0.0473184, 0.0479008", \
            "0.0406144, 0.0407676, 0.0413285, 0.0421791, 0.0428815, 0.0445449, 0.045432, 0.0462609, 0.0466767, 0.0470936, 0.0476474", \
            "0.0402229, 0.0403647, 0.0408956, 0.0416703, 0.0422925, 0.0437972, 0.0446829, 0.0455596, 0.0460359, 0.0465288, 0.0472237", \
            "0.0399072, 0.0400266, 0.0404351, 0.0410801, 0.0416182, 0.0429832, 0.0438526, 0.0448101, 0.0453445, 0.045937, 0.0468186", \
            "0.039738, 0.0398224, 0.0401606, 0.0407155, 0.0411843, 0.0424541, 0.0433008, 0.0442779, 0.0448563, 0.0455229, 0.0465633", \
            "0.0396495, 0.0396947, 0.039908, 0.0402981, 0.0406668, 0.0417492, 0.0425217, 0.0434883, 0.0441137, 0.0448595, 0.0461636", \
            "0.0397072, 0.0397292, 0.0398795, 0.0401884, 0.0404627, 0.0413808, 0.0421014, 0.0430182, 0.0436618, 0.0444486, 0.0459287", \
            "0.039913, 0.0398901, 0.0399652, 0.0401989, 0.0404328, 0.0411966, 0.0418254, 0.042724, 0.0433467, 0.0441532, 0.0457936", \
            "0.0401767, 0.0401502, 0.040135, 0.0402941, 0.0404886, 0.041149, 0.0417271, 0.0425562, 0.0431654, 0.0439844, 0.0457529", \
            "0.0408933, 0.0407827, 0.0406418, 0.0406724, 0.0407888, 0.0412901, 0.0417618, 0.0424927, 0.0430466, 0.0438938, 0.0457825", \
            "0.0418433, 0.0416842, 0.0414077, 0.041307, 0.0413389, 0.0416686, 0.0420487, 0.0426884, 0.0432097, 0.0439812, 0.0460026", \
            "0.0429133, 0.0426889, 0.042274, 0.0420427, 0.0420173, 0.0422098, 0.0425067, 0.0430463, 0.0435336, 0.0442733, 0.0463245", \
            "0.0440572, 0.0437648, 0.0432355, 0.0428821, 0.0427794, 0.0428593, 0.0430778, 0.0435432, 0.0439848, 0.0446945, 0.0467684", \
            "0.0452648, 0.0449268, 0.0442459, 0.0437854, 0.0436303, 0.0435876, 0.0437576, 0.0441524, 0.0445434, 0.0452058, 0.0472846");
        }
        fall_power ("energy_14x11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
          index_2 ("0.0005, 0.00182491, 0.00666061, 0.0154853, 0.02431, 0.0565186, 0.0887273, 0.147505, 0.206283, 0.323839, 1.18196");
          values ( \
            "0.0523845, 0.0525396, 0.0531588, 0.054241, 0.0551505, 0.0571547, 0.0581089, 0.0589515, 0.0593751, 0.0597709, 0.0603704", \
            "0.052075, 0.0522358, 0.0528637, 0.053947, 0.0548547, 0.0568497, 0.0578046, 0.0586681, 0.0590884, 0.0594949, 0.0600775", \
            "0.0516858, 0.0518517, 0.052463, 0.0535241, 0.0543805, 0.0563124, 0.0572825, 0.058164, 0.0586007, 0.0590437, 0.0596622", \
            "0.0514653, 0.0516127, 0.0521947, 0.0531763, 0.0539774, 0.0558305, 0.0567997, 0.0577233, 0.0582, 0.0586894, 0.0593873", \
            "0.0512986, 0.0514384, 0.051966, 0.0528674, 0.0536188, 0.0554011, 0.0563779, 0.0573635, 0.0578827, 0.0584291, 0.0592335", \
            "0.0511707, 0.0512612, 0.0516389, 0.0523808, 0.0530264, 0.0546855, 0.0556919, 0.0567535, 0.0573623, 0.0580274, 0.059053", \
            "0.0513501, 0.0513831, 0.0516471, 0.0522424, 0.0527998, 0.0543053, 0.0553019, 0.056402, 0.0570521, 0.0578065, 0.0590196", \
            "0.0517207, 0.0516911, 0.051806, 0.0522555, 0.0527415, 0.0541262, 0.055091, 0.0561935, 0.0568883, 0.0577035, 0.0590759", \
            "0.0521883, 0.0521003, 0.0520679, 0.0524022, 0.0528044, 0.0541031, 0.054997, 0.0561062, 0.0568184, 0.0576728, 0.0591684", \
            "0.0532668, 0.0530639, 0.0527697, 0.0528772, 0.0531679, 0.0542312, 0.0550733, 0.0561505, 0.0568537, 0.0577639, 0.0594684", \
            "0.054666, 0.0543507, 0.0537631, 0.0536087, 0.053777, 0.0546735, 0.0554211, 0.0564411, 0.0571509, 0.0580568, 0.0599446", \
            "0.0561801, 0.055772, 0.0549156, 0.0545144, 0.054556, 0.0552497, 0.0559348, 0.0568993, 0.0576016, 0.058515, 0.0604923", \
            "0.0577359, 0.0572316, 0.0561364, 0.0555089, 0.0554336, 0.0559527, 0.0565524, 0.0574672, 0.0581378, 0.0590601, 0.0611283", \
            "0.0593306, 0.0587541, 0.0574295, 0.0565685, 0.0563746, 0.0567313, 0.0572678, 0.0581169, 0.0587638, 0.0596819, 0.061798");
        }
      }
    }
  }
}
