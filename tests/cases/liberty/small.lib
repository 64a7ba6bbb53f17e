/* A small library written for Wulk's parser tests. The numbers are made up; they are no
   measurement and come from no other library. */
library (wulk_small) {
    define(sim_note, cell, string);
    technology("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.5;
    default_operating_conditions : "typ";
    // a line comment, as some hand-edited libraries have
    operating_conditions ("typ") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.5;
        tree_type : "balanced_tree";
    }
    voltage_map("VDD", 1.5);
    voltage_map("VSS", 0.0);
    voltage_map("KVDD", 1.5);
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("con_2") {
        variable_1 : "related_pin_transition";
        index_1("1, 2");
    }
    power_lut_template ("pwr_2") {
        variable_1 : "input_transition_time";
        index_1("1, 2");
    }
    normalized_driver_waveform ("del_2_3") {
        driver_waveform_name : "ramp";
        index_1("0.02, 0.4");
        index_2("0, 0.5, 1");
        values("0, 0.01, 0.02", \
            "0, 0.2, 0.4");
    }
    cell ("inv_a") {
        area : 3.5;
        cell_leakage_power : 1.25e-3;
        sim_note : "made up";
        leakage_power () {
            when : "A";
            value : 0.0011;
            related_pg_pin : "VDD";
        }
        leakage_power () {
            when : "!A";
            value : 1.4e-3;
        }
        pg_pin ("VDD") {
            pg_type : primary_power;
            voltage_name : "VDD";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
            voltage_name : "VSS";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
            rise_capacitance : 0.0022;
            fall_capacitance : 0.002;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            internal_power () {
                rise_power ("pwr_2") {
                    index_1("0.02, 0.4");
                    values("0.003, 0.004");
                }
            }
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!VDD+VSS)";
            max_capacitance : 0.25;
            max_transition : 1.2;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_2_3") {
                    index_1("0.02, 0.4");
                    index_2("0.001, 0.01, 0.1");
                    values("0.031, 0.052, 0.25", \
                        "0.072, 0.094, 0.31");
                }
                rise_transition ("del_2_3") {
                    index_1("0.02, 0.4");
                    index_2("0.001, 0.01, 0.1");
                    values("0.021, 0.06, 0.45", \
                        "0.09, 0.12, 0.47");
                }
                cell_fall ("del_2_3") {
                    index_1("0.02, 0.4");
                    index_2("0.001, 0.01, 0.1");
                    values("0.025, 0.041, 0.2", \
                        "0.061, 0.083, 0.27");
                }
                fall_transition ("del_2_3") {
                    values("0.015, 0.04, 0.33", \
                        "0.07, 0.1, 0.35");
                }
            }
        }
    }
    cell ("dff_b") {
        area : 20;
        ff ("IQ", "IQN") {
            next_state : "D";
            clocked_on : "CK";
        }
        pin ("CK") {
            direction : "input";
            clock : true;
            capacitance : 0.002;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
            timing () {
                related_pin : "CK";
                timing_type : setup_rising;
                rise_constraint ("con_2") {
                    index_1("0.02, 0.4");
                    values("0.05, 0.08");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise (scalar) {
                    values("0.2");
                }
                cell_fall ("con_2") {
                    values("0.18, 0.22");
                }
            }
        }
        statetable ("CK D", "IQ") {
            table : "R L : - : L, \
                     R H : - : H";
        }
    }
}
