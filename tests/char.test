# char's own code: the reading of ngspice's output, the arcs and side states taken from the
# function, the worst over states, the corners, the deck, and the score against the kit.
source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases char]
set runs [list \
    [dict create id 1 kind tran input A edge rise output Y state {} slew 0.3294 load 0.0648] \
    [dict create id 2 kind tran input A edge fall output Y state {} slew 0.3294 load 0.108] \
    [dict create id 3 kind op levels {A {0 0}}]]

# The error message of a call, or "no error".
proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error"
}

test char-1 {a whole session log gives each run's figures} -body {
    set results [apc::parse_session [file join $cases good.txt] $runs]
    list [dict get $results 2 delay] [dict get $results 1 slew] [dict get $results 3 power]
} -result {1.72342E-10 1.99107E-10 3.82011E-11}

test char-2 {a missing log, a garbled line, a failed measure, a run that did not settle, a missing run and a cut session fail} -body {
    lmap name {no_such garbled failed_measure unsettled missing_run cut} {
        regsub {^apc: \S+: } [refusal {apc::parse_session [file join $cases $name.txt] $runs}] {}
    }
} -result [list \
    "apc: no ngspice log [file join $cases no_such.txt]" \
    "cannot read 'APC tran 2 3.8E-09 1.72342E-10 2.43951E-1O -7.8E-14 -2.1E-21 4.7E-15 0 1.2'" \
    "cannot read 'APC tran 2 3.8E-09  2.43951E-10 -7.8E-14 -2.1E-21 4.7E-15 0 1.2'" \
    "run 2 (A fall -> Y, state {}, slew 0.3294 ns, load 0.108 pF) did not settle by 60.8 ns" \
    "no result for run 2 (A fall -> Y, state {}, slew 0.3294 ns, load 0.108 pF); a measure may have failed" \
    "the session did not reach its end"]

test char-3 {the worst over states, point by point, with unequal values in both orders} -body {
    list [apc::worst {{1 5 3} {2 4 3}}] [apc::worst {{2 4 3} {1 5 3}}] [apc::worst {{7 8}}] \
        [refusal {apc::worst {{1 2} {1 2 3}}}] [refusal {apc::worst {}}]
} -result {{2 5 3} {2 5 3} {7 8} {apc: tables of 2 and 3 points} {apc: no table to take the worst of}}

test char-4 {the kept states: each that is slowest at some point, by delay or slew, in both orders; a tie keeps the first} -body {
    set one {middle {rise {0.30 0.20} fall {0.25 0.21}} 0,0 {rise {0.02 0.01} fall {0.02 0.01}}}
    set two {middle {rise {0.31 0.19} fall {0.24 0.20}} 0,0 {rise {0.01 0.01} fall {0.01 0.009}}}
    set three {middle {rise {0.10 0.10} fall {0.10 0.10}} 0,0 {rise {0.01 0.005} fall {0.01 0.005}}}
    list [apc::slowest_states [list {B 0} $one {B 1} $two]] [apc::slowest_states [list {B 1} $two {B 0} $one]] \
        [apc::slowest_states [list {B 0} $three {B 1} $one]] [apc::slowest_states [list {B 1} $one {B 0} $three]] \
        [apc::slowest_states [list {B 0} $one {B 1} $one]] [apc::slowest_states [list {B 0} $one]]
} -result {{{B 0} {B 1}} {{B 1} {B 0}} {{B 1}} {{B 1}} {{B 0}} {{B 0}}}

test char-4b {the spread of states: fastest and slowest per point, edge and figure, in both orders} -body {
    set one {middle {rise {0.30 0.20} fall {0.25 0.21}} 0,0 {rise {0.02 0.01} fall {0.02 0.01}}}
    set two {middle {rise {0.31 0.19} fall {0.24 0.20}} 0,0 {rise {0.01 0.01} fall {0.01 0.009}}}
    set ab [apc::state_spread [list {B 0} $one {B 1} $two]]
    set ba [apc::state_spread [list {B 1} $two {B 0} $one]]
    list [expr {$ab eq $ba}] [dict get $ab middle rise delay] [dict get $ab middle rise slew] \
        [dict get $ab 0,0 fall slew] [dict get [apc::state_spread [list {B 0} $one]] middle fall delay]
} -result {1 {0.30 0.31} {0.19 0.20} {0.009 0.01} {0.25 0.25}}

