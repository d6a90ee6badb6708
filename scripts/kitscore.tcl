# char on the kit's sg13g2_inv_1 and sg13g2_buf_4 at typ, beside the kit's typ Liberty: the
# median and worst relative error of every delay and slew table, a score and not a gate; and the
# kit cell by char beside ours (inv_1, buf_4) from the committed typ Liberty, at the middle point.
# Usage: tclsh scripts/kitscore.tcl   (after make; writes under build/kitscore/)
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apc

# The kit cells in the cell table's terms, and our cell of the same function.
set cells {
    sg13g2_inv_1 {kind logic inputs A outputs Y function {Y ~A} drive 1}
    sg13g2_buf_4 {kind logic inputs A outputs X function {X A} drive 4}
}
set ours_of {sg13g2_inv_1 inv_1 sg13g2_buf_4 buf_4}
set kit_lib [apc::kit libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set our_lib [file join $root views lib [apc::library_name typ].lib]
set corner [apc::corner typ]
set point [expr {$apc::middle * 7 + $apc::middle}]

# One cell's figures at the middle point: delays in ns, capacitances in pF, leakage in pW.
proc middle_line {name rise fall rise_capacitance fall_capacitance leakage} {
    format "%-13s middle point  cell_rise %.1f ps  cell_fall %.1f ps  capacitance %.3f fF  leakage %.1f pW" $name \
        [expr {$rise * 1e3}] [expr {$fall * 1e3}] [expr {($rise_capacitance + $fall_capacitance) * 500}] $leakage
}

if {[catch {
    set folder [file join $root build kitscore]
    file delete -force $folder
    foreach {cell entry} $cells {
        set run [file join $folder $cell]
        file mkdir $run
        set netlist [apc::extract $cell $run]
        set runs [apc::table_runs $entry {}]
        apc::ngspice $run [apc::deck $cell $entry $netlist $corner $runs] [file join $run session.log]
        set ours [apc::tables $cell $entry $corner $runs [apc::parse_session [file join $run session.log] $runs]]
        set theirs [apc::read_timing $kit_lib $cell]

        # Like for like at the middle point: the kit cell by char, ours from the committed Liberty.
        set arc [lindex [dict get $ours arcs] 0]
        set pin [dict get $arc input]
        set leakage [lmap pair [dict get $ours leakage] {lindex $pair 1}]
        puts [middle_line $cell [lindex [dict get $arc rise delay] $point] [lindex [dict get $arc fall delay] $point] \
            [dict get $ours pins $pin rise] [dict get $ours pins $pin fall] [expr {[tcl::mathop::+ {*}$leakage] / [llength $leakage]}]]
        set mine [apc::read_cell $our_lib [dict get $ours_of $cell]]
        set group [lindex [dict get $mine timing] 0]
        set pin [dict get $group related]
        puts [middle_line [dict get $ours_of $cell] [lindex [dict get $group tables cell_rise] 2 $point] \
            [lindex [dict get $group tables cell_fall] 2 $point] [dict get $mine pins $pin rise_capacitance] \
            [dict get $mine pins $pin fall_capacitance] [dict get $mine cell_leakage_power]]

        foreach arc [dict get $ours arcs] {
            set output [dict get $arc output]
            set input [dict get $arc input]
            foreach {group edge figure} {cell_rise rise delay cell_fall fall delay rise_transition rise slew fall_transition fall slew} {
                lassign [dict get $theirs $output $input $group] index_1 index_2 values
                if {$index_1 ne [dict get $ours slews] || [lmap v $index_2 {format %.6g $v}] ne [lmap v [dict get $ours loads] {format %.6g $v}]} {
                    error "apc: $cell $group: the kit's index differs from ours"
                }
                lassign [apc::score [dict get $arc $edge $figure] $values] median worst at
                set slew [lindex $index_1 [expr {$at / 7}]]
                set load [lindex $index_2 [expr {$at % 7}]]
                puts [format "%-13s %-13s median %5.1f %%  worst %+6.1f %% at %s ns, %s pF" $cell $group $median $worst $slew $load]
                dict lappend all $figure {*}[lmap a [dict get $arc $edge $figure] b $values {list $a $b}]
            }
        }
    }
    foreach figure {delay slew} {
        set pairs [dict get $all $figure]
        lassign [apc::score [lmap p $pairs {lindex $p 0}] [lmap p $pairs {lindex $p 1}]] median worst
        puts [format "%-13s %-13s median %5.1f %%  worst %+6.1f %%  (%d points)" all $figure $median $worst [llength $pairs]]
    }
} message]} {
    puts stderr $message
    exit 1
}
