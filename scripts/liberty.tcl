# The Liberty view of one corner: every drawn cell, its area from its layout and its tables from char.
# Usage: tclsh scripts/liberty.tcl CORNER FOLDER   writes FOLDER/apc_CORNER_..V_..C.lib
# Reads cells/CELL/CELL.mag and build/char/CELL/CORNER/tables.tcl. The tap and the fill
# cells have a group with area and supplies only, as the kit's fill cells have.
lassign $argv corner folder
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apc

if {[catch {
    apc::corner $corner
    set groups {}
    set characterised [apc::characterised]
    foreach cell [apc::drawn] {
        set entry [apc::cell $cell]
        lassign [apc::mag_size [file join $root cells $cell $cell.mag]] width height
        set tables ""
        if {$cell in $characterised} {
            set tables [apc::read_tables [file join $root build char $cell $corner tables.tcl]]
        }
        lappend groups [apc::liberty_cell $cell $entry [expr {$width * $height}] $tables]
    }
    set name [apc::library_name $corner]
    file mkdir $folder
    set f [open [file join $folder $name.lib] w]
    puts -nonewline $f [apc::liberty_library $corner [join $groups \n]]
    close $f
} message]} {
    puts stderr $message
    exit 1
}
