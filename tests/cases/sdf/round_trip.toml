# Edits to the SDF that we write for a three-stage xnor3_1 chain from A to X (B=0 C=0), each of which
# the round trip must fail. Each edit replaces the first `count` matches of a regular expression
# (0 for all of them), and `says` is part of the problem reported.

[[case]]
name = "bare zero entry after the COND entries"
pattern = '\(CONDELSE \(IOPATH A X [^\n]*\)\)\)'
replacement = '(IOPATH A X (0.000000::0.000000))'
count = 0
says = "0.00 ps after the SDF is read back"

[[case]]
name = "default entry left without CONDELSE"
pattern = '\(CONDELSE (\(IOPATH A X [^\n]*\)\))\)'
replacement = '\1'
count = 0
says = "after the SDF is read back"

[[case]]
name = "one COND entry missing"
pattern = '\(COND B == 1.b0 && C == 1.b0\n\s*\(IOPATH A X [^\n]*\)\)\)\n'
replacement = ''
count = 1
says = "the SDF annotates"
