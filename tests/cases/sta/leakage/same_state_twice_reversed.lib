/* Leakage experiment for OpenSTA 3.1.0 report_power (tests/unit/sta/StaLeakageTest.cc).
   As same_state_twice.lib in the other order: A 1 then 2, !A 16 then 32.
   Header and cell structure as tests/cases/sta/wulk_sta_test.lib; every value is made up
   (powers of two in nW, so that a total tells which groups were counted). */
library ("wulk_sta_test") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0;
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_max_transition : 1.5;
    default_output_pin_cap : 0.0;
    default_leakage_power_density : 0.0;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.01, 1.5");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 0.008333333, 0.016666667", \
               "0.0, 1.25, 2.5");
    }
    voltage_map("VSS", 0.0);
    voltage_map("KAPWR", 1.8);
    voltage_map("LOWLVPWR", 1.8);
    voltage_map("VGND", 0.0);
    voltage_map("VNB", 0.0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    voltage_map("VPWRIN", 1.8);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;

    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        leakage_power () {
            when : "A";
            value : 1;
        }
        leakage_power () {
            when : "A";
            value : 2;
        }
        leakage_power () {
            when : "!A";
            value : 16;
        }
        leakage_power () {
            when : "!A";
            value : 32;
        }
        always_on : "true";
        area : 3.7536;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0031;
            clock : "false";
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.13;
            max_transition : 1.5;
            power_down_function : "(!KAPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.015800, 0.018859, 0.026595, 0.046164, 0.095661, 0.220856, 0.537520", \
                           "0.018149, 0.021208, 0.028945, 0.048513, 0.098010, 0.223206, 0.539869", \
                           "0.023564, 0.026623, 0.034359, 0.053928, 0.103425, 0.228620, 0.545284", \
                           "0.036045, 0.039104, 0.046841, 0.066410, 0.115906, 0.241102, 0.557765", \
                           "0.064816, 0.067875, 0.075611, 0.095180, 0.144677, 0.269872, 0.586536", \
                           "0.131134, 0.134192, 0.141929, 0.161498, 0.210995, 0.336190, 0.652854", \
                           "0.284000, 0.287059, 0.294795, 0.314364, 0.363861, 0.489056, 0.805720");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.025500, 0.030853, 0.044392, 0.078637, 0.165256, 0.384349, 0.938510", \
                           "0.028110, 0.033463, 0.047002, 0.081248, 0.167867, 0.386959, 0.941120", \
                           "0.034127, 0.039479, 0.053019, 0.087264, 0.173883, 0.392975, 0.947137", \
                           "0.047995, 0.053348, 0.066887, 0.101132, 0.187751, 0.406844, 0.961005", \
                           "0.079962, 0.085315, 0.098854, 0.133100, 0.219719, 0.438811, 0.992972", \
                           "0.153649, 0.159001, 0.172541, 0.206786, 0.293405, 0.512497, 1.066659", \
                           "0.323500, 0.328853, 0.342392, 0.376637, 0.463256, 0.682349, 1.236510");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.014000, 0.017823, 0.027494, 0.051955, 0.113826, 0.270321, 0.666150", \
                           "0.015958, 0.019781, 0.029452, 0.053913, 0.115784, 0.272278, 0.668108", \
                           "0.020470, 0.024293, 0.033964, 0.058425, 0.120296, 0.276790, 0.672620", \
                           "0.030871, 0.034694, 0.044365, 0.068826, 0.130697, 0.287192, 0.683021", \
                           "0.054847, 0.058670, 0.068341, 0.092802, 0.154673, 0.311167, 0.706997", \
                           "0.110111, 0.113935, 0.123606, 0.148067, 0.209937, 0.366432, 0.762261", \
                           "0.237500, 0.241323, 0.250994, 0.275455, 0.337326, 0.493820, 0.889650");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.024800, 0.032447, 0.051789, 0.100711, 0.224452, 0.537441, 1.329100", \
                           "0.027149, 0.034796, 0.054138, 0.103060, 0.226801, 0.539790, 1.331449", \
                           "0.032564, 0.040211, 0.059552, 0.108475, 0.232216, 0.545205, 1.336864", \
                           "0.045045, 0.052692, 0.072034, 0.120956, 0.244697, 0.557686, 1.349345", \
                           "0.073816, 0.081463, 0.100804, 0.149727, 0.273468, 0.586457, 1.378116", \
                           "0.140134, 0.147781, 0.167122, 0.216044, 0.339786, 0.652775, 1.444434", \
                           "0.293000, 0.300647, 0.319989, 0.368911, 0.492652, 0.805641, 1.597300");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
