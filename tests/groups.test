# Conditional timing groups: the 5% or 2 ps rule, the grouping, the groups of an arc from
# states.tcl, the Liberty writer's refusals, and the kit's sg13g2_a21oi_2 B1 -> Y tables.
source [file join [file dirname [info script]] common.tcl]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error"
}

# measured for apc::state_groups from {state {rise-delay fall-delay} ...} in ps: the same delays
# at every probe point, and slews of 20 ps.
proc flat {pairs} {
    set measured [dict create]
    foreach {state delays} $pairs {
        lassign $delays rise fall
        foreach point {middle 0,0 0,6 6,0 6,6} {
            dict set measured $state $point rise [list [expr {$rise * 1e-12}] 20e-12]
            dict set measured $state $point fall [list [expr {$fall * 1e-12}] 20e-12]
        }
    }
    return $measured
}

test groups-1 {the span rule: exactly 5% and exactly 2 ps are within, just past both is not} -body {
    lmap values {
        {1000e-12 950e-12} {950e-12 1000e-12} {1000e-12 949.9e-12}
        {20e-12 18e-12} {20e-12 17.99e-12} {40e-12 38.5e-12} {30e-12 30e-12}
    } { apc::within_group $values }
} -result {1 1 0 1 0 1 1}

test groups-2 {states at exactly 5% share a group; one just past starts its own, in either order} -body {
    lmap pairs {
        {s1 {1000 500} s2 {950 500}} {s2 {950 500} s1 {1000 500}}
        {s1 {1000 500} s2 {949 500}} {s2 {949 500} s1 {1000 500}}
    } { llength [apc::state_groups [flat $pairs]] }
} -result {1 1 2 2}

test groups-3 {the slowest leads, a fall edge or a corner point alone can split, and each state joins the first group it fits} -body {
    set corner [flat {a {100 100} b {99 99} c {98 60}}]
    dict set corner b 6,6 fall [list 80e-12 20e-12]
    list [apc::state_groups [flat {a {100 100} b {60 60} c {99 99} d {59 59}}]] \
        [apc::state_groups [flat {d {59 59} c {99 99} b {60 60} a {100 100}}]] \
        [llength [apc::state_groups $corner]]
} -result {{{a c} {b d}} {{a c} {b d}} 3}

test groups-4 {no state, a state without a point, and a figure that is no number fail} -body {
    set short [flat {a {100 100} b {90 90}}]
    dict unset short b 6,6
    set garbled [flat {a {100 100} b {90 90}}]
    dict set garbled b middle rise {9O 20e-12}
    list [refusal {apc::state_groups {}}] [refusal {apc::state_groups $short}] [refusal {apc::state_groups $garbled}]
} -result {{apc: no states to spread} {apc: state {b} has no rise at 6,6} {apc: state {b} has no delay for rise at middle: '9O'}}

# fa_1's A -> CO: two positive states; A -> S: two of each sense
set fa [apc::cell fa_1]
foreach arc [apc::arcs $fa] {
    dict set fa_arcs [dict get $arc input],[dict get $arc output] $arc
}

test groups-5 {the groups of an arc: one a state where a sense has one, else states.tcl's, each state once} -body {
    set xor [lindex [apc::arcs [apc::cell xor2_1]] 0]
    set co [dict get $fa_arcs A,CO]
    list [apc::arc_groups $xor {}] \
        [apc::arc_groups $co {A,CO {{{B 1 CI 0}} {{B 0 CI 1}}}}] \
        [apc::arc_groups $co {A,CO {{{B 0 CI 1} {B 1 CI 0}}}}]
} -result {{{positive {{B 0}}} {negative {{B 1}}}} {{positive {{B 1 CI 0}}} {positive {{B 0 CI 1}}}} {{positive {{B 0 CI 1} {B 1 CI 0}}}}}

test groups-6 {states.tcl without the arc, with a state twice or left out, or mixing senses, is refused} -body {
    set co [dict get $fa_arcs A,CO]
    set sum [dict get $fa_arcs A,S]
    lmap {arc grouping} [list \
        $co {} \
        $co {A,CO {{{B 1 CI 0}} {{B 1 CI 0} {B 0 CI 1}}}} \
        $co {A,CO {{{B 1 CI 0}}}} \
        $sum {A,S {{{B 0 CI 0} {B 0 CI 1}} {{B 1 CI 1}} {{B 1 CI 0}}}}] {
        refusal {apc::arc_groups $arc $grouping}
    }
} -result [list \
    "apc: no timing groups for A -> CO; run tclsh apc.tcl char CELL -search" \
    "apc: states.tcl puts the positive state {B 1 CI 0} of A,CO in 2 groups, not one; run tclsh apc.tcl char CELL -search" \
    "apc: states.tcl puts the positive state {B 0 CI 1} of A,CO in 0 groups, not one; run tclsh apc.tcl char CELL -search" \
    "apc: states.tcl groups {{B 0 CI 0} {B 0 CI 1}} for A,S, which mixes senses or names a state that does not sensitise it"]

