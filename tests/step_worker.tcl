# One cell and corner of tests/step.test in a process of its own: extract, run char's deck and the
# 1 ps deck on the same runs, one after the other, and write the two sets of tables to
# FOLDER/tables.txt as a dict {fast TABLES reference TABLES}.
# Usage: tclsh tests/step_worker.tcl ROOT FOLDER CELL CORNER POINTS
lassign $argv root run cell corner points
lappend auto_path [file join $root lib]
package require apc

if {[catch {
    exec sh -c {cd "$1" && signoff extract signoff/apc.toml "$2" -j 1 --out "$3/signoff" --to "$3"} - $root $cell $run
    set entry [apc::cell $cell]
    set runs [apc::table_runs $entry [apc::states_of $cell] $points]
    set result [dict create]
    foreach step {fast reference} {
        set folder [file join $run $step]
        file mkdir $folder
        file copy [file join $run $cell.spice] $folder
        set netlist [file join $folder $cell.spice]
        set log [file join $folder session.log]
        apc::ngspice $folder [apc::deck $cell $entry $netlist [apc::corner $corner] $runs $step] $log
        dict set result $step [apc::tables $cell $entry [apc::corner $corner] $runs [apc::parse_session $log $runs]]
    }
    set f [open [file join $run tables.txt] w]
    puts $f $result
    close $f
} message]} {
    puts stderr "$cell at $corner: $message"
    exit 1
}
