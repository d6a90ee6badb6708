# The row template: site.lef and template.tcl agree, every drawn cell sits on the site, every
# .mag is what its draw.tcl draws, and tap_1 gives the power grid a way onto VDD and VSS
# (second review, case 1: a Via1 on a rail lands on the VNW or VPW line).
source [file join [file dirname [info script]] common.tcl]
source [file join $root template template.tcl]

proc overlaps {a b} {
    lassign $a - ax1 ay1 ax2 ay2
    lassign $b - bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}

# The Metal2 shapes of a pin that touch no Metal2 shape of the other nets given.
proc free_metal2 {pins pin others} {
    set free {}
    foreach shape [dict get $pins $pin shapes] {
        if {[lindex $shape 0] ne "Metal2"} continue
        set clear 1
        foreach other $others {
            foreach theirs [dict get $pins $other shapes] {
                if {[lindex $theirs 0] eq "Metal2" && [overlaps $shape $theirs]} { set clear 0 }
            }
        }
        if {$clear} { lappend free $shape }
    }
    return $free
}

test template-1 {site.lef: SITE apc_site, CLASS CORE, SYMMETRY Y, the template's size} -body {
    set text [viewFile [file join $root template site.lef]]
    list [regexp {SITE apc_site\s+CLASS CORE ;\s+SYMMETRY Y ;\s+SIZE (\S+) BY (\S+) ;} $text - w h] \
        [expr {$w == [apc::template::get site_width]}] [expr {$h == [apc::template::get height]}]
} -result {1 1 1}

test template-2 {every drawn cell: SITE apc_site, the row's height, a whole number of sites} -body {
    set odd {}
    foreach cell [apc::drawn] {
        set text [viewFile [file join $root views lef $cell.lef]]
        regexp {SIZE (\S+) BY (\S+) ;} $text - w h
        set sites [expr {$w / [apc::template::get site_width]}]
        if {![regexp {SITE apc_site ;} $text] || $h != [apc::template::get height]
            || abs($sites - round($sites)) > 1e-6} { lappend odd $cell }
    }
    set odd
} -result {}

test template-3 {every .mag is what its cells/CELL/draw.tcl draws} -body {
    set dir [copy_project]
    set odd {}
    foreach cell [apc::drawn] {
        file delete [file join $dir cells $cell $cell.mag]
    }
    exec make -s -C $dir layouts
    foreach cell [apc::drawn] {
        if {[viewFile [file join $dir cells $cell $cell.mag]] ne [viewFile [file join $root cells $cell $cell.mag]]} {
            lappend odd $cell
        }
    }
    set odd
} -result {}

test template-4 {case 1 holds: a Via1 anywhere on inv_1's rails lands on a VNW or VPW line} -body {
    set pins [apc::read_lef [file join $root views lef inv_1.lef] inv_1]
    set landed {}
    foreach {rail line} {VDD VNW VSS VPW} {
        foreach shape [dict get $pins $rail shapes] {
            lassign $shape layer x1 y1 x2 y2
            if {$layer ne "Metal1" || $x1 > 0 || $x2 < 1.92} continue
            foreach theirs [dict get $pins $line shapes] {
                lassign $theirs layer2 lx1 ly1 lx2 ly2
                if {$layer2 eq "Metal2" && $ly1 <= $y1 && $ly2 >= $y2} { lappend landed $rail }
            }
        }
    }
    list $landed [free_metal2 $pins VDD {VNW VPW VSS}] [free_metal2 $pins VSS {VNW VPW VDD}]
} -result {{VDD VSS} {} {}}

test template-5 {tap_1 gives VDD and VSS a Metal2 pad clear of the lines, on Metal2 tracks 0.96 apart} -body {
    set pins [apc::read_lef [file join $root views lef tap_1.lef] tap_1]
    set centres {}
    foreach {net others} {VDD {VNW VPW VSS} VSS {VNW VPW VDD}} {
        foreach shape [free_metal2 $pins $net $others] {
            lassign $shape - x1 y1 x2 y2
            lappend centres $net [format %.2f [expr {($x1 + $x2) / 2}]] [format %.2f [expr {$y2 - $y1}]]
        }
    }
    set centres
} -result {VDD 0.48 0.70 VSS 1.44 0.70}

test template-6 {the tap pitch leaves room under the rails' electromigration bound (docs/template.md)} -body {
    # Metal1 carries 1 mA per um of width (the kit's technology LEF, DCCURRENTDENSITY); the
    # bound in docs/template.md is a tap pitch of 200 um at 1.5 uA per um of row.
    set bound [expr {1.0e-3 * [apc::template::get rail_w] / 1.5e-6}]
    list [format %.0f $bound] [expr {[apc::template::get tap_pitch] <= $bound / 4}]
} -result {200 1}

finish
