# Stamps of the committed Liberty, and char -verify, which holds views/lib to its stamps and to a
# re-simulated sample of every timing group.

namespace eval apc {
    # What a stamp holds, in its file's order.
    variable stamp_parts {netlist models osdi ngspice char states liberty}

    # char's own sources, whose change calls for make lib.
    variable char_sources {lib/char.tcl lib/groups.tcl lib/liberty.tcl scripts/liberty.tcl}

    # The sample: the middle point and the two diagonal corners of the 7 x 7 index, {i j}.
    variable sample_points {{3 3} {0 0} {6 6}}

    # How far a sampled value may lie from the committed one: a share, or an absolute amount
    # in the Liberty's units (ns, pJ, pF, pW), whichever is the larger.
    variable sample_tolerance {
        delay {0.01 0.0005} slew {0.01 0.0005} energy {0.02 0.0002}
        capacitance {0.01 0} leakage {0.01 0}
    }
}

# --- hashes ---

proc apc::sha256 {text} {
    lindex [exec sha256sum << $text] 0
}

proc apc::file_sha256 {file} {
    if {![file exists $file]} {
        return -code error -errorcode {APC TOOL} "apc: no file $file to stamp"
    }
    lindex [exec sha256sum $file] 0
}

# A netlist without its comment and blank lines, which hold the extractor's name, dates and
# paths, so that two extractions of one layout hash alike.
proc apc::netlist_sha256 {file} {
    set lines {}
    foreach line [split [read_text $file] \n] {
        if {[regexp {^\s*(\*|$)} $line]} continue
        lappend lines $line
    }
    sha256 [join $lines \n]
}

# The files that a model section pulls in, the model file first: every .include and .lib line
# inside the section, followed through the files they name (a .lib line's own section only).
# Paths are taken from the folder of the file that names them. A file that is missing is an
# error, never a shorter list.
proc apc::model_closure {file section} {
    set found {}
    set queue [list [list $file $section]]
    while {[llength $queue]} {
        set queue [lassign $queue next]
        lassign $next name part
        if {[list $name $part] in $found} continue
        lappend found [list $name $part]
        set inside [expr {$part eq ""}]
        foreach line [split [read_text $name] \n] {
            set words [regexp -all -inline {\S+} $line]
            set head [string tolower [lindex $words 0]]
            if {$part ne ""} {
                if {$head eq ".lib" && [llength $words] == 2 && [string equal -nocase [lindex $words 1] $part]} {
                    set inside 1
                    continue
                }
                if {$head eq ".endl"} {
                    set inside 0
                    continue
                }
            }
            if {!$inside} continue
            set target [string trim [lindex $words 1] {"'}]
            set where [file join [file dirname $name] $target]
            if {$head in {.include .inc}} {
                lappend queue [list $where ""]
            } elseif {$head eq ".lib" && [llength $words] == 3} {
                lappend queue [list $where [lindex $words 2]]
            }
        }
        if {$part ne "" && ![regexp -nocase -line "^\\s*\\.lib\\s+$part\\s*\$" [read_text $name]]} {
            return -code error -errorcode {APC TOOL} "apc: $name has no section $part"
        }
    }
    return $found
}

# {sha detail} of a model section and the whole of every file it pulls in.
proc apc::models_stamp {file section} {
    set closure [model_closure $file $section]
    set text ""
    foreach pair $closure {
        lassign $pair name part
        append text "[file tail $name] $part\n" [read_text $name] \n
    }
    set detail [join [lmap pair $closure {string trim "[file tail [lindex $pair 0]] [lindex $pair 1]"}] ", "]
    return [list [sha256 $text] $detail]
}

# ngspice's version line, as `ngspice -v` prints it.
proc apc::ngspice_version {} {
    if {[catch {exec ngspice -v < /dev/null} text]} {
        if {![regexp {ngspice-\d+} $text]} {
            return -code error -errorcode {APC TOOL} "apc: ngspice -v did not run: [lindex [split $text \n] 0]"
        }
    }
    if {![regexp -line {^[*\s]*(ngspice-\d+\S*\s*:.*?)\s*$} $text - line]} {
        return -code error -errorcode {APC TOOL} "apc: ngspice -v printed no version line"
    }
    return $line
}

# --- the stamp of one cell and corner ---

# {part {sha detail} ...} of everything but the Liberty, for the netlist that char simulates.
proc apc::input_stamp {cell corner netlist} {
    variable char_sources
    set parts [dict create]
    dict set parts netlist [list [netlist_sha256 $netlist] "$cell.spice from signoff extract, comments left out"]
    set model [lindex [model_lines $corner] 0]
    dict set parts models [models_stamp [lindex $model 1] [lindex $model 2]]
    set osdi [osdi_files]
    dict set parts osdi [list [sha256 [join [lmap file $osdi {file_sha256 $file}] \n]] [join [lmap file $osdi {file tail $file}] ", "]]
    set version [ngspice_version]
    dict set parts ngspice [list [sha256 $version] $version]
    set text "[list [cell $cell]]\n[list $corner]\n"
    foreach source $char_sources {
        append text "$source\n" [read_text [path $source]] \n
    }
    dict set parts char [list [sha256 $text] "[join $char_sources {, }], the cell's entry, the corner"]
    set states [path cells $cell states.tcl]
    if {[file exists $states]} {
        dict set parts states [list [sha256 [read_text $states]] "cells/$cell/states.tcl"]
    } else {
        dict set parts states [list [sha256 ""] "no states.tcl"]
    }
    return $parts
}

proc apc::liberty_stamp {file cell} {
    list [sha256 [cell_body $file $cell]] "cell group in [file tail $file]"
}

proc apc::stamp_file {cell corner_name} {
    path views lib stamps $cell.$corner_name.stamp
}

proc apc::write_stamp {file cell corner_name parts} {
    variable stamp_parts
    set lines [list "# $cell at $corner_name: sha256 of what its Liberty cell group was made from." \
        "# Written by make lib (lib/stamp.tcl); tclsh apc.tcl char $cell -corners $corner_name -verify holds views/lib to it."]
    foreach part $stamp_parts {
        lassign [dict get $parts $part] sha detail
        lappend lines "$part $sha $detail"
    }
    file mkdir [file dirname $file]
    set f [open $file w]
    puts $f [join $lines \n]
    close $f
}

# {part {sha detail} ...} from a stamp file. A missing file, a part missing, twice or unknown,
# or a line that is no "part sha detail" is an error.
proc apc::read_stamp {file} {
    variable stamp_parts
    if {![file exists $file]} {
        return -code error -errorcode {APC TOOL} "apc: no stamp [relative $file]"
    }
    set parts [dict create]
    set n 0
    foreach line [split [read_text $file] \n] {
        incr n
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\w+) ([0-9a-f]{64}) (.*)$} $line - part sha detail] || $part ni $stamp_parts
                || [dict exists $parts $part]} {
            return -code error -errorcode {APC TOOL} "apc: [relative $file] line $n cannot be read: '$line'"
        }
        dict set parts $part [list $sha $detail]
    }
    foreach part $stamp_parts {
        if {![dict exists $parts $part]} {
            return -code error -errorcode {APC TOOL} "apc: [relative $file] has no $part line"
        }
    }
    return $parts
}

