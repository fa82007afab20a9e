/* A made-up inverter whose cell_rise and cell_fall tables run over different indexes, which no kit cell does,
   for the burst slews and loads of the energy balance in tests/test_balance.py. */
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
    lu_table_template ("delay_4x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__toy_split_inv") {
        area : 3.75;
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
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("delay_4x3") {
                    index_1 ("0.1, 0.4, 1, 1.5");
                    index_2 ("0.01, 0.03, 0.1");
                    values ("0.05, 0.55, 1.05", "0.15, 0.65, 1.15", "0.25, 0.75, 1.25", "0.35, 0.85, 1.35");
                }
                cell_rise ("delay_4x3") {
                    index_1 ("0.01, 0.05, 0.2, 0.6");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.06, 0.56, 1.06", "0.16, 0.66, 1.16", "0.26, 0.76, 1.26", "0.36, 0.86, 1.36");
                }
                fall_transition ("delay_4x3") {
                    index_1 ("0.1, 0.4, 1, 1.5");
                    index_2 ("0.01, 0.03, 0.1");
                    values ("0.03, 0.53, 1.03", "0.13, 0.63, 1.13", "0.23, 0.73, 1.23", "0.33, 0.83, 1.33");
                }
                rise_transition ("delay_4x3") {
                    index_1 ("0.01, 0.05, 0.2, 0.6");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.04, 0.54, 1.04", "0.14, 0.64, 1.14", "0.24, 0.74, 1.24", "0.34, 0.84, 1.34");
                }
            }
        }
    }
}
