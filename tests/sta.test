# OpenSTA on the committed typ Liberty: fa_1's conditional groups for A -> CO in setup, hold
# and case analysis, and the readers of sta's reports.
source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases sta]
set library [file join $root views lib [apc::library_name typ].lib]
set entry [apc::cell fa_1]

# Slew and load on the Liberty's index, so each arc delay is a table entry
set slew [lindex $apc::slews $apc::middle]
set load [lindex [apc::loads_of $entry] $apc::middle]

# Delays in ns, compared to 0.1 ps
set tolerance 1e-4

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error"
}

# --- expected values from the Liberty ---

# The timing groups of fa_1 A -> CO: {conditional {group ...} default group}.
proc arc_groups {file} {
    set groups {}
    foreach group [dict get [apc::read_cell $file fa_1] timing] {
        if {[dict get $group output] eq "CO" && [dict get $group related] eq "A"} {
            lappend groups $group
        }
    }
    set conditional [lmap group $groups {expr {[dict get $group when] ne "" ? $group : [continue]}}]
    if {![llength $conditional]} {
        return -code error "fa_1 A -> CO has no conditional groups"
    }
    if {[dict get [lindex $groups end] when] ne ""} {
        return -code error "fa_1 A -> CO: the last group has a when, so there is no default group after the conditional ones"
    }
    return [dict create conditional $conditional default [lindex $groups end]]
}

# A group's table entry at one slew and load, which must lie on the table's index.
proc table_entry {group table slew load} {
    lassign [dict get $group tables $table] index_1 index_2 values
    set i [lsearch -exact [lmap value $index_1 {expr {abs($value - $slew) < 1e-9}}] 1]
    set j [lsearch -exact [lmap value $index_2 {expr {abs($value - $load) < 1e-9}}] 1]
    if {$i < 0 || $j < 0} {
        return -code error "$table: slew $slew ns and load $load pF are not both on the index"
    }
    return [lindex $values [expr {$i * [llength $index_2] + $j}]]
}

# The slowest and the fastest conditional group's entry: {greatest least}.
proc group_spread {groups table slew load} {
    set entries [lmap group $groups {table_entry $group $table $slew $load}]
    return [list [tcl::mathfunc::max {*}$entries] [tcl::mathfunc::min {*}$entries]]
}

# A condition as Liberty ("B&!CI") or sta ("B*!CI") writes it, evaluated at a vector {pin level ...}.
proc condition_holds {condition vector} {
    set expression [string map {& && * && | || + ||} $condition]
    foreach {pin level} $vector {
        regsub -all "\\m$pin\\M" $expression $level expression
    }
    if {![regexp {^[01!&|() ]+$} $expression]} {
        return -code error "cannot evaluate the condition '$condition' at {$vector}"
    }
    return [expr "($expression) ? 1 : 0"]
}

# The one conditional group whose when holds in a side state.
proc state_group {groups vector} {
    set found [lmap group $groups {expr {[condition_holds [dict get $group when] $vector] ? $group : [continue]}}]
    if {[llength $found] != 1} {
        return -code error "[llength $found] conditional groups hold at {$vector}, not one"
    }
    return [lindex $found 0]
}

# --- running sta and reading its reports ---

# The script: the netlist on the library, a virtual clock, and reports marked "@@ name".
proc sta_script {file {case {}}} {
    set lines [list [list read_liberty $file] \
        [list read_verilog [file join $::cases fa_1.v]] "link_design fa_top" \
        "create_clock -name virtual -period 10" \
        "set_input_delay 0 -clock virtual \[all_inputs\]" \
        "set_output_delay 0 -clock virtual \[all_outputs\]" \
        "set_input_transition $::slew \[all_inputs\]" \
        "set_load $::load \[all_outputs\]"]
    foreach {pin level} $case {
        lappend lines "set_case_analysis $level \[get_ports [string tolower $pin]\]"
    }
    foreach delay {max min} {
        foreach edge {rise fall} {
            lappend lines "puts {@@ $delay $edge}" \
                "report_checks -path_delay $delay -${edge}_from \[get_ports a\] -to \[get_ports co\] -format full -digits 6"
        }
    }
    lappend lines "puts {@@ edges}" "report_edges -from adder/A -to adder/CO"
    return [join $lines \n]
}

