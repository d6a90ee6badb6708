#!/usr/bin/env tclsh
# fa_1 circuit study. From the worktree root: tclsh benches/fastudy/run.tcl (writes build/fastudy/)

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set build [file join $root build fastudy]

set candidates {fa_mirror fa_xorcore}
set unit xor2_aoi22
set unit_cdl [file join $root benches xorstudy $unit.cdl]

lappend auto_path [file join $root lib]
package require apc

# wiring estimate on the schematics (F)
set inner_cap 0.5e-15
set output_cap 1.0e-15

# the source edge into buf_4 and the length of one run (s)
set edge_start 0.2e-9
set edge_ramp 0.1e-9
set stop 3e-9

# glitch and settling bands, shares of vdd
set glitch_band 0.1
set settle_band 0.01

# the row and the area goal (fa_1.area_um2, 48.95 um2)
set site 0.48
set ends 1.9
set max_sites 17

# our aims, in xor2_1 delays
set aims {S 2.0 CO 1.5}

# --- helpers ---

proc spit {file text} {
    set f [open $file w]
    puts -nonewline $f $text
    close $f
}

proc row {cells} {
    return "| [join $cells { | }] |"
}

# {devices sites} of a schematic, the width estimated from its title line as in xorstudy
proc estimate {cdl cell} {
    global site ends
    set devices [llength [dict get [apc::read_cdl $cdl $cell] devices]]
    set title [lindex [split [apc::read_text $cdl CDL] \n] 0]
    if {![regexp {(\d+) columns} $title - columns]} {
        error "$cdl: its title line gives no column count"
    }
    return [list $devices [expr {int(ceil(($columns * $site + $ends) / $site - 1e-9))}]]
}

# {devices sites} of a drawn cell: MOS cards of its extracted netlist, width from its layout
proc drawn_size {cell netlist} {
    global site
    set devices [regexp -all -line {^X\S*\s.*\ssg13_lv_[np]mos\s} [apc::read_text $netlist netlist]]
    lassign [apc::mag_size [apc::path cells $cell $cell.mag]] width
    return [list $devices [expr {round($width / $site)}]]
}

# --- the toggles ---

# {input edge vector name}: one input moves, the others hold the vector's levels
proc toggles {entry} {
    set inputs [dict get $entry inputs]
    set found {}
    foreach input $inputs {
        set others [lsearch -all -inline -exact -not $inputs $input]
        foreach edge {rise fall} {
            foreach vector [apc::vectors $others] {
                set state [join [lmap {pin level} $vector {string cat $pin = $level}]]
                lappend found [list $input $edge $vector "$input $edge, $state"]
            }
        }
    }
    return $found
}

# {pin {from to} ...} for every input of a toggle
proc levels {entry toggle} {
    lassign $toggle input edge vector
    set from [expr {$edge eq "rise" ? 0 : 1}]
    set result {}
    foreach pin [dict get $entry inputs] {
        if {$pin eq $input} {
            dict set result $pin [list $from [expr {1 - $from}]]
        } else {
            set level [dict get $vector $pin]
            dict set result $pin [list $level $level]
        }
    }
    return $result
}

# {output {before after} ...}
proc expected {entry toggle} {
    set levels [levels $entry $toggle]
    set before [dict map {pin pair} $levels {lindex $pair 0}]
    set after [dict map {pin pair} $levels {lindex $pair 1}]
    set result {}
    foreach output [dict get $entry outputs] {
        dict set result $output [list [apc::evaluate $entry $output $before] [apc::evaluate $entry $output $after]]
    }
    return $result
}

# --- the deck ---

