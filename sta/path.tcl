# A path under real fanout on our library: the side inputs under case analysis, the input slew that
# ngspice shows, and 0.5 fF on every output off the path. Every line printed is parsed.

proc fail {message} {
    puts "error: $message"
    exit 1
}

foreach name {DALINT_LIBERTY DALINT_VERILOG DALINT_SLEW DALINT_LOAD DALINT_OPEN} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}

if {[catch {
    read_liberty $::env(DALINT_LIBERTY)
    read_verilog $::env(DALINT_VERILOG)
    link_design path
    set_case_analysis 0 [get_ports tie_lo]
    set_case_analysis 1 [get_ports tie_hi]
    set_input_transition [sta::time_sta_ui $::env(DALINT_SLEW)] [get_ports path_in]
    foreach port $::env(DALINT_OPEN) {
        set_load [sta::capacitance_sta_ui $::env(DALINT_LOAD)] [get_ports $port]
    }
} message]} {
    fail $message
}

# the when group that the case analysis selects times each stage, as in the chain gate
set ::sta_cond_default_arcs_enabled 0
if {[catch {
    foreach from {rise fall} {
        foreach to {rise fall} {
            foreach end [find_timing_paths -unconstrained -path_delay max -${from}_from [get_ports path_in] \
                             -${to}_to [get_ports path_out]] {
                puts "path $from $to [$end data_arrival_time]"
            }
        }
    }
} message]} {
    fail $message
}
puts done
exit 0
