/* Made-up cells for tests/test_ring_predict.py. toy_ring is Y = !(A&(B|C)) with a second output Z, a timing
   group per side state of A, and energy tables that are planes in slew and load. toy_runaway's slews grow
   without bound around a ring. */
library ("dalint__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    pulling_resistance_unit : "1kohm";
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0, 1");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0, 1");
        values ("0, 0.01666667", "0, 0.8333333", "0, 2.5");
    }
    lu_table_template ("delay_4x4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3, 4");
    }
    power_lut_template ("energy_4x4") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3, 4");
    }
    power_lut_template ("power_4") {
        variable_1 : input_transition_time;
        index_1 ("1, 2, 3, 4");
    }
    cell ("sky130_fd_sc_hd__toy_ring") {
        area : 5;
        leakage_power () {
            value : 70000;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 71000;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 2000;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 73000;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 74000;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 75000;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 20000;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 77000;
            when : "A&B&C";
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
            capacitance : 0.0035;
            rise_capacitance : 0.004;
            fall_capacitance : 0.003;
            internal_power () {
                rise_power ("power_4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    values ("0.0011, 0.0013, 0.0016, 0.0022");
                }
                fall_power ("power_4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    values ("0.00055, 0.00065, 0.0008, 0.0011");
                }
            }
            internal_power () {
                when : "!B&!C";
                rise_power ("power_4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    values ("0.3, 0.3, 0.3, 0.3");
                }
                fall_power ("power_4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    values ("0.3, 0.3, 0.3, 0.3");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
            internal_power () {
                rise_power ("power_4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    values ("0.4, 0.4, 0.4, 0.4");
                }
                fall_power ("power_4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    values ("0.4, 0.4, 0.4, 0.4");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.002;
            internal_power () {
                rise_power ("power_4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    values ("0.4, 0.4, 0.4, 0.4");
                }
                fall_power ("power_4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    values ("0.4, 0.4, 0.4, 0.4");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&(B|C)))";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.12, 0.135, 0.155, 0.2", \
                    "0.13, 0.145, 0.165, 0.212", \
                    "0.14, 0.156, 0.18, 0.23", \
                    "0.155, 0.172, 0.2, 0.26");
                }
                cell_fall ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.115, 0.125, 0.14, 0.175", \
                    "0.122, 0.132, 0.148, 0.185", \
                    "0.13, 0.14, 0.16, 0.2", \
                    "0.142, 0.155, 0.175, 0.225");
                }
                rise_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.11, 0.118, 0.13, 0.16", \
                    "0.114, 0.122, 0.136, 0.17", \
                    "0.12, 0.13, 0.15, 0.19", \
                    "0.132, 0.144, 0.17, 0.218");
                }
                fall_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.112, 0.122, 0.14, 0.17", \
                    "0.116, 0.128, 0.148, 0.18", \
                    "0.122, 0.136, 0.162, 0.194", \
                    "0.134, 0.15, 0.174, 0.212");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!B&C";
                cell_rise ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.22, 0.235, 0.255, 0.3", \
                    "0.23, 0.245, 0.265, 0.312", \
                    "0.24, 0.256, 0.28, 0.33", \
                    "0.255, 0.272, 0.3, 0.36");
                }
                cell_fall ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.215, 0.225, 0.24, 0.275", \
                    "0.222, 0.232, 0.248, 0.285", \
                    "0.23, 0.24, 0.26, 0.3", \
                    "0.242, 0.255, 0.275, 0.325");
                }
                rise_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.21, 0.218, 0.23, 0.26", \
                    "0.214, 0.222, 0.236, 0.27", \
                    "0.22, 0.23, 0.25, 0.29", \
                    "0.232, 0.244, 0.27, 0.318");
                }
                fall_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.212, 0.222, 0.24, 0.27", \
                    "0.216, 0.228, 0.248, 0.28", \
                    "0.222, 0.236, 0.262, 0.294", \
                    "0.234, 0.25, 0.274, 0.312");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B&!C";
                cell_rise ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.02, 0.035, 0.055, 0.1", \
                    "0.03, 0.045, 0.065, 0.112", \
                    "0.04, 0.056, 0.08, 0.13", \
                    "0.055, 0.072, 0.1, 0.16");
                }
                cell_fall ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.015, 0.025, 0.04, 0.075", \
                    "0.022, 0.032, 0.048, 0.085", \
                    "0.03, 0.04, 0.06, 0.1", \
                    "0.042, 0.055, 0.075, 0.125");
                }
                rise_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.01, 0.018, 0.03, 0.06", \
                    "0.014, 0.022, 0.036, 0.07", \
                    "0.02, 0.03, 0.05, 0.09", \
                    "0.032, 0.044, 0.07, 0.118");
                }
                fall_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.012, 0.022, 0.04, 0.07", \
                    "0.016, 0.028, 0.048, 0.08", \
                    "0.022, 0.036, 0.062, 0.094", \
                    "0.034, 0.05, 0.074, 0.112");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B&C";
                rise_power ("energy_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.5, 0.5, 0.5, 0.5", \
                    "0.5, 0.5, 0.5, 0.5", \
                    "0.5, 0.5, 0.5, 0.5", \
                    "0.5, 0.5, 0.5, 0.5");
                }
                fall_power ("energy_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.5, 0.5, 0.5, 0.5", \
                    "0.5, 0.5, 0.5, 0.5", \
                    "0.5, 0.5, 0.5, 0.5", \
                    "0.5, 0.5, 0.5, 0.5");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&!C";
                rise_power ("energy_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.0215, 0.023, 0.025, 0.029", \
                    "0.0235, 0.025, 0.027, 0.031", \
                    "0.0265, 0.028, 0.03, 0.034", \
                    "0.0325, 0.034, 0.036, 0.04");
                }
                fall_power ("energy_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.00435, 0.0048, 0.0054, 0.0066", \
                    "0.00475, 0.0052, 0.0058, 0.007", \
                    "0.00535, 0.0058, 0.0064, 0.0076", \
                    "0.00655, 0.007, 0.0076, 0.0088");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&!C";
                rise_power ("energy_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.6, 0.6, 0.6, 0.6", \
                    "0.6, 0.6, 0.6, 0.6", \
                    "0.6, 0.6, 0.6, 0.6", \
                    "0.6, 0.6, 0.6, 0.6");
                }
                fall_power ("energy_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.6, 0.6, 0.6, 0.6", \
                    "0.6, 0.6, 0.6, 0.6", \
                    "0.6, 0.6, 0.6, 0.6", \
                    "0.6, 0.6, 0.6, 0.6");
                }
            }
        }
        pin ("Z") {
            direction : "output";
            function : "(A&(B|C))";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.12, 0.135, 0.155, 0.2", \
                    "0.13, 0.145, 0.165, 0.212", \
                    "0.14, 0.156, 0.18, 0.23", \
                    "0.155, 0.172, 0.2, 0.26");
                }
                cell_fall ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.115, 0.125, 0.14, 0.175", \
                    "0.122, 0.132, 0.148, 0.185", \
                    "0.13, 0.14, 0.16, 0.2", \
                    "0.142, 0.155, 0.175, 0.225");
                }
                rise_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.11, 0.118, 0.13, 0.16", \
                    "0.114, 0.122, 0.136, 0.17", \
                    "0.12, 0.13, 0.15, 0.19", \
                    "0.132, 0.144, 0.17, 0.218");
                }
                fall_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.112, 0.122, 0.14, 0.17", \
                    "0.116, 0.128, 0.148, 0.18", \
                    "0.122, 0.136, 0.162, 0.194", \
                    "0.134, 0.15, 0.174, 0.212");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B&C";
                rise_power ("energy_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.5, 0.5, 0.5, 0.5", \
                    "0.5, 0.5, 0.5, 0.5", \
                    "0.5, 0.5, 0.5, 0.5", \
                    "0.5, 0.5, 0.5, 0.5");
                }
                fall_power ("energy_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.5, 0.5, 0.5, 0.5", \
                    "0.5, 0.5, 0.5, 0.5", \
                    "0.5, 0.5, 0.5, 0.5", \
                    "0.5, 0.5, 0.5, 0.5");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&!C";
                rise_power ("energy_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.00875, 0.0095, 0.0105, 0.0125", \
                    "0.00975, 0.0105, 0.0115, 0.0135", \
                    "0.01125, 0.012, 0.013, 0.015", \
                    "0.01425, 0.015, 0.016, 0.018");
                }
                fall_power ("energy_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.0032, 0.0035, 0.0039, 0.0047", \
                    "0.0034, 0.0037, 0.0041, 0.0049", \
                    "0.0037, 0.004, 0.0044, 0.0052", \
                    "0.0043, 0.0046, 0.005, 0.0058");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__toy_runaway") {
        area : 5;
        leakage_power () {
            value : 1000;
            when : "A";
        }
        leakage_power () {
            value : 1000;
            when : "!A";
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
            capacitance : 0.003;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.0375, 0.045, 0.055, 0.075", \
                    "0.0875, 0.095, 0.105, 0.125", \
                    "0.1625, 0.17, 0.18, 0.2", \
                    "0.3125, 0.32, 0.33, 0.35");
                }
                cell_fall ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.0375, 0.045, 0.055, 0.075", \
                    "0.0875, 0.095, 0.105, 0.125", \
                    "0.1625, 0.17, 0.18, 0.2", \
                    "0.3125, 0.32, 0.33, 0.35");
                }
                rise_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.0375, 0.045, 0.055, 0.075", \
                    "0.0875, 0.095, 0.105, 0.125", \
                    "0.1625, 0.17, 0.18, 0.2", \
                    "0.3125, 0.32, 0.33, 0.35");
                }
                fall_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.0375, 0.045, 0.055, 0.075", \
                    "0.0875, 0.095, 0.105, 0.125", \
                    "0.1625, 0.17, 0.18, 0.2", \
                    "0.3125, 0.32, 0.33, 0.35");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.01, 0.01, 0.01, 0.01", \
                    "0.01, 0.01, 0.01, 0.01", \
                    "0.01, 0.01, 0.01, 0.01", \
                    "0.01, 0.01, 0.01, 0.01");
                }
                fall_power ("energy_4x4") {
                    index_1 ("0.01, 0.03, 0.06, 0.12");
                    index_2 ("0.0005, 0.002, 0.004, 0.008");
                    values ("0.01, 0.01, 0.01, 0.01", \
                    "0.01, 0.01, 0.01, 0.01", \
                    "0.01, 0.01, 0.01, 0.01", \
                    "0.01, 0.01, 0.01, 0.01");
                }
            }
        }
    }
}
