# The xorunit bench: xor2_1 and the kit's sg13g2_xor2_1 side by side in the set-up of the delay
# chains. Each input of each XOR is driven by its own buf_4 through an inv_1, and each output
# loads an inv_1, all our cells' extracted netlists. One transient walks both inputs through the
# eight transitions; the delay is from the XOR's input at 50% to its output at 50%.
# benches/xorunit/run.tcl runs it for signoff's [[bench]], or alone at a corner.

namespace eval apc {
    # The inputs' walk (A B): every input, both edges, the other input at 0 and at 1, once each.
    variable xor_walk {{0 0} {1 0} {1 1} {0 1} {0 0} {0 1} {1 1} {1 0} {0 0}}
    variable xor_step_ns 2.0
    variable xor_ramp_ps 50
}

# The transitions of the walk: {pin edge side level at_ns}, the time its source starts to move.
proc apc::xor_transitions {} {
    variable xor_walk
    variable xor_step_ns
    set found {}
    set k 0
    foreach from [lrange $xor_walk 0 end-1] to [lrange $xor_walk 1 end] {
        incr k
        foreach pin {A B} a $from b $to other {B A} index {1 0} {
            if {$a != $b} {
                lappend found [list $pin [expr {$b ? "rise" : "fall"}] $other [lindex $from $index] \
                    [expr {$k * $xor_step_ns}]]
            }
        }
    }
    return $found
}

# One instance line: the subcircuit's ports, in its netlist's order, on the nets that map gives.
proc apc::instance {name cell netlist map} {
    set nets {}
    foreach port [netlist_ports $netlist $cell] {
        if {![dict exists $map $port]} {
            return -code error -errorcode {APC TOOL} "apc: no net for port $port of $cell ($netlist)"
        }
        lappend nets [dict get $map $port]
    }
    return "$name [join $nets { }] $cell"
}

