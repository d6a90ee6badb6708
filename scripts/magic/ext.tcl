# Magic batch script: the extracted netlist of one cell.
# Env: APC_CELL, APC_OUT, APC_EXT = pex (wiring capacitance, for users' simulations) or lvs
# (devices and nets alone, for netgen). Ports come in the .mag's port order, the table's.
# With APC_GDS, the cell is read from that GDS instead of its .mag.
source [file join [file dirname [info script]] common.tcl]
set out $env(APC_OUT)
if {[info exists env(APC_GDS)]} {
    # apc.tcl check extracts the GDS that the DRC read: a contact that Magic holds but writes no
    # cut for (a Via1 under 0.20 um) is then an open, as it is on the wafer.
    cd [file dirname $env(APC_GDS)]
    gds read [file tail $env(APC_GDS)]
    load $cell
    select top cell
} else {
    apc_load
}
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
