# Magic batch script: the extracted netlist of one cell.
# Env: APC_CELL, APC_OUT, APC_EXT = pex (wiring capacitance, for users' simulations) or lvs
# (devices and nets alone, for netgen). Ports come in the .mag's port order, the table's.
source [file join [file dirname [info script]] common.tcl]
set out $env(APC_OUT)
apc_load
cd $out
extract do local
if {$env(APC_EXT) eq "lvs"} {
    extract no capacitance
    extract no coupling
}
extract all
if {$env(APC_EXT) eq "lvs"} {
    ext2spice lvs
} else {
    ext2spice cthresh 0
    ext2spice format ngspice
}
ext2spice subcircuit top on
ext2spice -o $cell.spice
file delete $cell.ext
puts "APC EXT $cell"
quit -noprompt
