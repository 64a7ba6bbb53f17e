/* Test Liberty for gate b (Yosys, ABC): three cells in three cell classes (buffer,
   inverter, A|SLEEP), the fewest that ABC maps onto. No cell computes A&!SLEEP, so ABC builds
   that function of gate b's design from the inverter and the OR-type cell.
   Structure (units, thresholds, operating conditions, voltage_map, driver waveform, table
   breakpoints, pg_pins, pins, functions, isolation attributes) follows the kit Liberty of
   sky130_fd_sc_hd at tt_025C_1v80. Every number in it (tables, capacitances, areas, leakage) is
   synthetic: made up, the tables linear in input_net_transition and total_output_net_capacitance,
   and means nothing physical. */
library ("wulk_yosys_test_three_classes") {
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
        area : 4.0;
        always_on : "true";
        cell_leakage_power : 0.001000;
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
            capacitance : 0.0018;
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
                    values("0.056000, 0.060588, 0.072193, 0.101546, 0.175791, 0.363585, 0.838580", \
                           "0.059915, 0.064503, 0.076108, 0.105462, 0.179706, 0.367500, 0.842495", \
                           "0.068940, 0.073528, 0.085133, 0.114486, 0.188731, 0.376524, 0.851520", \
                           "0.089742, 0.094330, 0.105935, 0.135289, 0.209533, 0.397327, 0.872322", \
                           "0.137693, 0.142281, 0.153886, 0.183240, 0.257485, 0.445278, 0.920273", \
                           "0.248223, 0.252811, 0.264416, 0.293769, 0.368014, 0.555808, 1.030803", \
                           "0.503000, 0.507588, 0.519193, 0.548546, 0.622791, 0.810585, 1.285580");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.062700, 0.068665, 0.083751, 0.121910, 0.218429, 0.462560, 1.080054", \
                           "0.066354, 0.072319, 0.087405, 0.125564, 0.222083, 0.466214, 1.083708", \
                           "0.074777, 0.080742, 0.095828, 0.133987, 0.230506, 0.474637, 1.092131", \
                           "0.094193, 0.100157, 0.115244, 0.153403, 0.249921, 0.494053, 1.111547", \
                           "0.138947, 0.144912, 0.159998, 0.198157, 0.294676, 0.538807, 1.156301", \
                           "0.242108, 0.248073, 0.263159, 0.301318, 0.397837, 0.641968, 1.259462", \
                           "0.479900, 0.485865, 0.500951, 0.539110, 0.635629, 0.879760, 1.497254");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.018200, 0.022329, 0.032774, 0.059192, 0.126012, 0.295026, 0.722522", \
                           "0.018853, 0.022982, 0.033426, 0.059844, 0.126665, 0.295679, 0.723175", \
                           "0.020357, 0.024486, 0.034930, 0.061348, 0.128169, 0.297183, 0.724679", \
                           "0.023824, 0.027953, 0.038397, 0.064815, 0.131636, 0.300650, 0.728146", \
                           "0.031816, 0.035945, 0.046389, 0.072807, 0.139628, 0.308642, 0.736138", \
                           "0.050237, 0.054366, 0.064811, 0.091229, 0.158049, 0.327063, 0.754559", \
                           "0.092700, 0.096829, 0.107274, 0.133692, 0.200512, 0.369526, 0.797022");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.025900, 0.030947, 0.043712, 0.076001, 0.157670, 0.364243, 0.886738", \
                           "0.026683, 0.031730, 0.044495, 0.076784, 0.158453, 0.365026, 0.887521", \
                           "0.028488, 0.033535, 0.046300, 0.078589, 0.160258, 0.366831, 0.889326", \
                           "0.032648, 0.037695, 0.050461, 0.082749, 0.164419, 0.370992, 0.893486", \
                           "0.042239, 0.047286, 0.060051, 0.092340, 0.174009, 0.380582, 0.903077", \
                           "0.064345, 0.069391, 0.082157, 0.114446, 0.196115, 0.402688, 0.925183", \
                           "0.115300, 0.120347, 0.133112, 0.165401, 0.247070, 0.453643, 0.976138");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        area : 3.0;
        always_on : "true";
        cell_leakage_power : 0.001200;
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
            capacitance : 0.0019;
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
                    values("0.025500, 0.029323, 0.038994, 0.063455, 0.125326, 0.281821, 0.677650", \
                           "0.029415, 0.033239, 0.042909, 0.067370, 0.129241, 0.285736, 0.681565", \
                           "0.038440, 0.042263, 0.051934, 0.076395, 0.138266, 0.294760, 0.690590", \
                           "0.059242, 0.063066, 0.072736, 0.097197, 0.159068, 0.315563, 0.711392", \
                           "0.107193, 0.111017, 0.120688, 0.145149, 0.207019, 0.363514, 0.759343", \
                           "0.217723, 0.221546, 0.231217, 0.255678, 0.317549, 0.474043, 0.869873", \
                           "0.472500, 0.476323, 0.485994, 0.510455, 0.572326, 0.728820, 1.124650");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.032050, 0.037020, 0.049593, 0.081392, 0.161824, 0.365267, 0.879845", \
                           "0.035704, 0.040675, 0.053247, 0.085046, 0.165478, 0.368921, 0.883499", \
                           "0.044127, 0.049098, 0.061670, 0.093469, 0.173901, 0.377344, 0.891922", \
                           "0.063543, 0.068513, 0.081085, 0.112885, 0.193317, 0.396759, 0.911338", \
                           "0.108297, 0.113268, 0.125840, 0.157639, 0.238071, 0.441514, 0.956092", \
                           "0.211458, 0.216428, 0.229001, 0.260800, 0.341232, 0.544675, 1.059253", \
                           "0.449250, 0.454220, 0.466793, 0.498592, 0.579024, 0.782467, 1.297045");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.017750, 0.021191, 0.029895, 0.051910, 0.107593, 0.248438, 0.604685", \
                           "0.018403, 0.021844, 0.030547, 0.052562, 0.108246, 0.249091, 0.605338", \
                           "0.019907, 0.023348, 0.032051, 0.054066, 0.109750, 0.250595, 0.606842", \
                           "0.023374, 0.026815, 0.035519, 0.057533, 0.113217, 0.254062, 0.610309", \
                           "0.031366, 0.034807, 0.043510, 0.065525, 0.121209, 0.262054, 0.618301", \
                           "0.049787, 0.053228, 0.061932, 0.083947, 0.139631, 0.280476, 0.636722", \
                           "0.092250, 0.095691, 0.104395, 0.126410, 0.182093, 0.322938, 0.679185");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.025350, 0.029556, 0.040194, 0.067101, 0.135159, 0.307303, 0.742715", \
                           "0.026133, 0.030339, 0.040977, 0.067884, 0.135942, 0.308086, 0.743498", \
                           "0.027938, 0.032144, 0.042782, 0.069689, 0.137747, 0.309891, 0.745303", \
                           "0.032098, 0.036304, 0.046942, 0.073849, 0.141907, 0.314051, 0.749463", \
                           "0.041689, 0.045894, 0.056532, 0.083439, 0.151497, 0.323641, 0.759054", \
                           "0.063795, 0.068000, 0.078638, 0.105545, 0.173603, 0.345747, 0.781160", \
                           "0.114750, 0.118956, 0.129594, 0.156501, 0.224559, 0.396703, 0.832115");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        area : 6.0;
        cell_leakage_power : 0.001400;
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
            capacitance : 0.0020;
            clock : "false";
            direction : "input";
            isolation_cell_data_pin : "true";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            capacitance : 0.0024;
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
                    values("0.076750, 0.082485, 0.096991, 0.133683, 0.226489, 0.461231, 1.054975", \
                           "0.080665, 0.086400, 0.100907, 0.137598, 0.230404, 0.465146, 1.058890", \
                           "0.089690, 0.095425, 0.109931, 0.146623, 0.239429, 0.474171, 1.067915", \
                           "0.110492, 0.116227, 0.130734, 0.167425, 0.260231, 0.494973, 1.088717", \
                           "0.158443, 0.164178, 0.178685, 0.215376, 0.308182, 0.542924, 1.136668", \
                           "0.268973, 0.274708, 0.289214, 0.325906, 0.418712, 0.653454, 1.247198", \
                           "0.523750, 0.529485, 0.543991, 0.580683, 0.673489, 0.908231, 1.501975");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.083675, 0.091131, 0.109989, 0.157688, 0.278336, 0.583500, 1.355367", \
                           "0.087329, 0.094785, 0.113643, 0.161342, 0.281990, 0.587154, 1.359022", \
                           "0.095752, 0.103208, 0.122066, 0.169765, 0.290413, 0.595577, 1.367445", \
                           "0.115168, 0.122623, 0.141482, 0.189181, 0.309828, 0.614993, 1.386860", \
                           "0.159922, 0.167378, 0.186236, 0.233935, 0.354583, 0.659747, 1.431615", \
                           "0.263083, 0.270539, 0.289397, 0.337096, 0.457744, 0.762908, 1.534776", \
                           "0.500875, 0.508331, 0.527189, 0.574888, 0.695536, 1.000700, 1.772567");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.018875, 0.024037, 0.037092, 0.070115, 0.153640, 0.364908, 0.899277", \
                           "0.019528, 0.024689, 0.037745, 0.070767, 0.154293, 0.365560, 0.899930", \
                           "0.021032, 0.026193, 0.039249, 0.072271, 0.155797, 0.367064, 0.901434", \
                           "0.024499, 0.029660, 0.042716, 0.075738, 0.159264, 0.370531, 0.904901", \
                           "0.032491, 0.037652, 0.050708, 0.083730, 0.167256, 0.378523, 0.912893", \
                           "0.050912, 0.056074, 0.069129, 0.102152, 0.185677, 0.396945, 0.931315", \
                           "0.093375, 0.098537, 0.111592, 0.144615, 0.228140, 0.439408, 0.973777");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.026725, 0.033034, 0.048991, 0.089351, 0.191438, 0.449654, 1.102772", \
                           "0.027508, 0.033817, 0.049774, 0.090134, 0.192221, 0.450437, 1.103556", \
                           "0.029313, 0.035622, 0.051578, 0.091939, 0.194026, 0.452242, 1.105360", \
                           "0.033473, 0.039782, 0.055739, 0.096100, 0.198186, 0.456402, 1.109521", \
                           "0.043064, 0.049372, 0.065329, 0.105690, 0.207777, 0.465992, 1.119111", \
                           "0.065170, 0.071478, 0.087435, 0.127796, 0.229882, 0.488098, 1.141217", \
                           "0.116125, 0.122434, 0.138391, 0.178751, 0.280838, 0.539054, 1.192172");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.081750, 0.087485, 0.101991, 0.138683, 0.231489, 0.466231, 1.059975", \
                           "0.085665, 0.091400, 0.105907, 0.142598, 0.235404, 0.470146, 1.063890", \
                           "0.094690, 0.100425, 0.114931, 0.151623, 0.244429, 0.479171, 1.072915", \
                           "0.115492, 0.121227, 0.135734, 0.172425, 0.265231, 0.499973, 1.093717", \
                           "0.163443, 0.169178, 0.183685, 0.220376, 0.313182, 0.547924, 1.141668", \
                           "0.273973, 0.279708, 0.294214, 0.330906, 0.423712, 0.658454, 1.252198", \
                           "0.528750, 0.534485, 0.548991, 0.585683, 0.678489, 0.913231, 1.506975");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.088675, 0.096131, 0.114989, 0.162688, 0.283336, 0.588500, 1.360367", \
                           "0.092329, 0.099785, 0.118643, 0.166342, 0.286990, 0.592154, 1.364022", \
                           "0.100752, 0.108208, 0.127066, 0.174765, 0.295413, 0.600577, 1.372445", \
                           "0.120168, 0.127623, 0.146482, 0.194181, 0.314828, 0.619993, 1.391860", \
                           "0.164922, 0.172378, 0.191236, 0.238935, 0.359583, 0.664747, 1.436615", \
                           "0.268083, 0.275539, 0.294397, 0.342096, 0.462744, 0.767908, 1.539776", \
                           "0.505875, 0.513331, 0.532189, 0.579888, 0.700536, 1.005700, 1.777567");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.018875, 0.024037, 0.037092, 0.070115, 0.153640, 0.364908, 0.899277", \
                           "0.019528, 0.024689, 0.037745, 0.070767, 0.154293, 0.365560, 0.899930", \
                           "0.021032, 0.026193, 0.039249, 0.072271, 0.155797, 0.367064, 0.901434", \
                           "0.024499, 0.029660, 0.042716, 0.075738, 0.159264, 0.370531, 0.904901", \
                           "0.032491, 0.037652, 0.050708, 0.083730, 0.167256, 0.378523, 0.912893", \
                           "0.050912, 0.056074, 0.069129, 0.102152, 0.185677, 0.396945, 0.931315", \
                           "0.093375, 0.098537, 0.111592, 0.144615, 0.228140, 0.439408, 0.973777");
                }
                related_pin : "SLEEP";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.026725, 0.033034, 0.048991, 0.089351, 0.191438, 0.449654, 1.102772", \
                           "0.027508, 0.033817, 0.049774, 0.090134, 0.192221, 0.450437, 1.103556", \
                           "0.029313, 0.035622, 0.051578, 0.091939, 0.194026, 0.452242, 1.105360", \
                           "0.033473, 0.039782, 0.055739, 0.096100, 0.198186, 0.456402, 1.109521", \
                           "0.043064, 0.049372, 0.065329, 0.105690, 0.207777, 0.465992, 1.119111", \
                           "0.065170, 0.071478, 0.087435, 0.127796, 0.229882, 0.488098, 1.141217", \
                           "0.116125, 0.122434, 0.138391, 0.178751, 0.280838, 0.539054, 1.192172");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
