# Runs every tests/*.test in its own tclsh and closes with 'N passed, N failed'.
# A file that crashes, skips a test or prints no totals counts as failed, never as passed.
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set start [clock milliseconds]
    catch {exec tclsh $file 2>@1} output
    puts $output
    puts [format "%s: %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {[regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" $output - total p s f]} {
        incr passed $p
        incr failed [expr {$f + $s}]
        if {$s} { puts "$name: $s skipped, counted as failed" }
    } else {
        puts "$name: no totals printed, counted as one failure"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
