/* hd dfrtp_1 with every constraint group and no arcs. The values are synthetic: a table's digits name
   its group, row and column. tests/test_constraint_check.py writes the middle CLK high pulse width. */
library ("gistwire_sky130_fd_sc_hd__tt_025C_1v80") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_max_transition : 1.5;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
    tree_type : balanced_tree;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  lu_table_template ("gistwire_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template ("gistwire_constraint") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template ("gistwire_pulse") {
    variable_1 : related_pin_transition;
    index_1 ("1, 2");
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    area : 25.024;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.0018;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.0018;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint ("gistwire_pulse") {
          index_1 ("0.005, 0.0866025, 1.5");
          values ("0.71, @CLK_HIGH@, 0.73");
        }
        fall_constraint ("gistwire_pulse") {
          index_1 ("0.005, 0.0866025, 1.5");
          values ("0.81, 0.82, 0.83");
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0018;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.0018;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("gistwire_constraint") {
          index_1 ("0.005, 0.0866025, 1.5");
          index_2 ("0.005, 0.0866025, 1.5");
          values ("0.111, 0.112, 0.113", \
                  "0.121, 0.122, 0.123", \
                  "0.131, 0.132, 0.133");
        }
        fall_constraint ("gistwire_constraint") {
          index_1 ("0.005, 0.0866025, 1.5");
          index_2 ("0.005, 0.0866025, 1.5");
          values ("0.211, 0.212, 0.213", \
                  "0.221, 0.222, 0.223", \
                  "0.231, 0.232, 0.233");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("gistwire_constraint") {
          index_1 ("0.005, 0.0866025, 1.5");
          index_2 ("0.005, 0.0866025, 1.5");
          values ("0.311, 0.312, 0.313", \
                  "0.321, 0.322, 0.323", \
                  "0.331, 0.332, 0.333");
        }
        fall_constraint ("gistwire_constraint") {
          index_1 ("0.005, 0.0866025, 1.5");
          index_2 ("0.005, 0.0866025, 1.5");
          values ("-0.411, -0.412, -0.413", \
                  "-0.421, -0.422, -0.423", \
                  "-0.431, -0.432, -0.433");
        }
      }
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.0018;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.0018;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint ("gistwire_constraint") {
          index_1 ("0.005, 0.0866025, 1.5");
          index_2 ("0.005, 0.0866025, 1.5");
          values ("0.511, 0.512, 0.513", \
                  "0.521, 0.522, 0.523", \
                  "0.531, 0.532, 0.533");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint ("gistwire_constraint") {
          index_1 ("0.005, 0.0866025, 1.5");
          index_2 ("0.005, 0.0866025, 1.5");
          values ("0.611, 0.612, 0.613", \
                  "0.621, 0.622, 0.623", \
                  "0.631, 0.632, 0.633");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint ("gistwire_pulse") {
          index_1 ("0.005, 0.0866025, 1.5");
          values ("0.91, 0.92, 0.93");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.2;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
}
