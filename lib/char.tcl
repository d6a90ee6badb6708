# apc char CELL: NLDM tables, pin capacitance, internal energy and leakage from ngspice. One
# session per cell and corner simulates the netlist that signoff extract writes (design review
# O2); arcs and their side states come from the cell table's function, not from the netlist.

namespace eval apc {
    # The kit's 7 x 7 index (TIMING_DELAY_7x7ds1 in its typ Liberty): input slews in ns and
    # loads in pF for drive 1. A cell of drive d takes every load but the first times d, as the
    # kit's buf_4 does.
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    variable middle 3

    # Thresholds as the kit's Liberty: delays at 50%, slews from 20% to 80% with derate 1, so
    # the straight input ramp lasts slew / 0.6.
    variable slew_low 0.2
    variable slew_high 0.8

    # Edge start (ns); the band (share of vdd) and supply current under which a run stops, and
    # how far past its first guess of the stop time it may go before it counts as unsettled.
    # The band is 0.1%: at 1% the rest of inv_1's output swing, through its capacitance to VDD
    # and VNW, still moved its small fall energy by 4% (7 aJ of 170 aJ at slow).
    variable edge_ns 0.1
    variable stop_share 0.001
    variable quiet_ua 1.0
    variable settle_limit 16

    # Time step. Each input ramp is written as collinear PWL pieces, whose ends are breakpoints,
    # and TMAX is a twentieth of a guess of the output slew, at most 10 ps. The reference deck
    # (step "reference") keeps the 1 ps step and a stop time that doubles until every output
    # ends within 0.1% of vdd, char's own band: at 1% it stopped fa_1's slow CI -> CO rise 4%
    # short of its energy.
    variable ramp_pieces 10
    variable step_max_ps 10.0
    variable reference_share 0.001
    variable reference_tries 5
}

# --- corners, from the specification's [[corner]] tables ---

# {name {process tt vdd 1.2 temp 25} ...} in the file's order. A corner table that lacks one of
# the three keys, or a value that is no number, is an error.
proc apc::corners {} {
    set file [path signoff apc.limits.toml]
    set f [open $file]
    set text [read $f]
    close $f
    set corners [dict create]
    set inside 0
    set tables {}
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
            if {$inside} { lappend tables [dict create] }
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line - key value]} {
            lset tables end [dict replace [lindex $tables end] $key $value]
        }
    }
    foreach table $tables {
        if {![dict exists $table name]} {
            return -code error -errorcode {APC TOOL} "apc: a corner in $file has no name"
        }
        dict set corners [dict get $table name] $table
    }
    dict for {name corner} $corners {
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} {
                return -code error -errorcode {APC TOOL} "apc: corner $name in $file has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                return -code error -errorcode {APC TOOL} "apc: corner $name in $file: $key is no number"
            }
        }
    }
    return $corners
}

