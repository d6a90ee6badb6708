# The extracted-netlist view: its capacitance per net lies within 10% of the netlist that
# signoff extract writes (design review O2), and the comparison itself, at its limits.
source [file join [file dirname [info script]] common.tcl]

set theirs [makeDirectory extracted]

foreach cell [apc::drawn] {
    test views-1-$cell "$cell: build/views capacitance within 10% of signoff extract's, net by net" -body {
        exec sh -c {cd "$1" && signoff extract signoff/apc.toml "$2" --to "$3"} - $root $cell $theirs
        set ours [file join $root build views $cell $cell.spice]
        apc::capacitance_faults [apc::net_capacitance $ours] [apc::net_capacitance [file join $theirs $cell.spice]] 0.10
    } -result {}
}

test views-2 {per-net totals count each capacitor on both its nets} -body {
    dict map {net farads} [apc::net_capacitance [file join $root tests cases two_caps.spice]] {format %.2g [expr {$farads * 1e15}]}
} -result {A 1 VSS 0.4 Y 0.6}

test views-3 {just inside and just past 10%, in both orders} -body {
    list [apc::capacitance_faults {A 1.099e-15} {A 1.0e-15} 0.10] \
         [llength [apc::capacitance_faults {A 1.101e-15} {A 1.0e-15} 0.10]] \
         [llength [apc::capacitance_faults {A 1.0e-15} {A 1.101e-15} 0.10]] \
         [apc::capacitance_faults {A 1.0e-15} {A 1.1e-15} 0.10]
} -result {{} 1 0 {}}

test views-4 {a net in one netlist only fails} -body {
    apc::capacitance_faults {A 1e-15 B 1e-15} {A 1e-15} 0.10
} -result {{B: in one netlist only}}

test views-5 {a missing netlist and a garbled capacitor are errors} -setup {
    set bad [makeFile "C0 A VSS lots" bad.spice]
} -body {
    list [catch {apc::net_capacitance [file join $root tests cases no_such.spice]} e1] [string match "apc: no netlist*" $e1] \
         [catch {apc::net_capacitance $bad} e2] [string match "*cannot read the capacitor 'C0 A VSS lots'" $e2]
} -result {1 1 1 1}

finish
