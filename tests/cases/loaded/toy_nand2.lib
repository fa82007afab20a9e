/* A made-up two-input NAND with round numbers, for the hand-checked booking in tests/test_loaded.py. */
library ("toy__tt_025C_1v80") {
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
    power_lut_template ("energy_2") {
        variable_1 : input_transition_time;
        index_1 ("1, 2");
    }
    power_lut_template ("energy_2x2") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0, 1");
        values ("0, 0.01666667", "0, 0.8333333", "0, 2.5");
    }
    cell ("sky130_fd_sc_hd__toy_nand2") {
        leakage_power () {
            value : 10;
            when : "!A&!B";
        }
        leakage_power () {
            value : 50;
            when : "!A&B";
        }
        leakage_power () {
            value : 20;
            when : "A&!B";
        }
        leakage_power () {
            value : 100;
            when : "A&B";
        }
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.00175;
            rise_capacitance : 0.002;
            fall_capacitance : 0.0015;
            internal_power () {
                when : "B";
                rise_power ("energy_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.001, 0.003");
                }
                fall_power ("energy_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.0005, 0.0015");
                }
            }
            internal_power () {
                when : "!B";
                rise_power ("energy_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.1, 0.1");
                }
                fall_power ("energy_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.1, 0.1");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004;
            rise_capacitance : 0.004;
            fall_capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.011");
                    values ("0.010, 0.020", "0.030, 0.040");
                }
                fall_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.011");
                    values ("0.005, 0.015", "0.025, 0.035");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.011");
                    values ("1, 1", "1, 1");
                }
                fall_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.011");
                    values ("1, 1", "1, 1");
                }
            }
        }
    }
}
