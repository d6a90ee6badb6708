# apc views CELL: one batch script per view, into build/views/CELL/.

proc apc::cmd_views {args} {
    set cell [one_cell views $args]
    sources $cell
    # The Verilog's specify block comes from the committed typ Liberty of a cell with arcs.
    set liberty ""
    if {[llength [arcs [cell $cell]]]} {
        set liberty [path views lib [library_name typ].lib]
        if {![file exists $liberty] || ([catch {cell_body $liberty $cell} message] && [string match "* has no cell $cell" $message])} {
            refuse "no typ Liberty of $cell in [relative $liberty]; run make lib"
        }
        # Read it whole now, so a garbled group stops the run before any tool starts.
        read_cell $liberty $cell
    }
    set target [path build views $cell]
    set tmp [scratch $target]
    # On an error the run folder stays outside build/ with the logs that the message names.
    views_into $cell $tmp $liberty
    publish $tmp $target
    puts "apc views $cell: build/views/$cell/ holds $cell.gds $cell.lef $cell.spice $cell.v"
    return 0
}

proc apc::views_into {cell folder liberty} {
    magic gds.tcl $cell $folder [file join $folder gds.log]
    magic lef.tcl $cell $folder [file join $folder lef.log]
    # A LEF whose signal pins the router can't reach is no view (design-review O5).
    set faults [pin_faults [file join $folder $cell.lef] $cell]
    if {[llength $faults]} {
        return -code error -errorcode {APC TOOL} "apc: the LEF of $cell breaks the pin-access rule:\n[join $faults \n]"
    }
    magic ext.tcl $cell $folder [file join $folder ext.log] {APC_EXT pex}
    # The LEF's pins and the netlist's ports are the cell table's, in its order: a port label
    # lost from the layout must not pass.
    set ports [ports $cell]
    set pins [dict keys [read_lef [file join $folder $cell.lef] $cell]]
    if {$pins ne $ports} {
        return -code error -errorcode {APC TOOL} "apc: the LEF of $cell has pins {$pins}; the cell table has {$ports}"
    }
    set found [netlist_ports [file join $folder $cell.spice] $cell]
    if {$found ne $ports} {
        return -code error -errorcode {APC TOOL} "apc: the extracted netlist of $cell has ports {$found}; the cell table has {$ports}"
    }
    set log [file join $folder verilog.log]
    if {[catch {exec tclsh [path scripts verilog.tcl] $cell $folder {*}[expr {$liberty eq "" ? {} : [list $liberty]}] > $log 2>@1}]} {
        failed "scripts/verilog.tcl" $log
    }
}

