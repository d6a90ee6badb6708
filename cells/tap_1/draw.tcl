# tap_1: no logic, four sites (1.92 um). It closes both rings, contacts their inner strips, and
# gives VDD and VSS each a Metal2 pad in the middle band, off the VNW and VPW lines, where the
# block's power grid lands (a Via1 on a rail would land on a line). The pads sit on Metal2
# tracks 0.96 um apart (VDD x 0.48, VSS x 1.44), 0.30 x 0.70 so that Via2 and Via3 take two cuts.
# Run by scripts/magic/draw.tcl.
namespace eval apc::draw {
    set w 1.92
    row $w

    # p+ column in the middle: strip to strip, contacted all the way, strapped to the VPW Via1.
    rect psd 0.74 [get outer_lo] 1.18 [get pinner_hi]
    rect m1 0.81 [get island_lo] 1.11 2.47
    rect psc 0.88 0.34 1.04 2.42
    rect via1 0.86 0.335 1.06 0.535

    # n+ column above it, the same toward VNW.
    rect nsd 0.74 [get ninner_lo] 1.18 [mirror [get outer_lo]]
    rect m1 0.81 2.99 1.11 [mirror [get island_lo]]
    rect nsc 0.88 3.04 1.04 5.54
    rect via1 0.86 5.345 1.06 5.545

    # VSS branch up from its rail to a pad on x 1.44; VDD branch down to a pad on x 0.48.
    rect m1 1.29 -0.15 1.59 2.80
    rect via1 1.34 2.14 1.54 2.76
    rect m2 1.29 2.10 1.59 2.80
    rect m1 0.33 3.08 0.63 6.03
    rect via1 0.38 3.12 0.58 3.74
    rect m2 0.33 3.08 0.63 3.78

    supplies $w 0
    boundary $w
}