test groups-7 {the Liberty writer's check: a when that covers no state, two groups that overlap, a state left out} -body {
    set both {{sense positive_unate when {{B 1 CI 0}}} {sense positive_unate when {{B 0 CI 1}}}}
    lmap groups [list $both \
        {{sense positive_unate when {{B 1 CI 0} {B 0 CI 0}}} {sense positive_unate when {{B 0 CI 1}}}} \
        {{sense negative_unate when {{B 1 CI 0}}} {sense positive_unate when {{B 0 CI 1}}}} \
        {{sense positive_unate when {{B 1 CI 0} {B 0 CI 1}}} {sense positive_unate when {{B 0 CI 1}}}} \
        {{sense positive_unate when {{B 1 CI 0}}}} \
        {{sense positive_unate when {}} {sense positive_unate when {{B 1 CI 0} {B 0 CI 1}}}}] {
        refusal {apc::check_groups $fa A CO $groups}
    }
} -result [list "no error" \
    {apc: A -> CO: the positive group's when "!B&!CI" covers no state that sensitises the arc with that sense} \
    {apc: A -> CO: the negative group's when "B&!CI" covers no state that sensitises the arc with that sense} \
    {apc: A -> CO: the state "!B&CI" is in two groups} \
    {apc: A -> CO: the state "!B&CI" is in no group} \
    {apc: A -> CO: a conditional group with an empty when}]

