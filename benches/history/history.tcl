# The input-history bench's procs: the switch-level finder of floating and weak nets, the cases
# it selects, the deck, the reading of its log and the report. benches/history/run.tcl runs them,
# tests/history.test checks them. Needs the apc package.

namespace eval history {
    # The supplies as sources of a level. VNW and VPW are bulks in our cells; they count should
    # a schematic use them on a channel.
    variable rails {VDD 1 VSS 0 VNW 1 VPW 0}
    variable models {sg13_lv_nmos n sg13_lv_pmos p}

    # The measured edge starts 1 ns after the history edge has ended. Counted from the history
    # edge's start, 1 ns left xor2_1's X halfway (0.50 V) when the measured edge began, at slow
    # and the middle point, so the output, not the inner nets, made the difference. The DC run's
    # edge starts once its input has held still for 0.09 ns.
    variable history_start_ns 0.1
    variable history_gap_ns 1.0
    variable dc_start_ns 0.01
    variable dc_lead_ns 0.09

    # Fixed 1 ps step, as char's reference deck, and a stop time of the measured edge's end plus
    # settle_factor times char's settle guess. An output that ends more than final_share of vdd
    # from its level is an error.
    variable step_ps 1
    variable settle_factor 3
    variable final_share 0.01

    # The two points of the index: slew index, load index
    variable points {{0 0} {3 3}}
}

# --- the finder ---

# {name kind {drain gate source}} of each M card of a schematic. A missing file, a card the
# project's CDL reader refuses, an X card or a model other than the kit's two is an error.
proc history::devices {cdl cell} {
    variable models
    if {![file exists $cdl]} {
        return -code error "history: no schematic $cdl"
    }
    set found {}
    foreach device [dict get [apc::read_cdl $cdl $cell] devices] {
        lassign $device name model nets
        if {![dict exists $models [string tolower $model]]} {
            return -code error "history: [file tail $cdl]: $name is a $model; the finder takes sg13_lv_nmos and sg13_lv_pmos M cards only"
        }
        lappend found [list $name [dict get $models [string tolower $model]] [lrange $nets 0 2]]
    }
    if {![llength $found]} {
        return -code error "history: [file tail $cdl] has no device in $cell"
    }
    return $found
}

# The nets of a schematic that no path of ON devices ties firmly to a level for one input
# vector {pin level ...}: {net kind ...} in net order, kind "floating", "weak low" or "weak
# high". A weak net is reached only through a device that passes that level badly (a PMOS
# passing a low, an NMOS a high). Every input must have a level of 0 or 1, and nothing else.
proc history::undriven {cdl cell inputs vector} {
    variable rails
    set devices [devices $cdl $cell]
    set ports [dict get [apc::read_cdl $cdl $cell] ports]
    foreach pin $inputs {
        if {![dict exists $vector $pin]} {
            return -code error "history: the vector {$vector} has no level for $cell's input $pin"
        }
        if {$pin ni $ports} {
            return -code error "history: $pin is no port of $cell in [file tail $cdl]"
        }
    }
    dict for {pin level} $vector {
        if {$pin ni $inputs} {
            return -code error "history: the vector {$vector} names $pin, which is no input of $cell"
        }
        if {$level ni {0 1}} {
            return -code error "history: the vector {$vector} gives $pin the level '$level'"
        }
    }

    # Sources: the rails and the inputs
    set sources [dict merge $rails $vector]
    set nets {}
    foreach device $devices {
        foreach net [lindex $device 2] {
            if {![dict exists $sources $net] && $net ni $nets} { lappend nets $net }
        }
    }

    # Gates follow the levels found so far, weak ones included, until nothing changes. A
    # static CMOS cell settles in as many rounds as it has stages, so the count of nets is
    # a safe limit.
    set levels $sources
    set drive {}
    for {set round 0} {$round <= [llength $nets]} {incr round} {
        set drive [drive $devices $sources $levels $nets]
        set next $sources
        dict for {net found} $drive {
            if {[lindex $found 0] in {0 1}} { dict set next $net [lindex $found 0] }
        }
        if {$next eq $levels} break
        set levels $next
    }
    if {$next ne $levels} {
        return -code error "history: $cell at {$vector} does not settle in [llength $nets] rounds"
    }

    set result {}
    foreach net [lsort -dictionary $nets] {
        lassign [dict get $drive $net] level strength
        switch -- $level {
            both { return -code error "history: $cell at {$vector}: $net is driven both high and low" }
            none { lappend result $net floating }
            default {
                if {$strength eq "weak"} { lappend result $net [expr {$level ? "weak high" : "weak low"}] }
            }
        }
    }
    return $result
}

