# Timed paths under real fanout. A kit inv_2 from a 53 ps ramp drives the first stage, every load is an input
# pin of the same cell and pin in the same side state (the next stage's among them), outputs off the path
# carry 0.5 fF, and there is no wire. OpenSTA must come within 10 % of ngspice on each. A cell left out of the
# written library is timed on its left-out model, and a row of it that misses names its signoff/pending row
# under listed.

[[case]]
name = "a2bb2oi_1 B2 fanout 3, rising input"
corner = "tt_025C_1v80"
library = "liberty/six/tt_025C_1v80/dalint__tt_025C_1v80.lib"
cell = "a2bb2oi_1"
input = "B2"
output = "Y"
state = "A1_N=0 A2_N=1 B1=1"
stages = 1
fanout = 3
input_edge = "rise"

[[case]]
name = "a2bb2oi_1 B2 fanout 5, rising input"
corner = "tt_025C_1v80"
library = "liberty/six/tt_025C_1v80/dalint__tt_025C_1v80.lib"
cell = "a2bb2oi_1"
input = "B2"
output = "Y"
state = "A1_N=0 A2_N=1 B1=1"
stages = 1
fanout = 5
input_edge = "rise"

[[case]]
name = "a2bb2oi_1 B2 fanout 8, rising input"
corner = "tt_025C_1v80"
library = "liberty/six/tt_025C_1v80/dalint__tt_025C_1v80.lib"
cell = "a2bb2oi_1"
input = "B2"
output = "Y"
state = "A1_N=0 A2_N=1 B1=1"
stages = 1
fanout = 8
input_edge = "rise"

[[case]]
name = "xnor3_1 C fanout 3, falling input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=0"
stages = 1
fanout = 3
input_edge = "fall"

[[case]]
name = "xnor3_1 C fanout 3, 11 stages, falling input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=0"
stages = 11
fanout = 3
input_edge = "fall"

[[case]]
name = "xnor3_1 C fanout 3, 11 stages, rising input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=0"
stages = 11
fanout = 3
input_edge = "rise"

[[case]]
name = "xnor3_1 C fanout 3, A=0 B=1, falling input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=1"
stages = 1
fanout = 3
input_edge = "fall"

[[case]]
name = "clkinv_8 fanout 4, 11 stages, rising input"
corner = "ss_n40C_1v28"
library = "liberty/ss_n40C_1v28/dalint__ss_n40C_1v28.lib"
cell = "clkinv_8"
input = "A"
output = "Y"
state = ""
stages = 11
fanout = 4
input_edge = "rise"

[[case]]
name = "clkinv_8 fanout 6, 11 stages, rising input"
corner = "ss_n40C_1v28"
library = "liberty/ss_n40C_1v28/dalint__ss_n40C_1v28.lib"
cell = "clkinv_8"
input = "A"
output = "Y"
state = ""
stages = 11
fanout = 6
input_edge = "rise"

[[case]]
name = "clkinv_8 fanout 8, 11 stages, rising input"
corner = "ss_n40C_1v28"
library = "liberty/ss_n40C_1v28/dalint__ss_n40C_1v28.lib"
cell = "clkinv_8"
input = "A"
output = "Y"
state = ""
stages = 11
fanout = 8
input_edge = "rise"
[[case]]
name = "clkinv_8 fanout 3, rising input"
corner = "tt_025C_1v80"
library = "liberty/tt_025C_1v80/dalint__tt_025C_1v80.lib"
cell = "clkinv_8"
input = "A"
output = "Y"
state = ""
stages = 1
fanout = 3
input_edge = "rise"

[[case]]
name = "clkinv_8 fanout 3, falling input"
corner = "tt_025C_1v80"
library = "liberty/tt_025C_1v80/dalint__tt_025C_1v80.lib"
cell = "clkinv_8"
input = "A"
output = "Y"
state = ""
stages = 1
fanout = 3
input_edge = "fall"

[[case]]
name = "a2bb2oi_1 B1 fanout 3, rising input"
corner = "tt_025C_1v80"
library = "liberty/six/tt_025C_1v80/dalint__tt_025C_1v80.lib"
cell = "a2bb2oi_1"
input = "B1"
output = "Y"
state = "A1_N=1 A2_N=0 B2=1"
stages = 1
fanout = 3
input_edge = "rise"

[[case]]
name = "a2bb2oi_1 B1 fanout 3, falling input"
corner = "tt_025C_1v80"
library = "liberty/six/tt_025C_1v80/dalint__tt_025C_1v80.lib"
cell = "a2bb2oi_1"
input = "B1"
output = "Y"
state = "A1_N=1 A2_N=0 B2=1"
stages = 1
fanout = 3
input_edge = "fall"

[[case]]
name = "mux2i_2 A1 fanout 3, rising input"
corner = "tt_025C_1v80"
library = "liberty/six/tt_025C_1v80/dalint__tt_025C_1v80.lib"
cell = "mux2i_2"
input = "A1"
output = "Y"
state = "A0=0 S=1"
stages = 1
fanout = 3
input_edge = "rise"

