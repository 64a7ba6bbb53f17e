/* Test Liberty for gate b (Yosys, ABC): the five cells of wulk_yosys_test.lib but the OR-type
   one (sky130_fd_sc_hd__lpflow_inputiso1p_1): four cells in three cell classes, none of them an
   AND2, NAND2, OR2 or NOR2. ABC warns of that when it reads the library, so gate b fails when it
   maps onto it; the netlist isolated_bus_or_built.v, which builds OR from the other cells, passes
   gate b with this library.
   Structure (units, thresholds, operating conditions, voltage_map, driver waveform, table
   breakpoints, pg_pins, pins, functions, isolation attributes) follows the kit Liberty of
   sky130_fd_sc_hd at tt_025C_1v80. Every number in it (tables, capacitances, areas, leakage) is
   synthetic: made up, the tables linear in input_net_transition and total_output_net_capacitance,
   and means nothing physical. */
library ("wulk_yosys_test_no_or") {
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

    cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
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
                    values("0.066500, 0.071853, 0.085392, 0.119637, 0.206256, 0.425349, 0.979510", \
                           "0.070415, 0.075768, 0.089307, 0.123553, 0.210172, 0.429264, 0.983425", \
                           "0.079440, 0.084793, 0.098332, 0.132577, 0.219196, 0.438289, 0.992450", \
                           "0.100242, 0.105595, 0.119134, 0.153380, 0.239999, 0.459091, 1.013252", \
                           "0.148193, 0.153546, 0.167085, 0.201331, 0.287950, 0.507042, 1.061203", \
                           "0.258723, 0.264076, 0.277615, 0.311860, 0.398479, 0.617572, 1.171733", \
                           "0.513500, 0.518853, 0.532392, 0.566637, 0.653256, 0.872349, 1.426510");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.073350, 0.080309, 0.097910, 0.142429, 0.255033, 0.539853, 1.260263", \
                           "0.077004, 0.083963, 0.101564, 0.146083, 0.258687, 0.543507, 1.263917", \
                           "0.085427, 0.092386, 0.109987, 0.154506, 0.267111, 0.551931, 1.272340", \
                           "0.104843, 0.111801, 0.129402, 0.173921, 0.286526, 0.571346, 1.291756", \
                           "0.149597, 0.156556, 0.174157, 0.218676, 0.331280, 0.616100, 1.336510", \
                           "0.252758, 0.259717, 0.277318, 0.321837, 0.434441, 0.719261, 1.439671", \
                           "0.490550, 0.497509, 0.515110, 0.559629, 0.672233, 0.957053, 1.677463");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.018650, 0.023467, 0.035653, 0.066474, 0.144431, 0.341614, 0.840359", \
                           "0.019303, 0.024120, 0.036305, 0.067126, 0.145083, 0.342266, 0.841012", \
                           "0.020807, 0.025624, 0.037809, 0.068630, 0.146587, 0.343770, 0.842516", \
                           "0.024274, 0.029091, 0.041276, 0.072097, 0.150054, 0.347238, 0.845983", \
                           "0.032266, 0.037083, 0.049268, 0.080089, 0.158046, 0.355229, 0.853975", \
                           "0.050687, 0.055505, 0.067690, 0.098511, 0.176468, 0.373651, 0.872396", \
                           "0.093150, 0.097967, 0.110153, 0.140974, 0.218931, 0.416114, 0.914859");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.026450, 0.032338, 0.047231, 0.084901, 0.180182, 0.421184, 1.030761", \
                           "0.027233, 0.033121, 0.048014, 0.085684, 0.180965, 0.421967, 1.031544", \
                           "0.029038, 0.034926, 0.049819, 0.087489, 0.182770, 0.423772, 1.033349", \
                           "0.033198, 0.039086, 0.053980, 0.091650, 0.186930, 0.427932, 1.037509", \
                           "0.042789, 0.048677, 0.063570, 0.101240, 0.196521, 0.437522, 1.047100", \
                           "0.064895, 0.070783, 0.085676, 0.123346, 0.218627, 0.459628, 1.069206", \
                           "0.115850, 0.121738, 0.136631, 0.174301, 0.269582, 0.510584, 1.120161");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.071500, 0.076853, 0.090392, 0.124637, 0.211256, 0.430349, 0.984510", \
                           "0.075415, 0.080768, 0.094307, 0.128553, 0.215172, 0.434264, 0.988425", \
                           "0.084440, 0.089793, 0.103332, 0.137577, 0.224196, 0.443289, 0.997450", \
                           "0.105242, 0.110595, 0.124134, 0.158380, 0.244999, 0.464091, 1.018252", \
                           "0.153193, 0.158546, 0.172085, 0.206331, 0.292950, 0.512042, 1.066203", \
                           "0.263723, 0.269076, 0.282615, 0.316860, 0.403479, 0.622572, 1.176733", \
                           "0.518500, 0.523853, 0.537392, 0.571637, 0.658256, 0.877349, 1.431510");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.078350, 0.085309, 0.102910, 0.147429, 0.260033, 0.544853, 1.265263", \
                           "0.082004, 0.088963, 0.106564, 0.151083, 0.263687, 0.548507, 1.268917", \
                           "0.090427, 0.097386, 0.114987, 0.159506, 0.272111, 0.556931, 1.277340", \
                           "0.109843, 0.116801, 0.134402, 0.178921, 0.291526, 0.576346, 1.296756", \
                           "0.154597, 0.161556, 0.179157, 0.223676, 0.336280, 0.621100, 1.341510", \
                           "0.257758, 0.264717, 0.282318, 0.326837, 0.439441, 0.724261, 1.444671", \
                           "0.495550, 0.502509, 0.520110, 0.564629, 0.677233, 0.962053, 1.682463");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.018650, 0.023467, 0.035653, 0.066474, 0.144431, 0.341614, 0.840359", \
                           "0.019303, 0.024120, 0.036305, 0.067126, 0.145083, 0.342266, 0.841012", \
                           "0.020807, 0.025624, 0.037809, 0.068630, 0.146587, 0.343770, 0.842516", \
                           "0.024274, 0.029091, 0.041276, 0.072097, 0.150054, 0.347238, 0.845983", \
                           "0.032266, 0.037083, 0.049268, 0.080089, 0.158046, 0.355229, 0.853975", \
                           "0.050687, 0.055505, 0.067690, 0.098511, 0.176468, 0.373651, 0.872396", \
                           "0.093150, 0.097967, 0.110153, 0.140974, 0.218931, 0.416114, 0.914859");
                }
                related_pin : "SLEEP";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.026450, 0.032338, 0.047231, 0.084901, 0.180182, 0.421184, 1.030761", \
                           "0.027233, 0.033121, 0.048014, 0.085684, 0.180965, 0.421967, 1.031544", \
                           "0.029038, 0.034926, 0.049819, 0.087489, 0.182770, 0.423772, 1.033349", \
                           "0.033198, 0.039086, 0.053980, 0.091650, 0.186930, 0.427932, 1.037509", \
                           "0.042789, 0.048677, 0.063570, 0.101240, 0.196521, 0.437522, 1.047100", \
                           "0.064895, 0.070783, 0.085676, 0.123346, 0.218627, 0.459628, 1.069206", \
                           "0.115850, 0.121738, 0.136631, 0.174301, 0.269582, 0.510584, 1.120161");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        area : 6.5;
        cell_leakage_power : 0.001600;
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
            capacitance : 0.0021;
            clock : "false";
            direction : "input";
            isolation_cell_data_pin : "true";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            capacitance : 0.0025;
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
                    values("0.071600, 0.077106, 0.091032, 0.126256, 0.215349, 0.440702, 1.010696", \
                           "0.075515, 0.081021, 0.094947, 0.130171, 0.219265, 0.444617, 1.014611", \
                           "0.084540, 0.090046, 0.103972, 0.139196, 0.228289, 0.453641, 1.023636", \
                           "0.105342, 0.110848, 0.124774, 0.159998, 0.249092, 0.474444, 1.044438", \
                           "0.153293, 0.158799, 0.172725, 0.207949, 0.297043, 0.522395, 1.092389", \
                           "0.263823, 0.269329, 0.283255, 0.318479, 0.407572, 0.632924, 1.202919", \
                           "0.518600, 0.524106, 0.538032, 0.573256, 0.662349, 0.887702, 1.457696");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.078480, 0.085637, 0.103741, 0.149532, 0.265354, 0.558312, 1.299305", \
                           "0.082134, 0.089292, 0.107395, 0.153186, 0.269008, 0.561966, 1.302959", \
                           "0.090557, 0.097715, 0.115818, 0.161610, 0.277431, 0.570389, 1.311382", \
                           "0.109973, 0.117130, 0.135234, 0.181025, 0.296847, 0.589805, 1.330798", \
                           "0.154727, 0.161884, 0.179988, 0.225779, 0.341601, 0.634559, 1.375552", \
                           "0.257888, 0.265045, 0.283149, 0.328940, 0.444762, 0.737720, 1.478713", \
                           "0.495680, 0.502837, 0.520941, 0.566732, 0.682554, 0.975512, 1.716505");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.018740, 0.023695, 0.036229, 0.067930, 0.148114, 0.350931, 0.863926", \
                           "0.019393, 0.024348, 0.036881, 0.068583, 0.148767, 0.351584, 0.864579", \
                           "0.020897, 0.025852, 0.038385, 0.070087, 0.150271, 0.353088, 0.866083", \
                           "0.024364, 0.029319, 0.041852, 0.073554, 0.153738, 0.356555, 0.869550", \
                           "0.032356, 0.037311, 0.049844, 0.081546, 0.161730, 0.364547, 0.877542", \
                           "0.050777, 0.055732, 0.068266, 0.099967, 0.180152, 0.382969, 0.895964", \
                           "0.093240, 0.098195, 0.110729, 0.142430, 0.222614, 0.425431, 0.938426");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.026560, 0.032616, 0.047935, 0.086681, 0.184684, 0.432572, 1.059566", \
                           "0.027343, 0.033399, 0.048718, 0.087464, 0.185467, 0.433355, 1.060349", \
                           "0.029148, 0.035204, 0.050523, 0.089269, 0.187272, 0.435160, 1.062154", \
                           "0.033308, 0.039365, 0.054683, 0.093430, 0.191433, 0.439320, 1.066314", \
                           "0.042899, 0.048955, 0.064274, 0.103020, 0.201023, 0.448910, 1.075904", \
                           "0.065005, 0.071061, 0.086379, 0.125126, 0.223129, 0.471016, 1.098010", \
                           "0.115960, 0.122016, 0.137335, 0.176081, 0.274084, 0.521972, 1.148966");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.076600, 0.082106, 0.096032, 0.131256, 0.220349, 0.445702, 1.015696", \
                           "0.080515, 0.086021, 0.099947, 0.135171, 0.224265, 0.449617, 1.019611", \
                           "0.089540, 0.095046, 0.108972, 0.144196, 0.233289, 0.458641, 1.028636", \
                           "0.110342, 0.115848, 0.129774, 0.164998, 0.254092, 0.479444, 1.049438", \
                           "0.158293, 0.163799, 0.177725, 0.212949, 0.302043, 0.527395, 1.097389", \
                           "0.268823, 0.274329, 0.288255, 0.323479, 0.412572, 0.637924, 1.207919", \
                           "0.523600, 0.529106, 0.543032, 0.578256, 0.667349, 0.892702, 1.462696");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.083480, 0.090637, 0.108741, 0.154532, 0.270354, 0.563312, 1.304305", \
                           "0.087134, 0.094292, 0.112395, 0.158186, 0.274008, 0.566966, 1.307959", \
                           "0.095557, 0.102715, 0.120818, 0.166610, 0.282431, 0.575389, 1.316382", \
                           "0.114973, 0.122130, 0.140234, 0.186025, 0.301847, 0.594805, 1.335798", \
                           "0.159727, 0.166884, 0.184988, 0.230779, 0.346601, 0.639559, 1.380552", \
                           "0.262888, 0.270045, 0.288149, 0.333940, 0.449762, 0.742720, 1.483713", \
                           "0.500680, 0.507837, 0.525941, 0.571732, 0.687554, 0.980512, 1.721505");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.018740, 0.023695, 0.036229, 0.067930, 0.148114, 0.350931, 0.863926", \
                           "0.019393, 0.024348, 0.036881, 0.068583, 0.148767, 0.351584, 0.864579", \
                           "0.020897, 0.025852, 0.038385, 0.070087, 0.150271, 0.353088, 0.866083", \
                           "0.024364, 0.029319, 0.041852, 0.073554, 0.153738, 0.356555, 0.869550", \
                           "0.032356, 0.037311, 0.049844, 0.081546, 0.161730, 0.364547, 0.877542", \
                           "0.050777, 0.055732, 0.068266, 0.099967, 0.180152, 0.382969, 0.895964", \
                           "0.093240, 0.098195, 0.110729, 0.142430, 0.222614, 0.425431, 0.938426");
                }
                related_pin : "SLEEP";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.026560, 0.032616, 0.047935, 0.086681, 0.184684, 0.432572, 1.059566", \
                           "0.027343, 0.033399, 0.048718, 0.087464, 0.185467, 0.433355, 1.060349", \
                           "0.029148, 0.035204, 0.050523, 0.089269, 0.187272, 0.435160, 1.062154", \
                           "0.033308, 0.039365, 0.054683, 0.093430, 0.191433, 0.439320, 1.066314", \
                           "0.042899, 0.048955, 0.064274, 0.103020, 0.201023, 0.448910, 1.075904", \
                           "0.065005, 0.071061, 0.086379, 0.125126, 0.223129, 0.471016, 1.098010", \
                           "0.115960, 0.122016, 0.137335, 0.176081, 0.274084, 0.521972, 1.148966");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
