# Magic batch script: the GDS of one cell, written from its .mag.
# Env: APC_CELL (the cell), APC_OUT (the folder to write CELL.gds into).
set root [file normalize [file join [file dirname [info script]] .. ..]]
set cell $env(APC_CELL)
# Magic falls back to another technology when the kit's is missing: refuse to go on.
if {[tech name] ne "ihp-sg13g2"} {
    puts "APC ERROR: Magic runs technology [tech name], not ihp-sg13g2; is PDK_ROOT right?"
    quit -noprompt
}
drc off
locking disable
addpath [file join $root cells $cell]
load $cell
select top cell
expand
gds write [file join $env(APC_OUT) $cell.gds]
puts "APC GDS $cell"
quit -noprompt
