# Edits to one cell of the kit Liberty, refused by read_cell or check_kit_cell, or passing where marked.

[[case]]
name = "clkinv_8 as it is"
file = "kit cell"
cell = "clkinv_8"
passes = true

[[case]]
name = "xnor3_1 as it is"
file = "kit cell"
cell = "xnor3_1"
passes = true

[[case]]
name = "nor4b_4 as it is"
file = "kit cell"
cell = "nor4b_4"
passes = true

[[case]]
name = "a2bb2oi_1 as it is"
file = "kit cell"
cell = "a2bb2oi_1"
passes = true

[[case]]
name = "mux2i_2 as it is"
file = "kit cell"
cell = "mux2i_2"
passes = true

[[case]]
name = "fa_1 as it is"
file = "kit cell"
cell = "fa_1"
passes = true

[[case]]
name = "inv_1 as it is"
file = "kit cell"
cell = "inv_1"
passes = true

# table indexes

[[case]]
name = "cell_rise slews out of order"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = '(cell_rise \("del_1_7_7"\) \{\s*index_1\(")0\.0100000000, 0\.0230506000', replace = '\g<1>0.0230506000, 0.0100000000' }]
says = ["pin Y", "related_pin A", "cell_rise: index_1 garbled", "is not strictly increasing"]

[[case]]
name = "rise_power load repeated"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = '(rise_power \("power_outputs_1"\) \{\s*index_1\("[^"]*"\);\s*index_2\("0\.0005000000, )0\.0018729910', replace = '\g<1>0.0005000000' }]
says = ["internal_power", "related_pin A", "rise_power: index_2 garbled", "is not strictly increasing"]

[[case]]
name = "fall_transition last load below the one before"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = '(fall_transition \("del_1_7_7"\) \{\s*index_1\("[^"]*"\);\s*index_2\("[^"]*, )1\.3815400000', replace = '\g<1>0.3' }]
says = ["fall_transition: index_2 garbled", "is not strictly increasing"]

[[case]]
name = "cell_fall negative load"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = '(cell_fall \("del_1_7_7"\) \{\s*index_1\("[^"]*"\);\s*index_2\(")0\.0005000000', replace = '\g<1>-0.0005000000' }]
says = ["related_pin A", "cell_fall: index_2 garbled", "-0.0005 is not positive"]

[[case]]
name = "rise_transition zero slew"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = '(rise_transition \("del_1_7_7"\) \{\s*index_1\(")0\.0100000000', replace = '\g<1>0' }]
says = ["rise_transition: index_1 garbled", "0 is not positive"]

[[case]]
name = "cell_fall first load just above zero"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = '(cell_fall \("del_1_7_7"\) \{\s*index_1\("[^"]*"\);\s*index_2\(")0\.0005000000', replace = '\g<1>0.000000001' }]
passes = true

# what characterisation takes from the timing groups

[[case]]
name = "one-dimensional cell_rise"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = '(?s)(cell_rise \("del_1_7_7"\) \{\s*index_1\("[^"]*"\);)\s*index_2\("[^"]*"\);\s*values\(("[^"]*").*?\);', replace = '\1\n                    values(\2);' }]
says = ["cell sky130_fd_sc_hd__clkinv_8, pin Y", "related_pin A", "cell_rise has no index_2"]

[[case]]
name = "cell_fall with one slew"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = '(?s)(cell_fall \("del_1_7_7"\) \{\s*index_1\(")[^"]*("\);\s*index_2\("[^"]*"\);\s*values\("[^"]*").*?\);', replace = '\g<1>0.0100000000\2);' }]
says = ["pin Y", "related_pin A", "cell_fall is 1 by 7"]

[[case]]
name = "cell_rise missing"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = 'cell_rise \("del_1_7_7"\) \{[^}]*\}', replace = '' }]
says = ["cell sky130_fd_sc_hd__clkinv_8, pin Y", "related_pin A", "cell_rise missing"]

[[case]]
name = "rise_transition missing from the D_N group"
file = "kit cell"
cell = "nor4b_4"
edit = [{ pattern = '(related_pin : "D_N";\s*)rise_transition \("del_1_7_7"\) \{[^}]*\}', replace = '\1' }]
says = ["cell sky130_fd_sc_hd__nor4b_4, pin Y", "related_pin D_N", "rise_transition missing"]

[[case]]
name = "fall_transition missing from the negative SUM group of CIN"
file = "kit cell"
cell = "fa_1"
edit = [{ pattern = 'fall_transition \("del_1_7_7"\) \{[^}]*\}(\s*related_pin : "CIN";\s*rise_transition \("del_1_7_7"\) \{[^}]*\}\s*timing_sense : "negative_unate";)', replace = '\1' }]
says = ["cell sky130_fd_sc_hd__fa_1, pin SUM", "related_pin CIN", "fall_transition missing"]

[[case]]
name = "output without a timing group"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = '(?s)timing \(\) \{.*?timing_type : "combinational";\s*\}', replace = '' }]
says = ["pin Y", "no timing group"]

# pins and rails

[[case]]
name = "output without a function"
file = "kit cell"
cell = "clkinv_8"
edit = [{ drop = 'function : "\(!A\)";' }]
says = ["cell sky130_fd_sc_hd__clkinv_8, pin Y", "output without a function"]

[[case]]
name = "function of a pin the cell lacks"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = 'function : "\(!A\)"', replace = 'function : "(!B)"' }]
says = ["cell sky130_fd_sc_hd__clkinv_8", "names pins that are not inputs: B"]

[[case]]
name = "three-state output of einvp_1"
file = "kit cell"
cell = "einvp_1"
says = ["cell sky130_fd_sc_hd__einvp_1, pin Z", "three-state output (three_state \"(TE')\")",
        "not characterised yet"]

[[case]]
name = "einvp_1 with its three_state dropped"
file = "kit cell"
cell = "einvp_1"
edit = [{ drop = "three_state : \"\\(TE'\\)\";" }]
says = ["cell sky130_fd_sc_hd__einvp_1, pin TE", "input that moves no output in any state"]

[[case]]
name = "inout pin"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = 'direction : "input"', replace = 'direction : "inout"' }]
says = ["pin A", "direction 'inout' is neither input nor output"]

[[case]]
name = "negative input capacitance"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = 'capacitance : 0\.0202110000', replace = 'capacitance : -0.02' }]
says = ["pin A", "capacitance -0.02 is negative"]

[[case]]
name = "input pin without a capacitance"
file = "kit cell"
cell = "clkinv_8"
edit = [{ drop = ' capacitance : 0\.0202110000;' }, { drop = 'fall_capacitance : 0\.0188400000;' },
        { drop = 'rise_capacitance : 0\.0215810000;' }]
says = ["pin A", "input without a capacitance"]

[[case]]
name = "input pin with a rise capacitance alone"
file = "kit cell"
cell = "clkinv_8"
edit = [{ drop = ' capacitance : 0\.0202110000;' }, { drop = 'fall_capacitance : 0\.0188400000;' }]
passes = true

[[case]]
name = "rail the testbench does not drive"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = 'pg_pin \("VPB"\)', replace = 'pg_pin ("KAPWR")' }]
says = ["pg_pins are VGND, VNB, KAPWR, VPWR", "drives VPWR, VGND, VPB, VNB"]

[[case]]
name = "rail missing"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = 'pg_pin \("VNB"\) \{[^}]*\}', replace = '' }]
says = ["pg_pins are VGND, VPB, VPWR"]
