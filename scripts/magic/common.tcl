# Sourced first by every Magic batch script of scripts/magic/: the project's root, the cell
# (APC_CELL), and a refusal to go on under any technology but the kit's, which Magic falls back
# from when the kit's rcfile is missing.
set root [file normalize [file join [file dirname [info script]] .. ..]]
set cell $env(APC_CELL)
if {[tech name] ne "ihp-sg13g2"} {
    puts "APC ERROR: Magic runs technology [tech name], not ihp-sg13g2; is PDK_ROOT right?"
    quit -noprompt
}
drc off
locking disable

# Load the cell's .mag from its own folder.
proc apc_load {} {
    addpath [file join $::root cells $::cell]
    load $::cell
    select top cell
}
