library ("XNOR2x1_ASAP7_75t_R__tt_025C_0v65") {
    /* Written by cellvtscale: cellvtscale liberty --library asap7 --corner tt_025C_0v65 --cell XNOR2x1_ASAP7_75t_R */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "ff");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 90;
    slew_derate_from_library : 1;
    default_max_transition : 4000;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 0.65;
    voltage_map ("VDD", 0.65);
    voltage_map ("VSS", 0);
    voltage_map ("GND", 0);
    operating_conditions ("tt_025C_0v65") {
        process : 1;
        temperature : 25;
        voltage : 0.65;
    }
    default_operating_conditions : "tt_025C_0v65";
  lu_table_template ("delay_10x10") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  power_lut_template ("energy_10x10") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  cell ("XNOR2x1_ASAP7_75t_R") {
    area : 0.17496;
    cell_leakage_power : 143.1;
    leakage_power () {
      when : "!A&!B";
      value : 125.92;
    }
    leakage_power () {
      when : "!A&B";
      value : 160.355;
    }
    leakage_power () {
      when : "A&!B";
      value : 161.39;
    }
    leakage_power () {
      when : "A&B";
      value : 124.737;
    }
    pg_pin ("VDD") {
      pg_type : "primary_power";
      voltage_name : "VDD";
    }
    pg_pin ("VSS") {
      pg_type : "primary_ground";
      voltage_name : "VSS";
    }
    pin ("A") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 1.43244;
      rise_capacitance : 1.42948;
      fall_capacitance : 1.4354;
      max_transition : 320;
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 1.45286;
      rise_capacitance : 1.45549;
      fall_capacitance : 1.45022;
      max_transition : 320;
    }
    pin ("Y") {
      direction : "output";
      function : "(A * B) + (!A * !B)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise ("delay_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "11.2919, 14.8114, 18.2395, 21.6189, 28.3416, 34.9858, 48.2749, 61.4669, 114.482, 220.441", \
            "12.6199, 16.1585, 19.6126, 23.01, 29.7131, 36.4093, 49.6819, 63.0045, 115.968, 221.932", \
            "15.5313, 19.0381, 22.4929, 25.8984, 32.6458, 39.3473, 52.6641, 65.9692, 118.956, 224.957", \
            "21.1178, 25.1094, 28.4986, 31.865, 38.6089, 45.3175, 58.6874, 71.9399, 125.033, 230.833", \
            "25.3797, 30.2142, 34.3236, 37.9862, 44.6919, 51.3752, 64.7182, 78.039, 131.075, 236.938", \
            "28.9267, 34.509, 39.2537, 43.4687, 50.8167, 57.4973, 70.7939, 84.1081, 137.02, 243.179", \
            "34.7366, 41.6057, 47.4426, 52.6039, 61.5698, 69.3699, 83.0388, 96.3427, 149.348, 255.325", \
            "39.5091, 47.4721, 54.2362, 60.2184, 70.5787, 79.5873, 95.0565, 108.565, 161.554, 267.498", \
            "47.2168, 56.9455, 65.2881, 72.698, 85.5399, 96.6118, 115.581, 131.777, 186.142, 291.963", \
            "53.5146, 64.7003, 74.3588, 82.9088, 97.8162, 110.751, 132.757, 151.504, 210.678, 316.221");
        }
        rise_transition ("delay_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "15.9329, 22.9657, 29.9481, 36.8718, 50.7462, 64.6159, 93.0203, 120.769, 232.255, 456.216", \
            "15.9077, 22.7709, 29.8164, 36.7432, 50.8456, 64.8282, 92.7466, 120.48, 232.887, 457.223", \
            "17.3075, 23.6315, 30.3349, 37.0299, 50.7332, 64.76, 92.8607, 121.047, 232.831, 457.118", \
            "21.4721, 27.2907, 33.3295, 39.4855, 52.3773, 65.8924, 92.734, 120.455, 231.589, 456.278", \
            "26.3837, 31.6671, 37.1769, 43.1477, 55.4658, 68.5402, 94.8264, 121.458, 231.447, 456.508", \
            "30.2231, 36.5082, 42.1007, 47.5871, 59.3014, 71.8009, 97.4228, 123.83, 232.352, 456.165", \
            "37.0797, 44.6891, 51.3282, 56.9872, 68.0765, 79.9433, 104.315, 129.22, 235.721, 453.774", \
            "42.8817, 51.4676, 59.0836, 65.7845, 77.6745, 88.871, 111.985, 136.337, 238.137, 455.119", \
            "53.0733, 63.6552, 72.4881, 80.5667, 94.7274, 107.733, 130.099, 152.411, 251.804, 459.607", \
            "61.8568, 74.1153, 84.4729, 93.8248, 109.713, 123.875, 148.561, 171.346, 266.099, 468.83");
        }
        cell_fall ("delay_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "9.19134, 11.8935, 14.5076, 17.0689, 22.0454, 27.0232, 36.8417, 46.7083, 85.8014, 164.348", \
            "10.4269, 13.1703, 15.7899, 18.3417, 23.401, 28.4116, 38.2475, 48.0926, 87.2705, 165.342", \
            "12.721, 15.4579, 18.1033, 20.6976, 25.783, 30.7879, 40.6946, 50.5653, 89.8177, 168.156", \
            "16.2944, 19.7131, 22.719, 25.4609, 30.6034, 35.6968, 45.6922, 55.5796, 94.9292, 173.473", \
            "19.29, 23.2249, 26.6065, 29.7354, 35.4789, 40.6151, 50.7046, 60.6314, 100.12, 178.415", \
            "21.8807, 26.3556, 30.1108, 33.5767, 39.6816, 45.325, 55.6065, 65.6308, 105.076, 183.466", \
            "26.1345, 31.6087, 36.156, 40.233, 47.3439, 53.6362, 65.0942, 75.6107, 115.33, 193.972", \
            "29.5887, 36.0262, 41.3219, 46.0134, 53.9823, 61.0171, 73.5819, 84.9979, 125.457, 204.1", \
            "35.093, 43.2155, 49.8523, 55.6026, 65.4219, 73.8913, 88.5457, 101.547, 145.786, 224.599", \
            "39.5374, 49.0835, 56.8616, 63.5863, 75.0845, 84.8728, 101.62, 115.923, 163.807, 244.817");
        }
        fall_transition ("delay_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "11.0008, 16.144, 21.1696, 26.2327, 36.218, 46.1805, 66.1235, 86.0837, 165.971, 325.267", \
            "10.9553, 16.1044, 21.1725, 26.1858, 36.2103, 46.2505, 66.1727, 86.048, 165.814, 325.514", \
            "11.72, 16.6312, 21.5123, 26.3633, 36.2293, 46.0703, 66.0831, 86.0074, 165.911, 325.176", \
            "14.4297, 18.7848, 23.4062, 28.0611, 37.6894, 47.2861, 66.6828, 86.2652, 165.797, 325.606", \
            "16.9089, 21.793, 26.2224, 30.603, 39.9177, 49.1123, 68.3085, 87.4589, 166.078, 325.475", \
            "19.3827, 24.5411, 29.3174, 33.7665, 42.5438, 51.6737, 70.0727, 88.991, 166.655, 324.894", \
            "24.5286, 29.9853, 34.9635, 39.8628, 48.8215, 57.5766, 75.0771, 93.6651, 169.206, 326.15", \
            "29.2569, 35.3016, 40.7482, 45.7953, 55.1068, 63.9929, 81.316, 98.7075, 173.183, 327.493", \
            "38.4387, 45.068, 51.2329, 56.5796, 66.9059, 76.1, 94.4189, 111.9, 182.52, 333.288", \
            "46.9436, 54.4851, 61.2017, 66.827, 78.2411, 87.668, 107.108, 124.808, 193.618, 340.917");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power ("energy_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "0.448152, 0.453733, 0.456711, 0.458642, 0.460962, 0.462071, 0.463429, 0.464745, 0.466564, 0.464323", \
            "0.438805, 0.445288, 0.449769, 0.452454, 0.456207, 0.458404, 0.460884, 0.463169, 0.466284, 0.466774", \
            "0.431551, 0.436842, 0.441298, 0.444917, 0.44995, 0.452867, 0.456822, 0.459857, 0.464997, 0.467712", \
            "0.428201, 0.432594, 0.435444, 0.437594, 0.442387, 0.445694, 0.451787, 0.454675, 0.461841, 0.467114", \
            "0.4325, 0.432916, 0.434695, 0.43622, 0.439265, 0.442265, 0.447211, 0.45139, 0.459508, 0.465732", \
            "0.438629, 0.437395, 0.436142, 0.437387, 0.439668, 0.441652, 0.445969, 0.448911, 0.458516, 0.464769", \
            "0.451505, 0.448745, 0.447491, 0.445245, 0.443523, 0.443758, 0.445617, 0.449114, 0.455876, 0.4637", \
            "0.467801, 0.462016, 0.459143, 0.457049, 0.45328, 0.450301, 0.450056, 0.451265, 0.455768, 0.462533", \
            "0.503657, 0.494919, 0.487447, 0.482862, 0.477575, 0.472413, 0.46507, 0.462442, 0.460589, 0.463948", \
            "0.540932, 0.53023, 0.521868, 0.514124, 0.504678, 0.497912, 0.487688, 0.479633, 0.47021, 0.468083");
        }
        fall_power ("energy_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "0.0323821, 0.041011, 0.0451071, 0.0478615, 0.0502505, 0.051624, 0.0530246, 0.0540749, 0.0567538, 0.0621186", \
            "0.0209887, 0.0309809, 0.037386, 0.0407165, 0.0456536, 0.0481861, 0.0508799, 0.0522161, 0.0550731, 0.0590024", \
            "0.00736554, 0.0183928, 0.0253063, 0.0310119, 0.0366439, 0.0410169, 0.0453892, 0.0482493, 0.0539482, 0.0570172", \
            "-0.00178769, 0.00562634, 0.0124944, 0.0181086, 0.0251556, 0.0303094, 0.037442, 0.041816, 0.0495836, 0.0544807", \
            "-0.00390349, 0.000990309, 0.00596899, 0.010533, 0.0191137, 0.0241056, 0.0316373, 0.0363711, 0.0470718, 0.0527393", \
            "-0.00338351, 0.000677802, 0.00330404, 0.00774098, 0.014215, 0.0198655, 0.0272068, 0.0326065, 0.0437824, 0.0511218", \
            "0.00135646, 0.00210712, 0.00520582, 0.00701196, 0.0106378, 0.0154503, 0.0225843, 0.0286228, 0.0404428, 0.0497331", \
            "0.01001, 0.00923073, 0.00865673, 0.0110461, 0.0125237, 0.0147901, 0.0209512, 0.0264993, 0.0374715, 0.0478106", \
            "0.0350288, 0.0290218, 0.0263752, 0.0243526, 0.0241545, 0.0235872, 0.0245303, 0.0285483, 0.0373734, 0.0459752", \
            "0.0652035, 0.0561679, 0.0505641, 0.0456826, 0.0424403, 0.038497, 0.0361019, 0.0347195, 0.0388729, 0.0467942");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise ("delay_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "22.401, 24.7908, 26.8865, 28.8141, 32.4406, 35.8933, 42.6272, 49.1938, 75.502, 128.391", \
            "23.7265, 26.1078, 28.2036, 30.1442, 33.7784, 37.2405, 43.9857, 50.6193, 77.0248, 129.764", \
            "26.577, 28.934, 31.0445, 32.9964, 36.6324, 40.1276, 46.8817, 53.5449, 79.7507, 132.802", \
            "32.4678, 34.825, 36.9326, 38.902, 42.6012, 46.0972, 52.8973, 59.5761, 85.9306, 138.815", \
            "37.7579, 40.21, 42.3445, 44.3625, 48.0771, 51.6277, 58.4258, 65.1014, 91.666, 144.122", \
            "42.3693, 44.8313, 47.0003, 49.0183, 52.815, 56.3928, 63.2502, 69.9622, 96.4958, 149.138", \
            "50.1756, 52.6951, 54.9031, 56.9506, 60.7699, 64.388, 71.3569, 78.1005, 104.553, 157.448", \
            "56.7573, 59.3891, 61.6453, 63.7479, 67.574, 71.2232, 78.1798, 84.9538, 111.494, 164.444", \
            "67.6287, 70.5017, 72.936, 75.0696, 79.0021, 82.6811, 89.6716, 96.4791, 123.172, 175.657", \
            "76.6916, 79.7892, 82.3269, 84.6327, 88.6294, 92.3908, 99.3815, 106.156, 132.748, 185.868");
        }
        rise_transition ("delay_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "11.4448, 14.9323, 18.4725, 22.0064, 28.7819, 35.7129, 49.9218, 63.9829, 120.978, 235.441", \
            "11.3948, 15.0502, 18.5646, 22.0011, 28.8273, 35.7553, 49.8469, 64.2457, 120.254, 235.062", \
            "11.5396, 15.0239, 18.5383, 21.9018, 29.1078, 35.7494, 49.6141, 64.2542, 121.162, 234.938", \
            "11.7666, 15.2684, 18.7122, 22.1548, 28.9099, 36.006, 49.8046, 64.2488, 120.427, 236.581", \
            "12.3762, 15.7956, 19.1797, 22.489, 29.4054, 36.1163, 50.2761, 64.2904, 121.303, 236.712", \
            "12.9749, 16.2938, 19.7405, 23.1151, 29.897, 36.5512, 50.643, 64.594, 121.518, 234.809", \
            "14.3698, 17.5428, 20.6502, 23.9028, 30.4968, 37.4411, 50.743, 65.0658, 120.993, 235.901", \
            "15.6189, 18.6813, 21.9054, 24.8796, 31.2509, 37.879, 51.5001, 65.5775, 121.678, 236.323", \
            "18.122, 21.1183, 24.0429, 27.0146, 33.0034, 39.5236, 52.8189, 66.5093, 122.115, 236.431", \
            "20.4378, 23.2149, 26.1661, 28.9084, 34.9053, 40.7986, 53.948, 66.9518, 122.382, 235.877");
        }
        cell_fall ("delay_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "20.4999, 23.1258, 25.6048, 28.0284, 32.8133, 37.6046, 47.2278, 56.9249, 95.7702, 173.816", \
            "22.0326, 24.6751, 27.1794, 29.6212, 34.4293, 39.2404, 48.8617, 58.5569, 97.389, 175.529", \
            "25.1819, 27.8599, 30.3816, 32.8745, 37.7472, 42.5716, 52.2343, 61.9454, 100.838, 178.901", \
            "31.1696, 33.9049, 36.4924, 38.9963, 43.9328, 48.7941, 58.566, 68.2862, 107.136, 185.228", \
            "36.3817, 39.1704, 41.7997, 44.3448, 49.2982, 54.2472, 64.0259, 73.7435, 112.677, 190.755", \
            "40.8803, 43.7538, 46.4166, 48.9681, 53.9461, 58.8802, 68.6432, 78.4146, 117.359, 195.402", \
            "48.338, 51.3184, 54.0512, 56.7248, 61.793, 66.7043, 76.3787, 86.1462, 125.101, 203.083", \
            "54.5196, 57.6653, 60.4531, 63.1069, 68.2542, 73.2437, 83.0442, 92.7302, 131.621, 209.519", \
            "64.6462, 67.9063, 70.919, 73.6472, 78.8467, 83.8965, 93.8175, 103.547, 142.541, 220.094", \
            "72.8637, 76.3854, 79.4628, 82.286, 87.549, 92.7084, 102.625, 112.377, 151.299, 228.865");
        }
        fall_transition ("delay_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "13.266, 18.1727, 23.1221, 28.0493, 37.8726, 47.7454, 67.5261, 87.3381, 167.049, 326.694", \
            "13.2678, 18.2252, 23.1137, 28.0679, 37.8816, 47.7395, 67.5195, 87.2862, 167.001, 326.565", \
            "13.3778, 18.2779, 23.1796, 28.0615, 37.8456, 47.7367, 67.5022, 87.3324, 166.906, 326.237", \
            "13.8581, 18.6309, 23.4198, 28.2374, 37.9776, 47.8158, 67.5383, 87.3548, 166.999, 326.357", \
            "14.2306, 18.9001, 23.6981, 28.4748, 38.119, 47.873, 67.6703, 87.4022, 167.106, 326.17", \
            "14.5419, 19.3516, 24.0051, 28.7588, 38.2759, 48.0598, 67.7375, 87.3961, 166.954, 326.598", \
            "15.5878, 20.1326, 24.787, 29.3506, 38.9447, 48.397, 67.8247, 87.3865, 166.953, 326.626", \
            "16.8018, 21.1963, 25.6631, 30.2511, 39.4597, 48.9603, 68.2363, 87.6195, 166.675, 326.388", \
            "18.862, 23.1874, 27.5718, 31.9968, 40.8503, 50.1692, 69.1038, 88.3937, 166.763, 326.48", \
            "20.794, 25.1577, 29.3975, 33.6358, 42.5238, 51.5529, 70.2386, 89.3153, 167.305, 326.07");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power ("energy_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "0.390011, 0.399401, 0.403099, 0.404014, 0.402246, 0.398875, 0.39211, 0.388044, 0.378058, 0.371098", \
            "0.383233, 0.391761, 0.395543, 0.397043, 0.396211, 0.393192, 0.387735, 0.382913, 0.372997, 0.36591", \
            "0.372039, 0.379593, 0.383581, 0.385783, 0.386438, 0.385274, 0.381331, 0.377896, 0.368172, 0.361179", \
            "0.356562, 0.362592, 0.366992, 0.370155, 0.374102, 0.375162, 0.374719, 0.373496, 0.366558, 0.359555", \
            "0.349518, 0.355628, 0.359606, 0.363346, 0.368178, 0.370953, 0.372548, 0.372139, 0.368702, 0.361854", \
            "0.348349, 0.353734, 0.356526, 0.359713, 0.365214, 0.369408, 0.371448, 0.372615, 0.37069, 0.365011", \
            "0.350346, 0.355129, 0.358542, 0.360704, 0.365275, 0.369015, 0.372256, 0.375079, 0.376342, 0.373277", \
            "0.353019, 0.357003, 0.362679, 0.364419, 0.368256, 0.371667, 0.377029, 0.378807, 0.382216, 0.379991", \
            "0.369291, 0.370311, 0.374298, 0.374145, 0.379119, 0.382692, 0.389187, 0.392187, 0.396244, 0.396738", \
            "0.3875, 0.386316, 0.388779, 0.392024, 0.39503, 0.395685, 0.403016, 0.407964, 0.415966, 0.415844");
        }
        fall_power ("energy_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "0.776476, 0.771862, 0.764861, 0.757354, 0.745569, 0.736956, 0.724665, 0.716953, 0.70194, 0.690209", \
            "0.766114, 0.762416, 0.756494, 0.750417, 0.740109, 0.731885, 0.72042, 0.712329, 0.697029, 0.685743", \
            "0.744331, 0.742759, 0.739196, 0.736135, 0.72929, 0.723206, 0.713716, 0.70671, 0.690845, 0.679413", \
            "0.713875, 0.716683, 0.716573, 0.716001, 0.713992, 0.710859, 0.706056, 0.701489, 0.688243, 0.676658", \
            "0.700358, 0.704401, 0.705702, 0.706748, 0.707196, 0.706182, 0.703978, 0.70072, 0.689776, 0.67871", \
            "0.692815, 0.696598, 0.699159, 0.700413, 0.702317, 0.70274, 0.701377, 0.699335, 0.690451, 0.679936", \
            "0.688479, 0.691624, 0.695004, 0.697065, 0.698001, 0.699242, 0.700354, 0.700437, 0.695583, 0.686479", \
            "0.689095, 0.693704, 0.696337, 0.698182, 0.700997, 0.702238, 0.703744, 0.705154, 0.702237, 0.694403", \
            "0.700196, 0.70344, 0.707229, 0.70888, 0.71122, 0.713711, 0.716057, 0.718765, 0.71895, 0.713828", \
            "0.716633, 0.719389, 0.721749, 0.723614, 0.727086, 0.729046, 0.73139, 0.733287, 0.736241, 0.73489");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise ("delay_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "11.4932, 14.946, 18.3226, 21.6736, 28.3498, 35.0069, 48.25, 61.5348, 114.456, 220.409", \
            "12.8418, 16.2948, 19.6915, 23.0554, 29.736, 36.4192, 49.6913, 62.9255, 115.888, 221.752", \
            "15.4342, 18.8834, 22.2889, 25.6547, 32.3823, 39.0389, 52.322, 65.5784, 118.444, 224.504", \
            "20.1201, 23.996, 27.4549, 30.837, 37.5408, 44.2274, 57.5684, 70.8108, 123.799, 229.507", \
            "23.7858, 28.2262, 32.2078, 35.9018, 42.7072, 49.3851, 62.6644, 75.9941, 128.922, 234.805", \
            "26.887, 31.9003, 36.2902, 40.3358, 47.7655, 54.5389, 67.8601, 81.1777, 134.155, 239.929", \
            "32.0337, 38.078, 43.2867, 47.9891, 56.5284, 64.2654, 78.2139, 91.5738, 144.645, 250.376", \
            "36.2923, 43.2626, 49.2289, 54.5663, 64.0626, 72.614, 87.9954, 101.877, 155.11, 260.819", \
            "43.268, 51.8276, 59.1048, 65.5873, 76.9892, 87.008, 104.764, 120.677, 175.843, 281.765", \
            "49.0359, 58.892, 67.3132, 74.7902, 87.8902, 99.3582, 119.348, 136.941, 196.589, 302.935");
        }
        rise_transition ("delay_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "15.9881, 22.9985, 29.9096, 36.9236, 50.9484, 65.0083, 92.9009, 120.93, 231.411, 456.969", \
            "16.0066, 22.9521, 29.9406, 36.8906, 50.8617, 65.0129, 92.9766, 120.967, 232.964, 456.95", \
            "16.7991, 23.461, 30.2602, 37.1164, 50.9691, 64.7944, 92.4476, 120.955, 232.418, 456.26", \
            "19.7342, 25.8843, 32.4247, 38.7684, 52.2065, 65.4936, 93.3385, 120.535, 232.862, 455.881", \
            "23.3735, 29.2947, 35.1923, 41.6677, 54.6054, 67.354, 94.0065, 121.652, 232.345, 454.975", \
            "26.5586, 32.9628, 38.8382, 44.5344, 57.3483, 70.232, 96.0137, 122.431, 232.68, 454.867", \
            "32.6751, 39.7036, 46.0639, 51.9423, 64.0359, 75.8755, 101.39, 127.509, 234.738, 454.605", \
            "38.4794, 45.8998, 52.8172, 59.2022, 71.1242, 83.2473, 107.453, 133.028, 238.734, 455.81", \
            "48.4413, 57.0593, 64.8366, 71.89, 85.093, 97.704, 121.48, 144.899, 246.947, 460.436", \
            "57.1514, 66.9571, 75.6087, 83.4207, 98.3344, 111.882, 136.184, 160, 259.072, 466.53");
        }
        cell_fall ("delay_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "9.7097, 12.339, 14.9, 17.415, 22.4027, 27.3442, 37.1638, 46.9687, 86.1151, 164.362", \
            "11.0122, 13.6623, 16.2266, 18.7547, 23.7453, 28.6775, 38.5317, 48.3258, 87.4816, 165.632", \
            "13.3834, 16.0579, 18.6451, 21.1878, 26.2003, 31.1563, 41.0163, 50.8144, 89.9938, 168.255", \
            "17.3747, 20.5358, 23.409, 26.0637, 31.1484, 36.1572, 46.1179, 55.9632, 95.1899, 173.446", \
            "20.6881, 24.3198, 27.5453, 30.5082, 36.0439, 41.2182, 51.1694, 60.9942, 100.312, 178.594", \
            "23.5606, 27.6581, 31.2248, 34.4995, 40.5066, 45.9879, 56.1746, 66.1713, 105.455, 183.645", \
            "28.3536, 33.3532, 37.6117, 41.4573, 48.3154, 54.5084, 65.7796, 76.2941, 115.752, 194.123", \
            "32.3255, 38.1553, 43.0875, 47.4796, 55.2164, 62.1019, 74.3572, 85.5882, 125.936, 204.393", \
            "38.7206, 46.0639, 52.2447, 57.6547, 67.0855, 75.2366, 89.5292, 102.272, 146.025, 224.947", \
            "43.9609, 52.5805, 59.7751, 66.1151, 77.0873, 86.5675, 102.804, 116.993, 164.564, 245.382");
        }
        fall_transition ("delay_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "12.3113, 17.4139, 22.4528, 27.4466, 37.4178, 47.3932, 67.3623, 87.3451, 166.922, 326.39", \
            "12.3779, 17.4214, 22.4337, 27.4404, 37.4337, 47.4201, 67.3897, 87.2515, 166.919, 326.455", \
            "13.0416, 17.9502, 22.8281, 27.7554, 37.5926, 47.4272, 67.3154, 87.2169, 166.926, 326.633", \
            "15.4128, 20.031, 24.6568, 29.3899, 38.9079, 48.5847, 68.0404, 87.7076, 166.909, 326.465", \
            "17.9819, 22.84, 27.3183, 31.8326, 41.1135, 50.4487, 69.6214, 88.7993, 167.123, 326.204", \
            "20.53, 25.6244, 30.3295, 34.9084, 43.9397, 52.9904, 71.4183, 90.527, 168.017, 326.343", \
            "25.5808, 31.0171, 36.0711, 40.8481, 50.0527, 58.7874, 76.1988, 94.9909, 170.766, 327.463", \
            "30.4672, 36.4233, 41.564, 46.807, 55.9968, 64.9388, 82.7041, 99.858, 174.425, 328.982", \
            "39.6529, 46.3822, 52.4158, 57.9282, 67.942, 77.2289, 95.5257, 112.852, 183.9, 334.839", \
            "48.1597, 55.6103, 62.2474, 68.4584, 79.3002, 88.9085, 107.983, 125.895, 195.105, 341.979");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power ("energy_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "0.5013, 0.50425, 0.505281, 0.506255, 0.507349, 0.507247, 0.508231, 0.509042, 0.510254, 0.506335", \
            "0.496363, 0.49909, 0.501049, 0.501792, 0.503653, 0.504409, 0.505514, 0.507435, 0.50981, 0.509364", \
            "0.492371, 0.494355, 0.496623, 0.497631, 0.500012, 0.501519, 0.503543, 0.505379, 0.509227, 0.510504", \
            "0.489032, 0.491196, 0.492116, 0.493667, 0.496563, 0.498266, 0.500738, 0.503357, 0.507599, 0.511208", \
            "0.489869, 0.490434, 0.491189, 0.49285, 0.49356, 0.495809, 0.49927, 0.500578, 0.50589, 0.510718", \
            "0.491482, 0.492019, 0.491377, 0.492354, 0.494096, 0.494513, 0.49863, 0.50096, 0.505037, 0.510371", \
            "0.497051, 0.496908, 0.497319, 0.496117, 0.495776, 0.495603, 0.497603, 0.500665, 0.505284, 0.509199", \
            "0.508015, 0.504956, 0.503618, 0.502828, 0.501624, 0.500276, 0.500588, 0.501028, 0.504745, 0.509816", \
            "0.535186, 0.52937, 0.524968, 0.521359, 0.517113, 0.515141, 0.510979, 0.509732, 0.509288, 0.511555", \
            "0.568517, 0.558605, 0.552272, 0.54735, 0.539757, 0.534832, 0.528795, 0.523262, 0.516815, 0.51591");
        }
        fall_power ("energy_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "0.0436067, 0.0458882, 0.0462985, 0.0468655, 0.0472154, 0.0477333, 0.0485262, 0.0472531, 0.0489882, 0.0554479", \
            "0.0392118, 0.0413414, 0.04303, 0.0439853, 0.0451343, 0.0458418, 0.0466114, 0.0463866, 0.0469557, 0.0504632", \
            "0.0332977, 0.0366521, 0.0389356, 0.0401535, 0.042438, 0.0432502, 0.0454949, 0.045137, 0.0474352, 0.0482064", \
            "0.0300708, 0.0325937, 0.0356006, 0.0361498, 0.0394144, 0.0413962, 0.0423703, 0.0435945, 0.0456756, 0.0471845", \
            "0.0284499, 0.031924, 0.0335627, 0.0352972, 0.0372272, 0.0388625, 0.0411665, 0.0435461, 0.0456593, 0.0464302", \
            "0.0298918, 0.0317327, 0.0338425, 0.0339312, 0.0361278, 0.0384698, 0.04006, 0.0429284, 0.0444427, 0.0461133", \
            "0.0349959, 0.0347232, 0.036582, 0.0364912, 0.036638, 0.0385357, 0.0404814, 0.0425791, 0.0451788, 0.0474148", \
            "0.043225, 0.0416619, 0.0408425, 0.0422712, 0.0413316, 0.0409608, 0.0421238, 0.0440083, 0.0450341, 0.0475967", \
            "0.0659554, 0.0616421, 0.0584071, 0.0561245, 0.0551403, 0.052839, 0.0499545, 0.0502979, 0.0495676, 0.0491719", \
            "0.0951929, 0.0878183, 0.0819935, 0.0778035, 0.0735122, 0.0693246, 0.063231, 0.0597049, 0.0551205, 0.0528084");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise ("delay_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "22.8147, 25.2083, 27.3191, 29.2872, 32.9605, 36.4587, 43.2261, 49.8787, 76.4025, 129.117", \
            "24.0971, 26.4906, 28.6066, 30.5759, 34.257, 37.7495, 44.5639, 51.2441, 77.6713, 130.218", \
            "26.567, 28.9454, 31.0644, 33.0094, 36.6888, 40.2148, 47.0245, 53.6939, 80.207, 133.185", \
            "31.4227, 33.7996, 35.908, 37.873, 41.5695, 45.0898, 51.8903, 58.5506, 85.1109, 138.224", \
            "35.8188, 38.2393, 40.3789, 42.3739, 46.116, 49.6539, 56.4888, 63.1755, 89.5764, 142.661", \
            "39.6793, 42.1755, 44.3723, 46.3878, 50.1666, 53.7388, 60.5975, 67.3525, 93.7778, 146.856", \
            "46.4584, 49.0432, 51.3015, 53.3616, 57.193, 60.8177, 67.7713, 74.5196, 101.083, 153.978", \
            "52.3028, 54.9783, 57.286, 59.3832, 63.2576, 66.9146, 73.9093, 80.6903, 107.228, 159.934", \
            "62.096, 64.9514, 67.3902, 69.6231, 73.5984, 77.3159, 84.323, 91.13, 117.849, 170.368", \
            "70.2714, 73.3236, 75.8648, 78.1782, 82.3189, 86.0842, 93.1959, 100.022, 126.772, 179.683");
        }
        rise_transition ("delay_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "11.414, 15.0294, 18.4936, 21.833, 28.9027, 35.6453, 49.7717, 63.77, 120.245, 235.64", \
            "11.443, 14.927, 18.5284, 21.8419, 28.764, 35.9825, 50.0139, 64.05, 121.322, 235.331", \
            "11.5105, 15.0034, 18.5191, 22.058, 28.9999, 35.9958, 50.0147, 63.7721, 121.421, 235.258", \
            "11.6279, 15.1721, 18.5155, 21.9978, 28.7406, 36.0257, 49.8392, 63.9068, 121.427, 235.643", \
            "12.1565, 15.6163, 19.0373, 22.5233, 29.1391, 36.1283, 49.9197, 63.6893, 121.298, 236.317", \
            "12.5727, 16.0167, 19.4224, 22.7753, 29.598, 36.279, 50.4428, 64.5519, 120.807, 235.271", \
            "13.5597, 16.9196, 20.2801, 23.7053, 30.2695, 37.1173, 50.9369, 64.6807, 121.478, 236.869", \
            "14.5352, 17.8998, 21.2456, 24.5271, 31.0705, 37.9334, 51.3137, 65.3014, 121.827, 236.656", \
            "16.5707, 19.6989, 22.9507, 26.1643, 32.6003, 39.2077, 52.2914, 66.0655, 122.326, 236.482", \
            "18.474, 21.6736, 24.6574, 27.8055, 34.0331, 40.2728, 53.5211, 67.2627, 122.1, 235.491");
        }
        cell_fall ("delay_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "20.0384, 22.941, 25.6398, 28.2383, 33.2866, 38.2812, 48.156, 57.9614, 97.3754, 175.45", \
            "21.6576, 24.5602, 27.2593, 29.8662, 34.9155, 39.91, 49.7767, 59.6368, 98.9668, 177.351", \
            "24.9981, 27.8916, 30.5946, 33.18, 38.2888, 43.2688, 53.1547, 62.9889, 102.19, 180.695", \
            "31.4142, 34.2688, 36.9649, 39.5798, 44.6543, 49.6578, 59.5633, 69.4197, 108.698, 187.134", \
            "37.0024, 39.9052, 42.6189, 45.2291, 50.319, 55.3205, 65.2838, 75.0878, 114.341, 192.612", \
            "41.751, 44.7238, 47.4691, 50.1031, 55.1828, 60.1895, 70.1357, 79.9388, 119.193, 197.592", \
            "49.728, 52.793, 55.5699, 58.2756, 63.3965, 68.4445, 78.2866, 88.1584, 127.521, 206.017", \
            "56.3863, 59.5177, 62.3916, 65.0218, 70.2743, 75.2853, 85.171, 95.1446, 134.141, 212.728", \
            "67.2044, 70.6213, 73.6509, 76.3403, 81.6094, 86.6176, 96.5405, 106.415, 145.601, 223.85", \
            "76.1309, 79.7551, 82.842, 85.7017, 90.9482, 96.1471, 106.045, 115.855, 154.907, 232.914");
        }
        fall_transition ("delay_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "12.2058, 17.0384, 21.8902, 26.7403, 36.5602, 46.351, 66.1622, 86.0836, 165.911, 325.405", \
            "12.1822, 17.0257, 21.8792, 26.7632, 36.5594, 46.4394, 66.1847, 86.032, 165.716, 325.365", \
            "12.2099, 17.0529, 21.8994, 26.7791, 36.5664, 46.391, 66.272, 86.0636, 165.842, 325.346", \
            "12.4163, 17.2088, 22.013, 26.8533, 36.63, 46.4219, 66.2009, 86.0821, 165.829, 325.389", \
            "13.0605, 17.7142, 22.448, 27.1978, 36.8765, 46.6044, 66.3408, 86.1479, 165.816, 325.259", \
            "13.7278, 18.3575, 22.9763, 27.6987, 37.2079, 46.9031, 66.5643, 86.2345, 165.743, 325.373", \
            "14.9292, 19.4612, 24.0069, 28.6538, 38.0552, 47.5248, 66.9261, 86.6771, 165.839, 325.381", \
            "16.1753, 20.5352, 25.0112, 29.5666, 38.7828, 48.2756, 67.4827, 86.8499, 166.067, 325.516", \
            "18.3505, 22.5861, 26.8531, 31.2963, 40.2938, 49.6001, 68.5343, 87.916, 166.103, 325.478", \
            "20.4451, 24.4875, 28.6527, 32.9686, 41.8217, 51.0171, 69.5526, 88.5819, 166.955, 325.041");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power ("energy_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "0.297368, 0.309098, 0.316883, 0.320826, 0.326015, 0.328469, 0.329854, 0.330852, 0.330404, 0.327668", \
            "0.292242, 0.303542, 0.310513, 0.31548, 0.321307, 0.323405, 0.325982, 0.326086, 0.324202, 0.322923", \
            "0.284366, 0.29547, 0.302701, 0.307473, 0.313554, 0.316049, 0.3198, 0.321441, 0.320571, 0.320069", \
            "0.276539, 0.28594, 0.292933, 0.298248, 0.306072, 0.309628, 0.314326, 0.316795, 0.318229, 0.317411", \
            "0.27148, 0.28108, 0.286886, 0.293218, 0.300959, 0.30638, 0.311334, 0.313388, 0.316402, 0.317071", \
            "0.270265, 0.277641, 0.284699, 0.288876, 0.297571, 0.30193, 0.30847, 0.31165, 0.316705, 0.317075", \
            "0.269072, 0.277894, 0.283196, 0.287536, 0.294096, 0.300908, 0.305778, 0.310633, 0.317728, 0.320077", \
            "0.270916, 0.276562, 0.281725, 0.288426, 0.295192, 0.30024, 0.306215, 0.310941, 0.317856, 0.322188", \
            "0.280227, 0.285249, 0.288371, 0.292078, 0.298236, 0.305459, 0.312699, 0.316939, 0.325235, 0.330313", \
            "0.294782, 0.297451, 0.301607, 0.303435, 0.308812, 0.312831, 0.321668, 0.326548, 0.338669, 0.344211");
        }
        fall_power ("energy_10x10") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "0.789255, 0.800623, 0.806291, 0.81036, 0.81452, 0.817055, 0.820689, 0.821947, 0.825158, 0.824645", \
            "0.784125, 0.794539, 0.800908, 0.804737, 0.809182, 0.811971, 0.815228, 0.817383, 0.820893, 0.821545", \
            "0.774549, 0.784383, 0.790396, 0.793913, 0.799542, 0.803182, 0.807062, 0.809546, 0.81398, 0.815778", \
            "0.763814, 0.771965, 0.777425, 0.782287, 0.788254, 0.792947, 0.798232, 0.801556, 0.807913, 0.81147", \
            "0.759292, 0.767775, 0.773476, 0.779202, 0.784448, 0.789134, 0.795336, 0.800378, 0.806983, 0.811871", \
            "0.757495, 0.764996, 0.770722, 0.774668, 0.781773, 0.786232, 0.792753, 0.797269, 0.805726, 0.810737", \
            "0.760576, 0.766627, 0.771834, 0.775356, 0.77979, 0.784638, 0.791989, 0.796453, 0.806853, 0.813485", \
            "0.766581, 0.772047, 0.776084, 0.779366, 0.785125, 0.788675, 0.7958, 0.801, 0.811031, 0.819197", \
            "0.782348, 0.788049, 0.791852, 0.794907, 0.798872, 0.802218, 0.808431, 0.814006, 0.825442, 0.83327", \
            "0.80455, 0.806865, 0.809589, 0.812143, 0.8176, 0.819709, 0.824414, 0.829652, 0.841009, 0.851322");
        }
      }
    }
  }
}
