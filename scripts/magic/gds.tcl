# Magic batch script: the GDS of one cell, written from its .mag.
# Env: APC_CELL (the cell), APC_OUT (the folder to write CELL.gds into).
source [file join [file dirname [info script]] common.tcl]
apc_load
expand
gds write [file join $env(APC_OUT) $cell.gds]
puts "APC GDS $cell"
quit -noprompt
