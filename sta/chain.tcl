# Path delays of one chain on our library, and its SDF as OpenSTA writes it.

source [file join [file dirname [info script]] chain_design.tcl]

if {![info exists ::env(DALINT_SDF_DIGITS)]} {
    fail "DALINT_SDF_DIGITS is not set"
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

# An unconditioned group beside when groups on the same pins is a cond default arc. With those arcs
# off, the when group that the case analysis selects times the path, which is what the gate compares.
# The SDF is written with them on, so that every default arc carries its own delays.
if {[catch {
    paths own spef
    paths default spef
    write_sdf -digits $::env(DALINT_SDF_DIGITS) -no_timestamp -no_version $::env(DALINT_SDF)
} message]} {
    fail $message
}
puts done
exit 0
