# Edits to a written library after its run, each of which `dalint check` must report as a
# difference from what the run wrote. A table edit names the table (the first of its name in
# the file), the row and column of the value, and either a factor or a new value in library units.
# A text edit replaces the first match of a regular expression.

[[case]]
name = "cell_rise away from the unseen points, times 3"
table = "cell_rise"
row = 3
column = 4
times = 3.0
says = "cell_rise: values[3, 4] reads"

[[case]]
name = "cell_rise set to -50 ns"
table = "cell_rise"
row = 3
column = 4
set = -50.0
says = "cell_rise: values[3, 4] reads -50"

[[case]]
name = "rise_transition at the first point, times 10"
table = "rise_transition"
row = 0
column = 0
times = 10.0
says = "rise_transition: values[0, 0] reads"

[[case]]
name = "rise_power in the middle, times 2"
table = "rise_power"
row = 1
column = 2
times = 2.0
says = "rise_power: values[1, 2] reads"

[[case]]
name = "a load index moved"
find = 'index_2\("0.001, '
replace = 'index_2("0.0011, '
says = "index_2[0] reads 0.0011"

[[case]]
name = "leakage of one state changed"
find = 'value : 1\.5;'
replace = 'value : 1.6;'
says = "leakage_power when !A: values reads 1.6"

[[case]]
name = "pin capacitance changed"
find = 'rise_capacitance : 0\.02;'
replace = 'rise_capacitance : 0.002;'
says = "pin A/rise_capacitance: values reads 0.002"

[[case]]
name = "header nominal voltage changed"
find = 'nom_voltage : 1\.8;'
replace = 'nom_voltage : 1.2;'
says = "header differs from the one the run wrote"

[[case]]
name = "a timing table dropped"
find = 'fall_transition \("delay_4x5"\) \{[^}]*\}'
replace = ''
says = "fall_transition missing"

[[case]]
name = "a when condition renamed"
find = 'when : "!A";'
replace = 'when : "A";'
says = "leakage_power when A given twice"

[[case]]
name = "output function changed"
find = 'function : "\(!A\)";'
replace = 'function : "A";'
says = "pin Y/function: reads 'A', the run wrote '(!A)'"

[[case]]
name = "power_down_function changed"
find = 'power_down_function : "\(!VPWR \+ VGND\)";'
replace = 'power_down_function : "(!VPWR)";'
says = "pin Y/power_down_function: reads '(!VPWR)', the run wrote '(!VPWR + VGND)'"

[[case]]
name = "pg_pin voltage name changed"
find = 'voltage_name : "VPB";'
replace = 'voltage_name : "VPWR";'
says = "pg_pin VPB/voltage_name: reads 'VPWR', the run wrote 'VPB'"
