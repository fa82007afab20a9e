# Output internal energy between the points of a committed library's table. Each row is simulated on the
# toggle bench with the library's own driver waveform (the recorded pair of the pin's toggle, its side pins
# held), and the library's table, read back from its file and interpolated as OpenSTA does, must come
# within 5 % or 0.5 fJ of it. `edge` is the output's edge, as the table is named.

[[case]]
name = "clkinv_8 Y fall at ff_n40C_1v95, slew 1287.7 ps, load 94.59 fF"
corner = "ff_n40C_1v95"
library = "liberty/ff_n40C_1v95/dalint__ff_n40C_1v95.lib"
cell = "clkinv_8"
pin = "A"
output = "Y"
state = ""
edge = "fall"
slew_ps = 1287.7
load_ff = 94.59

[[case]]
name = "clkinv_8 Y fall at ff_n40C_1v95, slew 1287.7 ps, load 83.79 fF"
corner = "ff_n40C_1v95"
library = "liberty/ff_n40C_1v95/dalint__ff_n40C_1v95.lib"
cell = "clkinv_8"
pin = "A"
output = "Y"
state = ""
edge = "fall"
slew_ps = 1287.7
load_ff = 83.79

[[case]]
name = "clkinv_8 Y fall at ff_n40C_1v95, slew 1500 ps, load 94.59 fF"
corner = "ff_n40C_1v95"
library = "liberty/ff_n40C_1v95/dalint__ff_n40C_1v95.lib"
cell = "clkinv_8"
pin = "A"
output = "Y"
state = ""
edge = "fall"
slew_ps = 1500.0
load_ff = 94.59

[[case]]
name = "clkinv_8 Y fall at ff_n40C_1v95, slew 1287.7 ps, load 200.58 fF"
corner = "ff_n40C_1v95"
library = "liberty/ff_n40C_1v95/dalint__ff_n40C_1v95.lib"
cell = "clkinv_8"
pin = "A"
output = "Y"
state = ""
edge = "fall"
slew_ps = 1287.7
load_ff = 200.58

[[case]]
name = "clkinv_8 Y fall at ff_n40C_1v95, slew 863.06 ps, load 13.157 fF"
corner = "ff_n40C_1v95"
library = "liberty/ff_n40C_1v95/dalint__ff_n40C_1v95.lib"
cell = "clkinv_8"
pin = "A"
output = "Y"
state = ""
edge = "fall"
slew_ps = 863.06
load_ff = 13.157

[[case]]
name = "clkinv_8 Y fall at tt_025C_1v80, slew 16.53 ps, load 1128.36 fF"
corner = "tt_025C_1v80"
library = "liberty/tt_025C_1v80/dalint__tt_025C_1v80.lib"
cell = "clkinv_8"
pin = "A"
output = "Y"
state = ""
edge = "fall"
slew_ps = 16.53
load_ff = 1128.36

[[case]]
name = "clkinv_8 Y fall at ss_n40C_1v28, slew 1488.6 ps, load 325.46 fF"
corner = "ss_n40C_1v28"
library = "liberty/ss_n40C_1v28/dalint__ss_n40C_1v28.lib"
cell = "clkinv_8"
pin = "A"
output = "Y"
state = ""
edge = "fall"
slew_ps = 1488.6
load_ff = 325.46

[[case]]
name = "clkinv_8 Y fall at ff_n40C_1v95, slew 1393.84 ps, load 158.395 fF"
corner = "ff_n40C_1v95"
library = "liberty/ff_n40C_1v95/dalint__ff_n40C_1v95.lib"
cell = "clkinv_8"
pin = "A"
output = "Y"
state = ""
edge = "fall"
slew_ps = 1393.84
load_ff = 158.395
