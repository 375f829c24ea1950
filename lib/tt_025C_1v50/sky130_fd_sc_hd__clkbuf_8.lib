library ("sky130_fd_sc_hd__clkbuf_8__tt_025C_1v50") {
    /* Written by cellvtscale: cellvtscale liberty --library sky130hd --corner tt_025C_1v50 --cell sky130_fd_sc_hd__clkbuf_8 */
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
    nom_temperature : 25;
    nom_voltage : 1.5;
    voltage_map ("VSS", 0);
    voltage_map ("KAPWR", 1.5);
    voltage_map ("LOWLVPWR", 1.5);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.5);
    voltage_map ("VPWR", 1.5);
    voltage_map ("VPWRIN", 1.5);
    operating_conditions ("tt_025C_1v50") {
        process : 1;
        temperature : 25;
        voltage : 1.5;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v50";
  lu_table_template ("delay_10x9") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  power_lut_template ("energy_10x9") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  cell ("sky130_fd_sc_hd__clkbuf_8") {
    area : 13.7632;
    cell_leakage_power : 0.00128856;
    leakage_power () {
      when : "!A";
      value : 0.00185669;
    }
    leakage_power () {
      when : "A";
      value : 0.000720421;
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
      capacitance : 0.00406496;
      rise_capacitance : 0.00407036;
      fall_capacitance : 0.00405955;
      max_transition : 1.5;
    }
    pin ("X") {
      direction : "output";
      function : "(A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.909128;
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_10x9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.113881, 0.116958, 0.126408, 0.152904, 0.192607, 0.230337, 0.360042, 0.488796, 1.38632", \
            "0.119586, 0.122658, 0.132109, 0.158612, 0.198321, 0.235984, 0.365796, 0.494695, 1.39125", \
            "0.132858, 0.135926, 0.145376, 0.1719, 0.211567, 0.249331, 0.378498, 0.507727, 1.40539", \
            "0.164024, 0.167082, 0.176476, 0.202901, 0.242518, 0.280261, 0.40989, 0.539131, 1.4369", \
            "0.200316, 0.203348, 0.2127, 0.239041, 0.2786, 0.316371, 0.446237, 0.575148, 1.47316", \
            "0.234738, 0.237862, 0.247364, 0.273862, 0.313472, 0.351216, 0.481056, 0.609846, 1.50636", \
            "0.301239, 0.304737, 0.315184, 0.34319, 0.383554, 0.421348, 0.550761, 0.679419, 1.57861", \
            "0.356579, 0.360448, 0.371861, 0.401327, 0.442484, 0.480548, 0.609945, 0.73855, 1.63569", \
            "0.460585, 0.465323, 0.478871, 0.512025, 0.555285, 0.59396, 0.723458, 0.852379, 1.75056", \
            "0.545027, 0.55049, 0.566006, 0.603093, 0.648747, 0.688094, 0.81777, 0.945898, 1.84334");
        }
        rise_transition ("delay_10x9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.0285049, 0.030958, 0.0392323, 0.067159, 0.116441, 0.166743, 0.346892, 0.52842, 1.79227", \
            "0.0285107, 0.0309612, 0.039219, 0.0671505, 0.116376, 0.166994, 0.347268, 0.528308, 1.79316", \
            "0.0285021, 0.0309343, 0.0392086, 0.0670785, 0.116376, 0.166784, 0.346735, 0.527977, 1.79295", \
            "0.0285258, 0.0309763, 0.0392419, 0.0671824, 0.116308, 0.166746, 0.347087, 0.528696, 1.79358", \
            "0.028759, 0.0311986, 0.0395024, 0.0672487, 0.116466, 0.166987, 0.347013, 0.527923, 1.7922", \
            "0.0305739, 0.0328566, 0.0407824, 0.0680072, 0.116792, 0.167145, 0.346472, 0.52804, 1.79296", \
            "0.0364075, 0.0386005, 0.0461278, 0.0722224, 0.119112, 0.168527, 0.346489, 0.527727, 1.79339", \
            "0.0420703, 0.0441623, 0.0514683, 0.0765292, 0.122347, 0.170751, 0.347755, 0.527955, 1.79154", \
            "0.0543212, 0.0564513, 0.0635057, 0.0867858, 0.12983, 0.176213, 0.349833, 0.528874, 1.79283", \
            "0.0654982, 0.0677515, 0.0750477, 0.0973067, 0.137656, 0.182171, 0.352822, 0.530647, 1.79133");
        }
        cell_fall ("delay_10x9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.158574, 0.161458, 0.170106, 0.192578, 0.222225, 0.247641, 0.327576, 0.40439, 0.936379", \
            "0.165186, 0.168071, 0.176722, 0.199221, 0.228852, 0.25429, 0.334198, 0.410998, 0.943441", \
            "0.180719, 0.183608, 0.192262, 0.21473, 0.244385, 0.269801, 0.349757, 0.426552, 0.958524", \
            "0.217526, 0.220428, 0.22905, 0.251473, 0.281058, 0.30649, 0.386496, 0.463274, 0.996253", \
            "0.26062, 0.263492, 0.272133, 0.294479, 0.324041, 0.349492, 0.429477, 0.506361, 1.03914", \
            "0.303925, 0.306792, 0.315412, 0.337693, 0.367308, 0.392779, 0.47293, 0.549702, 1.083", \
            "0.403599, 0.406498, 0.415156, 0.437505, 0.467194, 0.492708, 0.572852, 0.649759, 1.18368", \
            "0.496238, 0.49947, 0.508897, 0.532571, 0.562877, 0.588687, 0.669079, 0.745979, 1.27944", \
            "0.682125, 0.686047, 0.697412, 0.724928, 0.75863, 0.785988, 0.868597, 0.945656, 1.47743", \
            "0.845077, 0.849556, 0.862557, 0.893653, 0.930495, 0.959684, 1.04459, 1.12225, 1.65383");
        }
        fall_transition ("delay_10x9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.0309851, 0.0326837, 0.0381006, 0.0547406, 0.0818944, 0.1085, 0.203485, 0.301733, 1.00477", \
            "0.0310031, 0.0326892, 0.0381051, 0.054787, 0.0818574, 0.108474, 0.203758, 0.30221, 1.00631", \
            "0.030992, 0.0326946, 0.0381095, 0.0547265, 0.0818832, 0.10843, 0.203598, 0.30221, 1.00593", \
            "0.030983, 0.0326864, 0.0381168, 0.0548387, 0.0819558, 0.108461, 0.203428, 0.302147, 1.00604", \
            "0.0310177, 0.0327042, 0.038159, 0.0548508, 0.0819091, 0.108543, 0.203506, 0.30223, 1.00642", \
            "0.0310593, 0.0327467, 0.0382179, 0.0549832, 0.0820642, 0.108595, 0.203482, 0.301948, 1.00629", \
            "0.0323053, 0.0339004, 0.0391545, 0.0556475, 0.0824288, 0.108943, 0.203816, 0.302165, 1.00616", \
            "0.037995, 0.0395469, 0.0445975, 0.0598513, 0.0852848, 0.110842, 0.204365, 0.302425, 1.0061", \
            "0.0504035, 0.0519825, 0.0571928, 0.0725048, 0.096617, 0.120945, 0.2102, 0.305707, 1.00509", \
            "0.0616145, 0.0634443, 0.0689384, 0.0844204, 0.107778, 0.131168, 0.217335, 0.310101, 1.00621");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_10x9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.0270822, 0.0272455, 0.0276838, 0.0286194, 0.0294546, 0.0298808, 0.0304308, 0.0306237, 0.0308709", \
            "0.0270107, 0.0271671, 0.0276065, 0.0285436, 0.0293887, 0.0298133, 0.0303696, 0.0305541, 0.0307824", \
            "0.0268575, 0.0270108, 0.0274479, 0.0283663, 0.0291921, 0.0296266, 0.0302142, 0.0304096, 0.0306384", \
            "0.0265771, 0.0267259, 0.027113, 0.0279074, 0.0286359, 0.0290753, 0.0297588, 0.0300178, 0.0303624", \
            "0.0262645, 0.0263898, 0.0267317, 0.027443, 0.0281251, 0.0285496, 0.0293037, 0.0296281, 0.0301104", \
            "0.0260519, 0.0261712, 0.0264875, 0.0271465, 0.0277947, 0.0282191, 0.0289915, 0.0293548, 0.0299319", \
            "0.0257845, 0.0258845, 0.0261501, 0.0267309, 0.0273227, 0.0277088, 0.0284853, 0.028889, 0.0296288", \
            "0.025614, 0.0257061, 0.0259598, 0.0264955, 0.0270278, 0.0274022, 0.0281589, 0.0285752, 0.0294203", \
            "0.0254257, 0.025493, 0.0257123, 0.0262019, 0.0266763, 0.0270083, 0.0277151, 0.0281315, 0.0291293", \
            "0.0253701, 0.0254216, 0.0256092, 0.0260466, 0.0264825, 0.0267765, 0.0274554, 0.0278614, 0.0289297");
        }
        fall_power ("energy_10x9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.0339591, 0.0341482, 0.034702, 0.0360285, 0.0371386, 0.0376549, 0.0383007, 0.0385074, 0.0387768", \
            "0.0338644, 0.0340498, 0.0346002, 0.0359326, 0.0370673, 0.0375895, 0.0382371, 0.0384427, 0.038722", \
            "0.0337075, 0.0338772, 0.0344298, 0.0357588, 0.0368849, 0.0374116, 0.038064, 0.038289, 0.0385696", \
            "0.0334822, 0.0336707, 0.0341927, 0.0354458, 0.0365294, 0.037054, 0.0377648, 0.0380053, 0.0383331", \
            "0.0333307, 0.0335035, 0.0340042, 0.0351358, 0.0361549, 0.0366977, 0.0374707, 0.037757, 0.03816", \
            "0.0331589, 0.0333169, 0.0337724, 0.0348274, 0.0358166, 0.0363546, 0.0372193, 0.0375352, 0.0380386", \
            "0.0328127, 0.0329533, 0.0333529, 0.0343001, 0.0352436, 0.0358008, 0.0367594, 0.0371719, 0.0378475", \
            "0.0326388, 0.0327629, 0.0331227, 0.0339861, 0.0348746, 0.0354359, 0.0364356, 0.0369074, 0.0377251", \
            "0.0324475, 0.0325467, 0.0328314, 0.0335769, 0.0343854, 0.0349151, 0.0359458, 0.0364733, 0.0374999", \
            "0.0323582, 0.0324367, 0.0326798, 0.0333532, 0.0341081, 0.0346122, 0.0356297, 0.0361699, 0.037348");
        }
      }
    }
  }
}
