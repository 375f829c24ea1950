library ("sky130_fd_sc_hd__clkbuf_8__tt_025C_1v80") {
    /* Written by cellvtscale: cellvtscale liberty --library sky130hd --corner tt_025C_1v80 --cell sky130_fd_sc_hd__clkbuf_8 */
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
    nom_voltage : 1.8;
    voltage_map ("VSS", 0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("delay_11x10") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  power_lut_template ("energy_11x10") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  cell ("sky130_fd_sc_hd__clkbuf_8") {
    area : 13.7632;
    cell_leakage_power : 0.0138071;
    leakage_power () {
      when : "!A";
      value : 0.0217638;
    }
    leakage_power () {
      when : "A";
      value : 0.00585043;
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
      capacitance : 0.00424368;
      rise_capacitance : 0.00424725;
      fall_capacitance : 0.00424011;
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
        cell_rise ("delay_11x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0137116, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.0824937, 0.0847101, 0.0914733, 0.101387, 0.110155, 0.137375, 0.16281, 0.249414, 0.335354, 0.934881", \
            "0.0871195, 0.0893376, 0.0961044, 0.106029, 0.114785, 0.141998, 0.167446, 0.254034, 0.339881, 0.938297", \
            "0.0980651, 0.10029, 0.10704, 0.116972, 0.12572, 0.152905, 0.178344, 0.264983, 0.350879, 0.949742", \
            "0.12403, 0.126234, 0.132942, 0.14281, 0.151521, 0.178644, 0.204081, 0.290749, 0.377122, 0.976639", \
            "0.150483, 0.152856, 0.159955, 0.170115, 0.178949, 0.206181, 0.231589, 0.318223, 0.404382, 1.00441", \
            "0.170901, 0.173537, 0.181197, 0.19191, 0.201099, 0.228843, 0.254379, 0.340933, 0.426891, 1.02703", \
            "0.205449, 0.208527, 0.217544, 0.229647, 0.239617, 0.268533, 0.294381, 0.381037, 0.466829, 1.0666", \
            "0.230069, 0.23352, 0.243649, 0.257062, 0.267969, 0.298217, 0.324485, 0.411121, 0.496973, 1.09713", \
            "0.251207, 0.255033, 0.266187, 0.28102, 0.292987, 0.324929, 0.351773, 0.43856, 0.524225, 1.12386", \
            "0.267249, 0.271395, 0.283426, 0.299569, 0.312324, 0.346156, 0.373728, 0.460747, 0.546379, 1.14366", \
            "0.289368, 0.293941, 0.307514, 0.325632, 0.34006, 0.377504, 0.406697, 0.494668, 0.580046, 1.17756");
        }
        rise_transition ("delay_11x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0137116, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.0211041, 0.0227469, 0.0282631, 0.0376727, 0.0468172, 0.0794405, 0.113148, 0.233834, 0.356156, 1.21043", \
            "0.0211029, 0.0227596, 0.0282954, 0.0376142, 0.0468204, 0.0794236, 0.113114, 0.233802, 0.35615, 1.21071", \
            "0.0210893, 0.0227467, 0.0283208, 0.0376152, 0.0468369, 0.079517, 0.113121, 0.233861, 0.356125, 1.21024", \
            "0.0212926, 0.0229362, 0.0285074, 0.0378569, 0.0469473, 0.0794581, 0.113129, 0.23383, 0.356565, 1.21", \
            "0.0243497, 0.025899, 0.0309999, 0.0397083, 0.0485004, 0.0801967, 0.113504, 0.234002, 0.355832, 1.20991", \
            "0.0277638, 0.0291625, 0.0342157, 0.0426212, 0.0510869, 0.081883, 0.114572, 0.234121, 0.35583, 1.20982", \
            "0.0344523, 0.0360657, 0.0410816, 0.0490828, 0.0569965, 0.0860584, 0.117527, 0.234971, 0.356143, 1.21002", \
            "0.0400818, 0.0418655, 0.0472992, 0.0551631, 0.0628615, 0.090432, 0.120588, 0.236185, 0.35664, 1.20951", \
            "0.0456437, 0.0475527, 0.0535562, 0.0617391, 0.0693927, 0.0956401, 0.124505, 0.23794, 0.35742, 1.20968", \
            "0.0506894, 0.0527438, 0.0591579, 0.0678931, 0.0753179, 0.100914, 0.128553, 0.239474, 0.358683, 1.20973", \
            "0.0593634, 0.0617727, 0.0688709, 0.0785008, 0.0866826, 0.111613, 0.13738, 0.243236, 0.36037, 1.20891");
        }
        cell_fall ("delay_11x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0137116, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.10486, 0.107085, 0.11376, 0.123167, 0.131134, 0.154124, 0.173891, 0.236368, 0.296517, 0.713927", \
            "0.11049, 0.112718, 0.11939, 0.128807, 0.136764, 0.159761, 0.179531, 0.242003, 0.302143, 0.719063", \
            "0.123882, 0.126115, 0.132771, 0.142183, 0.150113, 0.173094, 0.192873, 0.255383, 0.315529, 0.732674", \
            "0.155781, 0.158006, 0.164635, 0.173998, 0.181927, 0.204856, 0.224628, 0.287154, 0.347355, 0.765042", \
            "0.192927, 0.19513, 0.201756, 0.211079, 0.218987, 0.241909, 0.261699, 0.324313, 0.384443, 0.802593", \
            "0.228229, 0.230555, 0.237482, 0.246993, 0.254987, 0.278021, 0.29788, 0.360508, 0.420744, 0.837724", \
            "0.296643, 0.299372, 0.307412, 0.31829, 0.327188, 0.351771, 0.372337, 0.435652, 0.495868, 0.913482", \
            "0.354076, 0.357093, 0.366006, 0.378144, 0.387906, 0.414271, 0.435654, 0.500081, 0.560586, 0.97766", \
            "0.411962, 0.41525, 0.425099, 0.438457, 0.44912, 0.477459, 0.499883, 0.565564, 0.626248, 1.04251", \
            "0.463795, 0.467365, 0.47791, 0.492309, 0.503843, 0.53421, 0.557712, 0.624683, 0.685618, 1.10188", \
            "0.555629, 0.55955, 0.57129, 0.587424, 0.600476, 0.634328, 0.659957, 0.729965, 0.791555, 1.20808");
        }
        fall_transition ("delay_11x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0137116, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.0223023, 0.023702, 0.0279922, 0.0346318, 0.0407867, 0.0616893, 0.0823741, 0.156825, 0.233792, 0.783318", \
            "0.0222992, 0.0237009, 0.0279749, 0.0346009, 0.0407962, 0.0616908, 0.08243, 0.156871, 0.23372, 0.783799", \
            "0.0222893, 0.0237021, 0.0279977, 0.0346072, 0.0408111, 0.061726, 0.0823911, 0.156641, 0.233833, 0.783805", \
            "0.0223074, 0.0237025, 0.0280165, 0.0346903, 0.0409038, 0.0617672, 0.0824245, 0.156817, 0.233803, 0.783296", \
            "0.022533, 0.0239125, 0.0282353, 0.0349034, 0.0411348, 0.0619144, 0.0825523, 0.156716, 0.233797, 0.783477", \
            "0.0249143, 0.0262253, 0.0302899, 0.0365638, 0.0424681, 0.0627029, 0.0831027, 0.156982, 0.233646, 0.782769", \
            "0.0313127, 0.0327573, 0.0371677, 0.0434044, 0.0489738, 0.0680267, 0.0873311, 0.159101, 0.234575, 0.783525", \
            "0.0368798, 0.0385024, 0.0431572, 0.0496984, 0.0555201, 0.0736542, 0.0922883, 0.162016, 0.236432, 0.783674", \
            "0.0425474, 0.0443018, 0.0494763, 0.0565017, 0.0622509, 0.0803087, 0.0980253, 0.165678, 0.239094, 0.78353", \
            "0.0477392, 0.0495518, 0.0550979, 0.0626264, 0.0686288, 0.0869303, 0.103924, 0.169425, 0.241723, 0.78435", \
            "0.0568965, 0.0588633, 0.0649862, 0.0732764, 0.0800269, 0.0988206, 0.115554, 0.17728, 0.246581, 0.784778");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_11x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0137116, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.0397149, 0.0398701, 0.0403746, 0.0411136, 0.0417351, 0.043178, 0.0439786, 0.0451118, 0.0455091, 0.0460828", \
            "0.0395097, 0.0396591, 0.040164, 0.0409081, 0.0415255, 0.0429657, 0.0437667, 0.0449068, 0.0453065, 0.0458758", \
            "0.0391442, 0.039291, 0.0397931, 0.0405217, 0.0410941, 0.0424638, 0.043258, 0.0444418, 0.0448754, 0.0454834", \
            "0.0386191, 0.0387404, 0.0391231, 0.0396919, 0.0401614, 0.0413225, 0.0420884, 0.0434113, 0.0439768, 0.044866", \
            "0.0383886, 0.0384733, 0.0387577, 0.0392115, 0.0396014, 0.0406202, 0.0413398, 0.0427071, 0.0433529, 0.0444718", \
            "0.0383734, 0.0384277, 0.0386404, 0.0390084, 0.0393343, 0.0402483, 0.040905, 0.0422721, 0.0429598, 0.0442414", \
            "0.0385975, 0.038609, 0.0387185, 0.0389751, 0.0392135, 0.0399024, 0.0404658, 0.0417583, 0.0424768, 0.0440127", \
            "0.0390243, 0.0390104, 0.0390343, 0.0391845, 0.039371, 0.0399279, 0.0404071, 0.0415857, 0.0423209, 0.0439839", \
            "0.0396578, 0.0395813, 0.0395114, 0.039574, 0.0397023, 0.040142, 0.0405512, 0.0416341, 0.0423371, 0.0441045", \
            "0.0403582, 0.0402521, 0.0400946, 0.0400745, 0.0401431, 0.0404996, 0.0408415, 0.0418172, 0.0425001, 0.0443277", \
            "0.041928, 0.0417583, 0.0414438, 0.0412666, 0.0412573, 0.0414276, 0.0416781, 0.0424711, 0.0430879, 0.0449414");
        }
        fall_power ("energy_11x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0137116, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.0499599, 0.0501447, 0.0507783, 0.0517877, 0.0526103, 0.0544604, 0.0554044, 0.0566748, 0.057138, 0.0578033", \
            "0.0497401, 0.0499345, 0.0505636, 0.0515611, 0.0523855, 0.0542366, 0.0552043, 0.0564881, 0.0569474, 0.0575904", \
            "0.0494229, 0.0496022, 0.0502142, 0.0512087, 0.0520185, 0.0538133, 0.0547662, 0.0561024, 0.0565678, 0.057218", \
            "0.049035, 0.0492164, 0.0497683, 0.0506373, 0.0513512, 0.053011, 0.053954, 0.0554058, 0.0559626, 0.0567849", \
            "0.0487565, 0.0488967, 0.049362, 0.050106, 0.0507333, 0.0522571, 0.0531942, 0.0547952, 0.0554629, 0.0565066", \
            "0.048723, 0.0488314, 0.0492024, 0.0498086, 0.0503578, 0.05177, 0.0527071, 0.0543718, 0.0551254, 0.0563726", \
            "0.0490544, 0.0490905, 0.0492752, 0.0497025, 0.0501354, 0.0513196, 0.0521608, 0.0538819, 0.0547281, 0.0562837", \
            "0.0495805, 0.0495562, 0.0496055, 0.0498947, 0.0502261, 0.0512363, 0.0520153, 0.0536887, 0.0545771, 0.0563411", \
            "0.0503283, 0.0502486, 0.0501552, 0.0502885, 0.0505375, 0.0513889, 0.0520826, 0.053695, 0.0545697, 0.0565027", \
            "0.0511757, 0.05104, 0.050815, 0.0508098, 0.0509748, 0.0516829, 0.0523124, 0.053833, 0.0547227, 0.0567565", \
            "0.0529999, 0.0527726, 0.0523017, 0.0520542, 0.0520549, 0.0525159, 0.0530265, 0.0543835, 0.0552557, 0.0574041");
        }
      }
    }
  }
}
