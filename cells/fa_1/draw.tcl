# fa_1: S = A ^ B ^ CI, CO = maj(A, B, CI), the mirror adder, eighteen sites (8.64 um).
# Hand-placed coordinates in um; the template draws the rest. Run by scripts/magic/draw.tcl.
namespace eval apc::draw {
    set w 8.64
    row $w
    islands [get island_edge]
    islands [expr {$w - [get island_edge] - [get island_w]}]

    # Both diffusions hold the same order, carry then sum, with one break between them:
    #   CO | x | VSS | B | n1 | A | x | CI | n2 | A | VSS | B | n2
    #   VSS | A | m3 | B | VSS | CI | m3 | x | s_n | A | m4 | B | m5 | CI | VSS | s_n | S
    # The PMOS side is the same with VDD and p1 .. p5. x is the inverted carry, the node that
    # the sum stage and the CO inverter both hang on.
    set gates {0.82 1.33 1.64 2.15 2.66 3.17 4.19 4.70 5.21 5.72 6.285 6.595 7.105 7.615}
    set pads {0.83 1.31 1.79 2.27 2.75 3.235 4.255 4.765 5.275 5.785 6.265 6.745 7.225 7.705}

    rect ndiff 0.48 [get nmos_lo] 3.64 [get nmos_hi]
    rect ndiff 3.85 [get nmos_lo] 8.085 [get nmos_hi]
    rect pdiff 0.48 [get pmos_lo] 3.64 [get pmos_hi]
    rect pdiff 3.85 [get pmos_lo] 8.085 [get pmos_hi]

    # Gates and their pads. A pad moves up to 0.085 off its gate, so that pads keep 0.48 apart
    # (0.30 pads, Gat.b) where two gates share an uncontacted node.
    foreach x $gates p $pads {
        rect poly $x 0.72 [expr {$x + 0.13}] 1.82
        rect poly [expr {$p - 0.15}] 1.82 [expr {$p + 0.15}] 2.12
        rect pc [expr {$p - 0.08}] 1.89 [expr {$p + 0.08}] 2.05
        rect poly $x 3.64 [expr {$x + 0.13}] 5.16
        rect poly [expr {$p - 0.15}] 3.34 [expr {$p + 0.15}] 3.64
        rect pc [expr {$p - 0.08}] 3.41 [expr {$p + 0.08}] 3.57
        rect m1 [expr {$p - 0.08}] 1.84 [expr {$p + 0.08}] 3.62
    }

    # VSS contacts sit low and VDD contacts high, so that the straps pass over them on the
    # tracks along the inner edges of the diffusions (y 1.36 and y 3.80).
    foreach x {1.06 2.90 4.94 7.345} {
        rect ndc $x 0.97 [expr {$x + 0.16}] 1.13
        rect m1 $x -0.15 [expr {$x + 0.16}] 1.18
    }
    rect ndc 3.92 0.97 4.08 1.57
    rect m1 3.92 -0.15 4.08 1.62
    foreach x {1.06 2.90 3.92 4.94 7.345} {
        rect pdc $x 4.19 [expr {$x + 0.16}] 4.91
        rect m1 $x 4.14 [expr {$x + 0.16}] 6.03
    }

    # Contacts that reach the tracks: x, n2, m3 and s_n, and their PMOS twins
    foreach x {1.88 2.39 3.41 4.43 5.45 5.96} {
        rect ndc $x 0.97 [expr {$x + 0.16}] 1.57
        rect m1 $x 0.92 [expr {$x + 0.16}] 1.62
        rect pdc $x 3.89 [expr {$x + 0.16}] 4.91
        rect m1 $x 3.84 [expr {$x + 0.16}] 4.96
    }

    # m5 and p5 need no metal but a cover for their contacts (M1.d)
    rect ndc 6.835 0.97 6.995 1.13
    rect m1 6.765 0.87 7.065 1.18
    rect pdc 6.835 4.19 6.995 4.91
    rect m1 6.835 4.14 6.995 4.96