proc apc::corner {name} {
    set corners [corners]
    if {![dict exists $corners $name]} {
        refuse "unknown corner '$name'; the corners are [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

# The Liberty library's name for a corner, as the kit names its own: apc_typ_1p20V_25C.
proc apc::library_name {name} {
    set corner [corner $name]
    set volts [string map {. p} [format %.2f [dict get $corner vdd]]]
    return [format "apc_%s_%sV_%sC" $name $volts [expr {round([dict get $corner temp])}]]
}

# --- arcs from the function ---

# The inputs that an output's expression names, in the table's input order.
proc apc::support {entry output} {
    set expression [dict get $entry function $output]
    set found {}
    foreach pin [dict get $entry inputs] {
        if {[regexp "\\m$pin\\M" $expression]} { lappend found $pin }
    }
    return $found
}

# An output's level (0 or 1) for a vector {pin level ...} that holds at least its support.
proc apc::evaluate {entry output vector} {
    set expression [string map {1'b1 1 1'b0 0 ~ !} [dict get $entry function $output]]
    foreach pin [support $entry $output] {
        if {![dict exists $vector $pin]} {
            return -code error "apc: no level for $pin in {$vector}"
        }
        regsub -all "\\m$pin\\M" $expression [dict get $vector $pin] expression
    }
    return [expr "($expression) ? 1 : 0"]
}

# Every vector of a list of pins, as {pin level ...}, the first pin the lowest bit.
proc apc::vectors {pins} {
    set all {}
    for {set n 0} {$n < (1 << [llength $pins])} {incr n} {
        set vector {}
        set k 0
        foreach pin $pins {
            lappend vector $pin [expr {($n >> $k) & 1}]
            incr k
        }
        lappend all $vector
    }
    return $all
}

# The arcs of a cell: one dict {input output states} for each input that some side state lets
# the output follow. Each state is {vector sense}: the side inputs of the output's own support,
# and positive or negative.
proc apc::arcs {entry} {
    set arcs {}
    foreach output [dict get $entry outputs] {
        set support [support $entry $output]
        foreach input $support {
            set sides [lsearch -all -inline -exact -not $support $input]
            set states {}
            foreach vector [vectors $sides] {
                set low [evaluate $entry $output [dict merge $vector [list $input 0]]]
                set high [evaluate $entry $output [dict merge $vector [list $input 1]]]
                if {$low != $high} {
                    lappend states [list $vector [expr {$high ? "positive" : "negative"}]]
                }
            }
            if {[llength $states]} {
                lappend arcs [dict create input $input output $output states $states]
            }
        }
    }
    return $arcs
}

# Liberty's timing_sense of a set of states.
proc apc::sense {states} {
    set senses [lsort -unique [lmap state $states {lindex $state 1}]]
    if {[llength $senses] > 1} { return non_unate }
    return [lindex $senses 0]_unate
}

# The drawn cells that char characterises: those with a device and an output (logic and ties).
proc apc::characterised {} {
    return [lmap cell [drawn] {expr {[dict get [cell $cell] kind] in {logic tie} ? $cell : [continue]}}]
}

# The loads of a cell's index, in pF.
proc apc::loads_of {entry} {
    variable loads
    set drive [dict get $entry drive]
    set scaled [list [lindex $loads 0]]
    foreach load [lrange $loads 1 end] {
        lappend scaled [expr {$load * $drive}]
    }
    return $scaled
}

# --- the worst over side states ---

# The element-wise greatest of equal-length lists of numbers: a table of the worst state.
proc apc::worst {tables} {
    if {![llength $tables]} {
        return -code error "apc: no table to take the worst of"
    }
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        if {[llength $table] != [llength $result]} {
            return -code error "apc: tables of [llength $result] and [llength $table] points"
        }
        set result [lmap a $result b $table {expr {max($a, $b)}}]
    }
    return $result
}

# The states to keep for one arc (design review L5): those that are slowest at any probe point,
# by delay or by slew, for either output edge. measured: {state {point {edge {delay slew} ...} ...} ...}
# with the same points and edges for every state. Ties keep the first state listed.
proc apc::slowest_states {measured} {
    set kept {}
    set first [lindex [dict values $measured] 0]
    dict for {point edges} $first {
        dict for {edge -} $edges {
            foreach figure {0 1} {
                set top ""
                dict for {state figures} $measured {
                    set value [lindex [dict get $figures $point $edge] $figure]
                    if {$top eq "" || $value > $top} {
                        set best $state
                        set top $value
                    }
                }
                if {$best ni $kept} { lappend kept $best }
            }
        }
    }
    return [lmap state [dict keys $measured] {expr {$state in $kept ? $state : [continue]}}]
}

# How far apart the states of one arc and sense lie: {point {edge {delay {fastest slowest}
# slew {fastest slowest}}}}, from measured as slowest_states takes it. Every state must have
# each point and edge of the first, with numbers.
proc apc::state_spread {measured} {
    if {![dict size $measured]} {
        return -code error "apc: no states to spread"
    }
    set spread [dict create]
    set first [lindex [dict values $measured] 0]
    dict for {point edges} $first {
        dict for {edge -} $edges {
            foreach figure {delay slew} k {0 1} {
                set values {}
                dict for {state figures} $measured {
                    if {![dict exists $figures $point $edge]} {
                        return -code error "apc: state {$state} has no $edge at $point"
                    }
                    set value [lindex [dict get $figures $point $edge] $k]
                    if {![string is double -strict $value]} {
                        return -code error "apc: state {$state} has no $figure for $edge at $point: '$value'"
                    }
                    lappend values $value
                }
                dict set spread $point $edge $figure [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
            }
        }
    }
    return $spread
}

# The spread of every searched arc, sense and output edge as a Markdown table, one cell a point:
# the slowest against the fastest state in percent of the slowest, and in ps (figures in s).
proc apc::spread_table {rows} {
    variable slews
    set last [expr {[llength $slews] - 1}]
    set points [list middle 0,0 0,$last $last,0 $last,$last]
    set lines [list "| arc | sense | edge | figure | states | [join $points { | }] |"]
    lappend lines "|[string repeat ---| [expr {[llength $points] + 5}]]"
    foreach row $rows {
        lassign $row key sense count spread
        lassign [split $key ,] input output
        foreach edge {rise fall} {
            if {![dict exists $spread middle $edge]} continue
            foreach figure {delay slew} {
                set cells {}
                foreach point $points {
                    lassign [dict get $spread $point $edge $figure] fast slow
                    lappend cells [format "%.1f%% (%.1f ps)" [expr {100.0 * ($slow - $fast) / $slow}] [expr {($slow - $fast) * 1e12}]]
                }
                lappend lines "| $input -> $output | $sense | $edge | $figure | $count | [join $cells { | }] |"
            }
        }
    }
    return [join $lines \n]\n
}

# --- the session: deck, run and parse ---

# ngspice's model section for a corner: cornerMOSlv's mos_tt, mos_ss, ...
proc apc::model_lines {corner} {
    set lib [kit libs.tech ngspice models cornerMOSlv.lib]
    if {![file exists $lib]} {
        return -code error -errorcode {APC TOOL} "apc: no model file $lib"
    }
    return [list ".lib $lib mos_[dict get $corner process]"]
}

# The ports of a netlist's subcircuit, in order (continuation lines joined, parameters left out),
# or an error.
proc apc::netlist_ports {file cell} {
    set text [read_text $file netlist]
    regsub -all {\n\+} $text { } text
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\M(.*)\$" $text - rest]} {
        return -code error -errorcode {APC TOOL} "apc: $file has no .subckt $cell"
    }
    return [lmap word [regexp -all -inline {\S+} $rest] {expr {[string match *=* $word] ? [break] : $word}}]
}

# One run of the session: a dict with id, kind (tran or op), and for tran: input, output, state,
# edge (of the input: rise, fall), out_edge, slew (ns), load (pF), i, j (the table's indices).
# The deck drives each input by a ramp between two levels and loads each output by a capacitor,
# all set by alterparam before each run. step is "fast" (char's deck) or "reference" (1 ps).
proc apc::deck {cell entry netlist corner runs {step fast}} {
    variable edge_ns
    variable slew_low
    variable slew_high
    variable stop_share
    variable settle_limit
    variable quiet_ua
    variable reference_share
    variable reference_tries
    if {$step ni {fast reference}} {
        return -code error "apc: no deck step '$step'; it is fast or reference"
    }
    set vdd [dict get $corner vdd]
    set ports [netlist_ports $netlist $cell]
    set inputs [dict get $entry inputs]
    set outputs [dict get $entry outputs]
    set lines [list "* apc char: $cell at [dict get $corner name], [llength $runs] runs, one session, $step step"]
    lappend lines {*}[model_lines $corner]
    lappend lines ".include [file tail $netlist]" ".temp [dict get $corner temp]" ".option seed=1"
    set band [expr {$vdd * $stop_share}]
    set params [list vdd=$vdd ramp=1e-11 t0=[expr {$edge_ns * 1e-9}] band=$band quiet=[expr {$quiet_ua * 1e-6}]]
    foreach pin $inputs { lappend params v0_$pin=0 v1_$pin=0 }
    foreach pin $outputs { lappend params cl_$pin=1e-15 final_$pin=0 }
    lappend lines ".param [join $params { }]"
    lappend lines "xdut [join $ports { }] $cell"
    lappend lines "vvdd VDD 0 {vdd}" "vvss VSS 0 0" "vvnw VNW 0 {vdd}" "vvpw VPW 0 0"
    foreach pin $inputs {
        lappend lines "v$pin $pin 0 pwl([ramp_points $pin])"
    }
    foreach pin $outputs {
        lappend lines "vload_$pin $pin load_$pin 0" "cl_$pin load_$pin 0 {cl_$pin}"
    }

    # The stop rule: done is 1 once the input ramp is over, every output is in its band, and
    # the supply current less what charges the loads has fallen under quiet. Without the last
    # term buf_4's fall at the smallest slew and load stopped while its inner node was still
    # charging the output stage's gates, 0.2 fJ short of 18.5 fJ (1.7 fJ with a 1% band).
    set within [lmap pin $outputs {string cat "(abs(v($pin) - final_$pin) < band)"}]
    set loading [join [lmap pin $outputs {string cat "max(i(vload_$pin), 0)"}] " + "]
    lappend lines "bdone done 0 v = {(time > t0 + ramp) && [join $within { && }]\
        && (abs(-i(vvdd) - i(vvnw) - ($loading)) < quiet) ? 1 : 0}"

    lappend lines ".control" "set num_threads=1" "setplot const"
    set half [expr {$vdd / 2.0}]
    set low [expr {$vdd * $slew_low}]
    set high [expr {$vdd * $slew_high}]
    foreach run $runs {
        set id [dict get $run id]
        set levels [dict get $run levels]
        lappend lines "* run $id"
        foreach pin $inputs {
            lassign [dict get $levels $pin] from to
            lappend lines "alterparam v0_$pin=[expr {$from * $vdd}]" "alterparam v1_$pin=[expr {$to * $vdd}]"
        }
        if {[dict get $run kind] eq "op"} {
            # Leakage from every source, the inputs' gate current included.
            set terms [list "$vdd * (vvdd#branch + vvnw#branch)"]
            foreach pin $inputs {
                lappend terms "[expr {[lindex [dict get $levels $pin] 0] * $vdd}] * v$pin#branch"
            }
            lappend lines "reset" "op" "let power = -([join $terms { + }])" \
                "echo \"APC op $id \$&power\"" "destroy all"
            continue
        }
        set input [dict get $run input]
        set output [dict get $run output]
        set ramp [expr {[dict get $run slew] * 1e-9 / ($slew_high - $slew_low)}]
        foreach pin $outputs {
            set load [expr {$pin eq $output ? [dict get $run load] : [lindex [dict get $run loads] 0]}]
            lappend lines "alterparam cl_$pin=[expr {$load * 1e-12}]" \
                "alterparam final_$pin=[expr {[dict get $run finals $pin] * $vdd}]"
        }
        lappend lines "alterparam ramp=$ramp" "reset"
        set stop [expr {$edge_ns * 1e-9 + $ramp + [dict get $run settle_ns] * 1e-9}]
        if {$step eq "fast"} {
            # One transient to the stop rule; reset clears the breakpoint, so it is set each run.
            set tmax [step_max $entry [dict get $run load]]
            lappend lines "stop when v(done) > 0.5" \
                "tran $tmax [expr {$stop * $settle_limit}] 0 $tmax" \
                "let tend = time\[length(time) - 1\]" \
                "let settled = v(done)\[length(time) - 1\]" \
                "echo \"APC settle $id \$&settled \$&tend\""
        } else {
            # Double the stop time until every output ends in its band, a fixed number of times.
            # The flag is a variable, which outlives the plots.
            lappend lines "let tstop = $stop" "set settled = 0" "repeat $reference_tries" \
                "  tran 1e-12 \$&tstop" "  let ok = 1"
            dict for {pin level} [dict get $run finals] {
                lappend lines "  let ok = ok and (abs(v($pin)\[length(time) - 1\] - [expr {$level * $vdd}]) lt [expr {$vdd * $reference_share}])"
            }
            lappend lines "  if ok" "    set settled = 1" "    break" "  end" "  destroy all" \
                "  let tstop = tstop * 2" "end" "let tend = time\[length(time) - 1\]" \
                "echo \"APC settle $id \$settled \$&tend\""
        }
        set in_edge [dict get $run edge]
        set out_edge [dict get $run out_edge]
        lassign [expr {$out_edge eq "rise" ? [list $low $high] : [list $high $low]}] first second
        set from [expr {$edge_ns * 0.5e-9}]
        lappend lines \
            "meas tran delay trig v($input) val=$half $in_edge=1 targ v($output) val=$half $out_edge=last" \
            "meas tran slew trig v($output) val=$first $out_edge=last targ v($output) val=$second $out_edge=last" \
            "meas tran qdd integ i(vvdd) from=$from to=\$&tend" \
            "meas tran qnw integ i(vvnw) from=$from to=\$&tend" \
            "meas tran qin integ i(v$input) from=$from to=\$&tend" \
            "meas tran vstart find v($output) at=$from" \
            "let vend = v($output)\[length(time) - 1\]" \
            "echo \"APC tran $id \$&tend \$&delay \$&slew \$&qdd \$&qnw \$&qin \$&vstart \$&vend\"" \
            "destroy all"
    }
    lappend lines "echo \"APC end [llength $runs]\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# The PWL points of an input's ramp from v0_PIN at t0 to v1_PIN at t0 + ramp, in equal pieces.
proc apc::ramp_points {pin} {
    variable ramp_pieces
    set points [list 0 "{v0_$pin}" "{t0}" "{v0_$pin}"]
    for {set k 1} {$k < $ramp_pieces} {incr k} {
        set share [expr {double($k) / $ramp_pieces}]
        lappend points "{t0 + $share * ramp}" "{v0_$pin + $share * (v1_$pin - v0_$pin)}"
    }
    lappend points "{t0 + ramp}" "{v1_$pin}"
    return [join $points " "]
}

# TMAX of a run (s): a twentieth of g, a guess of the output slew from load and drive
# (20 ps + 5 ns/pF x load / drive, fitted on xor2_1), and at most step_max_ps.
proc apc::step_max {entry load} {
    variable step_max_ps
    set guess [expr {20e-12 + 5e-9 * $load / [dict get $entry drive]}]
    return [expr {min($guess / 20.0, $step_max_ps * 1e-12)}]
}

# Read a session's log: {id {figure value ...} ...} for every run, in the runs' order. A missing
# log, a run with no line, a line that is garbled or has a field missing (a failed measure prints
# nothing in its place), a run that did not settle, or a missing end line is an error, never a zero.
proc apc::parse_session {log runs} {
    set text [read_text $log {ngspice log}]
    set counts {op 1 settle 2 tran 8 end 0}
    set found [dict create]
    foreach line [split $text \n] {
        if {![string match "APC *" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        lassign $words - kind id
        set values [lrange $words 3 end]
        set numbers [lmap v $values {expr {[string is double -strict $v] ? $v : [continue]}}]
        if {![dict exists $counts $kind] || ![string is integer -strict $id]
                || [llength $values] != [dict get $counts $kind] || [llength $numbers] != [llength $values]} {
            return -code error -errorcode {APC TOOL} "apc: $log: cannot read '$line'"
        }
        switch -- $kind {
            end { dict set found end $id }
            op { dict set found $id [dict create power [lindex $values 0]] }
            settle {
                lassign $values settled stop
                if {!$settled} {
                    set name ""
                    foreach run $runs {
                        if {[dict get $run id] == $id} { set name " ([run_name $run])" }
                    }
                    return -code error -errorcode {APC TOOL} "apc: $log: run $id$name did not settle by [format %.3g [expr {$stop * 1e9}]] ns"
                }
            }
            tran {
                dict set found $id [dict create {*}[concat {*}[lmap key {stop delay slew qdd qnw qin vstart vend} value $values {list $key $value}]]]
            }
        }
    }
    set results [dict create]
    foreach run $runs {
        set id [dict get $run id]
        if {![dict exists $found $id]} {
            return -code error -errorcode {APC TOOL} "apc: $log: no result for run $id ([run_name $run]); a measure may have failed"
        }
        dict set results $id [dict get $found $id]
    }
    if {![dict exists $found end] || [dict get $found end] != [llength $runs]} {
        return -code error -errorcode {APC TOOL} "apc: $log: the session did not reach its end"
    }
    return $results
}

# A run in words, for messages.
proc apc::run_name {run} {
    if {[dict get $run kind] eq "op"} {
        return "leakage at [dict get $run levels]"
    }
    return "[dict get $run input] [dict get $run edge] -> [dict get $run output], state {[dict get $run state]}, slew [dict get $run slew] ns, load [dict get $run load] pF"
}

# Run ngspice on a deck in its folder, with a .spiceinit that loads the kit's PSP model.
proc apc::ngspice {folder deck log} {
    set f [open [file join $folder .spiceinit] w]
    foreach osdi [osdi_files] {
        puts $f "osdi $osdi"
    }
    close $f
    set f [open [file join $folder session.sp] w]
    puts -nonewline $f $deck
    close $f
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b session.sp < /dev/null > $log 2>@1} problem]
    cd $here
    if {$code && ![file exists $log]} {
        return -code error -errorcode {APC TOOL} "apc: ngspice could not be started: $problem"
    }
    if {$code} {
        failed ngspice $log
    }
}

# The compiled models that every session loads: the kit's PSP.
proc apc::osdi_files {} {
    set osdi [kit libs.tech ngspice osdi psp103.osdi]
    if {![file exists $osdi]} {
        return -code error -errorcode {APC TOOL} "apc: no PSP model $osdi"
    }
    return [list $osdi]
}

# --- characterising one cell at one corner ---

# The runs that fill the tables of every arc: for each kept state, each input edge, each slew
# and load (or only the {i j} points given); then the leakage of every input state. states:
# {input,output {vector ...}} from cells/CELL/states.tcl, or empty where each arc has one state.
proc apc::table_runs {entry states {points {}}} {
    variable slews
    if {![llength $points]} {
        foreach i [lsearch -all $slews *] {
            foreach j [lsearch -all $::apc::loads *] { lappend points [list $i $j] }
        }
    }
    set runs {}
    foreach arc [arcs $entry] {
        foreach state [kept_states $arc $states] {
            lappend runs {*}[arc_runs $entry $arc $state $points [llength $runs]]
        }
    }
    set id [llength $runs]
    foreach vector [vectors [dict get $entry inputs]] {
        set levels [dict map {pin level} $vector {list $level $level}]
        lappend runs [dict create id [incr id] kind op levels $levels vector $vector]
    }
    return $runs
}

# The transients of one arc in one side state, both input edges, at the given {i j} points of
# the index; ids follow from.
proc apc::arc_runs {entry arc state points from} {
    variable slews
    set loads [loads_of $entry]
    set input [dict get $arc input]
    set output [dict get $arc output]
    lassign $state vector sense
    set runs {}
    set id $from
    foreach edge {rise fall} {
        set out_edge [expr {($sense eq "positive") == ($edge eq "rise") ? "rise" : "fall"}]
        set start [expr {$edge eq "rise" ? 0 : 1}]
        set levels [side_levels $entry $vector]
        dict set levels $input [list $start [expr {1 - $start}]]
        set finals [finals $entry $levels]
        foreach point $points {
            lassign $point i j
            set load [lindex $loads $j]
            lappend runs [dict create id [incr id] kind tran input $input output $output \
                state $vector edge $edge out_edge $out_edge slew [lindex $slews $i] load $load \
                loads $loads i $i j $j levels $levels finals $finals settle_ns [settle_guess $entry $load]]
        }
    }
    return $runs
}

# Levels {pin {from to}} for every input: the side state, and 0 for inputs outside the support.
proc apc::side_levels {entry vector} {
    set levels [dict create]
    foreach pin [dict get $entry inputs] {
        set level [expr {[dict exists $vector $pin] ? [dict get $vector $pin] : 0}]
        dict set levels $pin [list $level $level]
    }
    return $levels
}

# Each output's level once the inputs have reached their final levels.
proc apc::finals {entry levels} {
    set vector [dict map {pin pair} $levels {lindex $pair 1}]
    set result [dict create]
    foreach output [dict get $entry outputs] {
        dict set result $output [evaluate $entry $output $vector]
    }
    return $result
}

# A first guess of the time an output needs to settle after the input's ramp (ns): a fixed part
# and about 15 ns a pF at drive 1. A run may go on to settle_limit times its stop time.
proc apc::settle_guess {entry load} {
    return [expr {0.3 + 15.0 * $load / [dict get $entry drive]}]
}

# The states of an arc grouped by sense: {positive {state ...} negative {state ...}}, each
# group present only when some state has that sense.
proc apc::sense_groups {arc} {
    set groups [dict create]
    foreach state [dict get $arc states] {
        dict lappend groups [lindex $state 1] $state
    }
    return $groups
}

# The most states that share one sense in an arc.
proc apc::widest_sense {arc} {
    tcl::mathfunc::max {*}[lmap {sense group} [sense_groups $arc] {llength $group}]
}

# The states of an arc that the tables cover: every state of a sense group that has one;
# otherwise those the search kept (cells/CELL/states.tcl), at least one of each sense.
proc apc::kept_states {arc states} {
    set groups [sense_groups $arc]
    if {[widest_sense $arc] == 1} {
        return [dict get $arc states]
    }
    set all [dict get $arc states]
    set key [dict get $arc input],[dict get $arc output]
    if {![dict exists $states $key]} {
        refuse "no side states for [dict get $arc input] -> [dict get $arc output]; run tclsh apc.tcl char CELL -search"
    }
    set kept {}
    foreach vector [dict get $states $key] {
        set match [lsearch -inline -index 0 -exact $all $vector]
        if {$match eq ""} {
            refuse "states.tcl names {$vector} for $key, which does not sensitise it"
        }
        lappend kept $match
    }
    dict for {sense group} $groups {
        if {![llength [lmap state $kept {expr {[lindex $state 1] eq $sense ? $state : [continue]}}]]} {
            refuse "states.tcl keeps no $sense state for $key; run tclsh apc.tcl char CELL -search"
        }
    }
    return $kept
}

# Tables from a session's results: a dict of the cell at the corner, for the Liberty writer.
# Times in ns, loads and capacitances in pF, energies in pJ, leakage in pW (the kit's units).
proc apc::tables {cell entry corner runs results} {
    variable slews
    variable middle
    variable edge_ns
    set grouping [groups_of $cell]
    set vdd [dict get $corner vdd]
    set loads [loads_of $entry]

    # Leakage of each input state; their mean is taken off each transient's energy.
    set leakage {}
    foreach run $runs {
        if {[dict get $run kind] eq "op"} {
            lappend leakage [list [dict get $run vector] [dict get $results [dict get $run id] power]]
        }
    }
    set mean [expr {[llength $leakage] ? [tcl::mathop::+ {*}[lmap pair $leakage {lindex $pair 1}]] / [llength $leakage] : 0.0}]

    set arcs {}
    set capacitance [dict create]
    set transients 0
    set simulated 0.0
    foreach arc [arcs $entry] {
        set input [dict get $arc input]
        set output [dict get $arc output]
        set figures [dict create]
        foreach run $runs {
            if {[dict get $run kind] ne "tran" || [dict get $run input] ne $input || [dict get $run output] ne $output} continue
            set result [dict get $results [dict get $run id]]
            set out_edge [dict get $run out_edge]
            set state [dict get $run state]
            set point [expr {[dict get $run i] * [llength $loads] + [dict get $run j]}]

            # Energy from the supplies, less leakage and what charging the loads took from VDD:
            # the measured output's by the swing it made in the window (the last 1% of a large
            # load is worth some percent of the energy), the other outputs' small ones by a full swing.
            set window [expr {[dict get $result stop] - 0.5 * $edge_ns * 1e-9}]
            set energy [expr {-$vdd * ([dict get $result qdd] + [dict get $result qnw]) - $mean * $window}]
            set swing [expr {[dict get $result vend] - [dict get $result vstart]}]
            if {$swing > 0} {
                set energy [expr {$energy - [dict get $run load] * 1e-12 * $vdd * $swing}]
            }
            set before [finals $entry [dict map {pin pair} [dict get $run levels] {lrepeat 2 [lindex $pair 0]}]]
            dict for {pin level} [dict get $run finals] {
                if {$pin ne $output && $level && ![dict get $before $pin]} {
                    set energy [expr {$energy - [lindex $loads 0] * 1e-12 * $vdd * $vdd}]
                }
            }
            dict set figures $out_edge $state delay $point [expr {[dict get $result delay] * 1e9}]
            dict set figures $out_edge $state slew $point [expr {[dict get $result slew] * 1e9}]
            dict set figures $out_edge $state energy $point [expr {$energy * 1e12}]

            # Pin capacitance at the middle point: the charge the input source delivers from before
            # its ramp until the run stops (every output settled, the supply current died down),
            # Miller charge after the ramp included, over vdd.
            if {[dict get $run i] == $middle && [dict get $run j] == $middle} {
                set edge [dict get $run edge]
                set charge [expr {[dict get $result qin] * ($edge eq "rise" ? -1 : 1)}]
                if {$charge <= 0} {
                    return -code error -errorcode {APC TOOL} "apc: $cell: input $input took no charge ([run_name $run])"
                }
                set farads [expr {$charge / $vdd}]
                if {![dict exists $capacitance $input $edge] || $farads > [dict get $capacitance $input $edge]} {
                    dict set capacitance $input $edge $farads
                }
            }
            incr transients
            set simulated [expr {$simulated + [dict get $result stop] * 1e9}]
        }
        set tables [dict create input $input output $output sense [sense [dict get $arc states]]]
        set all [lmap state [dict get $arc states] {lindex $state 0}]
        set tables [dict merge $tables [worst_tables $cell $arc $figures $all]]

        # Conditional groups where the states of the arc differ (apc::state_groups), and one for
        # each sense of an arc whose sense depends on the side inputs (an XOR's), as the kit's XOR
        # cells have. Each takes the worst of its own states, the default above the worst of all.
        set groups [arc_groups $arc $grouping]
        if {[llength $groups] > 1} {
            dict set tables groups [lmap pair $groups {
                lassign $pair sense vectors
                dict create sense ${sense}_unate when $vectors {*}[worst_tables $cell $arc $figures $vectors]
            }]
        }
        lappend arcs $tables
    }
    set pins [dict create]
    dict for {pin edges} $capacitance {
        dict for {edge farads} $edges {
            dict set pins $pin $edge [expr {$farads * 1e12}]
        }
    }
    return [dict create cell $cell corner [dict get $corner name] vdd $vdd temp [dict get $corner temp] \
        process [dict get $corner process] slews $slews loads $loads arcs $arcs pins $pins \
        leakage [lmap pair $leakage {list [lindex $pair 0] [expr {[lindex $pair 1] * 1e12}]}] \
        transients $transients simulated_ns [format %.1f $simulated]]
}

# {rise {delay .. slew .. energy ..} fall {..}} of an arc: for each figure the worst over the
# measured states whose vector is among vectors. figures: {edge {vector {figure {point value}}}}.
proc apc::worst_tables {cell arc figures vectors} {
    set input [dict get $arc input]
    set output [dict get $arc output]
    set tables [dict create]
    foreach edge {rise fall} {
        if {![dict exists $figures $edge]} {
            return -code error -errorcode {APC TOOL} "apc: $cell: no run gives $output a $edge edge from $input"
        }
        foreach figure {delay slew energy} {
            set per_state {}
            dict for {state data} [dict get $figures $edge] {
                if {$state ni $vectors} continue
                set points [dict get $data $figure]
                lappend per_state [lmap point [lsort -integer [dict keys $points]] {dict get $points $point}]
            }
            if {![llength $per_state]} {
                return -code error -errorcode {APC TOOL} "apc: $cell: no run of $input -> $output in the states {$vectors}"
            }
            dict set tables $edge $figure [worst $per_state]
        }
    }
    return $tables
}

# --- the command ---

proc apc::cmd_char {args} {
    set usage "usage: tclsh apc.tcl char CELL ?-corners {typ slow}? ?-search | -verify?"
    if {![llength $args] || [string match -* [lindex $args 0]]} {
        refuse $usage
    }
    set args [lassign $args cell]
    set names [dict keys [corners]]
    set search 0
    set verify 0
    while {[llength $args]} {
        set args [lassign $args option]
        switch -- $option {
            -corners {
                if {![llength $args]} { refuse $usage }
                set args [lassign $args names]
            }
            -search { set search 1 }
            -verify { set verify 1 }
            default { refuse $usage }
        }
    }
    if {$search && $verify} { refuse $usage }
    if {![llength $names]} { refuse $usage }
    foreach name $names {
        if {$name ni {typ slow}} {
            refuse "unknown corner '$name'; char takes typ and slow"
        }
        corner $name
    }
    set entry [cell $cell]
    sources $cell
    if {$search} {
        return [search $cell $entry]
    }
    set states [states_of $cell]
    if {$verify} {
        foreach name $names {
            set compared [verify $cell $entry [corner $name] $states]
            puts "apc char $cell $name -verify: the stamp holds and $compared sampled values lie within tolerance; build/verify/$cell/$name/report.txt"
        }
        return 0
    }
    foreach name $names {
        set target [path build char $cell $name]
        set tmp [scratch $target]
        set result [char_into $cell $entry [corner $name] $states $tmp]
        publish $tmp $target
        puts "apc char $cell $name: [dict get $result transients] transients, [dict get $result simulated_ns] ns simulated; build/char/$cell/$name/tables.tcl"
    }
    return 0
}

# The committed side states of a cell, or none.
proc apc::states_of {cell} {
    return [committed_states $cell states]
}

# The committed timing groups of a cell {input,output {{vector ...} ...}}, or none.
proc apc::groups_of {cell} {
    return [committed_states $cell groups]
}

proc apc::committed_states {cell name} {
    set file [path cells $cell states.tcl]
    if {![file exists $file]} {
        return {}
    }
    if {[catch {read_variable $file $name} message]} {
        refuse "[string range $message 5 end]; run tclsh apc.tcl char $cell -search"
    }
    return $message
}

# One variable that a generated Tcl file sets, read in a safe interpreter.
proc apc::read_variable {file name} {
    set text [read_text $file]
    set reader [interp create -safe]
    try {
        $reader eval $text
        return [$reader eval [list set $name]]
    } on error {message} {
        return -code error -errorcode {APC TOOL} "apc: $file cannot be read: $message"
    } finally {
        interp delete $reader
    }
}

# Extract, simulate and tabulate one cell at one corner in a run folder.
proc apc::char_into {cell entry corner states folder} {
    set netlist [extract $cell $folder]
    set runs [table_runs $entry $states]
    set log [file join $folder session.log]
    ngspice $folder [deck $cell $entry $netlist $corner $runs] $log
    set tables [tables $cell $entry $corner $runs [parse_session $log $runs]]
    set f [open [file join $folder tables.tcl] w]
    puts $f "# $cell at [dict get $corner name]: written by tclsh apc.tcl char from session.sp beside it."
    puts $f [list set tables $tables]
    close $f
    set f [open [file join $folder inputs.stamp] w]
    puts $f "# $cell at [dict get $corner name]: the stamp of what char simulated, written by tclsh apc.tcl char."
    puts $f [list set parts [input_stamp $cell $corner $netlist]]
    close $f
    return $tables
}

# The netlist that signoff extract writes, into the run folder.
proc apc::extract {cell folder} {
    set log [file join $folder extract.log]
    set here [pwd]
    cd [path]
    set code [catch {exec signoff extract signoff/apc.toml $cell -j 1 --out [file join $folder signoff] --to $folder < /dev/null > $log 2>@1} problem]
    cd $here
    set netlist [file join $folder $cell.spice]
    if {$code || ![file exists $netlist]} {
        if {![file exists $log]} {
            return -code error -errorcode {APC TOOL} "apc: signoff extract could not be started: $problem"
        }
        failed "signoff extract" $log
    }
    return $netlist
}

# Read a tables.tcl that char wrote.
proc apc::read_tables {file} {
    if {![file exists $file]} {
        return -code error -errorcode {APC TOOL} "apc: no characterisation $file"
    }
    return [read_variable $file tables]
}

# The side-state search (design review L5 and R1), at typ: every sensitising state of each arc
# with more than one of a sense, at the middle point and the four table corners. The states of
# each sense are grouped (apc::state_groups), and each state that is slowest in its group
# anywhere, by delay or slew, for either output edge, is kept. Writes cells/CELL/states.tcl,
# which is committed; each group's tables take the worst over its kept states.
proc apc::search {cell entry} {
    if {![llength [searched_arcs $entry]]} {
        refuse "$cell has no arc with more than one side state of a sense, so there is nothing to search"
    }
    set tmp [scratch [path build char $cell search]]
    lassign [search_states $cell $entry [extract $cell $tmp] $tmp] kept grouping
    set lines [list "# $cell: side states and timing groups from tclsh apc.tcl char $cell -search (typ; every" \
        "# state at the middle point and the four table corners). Generated; do not edit." \
        "# states: those the tables take, each slowest in its group somewhere. groups: each group's" \
        "# states, within 5% or 2 ps of one another." "set states \{"]
    dict for {key vectors} $kept {
        lappend lines "    $key [list $vectors]"
    }
    lappend lines "\}" "set groups \{"
    dict for {key groups} $grouping {
        lappend lines "    $key [list $groups]"
    }
    lappend lines "\}"
    set f [open [path cells $cell states.tcl] w]
    puts $f [join $lines \n]
    close $f
    publish $tmp [path build char $cell search]
    puts "apc char $cell -search: cells/$cell/states.tcl"
    return 0
}

# The arcs the search ranks: those with more than one side state of the same sense.
proc apc::searched_arcs {entry} {
    lmap arc [arcs $entry] {
        expr {[widest_sense $arc] > 1 ? $arc : [continue]}
    }
}

# The kept states {input,output {vector ...}} of a cell's netlist, with the sessions in folder.
proc apc::search_states {cell entry netlist folder} {
    variable middle
    variable slews
    set wide [searched_arcs $entry]
    if {![llength $wide]} {
        refuse "$cell has no arc with more than one side state of a sense, so there is nothing to search"
    }
    set corner [corner typ]
    set last [expr {[llength $slews] - 1}]
    set corners [list [list 0 0] [list 0 $last] [list $last 0] [list $last $last]]

    # Every state at the middle point
    set runs {}
    foreach arc $wide {
        foreach state [dict get $arc states] {
            lappend runs {*}[arc_runs $entry $arc $state [list [list $middle $middle]] [llength $runs]]
        }
    }
    set ranked [search_session $cell $entry $netlist $corner $runs [file join $folder rank]]

    # Every state again at the four table corners
    set runs {}
    foreach arc $wide {
        foreach state [dict get $arc states] {
            lappend runs {*}[arc_runs $entry $arc $state $corners [llength $runs]]
        }
    }
    set confirmed [search_session $cell $entry $netlist $corner $runs [file join $folder confirm]]

    # Spread, groups and the states the tables take, for each sense
    set rows {}
    set kept [dict create]
    set grouping [dict create]
    foreach arc $wide {
        set key [dict get $arc input],[dict get $arc output]
        set states {}
        dict for {sense group} [sense_groups $arc] {
            set vectors [lmap state $group {lindex $state 0}]
            set both [dict create]
            foreach vector $vectors {
                dict set both $vector [dict merge [dict get $ranked $key $vector] [dict get $confirmed $key $vector]]
            }
            lappend rows [list $key $sense [dict size $both] [state_spread $both]]
            foreach members [state_groups $both] {
                dict lappend grouping $key $members
                foreach vector [slowest_states [dict filter $both script {vector -} {expr {$vector in $members}}]] {
                    lappend states $vector
                }
            }
        }
        dict set kept $key $states
    }
    set f [open [file join $folder spread.md] w]
    puts -nonewline $f [spread_table $rows]
    close $f
    return [list $kept $grouping]
}

# One search session: {input,output {vector {point {edge {delay slew}}}}}, point "middle" or "i,j".
proc apc::search_session {cell entry netlist corner runs folder} {
    variable middle
    file mkdir $folder
    file copy $netlist $folder
    set log [file join $folder session.log]
    ngspice $folder [deck $cell $entry [file join $folder [file tail $netlist]] $corner $runs] $log
    set results [parse_session $log $runs]
    set measured [dict create]
    foreach run $runs {
        set result [dict get $results [dict get $run id]]
        set point [expr {[dict get $run i] == $middle && [dict get $run j] == $middle ? "middle" : "[dict get $run i],[dict get $run j]"}]
        dict set measured [dict get $run input],[dict get $run output] [dict get $run state] $point [dict get $run out_edge] \
            [list [dict get $result delay] [dict get $result slew]]
    }
    return $measured
}

# --- the score against the kit's own tables ---

# Relative errors of ours against theirs, point by point, in percent: {median worst at}, the
# median of the absolute errors, the error (with its sign) of greatest size and its position.
proc apc::score {ours theirs} {
    if {![llength $ours] || [llength $ours] != [llength $theirs]} {
        return -code error "apc: a score needs two lists of one length, not [llength $ours] and [llength $theirs]"
    }
    set errors [lmap a $ours b $theirs {
        if {$b == 0} { return -code error "apc: a kit value of 0 has no relative error" }
        expr {100.0 * ($a - $b) / $b}
    }]
    set sizes [lsort -real [lmap e $errors {expr {abs($e)}}]]
    set n [llength $sizes]
    set median [expr {$n % 2 ? [lindex $sizes [expr {$n / 2}]]
                      : ([lindex $sizes [expr {$n / 2 - 1}]] + [lindex $sizes [expr {$n / 2}]]) / 2.0}]
    set worst [lindex $errors 0]
    set at 0
    foreach e $errors k [lsearch -all $errors *] {
        if {abs($e) > abs($worst)} {
            set worst $e
            set at $k
        }
    }
    return [list $median $worst $at]
}
