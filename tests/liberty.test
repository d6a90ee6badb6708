# The Liberty writer and reader: functions in Liberty's syntax, the index and table checks, units,
# pin order, no arc where the function has none, the committed libraries against the cell table
# and the LEFs, the Verilog specify block against the typ library, and the reader of one cell.
source [file join [file dirname [info script]] common.tcl]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error"
}

# A Liberty function evaluated in Tcl for a vector {pin level ...}.
proc liberty_level {function vector} {
    set expression $function
    foreach {pin level} $vector {
        regsub -all "\\m$pin\\M" $expression $level expression
    }
    return [expr "($expression) ? 1 : 0"]
}

set inv [apc::cell inv_1]
set slews $apc::slews
set loads $apc::loads
set table [lrepeat 49 0.1]
set fake [dict create slews $slews loads $loads \
    arcs [list [dict create input A output Y sense negative_unate \
        rise {delay {} slew {} energy {}} fall {delay {} slew {} energy {}}]] \
    pins {A {rise 0.004 fall 0.003}} leakage {{{A 0} 40.0} {{A 1} 80.0}}]
foreach edge {rise fall} {
    foreach figure {delay slew energy} {
        dict set fake arcs [list [dict replace [lindex [dict get $fake arcs] 0] $edge [dict replace [dict get [lindex [dict get $fake arcs] 0] $edge] $figure $table]]]
    }
}

test liberty-1 {every function of the cell table, in Liberty's syntax, is the same function} -body {
    set wrong {}
    foreach cell [dict keys [apc::table]] {
        set entry [apc::cell $cell]
        dict for {output expression} [dict get $entry function] {
            set function [apc::liberty_function $expression]
            foreach vector [apc::vectors [dict get $entry inputs]] {
                if {[liberty_level $function $vector] != [apc::evaluate $entry $output $vector]} {
                    lappend wrong "$cell $output {$vector}"
                    break
                }
            }
        }
    }
    set wrong
} -result {}

