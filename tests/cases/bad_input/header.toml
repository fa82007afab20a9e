# Edits to the kit header fixture, refused by read_header with HeaderError, or passing where marked.

[[case]]
name = "kit header as it is"
file = "kit header"
passes = true

# voltage_map

[[case]]
name = "VPWR below the corner supply"
file = "kit header"
edit = [{ pattern = 'voltage_map\("VPWR", 1\.8000000000\)', replace = 'voltage_map("VPWR", 1.2)' }]
says = ["voltage_map", "VPWR 1.2 V", "1.8 V"]

[[case]]
name = "VPWR missing"
file = "kit header"
edit = [{ drop = 'voltage_map\("VPWR"' }]
says = ["voltage_map for VPWR missing"]

[[case]]
name = "VPWR given twice"
file = "kit header"
edit = [{ pattern = '(voltage_map\("VPWR", 1\.8000000000\);)', replace = '\1\n    voltage_map("VPWR", 1.8);' }]
says = ["voltage_map given twice for VPWR"]

[[case]]
name = "VPB off the supply"
file = "kit header"
edit = [{ pattern = 'voltage_map\("VPB", 1\.8000000000\)', replace = 'voltage_map("VPB", 1.95)' }]
says = ["VPB 1.95 V"]

[[case]]
name = "VGND above zero"
file = "kit header"
edit = [{ pattern = 'voltage_map\("VGND", 0\.0000000000\)', replace = 'voltage_map("VGND", 0.1)' }]
says = ["VGND 0.1 V", "ground is 0 V"]

[[case]]
name = "VNB missing"
file = "kit header"
edit = [{ drop = 'voltage_map\("VNB"' }]
says = ["voltage_map for VNB missing"]

[[case]]
name = "another rail given twice"
file = "kit header"
edit = [{ pattern = '(voltage_map\("KAPWR", 1\.8000000000\);)', replace = '\1\n    voltage_map("KAPWR", 1.8);' }]
says = ["voltage_map given twice for KAPWR"]

[[case]]
name = "another rail at its own voltage"
file = "kit header"
edit = [{ pattern = 'voltage_map\("KAPWR", 1\.8000000000\)', replace = 'voltage_map("KAPWR", 1.2)' }]
passes = true

[[case]]
name = "VPWR within a microvolt"
file = "kit header"
edit = [{ pattern = 'voltage_map\("VPWR", 1\.8000000000\)', replace = 'voltage_map("VPWR", 1.8000009)' }]
passes = true

# slew and delay thresholds

[[case]]
name = "rise slew thresholds crossed"
file = "kit header"
edit = [{ pattern = 'slew_lower_threshold_pct_rise : 20\.000000000', replace = 'slew_lower_threshold_pct_rise : 90' }]
says = ["slew_lower_threshold_pct_rise 90 is not below slew_upper_threshold_pct_rise 80"]

[[case]]
name = "fall slew thresholds equal"
file = "kit header"
edit = [{ pattern = 'slew_upper_threshold_pct_fall :  80\.00000000', replace = 'slew_upper_threshold_pct_fall : 20' }]
says = ["slew_lower_threshold_pct_fall 20 is not below slew_upper_threshold_pct_fall 20"]

[[case]]
name = "rise slew thresholds just apart around the delay threshold"
file = "kit header"
edit = [
    { pattern = 'slew_lower_threshold_pct_rise : 20\.000000000', replace = 'slew_lower_threshold_pct_rise : 49.99' },
    { pattern = 'slew_upper_threshold_pct_rise :  80\.00000000', replace = 'slew_upper_threshold_pct_rise : 50.01' },
]
passes = true

[[case]]
name = "input threshold below the slew range"
file = "kit header"
edit = [{ pattern = 'input_threshold_pct_rise : 50\.000000000', replace = 'input_threshold_pct_rise : 20' }]
says = ["input_threshold_pct_rise 20 is not between the rise slew thresholds 20 and 80"]

[[case]]
name = "output threshold above the slew range"
file = "kit header"
edit = [{ pattern = 'output_threshold_pct_fall : 50\.000000000', replace = 'output_threshold_pct_fall : 85' }]
says = ["output_threshold_pct_fall 85 is not between the fall slew thresholds 20 and 80"]

# slew derate

