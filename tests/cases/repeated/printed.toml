# What `ngspice -b` printed for a deck of two nor4b_4 copies at 69 ps and 9 fF, 1.2548 ns apart (c0: A falls
# and Y rises, c1: A rises and Y falls), and edits of it. Each case names the points that must fail and words
# their reason must hold.

returncode = 0
stderr = ""
stdout = """
No. of Data Rows : 1261

  Measurements for Transient Analysis

reached             =  1.800000e+00
c0_in               =   1.322264315000e-09
c0_out              =   1.582009027752e-09
c0_lower            =   1.490752782591e-09
c0_upper            =   1.713870303828e-09
c1_in               =   1.322264315000e-09
c1_out              =   1.372662846154e-09
c1_lower            =   1.387479904080e-09
c1_upper            =   1.352900840036e-09


Total analysis time (seconds) = 1.84133
"""

[[case]]
name = "a .meas missing"
drop = ["c1_upper"]
fails = [1]
words = "c1_upper missing"

[[case]]
name = "a .meas failed"
drop = ["c1_out"]
stderr = """
Error: measure  c1_out  when(WHEN) : out of interval
 .meas tran c1_out when v(c1_y)=0.9 fall=1 td=1.2647643e-09 failed!
"""
fails = [1]
words = "out of interval"

[[case]]
name = "a garbled time"
replace = { c0_lower = "1.49075278259le-09" }
fails = [0]
words = "not a time"

[[case]]
name = "not a number"
replace = { c0_in = "nan" }
fails = [0]
words = "not a time"

[[case]]
name = "a .meas printed twice"
repeat = ["c0_out"]
fails = [0, 1]
words = "twice"

[[case]]
name = "stop time not reached"
drop = ["reached"]
stderr = """
Error: measure  reached  find(AT) : out of interval
 .meas tran reached find v(vpwr) at=2.5175e-09 failed!
"""
fails = [0, 1]
words = "stop time"

[[case]]
name = "a deck that fails"
returncode = 1
stderr = """
Error: Could not find include file /nokit/cells.spice
ERROR: fatal error in ngspice, exit(1)
"""
fails = [0, 1]
words = "Could not find include file"

[[case]]
name = "a nonzero exit alone"
returncode = 1
fails = [0, 1]
words = "exited 1"

[[case]]
name = "an aborted transient"
stderr = """
doAnalyses: TRAN:  Timestep too small; time = 1.3e-09, timestep = 1.25e-22: trouble with node "c0_y"
run simulation(s) aborted
"""
fails = [0, 1]
words = "Timestep too small"

[[case]]
name = "no measurement section"
drop = ["Measurements for Transient Analysis"]
fails = [0, 1]
words = "measurement sections"
