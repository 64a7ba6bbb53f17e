/* Must fail gate e: wulk_sta_test.lib with every cell_rise and cell_fall value times 1.25 (the
   path delay comes out 25 % later than in wulk_sta_test.lib).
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
                    values("0.063437, 0.068695, 0.081992, 0.115626, 0.200698, 0.415878, 0.960144", \
                           "0.068331, 0.073589, 0.086886, 0.120520, 0.205592, 0.420772, 0.965038", \
                           "0.079612, 0.084870, 0.098167, 0.131801, 0.216873, 0.432053, 0.976319", \
                           "0.105615, 0.110872, 0.124170, 0.157804, 0.242876, 0.458056, 1.002321", \
                           "0.165554, 0.170811, 0.184109, 0.217743, 0.302815, 0.517995, 1.062260", \
                           "0.303716, 0.308973, 0.322271, 0.355905, 0.440977, 0.656157, 1.200422", \
                           "0.622188, 0.627445, 0.640742, 0.674376, 0.759448, 0.974628, 1.518894");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.070688, 0.077856, 0.095989, 0.141854, 0.257861, 0.551288, 1.293469", \
                           "0.075255, 0.082424, 0.100557, 0.146421, 0.262429, 0.555856, 1.298036", \
                           "0.085784, 0.092953, 0.111086, 0.156950, 0.272958, 0.566385, 1.308565", \
                           "0.110053, 0.117222, 0.135355, 0.181220, 0.297227, 0.590654, 1.332835", \
                           "0.165996, 0.173165, 0.191298, 0.237163, 0.353170, 0.646597, 1.388778", \
                           "0.294948, 0.302116, 0.320249, 0.366114, 0.482121, 0.775548, 1.517729", \
                           "0.592187, 0.599356, 0.617489, 0.663354, 0.779361, 1.072788, 1.814969");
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
                    values("0.019750, 0.023573, 0.033244, 0.057705, 0.119576, 0.276070, 0.671900", \
                           "0.022686, 0.026510, 0.036181, 0.060642, 0.122512, 0.279007, 0.674836", \
                           "0.029455, 0.033278, 0.042949, 0.067410, 0.129281, 0.285775, 0.681605", \
                           "0.045057, 0.048880, 0.058551, 0.083012, 0.144883, 0.301377, 0.697207", \
                           "0.081020, 0.084843, 0.094514, 0.118975, 0.180846, 0.337340, 0.733170", \
                           "0.163917, 0.167741, 0.177411, 0.201872, 0.263743, 0.420238, 0.816067", \
                           "0.355000, 0.358823, 0.368494, 0.392955, 0.454826, 0.611320, 1.007150");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.031875, 0.038566, 0.055490, 0.098297, 0.206570, 0.480436, 1.173137", \
                           "0.035138, 0.041829, 0.058753, 0.101559, 0.209833, 0.483699, 1.176400", \
                           "0.042658, 0.049349, 0.066273, 0.109080, 0.217354, 0.491219, 1.183921", \
                           "0.059994, 0.066684, 0.083608, 0.126415, 0.234689, 0.508554, 1.201256", \
                           "0.099953, 0.106644, 0.123568, 0.166375, 0.274648, 0.548514, 1.241215", \
                           "0.192061, 0.198752, 0.215676, 0.258483, 0.366756, 0.640622, 1.333323", \
                           "0.404375, 0.411066, 0.427990, 0.470797, 0.579071, 0.852936, 1.545637");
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
