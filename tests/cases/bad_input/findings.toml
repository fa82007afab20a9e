# Edits to one cell of the kit Liberty that must stop the findings report, which then writes nothing.
# Our library is the committed CI-sample library.

[[case]]
name = "clkinv_8 rise_transition missing"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = 'rise_transition \("del_1_7_7"\) \{[^}]*\}', replace = '' }]
says = ["cell sky130_fd_sc_hd__clkinv_8", "pin Y", "related_pin A", "rise_transition missing"]

[[case]]
name = "clkinv_8 fall_power missing"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = 'fall_power \("power_outputs_1"\) \{[^}]*\}', replace = '' }]
says = ["cell sky130_fd_sc_hd__clkinv_8", "pin Y", "internal_power related_pin A", "fall_power missing"]

[[case]]
name = "clkinv_8 cell_fall value garbled"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = '(cell_fall \("del_1_7_7"\) \{\s*index_1\("[^"]*"\);\s*index_2\("[^"]*"\);\s*values\(")0\.', replace = '\g<1>0.x' }]
says = ["cell sky130_fd_sc_hd__clkinv_8", "related_pin A", "cell_fall", "values garbled"]

[[case]]
name = "clkinv_8 not in the kit"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = 'cell \("sky130_fd_sc_hd__clkinv_8"\)', replace = 'cell ("sky130_fd_sc_hd__clkinv_88")' }]
says = ["cell sky130_fd_sc_hd__clkinv_8 not found"]

[[case]]
name = "clkinv_8 cell_rise slew index off ours"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = '(cell_rise \("del_1_7_7"\) \{\s*index_1\("0\.0100000000, )0\.0230506000', replace = '\g<1>0.0240506000' }]
says = ["cell sky130_fd_sc_hd__clkinv_8", "pin Y", "related_pin A", "cell_rise", "index_1", "disagrees with ours"]

[[case]]
name = "clkinv_8 rise_power load index off ours"
file = "kit cell"
cell = "clkinv_8"
edit = [{ pattern = '(rise_power \("power_outputs_1"\) \{\s*index_1\("[^"]*"\);\s*index_2\("0\.0005000000, )0\.0018729910', replace = '\g<1>0.0019729910' }]
says = ["cell sky130_fd_sc_hd__clkinv_8", "internal_power related_pin A", "rise_power", "index_2", "disagrees with ours"]

[[case]]
name = "del_1_7_7 runs over load first"
file = "kit cell"
cell = "clkinv_8"
header_edit = [{ pattern = '(lu_table_template \("del_1_7_7"\) \{\s*variable_1 : )"input_net_transition";\s*variable_2 : "total_output_net_capacitance";', replace = '\g<1>"total_output_net_capacitance";\n        variable_2 : "input_net_transition";' }]
says = ["cell sky130_fd_sc_hd__clkinv_8", "cell_rise", "template del_1_7_7 runs over total_output_net_capacitance, input_net_transition"]
