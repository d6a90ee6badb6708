# The input-history bench's own code: the switch-level finder of floating and weak nets, the
# cases it selects, the deck's input levels and the reading of its log. No ngspice.
source [file join [file dirname [info script]] common.tcl]
source [file join $root benches history history.tcl]

set cases [file join $root tests cases history]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error"
}

proc schematic {cell} {
    return [file join $::root cells $cell $cell.cdl]
}

test history-1 {xor2_1 at A = B = 1: none_n floats, aoi_p is held low only through PMOS} -body {
    history::undriven [schematic xor2_1] xor2_1 {A B} {A 1 B 1}
} -result {aoi_p {weak low} none_n floating}

# A = 0 turns MP2 on (aoi_p at VDD) and MP5 passes it to X. MN4, on through a_n, joins
# none_n to X, and MN5 is off, so none_n only sees a high through an NMOS.
test history-2 {xor2_1 at A = 0, B = 1: none_n is held high only through MN4} -body {
    history::undriven [schematic xor2_1] xor2_1 {A B} {A 0 B 1}
} -result {none_n {weak high}}

test history-3 {inv_1 and buf_4: every net firm in every vector} -body {
    lmap cell {inv_1 buf_4} {
        lmap vector [apc::vectors A] { history::undriven [schematic $cell] $cell A $vector }
    }
} -result {{{} {}} {{} {}}}

# x rises or falls in a first stage, s_n needs it: the second round finds p3 through MP8.
test history-4 {fa_1 at A = B = CI = 1: the carry stage's PMOS nodes float, p3 is held low through MP8} -body {
    history::undriven [schematic fa_1] fa_1 {A B CI} {A 1 B 1 CI 1}
} -result {p1 floating p2 floating p3 {weak low} p4 floating p5 floating}

test history-5 {a short M card, another model, a missing file and a bad vector are errors} -body {
    list \
        [refusal {history::undriven [file join $cases garbled_xor2_1.cdl] xor2_1 {A B} {A 1 B 1}}] \
        [refusal {history::undriven [file join $cases foreign_xor2_1.cdl] xor2_1 {A B} {A 1 B 1}}] \
        [regsub {/\S+/} [refusal {history::undriven [file join $cases no_such.cdl] xor2_1 {A B} {A 1 B 1}}] .../] \
        [refusal {history::undriven [schematic xor2_1] xor2_1 {A B} {A 1}}] \
        [refusal {history::undriven [schematic xor2_1] xor2_1 {A B} {A 1 B 1 C 0}}] \
        [refusal {history::undriven [schematic xor2_1] xor2_1 {A B} {A 1 B x}}]
} -result [list \
    "apc: garbled_xor2_1.cdl line 12: cannot read 'MN5 none_n b_n VSS'" \
    "history: foreign_xor2_1.cdl: MN5 is a nmos; the finder takes sg13_lv_nmos and sg13_lv_pmos M cards only" \
    "history: no schematic .../no_such.cdl" \
    "history: the vector {A 1} has no level for xor2_1's input B" \
    "history: the vector {A 1 B 1 C 0} names C, which is no input of xor2_1" \
    "history: the vector {A 1 B x} gives B the level 'x'"]

test history-6 {the cases: every state and edge of xor2_1 and fa_1, none of inv_1; each names its nets} -body {
    set xor [history::cases xor2_1 [apc::cell xor2_1] [schematic xor2_1]]
    set case [lindex [lmap c $xor {
        expr {[dict get $c input] eq "A" && [dict get $c vector] eq {B 1} && [dict get $c edge] eq "fall" ? $c : [continue]}
    }] 0]
    list [llength $xor] [llength [history::cases fa_1 [apc::cell fa_1] [schematic fa_1]]] \
        [llength [history::cases inv_1 [apc::cell inv_1] [schematic inv_1]]] \
        [dict get $case out_edge] [dict get $case before] [dict get $case after]
} -result {8 36 0 rise {aoi_p {weak low} none_n floating} {none_n {weak high}}}

