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

# Raise the first reference temperature (tr = 27.0) of a copy of sg13g2_moslv_parm.lib to 27.5.
proc change_parameter {file} {
    set text [viewFile $file]
    if {![regexp {\mtr(\s*=\s*)27\.0\M} $text first equals]} {
        error "no tr = 27.0 in $file"
    }
    set f [open $file w]
    puts $f [regsub {\mtr\s*=\s*27\.0\M} $text "tr${equals}27.5"]
    close $f
}

test stamp-2 {design review R9: the model section pulls in the files it includes, and a changed copy of a parameter file changes the stamp} -setup {
    set copy [makeDirectory models]
    foreach file [glob -directory $models *.lib] { file copy $file $copy }
    change_parameter [file join $copy sg13g2_moslv_parm.lib]
} -body {
    set closure [apc::model_closure [file join $models cornerMOSlv.lib] mos_tt]
    list [lmap pair $closure {list [file tail [lindex $pair 0]] [lindex $pair 1]}] \
        [expr {[lindex [apc::models_stamp [file join $models cornerMOSlv.lib] mos_tt] 0]
               eq [lindex [apc::models_stamp [file join $copy cornerMOSlv.lib] mos_tt] 0]}] \
        [expr {[lindex [apc::models_stamp [file join $models cornerMOSlv.lib] mos_tt] 0]
               eq [lindex [apc::models_stamp [file join $models cornerMOSlv.lib] mos_ss] 0]}]
} -result {{{cornerMOSlv.lib mos_tt} {sg13g2_moslv_mod.lib {}} {sg13g2_moslv_parm.lib {}}} 0 0}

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

# --- char -verify on copies of the project ---

# A kit of links to the installed one, but for a copy of the ngspice models folder whose
# parameter file has tr raised (change_parameter).
proc changed_kit {} {
    set kit [makeDirectory kit]
    mirror [apc::kit] [file join $kit ihp-sg13g2] {libs.tech ngspice models}
    change_parameter [file join $kit ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_parm.lib]
    return $kit
}

# Link every entry of from into to, but follow the path keep (a list of names) with folders of
# links down to its last name, which is copied.
proc mirror {from to keep} {
    file mkdir $to
    foreach name [glob -nocomplain -tails -directory $from *] {
        if {$name ne [lindex $keep 0]} {
            file link -symbolic [file join $to $name] [file join $from $name]
        } elseif {[llength $keep] == 1} {
            file copy [file join $from $name] [file join $to $name]
        } else {
            mirror [file join $from $name] [file join $to $name] [lrange $keep 1 end]
        }
    }
}

test stamp-7 {-verify on a clean copy: the stamp holds and every sampled value lies within tolerance} -setup {
    set dir [copy_project]
} -body {
    lassign [apc_in $dir char inv_1 -corners typ -verify] code out err
    list $code [string match "apc char inv_1 typ -verify: the stamp holds and * sampled values lie within tolerance; build/verify/inv_1/typ/report.txt" $out] $err \
        [file exists [file join $dir build verify inv_1 typ report.txt]]
} -result {0 1 {} 1}

test stamp-8 {design review R9: a kit whose parameter file changed fails -verify, naming the models part and make lib} -setup {
    set dir [copy_project]
    set kit [changed_kit]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $kit
} -body {
    lassign [apc_in $dir char inv_1 -corners typ -verify] code out err
    list $code [string match "apc: inv_1 at typ: the stamp views/lib/stamps/inv_1.typ.stamp differs in models (*); run make lib" $err] \
        [file exists [file join $dir build verify]]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 1 0}

test stamp-9 {design review R2: one table value changed outside make lib, in a copy of views/lib, fails -verify, naming the liberty part} -setup {
    set dir [copy_project]
    exec patch -s -p1 -d $dir < [file join $root tests faults lib_typ_inv_1_cell_rise.patch]
} -body {
    lassign [apc_in $dir char inv_1 -corners typ -verify] code out err
    list $code [string match "apc: inv_1 at typ: the stamp * differs in liberty (cell group in [apc::library_name typ].lib); run make lib" $err]
} -result {1 1}

test stamp-10 {a changed layout (the Metal1 sliver beside A) changes the extracted netlist, which fails -verify} -setup {
    set dir [copy_project]
    plant $dir inv_1_metal1_sliver
} -body {
    lassign [apc_in $dir char inv_1 -corners slow -verify] code out err
    list $code [string match "apc: inv_1 at slow: the stamp * differs in netlist (*); run make lib" $err]
} -result {1 1}

