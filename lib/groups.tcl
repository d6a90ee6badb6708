# Conditional timing groups: the side states of an arc and sense, grouped so that hold analysis
# sees a table near the fastest state and setup the slowest (second review, case 3).

namespace eval apc {
    # Within a group the slowest and the fastest state lie at most this share of the slowest, or
    # this many ps, apart at every probe point, edge and figure (design review R1 and R3).
    variable group_share 0.05
    variable group_ps 2.0
}

# Whether the values (s) of one figure at one point may share a group.
proc apc::within_group {values} {
    variable group_share
    variable group_ps
    set slow [tcl::mathfunc::max {*}$values]
    set gap [expr {$slow - [tcl::mathfunc::min {*}$values]}]

    # A gap of exactly 5% or 2 ps is within; the factor keeps it so after rounding.
    set margin [expr {1.0 + 1e-9}]
    expr {$gap <= $group_share * abs($slow) * $margin || $gap <= $group_ps * 1e-12 * $margin}
}

# Whether a set of states may share a group. measured: {state {point {edge {delay slew}}}} as
# apc::state_spread takes it, figures in s.
proc apc::group_fits {measured} {
    dict for {point edges} [state_spread $measured] {
        dict for {edge figures} $edges {
            dict for {figure span} $figures {
                if {![within_group $span]} { return 0 }
            }
        }
    }
    return 1
}

# The states of one arc and sense in groups: a list of groups, each a list of states, the group
# of the slowest state first. measured as apc::group_fits takes it, with the same points and
# edges for every state. The states are taken slowest first (the greater delay of both edges at
# the middle point, or at the first point where there is no middle) and each joins the first
# group it fits, or starts one.
proc apc::state_groups {measured} {
    state_spread $measured
    set first [lindex [dict values $measured] 0]
    set point [expr {[dict exists $first middle] ? "middle" : [lindex [dict keys $first] 0]}]
    set order [lsort -real -decreasing -stride 2 -index 1 [concat {*}[lmap {state figures} $measured {
        list $state [tcl::mathfunc::max {*}[lmap {edge pair} [dict get $figures $point] {lindex $pair 0}]]
    }]]]

    set groups {}
    foreach {state -} $order {
        set placed 0
        for {set k 0} {$k < [llength $groups]} {incr k} {
            set members [concat [lindex $groups $k] [list $state]]
            if {[group_fits [dict filter $measured script {key -} {expr {$key in $members}}]]} {
                lset groups $k $members
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend groups [list $state]
        }
    }
    return $groups
}

# The groups of an arc {{sense vectors} ...}: for a sense with one state, that state; otherwise
# the groups of cells/CELL/states.tcl (key input,output), which must hold each of its states
# exactly once.
proc apc::arc_groups {arc grouping} {
    set key [dict get $arc input],[dict get $arc output]
    set result {}
    dict for {sense group} [sense_groups $arc] {
        set vectors [lmap state $group {lindex $state 0}]
        if {[llength $vectors] == 1} {
            lappend result [list $sense $vectors]
            continue
        }
        if {![dict exists $grouping $key]} {
            refuse "no timing groups for [string map {, { -> }} $key]; run tclsh apc.tcl char CELL -search"
        }
        set mine {}
        foreach members [dict get $grouping $key] {
            set inside [lmap vector $members {expr {$vector in $vectors ? $vector : [continue]}}]
            if {![llength $inside]} continue
            if {[llength $inside] != [llength $members]} {
                refuse "states.tcl groups {$members} for $key, which mixes senses or names a state that does not sensitise it"
            }
            lappend mine $members
        }
        set covered [concat {*}$mine]
        foreach vector $vectors {
            set count [llength [lsearch -all -exact $covered $vector]]
            if {$count != 1} {
                refuse "states.tcl puts the $sense state {$vector} of $key in $count groups, not one; run tclsh apc.tcl char CELL -search"
            }
        }
        foreach members $mine {
            lappend result [list $sense $members]
        }
    }
    return $result
}

# The Liberty writer's check of an arc's conditional groups {{sense when ...} ...}: every state a
# when names sensitises the arc with the group's sense, no state is in two groups, and every
# state of the arc is in one. An error names the first fault.
proc apc::check_groups {entry input output groups} {
    set states {}
    foreach arc [arcs $entry] {
        if {[dict get $arc input] eq $input && [dict get $arc output] eq $output} {
            set states [dict get $arc states]
        }
    }
    if {![llength $states]} {
        return -code error "apc: $input -> $output is no arc of the cell, so it can have no timing group"
    }
    set seen {}
    foreach group $groups {
        set sense [string map {_unate ""} [dict get $group sense]]
        set when [dict get $group when]
        if {![llength $when]} {
            return -code error "apc: $input -> $output: a conditional group with an empty when"
        }
        foreach vector $when {
            if {[list $vector $sense] ni $states} {
                return -code error "apc: $input -> $output: the $sense group's when \"[when_condition [list $vector]]\" covers no state that sensitises the arc with that sense"
            }
            if {$vector in $seen} {
                return -code error "apc: $input -> $output: the state \"[when_condition [list $vector]]\" is in two groups"
            }
            lappend seen $vector
        }
    }
    foreach state $states {
        if {[lindex $state 0] ni $seen} {
            return -code error "apc: $input -> $output: the state \"[when_condition [list [lindex $state 0]]]\" is in no group"
        }
    }
}
