#!/usr/bin/env tclsh
# Input-history bench. From the worktree root: tclsh benches/history/run.tcl (writes build/history/)

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set build [file join $root build history]

lappend auto_path [file join $root lib]
package require apc
source [file join $here history.tcl]

set corners {typ slow}

# Other make -j jobs share the machine, so at most three sessions run at once.
set workers 3

# An effect counts when history/DC is under 1 - notable in delay or slew
set notable 0.01

# A history point is settled when its output began the measured edge within this share of vdd
set settled_share 0.01

# --- one cell at one corner, in a process of its own ---

proc spit {file text} {
    set f [open $file w]
    puts -nonewline $f $text
    close $f
}

proc worker {cell corner_name folder} {
    set entry [apc::cell $cell]
    set corner [apc::corner $corner_name]
    file mkdir $folder
    set netlist [apc::extract $cell $folder]
    set cases [history::cases $cell $entry [apc::path cells $cell $cell.cdl]]
    set runs [history::runs $entry $cases]
    set log [file join $folder session.log]
    set start [clock milliseconds]
    apc::ngspice $folder [history::deck $cell $entry $netlist $corner $runs] $log
    set results [history::parse $log $runs [dict get $corner vdd]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    spit [file join $folder results.tcl] "# $cell at $corner_name: written by tclsh benches/history/run.tcl from session.log beside it.\n[list set results [dict create runs $runs results $results seconds $seconds]]\n"
}

if {[lindex $argv 0] eq "-worker"} {
    lassign $argv - cell corner_name folder
    if {[catch {worker $cell $corner_name $folder} message]} {
        puts stderr "$cell at $corner_name: $message"
        exit 1
    }
    exit 0
}

# --- the report ---

proc row {cells} {
    return "| [join $cells { | }] |"
}

proc ps {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

proc ratio {history dc} {
    return [format %.4f [expr {$history / $dc}]]
}

proc point_name {run} {
    return "[dict get $run i],[dict get $run j] ([dict get $run slew] ns, [format %g [dict get $run load]] pF)"
}

proc levels_text {dc history} {
    set parts [lmap {net volts} $dc {format "%s %.3f / %.3f" $net $volts [dict get $history $net]}]
    return [expr {[llength $parts] ? [join $parts ", "] : "-"}]
}

proc below {found notable} {
    foreach figure {delay slew} {
        set value [lindex [dict get $found $figure] 0]
        if {$value ne "-" && $value < 1 - $notable} { return 1 }
    }
    return 0
}

proc where {found} {
    lmap figure {delay slew} {
        lassign [dict get $found $figure] value place
        expr {$value eq "-" ? "-" : "$value ($place)"}
    }
}

# {cell {corner {key {dc {run result} history {run result}}}}}: the two runs of each case and
# point side by side, key {input output vector edge i j}
proc pairs {collected} {
    set found [dict create]
    dict for {cell corners} $collected {
        dict for {corner data} $corners {
            set results [dict get $data results]
            foreach run [dict get $data runs] {
                set key [list [dict get $run input] [dict get $run output] [dict get $run vector] \
                    [dict get $run edge] [dict get $run i] [dict get $run j]]
                dict set found $cell $corner $key [dict get $run start] [list $run [dict get $results [dict get $run id]]]
            }
        }
    }
    return $found
}

# --- the main run ---

if {[catch {
    set start [clock milliseconds]
    cd $root
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain -- benches lib cells signoff] ne ""} {
        append commit " with uncommitted changes"
    }

    # cases, from the schematics
    set cells {}
    set none {}
    set counts [dict create]
    foreach cell [apc::characterised] {
        set entry [apc::cell $cell]
        if {[dict get $entry kind] ne "logic"} continue
        set cases [history::cases $cell $entry [apc::path cells $cell $cell.cdl]]
        set states 0
        foreach arc [apc::arcs $entry] { incr states [expr {2 * [llength [dict get $arc states]]}] }
        dict set counts $cell [list [llength $cases] $states]
        if {[llength $cases]} { lappend cells $cell } else { lappend none $cell }
    }

    file delete -force $build
    file mkdir $build

    # sessions, the largest cells first
    set jobs {}
    foreach cell [lsort -command {apply {{a b} {
        expr {[lindex [dict get $::counts $b] 0] - [lindex [dict get $::counts $a] 0]}
    }}} $cells] {
        foreach corner $corners { lappend jobs [list $cell $corner] }
    }
    set running 0
    set failures {}
    proc collect {job chan} {
        append ::output($job) [read $chan]
        if {![eof $chan]} return
        chan configure $chan -blocking 1
        if {[catch {close $chan}]} {
            lappend ::failures [string trim $::output($job)]
        } else {
            puts "[join $job { at }] done"
        }
        incr ::running -1
    }
    # A failed session stops the queue; the running ones finish.
    while {([llength $jobs] && ![llength $failures]) || $running} {
        while {[llength $jobs] && ![llength $failures] && $running < $workers} {
            set jobs [lassign $jobs job]
            lassign $job cell corner
            set output($job) ""
            set chan [open |[list [info nameofexecutable] [file join $here run.tcl] -worker $cell $corner \
                [file join $build $cell $corner] 2>@1] r]
            chan configure $chan -blocking 0
            fileevent $chan readable [list collect $job $chan]
            incr running
            puts "simulating $cell at $corner"
        }
        vwait running
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }

    set collected [dict create]
    foreach cell $cells {
        foreach corner $corners {
            dict set collected $cell $corner [apc::read_variable [file join $build $cell $corner results.tcl] results]
        }
    }
    set pairs [pairs $collected]

    # one row a case and point
    set rows {}
    set seconds 0.0
    foreach cell $cells {
        foreach corner $corners {
            set seconds [expr {$seconds + [dict get $collected $cell $corner seconds]}]
            set vdd [dict get [apc::corner $corner] vdd]
            dict for {key both} [dict get $pairs $cell $corner] {
                lassign [dict get $both dc] run dc
                lassign [dict get $both history] - history
                set offset [expr {abs([dict get $history vstart] - (1 - [dict get $run finals [dict get $run output]]) * $vdd)}]
                lappend rows [dict create cell $cell corner $corner run $run \
                    arc "[dict get $run input] -> [dict get $run output]" \
                    state [history::state_name [dict get $run vector]] \
                    edge "[dict get $run edge] -> [dict get $run out_edge]" \
                    delay [ratio [dict get $history delay] [dict get $dc delay]] \
                    slew [ratio [dict get $history slew] [dict get $dc slew]] \
                    offset $offset settled [expr {$offset <= $settled_share * $vdd}] dc $dc history $history]
            }
        }
    }

    set out [list "# Input history" ""]
    lappend out "Generated by tclsh benches/history/run.tcl at commit $commit. Each case is an arc,\
        sensitising state and input edge whose start or end vector leaves a net of the schematic\
        floating or weak (switch-level). It is simulated on the netlist that signoff extract writes\
        from the DC point of its start vector, and again with the input ending the opposite edge\
        1 ns before the measured one begins (both straight ramps of slew / 0.6),\
        at a fixed 1 ps step. Delays are 50% to 50%, slews 20% to 80%, in ps; ratio is history / DC.\
        The output column gives how far the output was from its level when the measured edge began\
        in the history run (mV); a point counts as settled when that is at most\
        [format %g [expr {100 * $settled_share}]]% of vdd. The levels column gives each floating or\
        weak net of the start vector at that moment, DC / history (V)." ""
    lappend out "Cells without a floating or weak net in any case: [expr {[llength $none] ? [join $none {, }] : {none}}]." ""

    # every case and point
    foreach cell $cells {
        foreach corner $corners {
            lappend out "## $cell at $corner" ""
            set head {arc state edge point {delay DC} {delay history} ratio {slew DC} {slew history} ratio output before after levels}
            lappend out [row $head] [row [lrepeat [llength $head] ---]]
            foreach row [history::pick $rows cell $cell corner $corner] {
                set run [dict get $row run]
                set dc [dict get $row dc]
                set history [dict get $row history]
                lappend out [row [list [dict get $row arc] [dict get $row state] [dict get $row edge] [point_name $run] \
                    [ps [dict get $dc delay]] [ps [dict get $history delay]] [dict get $row delay] \
                    [ps [dict get $dc slew]] [ps [dict get $history slew]] [dict get $row slew] \
                    [format %.1f [expr {[dict get $row offset] * 1e3}]] \
                    [history::describe [dict get $run before]] [history::describe [dict get $run after]] \
                    [levels_text [dict get $dc nets] [dict get $history nets]]]]
            }
            lappend out ""
        }
    }

    # by state, over both edges, points and corners
    lappend out "## By state" "" "Least ratio over both edges, both points and both corners, with where\
        (corner, edge, slew index, load index), and the least over the settled points alone." ""
    set head {cell arc state delay slew {delay, settled} {slew, settled} {nets, input low} {nets, input high}}
    lappend out [row $head] [row [lrepeat [llength $head] ---]]
    set states {}
    foreach row $rows {
        set key [list [dict get $row cell] [dict get $row arc] [dict get $row state]]
        if {$key ni $states} { lappend states $key }
    }
    set notable_count 0
    set settled_count 0
    foreach key $states {
        lassign $key cell arc state
        set mine [history::pick $rows cell $cell arc $arc state $state]
        set all [history::least $mine]
        set calm [history::least [history::pick $mine settled 1]]
        if {[below $all $notable]} { incr notable_count }
        if {[below $calm $notable]} { incr settled_count }
        set nets {}
        foreach level {0 1} {
            set found [lmap row $mine {
                expr {[dict get $row run levels [dict get $row run input]] eq [list $level [expr {1 - $level}]] ? $row : [continue]}
            }]
            lappend nets [expr {[llength $found] ? [history::describe [dict get [lindex $found 0] run before]] : "-"}]
        }
        lappend out [row [list $cell $arc $state {*}[where $all] {*}[where $calm] {*}$nets]]
    }
    lappend out "" "States measured (cell, arc, side inputs): [llength $states]. Those with a ratio under\
        [format %g [expr {1 - $notable}]] in delay or slew: $notable_count at some point, $settled_count at a settled point." ""

    # per cell and corner
    lappend out "## Least ratios" "" [row {cell corner delay slew {delay, settled} {slew, settled}}] [row [lrepeat 6 ---]]
    foreach cell [concat $cells every] {
        foreach corner $corners {
            set mine [expr {$cell eq "every" ? [history::pick $rows corner $corner] : [history::pick $rows cell $cell corner $corner]}]
            lappend out [row [list $cell $corner {*}[where [history::least $mine]] {*}[where [history::least [history::pick $mine settled 1]]]]]
        }
    }
    lappend out "" "Cases simulated, of every arc, state and input edge:"
    dict for {cell pair} $counts {
        lappend out "- $cell: [lindex $pair 0] of [lindex $pair 1]"
    }

    # the independent run's case: xor2_1, when B, A falls and X rises, at the smallest point, typ
    if {[dict exists $pairs xor2_1 typ {A X {B 1} fall 0 0}]} {
        lassign [dict get $pairs xor2_1 typ {A X {B 1} fall 0 0} dc] - dc
        lassign [dict get $pairs xor2_1 typ {A X {B 1} fall 0 0} history] - history
        lappend out "" [format "xor2_1 at typ, B = 1, A fall -> X rise, point 0,0: X rose %.1f%% sooner and its\
            rise_transition was %.1f%% shorter after the history edge (the independent run: 6.4%% and 10.8%%)." \
            [expr {100 * (1 - [dict get $history delay] / [dict get $dc delay])}] \
            [expr {100 * (1 - [dict get $history slew] / [dict get $dc slew])}]]
    }
    lappend out "" [format "The sessions took %.0f s of simulation in all; the bench ran in %.0f s with at most %d at once." \
        $seconds [expr {([clock milliseconds] - $start) / 1000.0}] $workers]

    set report [join $out \n]\n
    spit [file join $build report.md] $report
    puts -nonewline $report
} message]} {
    puts stderr $message
    exit 1
}