test char-4c {a spread refuses a missing point, a garbled figure and no states} -body {
    set one {middle {rise {0.30 0.20}} 0,0 {rise {0.02 0.01}}}
    list [refusal {apc::state_spread [list {B 0} $one {B 1} {middle {rise {0.31 0.19}}}]}] \
        [refusal {apc::state_spread [list {B 0} $one {B 1} {middle {rise {0.31 x}} 0,0 {rise {0.02 0.01}}}]}] \
        [refusal {apc::state_spread {}}]
} -result {{apc: state {B 1} has no rise at 0,0} {apc: state {B 1} has no slew for rise at middle: 'x'} {apc: no states to spread}}

test char-4d {the spread table: percent of the slowest and ps, a row per edge and figure} -body {
    set spread [dict create]
    foreach point {middle 0,0 0,6 6,0 6,6} {
        dict set spread $point rise delay {90e-12 100e-12}
        dict set spread $point rise slew {50e-12 50e-12}
    }
    lrange [split [apc::spread_table [list [list A,S positive 2 $spread]]] \n] 2 3
} -result {{| A -> S | positive | rise | delay | 2 | 10.0% (10.0 ps) | 10.0% (10.0 ps) | 10.0% (10.0 ps) | 10.0% (10.0 ps) | 10.0% (10.0 ps) |} {| A -> S | positive | rise | slew | 2 | 0.0% (0.0 ps) | 0.0% (0.0 ps) | 0.0% (0.0 ps) | 0.0% (0.0 ps) | 0.0% (0.0 ps) |}}

test char-5 {arcs, senses and side states come from the function} -body {
    set found {}
    foreach cell {inv_1 buf_4 tiehi xor2_1 fa_1} {
        foreach arc [apc::arcs [apc::cell $cell]] {
            lappend found "$cell [dict get $arc input]->[dict get $arc output] [apc::sense [dict get $arc states]] [llength [dict get $arc states]]"
        }
    }
    set found
} -result [list {inv_1 A->Y negative_unate 1} {buf_4 A->X positive_unate 1} \
    {xor2_1 A->X non_unate 2} {xor2_1 B->X non_unate 2} \
    {fa_1 A->S non_unate 4} {fa_1 B->S non_unate 4} {fa_1 CI->S non_unate 4} \
    {fa_1 A->CO positive_unate 2} {fa_1 B->CO positive_unate 2} {fa_1 CI->CO positive_unate 2}]

test char-6 {design review P1: no arc runs from a Cin to a Cout but cmp62_1's Cin2 and Cin3 to Cout3} -body {
    set found {}
    foreach cell [dict keys [apc::table]] {
        foreach arc [apc::arcs [apc::cell $cell]] {
            if {[string match Cin* [dict get $arc input]] && [string match Cout* [dict get $arc output]]} {
                lappend found "$cell [dict get $arc input]->[dict get $arc output]"
            }
        }
    }
    set found
} -result {{cmp62_1 Cin2->Cout3} {cmp62_1 Cin3->Cout3}}

test char-7 {a side state is taken only over the output's own support} -body {
    lmap arc [apc::arcs [apc::cell cmp62_1]] {
        expr {[dict get $arc output] eq "Cout2" ? "[dict get $arc input] [llength [dict get $arc states]]" : [continue]}
    }
} -result {{I1 2} {I2 2} {I3 2}}

test char-8 {the corners are the specification's, and the libraries are named as the kit names its own} -body {
    list [dict get [apc::corner typ] process] [dict get [apc::corner typ] vdd] [dict get [apc::corner slow] process] \
        [dict get [apc::corner slow] vdd] [dict get [apc::corner slow] temp] \
        [apc::library_name typ] [apc::library_name slow] [refusal {apc::corner fast}]
} -result {tt 1.2 ss 1.08 125 apc_typ_1p20V_25C apc_slow_1p08V_125C {apc: unknown corner 'fast'; the corners are typ, slow}}

