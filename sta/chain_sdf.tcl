# The same chain timed again from an SDF file alone.

source [file join [file dirname [info script]] chain_design.tcl]

if {[catch {read_sdf $::env(DALINT_SDF)} message]} {
    fail $message
}
with_output_to_variable delays {report_annotated_delay}
set totals [lrange [regexp -all -inline -line {^[ \t]*(\d+)[ \t]+(\d+)[ \t]+(\d+)[ \t]*$} $delays] end-2 end]
if {[llength $totals] != 3 || [lindex $totals 0] != [lindex $totals 1] + [lindex $totals 2]} {
    fail "annotated delay report not understood: $delays"
}
puts "sdf annotated [lindex $totals 1] of [lindex $totals 0]"

if {[catch {
    paths own sdf
    paths default sdf
} message]} {
    fail $message
}
puts done
exit 0
