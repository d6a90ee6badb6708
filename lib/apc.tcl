# Package apc: the library's command. Paths, errors and the cell table; the commands live in
# one file each beside this one.
package require Tcl 8.6
package provide apc 0.1

namespace eval apc {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# A bad call: one line naming what is wrong, exit 2, nothing written.
proc apc::refuse {message} {
    return -code error -errorcode {APC USAGE} "apc: $message"
}

# A tool that failed: its log's path and last lines, exit 1. reason, when given, says in the
# first line what went wrong (a tool that could not start, an error line of its log).
proc apc::failed {tool log {reason ""}} {
    set tail ""
    if {[file exists $log]} {
        set f [open $log]
        set lines [split [string trimright [read $f]] \n]
        close $f
        set tail [join [lrange $lines end-9 end] \n]
    }
    set head "apc: $tool failed"
    if {$reason ne ""} {
        append head ": $reason"
    }
    return -code error -errorcode {APC TOOL} "$head; see $log\n$tail"
}

# A file's whole text; a missing file is an error that says what it is ("no LEF FILE").
proc apc::read_text {file {what file}} {
    if {![file exists $file]} {
        return -code error -errorcode {APC TOOL} "apc: no $what $file"
    }
    set f [open $file]
    set text [read $f]
    close $f
    return $text
}

proc apc::path {args} {
    variable root
    return [file join $root {*}$args]
}

# A path under the project's root as the project names it; any other path whole.
proc apc::relative {file} {
    set root [path]
    if {[string first $root/ $file] == 0} {
        return [string range $file [string length $root/] end]
    }
    return $file
}

proc apc::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc apc::kit {args} {
    return [file join [pdk_root] ihp-sg13g2 {*}$args]
}

# --- the cell table ---

proc apc::table {} {
    if {![namespace exists ::apc::cells] || ![info exists ::apc::cells::table]} {
        namespace eval ::apc::cells {}
        uplevel #0 [list source [path cells cells.tcl]]
    }
    return $::apc::cells::table
}

# The table's entry of a cell, or a refusal naming it.
proc apc::cell {name} {
    set table [table]
    if {![dict exists $table $name]} {
        refuse "unknown cell $name (not in cells/cells.tcl)"
    }
    return [dict get $table $name]
}

# Ports in order: inputs, outputs, then the four supplies.
proc apc::ports {name} {
    set entry [cell $name]
    return [concat [dict get $entry inputs] [dict get $entry outputs] $::apc::cells::supplies]
}

# The drawn cells: those with a layout, in the table's order.
proc apc::drawn {} {
    set found {}
    foreach name [dict keys [table]] {
        if {[file exists [path cells $name $name.mag]]} {
            lappend found $name
        }
    }
    return $found
}

# The cell's layout and schematic, both present, and the schematic readable with the table's
# ports in order: {mag cdl}, or a refusal.
proc apc::sources {name} {
    cell $name
    set mag [path cells $name $name.mag]
    set cdl [path cells $name $name.cdl]
    foreach file [list $mag $cdl] {
        if {![file exists $file]} {
            refuse "missing [file tail $file] for $name (looked for cells/$name/[file tail $file])"
        }
    }
    set found [read_cdl $cdl $name]
    if {[dict get $found ports] ne [ports $name]} {
        refuse "cells/$name/$name.cdl has ports {[dict get $found ports]}; the cell table has {[ports $name]}"
    }
    return [list $mag $cdl]
}

# Read a hand-written CDL: {ports {...} devices {{name model nets params} ...} calls {...}} of
# the subcircuit name. calls lists the subcircuits its X cards call. Any line that is not a
# comment, a .SUBCKT/.ENDS line or a device line is a refusal, as is:
# - a '+' continuation with no card before it;
# - a parameter that is not key=number, the number with an optional SPICE scale (740.00n, 2u);
# - an X card whose subcircuit is neither in the same file nor a cell's cells/NAME/NAME.cdl.
# An M card is: name drain gate source bulk model params. An X card is: name, its nets, the
# subcircuit's name, then optional params.
proc apc::read_cdl {file name} {
    set f [open $file]
    set text [read $f]
    close $f
    set lines {}
    set card -1
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string match +* $line]} {
            if {$card < 0} {
                refuse "[file tail $file] line $n: a continuation '+' with no card before it"
            }
            lset lines $card 1 "[lindex $lines $card 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $n $line]
        set word [lindex [regexp -all -inline {\S+} $line] 0]
        if {$word ne "" && ![string match {\**} $word]} {
            set card [expr {[llength $lines] - 1}]
        }
    }
    set defined {}
    foreach pair $lines {
        set words [regexp -all -inline {\S+} [lindex $pair 1]]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            lappend defined [string tolower [lindex $words 1]]
        }
    }
    set ports {}
    set devices {}
    set calls {}
    set inside 0
    set seen 0
    foreach pair $lines {
        lassign $pair n line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {\**} [lindex $words 0]]} continue
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[string tolower [lindex $words 1]] eq [string tolower $name]} {
                set ports [lrange $words 2 end]
                set inside 1
                set seen 1
            }
        } elseif {$head eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match m* $head] && [llength $words] >= 6} {
            set params [cdl_params $file $n $line [lrange $words 6 end]]
            lappend devices [list [lindex $words 0] [lindex $words 5] [lrange $words 1 4] $params]
        } elseif {$inside && [string match x* $head]} {
            # Nets, then the subcircuit: the last word before the first key=value.
            set first [lsearch -regexp [lrange $words 1 end] {=}]
            set rest [expr {$first < 0 ? [lrange $words 1 end] : [lrange $words 1 $first]}]
            if {[llength $rest] < 2} {
                refuse "[file tail $file] line $n: cannot read '[string trim $line]'"
            }
            set called [lindex $rest end]
            set params [cdl_params $file $n $line [expr {$first < 0 ? {} : [lrange $words [expr {$first + 1}] end]}]]
            if {[string tolower $called] ni $defined && ![file exists [path cells $called $called.cdl]]} {
                refuse "[file tail $file] line $n: '[lindex $words 0]' calls $called, a subcircuit neither in [file tail $file] nor in cells/$called/$called.cdl"
            }
            lappend devices [list [lindex $words 0] $called [lrange $rest 0 end-1] $params]
            if {$called ni $calls} { lappend calls $called }
        } elseif {$inside} {
            refuse "[file tail $file] line $n: cannot read '[string trim $line]'"
        }
    }
    if {!$seen} {
        refuse "[file tail $file] has no .SUBCKT $name"
    }
    if {$inside} {
        refuse "[file tail $file] has no .ENDS for $name"
    }
    return [dict create ports $ports devices $devices calls $calls]
}