proc deck {cell entry netlist corner_name corner} {
    global edge_start edge_ramp stop build
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set inputs [dict get $entry inputs]
    set outputs [dict get $entry outputs]
    set extract [file join $build extract]
    set buf_4 [file join $extract buf_4.spice]
    set inv_1 [file join $extract inv_1.spice]
    set rails {VDD vdd VSS vss VNW vnw VPW vpw}

    set lines [list "* fa_1 study: $cell at $corner_name"]
    lappend lines {*}[apc::model_lines $corner]
    lappend lines ".include $buf_4" ".include $inv_1" ".include $netlist" ".temp [dict get $corner temp]"
    lappend lines ".param vdd=$vdd [join [lmap pin $inputs {string tolower "${pin}0=0 ${pin}1=0"}]]"
    lappend lines "vvdd vdd 0 {vdd}" "vvss vss 0 0" "vvnw vnw 0 {vdd}" "vvpw vpw 0 0"

    # The cell under test has its own VDD and VNW sources, so that its energy leaves out the
    # drivers and the loads.
    lappend lines "vdut_vdd dut_vdd 0 {vdd}" "vdut_vnw dut_vnw 0 {vdd}"

    # drivers
    foreach pin [string tolower $inputs] {
        lappend lines "vsource_$pin source_$pin 0 pwl(0 {${pin}0} $edge_start {${pin}0} [expr {$edge_start + $edge_ramp}] {${pin}1})"
        lappend lines [apc::instance xbuf_$pin buf_4 $buf_4 [list A source_$pin X buffered_$pin {*}$rails]]
        lappend lines [apc::instance xinv_$pin inv_1 $inv_1 [list A buffered_$pin Y driven_$pin {*}$rails]]
        lappend lines "vsense_$pin driven_$pin $pin 0"
    }

    # cell and loads
    set map {VDD dut_vdd VSS vss VNW dut_vnw VPW vpw}
    foreach pin [concat $inputs $outputs] { dict set map $pin [string tolower $pin] }
    lappend lines [apc::instance xdut $cell $netlist $map]
    foreach pin [string tolower $outputs] {
        lappend lines [apc::instance xload_$pin inv_1 $inv_1 [list A $pin Y load_$pin {*}$rails]]
    }

    lappend lines ".control" "set num_threads=1"
    set id 0
    foreach toggle [toggles $entry] {
        incr id
        lassign $toggle input edge - name
        set pin [string tolower $input]

        # inv_1 inverts, so the source runs opposite to the cell's input
        dict for {other pair} [levels $entry $toggle] {
            lassign $pair from to
            set other [string tolower $other]
            lappend lines "alterparam ${other}0=[expr {(1 - $from) * $vdd}]" "alterparam ${other}1=[expr {(1 - $to) * $vdd}]"
        }

        lappend lines "* $name" "reset" "tran 1e-12 $stop" \
            "meas tran charge integ i(vsense_$pin) from=$edge_start to=$stop" \
            "meas tran supply integ i(vdut_vdd) from=$edge_start to=$stop" \
            "meas tran well integ i(vdut_vnw) from=$edge_start to=$stop" \
            "let count = length(time)" "let input = v($pin)\[count-1\]"
        set fields {$&charge $&supply $&well $&input}
        dict for {output pair} [expected $entry $toggle] {
            lassign $pair before after
            set net [string tolower $output]
            if {$before != $after} {
                set out_edge [expr {$after ? "rise" : "fall"}]
                lappend lines "meas tran delay_$net trig v($pin) val=$half $edge=1 targ v($net) val=$half $out_edge=last"
                lappend fields "\$&delay_$net"
            } else {
                lappend fields -
            }
            lappend lines "meas tran top_$net max v($net) from=$edge_start to=$stop" \
                "meas tran bottom_$net min v($net) from=$edge_start to=$stop" \
                "let above_$net = v($net) gt $half" \
                "let crossings_$net = mean(abs(above_$net\[1,count-1\] - above_$net\[0,count-2\])) * (count - 1)" \
                "let final_$net = v($net)\[count-1\]"
            lappend fields "\$&top_$net" "\$&bottom_$net" "\$&crossings_$net" "\$&final_$net"
        }
        lappend lines "echo \"FA $id [join $fields]\"" "destroy all"
    }
    lappend lines "echo \"FA end $id\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# --- one session ---

# {id {energy charge delays {output delay ...} excursions {output volts ...} glitches
# {output text ...}} ...}, after checking that every run ended at the right levels
proc simulate {cell entry netlist corner_name corner} {
    global build glitch_band settle_band
    set folder [file join $build $corner_name $cell]
    file mkdir $folder
    set log [file join $folder session.log]
    apc::ngspice $folder [deck $cell $entry $netlist $corner_name $corner] $log

    set vdd [dict get $corner vdd]
    set toggles [toggles $entry]
    set width [expr {6 + 5 * [llength [dict get $entry outputs]]}]
    set results {}
    set ended 0
    foreach line [split [apc::read_text $log log] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "FA"} continue
        if {[lindex $words 1] eq "end" && [llength $words] == 3} {
            set ended 1
            continue
        }
        set id [lindex $words 1]
        if {[llength $words] != $width || ![string is integer -strict $id] || $id < 1 || $id > [llength $toggles]} {
            error "$cell at $corner_name: cannot read '$line' in $log"
        }
        set toggle [lindex $toggles [expr {$id - 1}]]
        lassign $toggle input edge - name
        lassign [lrange $words 2 5] charge supply well input_final
        set rest [lrange $words 6 end]
        foreach value [list $charge $supply $well $input_final] {
            if {![string is double -strict $value]} { error "$cell at $corner_name: '$name' has no result, see $log" }
        }
        set level [expr {[lindex [dict get [levels $entry $toggle] $input] 1] * $vdd}]
        if {abs($input_final - $level) > $settle_band * $vdd} {
            error "$cell at $corner_name: the input did not settle in '$name', see $log"
        }

        set delays {}
        set excursions {}
        set glitches {}
        dict for {output pair} [expected $entry $toggle] {
            lassign $pair before after
            lassign $rest delay top bottom crossings final
            set rest [lrange $rest 5 end]
            set values [list $top $bottom $crossings $final]
            if {$before != $after} { lappend values $delay } elseif {$delay ne "-"} {
                error "$cell at $corner_name: cannot read '$line' in $log"
            }
            foreach value $values {
                if {![string is double -strict $value]} { error "$cell at $corner_name: $output in '$name' has no result, see $log" }
            }
            if {abs($final - $after * $vdd) > $settle_band * $vdd} {
                error "$cell at $corner_name: $output did not settle in '$name', see $log"
            }
            set crossings [expr {round($crossings)}]
            if {$before != $after} {
                dict set delays $output $delay
                if {$crossings > 1} { dict set glitches $output "crosses $crossings times" }
            } else {
                set level [expr {$after * $vdd}]
                set excursion [expr {max($top - $level, $level - $bottom)}]
                dict set excursions $output $excursion
                if {$excursion > $glitch_band * $vdd} {
                    dict set glitches $output [format "leaves its level by %.0f mV" [expr {$excursion * 1e3}]]
                }
            }
        }
        set energy [expr {-($supply + $well) * $vdd}]
        dict set results $id [dict create energy $energy charge [expr {abs($charge) / $vdd}] delays $delays \
            excursions $excursions glitches $glitches]
    }
    if {!$ended || [dict size $results] != [llength $toggles]} {
        error "$cell at $corner_name: the session did not finish, see $log"
    }
    return $results
}

