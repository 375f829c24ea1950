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
    cell_leakage_power : 0.00131052;
    leakage_power () {
      when : "!A";
      value : 0.00187915;
    }
    leakage_power () {
      when : "A";
      value : 0.000741886;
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
      capacitance : 0.00403584;
      rise_capacitance : 0.00405327;
      fall_capacitance : 0.00401841;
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
            "0.113876, 0.116949, 0.126361, 0.152786, 0.192612, 0.230171, 0.360027, 0.487712, 1.38287", \
            "0.119585, 0.122661, 0.132069, 0.158494, 0.198275, 0.235901, 0.365714, 0.493467, 1.3886", \
            "0.132919, 0.135987, 0.145398, 0.171796, 0.211563, 0.249193, 0.379093, 0.506802, 1.402", \
            "0.164121, 0.167178, 0.176547, 0.202815, 0.242476, 0.28011, 0.410128, 0.537891, 1.43314", \
            "0.200391, 0.203442, 0.212772, 0.23897, 0.278497, 0.316201, 0.445572, 0.574124, 1.46958", \
            "0.234812, 0.237939, 0.247436, 0.27381, 0.313445, 0.351047, 0.480961, 0.609015, 1.50454", \
            "0.301341, 0.304825, 0.315269, 0.34312, 0.383377, 0.421154, 0.550355, 0.678885, 1.57451", \
            "0.356693, 0.360582, 0.371945, 0.40128, 0.442496, 0.48034, 0.609894, 0.738076, 1.63362", \
            "0.460786, 0.465431, 0.479019, 0.511995, 0.555093, 0.593656, 0.72307, 0.85153, 1.74649", \
            "0.545216, 0.550591, 0.566222, 0.603057, 0.648756, 0.687801, 0.817769, 0.945581, 1.84041");
        }
        rise_transition ("delay_10x9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.0284923, 0.0309127, 0.0390767, 0.066819, 0.116471, 0.166735, 0.346905, 0.526318, 1.78949", \
            "0.0285072, 0.0309091, 0.0390655, 0.0668566, 0.116373, 0.16675, 0.347043, 0.5263, 1.78949", \
            "0.0285094, 0.0309446, 0.0391144, 0.0668579, 0.116376, 0.166643, 0.346829, 0.52614, 1.78933", \
            "0.0285225, 0.0309571, 0.0391546, 0.0669143, 0.116411, 0.166645, 0.346755, 0.526292, 1.78949", \
            "0.0287503, 0.0311612, 0.0393172, 0.0670544, 0.116287, 0.166808, 0.345994, 0.526113, 1.78927", \
            "0.0305274, 0.0328275, 0.0406176, 0.0677162, 0.116762, 0.166932, 0.346817, 0.526237, 1.78948", \
            "0.0363227, 0.0385238, 0.0459099, 0.0717544, 0.11882, 0.168219, 0.346286, 0.526759, 1.78945", \
            "0.0419672, 0.0440173, 0.0512363, 0.0760192, 0.122346, 0.170366, 0.347156, 0.527227, 1.78814", \
            "0.0541726, 0.056303, 0.0631891, 0.0862267, 0.128987, 0.175535, 0.349259, 0.528038, 1.78949", \
            "0.0653102, 0.0675562, 0.0746475, 0.0966978, 0.137752, 0.181417, 0.352823, 0.529884, 1.78871");
        }
        cell_fall ("delay_10x9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.158543, 0.161433, 0.170109, 0.192522, 0.222213, 0.247409, 0.327569, 0.404207, 0.935716", \
            "0.165158, 0.168051, 0.176731, 0.199146, 0.228845, 0.254051, 0.334216, 0.410853, 0.942356", \
            "0.180702, 0.183588, 0.192265, 0.214671, 0.244381, 0.269588, 0.349756, 0.426403, 0.957906", \
            "0.217522, 0.220408, 0.229071, 0.251414, 0.281062, 0.306313, 0.386462, 0.463179, 0.994705", \
            "0.260615, 0.26349, 0.27213, 0.294411, 0.323878, 0.349294, 0.429407, 0.506236, 1.03781", \
            "0.303923, 0.306792, 0.315407, 0.337646, 0.367311, 0.392534, 0.472924, 0.549552, 1.08118", \
            "0.403633, 0.406525, 0.415181, 0.437479, 0.466995, 0.492469, 0.57272, 0.649628, 1.18137", \
            "0.496228, 0.499452, 0.508911, 0.532593, 0.562933, 0.588571, 0.669092, 0.745868, 1.27758", \
            "0.682095, 0.686017, 0.697348, 0.724961, 0.758413, 0.785766, 0.868231, 0.945405, 1.47647", \
            "0.844995, 0.849501, 0.862553, 0.893746, 0.930553, 0.959482, 1.04458, 1.1219, 1.65281");
        }
        fall_transition ("delay_10x9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.0309818, 0.0326352, 0.0379882, 0.054481, 0.0818994, 0.107873, 0.203661, 0.300837, 1.00105", \
            "0.0309705, 0.0326296, 0.0379913, 0.0544893, 0.0818222, 0.107856, 0.203711, 0.300782, 1.00112", \
            "0.0309747, 0.0326338, 0.0379853, 0.0544784, 0.0818816, 0.107865, 0.20353, 0.300819, 1.00108", \
            "0.0309721, 0.0326264, 0.0380043, 0.0545249, 0.081917, 0.107904, 0.203768, 0.300827, 1.00107", \
            "0.0309971, 0.032653, 0.0380385, 0.0545808, 0.0814498, 0.107942, 0.202889, 0.300811, 1.0011", \
            "0.0310436, 0.0327053, 0.0381102, 0.0546822, 0.0820334, 0.108003, 0.203439, 0.300844, 1.00106", \
            "0.0322912, 0.0338576, 0.03907, 0.0553612, 0.0819281, 0.108302, 0.203, 0.30091, 1.00091", \
            "0.0379463, 0.0394989, 0.0443778, 0.0596144, 0.0852809, 0.110269, 0.204443, 0.301117, 1.00113", \
            "0.0503599, 0.0519763, 0.0571212, 0.0720352, 0.0958752, 0.120011, 0.209374, 0.304366, 1.00108", \
            "0.0616403, 0.0633378, 0.0687945, 0.0840948, 0.107752, 0.130063, 0.217507, 0.309266, 1.00168");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_10x9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.027145, 0.0272958, 0.0277207, 0.0286623, 0.0294784, 0.0299298, 0.030438, 0.0306596, 0.0309038", \
            "0.0270565, 0.0272074, 0.0276327, 0.0285726, 0.0293932, 0.029858, 0.0303708, 0.0305939, 0.0308258", \
            "0.0269056, 0.0270562, 0.0274791, 0.0283926, 0.0291948, 0.0296646, 0.030213, 0.0304487, 0.0306863", \
            "0.0266296, 0.0267697, 0.0271509, 0.0279353, 0.0286398, 0.0291117, 0.0297591, 0.0300581, 0.0303923", \
            "0.026322, 0.0264431, 0.0267765, 0.0274778, 0.028165, 0.0285969, 0.0293502, 0.0296739, 0.0301418", \
            "0.0261044, 0.026216, 0.026524, 0.027178, 0.0278005, 0.0282515, 0.0289937, 0.029388, 0.0299588", \
            "0.0258253, 0.0259191, 0.0261841, 0.0267567, 0.0273514, 0.0277442, 0.0285279, 0.0289256, 0.0296723", \
            "0.025662, 0.0257453, 0.0259841, 0.026518, 0.027031, 0.0274362, 0.0281652, 0.0286176, 0.0294623", \
            "0.0254785, 0.0255452, 0.0257418, 0.0261985, 0.0266931, 0.0270288, 0.027751, 0.0281713, 0.0291577", \
            "0.0254094, 0.0254652, 0.0256342, 0.0260399, 0.0264838, 0.0267939, 0.027459, 0.0278929, 0.0289567");
        }
        fall_power ("energy_10x9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.0339578, 0.0341321, 0.0346673, 0.035964, 0.037086, 0.0376016, 0.0382571, 0.0384957, 0.0388011", \
            "0.0338954, 0.03407, 0.0346044, 0.0359039, 0.0370376, 0.0375596, 0.0382134, 0.0384495, 0.0387456", \
            "0.03375, 0.0339245, 0.034457, 0.0357411, 0.0368753, 0.0373998, 0.0380613, 0.0383012, 0.038591", \
            "0.0335369, 0.0337097, 0.0342284, 0.035441, 0.0365247, 0.0370587, 0.0377649, 0.0380336, 0.0383567", \
            "0.0333843, 0.0335469, 0.0340277, 0.0351282, 0.0361422, 0.036692, 0.0374952, 0.0377855, 0.0381881", \
            "0.0332189, 0.0333672, 0.0338052, 0.0348186, 0.0358119, 0.0363554, 0.0372113, 0.0375663, 0.0380598", \
            "0.0328848, 0.0330129, 0.0333932, 0.0343005, 0.0352286, 0.0357971, 0.0367746, 0.0371939, 0.0378675", \
            "0.0326967, 0.0328118, 0.0331545, 0.0339864, 0.0348753, 0.0354252, 0.03644, 0.03692, 0.0377294", \
            "0.0324822, 0.0325743, 0.0328581, 0.0335746, 0.0343636, 0.0348951, 0.0359398, 0.0364716, 0.0375013", \
            "0.0323952, 0.0324724, 0.0327159, 0.0333528, 0.0341088, 0.0345808, 0.0356253, 0.0361761, 0.0373489");
        }
      }
    }
  }
}
