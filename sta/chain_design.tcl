# The chain as sta/chain.tcl and sta/chain_sdf.tcl both time it: our library, the Verilog, the SPEF,
# case analysis on the side inputs and the input slew. Every line printed is parsed.

proc fail {message} {
    puts "error: $message"
    exit 1
}

foreach name {DALINT_LIBERTY DALINT_VERILOG DALINT_SPEF DALINT_SDF DALINT_SLEW DALINT_CASE DALINT_NETS} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}

# worst path from each input edge to each output edge, with the default arcs on or off
proc paths {arcs stage} {
    set ::sta_cond_default_arcs_enabled [expr {$arcs eq "default"}]
    foreach from {rise fall} {
        foreach to {rise fall} {
            set ends [find_timing_paths -unconstrained -path_delay max -${from}_from [get_ports chain_in] \
                          -${to}_to [get_ports chain_out]]
            foreach end $ends {
                puts "path $arcs $stage $from $to [$end data_arrival_time]"
            }
        }
    }
}

if {[catch {
    read_liberty $::env(DALINT_LIBERTY)
    read_verilog $::env(DALINT_VERILOG)
    link_design chain
    read_spef $::env(DALINT_SPEF)
} message]} {
    fail $message
}

# side inputs and input slew
if {[catch {
    foreach pair $::env(DALINT_CASE) {
        lassign [split $pair =] pin value
        set_case_analysis $value [get_ports $pin]
    }
    set_input_transition [sta::time_sta_ui $::env(DALINT_SLEW)] [get_ports chain_in]
} message]} {
    fail $message
}
