// A deliberate test case: block/apc_block.v with its tielo instances taken out, and this
// comment naming tielo, which must not count as an instance.
// apc_block: the first routed block of the apc row. It holds every row cell drawn so far that
// a netlist names: two inputs, each inverted and buffered by buf_4, which drives four chains of
// four inv_1 to output ports; xor2_1 and xnor2_1 compare chains' middles, and ha_1 and fa_1
// add chains' ends; tiehi and tielo drive constant ports. tap_1 and the fill cells are placed
// by scripts/block/block.tcl, not named here.
// Written for this block, not generated.
module apc_block (a, y, differ, same, half_sum, half_carry, sum, carry, one, zero);
    input [1:0] a;
    output [7:0] y;
    output [1:0] one;
    output [1:0] zero;
    output differ;
    output same;
    output half_sum, half_carry, sum, carry;

    // input 0: inv_1, then buf_4 into four chains
    wire a0_n, d0;
    inv_1 in0 (.A(a[0]), .Y(a0_n));
    buf_4 drv0 (.A(a0_n), .X(d0));
    wire c00_1, c00_2, c00_3;
    inv_1 u00_0 (.A(d0), .Y(c00_1));
    inv_1 u00_1 (.A(c00_1), .Y(c00_2));
    inv_1 u00_2 (.A(c00_2), .Y(c00_3));
    inv_1 u00_3 (.A(c00_3), .Y(y[0]));
    wire c01_1, c01_2, c01_3;
    inv_1 u01_0 (.A(d0), .Y(c01_1));
    inv_1 u01_1 (.A(c01_1), .Y(c01_2));
    inv_1 u01_2 (.A(c01_2), .Y(c01_3));
    inv_1 u01_3 (.A(c01_3), .Y(y[1]));
    wire c02_1, c02_2, c02_3;
    inv_1 u02_0 (.A(d0), .Y(c02_1));
    inv_1 u02_1 (.A(c02_1), .Y(c02_2));
    inv_1 u02_2 (.A(c02_2), .Y(c02_3));
    inv_1 u02_3 (.A(c02_3), .Y(y[2]));
    wire c03_1, c03_2, c03_3;
    inv_1 u03_0 (.A(d0), .Y(c03_1));
    inv_1 u03_1 (.A(c03_1), .Y(c03_2));
    inv_1 u03_2 (.A(c03_2), .Y(c03_3));
    inv_1 u03_3 (.A(c03_3), .Y(y[3]));

    // input 1: inv_1, then buf_4 into four chains
    wire a1_n, d1;
    inv_1 in1 (.A(a[1]), .Y(a1_n));
    buf_4 drv1 (.A(a1_n), .X(d1));
    wire c10_1, c10_2, c10_3;
    inv_1 u10_0 (.A(d1), .Y(c10_1));
    inv_1 u10_1 (.A(c10_1), .Y(c10_2));
    inv_1 u10_2 (.A(c10_2), .Y(c10_3));
    inv_1 u10_3 (.A(c10_3), .Y(y[4]));
    wire c11_1, c11_2, c11_3;
    inv_1 u11_0 (.A(d1), .Y(c11_1));
    inv_1 u11_1 (.A(c11_1), .Y(c11_2));
    inv_1 u11_2 (.A(c11_2), .Y(c11_3));
    inv_1 u11_3 (.A(c11_3), .Y(y[5]));
    wire c12_1, c12_2, c12_3;
    inv_1 u12_0 (.A(d1), .Y(c12_1));
    inv_1 u12_1 (.A(c12_1), .Y(c12_2));
    inv_1 u12_2 (.A(c12_2), .Y(c12_3));
    inv_1 u12_3 (.A(c12_3), .Y(y[6]));
    wire c13_1, c13_2, c13_3;
    inv_1 u13_0 (.A(d1), .Y(c13_1));
    inv_1 u13_1 (.A(c13_1), .Y(c13_2));
    inv_1 u13_2 (.A(c13_2), .Y(c13_3));
    inv_1 u13_3 (.A(c13_3), .Y(y[7]));

    // comparisons of chains
    xor2_1 cmp_differ (.A(c01_2), .B(c11_2), .X(differ));
    xnor2_1 cmp_same (.A(c00_2), .B(c10_2), .Y(same));

    // sums of chains
    ha_1 add_half (.A(c02_3), .B(c12_3), .S(half_sum), .CO(half_carry));
    fa_1 add_full (.A(c03_3), .B(c13_3), .CI(c00_3), .S(sum), .CO(carry));

    // constants
    tiehi hi0 (.HI(one[0]));
    tiehi hi1 (.HI(one[1]));
endmodule
