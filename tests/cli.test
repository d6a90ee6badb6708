# apc.tcl's calls and refusals: a bad call is one line on stderr, exit 2, and nothing written;
# a tool that fails names its log, exits 1, and leaves build/ as it was.
source [file join [file dirname [info script]] common.tcl]

set dir [copy_project]

test cli-1 {help lists the commands} -body {
    lassign [apc_in $dir help] code out
    list $code [regexp {views CELL} $out] [regexp {check CELL} $out]
} -result {0 1 1}

test cli-2 {help on one command} -body {
    lassign [apc_in $dir help check] code out
    list $code [string match "tclsh apc.tcl check CELL*" $out]
} -result {0 1}

test cli-3 {an unknown command: exit 2, one line} -body {
    apc_in $dir frobnicate inv_1
} -result {2 {} {apc: unknown command 'frobnicate'; 'tclsh apc.tcl help' lists them}}

foreach command {views check} {
    test cli-4-$command "$command: an unknown cell, exit 2, nothing written" -body {
        list {*}[apc_in $dir $command cmp99_1] [file exists [file join $dir build]]
    } -result {2 {} {apc: unknown cell cmp99_1 (not in cells/cells.tcl)} 0}

    test cli-5-$command "$command: a cell of the table with no .mag yet" -body {
        list {*}[apc_in $dir $command cmp42_1] [file exists [file join $dir build]]
    } -result {2 {} {apc: missing cmp42_1.mag for cmp42_1 (looked for cells/cmp42_1/cmp42_1.mag)} 0}

    test cli-6-$command "$command: no cell, or two" -body {
        list [lindex [apc_in $dir $command] 0] [lindex [apc_in $dir $command inv_1 tap_1] 0] \
            [lindex [apc_in $dir $command -x] 2] [file exists [file join $dir build]]
    } -result [list 2 2 "apc: usage: tclsh apc.tcl $command CELL" 0]
}

test cli-7 {a garbled CDL: exit 2, naming the line} -setup {
    set bad [copy_project]
    file copy -force [file join $root tests cases garbled_inv_1.cdl] [file join $bad cells inv_1 inv_1.cdl]
} -body {
    list {*}[apc_in $bad check inv_1] [file exists [file join $bad build]]
} -result {2 {} {apc: inv_1.cdl line 3: cannot read 'MN0 Y A'} 0}

test cli-8 {a CDL whose ports are not the table's order: exit 2} -setup {
    set bad [copy_project]
    file copy -force [file join $root tests cases swapped_ports_inv_1.cdl] [file join $bad cells inv_1 inv_1.cdl]
} -body {
    list {*}[apc_in $bad views inv_1] [file exists [file join $bad build]]
} -result {2 {} {apc: cells/inv_1/inv_1.cdl has ports {Y A VDD VSS VNW VPW}; the cell table has {A Y VDD VSS VNW VPW}} 0}

test cli-9 {a CDL with no subcircuit of the cell: exit 2} -setup {
    set bad [copy_project]
    set f [open [file join $bad cells inv_1 inv_1.cdl] w]
    puts $f ".SUBCKT other A Y VDD VSS VNW VPW\n.ENDS"
    close $f
} -body {
    lrange [apc_in $bad check inv_1] 0 end
} -result {2 {} {apc: inv_1.cdl has no .SUBCKT inv_1}}