# Run sta on a script in a folder of its own: its printout. A non-zero exit or an Error line
# is an error.
proc sta_run {script} {
    set dir [makeDirectory sta-[clock microseconds]]
    set file [file join $dir run.tcl]
    set log [file join $dir run.log]
    set channel [open $file w]
    puts $channel $script
    close $channel
    set here [pwd]
    cd $dir
    try {
        set code [catch {exec sta -no_init -no_splash -exit $file < /dev/null > $log 2>@1}]
    } finally {
        cd $here
    }
    set output [viewFile $log]
    if {$code || [regexp -line {^Error.*$} $output error]} {
        set first [expr {[info exists error] ? $error : [lindex [split [string trim $output] \n] end]}]
        return -code error "sta failed: $first"
    }
    return $output
}

# The text under "@@ name" up to the next mark.
proc section {output name} {
    set lines [split $output \n]
    set start [lsearch -exact $lines "@@ $name"]
    if {$start < 0} {
        return -code error "no section '$name' in sta's printout"
    }
    set text {}
    foreach line [lrange $lines $start+1 end] {
        if {[string match "@@ *" $line]} break
        lappend text $line
    }
    return [join $text \n]
}

# One path of report_checks -format full: {start end edge delay slack}, edge and delay those
# of the line for pin (the cell arc's output). A report without exactly one path, one slack
# line and one line for pin is an error.
proc path_cell_delay {report pin} {
    if {[regexp -all -line {^Startpoint: } $report] != 1} {
        return -code error "sta: [regexp -all -line {^Startpoint: } $report] paths in the report, not one"
    }
    if {![regexp -line {^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$} $report - slack]} {
        return -code error "sta: no slack line in the report"
    }
    regexp -line {^Startpoint: (\S+)} $report - start
    if {![regexp -line {^Endpoint: (\S+)} $report - end]} {
        return -code error "sta: no endpoint in the report"
    }
    set found [regexp -all -inline -line "^\\s*(-?\\d+\\.\\d+)\\s+-?\\d+\\.\\d+ (\\^|v) $pin \\(\\w+\\)\\s*$" $report]
    if {[llength $found] != 3} {
        return -code error "sta: no readable line for $pin in the report"
    }
    lassign $found - delay edge
    return [dict create start $start end $end edge $edge delay $delay slack $slack]
}

# The conditions of the enabled edges from -> to in report_edges ("" for one with none). An
# edge is enabled when no "Disabled by" line follows it and one of its arcs is not marked
# disabled.
proc enabled_conditions {report from to} {
    set edges {}
    set edge ""
    foreach line [concat [split $report \n] [list ""]] {
        if {[regexp {^(\S+) -> (\S+) \S} $line - a b] || $line eq ""} {
            if {$edge ne ""} {
                if {![dict get $edge arcs]} {
                    return -code error "sta: an edge $from -> $to with no arc in report_edges"
                }
                lappend edges $edge
            }
            set edge [expr {$line ne "" && $a eq $from && $b eq $to ? {condition "" disabled 0 arcs 0 live 0} : ""}]
        } elseif {$edge eq ""} {
            continue
        } elseif {[regexp {^\s+Disabled by } $line]} {
            dict set edge disabled 1
        } elseif {[regexp {^\s+Condition: (\S+)$} $line - condition]} {
            dict set edge condition $condition
        } elseif {[regexp {^\s+[\^v] -> [\^v] \S+( disabled)?$} $line - off]} {
            dict incr edge arcs
            if {$off eq ""} { dict incr edge live }
        } else {
            return -code error "sta: cannot read '$line' in report_edges"
        }
    }
    if {![llength $edges]} {
        return -code error "sta: no edge $from -> $to in report_edges"
    }
    return [lmap edge $edges {expr {[dict get $edge disabled] || ![dict get $edge live] ? [continue] : [dict get $edge condition]}}]
}