    # Tracks: x from its drains to the CO inverter's gate, the n2 and m3 straps, and s_n from
    # its drains to the S inverter's gate
    foreach {y1 y2} {1.36 1.52 3.80 3.96} {
        rect m1 0.75 $y1 2.04 $y2
        rect m1 2.39 $y1 3.57 $y2
        rect m1 4.43 $y1 5.61 $y2
        rect m1 5.96 $y1 7.785 $y2
    }
    rect m1 0.75 1.52 0.91 1.84
    rect m1 0.75 3.62 0.91 3.80
    rect m1 7.625 1.52 7.785 1.84
    rect m1 7.625 3.62 7.785 3.80
    net x m1 1.20 1.36 1.50 1.52
    net n2 m1 2.60 1.36 2.80 1.52
    net m3 m1 4.70 1.36 4.90 1.52
    net s_n m1 6.30 1.36 6.60 1.52
    net p2 m1 2.60 3.80 2.80 3.96
    net p3 m1 4.70 3.80 4.90 3.96
    net m5 m1 6.80 0.90 7.00 1.10
    net p5 m1 6.85 4.40 6.98 4.60
    net n1 ndiff 1.48 1.20 1.62 1.30
    net m4 ndiff 6.43 1.20 6.58 1.30
    net p1 pdiff 1.48 4.40 1.62 4.50
    net p4 pdiff 6.43 4.40 6.58 4.50

    # x reaches the sum stage's gate on a poly jumper in the middle band, under the columns
    rect poly 0.68 2.58 5.935 2.88
    rect pc 0.75 2.65 0.91 2.81
    rect pc 5.705 2.65 5.865 2.81

    # A, B and CI on Metal2 across the columns, one Via1 a gate column
    foreach {net y columns} {
        B 2.49 {1.31 3.235 4.765 6.745}
        A 2.90 {1.79 2.75 4.255 6.265}
        CI 3.31 {2.27 5.275 7.225}
    } {
        rect m2 [expr {[lindex $columns 0] - 0.145}] [expr {$y - 0.10}] [expr {[lindex $columns end] + 0.145}] [expr {$y + 0.10}]
        foreach p $columns {
            rect via1 [expr {$p - 0.10}] [expr {$y - 0.10}] [expr {$p + 0.10}] [expr {$y + 0.10}]
            rect m1 [expr {$p - 0.105}] [expr {$y - 0.145}] [expr {$p + 0.105}] [expr {$y + 0.145}]
        }
    }

    # Inner strip contacts in the break: no tie Activ of a cell this wide may lie more than
    # 6.00 from a Cont (LU.d, LU.d1)
    rect psc 3.665 2.26 3.825 2.42
    rect m1 3.665 2.05 3.825 2.62
    rect nsc 3.665 3.04 3.825 3.20
    rect m1 3.665 2.84 3.825 3.41

    # CO down the left edge, S down the right, each from a low NMOS and a high PMOS contact
    rect ndc 0.55 0.97 0.71 1.13
    rect pdc 0.55 4.19 0.71 4.91
    rect m1 0.20 0.92 0.71 1.18
    rect m1 0.20 0.92 0.36 4.96
    rect m1 0.55 4.14 0.71 4.96
    rect m1 0.20 4.67 0.71 4.96
    rect ndc 7.855 0.97 8.015 1.13
    rect pdc 7.855 4.19 8.015 4.91
    rect m1 7.855 0.92 8.44 1.18
    rect m1 8.28 0.92 8.44 4.96
    rect m1 7.855 4.14 8.015 4.96
    rect m1 7.855 4.67 8.44 4.96

    # Pin shapes, each holding a Via1 on a Metal2 track
    rect m1 6.135 1.825 6.345 2.115
    rect m1 4.685 1.825 4.905 2.115
    rect m1 5.175 1.825 5.385 2.115
    pin A 0 m1 6.135 1.825 6.345 2.115 signal input
    pin B 1 m1 4.685 1.825 4.905 2.115 signal input
    pin CI 2 m1 5.175 1.825 5.385 2.115 signal input
    pin S 3 m1 7.855 4.67 8.44 4.96 signal output
    pin CO 4 m1 0.20 4.67 0.71 4.96 signal output
    supplies $w 5
    boundary $w
}
