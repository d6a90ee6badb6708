# The cell table: ports, functions, and the arithmetic of every compressor over all vectors
# (the specification's own study: Sum + 2(Carry + Couts) equals the count of ones, and which
# Cin reaches which Cout).
source [file join [file dirname [info script]] common.tcl]

# Evaluate an output of a cell for a vector {pin level ...}.
proc level {cell output vector} {
    set expression [dict get [apc::cell $cell] function $output]
    set expression [string map {1'b1 1 1'b0 0 ~ !} $expression]
    foreach {pin value} $vector {
        regsub -all "\\m$pin\\M" $expression $value expression
    }
    return [expr "($expression) & 1"]
}

# Every input vector of a cell, as lists {pin level ...}.
proc vectors {cell} {
    set inputs [dict get [apc::cell $cell] inputs]
    set all {}
    for {set n 0} {$n < (1 << [llength $inputs])} {incr n} {
        set vector {}
        foreach pin $inputs k [lsearch -all $inputs *] {
            lappend vector $pin [expr {($n >> $k) & 1}]
        }
        lappend all $vector
    }
    return $all
}

# Vectors where Sum + 2 (Carry + every Cout) differs from the count of ones.
proc sum_errors {cell} {
    set outputs [dict get [apc::cell $cell] outputs]
    set errors 0
    foreach vector [vectors $cell] {
        set ones [tcl::mathop::+ {*}[dict values $vector]]
        set total 0
        foreach out $outputs {
            incr total [expr {($out eq "Sum" ? 1 : 2) * [level $cell $out $vector]}]
        }
        if {$total != $ones} { incr errors }
    }
    return $errors
}

# {Cin Cout} pairs for which toggling that Cin alone changes that Cout in some vector.
proc cin_cout_pairs {cell} {
    set entry [apc::cell $cell]
    set pairs {}
    foreach cin [lsearch -all -inline [dict get $entry inputs] Cin*] {
        foreach cout [lsearch -all -inline [dict get $entry outputs] Cout*] {
            foreach vector [vectors $cell] {
                if {[dict get $vector $cin]} continue
                set other [dict replace $vector $cin 1]
                if {[level $cell $cout $vector] != [level $cell $cout $other]} {
                    lappend pairs [list $cin $cout]
                    break
                }
            }
        }
    }
    return $pairs
}

test cells-1 {every cell's ports end with the four supplies, in order} -body {
    set odd {}
    foreach name [dict keys [apc::table]] {
        if {[lrange [apc::ports $name] end-3 end] ne {VDD VSS VNW VPW}} { lappend odd $name }
    }
    set odd
} -result {}

test cells-2 {every output has a function and every function an output} -body {
    set odd {}
    dict for {name entry} [apc::table] {
        if {[lsort [dict keys [dict get $entry function]]] ne [lsort [dict get $entry outputs]]} { lappend odd $name }
    }
    set odd
} -result {}

test cells-3 {an unknown cell is refused, naming it} -body {
    apc::cell cmp99_1
} -returnCodes error -result {apc: unknown cell cmp99_1 (not in cells/cells.tcl)}

test cells-4 {the functions of the simple cells, by truth table} -body {
    set rows {}
    foreach v [vectors fa_1] {
        lappend rows [level fa_1 S $v][level fa_1 CO $v]
    }
    list [level inv_1 Y {A 0}] [level inv_1 Y {A 1}] [level xnor2_1 Y {A 1 B 1}] $rows
} -result {1 0 1 {00 10 10 01 10 01 01 11}}

foreach {cell count} {cmp42_1 32 cmp52_1 128 cmp52fa_1 128 cmp62_1 512} {
    test cells-5-$cell "$cell: all $count vectors sum" -body {
        list [llength [vectors $cell]] [sum_errors $cell]
    } -result [list $count 0]
}

test cells-6 {the arithmetic check catches a wrong Carry (a swapped mux: I4 for Cin)} -setup {
    set saved [dict get [apc::table] cmp42_1 function Carry]
    dict set ::apc::cells::table cmp42_1 function Carry "(I1 ^ I2 ^ I3 ^ I4) ? I4 : Cin"
} -body {
    expr {[sum_errors cmp42_1] > 0}
} -cleanup {
    dict set ::apc::cells::table cmp42_1 function Carry $saved
} -result 1

test cells-7 {no Cout of cmp42_1, cmp52_1, cmp52fa_1 depends on a Cin} -body {
    list [cin_cout_pairs cmp42_1] [cin_cout_pairs cmp52_1] [cin_cout_pairs cmp52fa_1]
} -result {{} {} {}}

test cells-8 {cmp62_1: only Cin2 and Cin3 reach a Cout, and only Cout3 (design review P1)} -body {
    cin_cout_pairs cmp62_1
} -result {{Cin2 Cout3} {Cin3 Cout3}}

test cells-9 {the pair search finds a planted Cin -> Cout path (Cout = maj(I1, I2, Cin))} -setup {
    set saved [dict get [apc::table] cmp42_1 function Cout]
    dict set ::apc::cells::table cmp42_1 function Cout "(I1 & I2) | (I1 & Cin) | (I2 & Cin)"
} -body {
    cin_cout_pairs cmp42_1
} -cleanup {
    dict set ::apc::cells::table cmp42_1 function Cout $saved
} -result {{Cin Cout}}

test cells-10 {each drawn cell's CDL has the table's ports in order} -body {
    set odd {}
    foreach name [apc::drawn] {
        set found [apc::read_cdl [file join $root cells $name $name.cdl] $name]
        if {[dict get $found ports] ne [apc::ports $name]} { lappend odd $name }
    }
    set odd
} -result {}

test cells-11 {each drawn cell's .mag numbers its ports in the table's order} -body {
    set odd {}
    foreach name [apc::drawn] {
        set text [viewFile [file join $root cells $name $name.mag]]
        set found {}
        foreach {- label index} [regexp -all -inline -line {^[rf]label \S+ .* (\S+)\nport (\d+)} $text] {
            lappend found [list $index $label]
        }
        set order {}
        foreach pair [lsort -integer -index 0 $found] { lappend order [lindex $pair 1] }
        if {$order ne [apc::ports $name]} { lappend odd "$name: $order" }
    }
    set odd
} -result {}

finish
