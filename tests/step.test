# char's deck (ramps in ten pieces, TMAX from a guess of the output slew, the stop rule) held to
# the 1 ps reference deck: every table point of inv_1, the middle point and the four corners of
# every buf_4 arc, both corners. Delay and slew within 0.5%, energy within 2% or 0.2 fJ.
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

# The fast and the reference session of one cell and corner at the given {i j} points (all when
# empty), from one extraction.
proc both_decks {cell corner points} {
    set run [makeDirectory step-$cell-$corner]
    exec sh -c {cd "$1" && signoff extract signoff/apc.toml "$2" -j 1 --out "$3/signoff" --to "$3"} - $::root $cell $run
    set entry [apc::cell $cell]
    set runs [apc::table_runs $entry [apc::states_of $cell] $points]
    set result [dict create]
    foreach step {fast reference} {
        set folder [file join $run $step]
        file mkdir $folder
        file copy [file join $run $cell.spice] $folder
        set netlist [file join $folder $cell.spice]
        set log [file join $folder session.log]
        apc::ngspice $folder [apc::deck $cell $entry $netlist [apc::corner $corner] $runs $step] $log
        dict set result $step [apc::tables $cell $entry [apc::corner $corner] $runs [apc::parse_session $log $runs]]
    }
    return $result
}

set last [expr {[llength $apc::slews] - 1}]
set corners [list [list $apc::middle $apc::middle] {0 0} [list 0 $last] [list $last 0] [list $last $last]]
foreach {cell points} [list inv_1 {} buf_4 $corners] {
    foreach corner {typ slow} {
        test step-$cell-$corner "$cell at $corner: char's deck within 0.5% (delay, slew) and 2% or 0.2 fJ (energy) of the 1 ps deck" -body {
            set decks [both_decks $cell $corner $points]
            puts "step $cell $corner worst: [step_worst [dict get $decks fast] [dict get $decks reference]] (delay, slew, energy in %; energy_fj in fJ)"
            step_misses [dict get $decks fast] [dict get $decks reference] $tolerance
        } -result {}
    }
}

finish
