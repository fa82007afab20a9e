# Read the Liberty file that DALINT_LIBERTY names; an error fails.
set path $::env(DALINT_LIBERTY)
if {[catch {read_liberty $path} message]} {
    puts "read_liberty $path: $message"
    exit 1
}
puts "read $path"
exit 0