test groups-8 {the Liberty writer refuses a cell whose groups overlap, and writes the two groups of A -> CO with their whens and a default last} -body {
    set table [lrepeat 49 0.1]
    set figures [dict create delay $table slew $table energy $table]
    set plain [dict create rise $figures fall $figures]
    set arcs {}
    foreach arc [apc::arcs $fa] {
        set tables [dict merge [dict create input [dict get $arc input] output [dict get $arc output] sense [apc::sense [dict get $arc states]]] $plain]
        dict set tables groups [lmap pair [apc::arc_groups $arc {
            A,S {{{B 0 CI 0}} {{B 1 CI 1}} {{B 1 CI 0}} {{B 0 CI 1}}}
            B,S {{{A 0 CI 0} {A 1 CI 1}} {{A 1 CI 0} {A 0 CI 1}}}
            CI,S {{{A 0 B 0} {A 1 B 1}} {{A 0 B 1} {A 1 B 0}}}
            A,CO {{{B 1 CI 0}} {{B 0 CI 1}}}
            B,CO {{{A 1 CI 0} {A 0 CI 1}}}
            CI,CO {{{A 1 B 0} {A 0 B 1}}}
        }] {
            lassign $pair sense vectors
            dict merge [dict create sense ${sense}_unate when $vectors] $plain
        }]
        if {[llength [dict get $tables groups]] == 1} { dict unset tables groups }
        lappend arcs $tables
    }
    set inputs {A {rise 0.002 fall 0.002} B {rise 0.002 fall 0.002} CI {rise 0.002 fall 0.002}}
    set good [dict create slews $apc::slews loads [apc::loads_of $fa] arcs $arcs pins $inputs leakage {{{A 0 B 0 CI 0} 10.0}}]
    set text [apc::liberty_cell fa_1 $fa 50.8 $good]
    regexp {pin \(CO\).*} $text co
    set whens [lmap {- related when} [regexp -all -inline {related_pin : "(\w+)";\s+(?:sdf_cond : "[^"]*";\s+when : "([^"]*)";)?\s+timing_sense} $co] {list $related $when}]
    set bad $good
    set first [lindex $arcs end-2]
    dict set first groups [list [dict merge [dict create sense positive_unate when {{B 1 CI 0}}] $plain] \
        [dict merge [dict create sense positive_unate when {{B 1 CI 0} {B 0 CI 1}}] $plain]]
    dict set bad arcs [lreplace $arcs end-2 end-2 $first]
    list $whens [refusal {apc::liberty_cell fa_1 $fa 50.8 $bad}]
} -result {{{A B&!CI} {A !B&CI} {A {}} {B {}} {CI {}}} {apc: A -> CO: the state "B&!CI" is in two groups}}

# Design review R3 on the kit's own tables. sg13g2_a21oi_2's B1 -> Y has three states, one for
# each when. The written groups take the worst of their states at every point, and the least
# over them is held to the least over all states at every point of all four tables.
set kit_lib [apc::kit libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set a21oi {}
foreach group [dict get [apc::read_cell $kit_lib sg13g2_a21oi_2] timing] {
    if {[dict get $group related] eq "B1" && [dict get $group when] ne ""} {
        dict set a21oi [dict get $group when] [dict map {name table} [dict get $group tables] {lindex $table 2}]
    }
}

# The probe points of a 7 x 7 table, by index into its 49 values
set probes {middle 24 0,0 0 0,6 6 6,0 42 6,6 48}

proc kit_measured {tables} {
    set measured [dict create]
    dict for {state named} $tables {
        foreach {point k} $::probes {
            foreach {edge delay slew} {rise cell_rise rise_transition fall cell_fall fall_transition} {
                dict set measured $state $point $edge [list [expr {[lindex [dict get $named $delay] $k] * 1e-9}] \
                    [expr {[lindex [dict get $named $slew] $k] * 1e-9}]]
            }
        }
    }
    return $measured
}

# How far the least over the groups lies above the least over all states, in percent of the
# latter, at the worst point of the four tables: {percent table point}.
proc hold_error {tables groups} {
    set worst {0.0 "" ""}
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        for {set k 0} {$k < 49} {incr k} {
            set all [lmap {state named} $tables {lindex [dict get $named $name] $k}]
            set written [lmap group $groups {
                tcl::mathfunc::max {*}[lmap state $group {lindex [dict get $tables $state $name] $k}]
            }]
            set error [expr {100.0 * ([tcl::mathfunc::min {*}$written] - [tcl::mathfunc::min {*}$all]) / [tcl::mathfunc::min {*}$all]}]
            if {$error > [lindex $worst 0]} { set worst [list $error $name $k] }
        }
    }
    return $worst
}

test groups-9 {sg13g2_a21oi_2 B1 -> Y: the least over the written groups lies within 5% of the least over all states at every point} -body {
    set groups [apc::state_groups [kit_measured $a21oi]]
    set error [lindex [hold_error $a21oi $groups] 0]
    list [dict size $a21oi] [llength $groups] [expr {$error <= 5.0}]
} -result {3 3 1}

test groups-10 {sg13g2_a21oi_2 B1 -> Y: one group of the state fastest at the middle point is 9.6% optimistic, at slew 2.51 ns and 0.001 pF} -body {
    set fastest ""
    dict for {state named} $a21oi {
        set delay [lindex [dict get $named cell_fall] 24]
        if {$fastest eq "" || $delay < $least} {
            set fastest $state
            set least $delay
        }
    }
    lassign [hold_error $a21oi [list [list $fastest] [dict keys $a21oi]]] error name k
    list [format %.1f $error] $name $k
} -result {9.6 cell_fall 42}

test groups-11 {sg13g2_a21oi_2 B1 -> Y: the same groups whichever order the states come in} -body {
    set reversed [dict create]
    foreach state [lreverse [dict keys $a21oi]] { dict set reversed $state [dict get $a21oi $state] }
    set forward [lsort [lmap group [apc::state_groups [kit_measured $a21oi]] {lsort $group}]]
    set backward [lsort [lmap group [apc::state_groups [kit_measured $reversed]] {lsort $group}]]
    list [expr {$forward eq $backward}] [llength $forward]
} -result {1 3}

# Design review R1: how many groups the rule makes of the kit's own conditional tables, every
# arc and sense of the typ Liberty that has two or more timing groups with a when. Cells with a
# timing group that is not combinational (flip-flops, latches, clock gates, three-state cells)
# are left out, because their constraint and enable groups lack the four delay tables that the
# reader requires.
test groups-12 {the kit's conditional tables: 15 arc-senses, 41 states, 38 groups} -body {
    set text [apc::read_text $kit_lib Liberty]
    set senses 0
    set states 0
    set groups 0
    foreach {- cell} [regexp -all -inline {cell \("?(sg13g2_\w+)"?\)} $text] {
        set types [lsort -unique [regexp -all -inline {timing_type\s*:\s*\w+} [apc::cell_body $kit_lib $cell]]]
        if {[llength [lsearch -all -inline -not -regexp $types {:\s*combinational$}]]} continue
        set by [dict create]
        foreach group [dict get [apc::read_cell $kit_lib $cell] timing] {
            if {[dict get $group when] ne ""} {
                dict lappend by [dict get $group related],[dict get $group output],[dict get $group sense] $group
            }
        }
        dict for {key members} $by {
            if {[llength $members] < 2} continue
            set tables [dict create]
            foreach group $members {
                dict set tables [dict get $group when] [dict map {name table} [dict get $group tables] {lindex $table 2}]
            }
            incr senses
            incr states [llength $members]
            incr groups [llength [apc::state_groups [kit_measured $tables]]]
        }
    }
    list $senses $states $groups
} -result {15 41 38}

finish
