# apc.tcl check: the kit's DRC and netgen LVS on a cell, clean and with planted faults
# (tests/faults/, each a patch applied to a copy), and the reading of DRC reports.
source [file join [file dirname [info script]] common.tcl]

test check-1 {inv_1 is clean: exit 0 and one verdict line} -body {
    set dir [copy_project]
    apc_in $dir check inv_1
} -result {0 {apc check inv_1: DRC clean; LVS match} {}}

test check-2 {tap_1 is clean} -body {
    set dir [copy_project]
    apc_in $dir check tap_1
} -result {0 {apc check tap_1: DRC clean; LVS match (ports only: no device)} {}}

test check-2b {a planted VDD-VNW short in tap_1 fails LVS by its ports} -body {
    set dir [copy_project]
    plant $dir tap_1_short_vdd_vnw
    lassign [apc_in $dir check tap_1] code out
    list $code [string match "*LVS mismatch*" $out]
} -result {1 1}

test check-3 {a planted Metal1 sliver fails DRC (M1.a, M1.b) and still matches} -body {
    set dir [copy_project]
    plant $dir inv_1_metal1_sliver
    lassign [apc_in $dir check inv_1] code out
    list $code [regexp {DRC \d+ violations \([^)]*M1.a[^)]*M1.b[^)]*\)} $out] [string match "*; LVS match" $out] \
        [file exists [file join $dir build check inv_1 drc]]
} -result {1 1 1 1}

test check-4 {a planted open gate fails LVS} -body {
    set dir [copy_project]
    plant $dir inv_1_open_gate
    lassign [apc_in $dir check inv_1] code out
    list $code [string match "*LVS mismatch, see build/check/inv_1/lvs/lvs.report" $out]
} -result {1 1}

test check-4b {Via1 that Magic holds but writes no cut for: LVS reads the GDS and fails, DRC stays clean} -body {
    set dir [copy_project]
    plant $dir fa_1_via1_uncut
    lassign [apc_in $dir check fa_1] code out
    list $code [string match "apc check fa_1: DRC clean; LVS mismatch*" $out]
} -result {1 1}

test check-5 {a DRC report: counts by rule, rules in name order} -body {
    apc::drc_count [list [file join $root tests cases drc_report.lyrdb]]
} -result {M1.a 1 M1.b 2}

test check-6 {a DRC report cut short is an error, never a zero} -setup {
    set text [viewFile [file join $root tests cases drc_report.lyrdb]]
    set cut [makeFile [string range $text 0 [string first {<item>} $text]+20] cut.lyrdb]
} -body {
    apc::drc_count [list $cut]
} -returnCodes error -match glob -result {apc: * is no whole KLayout report database}

test check-7 {an item with no rule is an error} -setup {
    set text [viewFile [file join $root tests cases drc_report.lyrdb]]
    set odd [makeFile [regsub {<category>'M1.a'</category>} $text {}] odd.lyrdb]
} -body {
    apc::drc_count [list $odd]
} -returnCodes error -match glob -result {apc: * holds an item with no rule*}

test check-8 {a missing report is an error} -body {
    apc::drc_count [list [file join $root tests cases no_such.lyrdb]]
} -returnCodes error -match glob -result {couldn't open*}

test check-9 {the deck that does not run: exit 1 with its log, build/ as it was} -setup {
    set dir [copy_project]
    set saved [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]
    set ::env(PYTHON_EXE) /bin/false
} -body {
    lassign [apc_in $dir check inv_1] code out err
    list $code [string match "apc: KLayout DRC failed; see *drc.log*" $err] [file exists [file join $dir build]]
} -cleanup {
    if {$saved eq ""} { unset ::env(PYTHON_EXE) } else { set ::env(PYTHON_EXE) $saved }
} -result {1 1 0}

finish