test cli-10 {a tool that fails: exit 1, its log named, build/ as it was} -setup {
    set bad [copy_project]
    file mkdir [file join $bad build views inv_1]
    set f [open [file join $bad build views inv_1 old] w]; puts $f kept; close $f
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $bad nokit]
} -body {
    lassign [apc_in $bad views inv_1] code out err
    regexp {see (\S+)} $err - log
    list $code [string match "apc: Magic (gds.tcl) failed: Magic runs technology *, not ihp-sg13g2; is PDK_ROOT right?; see *" $err] [file exists $log] \
        [lsort [glob -tails -directory [file join $bad build] */*/*]]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 1 1 views/inv_1/old}

test cli-11 {views writes the four views of a cell} -body {
    lassign [apc_in $dir views inv_1] code out
    list $code [lsort [glob -tails -directory [file join $dir build views inv_1] inv_1.*]]
} -result {0 {inv_1.gds inv_1.lef inv_1.spice inv_1.v}}

test cli-12 {views of a cell with arcs and no typ Liberty in views/lib: exit 2, nothing written} -body {
    set bare [copy_project]
    file delete [file join $bare views lib [apc::library_name typ].lib]
    list {*}[apc_in $bare views inv_1] [file exists [file join $bare build]]
} -result [list 2 {} "apc: no typ Liberty of inv_1 in views/lib/[apc::library_name typ].lib; run make lib" 0]

test cli-12b {views of a cell that the typ Liberty has no group of: exit 2, nothing written} -body {
    set bare [copy_project]
    set file [file join $bare views lib [apc::library_name typ].lib]
    set text [string map {"cell (inv_1) \{" "cell (inv_1_old) \{"} [viewFile $file]]
    set f [open $file w]; puts -nonewline $f $text; close $f
    list {*}[apc_in $bare views inv_1] [file exists [file join $bare build]]
} -result [list 2 {} "apc: no typ Liberty of inv_1 in views/lib/[apc::library_name typ].lib; run make lib" 0]

test cli-13 {char takes only typ and slow: any other corner, exit 2, one line naming it, nothing written} -body {
    set bare [copy_project]
    list {*}[apc_in $bare char inv_1 -corners {typ fast}] {*}[apc_in $bare char inv_1 -corners ff] \
        [file exists [file join $bare build]]
} -result {2 {} {apc: unknown corner 'fast'; char takes typ and slow} 2 {} {apc: unknown corner 'ff'; char takes typ and slow} 0}

test cli-14 {char: an unknown cell, a cell with no .mag, an unknown option, no cell, -search with -verify} -body {
    set bare [copy_project]
    list [apc_in $bare char cmp99_1] [apc_in $bare char cmp42_1] [lindex [apc_in $bare char inv_1 -fast] 2] \
        [lindex [apc_in $bare char] 2] [lindex [apc_in $bare char inv_1 -corners] 2] \
        [apc_in $bare char inv_1 -search -verify] [file exists [file join $bare build]]
} -result [list {2 {} {apc: unknown cell cmp99_1 (not in cells/cells.tcl)}} \
    {2 {} {apc: missing cmp42_1.mag for cmp42_1 (looked for cells/cmp42_1/cmp42_1.mag)}} \
    {apc: usage: tclsh apc.tcl char CELL ?-corners {typ slow}? ?-search | -verify?} \
    {apc: usage: tclsh apc.tcl char CELL ?-corners {typ slow}? ?-search | -verify?} \
    {apc: usage: tclsh apc.tcl char CELL ?-corners {typ slow}? ?-search | -verify?} \
    {2 {} {apc: usage: tclsh apc.tcl char CELL ?-corners {typ slow}? ?-search | -verify?}} 0]

test cli-15 {char -search on a cell whose arcs have one state each: exit 2, nothing written} -body {
    set bare [copy_project]
    list {*}[apc_in $bare char inv_1 -search] [file exists [file join $bare build]] [file exists [file join $bare cells inv_1 states.tcl]]
} -result {2 {} {apc: inv_1 has no arc with more than one side state of a sense, so there is nothing to search} 0 0}

test cli-16 {char with a garbled states.tcl: exit 2, naming it, nothing written} -body {
    set bare [copy_project]
    set f [open [file join $bare cells inv_1 states.tcl] w]
    puts $f "set states \{A,Y \{\{\}\}"
    close $f
    lassign [apc_in $bare char inv_1 -corners typ] code out err
    list $code [string match "apc: */cells/inv_1/states.tcl cannot be read: missing close-brace; run tclsh apc.tcl char inv_1 -search" $err] [file exists [file join $bare build]]
} -result {2 1 0}

finish
