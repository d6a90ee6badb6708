# apc.tcl block: its refusals, the cells its Verilog must name, and the reading of the router's
# violation count. The run itself is `make block`; signoff's routed check judges its result.
source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases block]

test block-1 {a missing cell LEF: exit 2, one line naming it, nothing written} -setup {
    set dir [copy_project]
    file delete [file join $dir views lef inv_1.lef]
} -body {
    list {*}[apc_in $dir block] [file exists [file join $dir build]]
} -result {2 {} {apc: block: missing views/lef/inv_1.lef} 0}

test block-2 {a missing Verilog top: exit 2, one line naming it, nothing written} -setup {
    set dir [copy_project]
    file delete [file join $dir block apc_block.v]
} -body {
    list {*}[apc_in $dir block] [file exists [file join $dir build]]
} -result {2 {} {apc: block: missing block/apc_block.v} 0}

test block-3 {block takes no argument} -setup {
    set dir [copy_project]
} -body {
    apc_in $dir block inv_1
} -result {2 {} {apc: usage: tclsh apc.tcl block}}

test block-4 {the committed top names every drawn cell with a function} -body {
    list [apc::block_missing [file join $root block apc_block.v]] \
        [lsort [lmap c [apc::drawn] {expr {[dict get [apc::cell $c] kind] in {logic tie} ? $c : [continue]}}]]
} -result {{} {buf_4 fa_1 ha_1 inv_1 tiehi tielo xnor2_1 xor2_1}}

test block-5 {a top without tielo (named only in a comment) misses it, and block refuses it} -setup {
    set dir [copy_project]
    file copy -force [file join $cases apc_block_no_tielo.v] [file join $dir block apc_block.v]
} -body {
    list [apc::block_missing [file join $cases apc_block_no_tielo.v]] {*}[apc_in $dir block] \
        [file exists [file join $dir build]]
} -result {tielo 2 {} {apc: block: block/apc_block.v names no instance of tielo; the block must hold every drawn row cell} 0}

# The OpenROAD script refuses on its own too, when run without apc.tcl and an input is missing.
foreach {n what} {6 lef 7 verilog} {
    test block-$n "the OpenROAD script alone: a missing $what is one line, exit 2" -setup {
        set out [makeDirectory or-$n]
        set env(APC_ROOT) $root
        set env(APC_OUT) $out
        set env(APC_LEFS) [list [file join $root template site.lef]]
        set env(APC_LIB) [file join $root views lib [apc::library_name typ].lib]
        set env(APC_VERILOG) [file join $root block apc_block.v]
        set env(APC_TOP) apc_block
        set env(APC_THREADS) 1
        set missing [file join $out none.[expr {$what eq "lef" ? "lef" : "v"}]]
        if {$what eq "lef"} {
            lappend env(APC_LEFS) $missing
        } else {
            set env(APC_VERILOG) $missing
        }
    } -body {
        set log [makeFile {} or-$n.log]
        set code [catch {exec openroad -no_init -no_splash -exit [file join $root scripts block block.tcl] \
                             < /dev/null > $log 2>@1} - options]
        list [lindex [dict get $options -errorcode] end] [string trim [viewFile $log]] [glob -nocomplain -directory $out *]
    } -cleanup {
        foreach key {APC_ROOT APC_OUT APC_LEFS APC_LIB APC_VERILOG APC_TOP APC_THREADS} { unset env($key) }
    } -result [list 2 "apc block: missing input [file join [makeDirectory or-$n] none.[expr {$what eq "lef" ? "lef" : "v"}]]" {}]
}

# The router's count is its last iteration's, whether earlier ones were higher or lower.
test block-8 {route violations: the last count, in both orders} -body {
    list [apc::route_violations [file join $cases route_3_then_0.txt]] \
        [apc::route_violations [file join $cases route_0_then_3.txt]]
} -result {0 3}

test block-10 {route violations: a single one left is counted, not read as none} -body {
    apc::route_violations [file join $cases route_1.txt]
} -result 1

test block-9 {route violations: no count, a garbled count or no log is an error} -body {
    lmap name {route_no_count.txt route_garbled.txt none.txt} {
        list [catch {apc::route_violations [file join $cases $name]} message] \
            [regsub -all {/\S+/} $message {.../}]
    }
} -result {{1 {apc: .../route_no_count.txt has no 'Number of violations' line of the detailed router}} {1 {apc: cannot read 'Number of violations = many.' in .../route_garbled.txt}} {1 {apc: no OpenROAD log .../none.txt}}}

finish