# One round: {net {level strength}} for every net, level 0, 1, none or both, from the devices
# whose gate level is known and turns them on.
proc history::drive {devices sources levels nets} {
    set on {}
    foreach device $devices {
        lassign $device name kind terminals
        lassign $terminals drain gate source
        if {![dict exists $levels $gate]} continue
        if {($kind eq "n") == ([dict get $levels $gate] == 1)} {
            lappend on [list $kind $drain $source]
        }
    }
    set reach {}
    foreach level {0 1} {
        set starts [dict keys [dict filter $sources value $level]]
        set good [expr {$level ? "p" : "n"}]
        dict set reach $level any [spread $on $starts $sources {n p}]
        dict set reach $level strong [spread $on $starts $sources $good]
    }
    set result {}
    foreach net $nets {
        set low [expr {$net in [dict get $reach 0 any]}]
        set high [expr {$net in [dict get $reach 1 any]}]
        if {$low && $high} {
            dict set result $net {both -}
        } elseif {$low || $high} {
            set level [expr {$high ? 1 : 0}]
            dict set result $net [list $level [expr {$net in [dict get $reach $level strong] ? "strong" : "weak"}]]
        } else {
            dict set result $net {none -}
        }
    }
    return $result
}

# The nets that paths of ON devices of the given kinds reach from starts, never through
# another source.
proc history::spread {on starts sources kinds} {
    set reached {}
    set queue $starts
    while {[llength $queue]} {
        set queue [lassign $queue net]
        foreach device $on {
            lassign $device kind a b
            if {$kind ni $kinds} continue
            foreach {from to} [list $a $b $b $a] {
                if {$from eq $net && $to ni $reached && ![dict exists $sources $to]} {
                    lappend reached $to
                    lappend queue $to
                }
            }
        }
    }
    return $reached
}

# The finder's result in words: "none_n floating, aoi_p weak low", or "none".
proc history::describe {found} {
    if {![llength $found]} { return none }
    return [join [lmap {net kind} $found {string cat $net " " $kind}] ", "]
}

# --- the cases ---

# Every arc, sensitising state and input edge of a cell whose start or end vector leaves a
# net floating or weak: {input output vector sense edge out_edge levels finals before after}.
# levels: {pin {from to}} of every input; before and after: the finder's result at the start
# and at the end vector.
proc history::cases {cell entry cdl} {
    set found {}
    foreach arc [apc::arcs $entry] {
        set input [dict get $arc input]
        set output [dict get $arc output]
        foreach state [dict get $arc states] {
            lassign $state vector sense
            foreach edge {rise fall} {
                set start [expr {$edge eq "rise" ? 0 : 1}]
                set levels [apc::side_levels $entry $vector]
                dict set levels $input [list $start [expr {1 - $start}]]
                set before [undriven $cdl $cell [dict get $entry inputs] [dict map {pin pair} $levels {lindex $pair 0}]]
                set after [undriven $cdl $cell [dict get $entry inputs] [dict map {pin pair} $levels {lindex $pair 1}]]
                if {![llength $before] && ![llength $after]} continue
                set out_edge [expr {($sense eq "positive") == ($edge eq "rise") ? "rise" : "fall"}]
                lappend found [dict create input $input output $output vector $vector sense $sense \
                    edge $edge out_edge $out_edge levels $levels finals [apc::finals $entry $levels] \
                    before $before after $after]
            }
        }
    }
    return $found
}

# The transients of a cell's cases: each case at each point, from the DC point and after a
# history edge. Each run is its case with id, start (dc or history), i, j, slew (ns), load (pF)
# and probes, the nets floating or weak at the start vector, whose level at the edge is read.
proc history::runs {entry cases} {
    variable points
    set loads [apc::loads_of $entry]
    set runs {}
    set id 0
    foreach case $cases {
        foreach point $points {
            lassign $point i j
            foreach start {dc history} {
                lappend runs [dict merge $case [dict create id [incr id] start $start i $i j $j \
                    slew [lindex $apc::slews $i] load [lindex $loads $j] \
                    probes [dict keys [dict get $case before]]]]
            }
        }
    }
    return $runs
}

# --- the deck ---

