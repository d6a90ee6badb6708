#!/usr/bin/env tclsh
# xor2_1 circuit study. From the worktree root: tclsh benches/xorstudy/run.tcl (runs in build/xorstudy/)

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set build [file join $root build xorstudy]

set candidates {xor2_nor_aoi xor2_tg_mux xor2_tg_pullup xor2_aoi22}
set reference sg13g2_xor2_1

# the specification's corners (signoff/apc.limits.toml), read by the apc package
lappend auto_path [file join $root lib]
package require apc
set corners [apc::corners]

# wiring estimate on the candidates (F)
set inner_cap 0.5e-15
set output_cap 1.0e-15

# the source edge into buf_4 and the length of one run (s)
set edge_start 0.2e-9
set edge_ramp 0.1e-9
set stop 3e-9

# the row: 0.48 um a column and about 1.9 um of tie ends
set site 0.48
set ends 1.9

# --- helpers ---

proc slurp {file} {
    set f [open $file]
    set text [read $f]
    close $f
    return $text
}

proc spit {file text} {
    set f [open $file w]
    puts -nonewline $f $text
    close $f
}

# --- the eight transitions ---

# {input edge side}: the other input holds side
set runs {}
foreach input {A B} {
    foreach edge {rise fall} {
        foreach side {0 1} { lappend runs [list $input $edge $side] }
    }
}

proc levels {run} {
    lassign $run input edge side
    set from [expr {$edge eq "rise" ? 0 : 1}]
    set to [expr {1 - $from}]
    if {$input eq "A"} {
        return [list A [list $from $to] B [list $side $side]]
    }
    return [list A [list $side $side] B [list $from $to]]
}

# --- the deck ---

proc deck {cell netlist corner_name corner} {
    global runs edge_start edge_ramp stop build
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set ports [apc::netlist_ports $netlist $cell]
    set extract [file join $build extract]

    set lines [list "* xor2_1 study: $cell at $corner_name"]
    lappend lines {*}[apc::model_lines $corner]
    lappend lines ".include [file join $extract buf_4.spice]" ".include [file join $extract inv_1.spice]"
    lappend lines ".include $netlist" ".temp [dict get $corner temp]"
    lappend lines ".param vdd=$vdd a0=0 a1=0 b0=0 b1=0"
    lappend lines "vvdd vdd 0 {vdd}" "vvss vss 0 0" "vvnw vnw 0 {vdd}" "vvpw vpw 0 0"

    # drivers
    foreach pin {a b} {
        lappend lines "vsource_$pin source_$pin 0 pwl(0 {${pin}0} $edge_start {${pin}0} [expr {$edge_start + $edge_ramp}] {${pin}1})"
        lappend lines "xbuf_$pin source_$pin buffered_$pin vdd vss vnw vpw buf_4"
        lappend lines "xinv_$pin buffered_$pin driven_$pin vdd vss vnw vpw inv_1"
        lappend lines "vsense_$pin driven_$pin $pin 0"
    }

    lappend lines "xdut [string tolower [join $ports]] $cell"
    lappend lines "xload x load vdd vss vnw vpw inv_1"

    lappend lines ".control" "set num_threads=1"
    set id 0
    foreach run $runs {
        incr id
        lassign $run input edge side
        set pin [string tolower $input]

        # inv_1 inverts, so the source runs opposite to the cell's input
        dict for {name levels} [levels $run] {
            lassign $levels from to
            set name [string tolower $name]
            lappend lines "alterparam ${name}0=[expr {(1 - $from) * $vdd}]" "alterparam ${name}1=[expr {(1 - $to) * $vdd}]"
        }
        set after [expr {[lindex [dict get [levels $run] A] 1] ^ [lindex [dict get [levels $run] B] 1]}]
        set out_edge [expr {$after ? "rise" : "fall"}]
        set driver_edge [expr {$edge eq "rise" ? "fall" : "rise"}]

        lappend lines "* $input $edge, other input $side" "reset" "tran 1e-12 $stop" \
            "meas tran delay trig v($pin) val=$half $edge=1 targ v(x) val=$half $out_edge=last" \
            "meas tran path trig v(buffered_$pin) val=$half $driver_edge=1 targ v(x) val=$half $out_edge=last" \
            "meas tran charge integ i(vsense_$pin) from=$edge_start to=$stop" \
            "let above = v(x) gt $half" "let count = length(above)" \
            "let crossings = mean(abs(above\[1,count-1\] - above\[0,count-2\])) * (count - 1)" \
            "let final = v(x)\[count-1\]" "let input = v($pin)\[count-1\]" \
            "echo \"XOR $id \$&delay \$&path \$&charge \$&crossings \$&final \$&input\"" "destroy all"
    }
    lappend lines "echo \"XOR end $id\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# One ngspice session; returns {id {delay capacitance path} ...} after checking that every run ended at
# the right levels with a single crossing of X.
proc simulate {cell netlist corner_name corner} {
    global build runs
    set folder [file join $build $corner_name $cell]
    file mkdir $folder
    set log [file join $folder session.log]
    apc::ngspice $folder [deck $cell $netlist $corner_name $corner] $log

    set vdd [dict get $corner vdd]
    set results {}
    set ended 0
    foreach line [split [slurp $log] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "XOR"} continue
        if {[lindex $words 1] eq "end"} {
            set ended 1
            continue
        }
        lassign $words - id delay path charge crossings final input
        set run [lindex $runs [expr {$id - 1}]]
        set levels [levels $run]
        set expected [expr {([lindex [dict get $levels A] 1] ^ [lindex [dict get $levels B] 1]) * $vdd}]
        set level [expr {[lindex [dict get $levels [lindex $run 0]] 1] * $vdd}]
        foreach value [list $delay $path $charge $crossings $final $input] {
            if {![string is double -strict $value]} { error "$cell at $corner_name: run $id has no result, see $log" }
        }
        if {abs($final - $expected) > 0.01 * $vdd || abs($input - $level) > 0.01 * $vdd} {
            error "$cell at $corner_name: run $id did not settle, see $log"
        }
        if {round($crossings) != 1} {
            error "$cell at $corner_name: X crosses [expr {round($crossings)}] times in run $id, see $log"
        }
        dict set results $id [list $delay [expr {abs($charge) / $vdd}] $path]
    }
    if {!$ended || [dict size $results] != [llength $runs]} {
        error "$cell at $corner_name: the session did not finish, see $log"
    }
    return $results
}