# --- figures of one session ---

# {delay name} of the slowest toggle of an output
proc worst {entry results output} {
    set found {0 -}
    foreach toggle [toggles $entry] {id result} $results {
        if {[dict exists $result delays $output] && [dict get $result delays $output] > [lindex $found 0]} {
            set found [list [dict get $result delays $output] [lindex $toggle 3]]
        }
    }
    return $found
}

# {volts output name} of the largest excursion of an output that holds
proc largest_excursion {entry results} {
    set found {0 - -}
    foreach toggle [toggles $entry] {id result} $results {
        dict for {output volts} [dict get $result excursions] {
            if {$volts > [lindex $found 0]} { set found [list $volts $output [lindex $toggle 3]] }
        }
    }
    return $found
}

# the largest input capacitance over the pin's toggles (F)
proc capacitance {entry results pin} {
    set values {}
    foreach toggle [toggles $entry] {id result} $results {
        if {[lindex $toggle 0] eq $pin} { lappend values [dict get $result charge] }
    }
    return [tcl::mathfunc::max {*}$values]
}

# {output {name text} ...}
proc glitches {entry results} {
    set found {}
    foreach toggle [toggles $entry] {id result} $results {
        dict for {output text} [dict get $result glitches] {
            dict lappend found $output [list [lindex $toggle 3] $text]
        }
    }
    return $found
}

