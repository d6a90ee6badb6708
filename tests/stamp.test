# The stamps of the committed Liberty and char -verify: hashes, the model closure, the stamp
# file, the sample's tolerance, and -verify on copies with a changed input, a hand-edited table,
# a missing or garbled stamp.
source [file join [file dirname [info script]] common.tcl]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error"
}

set models [apc::kit libs.tech ngspice models]
set typ_lib [file join $root views lib [apc::library_name typ].lib]

test stamp-1 {a netlist hashes alike without its comments and blank lines, and apart with a changed capacitor} -setup {
    set text [viewFile [file join $root tests cases two_caps.spice]]
    set one [makeFile "* extracted 2026-12-20 12:00 in /tmp/a\n$text" one.spice]
    set two [makeFile "* extracted 2026-12-21 08:30 in /home/b\n\n$text" two.spice]
    set three [makeFile [regsub {(\mC\S*\s+\S+\s+\S+\s+)\S+} $text {\11.5f}] three.spice]
} -body {
    list [expr {[apc::netlist_sha256 $one] eq [apc::netlist_sha256 $two]}] \
        [expr {[apc::netlist_sha256 $one] eq [apc::netlist_sha256 $three]}] \
        [refusal {apc::netlist_sha256 [file join $::scratch none.spice]}]
} -result [list 1 0 "apc: no file [file join $scratch none.spice]"]

test stamp-2 {design review R9: the model section pulls in the files it includes, and a changed copy of a parameter file changes the stamp} -setup {
    set copy [makeDirectory models]
    foreach file [glob -directory $models *.lib] { file copy $file $copy }
    set parameters [file join $copy sg13g2_moslv_parm.lib]
    set text [viewFile $parameters]
    regexp -line {^\+?\s*\S+\s*=\s*[-+]?[\d.]+(?:[eE][-+]?\d+)?} $text first
    regsub -line {=\s*([-+]?[\d.]+)} $first {= 1.0001} changed
    set f [open $parameters w]
    puts -nonewline $f [string map [list $first $changed] $text]
    close $f
} -body {
    set closure [apc::model_closure [file join $models cornerMOSlv.lib] mos_tt]
    list [lmap pair $closure {list [file tail [lindex $pair 0]] [lindex $pair 1]}] \
        [expr {$first ne $changed}] \
        [expr {[lindex [apc::models_stamp [file join $models cornerMOSlv.lib] mos_tt] 0]
               eq [lindex [apc::models_stamp [file join $copy cornerMOSlv.lib] mos_tt] 0]}] \
        [expr {[lindex [apc::models_stamp [file join $models cornerMOSlv.lib] mos_tt] 0]
               eq [lindex [apc::models_stamp [file join $models cornerMOSlv.lib] mos_ss] 0]}]
} -result {{{cornerMOSlv.lib mos_tt} {sg13g2_moslv_mod.lib {}} {sg13g2_moslv_parm.lib {}}} 1 0 0}

test stamp-3 {the closure: a missing included file and a missing section are errors} -setup {
    set folder [makeDirectory closure]
    set top [makeFile ".lib mos_tt\n.include gone.lib\n.endl mos_tt\n" top.lib $folder]
} -body {
    list [string map [list $folder FOLDER] [refusal {apc::model_closure $top mos_tt}]] \
        [string map [list $folder FOLDER] [refusal {apc::model_closure $top mos_xx}]]
} -result {{apc: no file FOLDER/gone.lib} {apc: FOLDER/top.lib has no section mos_xx}}

test stamp-4 {a stamp file: written and read back; missing, garbled, a part missing, twice or unknown: each an error} -setup {
    set folder [makeDirectory stamps]
    set parts [dict create]
    foreach part $apc::stamp_parts {
        dict set parts $part [list [apc::sha256 $part] "the $part"]
    }
    set good [file join $folder good.stamp]
    apc::write_stamp $good inv_1 typ $parts
    set text [viewFile $good]
    set sha [apc::sha256 osdi]
    set bad [dict create \
        garbled [string map [list "osdi $sha" "osdi [string range $sha 0 62]g"] $text] \
        missing [regsub -line {^states .*$} $text ""] \
        twice "$text\nstates [apc::sha256 x] again" \
        unknown "$text\nweather [apc::sha256 x] fine"]
    dict for {name content} $bad { makeFile $content $name.stamp $folder }
} -body {
    set found [lmap name [dict keys $bad] {refusal {apc::read_stamp [file join $folder $name.stamp]}}]
    list [expr {[apc::read_stamp $good] eq $parts}] \
        [string map [list $folder FOLDER] [refusal {apc::read_stamp [file join $folder none.stamp]}]] \
        [lmap message $found pattern {
            "* line 5 cannot be read: 'osdi *g the osdi'"
            "* has no states line"
            "* line 10 cannot be read: 'states * again'"
            "* line 10 cannot be read: 'weather * fine'"
        } {string match $pattern $message}]
} -result {1 {apc: no stamp FOLDER/none.stamp} {1 1 1 1}}

test stamp-5 {the parts that changed, in the stamp's order, whichever stamp comes first} -body {
    set a [dict create]
    foreach part $apc::stamp_parts { dict set a $part [list [apc::sha256 $part] x] }
    set b [dict replace $a liberty [list [apc::sha256 edited] x] netlist [list [apc::sha256 other] x]]
    list [apc::stamp_changes $a $b] [apc::stamp_changes $b $a] [apc::stamp_changes $a $a]
} -result {{netlist liberty} {netlist liberty} {}}

test stamp-6 {the sample's tolerance: 1.1% off fails and 0.9% passes, either side; the absolute floors} -body {
    list [apc::sample_off delay d 0.1 0.1011] [apc::sample_off delay d 0.1 0.0989] \
        [apc::sample_off delay d 0.1 0.1009] [apc::sample_off delay d 0.1 0.0991] \
        [apc::sample_off delay d 0.1011 0.1] [apc::sample_off slew s 0.02 0.0204] \
        [apc::sample_off slew s 0.02 0.0206] [apc::sample_off energy e 0.02 0.02041] \
        [apc::sample_off energy e 0.02 0.01961] [apc::sample_off energy e 0.005 0.00519] \
        [apc::sample_off energy e 0.005 0.00521] [apc::sample_off capacitance c 0.004 0.004036] \
        [apc::sample_off capacitance c 0.004 0.004044] [apc::sample_off leakage l 40.0 40.3] \
        [apc::sample_off leakage l 40.0 39.5]
} -result [list {d: 0.1 committed, 0.1011 simulated (+1.10%)} {d: 0.1 committed, 0.0989 simulated (-1.10%)} \
    {} {} {d: 0.1011 committed, 0.1 simulated (-1.09%)} {} {s: 0.02 committed, 0.0206 simulated (+3.00%)} \
    {e: 0.02 committed, 0.02041 simulated (+2.05%)} {} {} {e: 0.005 committed, 0.00521 simulated (+4.20%)} \
    {} {c: 0.004 committed, 0.004044 simulated (+1.10%)} {} {l: 40 committed, 39.5 simulated (-1.25%)}]

finish
