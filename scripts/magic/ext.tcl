# Magic batch script: the extracted netlist of one cell.
# Env: APC_CELL, APC_OUT, APC_EXT = pex (wiring capacitance, for users' simulations) or lvs
# (devices and nets alone, for netgen). Ports come in the .mag's port order, the table's.
set root [file normalize [file join [file dirname [info script]] .. ..]]
set cell $env(APC_CELL)
# Magic falls back to another technology when the kit's is missing: refuse to go on.
if {[tech name] ne "ihp-sg13g2"} {
    puts "APC ERROR: Magic runs technology [tech name], not ihp-sg13g2; is PDK_ROOT right?"
    quit -noprompt
}
set out $env(APC_OUT)
drc off
locking disable
addpath [file join $root cells $cell]
load $cell
select top cell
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