if {[catch {
    set corners [apc::corners]
    set adder [apc::cell fa_1]
    set xor [apc::cell xor2_1]
    file delete -force $build
    file mkdir [file join $build extract] [file join $build netlists]
    cd $root
    set start [clock milliseconds]

    # extraction and netlists
    set mag [apc::path cells fa_1 fa_1.mag]
    set drawn [file exists $mag]
    exec signoff extract signoff/apc.toml buf_4 inv_1 xor2_1 {*}[expr {$drawn ? "fa_1" : ""}] -j 1 \
        --to [file join $build extract] >@stdout 2>@stderr
    if {!$drawn} {
        puts "cells/fa_1/fa_1.mag is not there, so the extracted fa_1 is left out"
    }

    # {cell {entry netlist kind devices sites}}, units first
    set cells [dict create]
    foreach cell [list $unit {*}$candidates] {
        set cdl [expr {$cell eq $unit ? $unit_cdl : [file join $here $cell.cdl]}]
        set netlist [file join $build netlists $cell.spice]
        set entry [expr {$cell eq $unit ? $xor : $adder}]
        spit $netlist [apc::schematic_spice $cdl $cell [dict get $entry outputs] $inner_cap $output_cap]\n
        lassign [estimate $cdl $cell] devices sites
        dict set cells $cell [dict create entry $entry netlist $netlist kind schematic devices $devices sites $sites]
    }
    foreach cell [expr {$drawn ? {xor2_1 fa_1} : {xor2_1}}] {
        set netlist [file join $build extract $cell.spice]
        lassign [drawn_size $cell $netlist] devices sites
        dict set cells $cell [dict create entry [expr {$cell eq "xor2_1" ? $xor : $adder}] netlist $netlist \
            kind extracted devices $devices sites $sites]
    }

    # runs
    set table [dict create]
    dict for {cell about} $cells {
        dict for {name corner} $corners {
            puts "simulating $cell at $name"
            dict set table $cell $name [simulate $cell [dict get $about entry] [dict get $about netlist] $name $corner]
        }
    }

    # report
    set out [list "# fa_1 study" ""]
    lappend out "Delays in ps from the cell's input at 50% to the output at 50%, worst over the\
        toggles that move the output. The unit of a schematic is the worst of the eight transitions\
        of $unit (schematic), and that of a drawn cell is the extracted xor2_1's. Input capacitance\
        in fF is the charge over a full edge divided by vdd, the largest of the pin's edges. Energy\
        in fJ is drawn from the cell's own VDD and VNW over each of the 24 toggles. Both are taken\
        at typ. Sites are estimated from the columns for a schematic and read from the layout for a\
        drawn cell." ""

    set units {}
    lappend out "The units:" "" [row {cell kind devices sites {worst, typ (ps)} {worst, slow (ps)} {C of A, B (fF)}}] [row [lrepeat 7 ---]]
    foreach cell [list $unit xor2_1] {
        set about [dict get $cells $cell]
        set figures {}
        dict for {name corner} $corners {
            set worst [lindex [worst $xor [dict get $table $cell $name] X] 0]
            dict set units [dict get $about kind] $name $worst
            lappend figures [format %.1f [expr {$worst * 1e12}]]
        }
        set typ [dict get $table $cell typ]
        set loads [lmap pin {A B} {format %.2f [expr {[capacitance $xor $typ $pin] * 1e15}]}]
        lappend out [row [list $cell [dict get $about kind] [dict get $about devices] [dict get $about sites] \
            {*}$figures [join $loads {, }]]]
    }

    set adders [expr {$drawn ? [list {*}$candidates fa_1] : $candidates}]
    set summary {}
    dict for {name corner} $corners {
        lappend out "" "At $name ([dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C):" ""
        set head {cell kind devices sites {S worst (ps)} {S (xor2_1 delays)} {CO worst (ps)} {CO (xor2_1 delays)} aims glitches}
        if {$name eq "typ"} { lappend head {C of A, B, CI (fF)} {energy mean, max (fJ)} }
        lappend out [row $head] [row [lrepeat [llength $head] ---]]
        foreach cell $adders {
            set about [dict get $cells $cell]
            set results [dict get $table $cell $name]
            set figures [list $cell [dict get $about kind] [dict get $about devices] [dict get $about sites]]
            set met 1
            foreach output {S CO} {
                set worst [lindex [worst $adder $results $output] 0]
                set ratio [expr {$worst / [dict get $units [dict get $about kind] $name]}]
                if {$ratio > [dict get $aims $output]} { set met 0 }
                lappend figures [format %.1f [expr {$worst * 1e12}]] [format %.2f $ratio]
                dict set summary $cell $name $output $worst
            }
            set found [glitches $adder $results]
            set counts [lmap output {S CO} {
                expr {[dict exists $found $output] ? [llength [dict get $found $output]] : 0}
            }]
            dict set summary $cell $name glitches [::tcl::mathop::+ {*}$counts]
            lappend figures [expr {$met ? "met" : "missed"}] "S [lindex $counts 0], CO [lindex $counts 1]"
            if {$name eq "typ"} {
                set loads [lmap pin {A B CI} {format %.2f [expr {[capacitance $adder $results $pin] * 1e15}]}]
                set energies [lmap {id result} $results {expr {[dict get $result energy] * 1e15}}]
                set mean [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$energies]] / [llength $energies]}]
                lappend figures [join $loads {, }] [format "%.1f, %.1f" $mean [tcl::mathfunc::max {*}$energies]]
            }
            lappend out [row $figures]
        }
    }

    lappend out "" "The slowest toggles, and the largest excursion of an output that holds:" ""
    lappend out [row {cell corner {slowest S} {slowest CO} {largest excursion}}] [row [lrepeat 5 ---]]
    dict for {name corner} $corners {
        foreach cell $adders {
            set results [dict get $table $cell $name]
            lassign [largest_excursion $adder $results] volts output toggle
            lappend out [row [list $cell $name [lindex [worst $adder $results S] 1] [lindex [worst $adder $results CO] 1] \
                [format "%.0f mV on %s (%s)" [expr {$volts * 1e3}] $output $toggle]]]
        }
    }

    lappend out "" "Aims: S within [dict get $aims S] and CO within [dict get $aims CO] xor2_1 delays."
    set clean 1
    dict for {name corner} $corners {
        foreach cell $adders {
            dict for {output list} [glitches $adder [dict get $table $cell $name]] {
                set clean 0
                lappend out "" "$cell, $output at $name glitches on:" ""
                foreach pair $list { lappend out "- [lindex $pair 0] ([lindex $pair 1])" }
            }
        }
    }
    if {$clean} { lappend out "" "No output glitches on any toggle at either corner." }

    # choice: fits the area goal, no glitch, then the faster S at typ
    set fit {}
    foreach cell $candidates {
        set glitch_free [expr {[dict get $summary $cell typ glitches] + [dict get $summary $cell slow glitches] == 0}]
        if {[dict get $cells $cell sites] <= $max_sites && $glitch_free} { lappend fit $cell }
    }
    set fit [lsort -real -index 1 [lmap cell $fit {list $cell [dict get $summary $cell typ S]}]]
    if {[llength $fit]} {
        lappend out "" "Within $max_sites sites and free of glitches: [join [lmap pair $fit {lindex $pair 0}] {, }];\
            the faster S is [lindex $fit 0 0]'s."
    } else {
        lappend out "" "No candidate is estimated within $max_sites sites and free of glitches."
    }
    lappend out "" [format "The script ran in %.0f s." [expr {([clock milliseconds] - $start) / 1000.0}]]

    set report [join $out \n]\n
    spit [file join $build results.md] $report
    puts -nonewline $report
} message]} {
    puts stderr $message
    exit 1
}