# The parts whose sha differs between two stamps, in the stamp's order.
proc apc::stamp_changes {stored fresh} {
    variable stamp_parts
    lmap part $stamp_parts {
        expr {[lindex [dict get $stored $part] 0] eq [lindex [dict get $fresh $part] 0] ? [continue] : $part}
    }
}

# make lib's last step: copy each corner's built Liberty into views/lib and write the stamp of
# every characterised cell from its char run (build/char/CELL/CORNER/inputs.stamp) and its
# cell group.
proc apc::commit_libraries {corner_names} {
    foreach name $corner_names {
        set library [library_name $name].lib
        set built [path build lib $library]
        set committed [path views lib $library]
        if {![file exists $built]} {
            return -code error -errorcode {APC TOOL} "apc: no built Liberty [relative $built]"
        }
        set stamps {}
        foreach cell [characterised] {
            set inputs [path build char $cell $name inputs.stamp]
            if {![file exists $inputs]} {
                return -code error -errorcode {APC TOOL} "apc: no [relative $inputs]; run make lib"
            }
            set parts [read_variable $inputs parts]
            dict set parts liberty [liberty_stamp $built $cell]
            lappend stamps $cell $parts
        }
        file mkdir [path views lib stamps]
        file copy -force $built $committed
        foreach {cell parts} $stamps {
            write_stamp [stamp_file $cell $name] $cell $name $parts
        }
        puts "apc: [relative $committed] and the stamps of [llength [characterised]] cells"
    }
}

# --- char -verify ---

# Extract afresh, hold the stamp, then re-simulate the sample and hold the committed Liberty to
# it. Writes build/verify/CELL/CORNER/ (the session and report.txt).
proc apc::verify {cell entry corner states} {
    variable sample_points
    set name [dict get $corner name]
    set target [path build verify $cell $name]
    set folder [scratch $target]
    set library [path views lib [library_name $name].lib]
    set netlist [extract $cell $folder]

    set fresh [input_stamp $cell $corner $netlist]
    dict set fresh liberty [liberty_stamp $library $cell]
    set stored [read_stamp [stamp_file $cell $name]]
    set changed [stamp_changes $stored $fresh]
    if {[llength $changed]} {
        set what [join [lmap part $changed {string cat $part " (" [lindex [dict get $fresh $part] 1] ")"}] {; }]
        return -code error -errorcode {APC TOOL} \
            "apc: $cell at $name: the stamp [relative [stamp_file $cell $name]] differs in $what; run make lib"
    }

    set runs [table_runs $entry $states $sample_points]
    set log [file join $folder session.log]
    ngspice $folder [deck $cell $entry $netlist $corner $runs] $log
    set sampled [tables $cell $entry $corner $runs [parse_session $log $runs]]
    set committed [read_cell $library $cell]
    lassign [sample_compare $sampled $committed] lines misses
    set f [open [file join $folder report.txt] w]
    puts $f "# $cell at $name: the committed [file tail $library] beside a re-simulated sample; written by tclsh apc.tcl char -verify."
    puts $f [join $lines \n]
    close $f
    if {[llength $misses]} {
        return -code error -errorcode {APC TOOL} \
            "apc: $cell at $name: [llength $misses] sampled values lie off the committed Liberty; run make lib\n[join $misses \n]"
    }
    publish $folder $target
    return [llength $lines]
}

