# Energy through real loads. A kit inv_2 on a supply of its own drives a string of stages, every stage input
# carries `fanout` input pins of the same cell and pin in the same side state, and every net carries
# `wire_ff` of wire. The supply energy of the stages and loads must come within 2 % of what the library books.

[[case]]
name = "clkinv_8 5 stages, tt_025C_1v80"
corner = "tt_025C_1v80"
library = "liberty/tt_025C_1v80/dalint__tt_025C_1v80.lib"
cell = "clkinv_8"
input = "A"
output = "Y"
state = ""
stages = 5
fanout = 1
wire_ff = 2.0
toggles = 40
interval_ns = 6.0

[[case]]
name = "clkinv_8 5 stages, ss_n40C_1v28"
corner = "ss_n40C_1v28"
library = "liberty/ss_n40C_1v28/dalint__ss_n40C_1v28.lib"
cell = "clkinv_8"
input = "A"
output = "Y"
state = ""
stages = 5
fanout = 1
wire_ff = 2.0
toggles = 40
interval_ns = 6.0

[[case]]
name = "clkinv_8 5 stages, ff_n40C_1v95"
corner = "ff_n40C_1v95"
library = "liberty/ff_n40C_1v95/dalint__ff_n40C_1v95.lib"
cell = "clkinv_8"
input = "A"
output = "Y"
state = ""
stages = 5
fanout = 1
wire_ff = 2.0
toggles = 40
interval_ns = 6.0

[[case]]
name = "xnor3_1 C fanout 3, A=0 B=1"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=1"
stages = 5
fanout = 3
wire_ff = 2.0
toggles = 20
interval_ns = 3.0

[[case]]
name = "xnor3_1 C fanout 3, A=0 B=0"
corner = "tt_025C_1v80"
library = "liberty/left_out/tt_025C_1v80/dalint_left_out__tt_025C_1v80.lib"
cell = "xnor3_1"
input = "C"
output = "X"
state = "A=0 B=0"
stages = 5
fanout = 3
wire_ff = 2.0
toggles = 20
interval_ns = 3.0
