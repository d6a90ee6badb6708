# The command line: apc::main dispatches to one proc a command; help texts live here.

namespace eval apc {
    variable commands [dict create \
        help  {help ?CMD?
    The commands, or one command's use.} \
        views {views CELL
    Writes build/views/CELL/: CELL.gds (Magic), CELL.lef (Magic, SITE apc_site),
    CELL.spice (Magic extraction with parasitic capacitance, the cell table's port order)
    and CELL.v (the functional model from cells/cells.tcl, with a specify block from the
    committed typ Liberty, views/lib/apc_typ_1p20V_25C.lib, where the cell has arcs).} \
        check {check CELL
    The kit's KLayout DRC (run_drc.py --no_density) on the cell alone, then netgen LVS with
    the kit's setup against cells/CELL/CELL.cdl. Writes build/check/CELL/. Exit 0 clean,
    1 on a violation or a mismatch, 2 on a bad call.} \
        char {char CELL ?-corners {typ slow}? ?-search | -verify?
    NLDM tables (the kit's 7 x 7 index), pin capacitance, internal energy and leakage, one
    ngspice session per corner on the netlist that signoff extract writes. Writes
    build/char/CELL/CORNER/tables.tcl and the stamp of its inputs; make lib turns them into
    views/lib. -search ranks the side states of each arc and writes cells/CELL/states.tcl,
    which is committed. -verify extracts afresh, holds the committed Liberty to its stamp
    (views/lib/stamps/) and re-simulates the middle point and two diagonal corners of every
    timing group, pin capacitance and leakage: build/verify/CELL/CORNER/report.txt.} \
        block {block
    OpenROAD places and routes block/apc_block.v (every drawn row cell) on rows of apc_site,
    with tap_1 as endcap and every 48 um, a power grid that reaches VDD and VSS only through
    tap_1's pads, and fill_1, fill_2 and fill_4; Magic writes its GDS from the DEF and the
    cells' .mag. Writes build/block/: apc_block.odb, .def, .gds and block.png (KLayout).} \
    ]
}

# Run one command line; the exit code: 0 done, 1 a failure or a finding, 2 a bad call.
proc apc::main {argv} {
    variable commands
    set code [catch {
        set argv [lassign $argv command]
        if {$command eq "" || $command eq "help"} {
            help {*}$argv
        } elseif {[dict exists $commands $command]} {
            cmd_$command {*}$argv
        } else {
            refuse "unknown command '$command'; 'tclsh apc.tcl help' lists them"
        }
    } result options]
    if {!$code} {
        return [expr {$result eq "" ? 0 : $result}]
    }
    puts stderr $result
    switch -- [lindex [dict get $options -errorcode] 1] {
        USAGE { return 2 }
        TOOL { return 1 }
        default { puts stderr [dict get $options -errorinfo]; return 1 }
    }
}

proc apc::help {args} {
    variable commands
    if {[llength $args] > 1} {
        refuse "help takes one command at most"
    }
    if {[llength $args]} {
        set name [lindex $args 0]
        if {![dict exists $commands $name]} {
            refuse "unknown command '$name'; 'tclsh apc.tcl help' lists them"
        }
        puts "tclsh apc.tcl [dict get $commands $name]"
        return 0
    }
    puts "tclsh apc.tcl COMMAND ...: the apc cell library's command. Every command writes under build/."
    dict for {name text} $commands {
        puts "  [lindex [split $text \n] 0]"
    }
    puts "'tclsh apc.tcl help CMD' tells more."
    return 0
}

# One CELL argument and nothing else.
proc apc::one_cell {command words} {
    if {[llength $words] != 1 || [string match -* [lindex $words 0]]} {
        refuse "usage: tclsh apc.tcl $command CELL"
    }
    return [lindex $words 0]
}