test liberty-2 {functions: the forms, and garbled ones refused} -body {
    list [apc::liberty_function {~A}] [apc::liberty_function {A ^ B ^ CI}] [apc::liberty_function {1'b1}] \
        [apc::liberty_function {S ? A : B}] [refusal {apc::liberty_function {A &}}] \
        [refusal {apc::liberty_function {(A | B}}] [refusal {apc::liberty_function {A + B}}]
} -result {!(A) A^B^CI 1 ((S)&(A))|(!(S)&(B)) {apc: cannot read '' in a function} {apc: a ( with no ) in a function} {apc: cannot read the function 'A + B'}}

test liberty-3 {a table index just past each end of the kit's, or of the drive's loads, is refused} -body {
    list [refusal {apc::table_text t d [lreplace $slews 0 0 0.0185] $loads $table 0}] \
        [refusal {apc::table_text t d [lreplace $slews end end 2.5075] $loads $table 0}] \
        [refusal {apc::table_text t d $slews [lreplace $loads 0 0 0.00099] $table 0}] \
        [refusal {apc::table_text t d $slews [lreplace $loads end end 0.3001] $table 0 0.3}] \
        [refusal {apc::table_text t d [lrange $slews 0 5] $loads [lrange $table 0 41] 0}] \
        [refusal {apc::table_text t d [lreplace $slews 2 2 0.09] $loads $table 0}] \
        [refusal {apc::table_text t d $slews $loads [lrange $table 0 47] 0}] \
        [string match "t (d) \{*" [apc::table_text t d $slews $loads $table 0 0.3]]
} -result [list \
    {apc: t: slews 0.0185..2.5074 ns lie outside the kit's 0.0186..2.5074} \
    {apc: t: slews 0.0186..2.5075 ns lie outside the kit's 0.0186..2.5074} \
    {apc: t: the first load 0.00099 pF lies under the kit's 0.001} \
    {apc: t: the last load 0.3001 pF lies past the cell's 0.3} \
    {apc: t: the slew index has 6 points, not 7} \
    {apc: t: the slew index does not rise at 0.0966, 0.09} \
    {apc: t has 48 values for a 7 x 7 index} 1]

test liberty-4 {a cell group: pins in the table's order after the supplies, one arc, leakage by state} -body {
    set text [apc::liberty_cell inv_1 $inv 11.2896 $fake]
    list [lmap {- name} [regexp -all -inline {(?:pg_pin|pin) \((\w+)\)} $text] {set name}] [regexp -all {timing \(\)} $text] \
        [lmap {- name} [regexp -all -inline {related_pin : "(\w+)"} $text] {set name}] \
        [lmap {- name} [regexp -all -inline {when : "([^"]+)"} $text] {set name}] \
        [regexp -inline {area : [\d.]+;} $text] [regexp -inline {cell_leakage_power : [\d.]+;} $text] \
        [regexp -inline {capacitance : [\d.]+;} $text] [regexp -inline {timing_sense : \w+;} $text] \
        [regexp -inline {max_capacitance : [\d.]+;} $text]
} -result {{VDD VSS VNW VPW A Y} 1 {A A} {!A A} {{area : 11.2896;}} {{cell_leakage_power : 60;}} {{capacitance : 0.0035;}} {{timing_sense : negative_unate;}} {{max_capacitance : 0.3;}}}

test liberty-5 {a tie cell has no timing or power group and no leakage state but its own} -body {
    set text [apc::liberty_cell tiehi [apc::cell tiehi] 11.2896 [dict create slews $slews loads $loads arcs {} pins {} leakage {{{} 42.0}}]]
    list [regexp -all {timing|internal_power|leakage_power \(\)|max_capacitance} $text] [regexp -inline {function : "[^"]*";} $text] \
        [regexp -inline {cell_leakage_power : [\d.]+;} $text]
} -result {0 {{function : "1";}} {{cell_leakage_power : 42;}}}

test liberty-6 {the library's units and thresholds are the kit's} -body {
    set text [apc::liberty_library typ ""]
    set kit [viewFile [apc::kit libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]]
    set differ {}
    foreach key {time_unit voltage_unit current_unit leakage_power_unit capacitive_load_unit
                 input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
                 slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise
                 slew_upper_threshold_pct_fall slew_derate_from_library nom_voltage nom_temperature} {
        regexp "\\m$key\\s*(\[:(\]\[^;\]*);" $text - ours
        regexp "\\m$key\\s*(\[:(\]\[^;\]*);" $kit - theirs
        if {[string map {{"} {} { } {}} $ours] ne [string map {{"} {} { } {}} $theirs]} { lappend differ "$key: $ours against $theirs" }
    }
    list $differ [regexp {library \(apc\)} $text] [regexp -all {voltage_map \((\w+), ([\d.]+)\)} $text]
} -result {{} 1 4}

test liberty-7 {the committed libraries: every drawn cell but fill, the LEF's area, arcs exactly the function's} -body {
    set wrong {}
    foreach corner {typ slow} {
        set file [file join $root views lib [apc::library_name $corner].lib]
        set text [viewFile $file]
        foreach cell [apc::drawn] {
            set entry [apc::cell $cell]
            if {[dict get $entry kind] eq "fill"} continue
            set at [string first "cell ($cell)" $text]
            if {$at < 0} { lappend wrong "$corner $cell: missing"; continue }
            set body [apc::group_body $text $at]
            lassign [apc::lef_size [file join $root views lef $cell.lef]] w h
            if {![regexp {area : ([\d.]+);} $body - area] || abs($area - $w * $h) > 1e-4} { lappend wrong "$corner $cell: area" }
            set arcs [lsort [lmap arc [apc::arcs $entry] {list [dict get $arc input] [dict get $arc output]}]]
            set found {}
            dict for {output froms} [apc::read_timing $file $cell] {
                dict for {input -} $froms { lappend found [list $input $output] }
            }
            if {[lsort $found] ne $arcs} { lappend wrong "$corner $cell: arcs {$found}, not {$arcs}" }
        }
    }
    set wrong
} -result {}

test liberty-8 {read_timing: a missing file or cell is an error} -body {
    list [refusal {apc::read_timing [file join $root views lib no_such.lib] inv_1}] \
        [regsub {^apc: \S+ } [refusal {apc::read_timing [file join $root views lib [apc::library_name typ].lib] cmp99_1}] {}]
} -result [list "apc: no Liberty [file join $root views lib no_such.lib]" {has no cell cmp99_1}]

test liberty-9 {each specify delay is the typ library's middle point of cell_rise and cell_fall} -body {
    set wrong {}
    set file [file join $root views lib [apc::library_name typ].lib]
    foreach cell [apc::drawn] {
        set verilog [viewFile [file join $root views verilog $cell.v]]
        foreach {- input output rise fall} [regexp -all -inline {\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);} $verilog] {
            set timing [dict get [apc::read_timing $file $cell] $output $input]
            set point [expr {$apc::middle * 7 + $apc::middle}]
            if {$rise != [lindex [dict get $timing cell_rise] 2 $point] || $fall != [lindex [dict get $timing cell_fall] 2 $point]} {
                lappend wrong "$cell $input -> $output"
            }
        }
        if {[llength [apc::arcs [apc::cell $cell]]] != [regexp -all {=>} $verilog]} { lappend wrong "$cell: paths" }
    }
    set wrong
} -result {}

# The timing groups of a cell in a Liberty text: {related_pin when timing_sense ...} sorted, one
# list per group, when "" for the default.
proc timing_groups {text cell} {
    set start [string first "cell ($cell)" $text]
    if {$start < 0} { return -code error "no cell $cell" }
    set next [string first "\n  cell (" $text [expr {$start + 1}]]
    set body [string range $text $start [expr {$next < 0 ? "end" : $next}]]
    set groups {}
    foreach {- group} [regexp -all -inline {timing \(\) \{(.*?)cell_rise} $body] {
        regexp {related_pin : "(\w+)"} $group - pin
        set when ""
        regexp {when : "([^"]+)"} $group - when
        regexp {timing_sense : (\w+)} $group - sense
        lappend groups [list $pin $when $sense]
    }
    return [lsort $groups]
}

# An xor2_1 whose arcs carry the groups char writes for a non-unate arc.
set xor [apc::cell xor2_1]
set groups {}
set xorfake [dict create slews $slews loads $loads pins {A {rise 0.004 fall 0.004} B {rise 0.004 fall 0.004}} \
    leakage {{{A 0 B 0} 40.0} {{A 1 B 0} 40.0} {{A 0 B 1} 40.0} {{A 1 B 1} 40.0}} arcs {}]
foreach {input side} {A B B A} {
    set tables [dict create rise {} fall {}]
    foreach edge {rise fall} {
        dict set tables $edge [dict create delay $table slew $table energy $table]
    }
    set arc [dict merge [dict create input $input output X sense non_unate] $tables]
    dict set arc groups [list \
        [dict merge [dict create sense positive_unate when [list [list $side 0]]] $tables] \
        [dict merge [dict create sense negative_unate when [list [list $side 1]]] $tables]]
    dict lappend xorfake arcs $arc
}

test liberty-10 {a non-unate arc: a group for each sense with when and sdf_cond as the kit writes them, and a default} -body {
    set text [apc::liberty_cell xor2_1 $xor 25.4016 $xorfake]
    list [timing_groups $text xor2_1] [regexp -all {internal_power \(\)} $text] \
        [lsort -unique [regexp -all -inline {sdf_cond : "[^"]+";} $text]]
} -result {{{A !B positive_unate} {A B negative_unate} {A {} non_unate} {B !A positive_unate} {B A negative_unate} {B {} non_unate}} 6 {{sdf_cond : "(A == 1'b0)";} {sdf_cond : "(A == 1'b1)";} {sdf_cond : "(B == 1'b0)";} {sdf_cond : "(B == 1'b1)";}}}

test liberty-11 {conditions of several states: products joined, in Liberty's and SDF's syntax} -body {
    list [apc::when_condition {{B 0 CI 0} {B 1 CI 1}}] [apc::sdf_condition {{B 0 CI 0} {B 1 CI 1}}]
} -result {!B&!CI|B&CI {(B == 1'b0 && CI == 1'b0) || (B == 1'b1 && CI == 1'b1)}}

test liberty-12 {the kit's sg13g2_xor2_1 has the same groups as the writer gives xor2_1} -body {
    set kit [viewFile [apc::kit libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]]
    expr {[timing_groups $kit sg13g2_xor2_1] eq [timing_groups [apc::liberty_cell xor2_1 $xor 25.4016 $xorfake] xor2_1]}
} -result 1

test liberty-13 {the committed typ Liberty: xor2_1's and xnor2_1's timing groups are the kit's sg13g2_xor2_1's and sg13g2_xnor2_1's} -body {
    set kit [viewFile [apc::kit libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]]
    set ours [viewFile [file join $root views lib [apc::library_name typ].lib]]
    list [expr {[timing_groups $kit sg13g2_xor2_1] eq [timing_groups $ours xor2_1]}] \
        [expr {[timing_groups $kit sg13g2_xnor2_1] eq [timing_groups $ours xnor2_1]}] \
        [llength [timing_groups $ours xor2_1]]
} -result {1 1 6}

# The reader of one cell: the committed typ library, and the hand-written cases beside it.
set typ [file join $root views lib [apc::library_name typ].lib]
set small [file join $root tests cases liberty]

# The headline of each timing group, {output related when sense}, in file order.
proc headlines {cell} {
    lmap group [dict get $cell timing] {
        list [dict get $group output] [dict get $group related] [dict get $group when] [dict get $group sense]
    }
}

test liberty-14 {read_cell, the committed inv_1: one timing and one power group, no when, 7 x 7 tables} -body {
    set cell [apc::read_cell $typ inv_1]
    set group [lindex [dict get $cell timing] 0]
    set power [lindex [dict get $cell power] 0]
    list [dict get $cell area] [headlines $cell] [lsort [dict keys [dict get $group tables]]] \
        [lmap part [dict get $group tables cell_rise] {llength $part}] \
        [lindex [dict get $group tables cell_rise] 0] \
        [llength [dict get $cell power]] [dict get $power related] [dict get $power when] \
        [lsort [dict keys [dict get $power tables]]] [lmap part [dict get $power tables fall_power] {llength $part}] \
        [dict keys [dict get $cell pins]] [lsort [dict keys [dict get $cell pins A]]] \
        [lmap pair [dict get $cell leakage] {lindex $pair 0}]
} -result {11.2896 {{Y A {} negative_unate}} {cell_fall cell_rise fall_transition rise_transition} {7 7 49} {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} 1 A {} {fall_power rise_power} {7 7 49} A {capacitance direction fall_capacitance rise_capacitance} {!A A}}

test liberty-15 {read_cell, the committed xor2_1: a group for each side state and a default, capacitances, leakage by state} -body {
    set cell [apc::read_cell $typ xor2_1]
    set text [viewFile $typ]
    set body [apc::group_body $text [string first "cell (xor2_1)" $text]]
    set wrong {}
    foreach pin {A B} {
        if {![regexp [format {pin \(%s\) \{[^\}]*rise_capacitance : ([^;]+);\s*fall_capacitance : ([^;]+);} $pin] $body - rise fall]} {
            lappend wrong "$pin: no capacitance in the text"
            continue
        }
        if {[dict get $cell pins $pin rise_capacitance] != $rise || [dict get $cell pins $pin fall_capacitance] != $fall} {
            lappend wrong "$pin capacitance"
        }
    }
    foreach pair [dict get $cell leakage] {
        lassign $pair when value
        if {![regexp "when : \"$when\";\\s*value : $value;" $body]} { lappend wrong "leakage $when" }
    }
    list [headlines $cell] [lmap group [dict get $cell power] {list [dict get $group related] [dict get $group when]}] \
        [lmap pair [dict get $cell leakage] {lindex $pair 0}] [dict exists $cell cell_leakage_power] \
        [dict get $cell pins B direction] $wrong
} -result {{{X A !B positive_unate} {X A B negative_unate} {X A {} non_unate} {X B !A positive_unate} {X B A negative_unate} {X B {} non_unate}} {{A !B} {A B} {A {}} {B !A} {B A} {B {}}} {!A&!B A&!B !A&B A&B} 1 input {}}

test liberty-16 {read_cell and read_timing agree on the default groups of every cell of both committed libraries} -body {
    set wrong {}
    foreach corner {typ slow} {
        set file [file join $root views lib [apc::library_name $corner].lib]
        foreach cell [apc::drawn] {
            if {[dict get [apc::cell $cell] kind] eq "fill"} continue
            set timing [apc::read_timing $file $cell]
            set found 0
            foreach group [dict get [apc::read_cell $file $cell] timing] {
                if {[dict get $group when] ne ""} continue
                incr found
                dict for {name table} [dict get $group tables] {
                    if {$table ne [dict get $timing [dict get $group output] [dict get $group related] $name]} {
                        lappend wrong "$corner $cell [dict get $group related] $name"
                    }
                }
            }
            if {$found != [llength [apc::arcs [apc::cell $cell]]]} { lappend wrong "$corner $cell: $found default groups" }
        }
    }
    set wrong
} -result {}

test liberty-17 {read_cell, a hand-written inv_1 on a 2 x 2 index: every figure as written} -body {
    apc::read_cell [file join $small inv_1.lib] inv_1
} -result {area 11.2896 cell_leakage_power 60 leakage {{!A 40} {A 80}} pins {A {direction input capacitance 0.0035 rise_capacitance 0.004 fall_capacitance 0.003}} timing {{output Y related A when {} sense negative_unate tables {cell_rise {{0.0186 2.5074} {0.001 0.3} {0.02 0.84 0.11 1.92}} rise_transition {{0.0186 2.5074} {0.001 0.3} {0.012 1.2 0.23 1.4}} cell_fall {{0.0186 2.5074} {0.001 0.3} {0.018 0.67 0.15 1.79}} fall_transition {{0.0186 2.5074} {0.001 0.3} {0.009 0.9 0.23 1.17}}}}} power {{output Y related A when {} tables {rise_power {{0.0186 2.5074} {0.001 0.3} {0.004 0.0044 0.0138 0.0059}} fall_power {{0.0186 2.5074} {0.001 0.3} {-0.00054 -0.00018 0.0091 0.0013}}}}}}

test liberty-19 {read_timing on the kit's sg13g2_mux2_1: the input pins' own internal_power (no related_pin, three of eight groups) is no arc} -body {
    set kit [apc::kit libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set timing [apc::read_timing $kit sg13g2_mux2_1]
    list [dict keys $timing] [lsort [dict keys [dict get $timing X]]] [lsort [dict keys [dict get $timing X S]]] \
        [llength [dict get [apc::read_cell $kit sg13g2_mux2_1] power]]
} -result {X {A0 A1 S} {cell_fall cell_rise fall_transition rise_transition} 5}

# The error and its code, with the case's folder taken off the message.
proc read_fault {file cell} {
    if {![catch {apc::read_cell $file $cell} message options]} { return "read, no error" }
    list [dict get $options -errorcode] [string map [list $::small/ "" $::root/ ""] $message]
}

test liberty-18 {read_cell: a garbled values count, a non-number, an open group, a missing cell or file, each an error} -body {
    list [read_fault [file join $small values_count.lib] inv_1] [read_fault [file join $small no_number.lib] inv_1] \
        [read_fault [file join $small unclosed.lib] inv_1] [read_fault [file join $small inv_1.lib] buf_4] \
        [read_fault $typ cmp99_1] [read_fault [file join $small no_such.lib] inv_1]
} -result [list \
    {{APC TOOL} {apc: values_count.lib: inv_1: timing A -> Y cell_fall has 5 values for a 2 x 2 index}} \
    {{APC TOOL} {apc: no_number.lib: inv_1: internal_power A -> Y rise_power values: '0.00x59' is no number}} \
    {{APC TOOL} {apc: unclosed.lib: the Liberty group 'library (small)' does not close}} \
    {{APC TOOL} {apc: inv_1.lib has no cell buf_4}} \
    [list {APC TOOL} "apc: views/lib/[apc::library_name typ].lib has no cell cmp99_1"] \
    {{APC TOOL} {apc: no Liberty no_such.lib}}]

finish
