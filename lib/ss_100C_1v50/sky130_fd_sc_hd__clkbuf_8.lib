library ("sky130_fd_sc_hd__clkbuf_8__ss_100C_1v50") {
    /* Written by cellvtscale: cellvtscale liberty --library sky130hd --corner ss_100C_1v50 --cell sky130_fd_sc_hd__clkbuf_8 */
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
    nom_temperature : 100;
    nom_voltage : 1.5;
    voltage_map ("VPWR", 1.5);
    voltage_map ("VSS", 0);
    voltage_map ("KAPWR", 1.5);
    voltage_map ("LOWLVPWR", 1.5);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.5);
    voltage_map ("VPWRIN", 1.5);
    operating_conditions ("ss_100C_1v50") {
        process : 1;
        temperature : 100;
        voltage : 1.5;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_100C_1v50";
  lu_table_template ("delay_15x11") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.325195, 0.426784, 0.528373, 0.629961, 0.916163, 1.20237, 1.77477, 2.58108, 3.38739, 4.19369, 5");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  power_lut_template ("energy_15x11") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.325195, 0.426784, 0.528373, 0.629961, 0.916163, 1.20237, 1.77477, 2.58108, 3.38739, 4.19369, 5");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  cell ("sky130_fd_sc_hd__clkbuf_8") {
    area : 13.7632;
    cell_leakage_power : 0.00957598;
    leakage_power () {
      when : "!A";
      value : 0.011287;
    }
    leakage_power () {
      when : "A";
      value : 0.00786493;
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
      capacitance : 0.00409833;
      rise_capacitance : 0.00410148;
      fall_capacitance : 0.00409519;
      max_transition : 5;
    }
    pin ("X") {
      direction : "output";
      function : "(A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 1.99128;
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_15x11") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.325195, 0.426784, 0.528373, 0.629961, 0.916163, 1.20237, 1.77477, 2.58108, 3.38739, 4.19369, 5");
          index_2 ("0.0005, 0.00199066, 0.00792546, 0.0197396, 0.0315538, 0.0785899, 0.125626, 0.219259, 0.312891, 0.500156, 1.99128");
          values ( \
            "0.153998, 0.15855, 0.173867, 0.198314, 0.219421, 0.294159, 0.365396, 0.505953, 0.645817, 0.924703, 3.14597", \
            "0.161977, 0.166519, 0.181836, 0.206275, 0.227391, 0.302241, 0.373365, 0.513984, 0.654244, 0.932895, 3.15447", \
            "0.184822, 0.189362, 0.20473, 0.229164, 0.250304, 0.325097, 0.396328, 0.536963, 0.677484, 0.95581, 3.17792", \
            "0.251284, 0.255802, 0.270965, 0.295289, 0.316343, 0.391149, 0.46252, 0.603162, 0.743927, 1.02309, 3.24572", \
            "0.29803, 0.302568, 0.317776, 0.34212, 0.363188, 0.438016, 0.509309, 0.649659, 0.790322, 1.06946, 3.29375", \
            "0.341519, 0.346295, 0.362072, 0.386705, 0.407925, 0.482891, 0.554229, 0.694961, 0.835726, 1.11516, 3.33902", \
            "0.380807, 0.385878, 0.40242, 0.427898, 0.449518, 0.52483, 0.596023, 0.736708, 0.877958, 1.15568, 3.38052", \
            "0.416885, 0.422235, 0.439494, 0.465799, 0.487898, 0.563897, 0.635211, 0.775541, 0.915621, 1.19513, 3.42137", \
            "0.506278, 0.51235, 0.531808, 0.560389, 0.583738, 0.661558, 0.73329, 0.873547, 1.013, 1.29474, 3.51693", \
            "0.583247, 0.590103, 0.611588, 0.642535, 0.667034, 0.746778, 0.818954, 0.959521, 1.09893, 1.37832, 3.60136", \
            "0.713683, 0.721825, 0.747258, 0.782776, 0.810051, 0.893935, 0.967029, 1.10746, 1.24705, 1.52582, 3.74774", \
            "0.864058, 0.873736, 0.904075, 0.945824, 0.977149, 1.06775, 1.14259, 1.28357, 1.4232, 1.70304, 3.92264", \
            "0.989731, 1.00105, 1.03551, 1.08301, 1.11829, 1.21626, 1.29347, 1.43532, 1.57447, 1.85368, 4.06835", \
            "1.09859, 1.11116, 1.14986, 1.20257, 1.24115, 1.34688, 1.42708, 1.56997, 1.70903, 1.98734, 4.2032", \
            "1.19474, 1.20854, 1.25078, 1.30837, 1.3504, 1.46403, 1.54748, 1.69209, 1.83119, 2.10915, 4.32364");
        }
        rise_transition ("delay_15x11") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.325195, 0.426784, 0.528373, 0.629961, 0.916163, 1.20237, 1.77477, 2.58108, 3.38739, 4.19369, 5");
          index_2 ("0.0005, 0.00199066, 0.00792546, 0.0197396, 0.0315538, 0.0785899, 0.125626, 0.219259, 0.312891, 0.500156, 1.99128");
          values ( \
            "0.0371402, 0.0404558, 0.0529321, 0.0763109, 0.0992621, 0.192298, 0.28869, 0.482965, 0.677733, 1.0694, 4.18097", \
            "0.0371445, 0.0404386, 0.0528999, 0.0762228, 0.0992066, 0.192582, 0.288702, 0.482654, 0.678432, 1.06946, 4.18144", \
            "0.0371452, 0.0404418, 0.0529643, 0.0763711, 0.0991203, 0.192335, 0.2887, 0.482074, 0.678312, 1.06947, 4.18188", \
            "0.0371892, 0.04056, 0.0530885, 0.0765079, 0.0992647, 0.192438, 0.288751, 0.482138, 0.677432, 1.06896, 4.17914", \
            "0.038152, 0.0413837, 0.0536895, 0.0769571, 0.0997172, 0.192802, 0.288756, 0.482663, 0.678441, 1.06857, 4.17746", \
            "0.0414706, 0.0444882, 0.056129, 0.0783871, 0.100746, 0.193173, 0.288731, 0.482333, 0.677543, 1.06747, 4.17875", \
            "0.0449848, 0.0480484, 0.0594658, 0.0811718, 0.103139, 0.194065, 0.289066, 0.482005, 0.678356, 1.0695, 4.17757", \
            "0.0485948, 0.0515568, 0.062853, 0.0844737, 0.105933, 0.195509, 0.290015, 0.482214, 0.678187, 1.0682, 4.18069", \
            "0.0580104, 0.0609532, 0.0721766, 0.0925452, 0.113462, 0.200064, 0.292677, 0.484145, 0.677883, 1.06834, 4.17645", \
            "0.0671325, 0.0702321, 0.0810269, 0.100932, 0.120862, 0.205047, 0.296514, 0.485387, 0.678191, 1.06799, 4.17846", \
            "0.0835108, 0.0868311, 0.0983501, 0.118003, 0.136516, 0.21571, 0.30342, 0.489446, 0.68099, 1.0693, 4.17951", \
            "0.104666, 0.108103, 0.120707, 0.140492, 0.15863, 0.231379, 0.314136, 0.495216, 0.68508, 1.07086, 4.18269", \
            "0.123945, 0.127977, 0.141703, 0.162074, 0.179328, 0.249595, 0.327497, 0.502022, 0.689548, 1.07368, 4.17379", \
            "0.141886, 0.146168, 0.160703, 0.182828, 0.200005, 0.268221, 0.341673, 0.510925, 0.694198, 1.07686, 4.17563", \
            "0.158602, 0.163551, 0.179111, 0.202327, 0.220846, 0.284936, 0.357012, 0.519738, 0.700666, 1.07869, 4.17342");
        }
        cell_fall ("delay_15x11") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.325195, 0.426784, 0.528373, 0.629961, 0.916163, 1.20237, 1.77477, 2.58108, 3.38739, 4.19369, 5");
          index_2 ("0.0005, 0.00199066, 0.00792546, 0.0197396, 0.0315538, 0.0785899, 0.125626, 0.219259, 0.312891, 0.500156, 1.99128");
          values ( \
            "0.182859, 0.187156, 0.201637, 0.224407, 0.243571, 0.307769, 0.365998, 0.478515, 0.590243, 0.812967, 2.58405", \
            "0.191888, 0.196199, 0.210655, 0.233411, 0.252606, 0.316831, 0.37505, 0.487557, 0.599302, 0.821991, 2.59532", \
            "0.217757, 0.222081, 0.236528, 0.259273, 0.278425, 0.342657, 0.400924, 0.513372, 0.625128, 0.848025, 2.61954", \
            "0.292445, 0.296719, 0.311136, 0.333719, 0.352815, 0.417003, 0.475337, 0.587803, 0.69972, 0.923386, 2.69544", \
            "0.345398, 0.349693, 0.364041, 0.386551, 0.405688, 0.469929, 0.528293, 0.641031, 0.752888, 0.975884, 2.74835", \
            "0.398255, 0.402522, 0.416845, 0.439393, 0.458492, 0.522722, 0.581176, 0.694014, 0.805586, 1.02852, 2.7992", \
            "0.449804, 0.45412, 0.46863, 0.491262, 0.51039, 0.57473, 0.633128, 0.745895, 0.857623, 1.08188, 2.85495", \
            "0.498317, 0.502884, 0.517952, 0.541063, 0.56033, 0.624934, 0.6834, 0.796229, 0.908156, 1.13167, 2.90581", \
            "0.621215, 0.626411, 0.643137, 0.668145, 0.68863, 0.755464, 0.814376, 0.927125, 1.03882, 1.26256, 3.03729", \
            "0.729962, 0.735724, 0.754046, 0.781057, 0.802566, 0.871439, 0.93149, 1.04479, 1.15643, 1.37925, 3.15453", \
            "0.92016, 0.926857, 0.948356, 0.979078, 1.00296, 1.07595, 1.1376, 1.25199, 1.36382, 1.58621, 3.35941", \
            "1.14855, 1.15656, 1.182, 1.21763, 1.2449, 1.32406, 1.38809, 1.50406, 1.61595, 1.83836, 3.61103", \
            "1.34753, 1.35659, 1.38546, 1.42559, 1.45588, 1.54179, 1.60842, 1.72624, 1.8384, 2.06058, 3.82959", \
            "1.526, 1.5361, 1.56795, 1.61224, 1.64577, 1.73816, 1.80771, 1.92766, 2.04034, 2.26222, 4.02919", \
            "1.68915, 1.70021, 1.73482, 1.78321, 1.8192, 1.9182, 1.99103, 2.11328, 2.22667, 2.44828, 4.2147");
        }
        fall_transition ("delay_15x11") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.325195, 0.426784, 0.528373, 0.629961, 0.916163, 1.20237, 1.77477, 2.58108, 3.38739, 4.19369, 5");
          index_2 ("0.0005, 0.00199066, 0.00792546, 0.0197396, 0.0315538, 0.0785899, 0.125626, 0.219259, 0.312891, 0.500156, 1.99128");
          values ( \
            "0.0374006, 0.0402518, 0.050466, 0.0690489, 0.0867772, 0.1566, 0.227924, 0.373491, 0.521836, 0.819683, 3.19663", \
            "0.0373943, 0.0402141, 0.0504891, 0.0689508, 0.0867697, 0.15663, 0.227898, 0.373733, 0.521614, 0.819764, 3.19719", \
            "0.0374302, 0.0401827, 0.0504582, 0.069059, 0.0867819, 0.156499, 0.227882, 0.373325, 0.521952, 0.820269, 3.19717", \
            "0.0373979, 0.0402757, 0.050511, 0.0691594, 0.0869146, 0.156573, 0.227585, 0.37348, 0.521733, 0.81907, 3.1981", \
            "0.0375134, 0.040313, 0.0506719, 0.0692274, 0.0870438, 0.156638, 0.22798, 0.373611, 0.521806, 0.82019, 3.19824", \
            "0.0378666, 0.0407036, 0.0509616, 0.0695161, 0.0871304, 0.156797, 0.227968, 0.373614, 0.521294, 0.81827, 3.19757", \
            "0.0397893, 0.0423875, 0.0522047, 0.0703999, 0.0878524, 0.157139, 0.228191, 0.373552, 0.521063, 0.819179, 3.19566", \
            "0.0429876, 0.045596, 0.0551338, 0.072593, 0.0895485, 0.157746, 0.228623, 0.373941, 0.521886, 0.818648, 3.19558", \
            "0.0518093, 0.0544548, 0.0637541, 0.0806935, 0.0972419, 0.162991, 0.232045, 0.375252, 0.52209, 0.819156, 3.19618", \
            "0.060267, 0.0630594, 0.0724242, 0.0887437, 0.104669, 0.169411, 0.236242, 0.377581, 0.523587, 0.819101, 3.19283", \
            "0.0758636, 0.0788915, 0.0888407, 0.104742, 0.119926, 0.181147, 0.246491, 0.384276, 0.527311, 0.82126, 3.19807", \
            "0.0960508, 0.0993379, 0.11005, 0.126816, 0.14109, 0.198545, 0.260391, 0.393934, 0.534857, 0.825059, 3.19638", \
            "0.114423, 0.11815, 0.129682, 0.147354, 0.161954, 0.21681, 0.275055, 0.403629, 0.541812, 0.829178, 3.1954", \
            "0.131808, 0.135699, 0.148196, 0.166578, 0.181282, 0.235277, 0.290668, 0.413944, 0.549314, 0.83383, 3.1986", \
            "0.148242, 0.152364, 0.165268, 0.184675, 0.199974, 0.253675, 0.307207, 0.425308, 0.55789, 0.839018, 3.19665");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_15x11") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.325195, 0.426784, 0.528373, 0.629961, 0.916163, 1.20237, 1.77477, 2.58108, 3.38739, 4.19369, 5");
          index_2 ("0.0005, 0.00199066, 0.00792546, 0.0197396, 0.0315538, 0.0785899, 0.125626, 0.219259, 0.312891, 0.500156, 1.99128");
          values ( \
            "0.0279927, 0.0281643, 0.0287098, 0.029442, 0.0299205, 0.0307983, 0.0311227, 0.031424, 0.0315211, 0.0316382, 0.0317606", \
            "0.0278786, 0.0280509, 0.028593, 0.0293298, 0.0298121, 0.0307146, 0.0310447, 0.0313091, 0.0314101, 0.0315131, 0.0316256", \
            "0.0276218, 0.0277856, 0.028332, 0.0290463, 0.0295149, 0.0304212, 0.0307741, 0.0310572, 0.0311668, 0.0312692, 0.0313886", \
            "0.0271438, 0.0272891, 0.0277418, 0.0283224, 0.0287106, 0.0295839, 0.0299982, 0.0303996, 0.0305786, 0.0307487, 0.0309551", \
            "0.0268994, 0.0270302, 0.0274312, 0.0279616, 0.0283233, 0.0291772, 0.0296131, 0.0300651, 0.030284, 0.030502, 0.0307781", \
            "0.0267447, 0.0268614, 0.0272391, 0.0277344, 0.0280817, 0.0289054, 0.0293525, 0.0298362, 0.0300814, 0.0303342, 0.0306596", \
            "0.0266545, 0.0267655, 0.0271074, 0.0275696, 0.0279027, 0.028702, 0.0291494, 0.0296535, 0.0299134, 0.0301952, 0.0305831", \
            "0.0265961, 0.0266925, 0.0270108, 0.027451, 0.0277631, 0.028539, 0.0289883, 0.0295009, 0.0297792, 0.0300776, 0.030514", \
            "0.0264889, 0.0265756, 0.0268576, 0.0272489, 0.0275246, 0.0282367, 0.0286797, 0.0291982, 0.0294992, 0.0298477, 0.0303955", \
            "0.0264631, 0.0265326, 0.0267789, 0.0271382, 0.027401, 0.028071, 0.0284767, 0.0290051, 0.0293227, 0.0296971, 0.030343", \
            "0.0265516, 0.026595, 0.0267669, 0.0270762, 0.0273079, 0.0278947, 0.0282881, 0.0287818, 0.0291338, 0.0295307, 0.0302919", \
            "0.0268001, 0.026807, 0.0269167, 0.0271401, 0.0273436, 0.0278664, 0.0282234, 0.0287102, 0.029032, 0.0294515, 0.0303443", \
            "0.0271227, 0.0271195, 0.0271775, 0.0273314, 0.0274985, 0.0279738, 0.0282817, 0.0287396, 0.0290667, 0.0294819, 0.0304627", \
            "0.0274722, 0.0274573, 0.0274673, 0.0275778, 0.0277109, 0.0281413, 0.0284334, 0.0288522, 0.0291593, 0.0295847, 0.0306201", \
            "0.0278678, 0.027839, 0.0278057, 0.0278703, 0.0279651, 0.028345, 0.02863, 0.0290117, 0.0293105, 0.0297342, 0.0308061");
        }
        fall_power ("energy_15x11") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.325195, 0.426784, 0.528373, 0.629961, 0.916163, 1.20237, 1.77477, 2.58108, 3.38739, 4.19369, 5");
          index_2 ("0.0005, 0.00199066, 0.00792546, 0.0197396, 0.0315538, 0.0785899, 0.125626, 0.219259, 0.312891, 0.500156, 1.99128");
          values ( \
            "0.0343073, 0.0345289, 0.0352403, 0.0362903, 0.0370106, 0.0382844, 0.038755, 0.0391563, 0.0392767, 0.0394019, 0.0396386", \
            "0.0342104, 0.0344291, 0.0351433, 0.0362171, 0.036916, 0.0382178, 0.0386929, 0.0390867, 0.039241, 0.0393823, 0.0395945", \
            "0.0340168, 0.0342364, 0.0349616, 0.0360116, 0.0366953, 0.0379937, 0.038476, 0.038876, 0.0390564, 0.0392077, 0.0394109", \
            "0.033718, 0.0339295, 0.0345821, 0.0354978, 0.0361145, 0.0373593, 0.0379131, 0.0384027, 0.0386321, 0.0388363, 0.0391137", \
            "0.0335316, 0.0337194, 0.0343139, 0.0351438, 0.0357201, 0.0369528, 0.0375496, 0.0381111, 0.0383851, 0.0386363, 0.0389835", \
            "0.0333467, 0.0335198, 0.0340484, 0.0348324, 0.0353831, 0.0366163, 0.0372445, 0.0378591, 0.0381736, 0.0384696, 0.0388871", \
            "0.0331988, 0.0333578, 0.0338661, 0.034608, 0.0351361, 0.0363579, 0.0369991, 0.0376621, 0.0380074, 0.0383408, 0.0388313", \
            "0.033117, 0.0332639, 0.0337317, 0.0344353, 0.0349425, 0.0361485, 0.0368008, 0.0374983, 0.0378723, 0.0382457, 0.0387918", \
            "0.0330024, 0.0331212, 0.0335142, 0.0341307, 0.0345973, 0.0357395, 0.0363791, 0.037129, 0.0375522, 0.038004, 0.0386961", \
            "0.0329605, 0.033059, 0.0334135, 0.0339656, 0.0343813, 0.0354527, 0.0361, 0.0368722, 0.0373207, 0.0378111, 0.0386347", \
            "0.0330051, 0.0330696, 0.033328, 0.0337986, 0.0341688, 0.0351506, 0.0357671, 0.0365325, 0.0370016, 0.037565, 0.0385727", \
            "0.0332397, 0.0332723, 0.0334311, 0.0337892, 0.0341121, 0.0349824, 0.0355378, 0.0362912, 0.0367834, 0.0373808, 0.0385846", \
            "0.0335494, 0.0335564, 0.0336361, 0.0339029, 0.0341716, 0.0349577, 0.0354841, 0.0362024, 0.0366915, 0.0373196, 0.0386529", \
            "0.0339133, 0.0339018, 0.0339171, 0.0341005, 0.0343237, 0.0350354, 0.0355227, 0.0362116, 0.0366887, 0.0373262, 0.0387566", \
            "0.0343172, 0.0342833, 0.0342384, 0.0343495, 0.0345313, 0.035167, 0.0356317, 0.0362822, 0.036751, 0.0373833, 0.0388845");
        }
      }
    }
  }
}