test stamp-11 {a missing stamp and a garbled one fail -verify} -setup {
    set dir [copy_project]
    file delete [file join $dir views lib stamps inv_1.typ.stamp]
    set stamp [file join $dir views lib stamps buf_4.typ.stamp]
    set text [viewFile $stamp]
    set f [open $stamp w]
    puts $f [regsub -line {^(osdi \S+) } $text {\1x }]
    close $f
} -body {
    lassign [apc_in $dir char inv_1 -corners typ -verify] c1 - e1
    lassign [apc_in $dir char buf_4 -corners typ -verify] c2 - e2
    list $c1 $e1 $c2 [string match "apc: views/lib/stamps/buf_4.typ.stamp line * cannot be read: 'osdi *x psp103.osdi'" $e2]
} -result {1 {apc: no stamp views/lib/stamps/inv_1.typ.stamp} 1 1}

test stamp-12 {the sample beside the committed cell: equal values pass, one 1.1% off is named, a group missing from the Liberty is named} -setup {
    set committed [apc::read_cell $typ_lib xor2_1]
    set entry [apc::cell xor2_1]
    set runs [apc::table_runs $entry {} $apc::sample_points]
    set indices {0 24 48}

    # Sampled tables that hold the committed values at the sample's points.
    set sampled [dict create loads [apc::loads_of $entry] pins {} arcs {} leakage {}]
    foreach pin {A B} {
        dict set sampled pins $pin [dict create rise [dict get $committed pins $pin rise_capacitance] fall [dict get $committed pins $pin fall_capacitance]]
    }
    foreach pair [dict get $committed leakage] {
        lassign $pair when value
        lappend vectors [list [list A [expr {[string match *!A* $when] ? 0 : 1}] B [expr {[string match *!B* $when] ? 0 : 1}]] $value]
    }
    dict set sampled leakage $vectors
    proc group_of {committed input when} {
        set group [dict create]
        foreach t [dict get $committed timing] {
            if {[dict get $t related] eq $input && [dict get $t when] eq $when} {
                foreach {table edge figure} {cell_rise rise delay rise_transition rise slew cell_fall fall delay fall_transition fall slew} {
                    dict set group $edge $figure [lmap k $::indices {lindex [dict get $t tables $table] 2 $k}]
                }
            }
        }
        foreach p [dict get $committed power] {
            if {[dict get $p related] eq $input && [dict get $p when] eq $when} {
                dict set group rise energy [lmap k $::indices {lindex [dict get $p tables rise_power] 2 $k}]
                dict set group fall energy [lmap k $::indices {lindex [dict get $p tables fall_power] 2 $k}]
            }
        }
        return $group
    }
    set arcs {}
    foreach input {A B} side {B A} {
        set arc [dict merge [dict create input $input output X] [group_of $committed $input ""]]
        dict set arc groups [list \
            [dict merge [dict create when [list [list $side 0]]] [group_of $committed $input "!$side"]] \
            [dict merge [dict create when [list [list $side 1]]] [group_of $committed $input $side]]]
        lappend arcs $arc
    }
    dict set sampled arcs $arcs
} -body {
    lassign [apc::sample_compare $sampled $committed] lines misses
    set off [dict get $sampled arcs]
    lset off 0 [dict replace [lindex $off 0] rise [dict replace [dict get [lindex $off 0] rise] delay \
        [lreplace [dict get [lindex $off 0] rise delay] 1 1 [expr {[lindex [dict get [lindex $off 0] rise delay] 1] * 1.011}]]]]
    lassign [apc::sample_compare [dict replace $sampled arcs $off] $committed] - off_misses
    set lost [dict replace $committed timing [lrange [dict get $committed timing] 1 end]]
    lassign [apc::sample_compare $sampled $lost] - lost_misses
    list [llength $lines] $misses [llength $off_misses] [string match "A->X cell_rise (3,3): * committed, * simulated (+1.10%)" [lindex $off_misses 0]] \
        [llength $lost_misses] [string match "*: the committed Liberty has 0 timing and 1 internal_power groups, not one each" [lindex $lost_misses 0]]
} -result {117 {} 1 1 1 1}

finish
