# Shipped cells made from a cell of the committed CI-sample library with one pattern applied. The shipped
# cell keeps our default timing groups and one output energy group per related pin (the mean over our
# states), as the kit's cells do. Every row of the named tables must carry the cause, or none may.
#
# patterns
#   swap       exchange two tables of the group
#   scale      multiply a table by factor
#   ripple     multiply a table by 1 + factor, with the sign of factor alternating over the points
#   state      take the table from our group of that `when`
#   convention add C_L VDD^2 / 2 times factor to rise_power and take it off fall_power
#   leakage    give vector `when` the measured leakage of vector `source`, times factor
#   history    take a table from our periodic group, times factor
#
# Every case also has a periodic cell for the history rule: our own cell with every timing table times
# periodic_factor (1 where not given), and with the named tables of the compared group taken from our group of
# when periodic_state where that is given.
#
# A case with our_slope first adds C_L VDD^2 / 2 times our_slope to both energy tables of our own cell, so that
# our energies climb with the load and the fit sees the difference of the two files, not the shipped table alone.

[[case]]
name = "clkinv_8 cell_rise and cell_fall swapped"
cell = "clkinv_8"
pattern = "swap"
pin = "Y"
related_pin = "A"
sense = "negative_unate"
tables = ["cell_rise", "cell_fall"]
cause = "rise and fall swapped"
fires = true

[[case]]
name = "clkinv_8 transitions swapped"
cell = "clkinv_8"
pattern = "swap"
pin = "Y"
related_pin = "A"
sense = "negative_unate"
tables = ["rise_transition", "fall_transition"]
cause = "rise and fall swapped"
fires = true

[[case]]
name = "clkinv_8 cell_rise 30 % slow is not a swap"
cell = "clkinv_8"
pattern = "scale"
factor = 1.3
pin = "Y"
related_pin = "A"
sense = "negative_unate"
tables = ["cell_rise"]
cause = "rise and fall swapped"
fires = false

[[case]]
name = "clkinv_8 output energy swapped"
cell = "clkinv_8"
pattern = "swap"
pin = "Y"
related_pin = "A"
tables = ["rise_power", "fall_power"]
cause = "rise and fall swapped"
fires = true

[[case]]
name = "xnor3_1 B cell_fall from the faster state"
cell = "xnor3_1"
pattern = "state"
when = "!A&C"
pin = "X"
related_pin = "B"
sense = "positive_unate"
tables = ["cell_fall"]
cause = "side state: matches when !A&C"
fires = true

[[case]]
name = "xnor3_1 B cell_fall 20 % above the slowest state is no side state"
cell = "xnor3_1"
pattern = "scale"
factor = 1.2
pin = "X"
related_pin = "B"
sense = "positive_unate"
tables = ["cell_fall"]
cause = "side state"
fires = false

[[case]]
name = "xnor3_1 leakage of !A&!B&!C given the value of A&B&C"
cell = "xnor3_1"
pattern = "leakage"
when = "!A&!B&!C"
source = "A&B&C"
factor = 1.0
cause = "when mismatch: matches when A&B&C"
fires = true

[[case]]
name = "xnor3_1 leakage of !A&!B&!C three times its own is no when mismatch"
cell = "xnor3_1"
pattern = "leakage"
when = "!A&!B&!C"
source = "!A&!B&!C"
factor = 3.0
cause = "when mismatch"
fires = false

[[case]]
name = "clkinv_8 output energy in the kit's convention"
cell = "clkinv_8"
pattern = "convention"
factor = 1.0
pin = "Y"
related_pin = "A"
cause = "convention"
fires = true

[[case]]
name = "clkinv_8 output energy with 0.8 of half the load energy"
cell = "clkinv_8"
pattern = "convention"
factor = 0.8
pin = "Y"
related_pin = "A"
cause = "convention"
fires = false

[[case]]
name = "clkinv_8 output energy as ours"
cell = "clkinv_8"
pattern = "convention"
factor = 0.0
pin = "Y"
related_pin = "A"
cause = "convention"
fires = false

[[case]]
name = "clkinv_8 output energy in the kit's convention, ours climbing with the load"
cell = "clkinv_8"
pattern = "convention"
factor = 1.0
our_slope = 0.5
pin = "Y"
related_pin = "A"
cause = "convention"
fires = true

[[case]]
name = "clkinv_8 output energy as ours, ours climbing with the load"
cell = "clkinv_8"
pattern = "convention"
factor = 0.0
our_slope = 0.5
pin = "Y"
related_pin = "A"
cause = "convention"
fires = false

[[case]]
name = "xnor3_1 C cell_rise 20 % slow everywhere"
cell = "xnor3_1"
pattern = "scale"
factor = 1.2
pin = "X"
related_pin = "C"
sense = "negative_unate"
tables = ["cell_rise"]
cause = "device models"
fires = true

[[case]]
name = "xnor3_1 C cell_rise 20 % off in alternating signs"
cell = "xnor3_1"
pattern = "ripple"
factor = 0.2
pin = "X"
related_pin = "C"
sense = "negative_unate"
tables = ["cell_rise"]
cause = "device models"
fires = false

[[case]]
name = "clkinv_8 cell_rise from a periodic table 10 % faster"
cell = "clkinv_8"
pattern = "history"
factor = 1.0
periodic_factor = 0.9
pin = "Y"
related_pin = "A"
sense = "negative_unate"
tables = ["cell_rise"]
cause = "history"
fires = true

[[case]]
name = "clkinv_8 slews 2 % off a periodic table 10 % faster"
cell = "clkinv_8"
pattern = "history"
factor = 1.02
periodic_factor = 0.9
pin = "Y"
related_pin = "A"
sense = "negative_unate"
tables = ["rise_transition", "fall_transition"]
cause = "history"
fires = true

[[case]]
name = "clkinv_8 cell_fall from a periodic table 4 % faster agrees"
cell = "clkinv_8"
pattern = "history"
factor = 1.0
periodic_factor = 0.96
pin = "Y"
related_pin = "A"
sense = "negative_unate"
tables = ["cell_fall"]
cause = "history"
fires = false

[[case]]
name = "clkinv_8 cell_rise 10 % fast with a periodic table as ours is no history"
cell = "clkinv_8"
pattern = "scale"
factor = 0.9
pin = "Y"
related_pin = "A"
sense = "negative_unate"
tables = ["cell_rise"]
cause = "history"
fires = false

[[case]]
name = "clkinv_8 cell_rise 10 % fast with a periodic table 5 % faster is no history"
cell = "clkinv_8"
pattern = "scale"
factor = 0.9
periodic_factor = 0.95
pin = "Y"
related_pin = "A"
sense = "negative_unate"
tables = ["cell_rise"]
cause = "history"
fires = false

[[case]]
name = "xnor3_1 C cell_rise from a periodic table 15 % faster"
cell = "xnor3_1"
pattern = "history"
factor = 1.0
periodic_factor = 0.85
pin = "X"
related_pin = "C"
sense = "negative_unate"
tables = ["cell_rise"]
cause = "history"
fires = true

[[case]]
name = "xnor3_1 B cell_fall from the faster state, which is also the periodic table, is side state"
cell = "xnor3_1"
pattern = "state"
when = "!A&C"
periodic_state = "!A&C"
pin = "X"
related_pin = "B"
sense = "positive_unate"
tables = ["cell_fall"]
cause = "side state: matches when !A&C"
fires = true
