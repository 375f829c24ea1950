library ("fa2_power_by_hand") {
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
  cell ("sky130_fd_sc_hd__fa_2") {
    area : 20;
    cell_leakage_power : 1;
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pin ("A") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002;
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002;
    }
    pin ("CIN") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002;
    }
    pin ("SUM") {
      direction : "output";
      function : "(A^B)^CIN";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.01;
      timing () {
        related_pin : "A";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&!CIN";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.01, 0.02", "0.03, 0.04");
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.03, 0.06", "0.09, 0.12");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&CIN";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.012, 0.024", "0.036, 0.048");
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.016, 0.032", "0.048, 0.064");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&!CIN";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.008, 0.016", "0.024, 0.032");
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.012, 0.024", "0.036, 0.048");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&CIN";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.026, 0.052", "0.078, 0.104");
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.03, 0.06", "0.09, 0.12");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&CIN";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.5, 1", "1.5, 2");
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.5, 1", "1.5, 2");
        }
      }
    }
    pin ("COUT") {
      direction : "output";
      function : "(A&B)|(A&CIN)|(B&CIN)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.01;
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.4, 0.7");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&!CIN";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.006, 0.012", "0.018, 0.024");
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.01, 0.02", "0.03, 0.04");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&CIN";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.002, 0.004", "0.006, 0.008");
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.006, 0.012", "0.018, 0.024");
        }
      }
    }
  }
}
