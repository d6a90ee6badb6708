# char's deck (ramps in ten pieces, TMAX from a guess of the output slew, the stop rule) held to
# the 1 ps reference deck: every table point of inv_1, the middle point and the four corners of
# every arc of buf_4, ha_1 and fa_1 (each side state that its tables take), both corners. Delay
# and slew within 0.5%, energy within 2% or 0.2 fJ.
source [file join [file dirname [info script]] common.tcl]

set tolerance {delay {0.005 0} slew {0.005 0} energy {0.02 0.0002}}

# Every table value of the fast tables that lies beyond tolerance of the reference tables, as
# lines; an arc, edge or figure missing from either side is a line too.
proc step_misses {fast reference tolerance} {
    set misses {}
    set theirs [dict create]
    foreach arc [dict get $reference arcs] {
        dict set theirs [dict get $arc input],[dict get $arc output] $arc
    }
    if {[llength [dict get $fast arcs]] != [dict size $theirs]} {
        lappend misses "[llength [dict get $fast arcs]] arcs against [dict size $theirs]"
    }
    foreach arc [dict get $fast arcs] {
        set key [dict get $arc input],[dict get $arc output]
        if {![dict exists $theirs $key]} {
            lappend misses "$key: not in the reference"
            continue
        }
        foreach edge {rise fall} {
            dict for {figure limits} $tolerance {
                set ours [dict get $arc $edge $figure]
                set other [dict get $theirs $key $edge $figure]
                if {[llength $ours] != [llength $other]} {
                    lappend misses "$key $edge $figure: [llength $ours] points against [llength $other]"
                    continue
                }
                foreach value $ours reference $other k [lsearch -all $ours *] {
                    if {[apc::beyond {*}$limits $reference $value]} {
                        lappend misses "$key $edge $figure point $k: $value against $reference"
                    }
                }
            }
        }
    }
    return $misses
}

# The largest relative gap of each figure (percent) and of energy in fJ, for the printout.
proc step_worst {fast reference} {
    set worst {delay 0.0 slew 0.0 energy 0.0 energy_fj 0.0}
    foreach a [dict get $fast arcs] b [dict get $reference arcs] {
        foreach edge {rise fall} {
            foreach figure {delay slew energy} {
                foreach x [dict get $a $edge $figure] y [dict get $b $edge $figure] {
                    dict set worst $figure [expr {max([dict get $worst $figure], 100.0 * abs($x - $y) / abs($y))}]
                    if {$figure eq "energy"} {
                        dict set worst energy_fj [expr {max([dict get $worst energy_fj], 1e3 * abs($x - $y))}]
                    }
                }
            }
        }
    }
    return [dict map {key value} $worst {format %.3f $value}]
}

test step-1 {the comparison: just inside and just past each limit, in both orders; a missing arc} -setup {
    proc one {delay slew energy} {
        dict create arcs [list [dict create input A output Y \
            rise [dict create delay [list $delay] slew [list $slew] energy [list $energy]] \
            fall [dict create delay 0.1 slew 0.1 energy 0.01]]]
    }
} -body {
    set reference [one 0.1 0.1 0.01]
    list [step_misses [one 0.1004 0.0996 0.01019] $reference $tolerance] \
        [llength [step_misses [one 0.10051 0.1 0.01] $reference $tolerance]] \
        [llength [step_misses [one 0.09949 0.1 0.01] $reference $tolerance]] \
        [llength [step_misses [one 0.1 0.10051 0.01] $reference $tolerance]] \
        [llength [step_misses $reference [one 0.10051 0.1 0.01] $tolerance]] \
        [llength [step_misses [one 0.1 0.1 0.01021] $reference $tolerance]] \
        [llength [step_misses [one 0.1 0.1 0.00019] [one 0.1 0.1 0.0001] $tolerance]] \
        [llength [step_misses [one 0.1 0.1 0.00031] [one 0.1 0.1 0.0001] $tolerance]] \
        [step_misses [dict create arcs {}] $reference $tolerance]
} -result {{} 1 1 1 1 1 0 1 {{0 arcs against 1}}}

# Every cell and corner runs in a process of its own (tests/step_worker.tcl), all started at
# once, so that the 1 ps sessions share whatever cores there are; each ngspice keeps one thread.
# Each test then reads its pair of tables, or the worker's error.
set last [expr {[llength $apc::slews] - 1}]
set corners [list [list $apc::middle $apc::middle] {0 0} [list 0 $last] [list $last 0] [list $last $last]]
set jobs [list inv_1 {} buf_4 $corners ha_1 $corners fa_1 $corners]
set decks [dict create]
set running 0

proc collect {key folder chan} {
    append ::output($key) [read $chan]
    if {![eof $chan]} return
    chan configure $chan -blocking 1
    if {[catch {close $chan}]} {
        dict set ::decks $key [list error [string trim $::output($key)]]
    } else {
        dict set ::decks $key [list ok [viewFile [file join $folder tables.txt]]]
    }
    incr ::running -1
}

foreach {cell points} $jobs {
    foreach corner {typ slow} {
        set key $cell-$corner
        set output($key) ""
        set folder [makeDirectory step-$key]
        set chan [open |[list [info nameofexecutable] [file join $root tests step_worker.tcl] $root \
            $folder $cell $corner $points 2>@1] r]
        chan configure $chan -blocking 0
        fileevent $chan readable [list collect $key $folder $chan]
        incr running
    }
}
while {$running > 0} { vwait running }

foreach {cell points} $jobs {
    foreach corner {typ slow} {
        test step-$cell-$corner "$cell at $corner: char's deck within 0.5% (delay, slew) and 2% or 0.2 fJ (energy) of the 1 ps deck" -body {
            lassign [dict get $decks $cell-$corner] status pair
            if {$status ne "ok"} { error $pair }
            puts "step $cell $corner worst: [step_worst [dict get $pair fast] [dict get $pair reference]] (delay, slew, energy in %; energy_fj in fJ)"
            step_misses [dict get $pair fast] [dict get $pair reference] $tolerance
        } -result {}
    }
}

finish
