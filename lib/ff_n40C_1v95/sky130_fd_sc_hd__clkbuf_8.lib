library ("sky130_fd_sc_hd__clkbuf_8__ff_n40C_1v95") {
    /* Written by cellvtscale: cellvtscale liberty --library sky130hd --corner ff_n40C_1v95 --cell sky130_fd_sc_hd__clkbuf_8 */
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
    nom_voltage : 1.95;
    voltage_map ("KAPWR", 1.95);
    voltage_map ("LOWLVPWR", 1.95);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.95);
    voltage_map ("VPWR", 1.95);
    voltage_map ("VPWRIN", 1.95);
    operating_conditions ("ff_n40C_1v95") {
        process : 1;
        temperature : -40;
        voltage : 1.95;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ff_n40C_1v95";
  lu_table_template ("delay_14x13") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.162433, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  power_lut_template ("energy_14x13") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.162433, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  cell ("sky130_fd_sc_hd__clkbuf_8") {
    area : 13.7632;
    cell_leakage_power : 0.0472316;
    leakage_power () {
      when : "!A";
      value : 0.0755555;
    }
    leakage_power () {
      when : "A";
      value : 0.0189077;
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
      capacitance : 0.00430843;
      rise_capacitance : 0.00430997;
      fall_capacitance : 0.00430689;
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
        cell_rise ("delay_14x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.162433, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
          index_2 ("0.0005, 0.00182491, 0.00424276, 0.00666061, 0.0154853, 0.02431, 0.0404143, 0.0565186, 0.0887273, 0.147505, 0.206283, 0.323839, 1.18196");
          values ( \
            "0.0576988, 0.0595673, 0.0626569, 0.0654915, 0.074683, 0.0829816, 0.0972672, 0.111054, 0.138174, 0.187129, 0.236276, 0.33372, 1.04237", \
            "0.061702, 0.0635643, 0.0666605, 0.069503, 0.0786824, 0.0869888, 0.101243, 0.115046, 0.142171, 0.19117, 0.240187, 0.337512, 1.04814", \
            "0.0713041, 0.0731481, 0.0762492, 0.0790779, 0.0882372, 0.0965143, 0.110748, 0.124502, 0.151638, 0.200628, 0.249638, 0.347165, 1.05682", \
            "0.082384, 0.0842365, 0.0873154, 0.0901402, 0.0992717, 0.107498, 0.121682, 0.135416, 0.162506, 0.211568, 0.26026, 0.357877, 1.06774", \
            "0.0915308, 0.0935205, 0.0967598, 0.0996826, 0.108953, 0.117242, 0.131397, 0.145115, 0.172167, 0.221095, 0.270257, 0.367621, 1.07873", \
            "0.0996257, 0.101768, 0.105237, 0.108302, 0.117928, 0.126358, 0.1406, 0.154324, 0.181335, 0.230319, 0.279257, 0.376823, 1.08695", \
            "0.106024, 0.108279, 0.111964, 0.115203, 0.125162, 0.13376, 0.148117, 0.161849, 0.188848, 0.237761, 0.286806, 0.384046, 1.09451", \
            "0.115466, 0.117944, 0.121984, 0.125526, 0.136231, 0.145158, 0.159798, 0.1736, 0.200573, 0.249388, 0.298077, 0.396095, 1.1057", \
            "0.12761, 0.130392, 0.134996, 0.139084, 0.151335, 0.161251, 0.176773, 0.190882, 0.217832, 0.266435, 0.31527, 0.412386, 1.12288", \
            "0.132528, 0.135533, 0.14047, 0.144961, 0.158387, 0.169312, 0.185851, 0.200447, 0.227622, 0.276037, 0.324585, 0.421745, 1.13188", \
            "0.133336, 0.136443, 0.141721, 0.146491, 0.161069, 0.172875, 0.190618, 0.205925, 0.233593, 0.281926, 0.33023, 0.427289, 1.13829", \
            "0.130809, 0.134026, 0.139513, 0.144529, 0.159993, 0.172547, 0.191457, 0.207485, 0.235868, 0.284263, 0.332362, 0.429237, 1.13816", \
            "0.125989, 0.129306, 0.134961, 0.140158, 0.156366, 0.169608, 0.189546, 0.206323, 0.235484, 0.284134, 0.332163, 0.428866, 1.13687", \
            "0.119459, 0.122826, 0.128619, 0.133996, 0.150845, 0.16469, 0.185577, 0.203089, 0.233129, 0.282198, 0.330117, 0.426551, 1.13499");
        }
        rise_transition ("delay_14x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.162433, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
          index_2 ("0.0005, 0.00182491, 0.00424276, 0.00666061, 0.0154853, 0.02431, 0.0404143, 0.0565186, 0.0887273, 0.147505, 0.206283, 0.323839, 1.18196");
          values ( \
            "0.0162587, 0.0176838, 0.0203076, 0.0228941, 0.0322229, 0.0417076, 0.0595371, 0.0778958, 0.115205, 0.184132, 0.253614, 0.392372, 1.40489", \
            "0.0162568, 0.0176946, 0.0203056, 0.022852, 0.0322053, 0.0417115, 0.0595469, 0.0778106, 0.11521, 0.184353, 0.253592, 0.392452, 1.40511", \
            "0.0162495, 0.0176969, 0.0202912, 0.0229027, 0.032245, 0.0417373, 0.0595696, 0.0778633, 0.115205, 0.184233, 0.253578, 0.392339, 1.40567", \
            "0.0167608, 0.0181849, 0.0207393, 0.0232627, 0.0325314, 0.0419518, 0.0596803, 0.0779233, 0.115179, 0.18415, 0.253873, 0.392543, 1.40573", \
            "0.0186476, 0.019965, 0.0223752, 0.0247446, 0.0335279, 0.0426745, 0.0600959, 0.0781982, 0.11533, 0.184259, 0.253796, 0.392325, 1.40459", \
            "0.0205641, 0.0219352, 0.024362, 0.0266398, 0.0351332, 0.0439424, 0.0609995, 0.0787312, 0.115608, 0.184254, 0.253575, 0.392159, 1.40487", \
            "0.0223367, 0.02375, 0.0261683, 0.0284836, 0.0366987, 0.0452917, 0.0619032, 0.0794367, 0.116044, 0.184454, 0.253453, 0.392189, 1.40507", \
            "0.0253151, 0.0268469, 0.0294443, 0.0318149, 0.0398869, 0.0479442, 0.0638489, 0.0809229, 0.116723, 0.184794, 0.25377, 0.392265, 1.40555", \
            "0.0308047, 0.0325548, 0.03554, 0.0381717, 0.0465441, 0.0541353, 0.0688677, 0.0846427, 0.118992, 0.185854, 0.254409, 0.392391, 1.40523", \
            "0.0351759, 0.037135, 0.0403733, 0.0433115, 0.0523121, 0.0599871, 0.073938, 0.0888046, 0.121628, 0.186868, 0.254965, 0.392929, 1.40556", \
            "0.0395908, 0.0416078, 0.0450812, 0.048216, 0.0579238, 0.0660336, 0.0797048, 0.0939673, 0.125005, 0.188463, 0.255766, 0.393373, 1.40428", \
            "0.0435451, 0.0456267, 0.0492275, 0.0525565, 0.0629632, 0.0715002, 0.0851893, 0.0988359, 0.128756, 0.19054, 0.256824, 0.3938, 1.40481", \
            "0.0472422, 0.0493188, 0.0530441, 0.0565415, 0.0674921, 0.0763515, 0.0905193, 0.103892, 0.132807, 0.192826, 0.258102, 0.393948, 1.40389", \
            "0.0507604, 0.0528449, 0.0566527, 0.0602677, 0.0716772, 0.0809611, 0.0953678, 0.108871, 0.136863, 0.195464, 0.259431, 0.394666, 1.40418");
        }
        cell_fall ("delay_14x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.162433, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
          index_2 ("0.0005, 0.00182491, 0.00424276, 0.00666061, 0.0154853, 0.02431, 0.0404143, 0.0565186, 0.0887273, 0.147505, 0.206283, 0.323839, 1.18196");
          values ( \
            "0.08505, 0.0869552, 0.0900717, 0.0928656, 0.101261, 0.108059, 0.118583, 0.127845, 0.144545, 0.172328, 0.19888, 0.251036, 0.6297", \
            "0.0898295, 0.0917268, 0.0948487, 0.0976292, 0.106012, 0.112815, 0.123341, 0.132596, 0.149309, 0.17709, 0.203633, 0.255778, 0.634501", \
            "0.101512, 0.103413, 0.10653, 0.109315, 0.117681, 0.124487, 0.134967, 0.14423, 0.160933, 0.188729, 0.215268, 0.267451, 0.646108", \
            "0.115526, 0.117424, 0.120536, 0.123323, 0.131668, 0.138437, 0.148945, 0.15819, 0.1749, 0.202698, 0.229278, 0.281439, 0.660146", \
            "0.129804, 0.131691, 0.134809, 0.137579, 0.145911, 0.152674, 0.163157, 0.172427, 0.189127, 0.216953, 0.243537, 0.295745, 0.674025", \
            "0.146175, 0.148064, 0.151175, 0.153943, 0.162283, 0.169077, 0.179554, 0.188828, 0.205533, 0.233361, 0.25996, 0.312088, 0.690439", \
            "0.161457, 0.163432, 0.166657, 0.169544, 0.178075, 0.184968, 0.195543, 0.204836, 0.221587, 0.249431, 0.275993, 0.328197, 0.706611", \
            "0.188421, 0.190519, 0.193991, 0.197098, 0.206398, 0.213837, 0.225013, 0.234616, 0.251618, 0.279628, 0.306243, 0.358366, 0.737139", \
            "0.239841, 0.24216, 0.246029, 0.249532, 0.260123, 0.268665, 0.281302, 0.29187, 0.309971, 0.338869, 0.365863, 0.418181, 0.796359", \
            "0.282836, 0.285321, 0.289458, 0.293198, 0.304764, 0.314156, 0.328096, 0.339566, 0.358944, 0.388847, 0.416135, 0.468594, 0.846544", \
            "0.326496, 0.329121, 0.333471, 0.33745, 0.34983, 0.359965, 0.375153, 0.387667, 0.40835, 0.439574, 0.467457, 0.520127, 0.897503", \
            "0.366158, 0.368859, 0.373413, 0.377572, 0.390585, 0.401359, 0.417493, 0.430877, 0.452929, 0.485492, 0.513979, 0.567068, 0.944253", \
            "0.403127, 0.405911, 0.410616, 0.414929, 0.428473, 0.439698, 0.456723, 0.470778, 0.493996, 0.528013, 0.557157, 0.610726, 0.987924", \
            "0.438153, 0.441038, 0.445863, 0.450299, 0.464308, 0.475982, 0.493662, 0.508404, 0.532711, 0.567898, 0.597872, 0.652, 1.02866");
        }
        fall_transition ("delay_14x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.162433, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
          index_2 ("0.0005, 0.00182491, 0.00424276, 0.00666061, 0.0154853, 0.02431, 0.0404143, 0.0565186, 0.0887273, 0.147505, 0.206283, 0.323839, 1.18196");
          values ( \
            "0.0190002, 0.0202406, 0.0222606, 0.0240215, 0.029505, 0.0342893, 0.042737, 0.0510911, 0.0679045, 0.099405, 0.131883, 0.198512, 0.697614", \
            "0.0190171, 0.0202518, 0.0222587, 0.0240418, 0.0295196, 0.0342991, 0.0427428, 0.0511095, 0.0678925, 0.0994049, 0.131798, 0.19863, 0.697639", \
            "0.0190016, 0.0202493, 0.0222617, 0.0240284, 0.0295118, 0.0343586, 0.0427948, 0.0511203, 0.0679324, 0.0994177, 0.131932, 0.198508, 0.697172", \
            "0.0189992, 0.020255, 0.0222662, 0.0240259, 0.0295458, 0.0343484, 0.0427927, 0.0511666, 0.067967, 0.0994911, 0.131863, 0.198538, 0.696979", \
            "0.0190312, 0.0202785, 0.0222932, 0.0240843, 0.0296313, 0.0344079, 0.042889, 0.0511765, 0.0679944, 0.0994771, 0.131886, 0.198467, 0.696957", \
            "0.0195664, 0.020758, 0.0227473, 0.0245298, 0.0299496, 0.0347977, 0.0431204, 0.0513739, 0.0681132, 0.0995942, 0.13191, 0.198487, 0.697043", \
            "0.0211427, 0.0223289, 0.024267, 0.0259906, 0.0312277, 0.0357995, 0.043857, 0.0519828, 0.0685257, 0.0997756, 0.132117, 0.198503, 0.69694", \
            "0.0241441, 0.0254072, 0.0274505, 0.0293214, 0.0347814, 0.0393733, 0.0469574, 0.0546139, 0.0704307, 0.100906, 0.132752, 0.198842, 0.697546", \
            "0.0301152, 0.0314061, 0.033653, 0.0357102, 0.0419746, 0.0469184, 0.0547374, 0.0618879, 0.0765352, 0.10535, 0.136154, 0.200634, 0.697423", \
            "0.0351689, 0.0365, 0.0388404, 0.0410359, 0.0479188, 0.0532941, 0.0615711, 0.0687737, 0.0828259, 0.110148, 0.139737, 0.202869, 0.697246", \
            "0.0402921, 0.0416105, 0.0439831, 0.0462181, 0.0536277, 0.0595589, 0.0683824, 0.0759088, 0.0898124, 0.115807, 0.144191, 0.20587, 0.697993", \
            "0.044776, 0.0460867, 0.0485114, 0.0508138, 0.0584897, 0.0649109, 0.0741785, 0.0822503, 0.0961956, 0.121411, 0.14882, 0.208609, 0.698245", \
            "0.0489064, 0.0501965, 0.0526105, 0.0549735, 0.062827, 0.0696085, 0.079549, 0.0877764, 0.102116, 0.126848, 0.153315, 0.211569, 0.698995", \
            "0.0527597, 0.054015, 0.0563635, 0.0587244, 0.0667788, 0.0737677, 0.0842359, 0.0928315, 0.107628, 0.132165, 0.15807, 0.214942, 0.698358");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_14x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.162433, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
          index_2 ("0.0005, 0.00182491, 0.00424276, 0.00666061, 0.0154853, 0.02431, 0.0404143, 0.0565186, 0.0887273, 0.147505, 0.206283, 0.323839, 1.18196");
          values ( \
            "0.045903, 0.0460311, 0.0462744, 0.0465229, 0.0473672, 0.0481186, 0.0492201, 0.0500037, 0.0510346, 0.0520027, 0.0525171, 0.053013, 0.0537189", \
            "0.04562, 0.0457521, 0.0459918, 0.0462418, 0.0470874, 0.0478196, 0.0488806, 0.0496677, 0.050702, 0.0516851, 0.0521996, 0.0527135, 0.0534225", \
            "0.0451461, 0.045275, 0.0455026, 0.0457252, 0.0464691, 0.0471185, 0.048052, 0.0487696, 0.0497736, 0.0508282, 0.0514038, 0.0520165, 0.052894", \
            "0.0449529, 0.0450182, 0.045178, 0.0453414, 0.0459075, 0.046433, 0.0472304, 0.0478759, 0.048852, 0.0499556, 0.05061, 0.0513278, 0.0524436", \
            "0.0449649, 0.0450013, 0.0450936, 0.0452078, 0.0456418, 0.0460865, 0.0467749, 0.04738, 0.0483056, 0.049416, 0.0501026, 0.050898, 0.0521901", \
            "0.0450826, 0.0450802, 0.0451256, 0.0452019, 0.045513, 0.0458792, 0.0464782, 0.047006, 0.0478803, 0.0489747, 0.0496751, 0.0505181, 0.0519814", \
            "0.0452851, 0.0452569, 0.0452692, 0.045311, 0.0455193, 0.0457915, 0.046328, 0.0468033, 0.0476048, 0.0486741, 0.0493812, 0.0502621, 0.051839", \
            "0.0457956, 0.0457227, 0.0456545, 0.0456416, 0.0457448, 0.0459044, 0.0462789, 0.046653, 0.0473766, 0.0483431, 0.0490577, 0.0499729, 0.0517415", \
            "0.0474233, 0.0472128, 0.0469847, 0.0468592, 0.0467073, 0.0467153, 0.0468729, 0.0470998, 0.0475838, 0.0483811, 0.0490472, 0.0499401, 0.0519677", \
            "0.0493434, 0.0490202, 0.0486441, 0.0484145, 0.0480271, 0.0479222, 0.047909, 0.0480239, 0.0483458, 0.0489908, 0.0495397, 0.0504157, 0.0525488", \
            "0.0518143, 0.0513421, 0.0508067, 0.0504568, 0.0498323, 0.0495875, 0.0494209, 0.049414, 0.049583, 0.0500578, 0.0505281, 0.0512978, 0.0535237", \
            "0.0544346, 0.0538451, 0.0531367, 0.0526837, 0.0518219, 0.0514516, 0.0511648, 0.0510476, 0.0510835, 0.0514062, 0.0517928, 0.0524916, 0.0547015", \
            "0.0571998, 0.0564913, 0.0556228, 0.0550492, 0.0539718, 0.0534797, 0.0530585, 0.0528677, 0.0527618, 0.0529638, 0.0532593, 0.0538941, 0.0560528", \
            "0.0600784, 0.0592632, 0.0582394, 0.0575582, 0.0562585, 0.0556479, 0.0551, 0.0548289, 0.0546105, 0.0546855, 0.0549267, 0.0554576, 0.0575699");
        }
        fall_power ("energy_14x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.162433, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
          index_2 ("0.0005, 0.00182491, 0.00424276, 0.00666061, 0.0154853, 0.02431, 0.0404143, 0.0565186, 0.0887273, 0.147505, 0.206283, 0.323839, 1.18196");
          values ( \
            "0.0592897, 0.0593365, 0.0594993, 0.0597434, 0.0607582, 0.0616776, 0.0629572, 0.0638269, 0.0649303, 0.0659287, 0.0664151, 0.0669448, 0.0676427", \
            "0.058932, 0.0589675, 0.0591547, 0.0594018, 0.0604051, 0.0613087, 0.0625752, 0.0634552, 0.0645575, 0.0655562, 0.0660645, 0.0665694, 0.0672907", \
            "0.0584939, 0.058544, 0.0587228, 0.0589529, 0.0599168, 0.0607779, 0.0619853, 0.0628392, 0.0639362, 0.0649675, 0.0655, 0.0660437, 0.066818", \
            "0.0582784, 0.0583035, 0.0584599, 0.0586653, 0.05954, 0.0603335, 0.0614645, 0.0622819, 0.0633812, 0.0644726, 0.0650589, 0.0656702, 0.0665536", \
            "0.0581711, 0.0581744, 0.0582967, 0.0584775, 0.0592575, 0.0599684, 0.0610401, 0.061834, 0.0629526, 0.064098, 0.0647231, 0.0653947, 0.0664215", \
            "0.058285, 0.0582577, 0.0583138, 0.0584509, 0.059103, 0.0597336, 0.060718, 0.061496, 0.0625942, 0.0637829, 0.064474, 0.0652186, 0.0663738", \
            "0.0586104, 0.0585246, 0.0585073, 0.0585804, 0.0591108, 0.0596585, 0.0605596, 0.0613033, 0.0623908, 0.0635984, 0.0643256, 0.0651111, 0.0663901", \
            "0.0595051, 0.0592982, 0.0591137, 0.0590813, 0.0593826, 0.0598067, 0.0605639, 0.0612056, 0.0622469, 0.0634741, 0.0642157, 0.0650916, 0.0665568", \
            "0.0620821, 0.0616305, 0.0611019, 0.0608105, 0.0605863, 0.060754, 0.0612416, 0.0617638, 0.0626458, 0.0637795, 0.0645625, 0.0655179, 0.0672729", \
            "0.0648674, 0.0642454, 0.06342, 0.0628829, 0.0621681, 0.0621279, 0.0624122, 0.0627873, 0.0635041, 0.0645797, 0.0653411, 0.0663025, 0.0682363", \
            "0.0681348, 0.0673606, 0.0662753, 0.0655185, 0.0642695, 0.0639661, 0.0640144, 0.0642621, 0.0648609, 0.0657896, 0.0665201, 0.0674787, 0.0695315", \
            "0.0714413, 0.0705545, 0.069263, 0.0683157, 0.0665782, 0.066033, 0.0658279, 0.0659505, 0.0664019, 0.0672548, 0.0679119, 0.0688312, 0.0709762", \
            "0.0747257, 0.0737491, 0.072288, 0.0711849, 0.0689884, 0.0681779, 0.067776, 0.0677823, 0.0681007, 0.0688303, 0.0694389, 0.0703313, 0.0725281", \
            "0.0779971, 0.0769521, 0.0753582, 0.0741106, 0.0715178, 0.070489, 0.0698357, 0.0697191, 0.0699104, 0.0705527, 0.0710961, 0.0719482, 0.0741554");
        }
      }
    }
  }
}