test char-9 {the deck loads the corner's own model section, temperature and supply, one thread, a fixed seed} -setup {
    set netlist [makeFile ".subckt inv_1 A Y VDD VSS VNW VPW\n.ends" inv_1.spice]
    set entry [apc::cell inv_1]
    set few [lrange [apc::table_runs $entry {}] 0 1]
} -body {
    set typ [apc::deck inv_1 $entry $netlist [apc::corner typ] $few]
    set slow [apc::deck inv_1 $entry $netlist [apc::corner slow] $few]
    list [regexp {cornerMOSlv.lib mos_tt\n} $typ] [regexp {\n\.temp 25\n} $typ] [regexp {vdd=1.2 } $typ] \
        [regexp {cornerMOSlv.lib mos_ss\n} $slow] [regexp {\n\.temp 125\n} $slow] [regexp {vdd=1.08 } $slow] \
        [regexp {set num_threads=1} $typ] [regexp {\.option seed=1} $typ] [regexp {xdut A Y VDD VSS VNW VPW inv_1} $typ]
} -result {1 1 1 1 1 1 1 1 1}

test char-9b {the deck's step: ramps in ten pieces, one stop rule a run, TMAX a twentieth of the slew guess up to 10 ps; the 1 ps reference} -setup {
    set netlist [makeFile ".subckt inv_1 A Y VDD VSS VNW VPW\n.ends" inv_1.spice]
    set entry [apc::cell inv_1]
    set few [lrange [apc::table_runs $entry {}] 0 1]
} -body {
    set fast [apc::deck inv_1 $entry $netlist [apc::corner typ] $few]
    set reference [apc::deck inv_1 $entry $netlist [apc::corner typ] $few reference]
    regexp -line {^vA A 0 pwl\((.*)\)$} $fast - points
    list [llength $points] [regexp -all {stop when v\(done\) > 0.5\ntran } $fast] \
        [regexp {bdone done 0 v = \{\(time > t0 \+ ramp\) && \(abs\(v\(Y\) - final_Y\) < band\)} $fast] \
        [regexp -all {tran 1e-12 } $reference] [regexp {stop when} $reference] \
        [lmap load {0.001 0.0359 0.0361 0.3} {format %.4g [expr {[apc::step_max $entry $load] * 1e12}]}] \
        [format %.4g [expr {[apc::step_max [apc::cell buf_4] 0.1436] * 1e12}]] \
        [catch {apc::deck inv_1 $entry $netlist [apc::corner typ] $few coarse} message] $message
} -result {24 2 1 2 0 {1.25 9.975 10 10} 9.975 1 {apc: no deck step 'coarse'; it is fast or reference}}

test char-9c {a run that never meets its stop rule (here cut off before its ramp ends) is an error naming the run} -setup {
    set run [makeDirectory unsettled]
    exec sh -c {cd "$1" && signoff extract signoff/apc.toml inv_1 -j 1 --out "$2/signoff" --to "$2"} - $root $run
    set entry [apc::cell inv_1]
    set runs [lrange [apc::table_runs $entry {} {{6 0}}] 0 0]
    set saved $apc::settle_limit
    set apc::settle_limit 0.1
} -body {
    apc::ngspice $run [apc::deck inv_1 $entry [file join $run inv_1.spice] [apc::corner typ] $runs] [file join $run session.log]
    regsub {^apc: \S+: } [refusal {apc::parse_session [file join $run session.log] $runs}] {}
} -cleanup {
    set apc::settle_limit $saved
} -result {run 1 (A rise -> Y, state {}, slew 2.5074 ns, load 0.001 pF) did not settle by 0.459 ns}

test char-10 {the runs: 49 points a state and input edge, the drive's loads, then every input state's leakage} -body {
    set inv [apc::table_runs [apc::cell inv_1] {}]
    set buf [apc::table_runs [apc::cell buf_4] {}]
    set tie [apc::table_runs [apc::cell tiehi] {}]
    list [llength $inv] [lsort -unique [lmap r $inv {dict get $r kind}]] \
        [lsort -unique -real [lmap r $buf {expr {[dict get $r kind] eq "tran" ? [dict get $r load] : [continue]}}]] \
        [lmap r $tie {dict get $r kind}] \
        [lsort -unique [lmap r $inv {expr {[dict get $r kind] eq "tran" ? "[dict get $r edge]/[dict get $r out_edge]" : [continue]}}]]
} -result {100 {op tran} {0.001 0.0936 0.156 0.2592 0.432 0.72 1.2} op {fall/rise rise/fall}}

test char-11 {an arc with several states of one sense needs the search's states.tcl, and takes only sensitising states, at least one of each sense} -body {
    set entry [apc::cell fa_1]
    set full {A,S {{B 0 CI 0} {B 1 CI 0}} B,S {{A 0 CI 0} {A 1 CI 0}} CI,S {{A 0 B 0} {A 1 B 0}}
              A,CO {{B 1 CI 0}} B,CO {{A 1 CI 0}} CI,CO {{A 1 B 0}}}
    list [refusal {apc::table_runs $entry {}}] \
        [refusal {apc::table_runs $entry [dict replace $full B,CO {{A 2 CI 0}}]}] \
        [refusal {apc::table_runs $entry [dict replace $full A,S {{B 0 CI 0} {B 1 CI 1}}]}] \
        [llength [apc::table_runs $entry $full]]
} -result {{apc: no side states for A -> S; run tclsh apc.tcl char CELL -search} {apc: states.tcl names {A 2 CI 0} for B,CO, which does not sensitise it} {apc: states.tcl keeps no negative state for A,S; run tclsh apc.tcl char CELL -search} 890}

test char-11b {an XOR's arcs have one state of each sense, so they need no search and keep both} -body {
    set entry [apc::cell xor2_1]
    list [llength [apc::table_runs $entry {}]] [llength [apc::searched_arcs $entry]] \
        [lmap arc [apc::arcs $entry] {lmap state [apc::kept_states $arc {}] {lindex $state 1}}]
} -result {396 0 {{positive negative} {positive negative}}}

# Synthetic results for every run of xor2_1: a delay of 10 ps plus 1 ps a slew step and a load
# step, 5 ps more when the side input is high (the negative states), and the other figures fixed.
proc synthetic {entry runs} {
    set results [dict create]
    foreach run $runs {
        if {[dict get $run kind] eq "op"} {
            dict set results [dict get $run id] [dict create power 1e-12]
            continue
        }
        set side [expr {[dict values [dict get $run state]] eq "1" ? 5 : 0}]
        set delay [expr {(10 + [dict get $run i] + [dict get $run j] + $side) * 1e-12}]
        set rise [expr {[dict get $run edge] eq "rise"}]
        set high [dict get [dict get $run finals] [dict get $run output]]
        dict set results [dict get $run id] [dict create delay $delay slew [expr {2 * $delay}] \
            qdd -1e-15 qnw 0 qin [expr {$rise ? -2e-15 : 2e-15}] vstart [expr {$high ? 0 : 1.2}] \
            vend [expr {$high ? 1.2 : 0}] stop 1e-9]
    }
    return $results
}

test char-11c {a non-unate arc's tables: one group a sense, with its condition and its own states' values; the default the worst of both} -body {
    set entry [apc::cell xor2_1]
    set runs [apc::table_runs $entry {}]
    set tables [apc::tables xor2_1 $entry [apc::corner typ] $runs [synthetic $entry $runs]]
    set arc [lindex [dict get $tables arcs] 0]
    list [dict get $arc input] [dict get $arc sense] \
        [lmap group [dict get $arc groups] {list [dict get $group sense] [dict get $group when] \
            [format %.0f [expr {[lindex [dict get $group rise delay] 0] * 1e3}]]}] \
        [format %.0f [expr {[lindex [dict get $arc rise delay] 0] * 1e3}]] \
        [format %.0f [expr {[lindex [dict get $arc fall delay] end] * 1e3}]]
} -result {A non_unate {{positive_unate {{B 0}} 10} {negative_unate {{B 1}} 15}} 15 27}

test char-12 {the score: median and worst error, unequal values in both orders, and bad input} -body {
    list [lmap v [apc::score {1.1 2.0 2.9} {1.0 2.0 3.0}] {format %.3f $v}] \
        [lmap v [apc::score {1.0 2.0 3.0} {1.1 2.0 3.1}] {format %.3f $v}] \
        [lmap v [apc::score {3.0 2.0 1.0} {3.1 2.0 1.1}] {format %.3f $v}] \
        [refusal {apc::score {1 2} {1}}] [refusal {apc::score {1} {0}}]
} -result {{3.333 10.000 0.000} {3.226 -9.091 0.000} {3.226 -9.091 2.000} {apc: a score needs two lists of one length, not 2 and 1} {apc: a kit value of 0 has no relative error}}

test char-13 {the search on the kit's mux2_1 (signoff extract): A0 and A1 ranked and each split in two groups, S (one state of each sense) not} -setup {
    set run [makeDirectory search]
    exec sh -c {cd "$1" && signoff extract signoff/apc.toml sg13g2_mux2_1 -j 1 --out "$2/signoff" --to "$2"} - $root $run
} -body {
    set entry {kind logic inputs {A0 A1 S} outputs X function {X {S ? A1 : A0}} drive 1 symmetry {X Y} about mux}
    lassign [apc::search_states sg13g2_mux2_1 $entry [file join $run sg13g2_mux2_1.spice] $run] kept grouping
    list [dict keys $kept] [dict map {key vectors} $kept {llength $vectors}] [dict map {key groups} $grouping {llength $groups}]
} -result {{A0,X A1,X} {A0,X 2 A1,X 2} {A0,X 2 A1,X 2}}

# Design review L5: at the four corners of the table, char's tables of xor2_1 (typ) beside a run
# of every side state there. The default group is the slowest state at every corner point and
# edge, and each sense's group is its own state, within 1% (a separate session of the same deck).
test char-14 {xor2_1 at the table's four corners: the default group is the slowest state, each sense's group its own} -setup {
    set run [makeDirectory corners]
    set netlists [makeDirectory corners-netlist]
    exec sh -c {cd "$1" && signoff extract signoff/apc.toml xor2_1 -j 1 --out "$2/signoff" --to "$2"} - $root $netlists
} -body {
    set entry [apc::cell xor2_1]
    set cell [apc::read_cell [file join $root views lib [apc::library_name typ].lib] xor2_1]
    set last [expr {[llength $apc::slews] - 1}]
    set corners [list [list 0 0] [list 0 $last] [list $last 0] [list $last $last]]
    set runs {}
    foreach arc [apc::arcs $entry] {
        foreach state [dict get $arc states] {
            lappend runs {*}[apc::arc_runs $entry $arc $state $corners [llength $runs]]
        }
    }
    set measured [apc::search_session xor2_1 $entry [file join $netlists xor2_1.spice] [apc::corner typ] $runs $run]
    set odd {}
    set compared 0
    foreach arc [apc::arcs $entry] {
        set key [dict get $arc input],[dict get $arc output]
        set groups {}
        set default {}
        foreach group [dict get $cell timing] {
            if {[dict get $group related] ne [dict get $arc input] || [dict get $group output] ne [dict get $arc output]} continue
            if {[dict get $group when] eq ""} {
                set default $group
            } else {
                lappend groups $group
            }
        }
        # Each group's when names one side state: "!B" is the vector {B 0}, "B" is {B 1}.
        set vector_of [dict create]
        foreach vector [dict keys [dict get $measured $key]] {
            dict set vector_of [apc::when_condition [list $vector]] $vector
        }
        foreach point $corners {
            lassign $point i j
            set index [expr {$i * [llength $apc::loads] + $j}]
            foreach edge {rise fall} {
                foreach figure {delay slew} column {0 1} {
                    set name [dict get {rise,delay cell_rise rise,slew rise_transition fall,delay cell_fall fall,slew fall_transition} $edge,$figure]
                    set values {}
                    foreach group $groups {
                        set vector [dict get $vector_of [dict get $group when]]
                        set run_value [expr {[lindex [dict get $measured $key $vector $i,$j $edge] $column] * 1e9}]
                        lappend values $run_value
                        set table [lindex [dict get $group tables $name] 2 $index]
                        incr compared
                        if {abs($table / $run_value - 1) > 0.01} { lappend odd "$key $vector $i,$j $edge $figure $table $run_value" }
                    }
                    set table [lindex [dict get $default tables $name] 2 $index]
                    incr compared
                    if {abs($table / [tcl::mathfunc::max {*}$values] - 1) > 0.01} { lappend odd "$key default $i,$j $edge $figure" }
                }
            }
        }
    }
    list $compared $odd
} -result {96 {}}

finish
