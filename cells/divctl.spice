* divctl: program and swallow counters of the majclk pulse-swallow divider, kit standard
* cells at transistor level (the sg13g2_* cells are supplied by signoff, never included).
*
* N = 4P + S with n4..n0 the binary N: P = n4 n3 n2 (3 for N 12..15, 4 for 16..19) and
* S = n1 n0. All flops are clocked by the rising edge of clk4 (presc45's a).
*   program counter c2..c0: counts 0 .. P-1; inc = c + 1; eq = (inc == P);
*       c' = eq ? 0 : inc;  fb' = eq   (fb: one rising edge each P clk4 cycles)
*   swallow counter w1 w0: counts the divide-by-5 cycles of the period up to S and holds;
*       mc = (w != S);  w' = eq ? 0 : w + mc
* So mc is high for the first S clk4 cycles of each period: S cycles of 5 and P - S of 4,
* N input cycles between fb edges. mc comes from flops through xnor2 + nand2 (no
* glitch at the prescaler's decision, which falls four input cycles after the clk4 edge).
* Reset: rst_n clears the synchroniser flop r at once; r clears every counter flop and
* fb (fb low while rst_n = 0). r rises only just after a clk4 edge, so the counters leave
* reset together, and the first fb edge comes P clk4 edges (N input cycles) after the
* clk4 edge that took rst_n in.
* Gate choice: minimum-drive cells (_1) throughout; the worst register-to-register path
* (c0 -> and2 -> xor2 -> xnor2 -> and3 -> nor2b) and the mc path were checked in the
* block bench at the slow corner at 1.5 GHz / 4 (see benches/blk_div.sp).
*
.subckt divctl clk4 n4 n3 n2 n1 n0 rst_n mc fb clk4_out vdd vss cw_clk4=6f cw_n=1f cw_mc=5f cw_fb=5f cw_out=2f cw_int=0.5f
* ---- reset synchroniser: async clear by rst_n, synchronous release by clk4 ----
Xhi hi vdd vss sg13g2_tiehi                                  $ constant 1 for the synchroniser's D
Xr r r_n clk4 hi rst_n vdd vss sg13g2_dfrbp_1               $ _1: drives 7 RESET_B pins only
* ---- program counter: c' = eq ? 0 : c + 1 ----
Xc0 c0 c0_n clk4 d0 r vdd vss sg13g2_dfrbp_1                $ Q_N gives inc0 = not c0 for free
Xc1 c1 c1_n clk4 d1 r vdd vss sg13g2_dfrbp_1                $ _1: fanout 2 to 3
Xc2 c2 c2_n clk4 d2 r vdd vss sg13g2_dfrbp_1                $ _1: fanout 1
Xa01 t01 c1 c0 vdd vss sg13g2_and2_1                        $ carry into bit 2
Xi1 inc1 c1 c0 vdd vss sg13g2_xor2_1                        $ inc bit 1
Xi2 inc2 c2 t01 vdd vss sg13g2_xor2_1                       $ inc bit 2 (longest path)
Xe0 e0 c0_n n2 vdd vss sg13g2_xnor2_1                       $ inc0 == P0
Xe1 e1 inc1 n3 vdd vss sg13g2_xnor2_1                       $ inc1 == P1
Xe2 e2 inc2 n4 vdd vss sg13g2_xnor2_1                       $ inc2 == P2
Xeq eq e0 e1 e2 vdd vss sg13g2_and3_1                       $ eq: end of period (fanout 6)
Xd0 d0 eq c0 vdd vss sg13g2_nor2_1                          $ c0' = not eq and not c0
Xd1 d1 eq inc1 vdd vss sg13g2_nor2b_1                       $ c1' = not eq and inc1
Xd2 d2 eq inc2 vdd vss sg13g2_nor2b_1                       $ c2' = not eq and inc2
* ---- fb: the period's rising edge, straight from a clk4 flop ----
Xfb fb fb_n clk4 eq r vdd vss sg13g2_dfrbp_1                $ _1 drives pfd, logic counter and wire (~15 fF)
* ---- swallow counter: w' = eq ? 0 : w + mc; mc = (w != S) ----
Xw0 w0 w0_n clk4 dw0 r vdd vss sg13g2_dfrbp_1               $ _1: fanout 3
Xw1 w1 w1_n clk4 dw1 r vdd vss sg13g2_dfrbp_1               $ _1: fanout 2
Xs0 s0 w0 n0 vdd vss sg13g2_xnor2_1                         $ w0 == S0
Xs1 s1 w1 n1 vdd vss sg13g2_xnor2_1                         $ w1 == S1
Xmc mc s0 s1 vdd vss sg13g2_nand2_1                         $ mc: two presc45 gates, wire, 3 inputs here
Xx0 x0 w0 mc vdd vss sg13g2_xor2_1                          $ w0 + mc, bit 0
Xa1 t1 w0 mc vdd vss sg13g2_and2_1                          $ carry
Xx1 x1 w1 t1 vdd vss sg13g2_xor2_1                          $ bit 1
Xdw0 dw0 eq x0 vdd vss sg13g2_nor2b_1                       $ w0' = not eq and x0
Xdw1 dw1 eq x1 vdd vss sg13g2_nor2b_1                       $ w1' = not eq and x1
* ---- clk4 for the logic ----
Xbuf clk4_out clk4 vdd vss sg13g2_buf_2                     $ _2: 20 fF of logic clock load plus wire
* ---- wire loads ----
Cwclk4 clk4 vss {cw_clk4}
Cwn4 n4 vss {cw_n}
Cwn3 n3 vss {cw_n}
Cwn2 n2 vss {cw_n}
Cwn1 n1 vss {cw_n}
Cwn0 n0 vss {cw_n}
Cwmc mc vss {cw_mc}
Cwfb fb vss {cw_fb}
Cwout clk4_out vss {cw_out}
Cwr r vss {4*cw_int}
Cwc0 c0 vss {cw_int}
Cwc1 c1 vss {cw_int}
Cwc2 c2 vss {cw_int}
Cwc0n c0_n vss {cw_int}
Cwt01 t01 vss {cw_int}
Cwi1 inc1 vss {cw_int}
Cwi2 inc2 vss {cw_int}
Cwe0 e0 vss {cw_int}
Cwe1 e1 vss {cw_int}
Cwe2 e2 vss {cw_int}
Cweq eq vss {2*cw_int}
Cwd0 d0 vss {cw_int}
Cwd1 d1 vss {cw_int}
Cwd2 d2 vss {cw_int}
Cww0 w0 vss {cw_int}
Cww1 w1 vss {cw_int}
Cws0 s0 vss {cw_int}
Cws1 s1 vss {cw_int}
Cwx0 x0 vss {cw_int}
Cwt1 t1 vss {cw_int}
Cwx1 x1 vss {cw_int}
Cwdw0 dw0 vss {cw_int}
Cwdw1 dw1 vss {cw_int}
.ends divctl