# The first of xor2_1's runs: A rises with B = 0, from the DC point and after a history edge.
test history-7 {the deck: a history run starts at the end level and makes the opposite edge; a DC run holds the start} -setup {
    set netlist [makeFile ".subckt xor2_1 A B X VDD VSS VNW VPW\n.ends" xor2_1.spice]
} -body {
    set entry [apc::cell xor2_1]
    set runs [lrange [history::runs $entry [history::cases xor2_1 $entry [schematic xor2_1]]] 0 1]
    set deck [history::deck xor2_1 $entry $netlist [apc::corner typ] $runs]
    lmap id {1 2} {
        regexp "\\* run $id:\[^\n\]*\n(alterparam a_A=\[^\n\]*)\n(alterparam b_A=\[^\n\]*)\n(alterparam c_A=\[^\n\]*)" $deck - a b c
        list [dict get [lindex $runs [expr {$id - 1}]] start] $a $b $c
    }
} -result {{dc {alterparam a_A=0.0} {alterparam b_A=0.0} {alterparam c_A=1.2}} {history {alterparam a_A=1.2} {alterparam b_A=0.0} {alterparam c_A=1.2}}}

set runs {}
foreach id {1 2} start {dc history} {
    lappend runs [dict create id $id input A output X vector {B 1} edge fall out_edge rise start $start \
        slew 0.0186 load 0.001 finals {X 1} probes {aoi_p none_n}]
}

test history-8 {a whole log gives each run's figures and the levels of its nets} -body {
    set results [history::parse [file join $cases good.txt] $runs 1.2]
    list [dict get $results 1 delay] [dict get $results 2 slew] [dict get $results 2 nets]
} -result {3.90221E-11 2.94008E-11 {aoi_p 0.411474 none_n 0.570608}}

test history-9 {a missing log, a garbled line, a failed measure, a missing run or net, an output away from its level and a cut session fail} -body {
    lmap name {no_such garbled failed_measure missing_run missing_net unsettled cut} {
        regsub -all {/\S+/} [refusal {history::parse [file join $cases $name.txt] $runs 1.2}] .../
    }
} -result [list \
    "apc: no ngspice log .../no_such.txt" \
    "history: .../garbled.txt: cannot read 'HIST run 2 3.66402E-11 2.94OO8E-11 0.000195723 1.2'" \
    "history: .../failed_measure.txt: cannot read 'HIST run 2  2.94008E-11 0.000195723 1.2'" \
    "history: .../missing_run.txt: no result for run 2 (A fall -> X, B = 1, from a history edge, slew 0.0186 ns, load 0.001 pF); a measure may have failed" \
    "history: .../missing_net.txt: no level of none_n in run 2 (A fall -> X, B = 1, from a history edge, slew 0.0186 ns, load 0.001 pF)" \
    "history: .../unsettled.txt: in run 2 (A fall -> X, B = 1, from a history edge, slew 0.0186 ns, load 0.001 pF) X ends at 0.93 V, not at 1.2 V" \
    "history: .../cut.txt: the session did not reach its end"]

proc ratio_row {corner delay slew} {
    dict create corner $corner edge "fall -> rise" run {i 0 j 0} delay $delay slew $slew settled 1
}

test history-10 {the least ratios: each figure's least and where, unequal values in both orders; no rows give -} -body {
    set a [ratio_row typ 0.95 0.90]
    set b [ratio_row slow 0.93 0.97]
    list [history::least [list $a $b]] [history::least [list $b $a]] [history::least {}] \
        [llength [history::pick [list $a $b] corner slow]]
} -result [list \
    {delay {0.93 {slow, fall -> rise, 0,0}} slew {0.90 {typ, fall -> rise, 0,0}}} \
    {delay {0.93 {slow, fall -> rise, 0,0}} slew {0.90 {typ, fall -> rise, 0,0}}} \
    {delay {- -} slew {- -}} 1]

finish