# The deck. netlists: {ours FILE kit FILE buf_4 FILE inv_1 FILE}; header: the corner's models,
# temperature and vdd parameter; vdd in volts again for the measures, which see no parameters.
proc apc::xorunit_deck {header netlists vdd} {
    variable xor_walk
    variable xor_step_ns
    variable xor_ramp_ps
    set supplies {VDD VDD VSS VSS VNW VNW VPW VPW}
    set lines [list "* xorunit: xor2_1 beside sg13g2_xor2_1, inputs from buf_4 through inv_1, output into inv_1" \
        ".include [file tail $header]"]
    foreach file [lsort -unique [dict values $netlists]] {
        lappend lines ".include [file tail $file]"
    }
    lappend lines "vvdd VDD 0 {vdd}" "vvss VSS 0 0" "vvnw VNW 0 {vdd}" "vvpw VPW 0 0"

    # The sources drive buf_4, and inv_1 inverts: each source walks the complement.
    set ramp [expr {$xor_ramp_ps * 1e-12}]
    foreach pin {A B} index {0 1} {
        set points [list 0 "{vdd*[expr {1 - [lindex $xor_walk 0 $index]}]}"]
        set k 0
        foreach from [lrange $xor_walk 0 end-1] to [lrange $xor_walk 1 end] {
            incr k
            set at [expr {$k * $xor_step_ns * 1e-9}]
            lappend points $at "{vdd*[expr {1 - [lindex $from $index]}]}" \
                [expr {$at + $ramp}] "{vdd*[expr {1 - [lindex $to $index]}]}"
        }
        lappend lines "vs$pin s$pin 0 pwl([join $points { }])"
    }

    foreach dut {ours kit} cell {xor2_1 sg13g2_xor2_1} {
        foreach pin {A B} {
            lappend lines [instance xb${pin}_$dut buf_4 [dict get $netlists buf_4] [list A s$pin X b${pin}_$dut {*}$supplies]]
            lappend lines [instance xi${pin}_$dut inv_1 [dict get $netlists inv_1] [list A b${pin}_$dut Y ${pin}_$dut {*}$supplies]]
        }
        lappend lines [instance x$dut $cell [dict get $netlists $dut] [list A A_$dut B B_$dut X X_$dut {*}$supplies]]
        lappend lines [instance xl_$dut inv_1 [dict get $netlists inv_1] [list A X_$dut Y L_$dut {*}$supplies]]
    }

    # One transient; each transition measured in the window after its source moves.
    set stop [expr {([llength $xor_walk]) * $xor_step_ns}]
    lappend lines ".control" "set num_threads=1" "tran 1p ${stop}n"
    set k 0
    foreach transition [xor_transitions] {
        lassign $transition pin edge side level at
        incr k
        set from [format %.3fn [expr {$at - 0.2}]]
        lassign [expr {$edge eq "rise" ? {0.2 0.8} : {0.8 0.2}}] first second
        set half [expr {$vdd / 2.0}]
        set low [expr {$vdd * $first}]
        set high [expr {$vdd * $second}]
        foreach dut {ours kit} {
            lappend lines \
                "meas tran d_$dut$k trig v(${pin}_$dut) val=$half td=$from $edge=1 targ v(X_$dut) val=$half td=$from cross=1" \
                "meas tran s_$dut$k trig v(${pin}_$dut) val=$low td=$from $edge=1 targ v(${pin}_$dut) val=$high td=$from $edge=1" \
                "echo \"APC xor $dut $k \$&d_$dut$k \$&s_$dut$k\""
        }
    }
    lappend lines "echo \"APC end [expr {2 * $k}]\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# The bench's log: {ours {k {delay slew}} kit {...}}, seconds. A missing log, a transition with no
# line, a garbled line or a missing field (a failed measure leaves its field out), a delay that is
# not positive, or no end line is an error, never a zero.
proc apc::xorunit_parse {log} {
    set text [read_text $log {ngspice log}]
    set count [llength [xor_transitions]]
    set found [dict create]
    foreach line [regexp -all -inline -line {^APC xor .*$} $text] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words - - dut k delay slew
        if {[llength $words] != 6 || $dut ni {ours kit} || ![string is integer -strict $k]
                || $k < 1 || $k > $count || ![string is double -strict $delay] || ![string is double -strict $slew]} {
            return -code error -errorcode {APC TOOL} "apc: cannot read '$line' in $log"
        }
        if {$delay <= 0 || $slew <= 0} {
            return -code error -errorcode {APC TOOL} "apc: $dut transition $k has delay $delay and slew $slew in $log"
        }
        dict set found $dut $k [list $delay $slew]
    }
    foreach dut {ours kit} {
        for {set k 1} {$k <= $count} {incr k} {
            if {![dict exists $found $dut $k]} {
                return -code error -errorcode {APC TOOL} "apc: no result for $dut transition $k in $log (a failed measure?)"
            }
        }
    }
    if {![regexp -line "^APC end [expr {2 * $count}]\$" $text]} {
        return -code error -errorcode {APC TOOL} "apc: $log has no end line; the run was cut"
    }
    return $found
}

# The greatest delay of one side and the transition that gives it: {seconds k}. Ties keep the
# first transition.
proc apc::slowest_transition {results} {
    set worst ""
    dict for {k pair} $results {
        set delay [lindex $pair 0]
        if {$worst eq "" || $delay > [lindex $worst 0]} {
            set worst [list $delay $k]
        }
    }
    if {$worst eq ""} {
        return -code error -errorcode {APC TOOL} "apc: no transition to take the slowest of"
    }
    return $worst
}

# A schematic CDL as an ngspice subcircuit for the circuit studies. The kit's MOS devices are
# subcircuits, so M cards become X cards, and every net inside the cell gets inner_cap (F) to VSS
# and each output output_cap, as a wiring estimate. The cards keep the kit's pre_layout=1.
proc apc::schematic_spice {cdl cell outputs inner_cap output_cap} {
    set text [read_text $cdl CDL]
    set ports [dict get [read_cdl $cdl $cell] ports]
    set nets {}
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.ends} $line]} {
            foreach net $nets {
                if {$net ni $ports} { lappend lines "Cw_$net $net VSS $inner_cap" }
            }
            foreach net $outputs { lappend lines "Cw_$net $net VSS $output_cap" }
        }
        if {[regexp -nocase {^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line - name d g s b rest]} {
            foreach net [list $d $g $s] {
                if {$net ni $nets} { lappend nets $net }
            }
            set line "XM$name $d $g $s $b $rest"
        }
        lappend lines $line
    }
    return [join $lines \n]
}
