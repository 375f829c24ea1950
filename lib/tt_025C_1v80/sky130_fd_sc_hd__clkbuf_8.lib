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
  lu_table_template ("delay_12x10") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  power_lut_template ("energy_12x10") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  cell ("sky130_fd_sc_hd__clkbuf_8") {
    area : 13.7632;
    cell_leakage_power : 0.0138394;
    leakage_power () {
      when : "!A";
      value : 0.021796;
    }
    leakage_power () {
      when : "A";
      value : 0.00588273;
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
      capacitance : 0.00422081;
      rise_capacitance : 0.00423491;
      fall_capacitance : 0.0042067;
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
        cell_rise ("delay_12x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0137116, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.0824912, 0.0847032, 0.0914391, 0.101397, 0.11005, 0.137368, 0.162699, 0.249144, 0.334826, 0.932188", \
            "0.0871355, 0.0893469, 0.0960822, 0.106026, 0.11469, 0.141995, 0.167341, 0.253787, 0.339486, 0.936865", \
            "0.0981112, 0.100324, 0.107058, 0.116966, 0.125633, 0.152904, 0.178245, 0.26472, 0.350433, 0.947826", \
            "0.124101, 0.126298, 0.132987, 0.142817, 0.151451, 0.178653, 0.203954, 0.2905, 0.376251, 0.973775", \
            "0.150544, 0.152918, 0.160002, 0.17013, 0.178933, 0.206113, 0.2315, 0.317977, 0.403793, 1.00141", \
            "0.170967, 0.173585, 0.18126, 0.191916, 0.201063, 0.228886, 0.254265, 0.34073, 0.42646, 1.02411", \
            "0.20554, 0.208612, 0.217603, 0.229666, 0.239588, 0.268415, 0.294248, 0.380841, 0.466574, 1.06407", \
            "0.230154, 0.233651, 0.243722, 0.257119, 0.267942, 0.298262, 0.324309, 0.411072, 0.496661, 1.09402", \
            "0.251347, 0.255153, 0.266327, 0.281163, 0.292956, 0.324801, 0.351585, 0.438347, 0.523933, 1.12118", \
            "0.267404, 0.271517, 0.283593, 0.299658, 0.312393, 0.346042, 0.373486, 0.460525, 0.545986, 1.14311", \
            "0.279833, 0.284199, 0.297048, 0.314222, 0.327811, 0.363297, 0.391482, 0.478936, 0.564268, 1.1613", \
            "0.2895, 0.294099, 0.307611, 0.325655, 0.340169, 0.377516, 0.406453, 0.494589, 0.579685, 1.17649");
        }
        rise_transition ("delay_12x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0137116, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.0210785, 0.0227152, 0.028192, 0.0376132, 0.0466172, 0.0793206, 0.112897, 0.233543, 0.355393, 1.2074", \
            "0.021074, 0.0227162, 0.0281951, 0.0376633, 0.0466198, 0.0794879, 0.112884, 0.233654, 0.355402, 1.20763", \
            "0.0210889, 0.0226981, 0.0282127, 0.0376513, 0.0466106, 0.0793895, 0.112825, 0.233323, 0.355308, 1.20745", \
            "0.0212685, 0.0229213, 0.0283605, 0.0378569, 0.0467669, 0.0794918, 0.113013, 0.233484, 0.355128, 1.20734", \
            "0.0243238, 0.0258539, 0.0309053, 0.0395286, 0.0482947, 0.0800793, 0.113372, 0.233537, 0.355178, 1.20733", \
            "0.0276851, 0.0291636, 0.0340738, 0.0426354, 0.0508076, 0.0818951, 0.114319, 0.233746, 0.35531, 1.20742", \
            "0.0343574, 0.0359278, 0.0408821, 0.0487928, 0.0566109, 0.0856725, 0.117241, 0.234742, 0.356071, 1.20757", \
            "0.0399603, 0.0417032, 0.0470106, 0.0551663, 0.0624368, 0.090418, 0.120254, 0.235893, 0.356846, 1.20746", \
            "0.0455659, 0.0474816, 0.0532861, 0.0614816, 0.0688576, 0.0950217, 0.124007, 0.237419, 0.357008, 1.2082", \
            "0.0505276, 0.0526401, 0.0588063, 0.0674922, 0.0749764, 0.100229, 0.128047, 0.239337, 0.35831, 1.20743", \
            "0.0550508, 0.057309, 0.0638996, 0.0730174, 0.0806458, 0.105353, 0.132094, 0.240802, 0.35867, 1.20762", \
            "0.0592794, 0.0615561, 0.0686045, 0.0785892, 0.0860238, 0.111347, 0.136558, 0.242852, 0.35995, 1.20868");
        }
        cell_fall ("delay_12x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0137116, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.104845, 0.107074, 0.113763, 0.123166, 0.131093, 0.154106, 0.173777, 0.236354, 0.296436, 0.71309", \
            "0.110463, 0.112689, 0.119379, 0.128795, 0.136711, 0.159728, 0.179405, 0.241986, 0.302071, 0.718723", \
            "0.12388, 0.126102, 0.132782, 0.14218, 0.150089, 0.173074, 0.192773, 0.255351, 0.315459, 0.732121", \
            "0.155761, 0.157986, 0.164649, 0.173993, 0.181885, 0.204835, 0.224523, 0.287153, 0.347276, 0.763992", \
            "0.192911, 0.195127, 0.201755, 0.211064, 0.218938, 0.241775, 0.261567, 0.324192, 0.384414, 0.801211", \
            "0.228192, 0.230536, 0.237459, 0.246999, 0.254965, 0.278031, 0.297764, 0.360509, 0.420682, 0.837521", \
            "0.29663, 0.299363, 0.307364, 0.318288, 0.327149, 0.351673, 0.372207, 0.435546, 0.495751, 0.912444", \
            "0.354065, 0.357077, 0.36603, 0.378159, 0.387927, 0.414249, 0.435524, 0.500052, 0.560485, 0.976889", \
            "0.41191, 0.415247, 0.425035, 0.438419, 0.449126, 0.47745, 0.49979, 0.565375, 0.626098, 1.04259", \
            "0.463788, 0.467333, 0.477907, 0.492321, 0.503867, 0.534184, 0.5576, 0.624501, 0.685449, 1.102", \
            "0.511356, 0.515081, 0.526293, 0.541631, 0.553928, 0.586104, 0.610634, 0.678951, 0.740189, 1.1568", \
            "0.555598, 0.559538, 0.571261, 0.58742, 0.600424, 0.634333, 0.659953, 0.729927, 0.791372, 1.20787");
        }
        fall_transition ("delay_12x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0137116, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.0222668, 0.0236264, 0.0278782, 0.034631, 0.0406015, 0.0617125, 0.081983, 0.156303, 0.233015, 0.780473", \
            "0.0222675, 0.0236313, 0.0278799, 0.0346066, 0.0405997, 0.0617119, 0.0819778, 0.156304, 0.232998, 0.780495", \
            "0.0222683, 0.0236281, 0.0278842, 0.0346071, 0.0406177, 0.0617276, 0.0819826, 0.156308, 0.232999, 0.780486", \
            "0.0222793, 0.0236419, 0.0279037, 0.034689, 0.0406593, 0.0618028, 0.0820413, 0.15632, 0.233011, 0.780481", \
            "0.0225122, 0.023879, 0.0281513, 0.0347446, 0.0409099, 0.0615602, 0.0821575, 0.156366, 0.233071, 0.78039", \
            "0.0248957, 0.0261897, 0.0301684, 0.0365633, 0.0422244, 0.0627345, 0.0826662, 0.156492, 0.2331, 0.780479", \
            "0.0312712, 0.0327069, 0.0370062, 0.0431556, 0.0487166, 0.0675691, 0.0868467, 0.158434, 0.233983, 0.780353", \
            "0.0368286, 0.0384061, 0.0430497, 0.0496884, 0.055102, 0.0735805, 0.0916763, 0.161573, 0.235855, 0.780408", \
            "0.0425357, 0.0442239, 0.0493056, 0.0562351, 0.0619641, 0.0796924, 0.0973914, 0.164958, 0.238314, 0.78089", \
            "0.047713, 0.0495238, 0.0548949, 0.0622799, 0.0683087, 0.0860947, 0.103155, 0.168578, 0.240669, 0.781482", \
            "0.0524299, 0.0543414, 0.0600197, 0.0678467, 0.0741563, 0.092182, 0.10888, 0.172377, 0.243104, 0.782038", \
            "0.0569038, 0.0587964, 0.0647975, 0.0732662, 0.0796373, 0.0985106, 0.1145, 0.176497, 0.245686, 0.782622");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_12x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0137116, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.0397828, 0.0399311, 0.0404207, 0.0411401, 0.0417831, 0.0432067, 0.0440445, 0.0451312, 0.0455704, 0.0461277", \
            "0.0395621, 0.0397103, 0.0402005, 0.0409143, 0.0415586, 0.0429772, 0.0438233, 0.0449211, 0.0453661, 0.0459189", \
            "0.0392001, 0.039347, 0.0398304, 0.0405162, 0.0411302, 0.0424713, 0.0432992, 0.0444522, 0.0449298, 0.0455391", \
            "0.0386757, 0.0387917, 0.0391711, 0.0396953, 0.0402024, 0.0413408, 0.0421392, 0.0434235, 0.0440395, 0.0449199", \
            "0.0384455, 0.0385239, 0.0387989, 0.0392413, 0.0396264, 0.0406547, 0.0413694, 0.042748, 0.0433999, 0.0445149", \
            "0.0384129, 0.0384663, 0.0386729, 0.039012, 0.0393506, 0.0402593, 0.0409372, 0.042283, 0.0430012, 0.0442917", \
            "0.0386266, 0.038639, 0.038734, 0.0389624, 0.039195, 0.0399224, 0.0404812, 0.041786, 0.0425161, 0.0440342", \
            "0.0390464, 0.0390261, 0.0390376, 0.0391792, 0.0393295, 0.0399282, 0.0404173, 0.0416035, 0.0423496, 0.0440126", \
            "0.03966, 0.0396048, 0.0395338, 0.0395775, 0.0396755, 0.0401226, 0.0405413, 0.0416598, 0.0423478, 0.044117", \
            "0.040347, 0.0402573, 0.040109, 0.0400746, 0.0401167, 0.0404526, 0.0408194, 0.0418427, 0.0425215, 0.0443384", \
            "0.0411052, 0.0409804, 0.0407568, 0.0406462, 0.0406485, 0.0408835, 0.0411826, 0.0421177, 0.0427715, 0.0446174", \
            "0.0418954, 0.0417356, 0.0414364, 0.0412683, 0.0412176, 0.0414061, 0.0416204, 0.0425058, 0.043105, 0.0449378");
        }
        fall_power ("energy_12x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
          index_2 ("0.0005, 0.00174681, 0.0061027, 0.0137116, 0.0213205, 0.0479032, 0.0744858, 0.167355, 0.260225, 0.909128");
          values ( \
            "0.0499633, 0.0501395, 0.0507474, 0.0517075, 0.052544, 0.0543929, 0.055344, 0.0566427, 0.0571176, 0.0577652", \
            "0.049795, 0.0499712, 0.0505753, 0.0515361, 0.0523654, 0.0542131, 0.0551738, 0.0564768, 0.0569516, 0.0575912", \
            "0.0494795, 0.0496539, 0.0502553, 0.0511967, 0.0519951, 0.0538128, 0.0547675, 0.0561045, 0.056594, 0.0572565", \
            "0.0491135, 0.0492744, 0.0498159, 0.0506406, 0.0513466, 0.0530071, 0.0539632, 0.0554203, 0.0560008, 0.0568242", \
            "0.0488419, 0.0489686, 0.0494058, 0.0501084, 0.050706, 0.0522289, 0.0531928, 0.0548168, 0.0554909, 0.0565484", \
            "0.0488001, 0.0488953, 0.0492402, 0.0498137, 0.0503546, 0.0517707, 0.0526982, 0.0543821, 0.0551511, 0.0563992", \
            "0.0491079, 0.0491344, 0.0493104, 0.0497095, 0.0501051, 0.0512774, 0.0521411, 0.0538768, 0.0547297, 0.0562935", \
            "0.0496351, 0.0496059, 0.0496439, 0.0499001, 0.050199, 0.0512349, 0.0519742, 0.0536892, 0.054572, 0.0563441", \
            "0.0503835, 0.0502959, 0.0501936, 0.0503043, 0.0505142, 0.0513253, 0.0520284, 0.053655, 0.0545808, 0.0565068", \
            "0.0512214, 0.051079, 0.0508452, 0.0508249, 0.0509554, 0.0516113, 0.0522381, 0.0537841, 0.0547107, 0.0567552", \
            "0.0521124, 0.0519211, 0.0515623, 0.0514223, 0.0514783, 0.0519981, 0.0525552, 0.0540164, 0.054937, 0.0570606", \
            "0.0530446, 0.0528063, 0.0523298, 0.0520463, 0.0520587, 0.0525114, 0.0529398, 0.0543467, 0.0552177, 0.0574067");
        }
      }
    }
  }
}
