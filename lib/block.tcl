# apc block: OpenROAD places and routes block/apc_block.v on rows of apc_site
# (scripts/block/block.tcl), Magic writes its GDS from the DEF and the cells' .mag
# (scripts/magic/block.tcl), KLayout draws a picture of it (scripts/picture.py).
# Writes build/block/: apc_block.odb, .def, .gds, block.png and the logs.

namespace eval apc {
    variable block_top apc_block
    # The router's threads: the machine kind's two cores.
    variable block_threads 2
}

# Every file the block reads, in the order OpenROAD reads them: the kit's technology LEF,
# the site, the LEF of every drawn cell, the typ Liberty and the top's Verilog. A missing one
# is a refusal naming it.
proc apc::block_inputs {} {
    variable block_top
    set lefs [list [kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef] [path template site.lef]]
    foreach cell [drawn] {
        lappend lefs [path views lef $cell.lef]
    }
    set lib [path views lib [library_name typ].lib]
    set verilog [path block $block_top.v]
    foreach file [list {*}$lefs $lib $verilog] {
        if {![file readable $file]} {
            refuse "block: missing [relative $file]"
        }
    }
    return [dict create lefs $lefs lib $lib verilog $verilog]
}

# The row cells that the top's Verilog must name: every drawn cell with a function (logic and
# tie); the tap and the fill cells are placed by the script. Returns the ones it does not name.
proc apc::block_missing {verilog} {
    set f [open $verilog]
    set text [read $f]
    close $f
    # Comments name cells too; only instances count.
    regsub -all {//[^\n]*} $text "" text
    regsub -all {/\*.*?\*/} $text "" text
    set named [dict create]
    foreach {- master} [regexp -all -inline -line {^\s*(\w+)\s+\w+\s*\(} $text] {
        dict set named $master 1
    }
    set missing {}
    foreach cell [drawn] {
        if {[dict get [cell $cell] kind] in {logic tie} && ![dict exists $named $cell]} {
            lappend missing $cell
        }
    }
    return $missing
}

# The violations that TritonRoute left: the count of its last "Number of violations" line in
# the OpenROAD log (one a routing iteration). A log with no such line, or a count that is no
# whole number, is an error, never a zero.
proc apc::route_violations {log} {
    set text [read_text $log {OpenROAD log}]
    set lines [regexp -all -inline -line {Number of violations\s*=.*$} $text]
    if {![llength $lines]} {
        return -code error -errorcode {APC TOOL} "apc: $log has no 'Number of violations' line of the detailed router"
    }
    set last [lindex $lines end]
    if {![regexp {^Number of violations\s*=\s*(\d+)\.?\s*$} $last - count]} {
        return -code error -errorcode {APC TOOL} "apc: cannot read '$last' in $log"
    }
    return $count
}

proc apc::cmd_block {args} {
    variable block_top
    variable block_threads
    if {[llength $args]} {
        refuse "usage: tclsh apc.tcl block"
    }
    set inputs [block_inputs]
    set missing [block_missing [dict get $inputs verilog]]
    if {[llength $missing]} {
        refuse "block: block/$block_top.v names no instance of [join $missing {, }]; the block must hold every drawn row cell"
    }
    set target [path build block]
    set tmp [scratch $target]
    set log [file join $tmp openroad.log]
    run_logged "OpenROAD (scripts/block/block.tcl)" \
        [list openroad -no_init -no_splash -exit [path scripts block block.tcl]] \
        [list APC_ROOT [path] APC_OUT $tmp APC_THREADS $block_threads \
            APC_LEFS [dict get $inputs lefs] APC_LIB [dict get $inputs lib] \
            APC_VERILOG [dict get $inputs verilog] APC_TOP $block_top] \
        $log "^APC BLOCK $block_top\$"
    set violations [route_violations $log]
    if {$violations} {
        return -code error -errorcode {APC TOOL} \
            "apc: the routed block has $violations route DRC violations; see [file join $tmp route_drc.rpt]"
    }
    magic block.tcl $block_top $tmp [file join $tmp magic.log]
    picture [file join $tmp $block_top.gds] $block_top [file join $tmp block.png] [file join $tmp picture.log]
    publish $tmp $target
    puts "apc block: build/block/ holds $block_top.odb $block_top.def $block_top.gds block.png"
    return 0
}

# A PNG of one GDS cell with the kit's layer colours, by KLayout in batch mode.
proc apc::picture {gds top png log} {
    run_logged "KLayout (scripts/picture.py)" \
        [list klayout -b -nc -rd gds=$gds -rd top=$top -rd png=$png \
            -rd lyp=[kit libs.tech klayout tech sg13g2.lyp] -r [path scripts picture.py]] \
        {} $log "^APC PICTURE $top\$"
}
