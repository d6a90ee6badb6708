# Magic batch script: draw one cell from cells/CELL/draw.tcl and save cells/CELL/CELL.mag.
# Usage: APC_CELL=inv_1 magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/magic/draw.tcl
source [file join [file dirname [info script]] common.tcl]
source [file join $root template template.tcl]
source [file join $root template draw.tcl]
snap internal
cellname create $cell
load $cell
source [file join $root cells $cell draw.tcl]
select top cell
set mag [file join $root cells $cell $cell.mag]
save $mag
# No timestamp churn: a redraw of the same source gives the same file.
set f [open $mag]
set text [read $f]
close $f
regsub -line {^timestamp [0-9]+$} $text {timestamp 0} text
set f [open $mag w]
puts -nonewline $f $text
close $f
puts "APC DRAWN $cell"
quit -noprompt
