* RC stage for the pool tests
.subckt rc_stage A Y VGND
R1 A Y 10k
C1 Y VGND 2f
.ends