# Whether value lies further from reference than both a share of it and floor.
proc apc::beyond {share floor reference value} {
    set gap [expr {abs($value - $reference)}]
    expr {$gap > $share * abs($reference) && $gap > $floor}
}

# Whether a sampled value lies off the committed one for a kind of figure: "" or a line.
proc apc::sample_off {kind what committed sampled} {
    variable sample_tolerance
    if {![beyond {*}[dict get $sample_tolerance $kind] $committed $sampled]} {
        return ""
    }
    set relative [expr {$committed == 0 ? "" : [format " (%+.2f%%)" [expr {100.0 * ($sampled - $committed) / abs($committed)}]]}]
    return "$what: [number $committed] committed, [number $sampled] simulated$relative"
}

# The sampled tables (apc::tables on the sample's runs) beside the committed cell (apc::read_cell):
# {lines misses}, a line for every value compared and one more for each that lies off.
proc apc::sample_compare {sampled committed} {
    variable sample_points
    set loads [llength [dict get $sampled loads]]
    set indices [lsort -integer [lmap point $sample_points {expr {[lindex $point 0] * $loads + [lindex $point 1]}}]]
    set lines {}
    set misses {}
    set check {apply {{kind what committed sampled} {
        upvar 1 lines lines misses misses
        set off [apc::sample_off $kind $what $committed $sampled]
        lappend lines [format "%-48s %12s %12s %s" $what [apc::number $committed] [apc::number $sampled] [expr {$off eq "" ? "ok" : "off"}]]
        if {$off ne ""} { lappend misses $off }
    }}}

    foreach arc [dict get $sampled arcs] {
        set input [dict get $arc input]
        set output [dict get $arc output]
        set groups [expr {[dict exists $arc groups] ? [dict get $arc groups] : {}}]
        lappend groups [dict remove $arc groups]
        foreach group $groups {
            set when [expr {[dict exists $group when] ? [when_condition [dict get $group when]] : ""}]
            set label "$input->$output[expr {$when eq "" ? "" : " when $when"}]"
            set timing [lmap t [dict get $committed timing] {
                expr {[dict get $t output] eq $output && [dict get $t related] eq $input && [dict get $t when] eq $when ? $t : [continue]}
            }]
            set power [lmap p [dict get $committed power] {
                expr {[dict get $p output] eq $output && [dict get $p related] eq $input && [dict get $p when] eq $when ? $p : [continue]}
            }]
            if {[llength $timing] != 1 || [llength $power] != 1} {
                lappend misses "$label: the committed Liberty has [llength $timing] timing and [llength $power] internal_power groups, not one each"
                continue
            }
            set timing [lindex $timing 0]
            set power [lindex $power 0]
            foreach {table edge figure source} {
                cell_rise rise delay timing rise_transition rise slew timing
                cell_fall fall delay timing fall_transition fall slew timing
                rise_power rise energy power fall_power fall energy power
            } {
                if {![dict exists [set $source] tables $table]} {
                    lappend misses "$label: the committed Liberty has no $table"
                    continue
                }
                set values [lindex [dict get [set $source] tables $table] 2]
                foreach index $indices value [dict get $group $edge $figure] {
                    set i [expr {$index / $loads}]
                    set j [expr {$index % $loads}]
                    {*}$check $figure "$label $table ($i,$j)" [lindex $values $index] $value
                }
            }
        }
    }

    dict for {pin edges} [dict get $sampled pins] {
        foreach edge {rise fall} {
            if {![dict exists $committed pins $pin ${edge}_capacitance]} {
                lappend misses "pin $pin: the committed Liberty has no ${edge}_capacitance"
                continue
            }
            {*}$check capacitance "$pin ${edge}_capacitance" [dict get $committed pins $pin ${edge}_capacitance] [dict get $edges $edge]
        }
    }

    set leakage [dict get $sampled leakage]
    set mean [expr {[tcl::mathop::+ {*}[lmap pair $leakage {lindex $pair 1}]] / [llength $leakage]}]
    {*}$check leakage "cell_leakage_power" [dict get $committed cell_leakage_power] $mean
    if {[llength $leakage] > 1} {
        foreach pair $leakage {
            lassign $pair vector value
            set when [when_condition [list $vector]]
            set found [lmap entry [dict get $committed leakage] {expr {[lindex $entry 0] eq $when ? [lindex $entry 1] : [continue]}}]
            if {[llength $found] != 1} {
                lappend misses "leakage when $when: the committed Liberty has [llength $found] such groups, not one"
                continue
            }
            {*}$check leakage "leakage_power when $when" [lindex $found 0] $value
        }
    }
    return [list $lines $misses]
}
