# Path delays of one chain on our library, before and after an SDF round trip. Every line printed is parsed.

proc fail {message} {
    puts "error: $message"
    exit 1
}

foreach name {DALINT_LIBERTY DALINT_VERILOG DALINT_SPEF DALINT_SDF DALINT_SDF_DIGITS DALINT_SLEW DALINT_CASE
              DALINT_NETS DALINT_ARC} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}

proc paths {stage} {
    foreach from {rise fall} {
        foreach to {rise fall} {
            set ends [find_timing_paths -unconstrained -path_delay max -${from}_from [get_ports chain_in] \
                          -${to}_to [get_ports chain_out]]
            foreach end $ends {
                puts "path $stage $from $to [$end data_arrival_time]"
            }
        }
    }
}

# An unconditioned arc beside conditional ones on the same pins is a cond default arc. We switch
# those off so that the when group selected by the case analysis times the path.
set sta_cond_default_arcs_enabled 0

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

# wires as OpenSTA holds them
set scene [sta::cmd_scene]
foreach name $::env(DALINT_NETS) {
    puts "wire $name [[get_nets $name] wire_capacitance $scene max]"
}
with_output_to_variable annotation {report_parasitic_annotation}
if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]
    || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]} {
    fail "parasitic annotation report not understood: $annotation"
}
puts "unannotated $unannotated partially $partial"

if {[catch {paths spef} message]} {
    fail $message
}

# SDF round trip
if {[catch {
    write_sdf -digits $::env(DALINT_SDF_DIGITS) -no_timestamp -no_version $::env(DALINT_SDF)
    read_sdf $::env(DALINT_SDF)
} message]} {
    fail $message
}
set file [open $::env(DALINT_SDF)]
set sdf [read $file]
close $file
lassign $::env(DALINT_ARC) from to
puts "sdf entries [regexp -all "\\(IOPATH $from $to " $sdf]"
with_output_to_variable delays {report_annotated_delay}
set totals [lrange [regexp -all -inline -line {^[ \t]*(\d+)[ \t]+(\d+)[ \t]+(\d+)[ \t]*$} $delays] end-2 end]
if {[llength $totals] != 3 || [lindex $totals 0] != [lindex $totals 1] + [lindex $totals 2]} {
    fail "annotated delay report not understood: $delays"
}
puts "sdf annotated [lindex $totals 1] of [lindex $totals 0]"

if {[catch {paths sdf} message]} {
    fail $message
}
puts done
exit 0
