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
    set garbled [makeFile [regsub {RECT (\S+) (\S+) \S+ \S+ ;} $text {RECT \1 \2 ;}] garbled.lef]
    set open [makeFile [regsub {END VPW} $text {}] open.lef]
} -body {
    list [catch {apc::pin_faults [file join $root views lef no_such.lef] inv_1} e1] $e1 \
        [catch {apc::pin_faults $garbled inv_1} e2] [string match "*cannot read 'RECT * * ;'*" $e2] \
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

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error"
}

test lef-7b {the size of a layout from its .mag equals its LEF's; a missing .mag, one with no FIXED_BBOX or magscale, or a height not the row's is an error} -setup {
    set text [viewFile [file join $root cells inv_1 inv_1.mag]]
    set nobox [makeFile [regsub -line {^string FIXED_BBOX .*$} $text {}] nobox.mag]
    set noscale [makeFile [regsub -line {^magscale .*$} $text {}] noscale.mag]
    set short [makeFile [regsub -line {^string FIXED_BBOX 0 0 (\d+) 1176$} $text {string FIXED_BBOX 0 0 \1 1175}] short.mag]
} -body {
    set sizes {}
    foreach cell {inv_1 xor2_1 fa_1} {
        lappend sizes [expr {[apc::mag_size [file join $root cells $cell $cell.mag]] eq [apc::lef_size [file join $root views lef $cell.lef]]}]
    }
    list $sizes [apc::mag_size [file join $root cells fa_1 fa_1.mag]] \
        [string match "apc: no layout *no_such.mag" [refusal {apc::mag_size [file join $root cells no_such.mag]}]] \
        [string match "apc: *nobox.mag has no FIXED_BBOX" [refusal {apc::mag_size $nobox}]] \
        [string match "apc: *noscale.mag has no magscale" [refusal {apc::mag_size $noscale}]] \
        [string match "apc: *short.mag is 5.875 um tall, not the row's 5.88 um" [refusal {apc::mag_size $short}]]
} -result {{1 1 1} {8.640 5.880} 1 1 1 1}

# OpenROAD reads the kit's technology LEF, then template/site.lef, then the given LEFs, in one
# run. It prints "LEF file: PATH" after each file; every WARNING or ERROR line before it and
# after the previous file's line belongs to that file. Returns {file {lines ...} ...} for the
# files after the technology LEF that have any.
proc openroad_lef_warnings {lefs} {
    set script [makeFile {} readlef-[clock microseconds].tcl]
    set tech [apc::kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    set f [open $script w]
    foreach file [list $tech [file join $::root template site.lef] {*}$lefs] {
        puts $f [list read_lef $file]
    }
    close $f
    set log [makeFile {} readlef-[clock microseconds].log]
    if {[catch {exec openroad -no_init -no_splash -exit $script < /dev/null > $log 2>@1}]} {
        return -code error "openroad failed to read the LEFs: [viewFile $log]"
    }
    set found [dict create]
    set pending {}
    set read {}
    foreach line [split [viewFile $log] \n] {
        if {[regexp {\[INFO ODB-0227\] LEF file: ([^,]+)} $line - file]} {
            if {$file ne $tech && [llength $pending]} { dict set found $file $pending }
            lappend read $file
            set pending {}
        } elseif {[regexp {WARNING|ERROR} $line]} {
            lappend pending [string trim $line]
        }
    }
    if {[llength $pending] || [llength $read] != [llength $lefs] + 2} {
        return -code error "openroad read [llength $read] LEF files of [expr {[llength $lefs] + 2}]; left: $pending"
    }
    return $found
}

test lef-8 {OpenROAD reads site.lef and every committed LEF with no warning} -body {
    openroad_lef_warnings [lsort [glob [file join $root views lef *.lef]]]
} -result {}

test lef-9 {a LEF with NOWIREEXTENSIONATPIN draws OpenROAD's warning, which is found} -body {
    set case [file join $root tests cases nowire_inv_1.lef]
    set found [openroad_lef_warnings [list $case]]
    list [dict keys $found] [regexp {LEFPARS-2008} [dict get $found $case]]
} -result [list [list [file join $root tests cases nowire_inv_1.lef]] 1]

# The pins of a LEF whose SHAPE ABUTMENT is missing (a supply) or wrongly there (a signal).
proc abutment_faults {file} {
    set odd {}
    foreach {- pin body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1\n} [viewFile $file]] {
        if {[regexp {SHAPE ABUTMENT ;} $body] != ($pin in {VDD VSS VNW VPW})} { lappend odd $pin }
    }
    return $odd
}

test lef-10 {every committed LEF has SHAPE ABUTMENT on VDD, VSS, VNW and VPW and on no signal; the old one had none} -body {
    set odd {}
    foreach file [lsort [glob [file join $root views lef *.lef]]] {
        foreach pin [abutment_faults $file] { lappend odd "[file tail $file] $pin" }
    }
    list $odd [abutment_faults [file join $root tests cases nowire_inv_1.lef]]
} -result {{} {VDD VSS VNW VPW}}

finish
