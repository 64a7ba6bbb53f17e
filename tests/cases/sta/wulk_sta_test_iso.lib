/* Test Liberty for timed path timed_path_isolation (gate e through isolation cells). Structure
   (units, thresholds, operating conditions, voltage_map, driver waveform, table breakpoints,
   pg_pins, pins, functions, isolation attributes) follows the kit Liberty of sky130_fd_sc_hd at
   tt_025C_1v80; the two KAPWR cells are those of wulk_sta_test.lib. Every value in the tables,
   capacitances, areas and leakage is made up (linear in input_net_transition and
   total_output_net_capacitance) and means nothing physical. */
library ("wulk_sta_test_iso") {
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
                    values("0.050750, 0.054956, 0.065594, 0.092501, 0.160559, 0.332703, 0.768115", \
                           "0.054665, 0.058871, 0.069509, 0.096416, 0.164474, 0.336618, 0.772030", \
                           "0.063690, 0.067896, 0.078534, 0.105441, 0.173498, 0.345642, 0.781055", \
                           "0.084492, 0.088698, 0.099336, 0.126243, 0.194301, 0.366445, 0.801857", \
                           "0.132443, 0.136649, 0.147287, 0.174194, 0.242252, 0.414396, 0.849808", \
                           "0.242973, 0.247179, 0.257817, 0.284724, 0.352781, 0.524925, 0.960338", \
                           "0.497750, 0.501956, 0.512594, 0.539501, 0.607559, 0.779703, 1.215115");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.056550, 0.062285, 0.076791, 0.113483, 0.206289, 0.441031, 1.034775", \
                           "0.060204, 0.065939, 0.080446, 0.117137, 0.209943, 0.444685, 1.038429", \
                           "0.068627, 0.074362, 0.088869, 0.125560, 0.218366, 0.453108, 1.046852", \
                           "0.088043, 0.093778, 0.108284, 0.144976, 0.237782, 0.472523, 1.066268", \
                           "0.132797, 0.138532, 0.153038, 0.189730, 0.282536, 0.517278, 1.111022", \
                           "0.235958, 0.241693, 0.256199, 0.292891, 0.385697, 0.620439, 1.214183", \
                           "0.473750, 0.479485, 0.493991, 0.530683, 0.623489, 0.858231, 1.451975");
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

    cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
        leakage_power () {
            value : 0.0012;
            when : "!SLEEP&A";
        }
        leakage_power () {
            value : 0.0064;
            when : "!SLEEP&!A";
        }
        leakage_power () {
            value : 0.0070;
            when : "SLEEP&A";
        }
        leakage_power () {
            value : 0.0066;
            when : "SLEEP&!A";
        }
        area : 7.5072;
        cell_leakage_power : 0.0040;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        is_isolation_cell : "true";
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
            capacitance : 0.0017;
            clock : "false";
            direction : "input";
            isolation_cell_data_pin : "true";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            capacitance : 0.0016;
            clock : "false";
            direction : "input";
            isolation_cell_enable_pin : "true";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(!SLEEP&A)";
            max_capacitance : 0.13;
            max_transition : 1.5;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.079150, 0.082438, 0.090755, 0.111792, 0.165000, 0.299586, 0.639999", \
                           "0.081760, 0.085048, 0.093365, 0.114402, 0.167610, 0.302196, 0.642609", \
                           "0.087777, 0.091065, 0.099382, 0.120418, 0.173627, 0.308212, 0.648626", \
                           "0.101645, 0.104933, 0.113250, 0.134286, 0.187495, 0.322080, 0.662494", \
                           "0.133612, 0.136900, 0.145217, 0.166254, 0.219463, 0.354048, 0.694461", \
                           "0.207299, 0.210587, 0.218904, 0.239940, 0.293149, 0.427734, 0.768148", \
                           "0.377150, 0.380438, 0.388755, 0.409792, 0.463000, 0.597586, 0.937999");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.085000, 0.089588, 0.101193, 0.130546, 0.204791, 0.392585, 0.867580", \
                           "0.087610, 0.092198, 0.103803, 0.133156, 0.207401, 0.395195, 0.870190", \
                           "0.093627, 0.098215, 0.109820, 0.139173, 0.213418, 0.401211, 0.876207", \
                           "0.107495, 0.112083, 0.123688, 0.153041, 0.227286, 0.415079, 0.890075", \
                           "0.139462, 0.144050, 0.155655, 0.185009, 0.259253, 0.447047, 0.922042", \
                           "0.213149, 0.217737, 0.229342, 0.258695, 0.332940, 0.520733, 0.995729", \
                           "0.383000, 0.387588, 0.399193, 0.428546, 0.502791, 0.690585, 1.165580");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.028200, 0.032329, 0.042774, 0.069192, 0.136012, 0.305026, 0.732522", \
                           "0.028853, 0.032982, 0.043426, 0.069844, 0.136665, 0.305679, 0.733175", \
                           "0.030357, 0.034486, 0.044930, 0.071348, 0.138169, 0.307183, 0.734679", \
                           "0.033824, 0.037953, 0.048397, 0.074815, 0.141636, 0.310650, 0.738146", \
                           "0.041816, 0.045945, 0.056389, 0.082807, 0.149628, 0.318642, 0.746138", \
                           "0.060237, 0.064366, 0.074811, 0.101229, 0.168049, 0.337063, 0.764559", \
                           "0.102700, 0.106829, 0.117274, 0.143692, 0.210512, 0.379526, 0.807022");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.040800, 0.048906, 0.069408, 0.121265, 0.252431, 0.584199, 1.423358", \
                           "0.041453, 0.049558, 0.070060, 0.121918, 0.253084, 0.584852, 1.424011", \
                           "0.042957, 0.051062, 0.071564, 0.123422, 0.254588, 0.586356, 1.425515", \
                           "0.046424, 0.054529, 0.075032, 0.126889, 0.258055, 0.589823, 1.428982", \
                           "0.054416, 0.062521, 0.083023, 0.134881, 0.266047, 0.597815, 1.436974", \
                           "0.072837, 0.080943, 0.101445, 0.153302, 0.284468, 0.616237, 1.455395", \
                           "0.115300, 0.123406, 0.143908, 0.195765, 0.326931, 0.658699, 1.497858");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.079150, 0.082438, 0.090755, 0.111792, 0.165000, 0.299586, 0.639999", \
                           "0.081760, 0.085048, 0.093365, 0.114402, 0.167610, 0.302196, 0.642609", \
                           "0.087777, 0.091065, 0.099382, 0.120418, 0.173627, 0.308212, 0.648626", \
                           "0.101645, 0.104933, 0.113250, 0.134286, 0.187495, 0.322080, 0.662494", \
                           "0.133612, 0.136900, 0.145217, 0.166254, 0.219463, 0.354048, 0.694461", \
                           "0.207299, 0.210587, 0.218904, 0.239940, 0.293149, 0.427734, 0.768148", \
                           "0.377150, 0.380438, 0.388755, 0.409792, 0.463000, 0.597586, 0.937999");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.085000, 0.089588, 0.101193, 0.130546, 0.204791, 0.392585, 0.867580", \
                           "0.087610, 0.092198, 0.103803, 0.133156, 0.207401, 0.395195, 0.870190", \
                           "0.093627, 0.098215, 0.109820, 0.139173, 0.213418, 0.401211, 0.876207", \
                           "0.107495, 0.112083, 0.123688, 0.153041, 0.227286, 0.415079, 0.890075", \
                           "0.139462, 0.144050, 0.155655, 0.185009, 0.259253, 0.447047, 0.922042", \
                           "0.213149, 0.217737, 0.229342, 0.258695, 0.332940, 0.520733, 0.995729", \
                           "0.383000, 0.387588, 0.399193, 0.428546, 0.502791, 0.690585, 1.165580");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.028200, 0.032329, 0.042774, 0.069192, 0.136012, 0.305026, 0.732522", \
                           "0.028853, 0.032982, 0.043426, 0.069844, 0.136665, 0.305679, 0.733175", \
                           "0.030357, 0.034486, 0.044930, 0.071348, 0.138169, 0.307183, 0.734679", \
                           "0.033824, 0.037953, 0.048397, 0.074815, 0.141636, 0.310650, 0.738146", \
                           "0.041816, 0.045945, 0.056389, 0.082807, 0.149628, 0.318642, 0.746138", \
                           "0.060237, 0.064366, 0.074811, 0.101229, 0.168049, 0.337063, 0.764559", \
                           "0.102700, 0.106829, 0.117274, 0.143692, 0.210512, 0.379526, 0.807022");
                }
                related_pin : "SLEEP";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.040800, 0.048906, 0.069408, 0.121265, 0.252431, 0.584199, 1.423358", \
                           "0.041453, 0.049558, 0.070060, 0.121918, 0.253084, 0.584852, 1.424011", \
                           "0.042957, 0.051062, 0.071564, 0.123422, 0.254588, 0.586356, 1.425515", \
                           "0.046424, 0.054529, 0.075032, 0.126889, 0.258055, 0.589823, 1.428982", \
                           "0.054416, 0.062521, 0.083023, 0.134881, 0.266047, 0.597815, 1.436974", \
                           "0.072837, 0.080943, 0.101445, 0.153302, 0.284468, 0.616237, 1.455395", \
                           "0.115300, 0.123406, 0.143908, 0.195765, 0.326931, 0.658699, 1.497858");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        leakage_power () {
            value : 0.0030;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0025;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0031;
            when : "A&SLEEP";
        }
        leakage_power () {
            value : 0.0028;
            when : "A&!SLEEP";
        }
        area : 7.5072;
        cell_leakage_power : 0.0040;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        is_isolation_cell : "true";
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
            capacitance : 0.0017;
            clock : "false";
            direction : "input";
            isolation_cell_data_pin : "true";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            capacitance : 0.0016;
            clock : "false";
            direction : "input";
            isolation_cell_enable_pin : "true";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
            max_capacitance : 0.13;
            max_transition : 1.5;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.079150, 0.082438, 0.090755, 0.111792, 0.165000, 0.299586, 0.639999", \
                           "0.081760, 0.085048, 0.093365, 0.114402, 0.167610, 0.302196, 0.642609", \
                           "0.087777, 0.091065, 0.099382, 0.120418, 0.173627, 0.308212, 0.648626", \
                           "0.101645, 0.104933, 0.113250, 0.134286, 0.187495, 0.322080, 0.662494", \
                           "0.133612, 0.136900, 0.145217, 0.166254, 0.219463, 0.354048, 0.694461", \
                           "0.207299, 0.210587, 0.218904, 0.239940, 0.293149, 0.427734, 0.768148", \
                           "0.377150, 0.380438, 0.388755, 0.409792, 0.463000, 0.597586, 0.937999");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.085000, 0.089588, 0.101193, 0.130546, 0.204791, 0.392585, 0.867580", \
                           "0.087610, 0.092198, 0.103803, 0.133156, 0.207401, 0.395195, 0.870190", \
                           "0.093627, 0.098215, 0.109820, 0.139173, 0.213418, 0.401211, 0.876207", \
                           "0.107495, 0.112083, 0.123688, 0.153041, 0.227286, 0.415079, 0.890075", \
                           "0.139462, 0.144050, 0.155655, 0.185009, 0.259253, 0.447047, 0.922042", \
                           "0.213149, 0.217737, 0.229342, 0.258695, 0.332940, 0.520733, 0.995729", \
                           "0.383000, 0.387588, 0.399193, 0.428546, 0.502791, 0.690585, 1.165580");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.028200, 0.032329, 0.042774, 0.069192, 0.136012, 0.305026, 0.732522", \
                           "0.028853, 0.032982, 0.043426, 0.069844, 0.136665, 0.305679, 0.733175", \
                           "0.030357, 0.034486, 0.044930, 0.071348, 0.138169, 0.307183, 0.734679", \
                           "0.033824, 0.037953, 0.048397, 0.074815, 0.141636, 0.310650, 0.738146", \
                           "0.041816, 0.045945, 0.056389, 0.082807, 0.149628, 0.318642, 0.746138", \
                           "0.060237, 0.064366, 0.074811, 0.101229, 0.168049, 0.337063, 0.764559", \
                           "0.102700, 0.106829, 0.117274, 0.143692, 0.210512, 0.379526, 0.807022");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.040800, 0.048906, 0.069408, 0.121265, 0.252431, 0.584199, 1.423358", \
                           "0.041453, 0.049558, 0.070060, 0.121918, 0.253084, 0.584852, 1.424011", \
                           "0.042957, 0.051062, 0.071564, 0.123422, 0.254588, 0.586356, 1.425515", \
                           "0.046424, 0.054529, 0.075032, 0.126889, 0.258055, 0.589823, 1.428982", \
                           "0.054416, 0.062521, 0.083023, 0.134881, 0.266047, 0.597815, 1.436974", \
                           "0.072837, 0.080943, 0.101445, 0.153302, 0.284468, 0.616237, 1.455395", \
                           "0.115300, 0.123406, 0.143908, 0.195765, 0.326931, 0.658699, 1.497858");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.079150, 0.082438, 0.090755, 0.111792, 0.165000, 0.299586, 0.639999", \
                           "0.081760, 0.085048, 0.093365, 0.114402, 0.167610, 0.302196, 0.642609", \
                           "0.087777, 0.091065, 0.099382, 0.120418, 0.173627, 0.308212, 0.648626", \
                           "0.101645, 0.104933, 0.113250, 0.134286, 0.187495, 0.322080, 0.662494", \
                           "0.133612, 0.136900, 0.145217, 0.166254, 0.219463, 0.354048, 0.694461", \
                           "0.207299, 0.210587, 0.218904, 0.239940, 0.293149, 0.427734, 0.768148", \
                           "0.377150, 0.380438, 0.388755, 0.409792, 0.463000, 0.597586, 0.937999");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.085000, 0.089588, 0.101193, 0.130546, 0.204791, 0.392585, 0.867580", \
                           "0.087610, 0.092198, 0.103803, 0.133156, 0.207401, 0.395195, 0.870190", \
                           "0.093627, 0.098215, 0.109820, 0.139173, 0.213418, 0.401211, 0.876207", \
                           "0.107495, 0.112083, 0.123688, 0.153041, 0.227286, 0.415079, 0.890075", \
                           "0.139462, 0.144050, 0.155655, 0.185009, 0.259253, 0.447047, 0.922042", \
                           "0.213149, 0.217737, 0.229342, 0.258695, 0.332940, 0.520733, 0.995729", \
                           "0.383000, 0.387588, 0.399193, 0.428546, 0.502791, 0.690585, 1.165580");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.028200, 0.032329, 0.042774, 0.069192, 0.136012, 0.305026, 0.732522", \
                           "0.028853, 0.032982, 0.043426, 0.069844, 0.136665, 0.305679, 0.733175", \
                           "0.030357, 0.034486, 0.044930, 0.071348, 0.138169, 0.307183, 0.734679", \
                           "0.033824, 0.037953, 0.048397, 0.074815, 0.141636, 0.310650, 0.738146", \
                           "0.041816, 0.045945, 0.056389, 0.082807, 0.149628, 0.318642, 0.746138", \
                           "0.060237, 0.064366, 0.074811, 0.101229, 0.168049, 0.337063, 0.764559", \
                           "0.102700, 0.106829, 0.117274, 0.143692, 0.210512, 0.379526, 0.807022");
                }
                related_pin : "SLEEP";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.040800, 0.048906, 0.069408, 0.121265, 0.252431, 0.584199, 1.423358", \
                           "0.041453, 0.049558, 0.070060, 0.121918, 0.253084, 0.584852, 1.424011", \
                           "0.042957, 0.051062, 0.071564, 0.123422, 0.254588, 0.586356, 1.425515", \
                           "0.046424, 0.054529, 0.075032, 0.126889, 0.258055, 0.589823, 1.428982", \
                           "0.054416, 0.062521, 0.083023, 0.134881, 0.266047, 0.597815, 1.436974", \
                           "0.072837, 0.080943, 0.101445, 0.153302, 0.284468, 0.616237, 1.455395", \
                           "0.115300, 0.123406, 0.143908, 0.195765, 0.326931, 0.658699, 1.497858");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        leakage_power () {
            value : 0.0045;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0038;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0050;
            when : "A&SLEEP";
        }
        leakage_power () {
            value : 0.0020;
            when : "A&!SLEEP";
        }
        area : 7.5072;
        cell_leakage_power : 0.0040;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        is_isolation_cell : "true";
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
            capacitance : 0.0017;
            clock : "false";
            direction : "input";
            isolation_cell_data_pin : "true";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            capacitance : 0.0016;
            clock : "false";
            direction : "input";
            isolation_cell_enable_pin : "true";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.13;
            max_transition : 1.5;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.079150, 0.082438, 0.090755, 0.111792, 0.165000, 0.299586, 0.639999", \
                           "0.081760, 0.085048, 0.093365, 0.114402, 0.167610, 0.302196, 0.642609", \
                           "0.087777, 0.091065, 0.099382, 0.120418, 0.173627, 0.308212, 0.648626", \
                           "0.101645, 0.104933, 0.113250, 0.134286, 0.187495, 0.322080, 0.662494", \
                           "0.133612, 0.136900, 0.145217, 0.166254, 0.219463, 0.354048, 0.694461", \
                           "0.207299, 0.210587, 0.218904, 0.239940, 0.293149, 0.427734, 0.768148", \
                           "0.377150, 0.380438, 0.388755, 0.409792, 0.463000, 0.597586, 0.937999");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.085000, 0.089588, 0.101193, 0.130546, 0.204791, 0.392585, 0.867580", \
                           "0.087610, 0.092198, 0.103803, 0.133156, 0.207401, 0.395195, 0.870190", \
                           "0.093627, 0.098215, 0.109820, 0.139173, 0.213418, 0.401211, 0.876207", \
                           "0.107495, 0.112083, 0.123688, 0.153041, 0.227286, 0.415079, 0.890075", \
                           "0.139462, 0.144050, 0.155655, 0.185009, 0.259253, 0.447047, 0.922042", \
                           "0.213149, 0.217737, 0.229342, 0.258695, 0.332940, 0.520733, 0.995729", \
                           "0.383000, 0.387588, 0.399193, 0.428546, 0.502791, 0.690585, 1.165580");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.028200, 0.032329, 0.042774, 0.069192, 0.136012, 0.305026, 0.732522", \
                           "0.028853, 0.032982, 0.043426, 0.069844, 0.136665, 0.305679, 0.733175", \
                           "0.030357, 0.034486, 0.044930, 0.071348, 0.138169, 0.307183, 0.734679", \
                           "0.033824, 0.037953, 0.048397, 0.074815, 0.141636, 0.310650, 0.738146", \
                           "0.041816, 0.045945, 0.056389, 0.082807, 0.149628, 0.318642, 0.746138", \
                           "0.060237, 0.064366, 0.074811, 0.101229, 0.168049, 0.337063, 0.764559", \
                           "0.102700, 0.106829, 0.117274, 0.143692, 0.210512, 0.379526, 0.807022");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.040800, 0.048906, 0.069408, 0.121265, 0.252431, 0.584199, 1.423358", \
                           "0.041453, 0.049558, 0.070060, 0.121918, 0.253084, 0.584852, 1.424011", \
                           "0.042957, 0.051062, 0.071564, 0.123422, 0.254588, 0.586356, 1.425515", \
                           "0.046424, 0.054529, 0.075032, 0.126889, 0.258055, 0.589823, 1.428982", \
                           "0.054416, 0.062521, 0.083023, 0.134881, 0.266047, 0.597815, 1.436974", \
                           "0.072837, 0.080943, 0.101445, 0.153302, 0.284468, 0.616237, 1.455395", \
                           "0.115300, 0.123406, 0.143908, 0.195765, 0.326931, 0.658699, 1.497858");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.079150, 0.082438, 0.090755, 0.111792, 0.165000, 0.299586, 0.639999", \
                           "0.081760, 0.085048, 0.093365, 0.114402, 0.167610, 0.302196, 0.642609", \
                           "0.087777, 0.091065, 0.099382, 0.120418, 0.173627, 0.308212, 0.648626", \
                           "0.101645, 0.104933, 0.113250, 0.134286, 0.187495, 0.322080, 0.662494", \
                           "0.133612, 0.136900, 0.145217, 0.166254, 0.219463, 0.354048, 0.694461", \
                           "0.207299, 0.210587, 0.218904, 0.239940, 0.293149, 0.427734, 0.768148", \
                           "0.377150, 0.380438, 0.388755, 0.409792, 0.463000, 0.597586, 0.937999");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.085000, 0.089588, 0.101193, 0.130546, 0.204791, 0.392585, 0.867580", \
                           "0.087610, 0.092198, 0.103803, 0.133156, 0.207401, 0.395195, 0.870190", \
                           "0.093627, 0.098215, 0.109820, 0.139173, 0.213418, 0.401211, 0.876207", \
                           "0.107495, 0.112083, 0.123688, 0.153041, 0.227286, 0.415079, 0.890075", \
                           "0.139462, 0.144050, 0.155655, 0.185009, 0.259253, 0.447047, 0.922042", \
                           "0.213149, 0.217737, 0.229342, 0.258695, 0.332940, 0.520733, 0.995729", \
                           "0.383000, 0.387588, 0.399193, 0.428546, 0.502791, 0.690585, 1.165580");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.028200, 0.032329, 0.042774, 0.069192, 0.136012, 0.305026, 0.732522", \
                           "0.028853, 0.032982, 0.043426, 0.069844, 0.136665, 0.305679, 0.733175", \
                           "0.030357, 0.034486, 0.044930, 0.071348, 0.138169, 0.307183, 0.734679", \
                           "0.033824, 0.037953, 0.048397, 0.074815, 0.141636, 0.310650, 0.738146", \
                           "0.041816, 0.045945, 0.056389, 0.082807, 0.149628, 0.318642, 0.746138", \
                           "0.060237, 0.064366, 0.074811, 0.101229, 0.168049, 0.337063, 0.764559", \
                           "0.102700, 0.106829, 0.117274, 0.143692, 0.210512, 0.379526, 0.807022");
                }
                related_pin : "SLEEP";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.040800, 0.048906, 0.069408, 0.121265, 0.252431, 0.584199, 1.423358", \
                           "0.041453, 0.049558, 0.070060, 0.121918, 0.253084, 0.584852, 1.424011", \
                           "0.042957, 0.051062, 0.071564, 0.123422, 0.254588, 0.586356, 1.425515", \
                           "0.046424, 0.054529, 0.075032, 0.126889, 0.258055, 0.589823, 1.428982", \
                           "0.054416, 0.062521, 0.083023, 0.134881, 0.266047, 0.597815, 1.436974", \
                           "0.072837, 0.080943, 0.101445, 0.153302, 0.284468, 0.616237, 1.455395", \
                           "0.115300, 0.123406, 0.143908, 0.195765, 0.326931, 0.658699, 1.497858");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
