* Stand-in model library for the pool tests: an RC stage needs no devices
.lib tt
.endl tt
