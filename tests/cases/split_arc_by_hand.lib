library ("split_arc_by_hand") {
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
    default_max_transition : 0.1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("1, 2");
  }
  power_lut_template ("energy_2x2") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("1, 2");
  }
  cell ("sky130_fd_sc_hd__mux2i_1") {
    area : 10;
    pin ("A0") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("A1") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("S") {
      direction : "input";
      capacitance : 0.003;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A0&!S) | (!A1&S)";
      timing () {
        related_pin : "A0";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A1&!S";
        sdf_cond : "A1&!S";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("1, 2");
          values ("10, 10.1", "10.2, 10.4");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("1, 2");
          values ("11, 11.1", "11.2, 11.4");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("1, 2");
          values ("12, 12.1", "12.2, 12.4");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("1, 2");
          values ("13, 13.1", "13.2, 13.4");
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A1&!S";
        sdf_cond : "!A1&!S";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("1, 2");
          values ("20, 20.1", "20.2, 20.4");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("1, 2");
          values ("21, 21.1", "21.2, 21.4");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("1, 2");
          values ("22, 22.1", "22.2, 22.4");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("1, 2");
          values ("23, 23.1", "23.2, 23.4");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("1, 2");
          values ("30, 30.1", "30.2, 30.4");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("1, 2");
          values ("31, 31.1", "31.2, 31.4");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("1, 2");
          values ("32, 32.1", "32.2, 32.4");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("1, 2");
          values ("33, 33.1", "33.2, 33.4");
        }
      }
    }
  }
}