[[case]]
name = "derate of 7"
file = "kit header"
edit = [{ pattern = 'slew_derate_from_library : 1\.0000000000', replace = 'slew_derate_from_library : 7' }]
says = ["slew_derate_from_library garbled: 7 is outside (0, 1]"]

[[case]]
name = "derate just above one"
file = "kit header"
edit = [{ pattern = 'slew_derate_from_library : 1\.0000000000', replace = 'slew_derate_from_library : 1.001' }]
says = ["slew_derate_from_library garbled: 1.001"]

[[case]]
name = "derate negative"
file = "kit header"
edit = [{ pattern = 'slew_derate_from_library : 1\.0000000000', replace = 'slew_derate_from_library : -0.5' }]
says = ["slew_derate_from_library garbled: -0.5"]

[[case]]
name = "derate exactly one"
file = "kit header"
edit = [{ pattern = 'slew_derate_from_library : 1\.0000000000', replace = 'slew_derate_from_library : 1' }]
passes = true

[[case]]
name = "derate of a 10 to 90 library"
file = "kit header"
edit = [{ pattern = 'slew_derate_from_library : 1\.0000000000', replace = 'slew_derate_from_library : 0.8' }]
passes = true

# units

[[case]]
name = "time unit of 2.5 ns"
file = "kit header"
edit = [{ pattern = 'time_unit : "1ns"', replace = 'time_unit : "2.5ns"' }]
says = ["time_unit garbled", "'2.5ns' is not 1, 10 or 100 of a unit"]

[[case]]
name = "time unit of 100 ps"
file = "kit header"
edit = [{ pattern = 'time_unit : "1ns"', replace = 'time_unit : "100ps"' }]
passes = true

# capacitance unit

[[case]]
name = "capacitance in farads"
file = "kit header"
edit = [{ pattern = 'capacitive_load_unit\(1\.0000000000, "pf"\)', replace = 'capacitive_load_unit(1, "f")' }]
says = ["capacitive_load_unit garbled", "'f' is neither ff nor pf"]

[[case]]
name = "capacitance in nanofarads"
file = "kit header"
edit = [{ pattern = 'capacitive_load_unit\(1\.0000000000, "pf"\)', replace = 'capacitive_load_unit(1, "nf")' }]
says = ["capacitive_load_unit garbled", "'nf'"]

[[case]]
name = "capacitance in upper-case femtofarads"
file = "kit header"
edit = [{ pattern = 'capacitive_load_unit\(1\.0000000000, "pf"\)', replace = 'capacitive_load_unit(1, "FF")' }]
passes = true

[[case]]
name = "capacitance in ten femtofarads"
file = "kit header"
edit = [{ pattern = 'capacitive_load_unit\(1\.0000000000, "pf"\)', replace = 'capacitive_load_unit(10, "fF")' }]
passes = true

# attributes given twice

[[case]]
name = "second capacitive_load_unit"
file = "kit header"
edit = [{ pattern = '(capacitive_load_unit\(1\.0000000000, "pf"\);)', replace = '\1\n    capacitive_load_unit(1, "ff");' }]
says = ["capacitive_load_unit given 2 times, expected one"]

[[case]]
name = "second operating_conditions of the same name"
file = "kit header"
edit = [{ pattern = '(default_operating_conditions : "tt_025C_1v80";)', replace = '''\1
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.6;
        process : 1.0;
        temperature : 25.0;
    }''' }]
says = ["operating_conditions (tt_025C_1v80) given 2 times, expected one"]

[[case]]
name = "second operating_conditions of another name"
file = "kit header"
edit = [{ pattern = '(default_operating_conditions : "tt_025C_1v80";)', replace = '''\1
    operating_conditions ("tt_100C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 100.0;
    }''' }]
passes = true

[[case]]
name = "nom_voltage given twice"
file = "kit header"
edit = [{ pattern = '(nom_voltage : 1\.8000000000;)', replace = '\1\n    nom_voltage : 1.6;' }]
says = ["attribute nom_voltage given twice in group library"]

[[case]]
name = "driver waveform index_1 given twice"
file = "kit header"
edit = [{ pattern = '(driver_waveform_name : "ramp";)', replace = '\1\n        index_1("0.01, 1.5");' }]
says = ["normalized_driver_waveform index_1 given 2 times, expected one"]

[[case]]
name = "library_features given twice"
file = "kit header"
edit = [{ pattern = '(library_features\("report_delay_calculation"\);)', replace = '\1\n    library_features("report_power_calculation");' }]
passes = true
