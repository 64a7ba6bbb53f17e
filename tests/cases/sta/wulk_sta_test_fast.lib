/* Must fail gate e: wulk_sta_test.lib with every cell_rise and cell_fall value times 0.75 (the
   path delay comes out 25 % earlier than in wulk_sta_test.lib).
   Test Liberty for the STA gates. Structure (units, thresholds, operating conditions, voltage_map,
   driver waveform, table breakpoints, pg_pins, pins, functions) follows the kit Liberty of
   sky130_fd_sc_hd at tt_025C_1v80. Every value in the tables, capacitances and leakage is made up
   (linear in input_net_transition and total_output_net_capacitance) and means nothing physical. */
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

    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_1") {
        leakage_power () {
            value : 0.0012;
            when : "A";
        }
        leakage_power () {
            value : 0.0013;
            when : "!A";
        }
        always_on : "true";
        area : 3.7536;
        cell_leakage_power : 0.001250;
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
            capacitance : 0.0022;
            clock : "false";
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.13;
            max_transition : 1.5;
            power_down_function : "(!KAPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.038063, 0.041217, 0.049195, 0.069376, 0.120419, 0.249527, 0.576086", \
                           "0.040999, 0.044153, 0.052132, 0.072312, 0.123355, 0.252463, 0.579023", \
                           "0.047767, 0.050922, 0.058900, 0.079081, 0.130124, 0.259232, 0.585791", \
                           "0.063369, 0.066523, 0.074502, 0.094682, 0.145726, 0.274834, 0.601393", \
                           "0.099332, 0.102487, 0.110465, 0.130646, 0.181689, 0.310797, 0.637356", \
                           "0.182230, 0.185384, 0.193362, 0.213543, 0.264586, 0.393694, 0.720253", \
                           "0.373312, 0.376467, 0.384445, 0.404626, 0.455669, 0.584777, 0.911336");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.042413, 0.046714, 0.057594, 0.085112, 0.154717, 0.330773, 0.776081", \
                           "0.045153, 0.049454, 0.060334, 0.087853, 0.157457, 0.333514, 0.778822", \
                           "0.051470, 0.055772, 0.066651, 0.094170, 0.163775, 0.339831, 0.785139", \
                           "0.066032, 0.070333, 0.081213, 0.108732, 0.178336, 0.354393, 0.799701", \
                           "0.099598, 0.103899, 0.114779, 0.142298, 0.211902, 0.387958, 0.833267", \
                           "0.176969, 0.181270, 0.192150, 0.219668, 0.289273, 0.465329, 0.910637", \
                           "0.355313, 0.359614, 0.370494, 0.398012, 0.467617, 0.643673, 1.088981");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.015300, 0.019582, 0.030414, 0.057810, 0.127105, 0.302379, 0.745708", \
                           "0.015953, 0.020235, 0.031066, 0.058462, 0.127758, 0.303031, 0.746361", \
                           "0.017457, 0.021739, 0.032570, 0.059967, 0.129262, 0.304536, 0.747865", \
                           "0.020924, 0.025206, 0.036037, 0.063434, 0.132729, 0.308003, 0.751332", \
                           "0.028916, 0.033198, 0.044029, 0.071425, 0.140721, 0.315995, 0.759324", \
                           "0.047337, 0.051619, 0.062451, 0.089847, 0.159142, 0.334416, 0.777745", \
                           "0.089800, 0.094082, 0.104914, 0.132310, 0.201605, 0.376879, 0.820208");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.022000, 0.030411, 0.051687, 0.105502, 0.241617, 0.585905, 1.456730", \
                           "0.022653, 0.031064, 0.052340, 0.106154, 0.242270, 0.586558, 1.457383", \
                           "0.024157, 0.032568, 0.053844, 0.107658, 0.243774, 0.588062, 1.458887", \
                           "0.027624, 0.036035, 0.057311, 0.111125, 0.247241, 0.591529, 1.462354", \
                           "0.035616, 0.044027, 0.065303, 0.119117, 0.255233, 0.599521, 1.470346", \
                           "0.054037, 0.062449, 0.083725, 0.137539, 0.273654, 0.617942, 1.488767", \
                           "0.096500, 0.104911, 0.126187, 0.180002, 0.316117, 0.660405, 1.531230");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        leakage_power () {
            value : 0.0027;
            when : "A";
        }
        leakage_power () {
            value : 0.0003;
            when : "!A";
        }
        always_on : "true";
        area : 3.7536;
        cell_leakage_power : 0.001500;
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
                    values("0.011850, 0.014144, 0.019947, 0.034623, 0.071746, 0.165642, 0.403140", \
                           "0.013612, 0.015906, 0.021708, 0.036385, 0.073507, 0.167404, 0.404902", \
                           "0.017673, 0.019967, 0.025769, 0.040446, 0.077569, 0.171465, 0.408963", \
                           "0.027034, 0.029328, 0.035131, 0.049807, 0.086930, 0.180826, 0.418324", \
                           "0.048612, 0.050906, 0.056709, 0.071385, 0.108508, 0.202404, 0.439902", \
                           "0.098350, 0.100644, 0.106447, 0.121123, 0.158246, 0.252143, 0.489640", \
                           "0.213000, 0.215294, 0.221097, 0.235773, 0.272896, 0.366792, 0.604290");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.019125, 0.023140, 0.033294, 0.058978, 0.123942, 0.288262, 0.703882", \
                           "0.021083, 0.025097, 0.035252, 0.060936, 0.125900, 0.290219, 0.705840", \
                           "0.025595, 0.029610, 0.039764, 0.065448, 0.130412, 0.294731, 0.710352", \
                           "0.035996, 0.040011, 0.050165, 0.075849, 0.140813, 0.305133, 0.720754", \
                           "0.059972, 0.063986, 0.074141, 0.099825, 0.164789, 0.329108, 0.744729", \
                           "0.115236, 0.119251, 0.129405, 0.155090, 0.220054, 0.384373, 0.799994", \
                           "0.242625, 0.246640, 0.256794, 0.282478, 0.347442, 0.511762, 0.927382");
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
