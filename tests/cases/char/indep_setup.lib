/* Library for IndependentSetupTest: thresholds that differ per edge, slew_derate 0.5, voltages in
   units of 100 mV, 85 degC in both nom_temperature and the default operating conditions, and a
   two-input cell whose inputs have rails of their own. */
library (indep_setup) {
  time_unit : "1ns";
  voltage_unit : "100mV";
  input_threshold_pct_rise : 40.0;
  input_threshold_pct_fall : 60.0;
  output_threshold_pct_rise : 45.0;
  output_threshold_pct_fall : 55.0;
  slew_lower_threshold_pct_rise : 10.0;
  slew_upper_threshold_pct_rise : 90.0;
  slew_lower_threshold_pct_fall : 30.0;
  slew_upper_threshold_pct_fall : 70.0;
  slew_derate_from_library : 0.5;
  nom_temperature : 85.0;
  default_operating_conditions : "hot";
  operating_conditions ("cold") {
    temperature : -40.0;
  }
  operating_conditions ("hot") {
    voltage : 1.6;
    temperature : 85.0;
  }
  voltage_map ("VDD", 16);
  voltage_map ("VDDL", 12);
  voltage_map ("VSS", 0);
  cell ("nand2") {
    pg_pin ("VDD") {
      pg_type : "primary_power";
      voltage_name : "VDD";
    }
    pg_pin ("VDDL") {
      pg_type : "backup_power";
      voltage_name : "VDDL";
    }
    pg_pin ("VSS") {
      pg_type : "primary_ground";
      voltage_name : "VSS";
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VDDL";
      related_ground_pin : "VSS";
    }
    pin ("A") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
  }
}