[[case]]
name = "mux2i_2 A1 fanout 3, falling input"
corner = "tt_025C_1v80"
library = "liberty/six/tt_025C_1v80/dalint__tt_025C_1v80.lib"
cell = "mux2i_2"
input = "A1"
output = "Y"
state = "A0=0 S=1"
stages = 1
fanout = 3
input_edge = "fall"

[[case]]
name = "mux2i_2 S fanout 3, rising input"
corner = "tt_025C_1v80"
library = "liberty/six/tt_025C_1v80/dalint__tt_025C_1v80.lib"
cell = "mux2i_2"
input = "S"
output = "Y"
state = "A0=0 A1=1"
stages = 1
fanout = 3
input_edge = "rise"

[[case]]
name = "mux2i_2 S fanout 3, falling input"
corner = "tt_025C_1v80"
library = "liberty/six/tt_025C_1v80/dalint__tt_025C_1v80.lib"
cell = "mux2i_2"
input = "S"
output = "Y"
state = "A0=0 A1=1"
stages = 1
fanout = 3
input_edge = "fall"

# C at A != B and A = B under heavier fanout, and a chain at A != B in which a real xnor3_1 edge drives every
# stage after the first

[[case]]
name = "xnor3_1 C fanout 8, A=0 B=1, rising input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=1"
stages = 1
fanout = 8
input_edge = "rise"

[[case]]
name = "xnor3_1 C fanout 5, A=0 B=1, rising input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=1"
stages = 1
fanout = 5
input_edge = "rise"

[[case]]
name = "xnor3_1 C fanout 3, A=0 B=1, 11 stages, rising input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=1"
stages = 11
fanout = 3
input_edge = "rise"

[[case]]
name = "xnor3_1 C fanout 3, A=0 B=1, 11 stages, falling input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=1"
stages = 11
fanout = 3
input_edge = "fall"

[[case]]
name = "xnor3_1 C fanout 8, A=0 B=1, falling input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=1"
stages = 1
fanout = 8
input_edge = "fall"

[[case]]
name = "xnor3_1 C fanout 8, A=0 B=0, rising input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=0"
stages = 1
fanout = 8
input_edge = "rise"

[[case]]
name = "xnor3_1 C fanout 8, A=0 B=0, falling input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=0"
stages = 1
fanout = 8
input_edge = "fall"

# C at fanout 12

[[case]]
name = "xnor3_1 C fanout 12, A=0 B=1, rising input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=1"
stages = 1
fanout = 12
input_edge = "rise"

[[case]]
name = "xnor3_1 C fanout 12, A=0 B=0, falling input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=0"
stages = 1
fanout = 12
input_edge = "fall"

# C up to X's max_capacitance (154.7 fF, about 44 C pins). At A != B a slow edge lets more of C's charge
# arrive before the midpoint, so no one rise_capacitance holds both state classes here.

[[case]]
name = "xnor3_1 C fanout 16, A=0 B=1, rising input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=1"
stages = 1
fanout = 16
input_edge = "rise"
listed = "cell:sky130_fd_sc_hd__xnor3_1/*/paths"
listed_error_pct = -11.62

[[case]]
name = "xnor3_1 C fanout 16, A=0 B=1, falling input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=1"
stages = 1
fanout = 16
input_edge = "fall"

[[case]]
name = "xnor3_1 C fanout 16, A=0 B=0, rising input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=0"
stages = 1
fanout = 16
input_edge = "rise"

[[case]]
name = "xnor3_1 C fanout 16, A=0 B=0, falling input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=0"
stages = 1
fanout = 16
input_edge = "fall"

[[case]]
name = "xnor3_1 C fanout 32, A=0 B=1, rising input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=1"
stages = 1
fanout = 32
input_edge = "rise"
listed = "cell:sky130_fd_sc_hd__xnor3_1/*/paths"
listed_error_pct = -21.68

[[case]]
name = "xnor3_1 C fanout 32, A=0 B=1, falling input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=1"
stages = 1
fanout = 32
input_edge = "fall"

[[case]]
name = "xnor3_1 C fanout 32, A=0 B=0, rising input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=0"
stages = 1
fanout = 32
input_edge = "rise"

[[case]]
name = "xnor3_1 C fanout 32, A=0 B=0, falling input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=0"
stages = 1
fanout = 32
input_edge = "fall"

# The heaviest loads X allows: 44 C pins on the classes whose loads rise (rise_capacitance) and 49 on those
# whose loads fall (fall_capacitance)

[[case]]
name = "xnor3_1 C fanout 44, A=0 B=1, rising input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=1"
stages = 1
fanout = 44
input_edge = "rise"
listed = "cell:sky130_fd_sc_hd__xnor3_1/*/paths"
listed_error_pct = -25.93

[[case]]
name = "xnor3_1 C fanout 44, A=0 B=0, falling input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=0"
stages = 1
fanout = 44
input_edge = "fall"

[[case]]
name = "xnor3_1 C fanout 49, A=0 B=1, falling input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=1"
stages = 1
fanout = 49
input_edge = "fall"

[[case]]
name = "xnor3_1 C fanout 49, A=0 B=0, rising input"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=0"
stages = 1
fanout = 49
input_edge = "rise"
