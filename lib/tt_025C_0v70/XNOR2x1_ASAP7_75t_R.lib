library ("XNOR2x1_ASAP7_75t_R__tt_025C_0v70") {
    /* Written by cellvtscale: cellvtscale liberty --library asap7 --corner tt_025C_0v70 --cell XNOR2x1_ASAP7_75t_R */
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
    nom_voltage : 0.7;
    voltage_map ("VDD", 0.7);
    voltage_map ("VSS", 0);
    voltage_map ("GND", 0);
    operating_conditions ("tt_025C_0v70") {
        process : 1;
        temperature : 25;
        voltage : 0.7;
    }
    default_operating_conditions : "tt_025C_0v70";
  lu_table_template ("delay_10x11") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  power_lut_template ("energy_10x11") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  cell ("XNOR2x1_ASAP7_75t_R") {
    area : 0.17496;
    cell_leakage_power : 167.12;
    leakage_power () {
      when : "!A&!B";
      value : 150.248;
    }
    leakage_power () {
      when : "!A&B";
      value : 185.264;
    }
    leakage_power () {
      when : "A&!B";
      value : 186.537;
    }
    leakage_power () {
      when : "A&B";
      value : 146.429;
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
      capacitance : 1.45759;
      rise_capacitance : 1.45354;
      fall_capacitance : 1.46164;
      max_transition : 320;
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 1.48698;
      rise_capacitance : 1.49032;
      fall_capacitance : 1.48364;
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
        cell_rise ("delay_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "9.98263, 13.0587, 16.0427, 19.011, 24.8274, 30.6229, 42.2089, 53.7543, 76.7779, 99.8083, 191.957", \
            "11.2515, 14.3415, 17.3456, 20.3236, 26.1708, 31.9991, 43.5802, 55.1367, 78.1843, 101.234, 193.162", \
            "14.0757, 17.1003, 20.0951, 23.0566, 28.9485, 34.7583, 46.3689, 57.9319, 80.9801, 104.047, 196.268", \
            "18.915, 22.6589, 25.8653, 28.7715, 34.6098, 40.4471, 52.0724, 63.5739, 86.6745, 109.772, 201.95", \
            "22.499, 27.0156, 30.8889, 34.3307, 40.4287, 46.2079, 57.8114, 69.3992, 92.3777, 115.52, 207.697", \
            "25.4673, 30.6282, 35.0538, 39.0086, 45.9613, 52.0416, 63.5987, 75.1695, 98.2598, 121.292, 213.484", \
            "30.3155, 36.5574, 41.9531, 46.7255, 55.1336, 62.4879, 75.2444, 86.7857, 109.857, 132.846, 224.841", \
            "34.309, 41.4316, 47.6048, 53.0926, 62.7658, 71.1914, 85.7765, 98.5036, 121.53, 144.438, 236.451", \
            "40.9228, 49.4184, 56.8322, 63.507, 75.2219, 85.4982, 103.24, 118.497, 144.712, 167.893, 259.927", \
            "46.4638, 56.093, 64.4849, 72.035, 85.4667, 97.2597, 117.661, 135.198, 165.217, 190.961, 283.197");
        }
        rise_transition ("delay_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "14.2888, 20.4655, 26.5335, 32.9402, 45.0078, 57.3406, 82.5201, 107.356, 156.871, 206.469, 404.609", \
            "14.5054, 20.4383, 26.679, 32.8901, 45.29, 57.714, 82.5422, 107.401, 156.8, 206.335, 403.953", \
            "16.1732, 21.5453, 27.4791, 33.1438, 45.3792, 57.3841, 82.5562, 107.241, 156.225, 206.642, 404.947", \
            "20.6995, 25.6797, 30.7765, 36.472, 47.577, 59.1936, 83.3033, 107.156, 156.004, 206.03, 405.307", \
            "25.019, 30.3763, 35.2952, 40.3286, 51.373, 62.3726, 85.2424, 109.078, 157.087, 206.434, 405.359", \
            "28.5104, 34.7247, 39.9486, 44.8363, 55.1441, 66.0384, 87.9368, 111.036, 158.885, 207.468, 404.409", \
            "34.4573, 41.8294, 48.1851, 54.0203, 64.6158, 74.8443, 95.8552, 117.984, 162.897, 210.182, 404.04", \
            "39.5895, 47.9022, 55.1422, 61.8245, 73.4358, 83.9752, 103.875, 125.466, 170.124, 215.679, 404.796", \
            "48.4669, 58.4293, 67.1592, 75.0053, 88.7904, 101.023, 122.818, 143.477, 185.376, 229.193, 414.602", \
            "56.2498, 67.6794, 77.4423, 86.3364, 101.954, 115.727, 139.589, 161.059, 203.024, 245.518, 422.967");
        }
        cell_fall ("delay_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "8.23788, 10.666, 12.9448, 15.2264, 19.6865, 24.0925, 32.8317, 41.5779, 58.932, 76.4441, 146.056", \
            "9.25381, 11.7026, 14.0813, 16.3503, 20.8256, 25.2483, 34.0383, 42.7691, 60.2321, 77.527, 147.394", \
            "11.175, 13.7493, 16.0975, 18.4241, 22.9427, 27.4061, 36.2306, 44.9983, 62.4115, 79.8572, 149.504", \
            "13.9988, 17.158, 19.9665, 22.5317, 27.2423, 31.7609, 40.6929, 49.5607, 67.0074, 84.4674, 153.968", \
            "16.2593, 19.9335, 23.1097, 25.9933, 31.261, 36.1138, 45.0804, 54.0185, 71.4978, 89.0767, 158.56", \
            "18.158, 22.3276, 25.8777, 29.0538, 34.7622, 39.9844, 49.5168, 58.4115, 76.0802, 93.6676, 163.471", \
            "21.137, 26.2076, 30.4824, 34.2342, 40.8924, 46.8182, 57.3822, 67.1022, 85.0092, 102.678, 172.347", \
            "23.4854, 29.3916, 34.3041, 38.6174, 46.1458, 52.708, 64.316, 74.8267, 93.9571, 111.7, 181.701", \
            "27.133, 34.4035, 40.4198, 45.7069, 54.7919, 62.6969, 76.303, 88.2635, 109.619, 129.205, 200.085", \
            "30.0023, 38.3706, 45.2682, 51.3931, 61.9427, 70.9747, 86.5004, 99.911, 123.464, 144.538, 218.21");
        }
        fall_transition ("delay_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "9.93316, 14.6019, 19.1547, 23.6957, 32.7776, 41.8089, 59.8326, 77.8978, 114.11, 150.318, 294.841", \
            "10.0112, 14.5523, 19.12, 23.6802, 32.7374, 41.7742, 59.8774, 77.9655, 114.048, 150.214, 294.636", \
            "10.9272, 15.3026, 19.7081, 24.1208, 32.9599, 41.888, 59.8104, 77.8555, 113.946, 150.09, 294.683", \
            "13.7666, 17.9249, 21.9524, 26.132, 34.6772, 43.292, 60.8273, 78.5372, 114.138, 150.118, 294.45", \
            "16.3061, 20.8065, 25.0454, 29.0507, 37.1332, 45.4798, 62.5726, 79.9334, 115.116, 150.623, 294.389", \
            "18.8012, 23.5674, 28.0421, 32.1226, 40.1161, 48.1371, 64.7743, 81.8529, 116.431, 151.723, 294.5", \
            "23.7449, 28.8024, 33.6536, 38.1809, 46.4134, 54.7609, 70.2721, 86.6681, 120.4, 154.815, 295.829", \
            "28.4799, 33.9284, 38.999, 43.6392, 52.365, 60.9955, 77.0745, 92.9197, 125.265, 158.846, 297.955", \
            "37.1959, 43.3599, 49.0601, 54.3272, 63.5243, 72.8524, 89.8082, 105.906, 137.001, 169.97, 305.471", \
            "44.8653, 51.81, 58.0972, 64.1185, 74.2918, 83.9718, 102.174, 118.669, 150.01, 182.424, 313.552");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power ("energy_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "0.525633, 0.532693, 0.53656, 0.53909, 0.542252, 0.543558, 0.545669, 0.546575, 0.549114, 0.550116, 0.552098", \
            "0.514453, 0.522433, 0.527557, 0.5313, 0.535783, 0.538782, 0.542105, 0.544172, 0.547285, 0.549089, 0.551895", \
            "0.507858, 0.513674, 0.518247, 0.5224, 0.528454, 0.531834, 0.53736, 0.540921, 0.54464, 0.546277, 0.551639", \
            "0.510565, 0.512688, 0.515118, 0.517062, 0.521977, 0.525216, 0.530816, 0.535115, 0.540392, 0.543598, 0.550426", \
            "0.523806, 0.52087, 0.518808, 0.520527, 0.522043, 0.524238, 0.528229, 0.532363, 0.537819, 0.541338, 0.547761", \
            "0.535817, 0.533087, 0.529449, 0.526694, 0.526247, 0.527621, 0.529257, 0.532341, 0.536834, 0.539717, 0.547578", \
            "0.567432, 0.558556, 0.554354, 0.550604, 0.543303, 0.540317, 0.5381, 0.537824, 0.539862, 0.54175, 0.5471", \
            "0.601718, 0.590433, 0.58219, 0.576681, 0.567736, 0.559553, 0.552838, 0.548892, 0.546894, 0.547465, 0.549681", \
            "0.675673, 0.659453, 0.64731, 0.636258, 0.621795, 0.611144, 0.594916, 0.583194, 0.572074, 0.565917, 0.559301", \
            "0.751748, 0.732153, 0.716927, 0.704428, 0.683036, 0.667848, 0.645817, 0.62921, 0.606712, 0.594827, 0.575206");
        }
        fall_power ("energy_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "0.0356412, 0.046338, 0.052015, 0.0553839, 0.0589332, 0.06108, 0.0624858, 0.0644285, 0.0669032, 0.0666472, 0.06846", \
            "0.0203737, 0.0333764, 0.0412799, 0.0462826, 0.0522778, 0.0555075, 0.0592466, 0.0618081, 0.0640786, 0.0650918, 0.0679157", \
            "0.00580656, 0.0187182, 0.0268075, 0.0329146, 0.041709, 0.046259, 0.0526226, 0.0561882, 0.0608043, 0.0626745, 0.0683511", \
            "-0.00128206, 0.00610913, 0.0130626, 0.0195052, 0.0278837, 0.034079, 0.042649, 0.047829, 0.0545045, 0.058562, 0.064606", \
            "6.27202e-05, 0.00561705, 0.00999755, 0.0144665, 0.0213851, 0.0273992, 0.0362945, 0.0431725, 0.0502049, 0.054217, 0.0625694", \
            "0.00704065, 0.00791221, 0.0109828, 0.0132849, 0.0191695, 0.0243604, 0.0338074, 0.0394345, 0.0478719, 0.052297, 0.0608297", \
            "0.0256, 0.0227965, 0.0216731, 0.022882, 0.0242416, 0.0282502, 0.0315071, 0.036946, 0.0455766, 0.0491072, 0.0592225", \
            "0.0511362, 0.0437132, 0.0395198, 0.0370382, 0.0367456, 0.0362618, 0.0391233, 0.0405255, 0.046206, 0.050576, 0.0601914", \
            "0.112237, 0.0978435, 0.0890094, 0.0808394, 0.0711812, 0.0678115, 0.0615222, 0.0586896, 0.0578104, 0.0601501, 0.0638979", \
            "0.183052, 0.162914, 0.147367, 0.135482, 0.119693, 0.110204, 0.0961668, 0.0885518, 0.0808995, 0.0761229, 0.0734218");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise ("delay_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "19.7963, 21.9376, 23.811, 25.5474, 28.7859, 31.8902, 37.9022, 43.8028, 55.5696, 67.3077, 114.554", \
            "21.0416, 23.1739, 25.0443, 26.785, 30.0443, 33.1414, 39.1416, 45.0823, 56.8791, 68.6488, 115.84", \
            "23.7582, 25.8635, 27.7237, 29.4737, 32.7455, 35.8601, 41.9051, 47.7881, 59.5418, 71.2916, 118.481", \
            "29.1224, 31.2435, 33.1476, 34.9114, 38.1962, 41.3617, 47.3864, 53.3796, 65.1032, 76.8142, 124.022", \
            "33.5995, 35.7675, 37.6912, 39.5127, 42.8831, 46.0709, 52.1799, 58.1355, 69.9428, 81.7982, 128.612", \
            "37.4229, 39.6352, 41.5647, 43.3875, 46.7913, 49.9865, 56.1598, 62.1398, 73.9908, 85.7009, 132.755", \
            "43.801, 46.1048, 48.0986, 49.9203, 53.3359, 56.5768, 62.7841, 68.8074, 80.675, 92.494, 139.387", \
            "49.0758, 51.4766, 53.5281, 55.405, 58.8369, 62.0979, 68.324, 74.3797, 86.2903, 98.026, 145.008", \
            "57.7578, 60.369, 62.5479, 64.5281, 68.0337, 71.3386, 77.5832, 83.6045, 95.4982, 107.34, 154.19", \
            "64.869, 67.6881, 70.0339, 72.0879, 75.7326, 79.0837, 85.4082, 91.4202, 103.259, 115.011, 162.132");
        }
        rise_transition ("delay_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "10.3508, 13.4972, 16.694, 19.7675, 26.0469, 32.3047, 44.8679, 57.6539, 82.7475, 108.027, 212.331", \
            "10.3567, 13.4589, 16.6747, 19.8254, 25.8943, 32.3338, 44.9485, 57.6629, 83.2243, 108.263, 212.426", \
            "10.3746, 13.5358, 16.6604, 19.7324, 26.0264, 32.3406, 44.5491, 57.5874, 82.9046, 108.434, 212.47", \
            "10.8793, 13.9814, 16.9591, 20.0258, 26.2508, 32.2272, 44.9913, 57.6963, 82.8561, 108.632, 212.539", \
            "11.4702, 14.5465, 17.4937, 20.567, 26.7031, 32.8396, 45.2052, 57.4071, 83.3054, 109.066, 212.299", \
            "12.0401, 14.9613, 18.0039, 21.0553, 26.9933, 33.0806, 45.575, 58.202, 83.1882, 108.805, 211.567", \
            "13.389, 16.1193, 19.0765, 21.8511, 27.7288, 33.5904, 46.2057, 58.5203, 83.4671, 109.082, 211.629", \
            "14.6288, 17.4197, 20.1721, 22.9228, 28.7055, 34.5603, 46.5753, 58.8467, 83.9038, 108.974, 212.301", \
            "16.8134, 19.5697, 22.0901, 24.7386, 30.2035, 36.0101, 47.7673, 59.8664, 84.1332, 109.572, 211.548", \
            "18.7304, 21.5373, 24.1189, 26.5011, 31.9661, 37.1839, 48.7169, 60.7031, 85.3426, 110.562, 211.636");
        }
        cell_fall ("delay_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "18.2436, 20.5836, 22.7949, 24.9427, 29.2108, 33.451, 42.0146, 50.5905, 67.888, 85.1776, 154.477", \
            "19.6753, 22.0276, 24.2653, 26.4403, 30.7239, 34.998, 43.5694, 52.1693, 69.4088, 86.7282, 156.11", \
            "22.5923, 24.9717, 27.2514, 29.4443, 33.7927, 38.0951, 46.6593, 55.2876, 72.5581, 89.8947, 159.172", \
            "27.8762, 30.3239, 32.6445, 34.8951, 39.3049, 43.6445, 52.318, 60.9474, 78.2486, 95.4908, 164.825", \
            "32.2704, 34.7796, 37.1107, 39.3683, 43.821, 48.1895, 56.8871, 65.5437, 82.8427, 100.112, 169.459", \
            "35.9597, 38.541, 40.9552, 43.2521, 47.6647, 51.9902, 60.6736, 69.3404, 86.6993, 103.998, 173.192", \
            "41.9693, 44.7016, 47.1699, 49.5178, 54.0858, 58.4641, 67.0874, 75.653, 93.0039, 110.334, 179.613", \
            "46.8986, 49.7124, 52.2825, 54.6621, 59.2655, 63.6781, 72.4525, 81.0795, 98.2906, 115.425, 184.792", \
            "54.7966, 57.8452, 60.5788, 63.0059, 67.7078, 72.1685, 80.9645, 89.6488, 106.972, 124.157, 193.193", \
            "61.2924, 64.5363, 67.2715, 69.7906, 74.5729, 79.1757, 87.966, 96.6207, 113.837, 131.249, 200.242");
        }
        fall_transition ("delay_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "12.1253, 16.6135, 21.0591, 25.4616, 34.3765, 43.226, 61.1888, 79.1778, 115.158, 151.228, 296.064", \
            "12.1606, 16.6093, 21.059, 25.5069, 34.352, 43.2882, 61.1963, 79.1579, 115.184, 151.393, 296.071", \
            "12.2925, 16.7102, 21.0789, 25.5127, 34.3226, 43.2991, 61.1686, 79.1165, 115.171, 151.371, 296.053", \
            "12.762, 17.0592, 21.397, 25.808, 34.5929, 43.4357, 61.2999, 79.2017, 115.166, 151.361, 295.972", \
            "13.1421, 17.4529, 21.6306, 25.9809, 34.6817, 43.5097, 61.3468, 79.2871, 115.316, 151.437, 295.673", \
            "13.5418, 17.6757, 22.0795, 26.3004, 34.8783, 43.6128, 61.2817, 79.178, 115.228, 151.367, 296.045", \
            "14.5983, 18.6991, 22.7425, 26.9446, 35.3341, 44.2186, 61.4975, 79.2648, 115.187, 151.175, 295.832", \
            "15.6634, 19.6345, 23.6764, 27.7061, 36.0603, 44.4926, 62.0821, 79.7116, 115.093, 151.09, 295.481", \
            "17.492, 21.4796, 25.4183, 29.3352, 37.3728, 45.8033, 62.7831, 80.2202, 115.775, 151.061, 295.5", \
            "19.1514, 23.2049, 26.9238, 30.9544, 38.7318, 46.8728, 63.7808, 80.903, 115.915, 151.82, 295.145");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power ("energy_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "0.453056, 0.463401, 0.467842, 0.469322, 0.467354, 0.464076, 0.457397, 0.452754, 0.446061, 0.442, 0.436634", \
            "0.444117, 0.453276, 0.45845, 0.46022, 0.459545, 0.456836, 0.451043, 0.445945, 0.439458, 0.435117, 0.428268", \
            "0.430818, 0.439005, 0.443452, 0.446058, 0.447291, 0.446627, 0.442754, 0.439112, 0.433525, 0.429633, 0.421979", \
            "0.415, 0.421449, 0.426428, 0.430167, 0.435243, 0.43679, 0.437589, 0.436773, 0.432879, 0.429966, 0.423643", \
            "0.411717, 0.416857, 0.421972, 0.425541, 0.430969, 0.434863, 0.437597, 0.438919, 0.437556, 0.435748, 0.429199", \
            "0.415904, 0.419309, 0.423154, 0.426607, 0.430984, 0.436045, 0.440246, 0.442291, 0.441879, 0.441859, 0.436473", \
            "0.425835, 0.427951, 0.433443, 0.435416, 0.440325, 0.444184, 0.448215, 0.451865, 0.454497, 0.453757, 0.451253", \
            "0.440358, 0.442011, 0.444427, 0.446222, 0.454321, 0.457726, 0.462383, 0.464934, 0.468404, 0.468837, 0.467455", \
            "0.477721, 0.476707, 0.476868, 0.480206, 0.48206, 0.485925, 0.491071, 0.495646, 0.503364, 0.501665, 0.502286", \
            "0.522489, 0.51623, 0.516122, 0.518065, 0.517124, 0.520699, 0.525039, 0.528577, 0.534391, 0.538096, 0.542649");
        }
        fall_power ("energy_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "0.911198, 0.905731, 0.897632, 0.889681, 0.876135, 0.865594, 0.851068, 0.841975, 0.830921, 0.824816, 0.813528", \
            "0.896686, 0.892619, 0.885654, 0.879571, 0.867902, 0.85855, 0.845005, 0.835757, 0.824752, 0.817058, 0.805981", \
            "0.867962, 0.866409, 0.863343, 0.859731, 0.852927, 0.846417, 0.835615, 0.827563, 0.817342, 0.811028, 0.798019", \
            "0.835283, 0.839027, 0.839532, 0.839763, 0.838117, 0.835269, 0.830627, 0.825391, 0.816962, 0.810542, 0.798465", \
            "0.82319, 0.827866, 0.82944, 0.831064, 0.831652, 0.83133, 0.828628, 0.825397, 0.819301, 0.814308, 0.802215", \
            "0.819286, 0.824256, 0.826091, 0.827456, 0.829156, 0.829759, 0.829003, 0.82702, 0.822819, 0.818837, 0.806479", \
            "0.825508, 0.82868, 0.830618, 0.832823, 0.835371, 0.835631, 0.837142, 0.836972, 0.835367, 0.832744, 0.822813", \
            "0.835944, 0.838554, 0.842839, 0.844035, 0.846563, 0.848404, 0.850431, 0.850737, 0.851108, 0.849056, 0.841647", \
            "0.867721, 0.872131, 0.872811, 0.875492, 0.878824, 0.879656, 0.882085, 0.884458, 0.885921, 0.88474, 0.880734", \
            "0.90839, 0.907374, 0.909214, 0.910615, 0.91326, 0.916093, 0.917319, 0.919263, 0.922499, 0.923943, 0.920943");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise ("delay_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "10.191, 13.2091, 16.1669, 19.0913, 24.8808, 30.6722, 42.2242, 53.7445, 76.7766, 99.76, 192.031", \
            "11.4023, 14.4168, 17.3773, 20.3193, 26.1375, 31.9336, 43.4692, 55.0032, 77.9926, 101.031, 193.118", \
            "13.7798, 16.7753, 19.7458, 22.6758, 28.5163, 34.3462, 45.8796, 57.4516, 80.4877, 103.507, 195.634", \
            "17.6257, 21.1997, 24.4397, 27.4037, 33.2453, 39.0401, 50.6642, 62.1802, 85.2889, 108.209, 200.458", \
            "20.5696, 24.6798, 28.3516, 31.7326, 37.9744, 43.7827, 55.3862, 66.949, 90.0699, 113.106, 205.188", \
            "23.0546, 27.6508, 31.7072, 35.4319, 42.2399, 48.4942, 60.1084, 71.7098, 94.768, 117.893, 209.763", \
            "27.1648, 32.6317, 37.3817, 41.7193, 49.54, 56.5923, 69.4738, 81.2097, 104.363, 127.381, 219.447", \
            "30.6152, 36.8186, 42.1916, 47.0483, 55.7311, 63.5534, 77.6501, 90.4174, 113.934, 136.997, 229.146", \
            "36.3377, 43.7514, 50.1702, 55.9441, 66.2769, 75.3809, 91.6046, 106.147, 132.33, 156.089, 248.306", \
            "41.1719, 49.5593, 56.8526, 63.4078, 75.0482, 85.3683, 103.552, 119.661, 148.349, 174.213, 267.686");
        }
        rise_transition ("delay_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "14.3243, 20.5674, 26.7641, 32.9583, 45.1768, 57.716, 82.5582, 107.261, 156.884, 205.976, 404.95", \
            "14.532, 20.4829, 26.5735, 32.939, 45.3646, 57.7213, 82.3955, 106.933, 155.797, 206.279, 404.725", \
            "15.5026, 21.2702, 27.3282, 33.1747, 45.4043, 57.669, 82.4345, 107.284, 157.032, 206.659, 405.079", \
            "18.8242, 24.1018, 29.6981, 35.3676, 47.0631, 58.6204, 83.0477, 107.444, 157.018, 205.412, 405.329", \
            "22.2826, 27.7141, 33.0858, 38.4611, 49.5055, 61.1068, 84.4675, 108.654, 157.258, 206.323, 405.465", \
            "25.3194, 31.2672, 36.5852, 42.0366, 52.896, 63.936, 86.8619, 110.819, 157.539, 206.989, 403.14", \
            "31.0025, 37.4216, 43.488, 49.0869, 59.8278, 70.6444, 92.6764, 115.422, 162.638, 209.872, 403.081", \
            "36.081, 43.1524, 49.3732, 55.5541, 67.0416, 77.6735, 99.4701, 121.104, 166.633, 212.581, 405.801", \
            "44.6397, 52.9495, 60.4042, 67.0716, 79.5994, 91.3014, 113.378, 134.711, 179.037, 224.667, 411.953", \
            "52.0582, 61.5126, 69.8181, 77.4949, 91.0712, 103.655, 127.383, 148.935, 192.63, 235.826, 418.122");
        }
        cell_fall ("delay_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "8.70493, 11.0505, 13.3272, 15.573, 19.9965, 24.4015, 33.1099, 41.7979, 59.2344, 76.5984, 146.164", \
            "9.82677, 12.1962, 14.4794, 16.7271, 21.1731, 25.5623, 34.3263, 43.035, 60.3999, 77.7577, 147.305", \
            "11.8905, 14.3142, 16.6206, 18.887, 23.356, 27.7726, 36.5555, 45.2354, 62.6831, 80.0478, 149.482", \
            "15.0838, 18.0273, 20.6896, 23.168, 27.7767, 32.2408, 41.0836, 49.8439, 67.3052, 84.645, 154.274", \
            "17.6622, 21.0586, 24.0685, 26.8211, 31.9376, 36.6971, 45.5449, 54.3941, 71.8698, 89.3155, 158.882", \
            "19.8234, 23.6369, 26.9901, 30.022, 35.5692, 40.6623, 50.119, 58.8933, 76.4344, 93.9507, 163.372", \
            "23.3312, 27.9491, 31.9442, 35.5215, 41.9293, 47.6822, 58.1139, 67.7177, 85.5582, 103.084, 172.816", \
            "26.1499, 31.4974, 36.082, 40.156, 47.3451, 53.7571, 65.2048, 75.5131, 94.528, 112.175, 181.918", \
            "30.6465, 37.1606, 42.7754, 47.7602, 56.4671, 64.0654, 77.3891, 89.2322, 110.415, 129.757, 200.425", \
            "34.3004, 41.8712, 48.2616, 54.0096, 64.011, 72.7395, 87.7789, 101.002, 124.209, 145.09, 218.644");
        }
        fall_transition ("delay_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "11.1679, 15.8173, 20.3584, 24.8918, 33.9572, 42.9678, 61.0013, 79.1167, 115.232, 151.321, 295.868", \
            "11.3435, 15.8715, 20.3548, 24.8741, 33.9407, 42.9862, 61.0537, 79.1109, 115.292, 151.42, 296.135", \
            "12.1625, 16.5768, 20.9897, 25.3856, 34.2328, 43.1521, 61.0242, 79.0699, 115.279, 151.364, 296.103", \
            "14.7771, 19.0121, 23.1516, 27.3763, 35.9162, 44.5948, 62.076, 79.7586, 115.487, 151.402, 296.04", \
            "17.3452, 21.8925, 26.1321, 30.2176, 38.3274, 46.6769, 63.7835, 81.2451, 116.357, 151.808, 295.95", \
            "19.8954, 24.6711, 28.9717, 33.2934, 41.186, 49.2558, 66.0362, 82.958, 117.725, 153.061, 296.014", \
            "24.9137, 30.0644, 34.5455, 39.0291, 47.7174, 55.8906, 71.7611, 87.998, 121.665, 156.287, 297.23", \
            "29.6915, 35.0178, 40.2364, 44.7781, 53.743, 62.1995, 78.1735, 93.7856, 126.673, 160.12, 299.423", \
            "38.4244, 44.5284, 50.3149, 55.3322, 64.6522, 73.9886, 90.8414, 106.902, 138.622, 171.349, 306.455", \
            "46.0449, 53.1167, 59.4918, 64.8145, 75.32, 85.1058, 102.691, 119.338, 151.228, 183.23, 314.909");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power ("energy_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "0.594189, 0.597258, 0.599114, 0.600366, 0.601314, 0.601983, 0.603117, 0.603615, 0.606032, 0.607145, 0.608818", \
            "0.588076, 0.591562, 0.59393, 0.595452, 0.597433, 0.598685, 0.600139, 0.601603, 0.604111, 0.605266, 0.607849", \
            "0.583124, 0.585985, 0.588183, 0.590297, 0.593528, 0.594514, 0.596857, 0.599375, 0.602209, 0.602426, 0.607207", \
            "0.582839, 0.583174, 0.58498, 0.585282, 0.588706, 0.590232, 0.593574, 0.596542, 0.599181, 0.601986, 0.606341", \
            "0.58705, 0.587021, 0.586771, 0.587233, 0.588341, 0.589923, 0.592476, 0.59478, 0.597974, 0.60045, 0.605421", \
            "0.594474, 0.593138, 0.592312, 0.5909, 0.590561, 0.59148, 0.592367, 0.594717, 0.59914, 0.599537, 0.604356", \
            "0.616572, 0.610673, 0.608539, 0.606705, 0.603026, 0.601082, 0.599582, 0.59944, 0.600812, 0.601888, 0.606197", \
            "0.645534, 0.637381, 0.63042, 0.626624, 0.621229, 0.61681, 0.611443, 0.609013, 0.606726, 0.608069, 0.60847", \
            "0.713699, 0.698801, 0.688728, 0.680221, 0.666784, 0.658613, 0.647181, 0.637685, 0.629533, 0.623601, 0.618109", \
            "0.787355, 0.768665, 0.754349, 0.742994, 0.724217, 0.709639, 0.690776, 0.677995, 0.659897, 0.64952, 0.632857");
        }
        fall_power ("energy_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "0.0479778, 0.0507784, 0.0518879, 0.0532167, 0.0532242, 0.0532929, 0.0542106, 0.0541244, 0.0559465, 0.054393, 0.0549006", \
            "0.0422528, 0.0460673, 0.0480852, 0.0490195, 0.0510664, 0.0518384, 0.0521658, 0.0529233, 0.0532913, 0.0532152, 0.0537536", \
            "0.0363214, 0.0399993, 0.0428916, 0.0445426, 0.0471841, 0.0494244, 0.0503553, 0.0511666, 0.0527491, 0.053172, 0.0562522", \
            "0.0346201, 0.0370172, 0.0398794, 0.040803, 0.0444599, 0.0464288, 0.0477243, 0.0488379, 0.0510872, 0.0524886, 0.0538833", \
            "0.0375691, 0.0385552, 0.0398773, 0.0411844, 0.0426266, 0.0444758, 0.0469436, 0.049121, 0.050804, 0.0511625, 0.0536595", \
            "0.0436219, 0.0443104, 0.0433207, 0.0447474, 0.0458747, 0.0456287, 0.0490574, 0.0497507, 0.051969, 0.0526146, 0.0536562", \
            "0.0618462, 0.0582552, 0.0558775, 0.0562483, 0.0538587, 0.0547399, 0.0544375, 0.0527888, 0.0551028, 0.0537463, 0.0546153", \
            "0.0865036, 0.080063, 0.0753978, 0.0719988, 0.0691205, 0.0659948, 0.0637942, 0.0607288, 0.0593883, 0.0593553, 0.0590588", \
            "0.146983, 0.134197, 0.125266, 0.117984, 0.107179, 0.101278, 0.0910464, 0.084419, 0.0780291, 0.0754061, 0.0675583", \
            "0.216987, 0.199045, 0.184731, 0.173722, 0.157139, 0.146746, 0.128918, 0.117705, 0.105214, 0.0958402, 0.0811255");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise ("delay_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "20.1714, 22.3151, 24.2055, 25.9694, 29.2548, 32.3797, 38.4571, 44.3777, 56.2139, 67.9665, 115.141", \
            "21.2876, 23.4301, 25.3247, 27.0839, 30.361, 33.5018, 39.5941, 45.5355, 57.325, 69.0288, 116.412", \
            "23.4853, 25.6141, 27.5014, 29.2571, 32.549, 35.7042, 41.7688, 47.6976, 59.549, 71.2443, 118.651", \
            "27.67, 29.8068, 31.7144, 33.4788, 36.7921, 39.9515, 46.0457, 51.9851, 63.8937, 75.6831, 122.413", \
            "31.2198, 33.4132, 35.3761, 37.18, 40.5289, 43.716, 49.8621, 55.8517, 67.7232, 79.4682, 126.714", \
            "34.3358, 36.5771, 38.5523, 40.3884, 43.7933, 47.0121, 53.1499, 59.1783, 70.9967, 82.7171, 129.919", \
            "39.6427, 41.9792, 44.0045, 45.88, 49.3173, 52.5702, 58.7883, 64.7978, 76.7005, 88.523, 135.319", \
            "44.1055, 46.5429, 48.6259, 50.5344, 54.0594, 57.3189, 63.5399, 69.6157, 81.5284, 93.3431, 140.229", \
            "51.4564, 54.0806, 56.3166, 58.302, 61.924, 65.252, 71.56, 77.6499, 89.6222, 101.295, 148.414", \
            "57.525, 60.3003, 62.6415, 64.7516, 68.4678, 71.9103, 78.2806, 84.3846, 96.3966, 108.248, 155.68");
        }
        rise_transition ("delay_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "10.3078, 13.5405, 16.6582, 19.6773, 25.9591, 32.2138, 44.8737, 57.343, 82.4559, 108.744, 211.986", \
            "10.3487, 13.4105, 16.567, 19.7544, 26.0038, 32.1926, 44.5418, 57.3088, 82.6807, 108.6, 212.407", \
            "10.3631, 13.5181, 16.535, 19.6842, 26.0157, 32.0362, 44.5787, 57.3785, 82.8519, 108.483, 212.497", \
            "10.7008, 13.7821, 16.8805, 19.8454, 26.0384, 32.2093, 44.9261, 57.5845, 83.2436, 108.48, 212.042", \
            "11.1928, 14.306, 17.328, 20.2711, 26.5149, 32.693, 45.1554, 57.8043, 83.3564, 108.918, 212.641", \
            "11.7123, 14.7666, 17.8045, 20.7268, 26.8367, 33.0073, 45.3346, 57.8896, 83.4935, 108.566, 211.188", \
            "12.6332, 15.7136, 18.6546, 21.5316, 27.5396, 33.5942, 45.712, 58.463, 83.3727, 109.246, 211.624", \
            "13.5161, 16.5967, 19.369, 22.4432, 28.311, 34.3442, 46.4704, 58.6504, 83.7011, 109.231, 211.569", \
            "15.4291, 18.3169, 21.2107, 24.0311, 29.7195, 35.6686, 47.5574, 59.6909, 84.8032, 109.597, 210.546", \
            "17.1163, 20.0802, 22.767, 25.5237, 31.1567, 36.9363, 48.6526, 60.7172, 85.4379, 110.784, 211.179");
        }
        cell_fall ("delay_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "17.8256, 20.4201, 22.8253, 25.1403, 29.6432, 34.0697, 42.8604, 51.5669, 69.0044, 86.5417, 156.001", \
            "19.3582, 21.9449, 24.3653, 26.6867, 31.1933, 35.5998, 44.3784, 53.1064, 70.6001, 88.0613, 157.713", \
            "22.4848, 25.0671, 27.4674, 29.798, 34.3167, 38.7526, 47.5391, 56.2977, 73.7813, 91.1681, 160.776", \
            "28.2403, 30.8191, 33.2244, 35.5358, 40.0605, 44.4755, 53.324, 62.0751, 79.5377, 96.9531, 166.636", \
            "32.9583, 35.5854, 38.0225, 40.3543, 44.8602, 49.3023, 58.1495, 66.9056, 84.3433, 101.809, 171.306", \
            "36.8921, 39.5875, 42.0486, 44.4253, 48.9766, 53.3906, 62.1735, 70.9449, 88.4276, 105.869, 175.399", \
            "43.4199, 46.2279, 48.7315, 51.1129, 55.7243, 60.1313, 68.9809, 77.644, 95.1271, 112.486, 182.136", \
            "48.8126, 51.6949, 54.2404, 56.6974, 61.31, 65.7778, 74.6169, 83.386, 100.739, 118.044, 187.82", \
            "57.4778, 60.5723, 63.3188, 65.8119, 70.4336, 74.9518, 83.7435, 92.5181, 109.898, 127.35, 196.777", \
            "64.5934, 67.7939, 70.7224, 73.2547, 78.0103, 82.5002, 91.4317, 100.085, 117.524, 134.757, 204.308");
        }
        fall_transition ("delay_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "11.0857, 15.4622, 19.8435, 24.2202, 33.0829, 41.9858, 59.9227, 77.996, 114.061, 150.063, 294.722", \
            "11.1036, 15.441, 19.8522, 24.2317, 33.1189, 42.0259, 59.933, 77.9038, 114.058, 150.242, 295.03", \
            "11.1142, 15.4817, 19.8302, 24.2491, 33.1268, 42.0337, 59.9531, 77.9244, 113.995, 150.309, 294.847", \
            "11.5389, 15.7911, 20.0777, 24.4584, 33.2099, 42.1295, 59.9908, 77.9242, 113.967, 150.112, 294.626", \
            "12.258, 16.3929, 20.5877, 24.909, 33.5649, 42.4119, 60.1457, 78.1071, 114.108, 149.99, 294.553", \
            "12.8516, 16.9285, 21.2194, 25.3892, 33.9322, 42.6007, 60.3414, 78.2873, 114.094, 150.142, 294.816", \
            "14.0934, 18.0938, 22.1359, 26.3035, 34.7364, 43.3854, 60.7262, 78.4019, 114.275, 150.344, 294.562", \
            "15.2416, 19.0782, 23.0939, 27.1494, 35.4766, 43.9978, 61.3874, 78.9186, 114.413, 150.421, 294.91", \
            "17.142, 21.0128, 24.8499, 28.7064, 36.8634, 45.2614, 62.3439, 79.6499, 115.161, 150.477, 294.756", \
            "18.7514, 22.7736, 26.5189, 30.4301, 38.1813, 46.3838, 63.2299, 80.5224, 115.577, 151.498, 294.556");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power ("energy_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "0.340517, 0.35441, 0.362149, 0.368645, 0.37469, 0.37723, 0.379741, 0.380931, 0.381423, 0.381611, 0.384224", \
            "0.334007, 0.346343, 0.355219, 0.360831, 0.367427, 0.37145, 0.37425, 0.375095, 0.375807, 0.374469, 0.375126", \
            "0.324332, 0.337027, 0.344619, 0.350564, 0.35776, 0.362932, 0.367409, 0.368132, 0.369713, 0.369278, 0.368474", \
            "0.315155, 0.327183, 0.335204, 0.341488, 0.348772, 0.355314, 0.361094, 0.364883, 0.366268, 0.367456, 0.368935", \
            "0.31431, 0.322845, 0.329408, 0.336409, 0.345484, 0.352012, 0.358558, 0.364287, 0.367917, 0.36863, 0.370042", \
            "0.315001, 0.324398, 0.330032, 0.336719, 0.343151, 0.35072, 0.359134, 0.363856, 0.367209, 0.371268, 0.372103", \
            "0.321948, 0.327681, 0.333254, 0.340621, 0.348025, 0.353502, 0.362382, 0.36565, 0.37387, 0.374855, 0.378785", \
            "0.3336, 0.337891, 0.34235, 0.346497, 0.356617, 0.362335, 0.370323, 0.376683, 0.380125, 0.384491, 0.390746", \
            "0.365938, 0.366322, 0.368979, 0.372372, 0.377951, 0.383705, 0.393855, 0.399367, 0.40599, 0.410877, 0.41665", \
            "0.403165, 0.402453, 0.404312, 0.406117, 0.410521, 0.414777, 0.421331, 0.429308, 0.436412, 0.44121, 0.448193");
        }
        fall_power ("energy_10x11") {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "0.929566, 0.942593, 0.949795, 0.954465, 0.960477, 0.964062, 0.968058, 0.969901, 0.972349, 0.974301, 0.976256", \
            "0.92337, 0.934521, 0.941786, 0.946952, 0.953532, 0.956822, 0.961184, 0.963038, 0.966719, 0.967698, 0.970686", \
            "0.91258, 0.923157, 0.930353, 0.934686, 0.941693, 0.946572, 0.951927, 0.954557, 0.958602, 0.960582, 0.96402", \
            "0.90321, 0.912499, 0.919786, 0.924266, 0.932351, 0.937419, 0.944608, 0.948815, 0.954009, 0.957199, 0.962045", \
            "0.901785, 0.910304, 0.916556, 0.921763, 0.929806, 0.935049, 0.942749, 0.947883, 0.954251, 0.957351, 0.963761", \
            "0.905134, 0.912925, 0.918098, 0.922423, 0.929501, 0.935416, 0.943291, 0.94842, 0.954859, 0.959541, 0.96599", \
            "0.918306, 0.924509, 0.929038, 0.933195, 0.938627, 0.942107, 0.950975, 0.956067, 0.964656, 0.967979, 0.976991", \
            "0.935182, 0.941146, 0.944723, 0.948839, 0.953782, 0.958345, 0.964955, 0.970855, 0.978765, 0.983978, 0.991262", \
            "0.974596, 0.978251, 0.982619, 0.985194, 0.989849, 0.991341, 0.996868, 1.0046, 1.01189, 1.01678, 1.02889", \
            "1.01972, 1.0223, 1.02452, 1.02469, 1.02835, 1.03167, 1.03743, 1.04265, 1.0493, 1.05328, 1.06673");
        }
      }
    }
  }
}
