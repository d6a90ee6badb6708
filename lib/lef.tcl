# Reading LEF abstracts, and the pin-access rule of the template (design-review O5): every
# signal pin has a Metal1 shape that holds a Via1 centred on a Metal2 track (x = m2_pitch k, the
# kit's Metal2 pitch and offset) and crosses a Metal1 track (y = m1_pitch k). The pitches are
# the template's (template/template.tcl).
source [file join $::apc::root template template.tcl]

# A LEF macro's SIZE: {width height} in um, or an error for a missing file or a LEF with none.
proc apc::lef_size {file} {
    set text [read_text $file LEF]
    if {![regexp {SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;} $text - width height]} {
        return -code error -errorcode {APC TOOL} "apc: $file has no SIZE"
    }
    return [list $width $height]
}

# {width height} in um of a layout's abutment box, from its .mag: FIXED_BBOX in Magic's internal
# units, 0.01 um (the kit's lambda) over magscale's ratio. The Liberty's area comes from here,
# so that a new cell's first Liberty needs no LEF, whose Verilog needs that Liberty. A height
# other than the row's means the units were misread.
proc apc::mag_size {file} {
    set text [read_text $file layout]
    if {![regexp -line {^magscale (\d+) (\d+)$} $text - up down]} {
        return -code error -errorcode {APC TOOL} "apc: $file has no magscale"
    }
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text - x1 y1 x2 y2]} {
        return -code error -errorcode {APC TOOL} "apc: $file has no FIXED_BBOX"
    }
    set unit [expr {0.01 * $up / $down}]
    set size [list [format %.3f [expr {($x2 - $x1) * $unit}]] [format %.3f [expr {($y2 - $y1) * $unit}]]]
    if {abs([lindex $size 1] - [::apc::template::get height]) > 1e-6} {
        return -code error -errorcode {APC TOOL} "apc: $file is [lindex $size 1] um tall, not the row's [::apc::template::get height] um"
    }
    return $size
}

# {pin {use USE direction DIR shapes {{layer x1 y1 x2 y2} ...}} ...} of one MACRO, or an error
# for a file that is missing or garbled.
proc apc::read_lef {file macro} {
    set text [read_text $file LEF]
    if {![regexp "MACRO $macro\\s(.*?\\s)END $macro\\s" $text - body]} {
        return -code error -errorcode {APC TOOL} "apc: $file has no whole MACRO $macro"
    }
    set pins [dict create]
    foreach {- name inner} [regexp -all -inline {PIN (\S+)\s(.*?)\sEND \1\s} $body] {
        set entry [dict create use SIGNAL direction INPUT shapes {}]
        regexp {USE (\S+) ;} $inner - use
        if {[info exists use]} { dict set entry use $use; unset use }
        if {[regexp {DIRECTION (\S+) ;} $inner - dir]} { dict set entry direction $dir }
        set layer ""
        foreach line [split $inner \n] {
            set line [string trim $line]
            if {[regexp {^LAYER (\S+) ;$} $line - layer]} continue
            if {[string match RECT* $line]} {
                if {![regexp {^RECT\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*;$} $line - x1 y1 x2 y2] || $layer eq ""} {
                    return -code error -errorcode {APC TOOL} "apc: $file: cannot read '$line' in PIN $name"
                }
                dict lappend entry shapes [list $layer $x1 $y1 $x2 $y2]
            }
        }
        dict set pins $name $entry
    }
    if {[dict size $pins] != [regexp -all {(?:^|\s)PIN \S+} $body]} {
        return -code error -errorcode {APC TOOL} "apc: $file: a PIN of MACRO $macro does not close"
    }
    if {![dict size $pins]} {
        return -code error -errorcode {APC TOOL} "apc: $file: MACRO $macro has no PIN"
    }
    return $pins
}

# The Metal2 tracks x = m2_pitch k on which a Via1 fits inside one Metal1 rectangle of the pin,
# and whether a Metal1 track y = m1_pitch k crosses the pin: {tracks {...} crossed 0|1}.
# A Via1 is 0.19 square; Metal1 encloses it by 0.01 on two opposite sides and 0.05 on the
# other two (V1.c, V1.c1), so the rectangle must hold 0.21 x 0.29 in either turn.
proc apc::pin_access {shapes} {
    set tracks {}
    set crossed 0
    set eps 1e-6
    set m1 [::apc::template::get m1_pitch]
    set m2 [::apc::template::get m2_pitch]
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$layer ne "Metal1"} continue
        for {set k [expr {int(ceil($y1 / $m1 - $eps))}]} {$k * $m1 <= $y2 + $eps} {incr k} {
            set crossed 1
        }
        foreach {half_x half_y} {0.105 0.145 0.145 0.105} {
            if {$y2 - $y1 < 2 * $half_y - $eps} continue
            for {set k [expr {int(ceil(($x1 + $half_x) / $m2 - $eps))}]} {$k * $m2 + $half_x <= $x2 + $eps} {incr k} {
                if {$k >= 1} { lappend tracks [format %.2f [expr {$k * $m2}]] }
            }
        }
    }
    return [dict create tracks [lsort -unique -real $tracks] crossed $crossed]
}

# Faults of one LEF macro's signal pins against the rule above: a list of lines, empty when
# every signal pin is reachable.
proc apc::pin_faults {file macro} {
    set faults {}
    dict for {name pin} [read_lef $file $macro] {
        if {[dict get $pin use] ne "SIGNAL"} continue
        set access [pin_access [dict get $pin shapes]]
        if {![llength [dict get $access tracks]]} {
            lappend faults "$macro/$name: no Metal1 shape holds a Via1 on a Metal2 track x = [::apc::template::get m2_pitch] k"
        }
        if {![dict get $access crossed]} {
            lappend faults "$macro/$name: no Metal1 shape crosses a Metal1 track y = [::apc::template::get m1_pitch] k"
        }
    }
    return $faults
}