# The cell delay of one section's path, its edge checked: ^ for rise, v for fall (A -> CO is
# positive unate). The path must run from a to co and have a slack.
proc arc_delay {output delay edge} {
    set path [path_cell_delay [section $output "$delay $edge"] adder/CO]
    set expected [dict get {rise ^ fall v} $edge]
    if {[dict get $path start] ne "a" || [dict get $path end] ne "co" || [dict get $path edge] ne $expected} {
        return -code error "sta: $delay $edge path [dict get $path start] -> [dict get $path end] ([dict get $path edge]), not a -> co ($expected)"
    }
    return [dict get $path delay]
}

proc near {a b} {
    expr {abs($a - $b) <= $::tolerance}
}

# --- the helpers on made-up and garbled input ---

set fast [dict create when "B&!CI" tables [dict create cell_rise [list $apc::slews [apc::loads_of $entry] [lrepeat 49 0.2]]]]
set slow [dict create when "!B&CI" tables [dict create cell_rise [list $apc::slews [apc::loads_of $entry] [lrepeat 49 0.3]]]]

test sta-1 {group spread: the greatest and least entry, unequal values in both orders} -body {
    list [group_spread [list $fast $slow] cell_rise $slew $load] [group_spread [list $slow $fast] cell_rise $slew $load] \
        [refusal {table_entry $fast cell_rise 0.3 $load}] [refusal {table_entry $fast cell_rise $slew 0.05}]
} -result {{0.3 0.2} {0.3 0.2} {cell_rise: slew 0.3 ns and load 0.0648 pF are not both on the index} {cell_rise: slew 0.3294 ns and load 0.05 pF are not both on the index}}

test sta-2 {state group: the one group whose when holds, in both orders; none, two or a garbled when refused} -body {
    list [dict get [state_group [list $fast $slow] {B 1 CI 0}] when] [dict get [state_group [list $slow $fast] {B 1 CI 0}] when] \
        [dict get [state_group [list $fast $slow] {B 0 CI 1}] when] \
        [refusal {state_group [list $fast $slow] {B 1 CI 1}}] [refusal {state_group [list $fast $fast] {B 1 CI 0}}] \
        [refusal {state_group [list [dict replace $fast when "B&!X"]] {B 1 CI 0}}] \
        [condition_holds "B*!CI" {B 1 CI 0}] [condition_holds "A&!B|!A&B" {A 0 B 1}]
} -result {B&!CI B&!CI !B&CI {0 conditional groups hold at {B 1 CI 1}, not one} {2 conditional groups hold at {B 1 CI 0}, not one} {cannot evaluate the condition 'B&!X' at {B 1 CI 0}} 1 1}

test sta-3 {a report: its path, edge, cell delay and slack; a cut, garbled or two-path report refused} -body {
    set report [viewFile [file join $cases report_max_rise.txt]]
    list [path_cell_delay $report adder/CO] \
        [refusal {path_cell_delay $report adder/S}] \
        [refusal {path_cell_delay [viewFile [file join $cases report_no_slack.txt]] adder/CO}] \
        [refusal {path_cell_delay [viewFile [file join $cases report_garbled.txt]] adder/CO}] \
        [refusal {path_cell_delay [viewFile [file join $cases report_two_paths.txt]] adder/CO}] \
        [refusal {path_cell_delay "No paths found." adder/CO}]
} -result {{start a end co edge ^ delay 0.401086 slack 9.598914} {sta: no readable line for adder/S in the report} {sta: no slack line in the report} {sta: no readable line for adder/CO in the report} {sta: 2 paths in the report, not one} {sta: 0 paths in the report, not one}}

