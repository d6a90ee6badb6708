# A second simulation of each kind of figure that char reports (delay, slew, pin capacitance,
# internal energy, leakage): a hand-written ngspice deck of inv_1 at the middle grid point of each
# corner (tests/cases/inv_1_hand_CORNER.sp), held to the committed Liberty of that corner
# (views/lib) within 5%. Units: ns, pF, pJ, pW.
source [file join [file dirname [info script]] common.tcl]

# A line for each figure where ours and theirs differ by more than share of theirs. With a
# title, every figure is printed too, for the results' table.
proc apart {figures share {title ""}} {
    set wrong {}
    foreach {name ours theirs} $figures {
        if {$title ne ""} {
            puts [format "%s %-16s char %10.5g  deck %10.5g  %+6.2f%%" $title $name $ours $theirs [expr {100.0 * ($ours - $theirs) / abs($theirs)}]]
        }
        if {abs($ours - $theirs) > $share * abs($theirs)} {
            lappend wrong [format "%s: char %.5g, hand-written deck %.5g" $name $ours $theirs]
        }
    }
    return $wrong
}

# The group of an arc that has no when, among a cell's timing or internal_power groups.
proc default_group {groups related output} {
    foreach group $groups {
        if {[dict get $group related] eq $related && [dict get $group output] eq $output && [dict get $group when] eq ""} {
            return $group
        }
    }
    return -code error "no group of $related -> $output without a when"
}

test second-1 {the comparison: just inside and just past 5% in both orders, a factor of 2, swapped edges} -body {
    list [apart {d 1.049 1.0} 0.05] [llength [apart {d 1.051 1.0} 0.05]] \
        [llength [apart {d 1.0 1.052} 0.05]] [llength [apart {d 1.0 1.054} 0.05]] \
        [llength [apart {d 2.0 1.0} 0.05]] [llength [apart {rise 0.302693 0.327322 fall 0.327322 0.302693} 0.05]] \
        [llength [apart {e -0.46 -0.45} 0.05]] [llength [apart {e -0.50 -0.45} 0.05]]
} -result {{} 1 0 1 1 2 0 1}

foreach corner {typ slow} {
    test second-2-$corner "inv_1 at $corner: char's delay, slew, capacitance, energy and leakage within 5% of the hand deck" -setup {
        set run [makeDirectory hand-$corner]
        exec sh -c {cd "$1" && signoff extract signoff/apc.toml inv_1 -j 1 --out "$2/signoff" --to "$2"} - $root $run
        file copy [file join $root tests cases inv_1_hand_$corner.sp] $run
        set f [open [file join $run .spiceinit] w]
        puts $f "osdi [apc::kit libs.tech ngspice osdi psp103.osdi]"
        puts $f "setcs sourcepath = ( \$sourcepath [apc::kit libs.tech ngspice models] )"
        close $f
    } -body {
        exec sh -c {cd "$1" && ngspice -b "$2" > hand.log 2>&1} - $run inv_1_hand_$corner.sp
        set hand [dict create]
        foreach {- name value} [regexp -all -line -inline {^(\w+)\s+=\s+(\S+)} [viewFile [file join $run hand.log]]] {
            if {![dict exists $hand $name]} { dict set hand $name $value }
        }
        set cell [apc::read_cell [file join $root views lib [apc::library_name $corner].lib] inv_1]
        set vdd [dict get [apc::corner $corner] vdd]
        set timing [default_group [dict get $cell timing] A Y]
        set power [default_group [dict get $cell power] A Y]
        set point [expr {$apc::middle * 7 + $apc::middle}]
        set load [lindex [dict get $power tables rise_power] 1 $apc::middle]
        set leakage [dict create {*}[join [dict get $cell leakage]]]
        apart [list \
            rise_delay [lindex [dict get $timing tables cell_rise] 2 $point] [expr {[dict get $hand rise_delay] * 1e9}] \
            fall_delay [lindex [dict get $timing tables cell_fall] 2 $point] [expr {[dict get $hand fall_delay] * 1e9}] \
            rise_slew [lindex [dict get $timing tables rise_transition] 2 $point] [expr {[dict get $hand rise_slew] * 1e9}] \
            fall_slew [lindex [dict get $timing tables fall_transition] 2 $point] [expr {[dict get $hand fall_slew] * 1e9}] \
            rise_capacitance [dict get $cell pins A rise_capacitance] [expr {-[dict get $hand charge_up] / $vdd * 1e12}] \
            fall_capacitance [dict get $cell pins A fall_capacitance] [expr {[dict get $hand charge_down] / $vdd * 1e12}] \
            rise_energy [lindex [dict get $power tables rise_power] 2 $point] [expr {([dict get $hand energy_down] - $load * 1e-12 * $vdd * $vdd) * 1e12}] \
            fall_energy [lindex [dict get $power tables fall_power] 2 $point] [expr {[dict get $hand energy_up] * 1e12}] \
            leakage_low [dict get $leakage !A] [expr {[dict get $hand leakage_low] * 1e12}] \
            leakage_high [dict get $leakage A] [expr {[dict get $hand leakage_high] * 1e12}]] 0.05 "inv_1 $corner"
    } -result {}
}

finish
