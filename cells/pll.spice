* majclk: the transistor top. Instantiates the nine leaf cells of cells/ (signoff supplies
* them to every deck); decks .include this file. The serializer's load is a second
* subcircuit, sload, since it is the client's and not the IP's.
*
* Control pins are what the logic (majclk_ctrl) drives: bias_en, en_pfd, hold, preset,
* psel, band, trim, n, rst_n, fast. Status: rdy, lkd, clk4_out.
.subckt pll ref clk_out clk4_out lkd rdy bias_en en_pfd hold preset psel1 psel0
+ band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 n4 n3 n2 n1 n0 rst_n fast vdd vss
* bias: ladder and amplifier legs; ib5..ib7 are spare legs, left open (a PMOS leg into an
* open node carries no current)
xbias bias_en ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 rdy vlo vmid vhi vcm vr vdd vss bias
* phase-frequency detector
xpfd ref fb en_pfd up upb dn dnb lkd vdd vss pfd
* integral pump onto C_int, proportional pump into Rp||Cp
xcpi up upb dn dnb vr trim4 trim3 trim2 trim1 trim0 preset psel1 psel0 vlo vmid vhi vint ib0
+ vdd vss cp_int
xcpp up upb dn dnb vr trim4 trim3 trim2 trim1 trim0 hold vcm vpp vpn ib1 vdd vss cp_prop
* oscillator: V-to-I and band bank, then the ring; ring_core sets its swing inside from a pmos
* |vgs| at the V/R current (vdd - vsw)/R1, with vsw on vmid (cells/ring_core.spice says why)
xctl vint vmid vpp vpn band3 band2 band1 band0 vr vbn fast ib2 vdd vss ring_ctrl
xring vbn vmid o0p o0n o1p o1n o2p o2n ib3 vdd vss ring_core
* output buffer: clk_out to the serializer, clk_div to the prescaler; clk_out's own wire only
* (cw_out), since the serializer's 150 fF of wire is in sload
xd2s o2p o2n clk_out clk_div ib4 vdd vss d2s cw_out=5f
* divider: prescaler 4/5, then P and S counters
xpre clk_div mc clk4 vdd vss presc45
xdiv clk4 n4 n3 n2 n1 n0 rst_n mc fb clk4_out vdd vss divctl
.ends pll

* The serializer's retiming flops on clk_out: 16 sg13g2_dfrbp_1 clock pins and 150 fF of
* wire. flops = 1: the real flops (the power deck); flops = 0: their clock pins as the
* capacitance cpin measured at the corner (every other deck).
.subckt sload clk vdd vss flops=0 cpin=2f
cwire clk vss 150f
.if (flops == 1)
* each flop toggles (D = Q_N, reset off): data at half the clock rate, the busiest case
xf0  q0 qn0 clk qn0 vdd vdd vss sg13g2_dfrbp_1
xf1  q1 qn1 clk qn1 vdd vdd vss sg13g2_dfrbp_1
xf2  q2 qn2 clk qn2 vdd vdd vss sg13g2_dfrbp_1
xf3  q3 qn3 clk qn3 vdd vdd vss sg13g2_dfrbp_1
xf4  q4 qn4 clk qn4 vdd vdd vss sg13g2_dfrbp_1
xf5  q5 qn5 clk qn5 vdd vdd vss sg13g2_dfrbp_1
xf6  q6 qn6 clk qn6 vdd vdd vss sg13g2_dfrbp_1
xf7  q7 qn7 clk qn7 vdd vdd vss sg13g2_dfrbp_1
xf8  q8 qn8 clk qn8 vdd vdd vss sg13g2_dfrbp_1
xf9  q9 qn9 clk qn9 vdd vdd vss sg13g2_dfrbp_1
xf10 q10 qn10 clk qn10 vdd vdd vss sg13g2_dfrbp_1
xf11 q11 qn11 clk qn11 vdd vdd vss sg13g2_dfrbp_1
xf12 q12 qn12 clk qn12 vdd vdd vss sg13g2_dfrbp_1
xf13 q13 qn13 clk qn13 vdd vdd vss sg13g2_dfrbp_1
xf14 q14 qn14 clk qn14 vdd vdd vss sg13g2_dfrbp_1
xf15 q15 qn15 clk qn15 vdd vdd vss sg13g2_dfrbp_1
.else
cpins clk vss '16*cpin'
.endif
.ends sload
