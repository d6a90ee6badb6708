# The cell table: every cell of the library apc, its ports in order, function and drive.
# Read by lib/ (the apc command), scripts/verilog.tcl and the tests. A cell is drawn when
# cells/CELL/CELL.mag exists; the rest of the table is the plan that the views will follow.
#
# Keys: kind (logic, tie, tap, fill), inputs, outputs (ports in order; the supplies
# VDD VSS VNW VPW follow), function (output -> Verilog expression over the inputs),
# drive (the multiple of inv_1's), symmetry (LEF SYMMETRY; X alone keeps a cell unmirrored),
# about (one line for the docs).

namespace eval apc::cells {
    variable table [dict create]
    variable supplies {VDD VSS VNW VPW}
}

proc apc::cells::define {name args} {
    variable table
    set entry [dict merge [dict create kind logic inputs {} outputs {} function {} drive 1 symmetry {X Y} about ""] $args]
    dict set table $name $entry
}

# Shorthands for the functions below.
proc apc::cells::maj {a b c} { return "($a & $b) | ($a & $c) | ($b & $c)" }
proc apc::cells::xor {args} { return "([join $args { ^ }])" }

namespace eval apc::cells {
    define tap_1 kind tap symmetry X about "closes the rings; endcap; VDD and VSS pads for the power grid"
    define fill_1 kind fill about "one site of strips, rails and lines"
    define fill_2 kind fill about "two sites of strips, rails and lines"
    define fill_4 kind fill about "four sites of strips, rails and lines"
    define tiehi kind tie outputs HI function {HI 1'b1} about "HI = 1, gate tied through a device"
    define tielo kind tie outputs LO function {LO 1'b0} about "LO = 0, gate tied through a device"
    define inv_1 inputs A outputs Y function {Y {~A}} about "Y = !A"
    define buf_4 inputs A outputs X function {X A} drive 4 about "X = A; drives the benches' loads"
    define xor2_1 inputs {A B} outputs X function {X {A ^ B}} about "X = A ^ B; the delay unit"
    define xnor2_1 inputs {A B} outputs Y function {Y {~(A ^ B)}} about "Y = !(A ^ B)"
    define ha_1 inputs {A B} outputs {S CO} function {S {A ^ B} CO {A & B}} about "half adder"
    define fa_1 inputs {A B CI} outputs {S CO} \
        function [list S {A ^ B ^ CI} CO [maj A B CI]] about "full adder, a 3-2 counter"
    # The fast 4-2: Cout = maj(I1, I2, I3) is free of Cin.
    define cmp42_1 inputs {I1 I2 I3 I4 Cin} outputs {Sum Carry Cout} \
        function [list \
            Sum [xor I1 I2 I3 I4 Cin] \
            Carry "[xor I1 I2 I3 I4] ? Cin : I4" \
            Cout [maj I1 I2 I3]] \
        about "4-2 compressor, Cout free of Cin"
    # The first paper, Fig. 4: a 4-2 on I1..I5 and a full adder on I6, Cin2, Cin3.
    define cmp62_1 inputs {I1 I2 I3 I4 I5 I6 Cin1 Cin2 Cin3} outputs {Sum Carry Cout1 Cout2 Cout3} \
        function [list \
            Sum [xor I1 I2 I3 I4 I5 I6 Cin1 Cin2 Cin3] \
            Carry [maj [xor I1 I2 I3 I4 I5] [xor I6 Cin2 Cin3] Cin1] \
            Cout1 "[xor I1 I2 I3 I4] ? I5 : I4" \
            Cout2 "(I1 ^ I2) ? I3 : I1" \
            Cout3 [maj I6 Cin2 Cin3]] \
        about "6-2 compressor, the first paper's Fig. 4"
    # The first paper, Fig. 7: cmp62_1 with I6 low, the full adder a half adder on Cin1, Cin2.
    define cmp52_1 inputs {I1 I2 I3 I4 I5 Cin1 Cin2} outputs {Sum Carry Cout1 Cout2} \
        function [list \
            Sum [xor I1 I2 I3 I4 I5 Cin1 Cin2] \
            Carry "([xor I1 I2 I3 I4 I5] & (Cin1 ^ Cin2)) | (Cin1 & Cin2)" \
            Cout1 "[xor I1 I2 I3 I4] ? I5 : I4" \
            Cout2 "(I1 ^ I2) ? I3 : I1"] \
        about "5-2 compressor, the first paper's Fig. 7"
    # The conventional 5-2: FA1(I1, I2, I3), FA2(S1, I4, I5), FA3(S2, Cin1, Cin2).
    define cmp52fa_1 inputs {I1 I2 I3 I4 I5 Cin1 Cin2} outputs {Sum Carry Cout1 Cout2} \
        function [list \
            Sum [xor I1 I2 I3 I4 I5 Cin1 Cin2] \
            Carry [maj [xor I1 I2 I3 I4 I5] Cin1 Cin2] \
            Cout1 [maj I1 I2 I3] \
            Cout2 [maj [xor I1 I2 I3] I4 I5]] \
        about "5-2 compressor of three full adders, for comparison"
}
