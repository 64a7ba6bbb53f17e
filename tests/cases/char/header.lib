library (hdr_test) {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 40.0;
  input_threshold_pct_fall : 60.0;
  output_threshold_pct_rise : 45.0;
  output_threshold_pct_fall : 55.0;
  slew_lower_threshold_pct_rise : 10.0;
  slew_upper_threshold_pct_rise : 90.0;
  slew_lower_threshold_pct_fall : 30.0;
  slew_upper_threshold_pct_fall : 70.0;
  slew_derate_from_library : 0.5;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8;
    process : 1.0;
    temperature : 25.0;
  }
  voltage_map ("KAPWR", 1.8);
  voltage_map ("VGND", 0.0);
  voltage_map ("VNB", 0.0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.7);
  lu_table_template ("del_2_3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    index_1 ("0.01, 1.5");
    index_2 ("0.0, 0.5, 1.0");
    driver_waveform_name : "ramp";
    values ("0.0, 0.0083333333, 0.016666667", "0.0, 1.25, 2.5");
  }
  cell ("rc_inv") {
    leakage_power () {
      value : 1.0;
      when : "A";
    }
    leakage_power () {
      value : 2.0;
      when : "!A";
    }
    pg_pin ("KAPWR") {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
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
      capacitance : 0.002;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_2_3") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ("1, 2, 3", "4, 5, 6");
        }
        cell_fall ("del_2_3") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ("1, 2, 3", "4, 5, 6");
        }
        rise_transition ("del_2_3") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ("1, 2, 3", "4, 5, 6");
        }
        fall_transition ("del_2_3") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}
