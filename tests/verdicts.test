# apc.tcl's verdicts on bad layouts, schematics and folders: each case was run as a new user
# would run it; each failed the command before its repair (a size mismatch called a match, a
# garbled value read, a .mag read in part, a root path with a space, a lost port label, a
# publish that could nest, an unwritable build/ and a tool that could not start, an X card).
source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases]

# 1. A size mismatch is a mismatch, naming the device and both values.
test verdicts-1 {a wider NMOS in the CDL: LVS mismatch naming MN0 and both widths, exit 1} -setup {
    set dir [copy_project]
    plant $dir inv_1_cdl_wide_nmos
} -body {
    apc_in $dir check inv_1
} -result {1 {apc check inv_1: DRC clean; LVS mismatch (property errors: MN0 w 7.4e-07 in the layout, 2e-06 in the schematic), see build/check/inv_1/lvs/lvs.report} {}}

test verdicts-1b {netgen's property errors, read from its report} -body {
    apc::property_errors [viewFile [file join $cases lvs_property_errors.report]]
} -result {{MN0 w 7.4e-07 in the layout, 2e-06 in the schematic}}

test verdicts-1c {a report that opens a property-error block and names no device still reads as one} -body {
    apc::property_errors "Netlists match uniquely with property errors.\n\nFinal result: Circuits match uniquely.\nProperty errors were found.\n"
} -result {{netgen names no device}}

# 2. A value that is no number, and a continuation before any card, are refusals.
test verdicts-2 {a garbled width and an early '+': exit 2, one line, nothing written} -body {
    set found {}
    foreach name {garbled_value_inv_1.cdl continuation_first_inv_1.cdl} {
        set dir [copy_project]
        file copy -force [file join $cases $name] [file join $dir cells inv_1 inv_1.cdl]
        lappend found {*}[apc_in $dir check inv_1] [file exists [file join $dir build]]
    }
    set found
} -result {2 {} {apc: inv_1.cdl line 3: cannot read 'w=7x0.0#n' in 'MN0 Y A VSS VPW sg13_lv_nmos m=1 w=7x0.0#n l=130.00n ng=1'} 0 2 {} {apc: inv_1.cdl line 2: a continuation '+' with no card before it} 0}

test verdicts-2b {parameter values: numbers with a SPICE scale pass, anything else is refused} -body {
    lmap p {w=740.00n w=2u l=1.3e-7 m=1 ng=2 w=3MEG w=.5u w=7x0 w=1.2.3 w=u w=2uu w= w=-} {
        expr {[catch {apc::cdl_params x.cdl 1 line [list $p]}] ? "no" : "yes"}
    }
} -result {yes yes yes yes yes yes yes no no no no no no}

# 3. A .mag that Magic reads only in part stops the run, naming the .mag and Magic's line.
test verdicts-3 {a garbled properties line: views and check exit 1 naming the .mag, nothing written} -setup {
    set dir [copy_project]
    plant $dir inv_1_garbled_properties
    file delete -force [file join $dir build views]
} -body {
    lassign [apc_in $dir views inv_1] c1 - e1
    lassign [apc_in $dir check inv_1] c2 - e2
    list $c1 [string match "apc: Magic (*.tcl) failed: Magic did not read cells/inv_1/inv_1.mag whole: *" $e1] \
        $c2 [string match "apc: Magic (*.tcl) failed: Magic did not read cells/inv_1/inv_1.mag whole: *" $e2] \
        [file exists [file join $dir build views]] [file exists [file join $dir build check]]
} -result {1 1 1 1 0 0}

# 4. A root path with a space.
test verdicts-4 {a copy under a folder whose name holds a space: views and check work} -setup {
    set base [makeDirectory "with space"]
    set dir [file join $base apc]
    file mkdir $dir
    foreach part {apc.tcl lib scripts template cells views signoff block Makefile} {
        file copy [file join $root $part] $dir
    }
} -body {
    lassign [apc_in $dir views inv_1] c1
    set lef [viewFile [file join $dir build views inv_1 inv_1.lef]]
    list $c1 [regexp {PIN A\n} $lef] [regexp {PIN Y\n} $lef] [apc_in $dir check inv_1]
} -result {0 1 1 {0 {apc check inv_1: DRC clean; LVS match} {}}}

# 5. A lost port label.
test verdicts-5 {Y's label gone from inv_1.mag: views exits 1 naming the LEF's pins, nothing written} -setup {
    set dir [copy_project]
    plant $dir inv_1_lost_label_y
} -body {
    list {*}[apc_in $dir views inv_1] [file exists [file join $dir build views]]
} -result {1 {} {apc: the LEF of inv_1 has pins {A VDD VSS VNW VPW}; the cell table has {A Y VDD VSS VNW VPW}} 0}

test verdicts-5b {the ports of a netlist's .subckt line, continuations joined; none is an error} -setup {
    set net [makeFile ".subckt inv_1 A Y VDD\n+ VSS VNW VPW w=1\nX0 Y A VSS VPW sg13_lv_nmos\n.ends" net.spice]
} -body {
    list [apc::netlist_ports $net inv_1] [catch {apc::netlist_ports $net inv_2} message] \
        [string match "apc: * has no .subckt inv_2" $message]
} -result {{A Y VDD VSS VNW VPW} 1 1}

