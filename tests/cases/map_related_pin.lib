/* Numbers made up for tests of vacap map, not measured: every table is 2x2 and
   carries the same made-up values.
   map_base.lib in which the timing groups of nand2_1's pin B name related_pin Q,
   a pin that the cell lacks. */
library ("vacap_hd_map_related_pin") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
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
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("vacap_delay_2x2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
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
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise (vacap_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1");
          values ("0.02, 0.9", "0.3, 1.2");
        }
        rise_transition (vacap_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1");
          values ("0.01, 1.4", "0.2, 1.5");
        }
        cell_fall (vacap_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1");
          values ("0.015, 0.5", "0.25, 0.8");
        }
        fall_transition (vacap_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1");
          values ("0.008, 0.7", "0.15, 0.9");
        }
      }
    }
  }

  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536;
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
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A) | (!B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise (vacap_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1");
          values ("0.02, 0.9", "0.3, 1.2");
        }
        rise_transition (vacap_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1");
          values ("0.01, 1.4", "0.2, 1.5");
        }
        cell_fall (vacap_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1");
          values ("0.015, 0.5", "0.25, 0.8");
        }
        fall_transition (vacap_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1");
          values ("0.008, 0.7", "0.15, 0.9");
        }
      }
      timing () {
        related_pin : "Q";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise (vacap_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1");
          values ("0.02, 0.9", "0.3, 1.2");
        }
        rise_transition (vacap_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1");
          values ("0.01, 1.4", "0.2, 1.5");
        }
        cell_fall (vacap_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1");
          values ("0.015, 0.5", "0.25, 0.8");
        }
        fall_transition (vacap_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1");
          values ("0.008, 0.7", "0.15, 0.9");
        }
      }
    }
  }

  cell ("sky130_fd_sc_hd__buf_1") {
    area : 3.7536;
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
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : "output";
      function : "(A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise (vacap_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1");
          values ("0.02, 0.9", "0.3, 1.2");
        }
        rise_transition (vacap_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1");
          values ("0.01, 1.4", "0.2, 1.5");
        }
        cell_fall (vacap_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1");
          values ("0.015, 0.5", "0.25, 0.8");
        }
        fall_transition (vacap_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1");
          values ("0.008, 0.7", "0.15, 0.9");
        }
      }
    }
  }
}
