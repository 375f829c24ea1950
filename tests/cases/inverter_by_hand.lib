library ("inverter_by_hand") {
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
    default_max_transition : 1;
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
    index_1 ("0.01, 1");
    index_2 ("0.001, 0.1");
  }
  cell ("inverter_by_hand") {
    area : 1;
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
    pin ("Y") {
      direction : "output";
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.2, 0.2", "0.2, 0.2");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
    }
  }
}
