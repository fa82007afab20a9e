# One value of a settled result of the marked test point is set to a value that is not finite.
# `place` is the path of the value in the result, and `says` what the point's reason must hold.

[[case]]
place = ["finals", "Y"]
value = nan
says = "finals Y is nan"

[[case]]
place = ["end"]
value = nan
says = "end is nan"

[[case]]
place = ["end"]
value = inf
says = "end is inf"

[[case]]
place = ["stop"]
value = nan
says = "stop is nan"

[[case]]
place = ["crossings", "Y:fall:0.500000"]
value = nan
says = "crossings Y:fall:0.500000 is nan"

[[case]]
place = ["crossings", "Y:fall:0.500000"]
value = -inf
says = "crossings Y:fall:0.500000 is -inf"

[[case]]
place = ["charges", "VPWR"]
value = nan
says = "charges VPWR is nan"

[[case]]
place = ["marked", "levels", "Y", 2]
value = nan
says = "marked levels Y[2] is nan"

[[case]]
place = ["marked", "charges", "VPWR", 0]
value = inf
says = "marked charges VPWR[0] is inf"

# an operating point carries only its currents
[[case]]
analysis = "op"
place = ["currents", "VPWR"]
value = nan
says = "currents VPWR is nan"
