# Shared by the tests: the project's root, a throw-away copy of it, and a way to run apc.tcl.
package require tcltest
namespace import ::tcltest::*
# Files the tests make go to a folder of their own outside the project, removed at the end.
set scratch [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] apc-tests-[pid]]
file mkdir $scratch
configure -verbose {pass error} -tmpdir $scratch {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apc

# A copy of the sources (no build/) in a fresh folder; returns its path.
proc copy_project {} {
    set dir [makeDirectory apc-[clock microseconds]]
    foreach part {apc.tcl lib scripts template cells views signoff block Makefile} {
        file copy [file join $::root $part] $dir
    }
    return $dir
}

# Run apc.tcl in dir: {exit-code stdout stderr}.
proc apc_in {dir args} {
    set out [makeFile {} out-[clock microseconds]]
    set err [makeFile {} err-[clock microseconds]]
    set code [catch {exec tclsh [file join $dir apc.tcl] {*}$args > $out 2> $err} - options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} { set status -1 }
    }
    return [list $status [string trim [viewFile $out]] [string trim [viewFile $err]]]
}

# Apply one of tests/faults/ to a copy with patch -p1.
proc plant {dir fault} {
    exec patch -s -p1 -d $dir < [file join $::root tests faults $fault.patch]
}

# The end of a test file: totals, then the scratch folder goes.
proc finish {} {
    cleanupTests
    file delete -force $::scratch
}
