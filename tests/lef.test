# Design review O5: every signal pin of every LEF in views/lef holds a Via1 on a Metal2 track
# (x = 0.48 k) and crosses a Metal1 track (y = 0.42 k); a pin just off fails.
source [file join [file dirname [info script]] common.tcl]

test lef-1 {every committed LEF: each signal pin is reachable} -body {
    set faults {}
    foreach file [lsort [glob -directory [file join $root views lef] *.lef]] {
        lappend faults {*}[apc::pin_faults $file [file rootname [file tail $file]]]
    }
    set faults
} -result {}

test lef-2 {every drawn cell has a committed LEF} -body {
    set missing {}
    foreach cell [apc::drawn] {
        if {![file exists [file join $root views lef $cell.lef]]} { lappend missing $cell }
    }
    set missing
} -result {}

test lef-3 {A and Y 0.005 um short of a Via1 on their tracks: both fail} -body {
    apc::pin_faults [file join $root tests cases inv_1_off_track.lef] inv_1
} -result {{inv_1/A: no Metal1 shape holds a Via1 on a Metal2 track x = 0.48 k} {inv_1/Y: no Metal1 shape holds a Via1 on a Metal2 track x = 0.48 k}}

test lef-4 {the tracks a rectangle holds, at its limits} -body {
    list \
        [dict get [apc::pin_access {{Metal1 0.335 2.38 0.625 2.59}}] tracks] \
        [dict get [apc::pin_access {{Metal1 0.335 2.38 0.624 2.59}}] tracks] \
        [dict get [apc::pin_access {{Metal1 0.375 2.0 0.585 2.29}}] tracks] \
        [dict get [apc::pin_access {{Metal1 0.375 2.0 0.585 2.289}}] tracks] \
        [dict get [apc::pin_access {{Metal2 0.0 0.0 5.0 5.0}}] tracks]
} -result {0.48 {} 0.48 {} {}}

test lef-5 {a Metal1 track: a pin between two tracks fails} -body {
    list [dict get [apc::pin_access {{Metal1 0.3 2.53 0.7 2.93}}] crossed] \
         [dict get [apc::pin_access {{Metal1 0.3 2.52 0.7 2.60}}] crossed]
} -result {0 1}

test lef-6 {a missing LEF, a garbled one, a macro that is not there: errors} -setup {
    set text [viewFile [file join $root views lef inv_1.lef]]
    set garbled [makeFile [string map {"RECT 0.330 2.380 0.955 2.660 ;" "RECT 0.330 2.380 ;"} $text] garbled.lef]
    set open [makeFile [regsub {END VPW} $text {}] open.lef]
} -body {
    list [catch {apc::pin_faults [file join $root views lef no_such.lef] inv_1} e1] $e1 \
        [catch {apc::pin_faults $garbled inv_1} e2] [string match "*cannot read 'RECT 0.330 2.380 ;'*" $e2] \
        [catch {apc::pin_faults $open inv_1} e3] [string match "*does not close*" $e3] \
        [catch {apc::pin_faults [file join $root views lef inv_1.lef] inv_2} e4] [string match "*no whole MACRO inv_2*" $e4]
} -match glob -result {1 {apc: no LEF *no_such.lef} 1 1 1 1 1 1}

test lef-7 {the SIZE of a LEF; a missing LEF or one with no SIZE is an error} -setup {
    set bare [makeFile "MACRO inv_1\nEND inv_1" bare.lef]
} -body {
    list [apc::lef_size [file join $root views lef inv_1.lef]] \
        [catch {apc::lef_size [file join $root views lef no_such.lef]} e1] [string match "apc: no LEF *no_such.lef" $e1] \
        [catch {apc::lef_size $bare} e2] [string match "apc: *bare.lef has no SIZE" $e2]
} -result {{1.920 5.880} 1 1 1 1}

finish