# 6. Publishing: two runs at once never nest one folder in the other.
test verdicts-6 {two processes publishing 20 times each into one target: one whole run, no nesting, nothing left aside} -setup {
    set base [makeDirectory publish]
    set target [file join $base build views cell]
    set script [makeFile {
        lassign $argv lib base who
        lappend auto_path $lib
        package require apc
        for {set i 0} {$i < 20} {incr i} {
            set tmp [file join $base tmp-$who-$i]
            file mkdir $tmp
            set f [open [file join $tmp $who] w]; puts $f $i; close $f
            apc::publish $tmp [file join $base build views cell]
        }
    } publish.tcl]
} -body {
    set a [open "|tclsh $script [file join $root lib] $base a 2>@1"]
    set b [open "|tclsh $script [file join $root lib] $base b 2>@1"]
    set out [string trim "[read $a][read $b]"]
    catch {close $a} e1
    catch {close $b} e2
    set out [string trim "$out $e1 $e2"]
    list $out [llength [glob -nocomplain -directory $target *]] \
        [glob -nocomplain -types d -directory $target *] \
        [lsort [glob -nocomplain -tails -directory [file dirname $target] *]]
} -result {{} 1 {} cell}

# 7. An unwritable build/ keeps the verdict; a tool that can't start says why.
test verdicts-7 {build/check can't be made: the verdict first, then one line, exit 1} -setup {
    set dir [copy_project]
    file mkdir [file join $dir build]
    close [open [file join $dir build check] w]
} -body {
    lassign [apc_in $dir check tap_1] code out err
    list $code $out [string match "apc: cannot write build/check/tap_1 (*); the run's files stay in *" $err] \
        [llength [split $err \n]]
} -result {1 {apc check tap_1: DRC clean; LVS match (ports only: no device)} 1 1}

test verdicts-7b {magic not on PATH, and PYTHON_EXE naming no file: the exec error in the message} -setup {
    set dir [copy_project]
    set saved [list $::env(PATH) [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]]
} -body {
    set ::env(PATH) [join [lmap p [split $::env(PATH) :] {expr {[file executable [file join $p magic]] ? [continue] : $p}}] :]
    lassign [apc_in $dir views tap_1] c1 - e1
    set ::env(PATH) [lindex $saved 0]
    set ::env(PYTHON_EXE) /nonexistent/python3
    lassign [apc_in $dir check tap_1] c2 - e2
    list $c1 [string match {apc: Magic (gds.tcl) failed: magic did not start (couldn't execute "magic": no such file or directory); see *} $e1] \
        $c2 [string match {apc: KLayout DRC failed: /nonexistent/python3 did not start (couldn't execute "/nonexistent/python3": no such file or directory); see *} $e2]
} -cleanup {
    lassign $saved ::env(PATH) python
    if {$python eq ""} { unset -nocomplain ::env(PYTHON_EXE) } else { set ::env(PYTHON_EXE) $python }
} -result {1 1 1 1}

# 8. Subcircuit calls.
test verdicts-8 {an X card calling a subcircuit of the same file: read as nets, subcircuit, parameters; check matches} -setup {
    set dir [copy_project]
    file copy -force [file join $cases buf_4_calls_stage.cdl] [file join $dir cells buf_4 buf_4.cdl]
} -body {
    set found [apc::read_cdl [file join $cases buf_4_calls_stage.cdl] buf_4]
    list [dict get $found calls] [lindex [dict get $found devices] 0] [apc_in $dir check buf_4]
} -result {stage {X0 stage {A a_n VDD VSS VNW VPW} {}} {0 {apc check buf_4: DRC clean; LVS match} {}}}

test verdicts-8c {an X card calling inv_1 from cells/inv_1/inv_1.cdl: netgen reads it, and its 1.12 um PMOS against buf_4's 1.16 um is named} -setup {
    set dir [copy_project]
    file copy -force [file join $cases buf_4_calls_inv_1.cdl] [file join $dir cells buf_4 buf_4.cdl]
} -body {
    list [dict get [apc::read_cdl [file join $cases buf_4_calls_inv_1.cdl] buf_4] calls] [apc_in $dir check buf_4]
} -result {inv_1 {1 {apc check buf_4: DRC clean; LVS mismatch (property errors: inv_1/MP0 w 1.16e-06 in the layout, 1.12e-06 in the schematic), see build/check/buf_4/lvs/lvs.report} {}}}

test verdicts-8b {an X card calling a subcircuit defined nowhere: exit 2, one line} -setup {
    set dir [copy_project]
    file copy -force [file join $cases buf_4_calls_unknown.cdl] [file join $dir cells buf_4 buf_4.cdl]
} -body {
    apc_in $dir check buf_4
} -result {2 {} {apc: buf_4.cdl line 4: 'X0' calls nosuch_1, a subcircuit neither in buf_4.cdl nor in cells/nosuch_1/nosuch_1.cdl}}

finish
