/* hd inv_2 alone, with the pin capacitances filled in by tests/test_pin_capacitance.py */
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
  cell ("sky130_fd_sc_hd__inv_2") {
    area : 3.7536;
    pin ("A") {
      direction : input;
      capacitance : @CAPACITANCE@;
      rise_capacitance : @RISE@;
      fall_capacitance : @FALL@;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      max_capacitance : @MAX_CAPACITANCE@;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
}