test sta-4 {report_edges: the enabled edges' conditions; no such edge or a garbled line refused} -body {
    set report [viewFile [file join $cases edges_b1_ci0.txt]]
    list [enabled_conditions $report A CO] [enabled_conditions [viewFile [file join $cases edges_no_case.txt]] A CO] \
        [enabled_conditions [viewFile [file join $cases edges_two_enabled.txt]] A CO] [refusal {enabled_conditions $report B CO}] \
        [refusal {enabled_conditions [viewFile [file join $cases edges_garbled.txt]] A CO}] \
        [refusal {enabled_conditions "A -> CO combinational\n  Condition: B*!CI" A CO}] \
        [refusal {section "@@ max rise\nx\n@@ edges\ny" "min rise"}] [section "@@ max rise\nx\n@@ edges\ny" "max rise"]
} -result {B*!CI {{} !B*CI B*!CI} {!CI B*!CI} {sta: no edge B -> CO in report_edges} {sta: cannot read '  v -> x 0.34:0.34' in report_edges} {sta: an edge A -> CO with no arc in report_edges} {no section 'min rise' in sta's printout} x}

test sta-5 {a missing Liberty: sta fails, and so does the run} -body {
    refusal {sta_run [sta_script [file join [temporaryDirectory] none.lib]]}
} -match glob -result {sta failed: Error: cannot read file */none.lib.}

# B = CI = 1 holds CO at 1, so sta times no path from a and its report has no slack line.
test sta-6 {an unsensitised side state: no path, every A -> CO edge disabled, and the reader refuses the report} -body {
    set output [sta_run [sta_script $library {B 1 CI 1}]]
    list [string trim [section $output "max rise"]] [refusal {arc_delay $output max rise}] \
        [enabled_conditions [section $output edges] A CO]
} -result {{No paths found.} {sta: 0 paths in the report, not one} {}}

# --- the committed Liberty in sta ---

test sta-7 {the committed typ Liberty: one conditional group of fa_1 A -> CO for each sensitising state, the default last} -body {
    set groups [arc_groups $library]
    set states [lmap arc [apc::arcs $entry] {expr {[dict get $arc input] eq "A" && [dict get $arc output] eq "CO" ? [dict get $arc states] : [continue]}}]
    lmap state [lindex $states 0] {
        list [lindex $state 0] [llength [lmap group [dict get $groups conditional] {expr {[condition_holds [dict get $group when] [lindex $state 0]] ? 1 : [continue]}}]]
    }
} -result {{{B 1 CI 0} 1} {{B 0 CI 1} 1}}

test sta-8 {setup: the max path through A -> CO takes the slowest group, the default's entry, rise and fall} -body {
    set groups [arc_groups $library]
    set output [sta_run [sta_script $library]]
    set wrong {}
    foreach edge {rise fall} {
        set table cell_$edge
        lassign [group_spread [dict get $groups conditional] $table $slew $load] greatest
        set default [table_entry [dict get $groups default] $table $slew $load]
        set delay [arc_delay $output max $edge]
        if {![near $delay $greatest] || ![near $delay $default]} {
            lappend wrong "$edge: sta $delay ns, slowest group $greatest ns, default $default ns"
        }
    }
    set wrong
} -result {}

test sta-9 {hold: the min path through A -> CO takes the fastest group, unlike the max, rise and fall} -body {
    set groups [arc_groups $library]
    set output [sta_run [sta_script $library]]
    set wrong {}
    foreach edge {rise fall} {
        lassign [group_spread [dict get $groups conditional] cell_$edge $slew $load] greatest least
        set minimum [arc_delay $output min $edge]
        set maximum [arc_delay $output max $edge]
        if {![near $minimum $least] || [near $minimum $maximum]} {
            lappend wrong "$edge: sta min $minimum ns and max $maximum ns, fastest group $least ns"
        }
    }
    set wrong
} -result {}

# Under case analysis OpenSTA disables each group whose when is false, and the default too
# once another group's when is true. The state's own group is left alone.
foreach state {{B 1 CI 0} {B 0 CI 1}} {
    test "sta-10-[join $state {}]" "case analysis $state: one group enabled, its own, timed in max and min" -body {
        set group [state_group [dict get [arc_groups $library] conditional] $state]
        set output [sta_run [sta_script $library $state]]
        set enabled [enabled_conditions [section $output edges] A CO]
        set wrong {}
        if {[llength $enabled] != 1 || [lindex $enabled 0] eq "" || ![condition_holds [lindex $enabled 0] $state]} {
            lappend wrong "enabled A -> CO edges: [list $enabled]"
        }
        foreach delay {max min} {
            foreach edge {rise fall} {
                set expected [table_entry $group cell_$edge $slew $load]
                set found [arc_delay $output $delay $edge]
                if {![near $found $expected]} {
                    lappend wrong "$delay $edge: sta $found ns, group \"[dict get $group when]\" $expected ns"
                }
            }
        }
        set wrong
    } -result {}
}

finish
