# Damage done to a cache that holds the results of two rc_stage points, before the same points run
# again. A case with `cut` keeps that share of the file's bytes, one with `text` replaces the file,
# and one with `row` replaces the result of every row. `says` is what the stop must hold, and
# `failed` the reason of a legal cached result that fails its point. A case with neither must give
# the results of the first run.

[[case]]
name = "truncated"
cut = 0.5
says = "not a sound sqlite database (database disk image is malformed)"

[[case]]
name = "text"
text = "key,deck,result\n"
says = "not a sound sqlite database (file is not a database)"

[[case]]
name = "garbage JSON"
row = '{"crossings": {"A:rise:0.5'
says = "is not JSON"

[[case]]
name = "empty object"
row = '{}'
says = "holds no end"

[[case]]
name = "list"
row = '[1e-09]'
says = "holds no JSON object"

[[case]]
name = "failed point"
row = '{"failed": "ngspice session died on this point 3 times"}'
says = "holds no end"

[[case]]
name = "error not text"
row = '{"error": 5}'
says = "holds an error that is not text"

[[case]]
name = "operating point on a transient"
row = '{"currents": {"VPWR": 1e-12}}'
says = "holds no end"

[[case]]
name = "end as text"
row = '{"crossings": {"A:rise:0.500000": 3.5e-11, "Y:rise:0.500000": 6e-11}, "charges": {}, "finals": {"Y": 1.8}, "end": "1e-09", "stop": 1e-09}'
says = "holds end = '1e-09', not a number"

[[case]]
name = "final as true"
row = '{"crossings": {"A:rise:0.500000": 3.5e-11, "Y:rise:0.500000": 6e-11}, "charges": {}, "finals": {"Y": true}, "end": 1e-09, "stop": 1e-09}'
says = "holds finals Y = True, not a number"

[[case]]
name = "crossing missing"
row = '{"crossings": {"A:rise:0.500000": 3.5e-11}, "charges": {}, "finals": {"Y": 1.8}, "end": 1e-09, "stop": 1e-09}'
says = "holds no crossings of Y:rise:0.500000"

[[case]]
name = "finals missing"
row = '{"crossings": {"A:rise:0.500000": 3.5e-11, "Y:rise:0.500000": 6e-11}, "charges": {}, "end": 1e-09, "stop": 1e-09}'
says = "holds no finals table"

# legal cached results
[[case]]
name = "ngspice error"
row = '{"error": "doAnalyses: TRAN:  Timestep too small"}'
failed = "ngspice: doAnalyses: TRAN:  Timestep too small"

[[case]]
name = "intact"
