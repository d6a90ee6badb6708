# Liberty: the text of one cell group from char's tables, the library around the cells, and
# readers of a committed cell (ours) and of timing tables (the kit's).

namespace eval apc {
    variable supply_pins {
        VDD {pg_type primary_power voltage_name VDD related_bias_pin VNW}
        VSS {pg_type primary_ground voltage_name VSS related_bias_pin VPW}
        VNW {pg_type nwell physical_connection device_layer voltage_name VNW}
        VPW {pg_type pwell physical_connection device_layer voltage_name VPW}
    }
}

# Every figure is written the same way, in the Liberty and in the Verilog specify block.
proc apc::number {value} {
    if {![string is double -strict $value]} {
        return -code error "apc: '$value' is no number"
    }
    return [format %.6g $value]
}

# --- functions: the cell table's Verilog expressions in Liberty's syntax ---

# A Verilog expression over single bits (~ & ^ | ?: and parentheses, 1'b0, 1'b1) as a Liberty
# function. Liberty has no ?:, so s ? a : b becomes (s&a)|(!s&b).
proc apc::liberty_function {expression} {
    set tokens [regexp -all -inline {1'b[01]|[A-Za-z_]\w*|[~&^|?:()]|\S} $expression]
    set position 0
    set text [parse_ternary tokens position]
    if {$position != [llength $tokens]} {
        return -code error "apc: cannot read the function '$expression'"
    }
    return $text
}

proc apc::parse_ternary {tokensVar positionVar} {
    upvar 1 $tokensVar tokens $positionVar position
    set condition [parse_binary tokens position {|}]
    if {[lindex $tokens $position] ne "?"} {
        return $condition
    }
    incr position
    set yes [parse_ternary tokens position]
    if {[lindex $tokens $position] ne ":"} {
        return -code error "apc: a ? with no : in a function"
    }
    incr position
    set no [parse_ternary tokens position]
    return "(($condition)&($yes))|(!($condition)&($no))"
}

# Binary operators by precedence, loosest first: | then ^ then &.
proc apc::parse_binary {tokensVar positionVar operator} {
    upvar 1 $tokensVar tokens $positionVar position
    set next [dict get {| ^ ^ & & {}} $operator]
    set left [expr {$next eq "" ? [parse_unary tokens position] : [parse_binary tokens position $next]}]
    while {[lindex $tokens $position] eq $operator} {
        incr position
        set right [expr {$next eq "" ? [parse_unary tokens position] : [parse_binary tokens position $next]}]
        set left "$left$operator$right"
    }
    return $left
}

proc apc::parse_unary {tokensVar positionVar} {
    upvar 1 $tokensVar tokens $positionVar position
    set token [lindex $tokens $position]
    incr position
    switch -regexp -- $token {
        {^~$} { return "!([parse_unary tokens position])" }
        {^\($} {
            set inner [parse_ternary tokens position]
            if {[lindex $tokens $position] ne ")"} {
                return -code error "apc: a ( with no ) in a function"
            }
            incr position
            return "($inner)"
        }
        {^1'b([01])$} { return [string index $token end] }
        {^[A-Za-z_]\w*$} { return $token }
        default { return -code error "apc: cannot read '$token' in a function" }
    }
}

# --- writing ---

# A 7 x 7 table group: name, template, both indexes and the values, row by row (slew by slew).
proc apc::table_text {name template slews loads values indent {max_load ""}} {
    check_index $name $slews $loads $max_load
    if {[llength $values] != [llength $slews] * [llength $loads]} {
        return -code error "apc: $name has [llength $values] values for a [llength $slews] x [llength $loads] index"
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{" \
        "$pad  index_1 (\"[join [lmap v $slews {number $v}] {, }]\");" \
        "$pad  index_2 (\"[join [lmap v $loads {number $v}] {, }]\");" \
        "$pad  values ( \\"]
    set rows {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set row [lrange $values [expr {$i * [llength $loads]}] [expr {($i + 1) * [llength $loads] - 1}]]
        lappend rows "$pad    \"[join [lmap v $row {number $v}] {, }]\""
    }
    lappend lines "[join $rows ", \\\n"] \\" "$pad  );" "$pad\}"
    return [join $lines \n]
}

# An index must lie within the kit's (slews 0.0186..2.5074 ns; loads from 0.001 pF up to the
# cell's max_capacitance, 0.3 pF times its drive), rise strictly, and hold 7 points.
proc apc::check_index {name slews loads max_load} {
    set low [lindex $::apc::slews 0]
    set high [lindex $::apc::slews end]
    foreach index [list $slews $loads] what {slew load} {
        if {[llength $index] != 7} {
            return -code error "apc: $name: the $what index has [llength $index] points, not 7"
        }
        foreach a [lrange $index 0 end-1] b [lrange $index 1 end] {
            if {!($b > $a)} {
                return -code error "apc: $name: the $what index does not rise at $a, $b"
            }
        }
    }
    if {[lindex $slews 0] < $low || [lindex $slews end] > $high} {
        return -code error "apc: $name: slews [lindex $slews 0]..[lindex $slews end] ns lie outside the kit's $low..$high"
    }
    if {[lindex $loads 0] < [lindex $::apc::loads 0]} {
        return -code error "apc: $name: the first load [lindex $loads 0] pF lies under the kit's [lindex $::apc::loads 0]"
    }
    if {$max_load ne "" && [lindex $loads end] > $max_load} {
        return -code error "apc: $name: the last load [lindex $loads end] pF lies past the cell's $max_load"
    }
}

# The cell group of one cell: area in um2, tables from char (none for a cell with no arc).
proc apc::liberty_cell {cell entry area tables} {
    variable supply_pins
    set lines [list "  cell ($cell) \{" "    area : [number $area];"]
    if {[dict get $entry kind] in {tap fill}} {
        lappend lines "    dont_touch : true;" "    dont_use : true;"
    }
    if {[dict get $entry kind] eq "fill"} {
        lappend lines "    is_filler_cell : true;"
    }
    if {$tables ne ""} {
        set leakage [dict get $tables leakage]
        set mean [expr {[tcl::mathop::+ {*}[lmap pair $leakage {lindex $pair 1}]] / [llength $leakage]}]
        lappend lines "    cell_leakage_power : [number $mean];"
        if {[llength $leakage] > 1} {
            foreach pair $leakage {
                lassign $pair vector value
                set when [when_condition [list $vector]]
                lappend lines "    leakage_power () \{" "      when : \"$when\";" "      value : [number $value];" "    \}"
            }
        }
    }
    dict for {pin attributes} $supply_pins {
        lappend lines "    pg_pin ($pin) \{"
        dict for {key value} $attributes {
            lappend lines "      $key : $value;"
        }
        lappend lines "    \}"
    }
    set related [list "      related_power_pin : VDD;" "      related_ground_pin : VSS;"]
    set loads [expr {$tables eq "" ? {} : [dict get $tables loads]}]
    set max_load [lindex [loads_of $entry] end]
    foreach pin [dict get $entry inputs] {
        if {$tables eq "" || ![dict exists $tables pins $pin]} {
            return -code error "apc: $cell: no capacitance of input $pin in its tables"
        }
        set rise [dict get $tables pins $pin rise]
        set fall [dict get $tables pins $pin fall]
        lappend lines "    pin ($pin) \{" "      direction : input;" {*}$related \
            "      capacitance : [number [expr {($rise + $fall) / 2.0}]];" \
            "      rise_capacitance : [number $rise];" "      fall_capacitance : [number $fall];" \
            "      max_transition : [number [lindex $::apc::slews end]];" "    \}"
    }
    foreach pin [dict get $entry outputs] {
        lappend lines "    pin ($pin) \{" "      direction : output;" {*}$related \
            "      function : \"[liberty_function [dict get $entry function $pin]]\";"
        set arcs {}
        if {$tables ne ""} {
            set arcs [lmap arc [dict get $tables arcs] {expr {[dict get $arc output] eq $pin ? $arc : [continue]}}]
        }
        if {[llength $arcs]} {
            lappend lines "      max_capacitance : [number $max_load];"
        }
        foreach arc $arcs {
            # The conditional groups first, then the default: the worst of all
            set groups [expr {[dict exists $arc groups] ? [dict get $arc groups] : {}}]
            if {[llength $groups]} {
                check_groups $entry [dict get $arc input] $pin $groups
            }
            lappend groups [dict remove $arc groups]
            foreach group $groups {
                lappend lines {*}[timing_group [dict get $arc input] $group [dict get $tables slews] $loads $max_load]
            }
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]
}

# One timing and one internal_power group of an arc: {input sense rise fall ?when?}, when a list
# of side-state vectors {pin level ...} for a conditional group.
proc apc::timing_group {from group slews loads max_load} {
    set condition {}
    if {[dict exists $group when]} {
        set condition [list "        sdf_cond : \"[sdf_condition [dict get $group when]]\";" \
            "        when : \"[when_condition [dict get $group when]]\";"]
    }
    set lines [list "      timing () \{" "        related_pin : \"$from\";" {*}$condition \
        "        timing_sense : [dict get $group sense];" "        timing_type : combinational;"]
    foreach {table edge figure} {cell_rise rise delay rise_transition rise slew cell_fall fall delay fall_transition fall slew} {
        lappend lines [table_text $table delay_7x7 $slews $loads [dict get $group $edge $figure] 8 $max_load]
    }
    lappend lines "      \}" "      internal_power () \{" "        related_pin : \"$from\";" \
        {*}[lrange $condition 1 end]
    foreach {table edge} {rise_power rise fall_power fall} {
        lappend lines [table_text $table energy_7x7 $slews $loads [dict get $group $edge energy] 8 $max_load]
    }
    lappend lines "      \}"
    return $lines
}

# Liberty's when of side states: a product a state, products joined by "|" ("!B", "A&!B|!A&B").
proc apc::when_condition {vectors} {
    join [lmap vector $vectors {
        join [lmap {pin level} $vector {expr {$level ? $pin : "!$pin"}}] &
    }] |
}

# The same for SDF, as the kit writes it: "(B == 1'b0)", products in parentheses joined by "||".
proc apc::sdf_condition {vectors} {
    join [lmap vector $vectors {
        string cat "(" [join [lmap {pin level} $vector {string cat "$pin == 1'b$level"}] " && "] ")"
    }] " || "
}

# The library of one corner around its cell groups.
proc apc::liberty_library {corner_name cells_text} {
    variable slews
    variable loads
    set corner [corner $corner_name]
    set vdd [number [dict get $corner vdd]]
    set temp [number [dict get $corner temp]]
    set name [library_name $corner_name]
    set lines [list \
        "/* $name: library apc at $corner_name (mos_[dict get $corner process], $vdd V, $temp C)." \
        "   Generated by make lib (scripts/liberty.tcl) from the tables of tclsh apc.tcl char CELL -corners $corner_name" \
        "   (one ngspice session per cell, build/char/CELL/$corner_name/session.sp); do not edit. */" \
        "library (apc) \{" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" "  voltage_unit : \"1V\";" "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" "  pulling_resistance_unit : \"1kohm\";" \
        "  capacitive_load_unit (1,pf);" \
        "  input_threshold_pct_rise : 50;" "  input_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" "  output_threshold_pct_fall : 50;" \
        "  slew_lower_threshold_pct_rise : 20;" "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_upper_threshold_pct_rise : 80;" "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_derate_from_library : 1;" \
        "  default_max_transition : [number [lindex $slews end]];" \
        "  nom_process : 1;" "  nom_voltage : $vdd;" "  nom_temperature : $temp;" \
        "  voltage_map (VDD, $vdd);" "  voltage_map (VSS, 0);" \
        "  voltage_map (VNW, $vdd);" "  voltage_map (VPW, 0);" \
        "  operating_conditions ($name) \{" "    process : 1;" "    temperature : $temp;" "    voltage : $vdd;" "  \}" \
        "  default_operating_conditions : $name;"]
    foreach {template kind first} {delay_7x7 lu_table_template input_net_transition energy_7x7 power_lut_template input_transition_time} {
        lappend lines "  $kind ($template) \{" "    variable_1 : $first;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 (\"[join [lmap v $slews {number $v}] {, }]\");" \
            "    index_2 (\"[join [lmap v $loads {number $v}] {, }]\");" "  \}"
    }
    lappend lines $cells_text "\}"
    return [join $lines \n]\n
}

# --- reading ---

# The timing tables of one cell in a Liberty file: {output {related {group {index_1 index_2 values}}}}
# for cell_rise, cell_fall, rise_transition and fall_transition of the first timing group that
# has no when. A missing file, cell or table is an error.
proc apc::read_timing {file cell} {
    set result [dict create]
    foreach group [dict get [read_cell $file $cell] timing] {
        set output [dict get $group output]
        set related [dict get $group related]
        if {[dict get $group when] ne "" || [dict exists $result $output $related]} continue
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            dict set result $output $related $name [dict get $group tables $name]
        }
    }
    return $result
}

# One cell of a Liberty file as a dict:
#   area, cell_leakage_power (where the file has it), leakage {{when value} ...}
#   pins     {PIN {direction capacitance rise_capacitance fall_capacitance}} of the input pins
#   timing   {output related when sense tables} for each timing group, in file order
#   power    {output related when tables} for each internal_power group, in file order
# when is "" for a group without one, and each table is {index_1 index_2 values}. Anything
# missing or unreadable is an error; a cell is never read in part.
proc apc::read_cell {file cell} {
    set body [cell_body $file $cell]
    try {
        return [cell_dict $body]
    } trap {APC TOOL} {message} {
        return -code error -errorcode {APC TOOL} "apc: $file: $cell: [string range $message 5 end]"
    }
}

# The body of a cell's group in a Liberty file, comments taken out. The library group must
# close; the cell's name may be quoted, as in the kit's files.
proc apc::cell_body {file cell} {
    set text [regsub -all {/\*.*?\*/} [read_text $file Liberty] ""]
    if {![regexp -indices {\mlibrary \("?\w+"?\)\s*\{} $text at]} {
        return -code error -errorcode {APC TOOL} "apc: $file has no library group"
    }
    try {
        set library [group_body $text [lindex $at 0]]
        if {![regexp -indices "\\mcell \\(\"?$cell\"?\\)\\s*\\\{" $library at]} {
            return -code error -errorcode {APC TOOL} "apc: $file has no cell $cell"
        }
        return [group_body $library [lindex $at 0]]
    } trap {APC TOOL} {message} {
        if {[string match "apc: $file *" $message]} {
            return -code error -errorcode {APC TOOL} $message
        }
        return -code error -errorcode {APC TOOL} "apc: $file: [string range $message 5 end]"
    }
}

# A cell group's body as read_cell returns it.
proc apc::cell_dict {body} {
    set attributes [group_attributes $body]
    if {![dict exists $attributes area]} {
        return -code error -errorcode {APC TOOL} "apc: no area"
    }
    set cell [dict create area [liberty_number area [dict get $attributes area]]]
    if {[dict exists $attributes cell_leakage_power]} {
        dict set cell cell_leakage_power [liberty_number cell_leakage_power [dict get $attributes cell_leakage_power]]
    }

    # Leakage by state
    set leakage {}
    foreach {start -} [group_starts $body {(leakage_power) \(\)}] {
        set group [group_attributes [group_body $body $start]]
        if {![dict exists $group value]} {
            return -code error -errorcode {APC TOOL} "apc: a leakage_power group with no value"
        }
        set when [expr {[dict exists $group when] ? [dict get $group when] : ""}]
        lappend leakage [list $when [liberty_number "leakage when \"$when\"" [dict get $group value]]]
    }
    dict set cell leakage $leakage

    # Pins, then the timing and power groups of each
    set pins [dict create]
    set timing {}
    set power {}
    foreach {start pin} [group_starts $body {\mpin \("?(\w+)"?\)}] {
        set pin_body [group_body $body $start]
        set group [group_attributes $pin_body]
        if {[dict exists $group direction] && [dict get $group direction] eq "input"} {
            set found [dict create direction input]
            foreach key {capacitance rise_capacitance fall_capacitance} {
                if {[dict exists $group $key]} {
                    dict set found $key [liberty_number "$pin $key" [dict get $group $key]]
                }
            }
            dict set pins $pin $found
        }
        foreach {kind names} {timing {cell_rise cell_fall rise_transition fall_transition} internal_power {rise_power fall_power}} {
            foreach {at -} [group_starts $pin_body "($kind) \\(\\)"] {
                set arc [arc_group $pin $kind [group_body $pin_body $at] $names]
                if {$arc eq ""} continue
                if {$kind eq "timing"} {
                    lappend timing $arc
                } else {
                    lappend power [dict remove $arc sense]
                }
            }
        }
    }
    dict set cell pins $pins
    dict set cell timing $timing
    dict set cell power $power
    return $cell
}

# A timing or internal_power group of output pin: {output related when sense tables}. Each
# table in names must be there. An internal_power group with no related_pin is an input pin's
# own power, as the kit writes it, and no arc: it gives "".
proc apc::arc_group {pin kind body names} {
    set attributes [group_attributes $body]
    if {$kind eq "internal_power" && ![dict exists $attributes related_pin]} {
        return ""
    }
    if {![dict exists $attributes related_pin]} {
        return -code error -errorcode {APC TOOL} "apc: a $kind group of $pin with no related_pin"
    }
    set related [dict get $attributes related_pin]
    set when [expr {[dict exists $attributes when] ? [dict get $attributes when] : ""}]
    set sense [expr {[dict exists $attributes timing_sense] ? [dict get $attributes timing_sense] : ""}]
    set label "$kind $related -> $pin[expr {$when eq "" ? "" : " when \"$when\""}]"
    set tables [dict create]
    foreach {start name} [group_starts $body {(\w+) \(\w*\)}] {
        dict set tables $name [table_lists "$label $name" [group_body $body $start]]
    }
    foreach name $names {
        if {![dict exists $tables $name]} {
            return -code error -errorcode {APC TOOL} "apc: $label has no $name"
        }
    }
    return [dict create output $pin related $related when $when sense $sense tables $tables]
}

# A table group's body as {index_1 index_2 values}, each a list of numbers.
proc apc::table_lists {label body} {
    set parts {}
    foreach key {index_1 index_2 values} {
        if {![regexp "\\m$key\\s*\\((\[^)\]*)\\)" $body - text]} {
            return -code error -errorcode {APC TOOL} "apc: $label has no $key"
        }
        if {[string trim [regsub -all {"[^"]*"|[\\,]} $text ""]] ne ""} {
            return -code error -errorcode {APC TOOL} "apc: $label: cannot read $key ($text)"
        }
        set numbers {}
        foreach {- quoted} [regexp -all -inline {"([^"]*)"} $text] {
            foreach item [split $quoted ,] {
                lappend numbers [liberty_number "$label $key" [string trim $item]]
            }
        }
        lappend parts $numbers
    }
    lassign $parts index_1 index_2 values
    if {[llength $values] != [llength $index_1] * [llength $index_2]} {
        return -code error -errorcode {APC TOOL} \
            "apc: $label has [llength $values] values for a [llength $index_1] x [llength $index_2] index"
    }
    return $parts
}

proc apc::liberty_number {label value} {
    if {![string is double -strict $value]} {
        return -code error -errorcode {APC TOOL} "apc: $label: '$value' is no number"
    }
    return $value
}

# The simple attributes (name : value;) at the top level of a group's body, quotes taken off.
proc apc::group_attributes {body} {
    while {[regsub -all {\{[^{}]*\}} $body "" body]} {}
    set attributes [dict create]
    foreach {- name value} [regexp -all -inline {(\w+)\s*:\s*([^;]*?)\s*;} $body] {
        dict set attributes $name [string trim $value \"]
    }
    return $attributes
}

# Where each group matching pattern (which holds one capture, the name) starts in text:
# {start name ...}, for the groups at the top level of text.
proc apc::group_starts {text pattern} {
    set found {}
    foreach {range name} [regexp -all -indices -inline "$pattern\\s*\\\{" $text] {
        set at [lindex $range 0]
        set before [string range $text 0 $at]
        if {[regexp -all {\{} $before] == [regexp -all {\}} $before]} {
            lappend found $at [string range $text {*}$name]
        }
    }
    return $found
}

# The text inside the braces of the group that starts at index start.
proc apc::group_body {text start} {
    set open [string first "\{" $text $start]
    set depth 0
    if {$open >= 0} {
        foreach brace [regexp -all -indices -inline -start $open {[{}]} $text] {
            set k [lindex $brace 0]
            if {[string index $text $k] eq "\{"} {
                incr depth
            } elseif {![incr depth -1]} {
                return [string range $text [expr {$open + 1}] [expr {$k - 1}]]
            }
        }
    }
    set name [string trim [string range $text $start [expr {$open - 1}]]]
    return -code error -errorcode {APC TOOL} "apc: the Liberty group '$name' does not close"
}