# A session of runs on a cell's extracted netlist at a corner. Each input is a PWL of two
# straight ramps of slew / 0.6: levels a, b, c with the first ramp at th and the second, the
# measured one, at tm. A DC run holds a = b, so its start is the operating point of the start
# vector; a history run starts at the end vector and ends the opposite edge 1 ns before tm.
proc history::deck {cell entry netlist corner runs} {
    variable history_start_ns
    variable history_gap_ns
    variable dc_start_ns
    variable dc_lead_ns
    variable step_ps
    variable settle_factor
    set vdd [dict get $corner vdd]
    set inputs [dict get $entry inputs]
    set outputs [dict get $entry outputs]
    set lines [list "* history bench: $cell at [dict get $corner name], [llength $runs] runs, one session, [format %g $step_ps] ps step"]
    lappend lines {*}[apc::model_lines $corner]
    lappend lines ".include [file tail $netlist]" ".temp [dict get $corner temp]" ".option seed=1"
    set params [list vdd=$vdd ramp=1e-11 th=1e-10 tm=1e-9]
    foreach pin $inputs { lappend params a_$pin=0 b_$pin=0 c_$pin=0 }
    foreach pin $outputs { lappend params cl_$pin=1e-15 }
    lappend lines ".param [join $params { }]"
    lappend lines "xdut [join [apc::netlist_ports $netlist $cell] { }] $cell"
    lappend lines "vvdd VDD 0 {vdd}" "vvss VSS 0 0" "vvnw VNW 0 {vdd}" "vvpw VPW 0 0"
    foreach pin $inputs {
        lappend lines "v$pin $pin 0 pwl(0 {a_$pin} {th} {a_$pin} {th + ramp} {b_$pin} {tm} {b_$pin} {tm + ramp} {c_$pin})"
    }
    foreach pin $outputs {
        lappend lines "cl_$pin $pin 0 {cl_$pin}"
    }

    lappend lines ".control" "set num_threads=1"
    set half [expr {$vdd / 2.0}]
    set low [expr {$vdd * $apc::slew_low}]
    set high [expr {$vdd * $apc::slew_high}]
    set step [expr {$step_ps * 1e-12}]
    foreach run $runs {
        set id [dict get $run id]
        set input [dict get $run input]
        set output [dict get $run output]
        set ramp [expr {[dict get $run slew] * 1e-9 / ($apc::slew_high - $apc::slew_low)}]
        if {[dict get $run start] eq "history"} {
            set th [expr {$history_start_ns * 1e-9}]
            set tm [expr {$th + $ramp + $history_gap_ns * 1e-9}]
        } else {
            set th [expr {$dc_start_ns * 1e-9}]
            set tm [expr {$th + $ramp + $dc_lead_ns * 1e-9}]
        }
        lappend lines "* run $id: [run_name $run]"
        dict for {pin pair} [dict get $run levels] {
            lassign $pair from to
            set first [expr {$pin eq $input && [dict get $run start] eq "history" ? $to : $from}]
            lappend lines "alterparam a_$pin=[expr {$first * $vdd}]" "alterparam b_$pin=[expr {$from * $vdd}]" \
                "alterparam c_$pin=[expr {$to * $vdd}]"
        }
        foreach pin $outputs {
            set load [expr {$pin eq $output ? [dict get $run load] : [lindex [apc::loads_of $entry] 0]}]
            lappend lines "alterparam cl_$pin=[expr {$load * 1e-12}]"
        }
        set stop [expr {$tm + $ramp + $settle_factor * [apc::settle_guess $entry [dict get $run load]] * 1e-9}]
        lappend lines "alterparam ramp=$ramp" "alterparam th=$th" "alterparam tm=$tm" "reset" \
            "tran $step $stop 0 $step"
        set in_edge [dict get $run edge]
        set out_edge [dict get $run out_edge]
        lassign [expr {$out_edge eq "rise" ? [list $low $high] : [list $high $low]}] first second
        lappend lines \
            "meas tran delay trig v($input) val=$half td=$tm $in_edge=1 targ v($output) val=$half td=$tm $out_edge=last" \
            "meas tran slew trig v($output) val=$first td=$tm $out_edge=last targ v($output) val=$second td=$tm $out_edge=last" \
            "meas tran vstart find v($output) at=$tm" \
            "let vend = v($output)\[length(time) - 1\]" \
            "echo \"HIST run $id \$&delay \$&slew \$&vstart \$&vend\""
        foreach net [dict get $run probes] {
            lappend lines "meas tran probe find v(xdut.$net) at=$tm" "echo \"HIST net $id $net \$&probe\""
        }
        lappend lines "destroy all"
    }
    lappend lines "echo \"HIST end [llength $runs]\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# A run in words, for messages and the deck's comments.
proc history::run_name {run} {
    return "[dict get $run input] [dict get $run edge] -> [dict get $run output], [state_name [dict get $run vector]],\
        from [expr {[dict get $run start] eq "dc" ? "the DC point" : "a history edge"}], slew [dict get $run slew] ns,\
        load [dict get $run load] pF"
}

proc history::state_name {vector} {
    if {![llength $vector]} { return "no side input" }
    return [join [lmap {pin level} $vector {string cat $pin " = " $level}] ", "]
}

# --- the report ---

# The rows whose keys have the given values
proc history::pick {rows args} {
    set found {}
    foreach row $rows {
        set match 1
        dict for {key value} $args {
            if {[dict get $row $key] ne $value} { set match 0 }
        }
        if {$match} { lappend found $row }
    }
    return $found
}

# {delay {ratio where} slew {ratio where}}: the least of each over rows, "-" for no rows.
# where is "corner, edge, i,j" of the row that holds it; a tie keeps the first.
proc history::least {rows} {
    set found {delay {- -} slew {- -}}
    foreach row $rows {
        foreach figure {delay slew} {
            set value [dict get $row $figure]
            if {[lindex [dict get $found $figure] 0] eq "-" || $value < [lindex [dict get $found $figure] 0]} {
                dict set found $figure [list $value "[dict get $row corner], [dict get $row edge],\
                    [dict get $row run i],[dict get $row run j]"]
            }
        }
    }
    return $found
}

# --- the log ---

# {id {delay slew vstart vend nets {net volts ...}}} of every run, seconds and volts. A missing
# log, a line that is garbled or short of a field (a failed measure prints nothing in its
# place), a run or probe with no line, a slew that is not positive, an output that ends away
# from its level, or a session that did not reach its end is an error, never a zero.
proc history::parse {log runs vdd} {
    variable final_share
    set text [apc::read_text $log {ngspice log}]
    set counts {run 7 net 5 end 3}
    set found [dict create]
    set ended ""
    foreach line [split $text \n] {
        if {![string match "HIST *" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 1]
        set numbers [lrange $words 2 end]
        if {$kind eq "net"} { set numbers [lreplace $numbers 1 1] }
        if {![dict exists $counts $kind] || [llength $words] != [dict get $counts $kind]
                || ![string is integer -strict [lindex $words 2]]
                || [llength [lmap v $numbers {expr {[string is double -strict $v] ? $v : [continue]}}]] != [llength $numbers]} {
            return -code error "history: $log: cannot read '$line'"
        }
        switch -- $kind {
            end { set ended [lindex $words 2] }
            run {
                lassign [lrange $words 2 end] id delay slew vstart vend
                dict set found $id figures [dict create delay $delay slew $slew vstart $vstart vend $vend]
            }
            net {
                lassign [lrange $words 2 end] id net volts
                dict set found $id nets $net $volts
            }
        }
    }
    set results [dict create]
    foreach run $runs {
        set id [dict get $run id]
        if {![dict exists $found $id figures]} {
            return -code error "history: $log: no result for run $id ([run_name $run]); a measure may have failed"
        }
        set result [dict get $found $id figures]
        set nets [dict create]
        foreach net [dict get $run probes] {
            if {![dict exists $found $id nets $net]} {
                return -code error "history: $log: no level of $net in run $id ([run_name $run])"
            }
            dict set nets $net [dict get $found $id nets $net]
        }
        if {[dict get $result slew] <= 0} {
            return -code error "history: $log: run $id has a slew of [dict get $result slew] s"
        }
        set level [expr {[dict get $run finals [dict get $run output]] * $vdd}]
        if {abs([dict get $result vend] - $level) > $final_share * $vdd} {
            return -code error "history: $log: in run $id ([run_name $run]) [dict get $run output] ends at [dict get $result vend] V, not at $level V"
        }
        dict set results $id [dict merge $result [dict create nets $nets]]
    }
    if {$ended eq "" || $ended != [llength $runs]} {
        return -code error "history: $log: the session did not reach its end"
    }
    return $results
}