# --- extraction and netlists ---

file mkdir [file join $build extract] [file join $build netlists]
cd $root
exec signoff extract signoff/apc.toml buf_4 inv_1 $reference --to [file join $build extract] >@stdout 2>@stderr

set netlists [dict create $reference [file join $build extract $reference.spice]]
set columns [dict create]
foreach cell $candidates {
    set cdl [file join $here $cell.cdl]
    set netlist [file join $build netlists $cell.spice]
    spit $netlist [apc::schematic_spice $cdl $cell X $inner_cap $output_cap]\n
    dict set netlists $cell $netlist
    if {![regexp {(\d+) columns} [lindex [split [slurp $cdl] \n] 0] - count]} {
        error "$cdl: its title line gives no column count"
    }
    dict set columns $cell $count
}

# --- runs ---

set table [dict create]
foreach cell [dict keys $netlists] {
    dict for {name corner} $corners {
        puts "simulating $cell at $name"
        dict set table $cell $name [simulate $cell [dict get $netlists $cell] $name $corner]
    }
}

# --- report ---

# one figure of every run, in ps or fF: 0 delay, 1 input capacitance, 2 delay from inv_1's input
proc figures {results index} {
    set scale [expr {$index == 1 ? 1e15 : 1e12}]
    return [lmap {id values} $results {expr {[lindex $values $index] * $scale}}]
}

proc worst {values} {
    return [format %.1f [tcl::mathfunc::max {*}$values]]
}

proc row {cells} {
    return "| [join $cells { | }] |"
}

set names {}
foreach run $runs {
    lassign $run input edge side
    lappend names "$input $edge ([expr {$input eq "A" ? "B" : "A"}]=$side)"
}

set out [list "# xor2_1 study" ""]
lappend out "Delays in ps from the cell's input at 50% to X at 50%, at typ unless marked. The\
    delay through inv_1 starts at the driving inv_1's input instead. Input capacitance in fF is\
    the charge over a full edge divided by vdd, the largest of the input's four edges, at typ." ""
lappend out [row [list cell columns sites {*}$names "worst" "worst slow" "worst through inv_1" "Cin A" "Cin B"]]
lappend out [row [lrepeat [expr {[llength $names] + 8}] ---]]
foreach cell [dict keys $netlists] {
    set typ [dict get $table $cell typ]
    set capacitance {}
    foreach input {A B} {
        set charges {}
        foreach run $runs value [figures $typ 1] {
            if {[lindex $run 0] eq $input} { lappend charges $value }
        }
        lappend capacitance [format %.2f [tcl::mathfunc::max {*}$charges]]
    }
    if {[dict exists $columns $cell]} {
        set count [dict get $columns $cell]
        set sites [expr {int(ceil(($count * $site + $ends) / $site - 1e-9))}]
    } else {
        lassign {- -} count sites
    }
    lappend out [row [list $cell $count $sites {*}[lmap value [figures $typ 0] {format %.1f $value}] \
        [worst [figures $typ 0]] [worst [figures [dict get $table $cell slow] 0]] [worst [figures $typ 2]] {*}$capacitance]]
}

lappend out "" "The slow corner, every transition (ps):" ""
lappend out [row [list cell {*}$names]] [row [lrepeat [expr {[llength $names] + 1}] ---]]
foreach cell [dict keys $netlists] {
    lappend out [row [list $cell {*}[lmap value [figures [dict get $table $cell slow] 0] {format %.1f $value}]]]
}

set report [join $out \n]\n
spit [file join $build results.md] $report
puts -nonewline $report
