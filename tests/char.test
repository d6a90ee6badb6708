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
    "run 2 did not settle by 60.8 ns" \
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

test char-10 {the runs: 49 points a state and input edge, the drive's loads, then every input state's leakage} -body {
    set inv [apc::table_runs [apc::cell inv_1] {}]
    set buf [apc::table_runs [apc::cell buf_4] {}]
    set tie [apc::table_runs [apc::cell tiehi] {}]
    list [llength $inv] [lsort -unique [lmap r $inv {dict get $r kind}]] \
        [lsort -unique -real [lmap r $buf {expr {[dict get $r kind] eq "tran" ? [dict get $r load] : [continue]}}]] \
        [lmap r $tie {dict get $r kind}] \
        [lsort -unique [lmap r $inv {expr {[dict get $r kind] eq "tran" ? "[dict get $r edge]/[dict get $r out_edge]" : [continue]}}]]
} -result {100 {op tran} {0.001 0.0936 0.156 0.2592 0.432 0.72 1.2} op {fall/rise rise/fall}}

test char-11 {an arc with several states needs the search's states.tcl, and takes only sensitising states} -body {
    set entry [apc::cell xor2_1]
    list [refusal {apc::table_runs $entry {}}] \
        [refusal {apc::table_runs $entry {A,X {{B 0}} B,X {{A 2}}}}] \
        [llength [apc::table_runs $entry {A,X {{B 0} {B 1}} B,X {{A 1}}}]]
} -result {{apc: no side states for A -> X; run tclsh apc.tcl char CELL -search} {apc: states.tcl names {A 2} for B,X, which does not sensitise it} 298}

test char-12 {the score: median and worst error, unequal values in both orders, and bad input} -body {
    list [lmap v [apc::score {1.1 2.0 2.9} {1.0 2.0 3.0}] {format %.3f $v}] \
        [lmap v [apc::score {1.0 2.0 3.0} {1.1 2.0 3.1}] {format %.3f $v}] \
        [lmap v [apc::score {3.0 2.0 1.0} {3.1 2.0 1.1}] {format %.3f $v}] \
        [refusal {apc::score {1 2} {1}}] [refusal {apc::score {1} {0}}]
} -result {{3.333 10.000 0.000} {3.226 -9.091 0.000} {3.226 -9.091 2.000} {apc: a score needs two lists of one length, not 2 and 1} {apc: a kit value of 0 has no relative error}}

test char-13 {the search on the kit's xor2_1 (signoff extract) keeps both states of each arc} -setup {
    set run [makeDirectory search]
    exec sh -c {cd "$1" && signoff extract signoff/apc.toml sg13g2_xor2_1 -j 1 --out "$2/signoff" --to "$2"} - $root $run
} -body {
    apc::search_states sg13g2_xor2_1 [apc::cell xor2_1] [file join $run sg13g2_xor2_1.spice] $run
} -result {A,X {{B 0} {B 1}} B,X {{A 0} {A 1}}}

finish
