# Our periodic library in a findings report of clkinv_8 and xnor3_1, made from the committed CI-sample library
# with one edit. A case that stops the report gives the words of its one error line (says), and the report
# then writes nothing. Any other case must be reported, with the words of the History section of findings.md
# (not_run), and every timing row that the rule did not judge says so in its note.
#
# file
#   none    no --periodic, and the build folder holds no periodic library
#   named   --periodic names a file that does not exist
#   (not given) the edited copy, named with --periodic

[[case]]
name = "no periodic library in the build folder"
file = "none"
not_run = ["The history rule was not run on any table", "dalint_periodic__tt_025C_1v80.lib is missing"]

[[case]]
name = "periodic library named but missing"
file = "named"
says = ["periodic library missing (named with --periodic)"]

[[case]]
name = "clkinv_8 not in the periodic library"
edit = [{ pattern = 'cell \("sky130_fd_sc_hd__clkinv_8"\)', replace = 'cell ("sky130_fd_sc_hd__clkinv_88")' }]
not_run = ["`clkinv_8` Y from A negative_unate: the cell is not in the periodic library", "of the 24 tables judged"]

[[case]]
name = "clkinv_8 arc left out of the periodic library"
edit = [{ pattern = '(cell \("sky130_fd_sc_hd__clkinv_8"\)[\s\S]*?related_pin : "A";\s*timing_sense : )"negative_unate"', replace = '\g<1>"positive_unate"' }]
not_run = ["`clkinv_8` Y from A negative_unate: the periodic library has no such group", "of the 24 tables judged"]

[[case]]
name = "clkinv_8 cell_rise value garbled"
edit = [{ pattern = '(cell \("sky130_fd_sc_hd__clkinv_8"\)[\s\S]*?cell_rise \("delay_\d+x\d+"\) \{\s*index_1\("[^"]*"\);\s*index_2\("[^"]*"\);\s*values\(")0\.', replace = '\g<1>0.x' }]
says = ["sky130_fd_sc_hd__clkinv_8"]

[[case]]
name = "clkinv_8 cell_fall load index off the shipped one"
edit = [{ pattern = '(cell \("sky130_fd_sc_hd__clkinv_8"\)[\s\S]*?cell_fall \("delay_\d+x\d+"\) \{\s*index_1\("[^"]*"\);\s*index_2\("0\.0005, )0\.00187299', replace = '\g<1>0.00197299' }]
says = ["cell sky130_fd_sc_hd__clkinv_8", "pin Y", "periodic cell_fall", "index_2", "disagrees with ours"]

[[case]]
name = "periodic header garbled"
edit = [{ pattern = 'time_unit : "1ns";', replace = 'time_unit : "1 nano";' }]
says = ["time_unit"]

[[case]]
name = "periodic library of another corner"
edit = [{ pattern = 'library \("dalint__tt_025C_1v80"\)', replace = 'library ("dalint__ss_n40C_1v28")' }]
says = ["dalint__ss_n40C_1v28", "corner tt_025C_1v80 was asked for"]
