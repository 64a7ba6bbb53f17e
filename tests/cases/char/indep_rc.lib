/* Small library for the unit tests of the independent runs (tests/unit/char/): the linear stand-in
   cells of rc_cells.spice and rc_weak.spice with 50/20/80 thresholds, 25 degC and 1.8 V supplies. */
library (indep_rc) {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  nom_temperature : 25.0;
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
  voltage_map ("VPWR", 1.8);
  cell ("rc_inv") {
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
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("rc_buf") {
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
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "(A)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("rc_leaky_in") {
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
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("rc_weak") {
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
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
  }
}