# A card's parameters, each key=number with an optional SPICE scale; a refusal otherwise.
proc apc::cdl_params {file n line params} {
    foreach p $params {
        if {![regexp -nocase {^\w+=[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|mil|[tgkmunpfa])?$} $p]} {
            refuse "[file tail $file] line $n: cannot read '$p' in '[string trim $line]'"
        }
    }
    return $params
}

# --- writing under build/ ---

# A fresh run folder outside build/, so that a failed run leaves build/ as it was and its logs
# where the error message points. [apc::publish] moves it to its target under build/.
proc apc::scratch {target} {
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set tmp [file join $base apc-[pid]-[string map {/ -} [file tail [file dirname $target]]]-[file tail $target]]
    file delete -force $tmp
    file mkdir $tmp
    return $tmp
}

# Publishing is a copy beside the target, then one rename: once the target exists it is swapped
# with the copy in one step (`mv --exchange`, the kernel's RENAME_EXCHANGE), so it is at every
# moment one whole run, never half deleted, and the old run goes after. The first run places
# its copy with `mv -T`, which never moves a folder into an existing one, so two runs at once
# can't nest one in the other; should another run place the target first, the swap is tried
# again, at most five times in all. A target that can't be written is one line (exit 1), and
# the run's files stay where they were made.
proc apc::publish {tmp target} {
    set new "$target.new-[pid]"
    set done 0
    if {[catch {
        file mkdir [file dirname $target]
        file delete -force $new
        file copy $tmp $new
        for {set try 0} {$try < 5 && !$done} {incr try} {
            if {[file exists $target]} {
                set done [expr {![catch {exec mv --exchange -T -- $new $target}]}]
            } else {
                set done [expr {![catch {exec mv -T -- $new $target}]}]
            }
        }
        # After a swap the copy's name holds the old run.
        file delete -force $new
    } problem]} {
        catch {file delete -force $new}
        return -code error -errorcode {APC TOOL} \
            "apc: cannot write [relative $target] ([lindex [split $problem \n] 0]); the run's files stay in $tmp"
    }
    if {!$done} {
        return -code error -errorcode {APC TOOL} \
            "apc: [relative $target] could not be placed in five tries; the run's files stay in $tmp"
    }
    file delete -force $tmp
}

foreach part {run lef netlist cli views check char groups stamp liberty block bench} {
    source [file join [file dirname [info script]] $part.tcl]
}
unset part
