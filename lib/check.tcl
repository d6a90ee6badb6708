# apc check CELL: the kit's DRC on the cell alone, then netgen LVS against its CDL.
# The reports stay in build/check/CELL/ whatever the verdict; a tool that fails leaves build/ as it was.

proc apc::cmd_check {args} {
    set cell [one_cell check $args]
    lassign [sources $cell] mag cdl
    set target [path build check $cell]
    set tmp [scratch $target]
    # On an error the run folder stays outside build/ with the logs that the message names.
    lassign [check_into $cell $cdl $tmp] drc match
    set total [tcl::mathop::+ 0 {*}[dict values $drc]]
    set words [list "apc check $cell:"]
    if {$total} {
        lappend words "DRC $total violations ([join [dict keys $drc] {, }]), see build/check/$cell/drc;"
    } else {
        lappend words "DRC clean;"
    }
    if {[string match match* $match]} {
        lappend words "LVS $match"
    } elseif {[regexp {^mismatch: (.*)$} $match - why]} {
        lappend words "LVS mismatch ($why), see build/check/$cell/lvs/lvs.report"
    } else {
        lappend words "LVS mismatch, see build/check/$cell/lvs/lvs.report"
    }
    # The verdict first: a build/ that can't be written must not lose it.
    puts [join $words " "]
    publish $tmp $target
    return [expr {$total || ![string match match* $match]}]
}

proc apc::check_into {cell cdl folder} {
    file mkdir [file join $folder drc] [file join $folder lvs]
    magic gds.tcl $cell $folder [file join $folder gds.log]
    set drc [klayout_drc [file join $folder $cell.gds] $cell [file join $folder drc] [file join $folder drc.log]]
    set lvs [file join $folder lvs]
    magic ext.tcl $cell $lvs [file join $lvs ext.log] [list APC_EXT lvs APC_GDS [file join $folder $cell.gds]]
    # The kit's netgen setup knows MOS devices as four-pin subcircuits (X), as Magic writes
    # them; the CDL writes them as M cards, so netgen reads a copy with X cards. The cells
    # that the CDL calls (X cards) come after it, from their own CDL.
    set text [schematic_text $cdl $cell]
    regsub -all -line {^([Mm])(\S+)} $text {X\1\2} text
    set schematic [file join $lvs schematic.spice]
    set f [open $schematic w]
    puts -nonewline $f $text
    close $f
    set layout [file join $lvs $cell.spice]
    set match [netgen_lvs $layout $schematic $cell $lvs [file join $lvs netgen.log]]
    if {$match eq "empty"} {
        set match [ports_only $layout $cdl $cell]
    }
    return [list $drc $match]
}

# The text of a cell's CDL, then of each cell it calls that its own file does not define, from
# cells/NAME/NAME.cdl, each once, calls of calls included.
proc apc::schematic_text {cdl cell} {
    set f [open $cdl]
    set text [read $f]
    close $f
    set done [list $cell]
    set todo [dict get [read_cdl $cdl $cell] calls]
    while {[llength $todo]} {
        set todo [lassign $todo called]
        if {$called in $done} continue
        lappend done $called
        if {[regexp -nocase -line "^\\.subckt\\s+$called\\s" $text]} continue
        set file [path cells $called $called.cdl]
        set f [open $file]
        append text \n [read $f]
        close $f
        lappend todo {*}[dict get [read_cdl $file $called] calls]
    }
    return $text
}

# A cell with no device (tap, fill) matches when the layout has no device either and each of
# the schematic's ports is a net of its own: Magic drops the name of a port shorted to another.
proc apc::ports_only {layout cdl cell} {
    set drawn [read_cdl $layout $cell]
    set wanted [read_cdl $cdl $cell]
    if {![llength [dict get $drawn devices]] && ![llength [dict get $wanted devices]]
        && [lsort [dict get $drawn ports]] eq [lsort [dict get $wanted ports]]} {
        return "match (ports only: no device)"
    }
    return mismatch
}
