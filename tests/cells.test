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

# The last four ports of a cell's CDL, as written there (not as the table lists them).
proc cdl_supplies {cdl cell} {
    lrange [dict get [apc::read_cdl $cdl $cell] ports] end-3 end
}

test cells-1 {every drawn cell's CDL ends its ports with the four supplies, in order; a swap is seen} -body {
    set odd {}
    foreach name [apc::drawn] {
        if {[cdl_supplies [file join $root cells $name $name.cdl] $name] ne {VDD VSS VNW VPW}} { lappend odd $name }
    }
    list $odd [cdl_supplies [file join $root tests cases supplies_swapped_inv_1.cdl] inv_1]
} -result {{} {VSS VDD VNW VPW}}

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

# The cells that signoff judges are those that signoff/apc.toml lists under [library]; every
# drawn cell (a .mag in cells/CELL/) must be among them, and no other.
proc listed_cells {dir} {
    set text [viewFile [file join $dir signoff apc.toml]]
    if {![regexp -line {^cells\s*=\s*\[([^\]]*)\]} $text - list]} {
        return -code error "no cells = \[...\] in [file join $dir signoff apc.toml]"
    }
    lsort [lmap word [split $list ,] {string trim $word " \""}]
}
proc drawn_in {dir} {
    lsort [exec tclsh << "lappend auto_path [file join $dir lib]; package require apc; puts \[apc::drawn\]"]
}

test cells-11 {signoff/apc.toml lists every drawn cell and no other} -body {
    expr {[listed_cells $root] eq [drawn_in $root]}
} -result 1

test cells-12 {a .mag added in a copy is a drawn cell that signoff/apc.toml does not list} -setup {
    set dir [copy_project]
    file mkdir [file join $dir cells cmp42_1]
    file copy [file join $dir cells inv_1 inv_1.mag] [file join $dir cells cmp42_1 cmp42_1.mag]
} -body {
    set drawn [drawn_in $dir]
    set listed [listed_cells $dir]
    list [expr {$listed eq $drawn}] [lmap c $drawn {expr {$c in $listed ? [continue] : $c}}]
} -result {0 cmp42_1}

test cells-13 {doc/cells.md equals a fresh run of its generator} -body {
    expr {[viewFile [file join $root doc cells.md]] eq [string trimright [exec tclsh [file join $root scripts cells_doc.tcl]]]}
} -result 1

finish
