library ("sky130_fd_sc_hdll__clkbuf_8__tt_025C_1v50") {
    /* Written by cellvtscale: cellvtscale liberty --library sky130hdll --corner tt_025C_1v50 --cell sky130_fd_sc_hdll__clkbuf_8 */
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
    slew_derate_from_library : 0.75;
    default_max_transition : 1.5;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.5;
    voltage_map ("VPWR", 1.5);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.5);
    operating_conditions ("tt_025C_1v50") {
        process : 1;
        temperature : 25;
        voltage : 1.5;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v50";
  lu_table_template ("delay_11x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("energy_11x7") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  cell ("sky130_fd_sc_hdll__clkbuf_8") {
    area : 15.0144;
    cell_leakage_power : 0.000415589;
    leakage_power () {
      when : "!A";
      value : 0.000460626;
    }
    leakage_power () {
      when : "A";
      value : 0.000370553;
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
      capacitance : 0.00439704;
      rise_capacitance : 0.00440911;
      fall_capacitance : 0.00438497;
      max_transition : 1.5;
    }
    pin ("X") {
      direction : "output";
      function : "(A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.622111;
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_11x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
          index_2 ("0.0005, 0.0016398, 0.0053778, 0.0176368, 0.0578409, 0.189693, 0.622111");
          values ( \
            "0.128753, 0.131975, 0.141413, 0.166895, 0.237058, 0.453365, 1.15848", \
            "0.133036, 0.136261, 0.145705, 0.171179, 0.241365, 0.457799, 1.16248", \
            "0.142973, 0.146193, 0.155629, 0.181111, 0.25129, 0.468025, 1.17263", \
            "0.166156, 0.169385, 0.178782, 0.20426, 0.274374, 0.491497, 1.19588", \
            "0.220573, 0.223742, 0.233103, 0.258366, 0.328337, 0.545545, 1.25027", \
            "0.251096, 0.254311, 0.263694, 0.289026, 0.358996, 0.575702, 1.2794", \
            "0.279205, 0.282537, 0.2922, 0.317788, 0.387926, 0.605418, 1.30849", \
            "0.328986, 0.332539, 0.342754, 0.369436, 0.440276, 0.65705, 1.36216", \
            "0.379126, 0.382957, 0.39378, 0.42156, 0.493357, 0.709879, 1.41553", \
            "0.423916, 0.427949, 0.43946, 0.468323, 0.541026, 0.75782, 1.46162", \
            "0.502199, 0.506792, 0.519588, 0.550675, 0.625394, 0.842429, 1.54696");
        }
        rise_transition ("delay_11x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
          index_2 ("0.0005, 0.0016398, 0.0053778, 0.0176368, 0.0578409, 0.189693, 0.622111");
          values ( \
            "0.0419546, 0.0454053, 0.056387, 0.0908597, 0.205375, 0.592522, 1.86949", \
            "0.0419718, 0.0454161, 0.0563495, 0.0908852, 0.205369, 0.592873, 1.87055", \
            "0.0419664, 0.0454012, 0.0564211, 0.0908999, 0.205479, 0.592215, 1.86917", \
            "0.0419989, 0.0453929, 0.0564041, 0.0909236, 0.205262, 0.592909, 1.8689", \
            "0.0421873, 0.0456399, 0.0565858, 0.0912342, 0.20541, 0.592857, 1.86876", \
            "0.0432377, 0.0465423, 0.0573933, 0.0916441, 0.205452, 0.592779, 1.86711", \
            "0.045673, 0.0489257, 0.0592572, 0.0927942, 0.205645, 0.592515, 1.86879", \
            "0.0504421, 0.0536877, 0.0640823, 0.0968396, 0.207659, 0.592112, 1.86852", \
            "0.056034, 0.0591282, 0.0692149, 0.101359, 0.210233, 0.592652, 1.86697", \
            "0.0614491, 0.0645227, 0.0744358, 0.10587, 0.213145, 0.593528, 1.86742", \
            "0.072182, 0.0751694, 0.0850554, 0.115067, 0.218833, 0.595023, 1.86945");
        }
        cell_fall ("delay_11x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
          index_2 ("0.0005, 0.0016398, 0.0053778, 0.0176368, 0.0578409, 0.189693, 0.622111");
          values ( \
            "0.194899, 0.197764, 0.20592, 0.226332, 0.273252, 0.390268, 0.746197", \
            "0.20007, 0.202925, 0.211095, 0.231498, 0.278466, 0.395492, 0.751387", \
            "0.212179, 0.215044, 0.223206, 0.243628, 0.290583, 0.407639, 0.76366", \
            "0.24071, 0.243566, 0.251709, 0.272104, 0.319043, 0.436104, 0.791932", \
            "0.308115, 0.310968, 0.319078, 0.339451, 0.386297, 0.503356, 0.859482", \
            "0.347347, 0.350197, 0.358312, 0.37855, 0.425402, 0.54252, 0.898607", \
            "0.386671, 0.389515, 0.397637, 0.417835, 0.464642, 0.581785, 0.937899", \
            "0.465389, 0.468239, 0.476423, 0.496593, 0.54338, 0.660706, 1.01705", \
            "0.555631, 0.558497, 0.566625, 0.586932, 0.633794, 0.751176, 1.10712", \
            "0.641849, 0.644943, 0.653591, 0.674683, 0.721908, 0.839581, 1.19545", \
            "0.80057, 0.804044, 0.813863, 0.837183, 0.887355, 1.00673, 1.36282");
        }
        fall_transition ("delay_11x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
          index_2 ("0.0005, 0.0016398, 0.0053778, 0.0176368, 0.0578409, 0.189693, 0.622111");
          values ( \
            "0.0468872, 0.0489795, 0.0554257, 0.0741141, 0.129289, 0.308323, 0.927061", \
            "0.0468687, 0.0490168, 0.0554093, 0.0741362, 0.129374, 0.30816, 0.926927", \
            "0.0468698, 0.049017, 0.0553907, 0.0740394, 0.129428, 0.308036, 0.927618", \
            "0.0468709, 0.0490177, 0.05542, 0.07413, 0.129457, 0.308215, 0.926277", \
            "0.046884, 0.0490205, 0.0554369, 0.0742026, 0.129495, 0.308344, 0.926414", \
            "0.0468862, 0.0490366, 0.0554568, 0.0742656, 0.12962, 0.308352, 0.925765", \
            "0.0469479, 0.0490648, 0.0555118, 0.0743405, 0.129681, 0.308011, 0.926625", \
            "0.0470625, 0.0491811, 0.0556401, 0.0744577, 0.129822, 0.308411, 0.926957", \
            "0.0488528, 0.0508373, 0.0570025, 0.075521, 0.130283, 0.308281, 0.927503", \
            "0.0546239, 0.0565088, 0.0623331, 0.0793099, 0.13227, 0.309159, 0.926286", \
            "0.0660008, 0.0680112, 0.073909, 0.0907776, 0.141334, 0.312866, 0.926133");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
          index_2 ("0.0005, 0.0016398, 0.0053778, 0.0176368, 0.0578409, 0.189693, 0.622111");
          values ( \
            "0.0299662, 0.0301236, 0.0305246, 0.0313489, 0.0325754, 0.0335022, 0.0338424", \
            "0.0299176, 0.0300727, 0.0304776, 0.0313005, 0.0325354, 0.0334452, 0.0337781", \
            "0.0298083, 0.0299621, 0.030359, 0.0311769, 0.032419, 0.0333445, 0.0336767", \
            "0.0295966, 0.0297489, 0.0301352, 0.0309113, 0.0320566, 0.0330592, 0.0334628", \
            "0.029151, 0.029278, 0.0296015, 0.0302299, 0.0312453, 0.0323753, 0.0330182", \
            "0.0289491, 0.0290692, 0.0293724, 0.0299682, 0.030947, 0.0321038, 0.0328425", \
            "0.0287958, 0.0289099, 0.0292107, 0.0297787, 0.0307158, 0.0318802, 0.0326912", \
            "0.028594, 0.0286963, 0.0289619, 0.0294887, 0.030362, 0.0315175, 0.0324258", \
            "0.0284244, 0.028522, 0.0287781, 0.0292675, 0.0300853, 0.0312083, 0.0321949", \
            "0.0282973, 0.0283915, 0.028632, 0.0291177, 0.0298906, 0.0309819, 0.0320137", \
            "0.0281422, 0.0282277, 0.0284552, 0.028902, 0.0296266, 0.0306652, 0.0317473");
        }
        fall_power ("energy_11x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
          index_2 ("0.0005, 0.0016398, 0.0053778, 0.0176368, 0.0578409, 0.189693, 0.622111");
          values ( \
            "0.0355387, 0.035712, 0.0362076, 0.0373897, 0.0391786, 0.0404056, 0.0408147", \
            "0.0354921, 0.0356653, 0.0361318, 0.0373474, 0.0391636, 0.0403891, 0.0408396", \
            "0.0353602, 0.0355336, 0.0360197, 0.0372071, 0.0390557, 0.0402952, 0.0407546", \
            "0.0351481, 0.0353191, 0.0358037, 0.0369974, 0.0388162, 0.0400665, 0.0405588", \
            "0.034925, 0.0350947, 0.0355654, 0.0366779, 0.0383597, 0.0396955, 0.0402749", \
            "0.0348518, 0.0350149, 0.0354626, 0.0365083, 0.0381254, 0.0395104, 0.0401622", \
            "0.0347428, 0.034898, 0.0353242, 0.0363137, 0.0378944, 0.0393293, 0.0400646", \
            "0.0345353, 0.0346779, 0.0350688, 0.035979, 0.0374979, 0.0390274, 0.0398898", \
            "0.0343382, 0.0344687, 0.0348243, 0.0356831, 0.0371476, 0.0387408, 0.0397362", \
            "0.034213, 0.0343312, 0.0346692, 0.0354619, 0.0368584, 0.0385094, 0.0396217", \
            "0.034037, 0.0341431, 0.0344371, 0.0351605, 0.036493, 0.0381555, 0.0394088");
        }
      }
    }
  }
}
