# Wiring capacitance in extracted netlists, net by net: our view (scripts/magic/ext.tcl) is held
# to the netlist that signoff extract writes, which char and every bench simulate (design
# review O2).

# {net farads ...}: each capacitor's value counted once on each of its two nets, ground-like
# nodes (0, gnd) aside. A C card whose value can't be read is an error, never a zero.
proc apc::net_capacitance {file} {
    set text [read_text $file netlist]
    set totals [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*C\S*\s} $line]} continue
        lassign [regexp -all -inline {\S+} $line] - a b value
        if {![regexp -nocase {^([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)$} $value - number unit]} {
            return -code error -errorcode {APC TOOL} "apc: $file: cannot read the capacitor '$line'"
        }
        set farads [expr {$number * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} [string tolower $unit]]}]
        foreach net [list $a $b] {
            if {$net ni {0 gnd GND}} {
                dict set totals $net [expr {([dict exists $totals $net] ? [dict get $totals $net] : 0) + $farads}]
            }
        }
    }
    return $totals
}

# Nets whose capacitance in ours differs from theirs by more than share (0.10 is 10%), or that
# one of the two lacks: a list of lines, empty when all agree.
proc apc::capacitance_faults {ours theirs share} {
    set faults {}
    foreach net [lsort -unique [concat [dict keys $ours] [dict keys $theirs]]] {
        if {![dict exists $ours $net] || ![dict exists $theirs $net]} {
            lappend faults "$net: in one netlist only"
            continue
        }
        set a [dict get $ours $net]
        set b [dict get $theirs $net]
        if {abs($a - $b) > $share * $b} {
            lappend faults [format "%s: %.4g fF against %.4g fF" $net [expr {$a * 1e15}] [expr {$b * 1e15}]]
        }
    }
    return $faults
}
