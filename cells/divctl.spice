* divctl: program and swallow control of the majclk pulse-swallow divider, in hand-drawn
* true-single-phase-clock (TSPC) flops and static CMOS gates, all sg13_lv transistors (no kit
* standard cell). 85 devices; the kit-cell version it replaces had 388 (7 sg13g2_dfrbp_1 and
* 20 gates; RV-6).
*
* Function: N = 4P + S with n4..n0 the binary N, P = n4 n3 n2 in {3, 4} (N 12..19; the logic
* refuses any other N), S = n1 n0. P is told by its lsb n2 (P = 3 has n2 = 1, P = 4 has n2 = 0);
* n4 and n3 carry only their wire loads. Every flop takes the rising edge of clk4.
*
* State: a two-bit Johnson counter g1 g0, held as g1 and h0 = not g0:
*     g0' = not g1            g1' = g0 and (not g1 or not n2)
*     P = 4: 00 -> 01 -> 11 -> 10 -> 00       P = 3: 00 -> 01 -> 11 -> 00
* fb: its own flop holds fq = not fb, fq' = not eq with eq = g1 and (h0 or n2) (the period's
* last state: 10 for P = 4, 11 for P = 3); fb = not fq through one inverter, so fb rises on the
* clk4 edge that enters 00 and stays high one clk4 cycle: one rising edge each P clk4 cycles.
* mc = 1 in the first S states after that edge (00, 01, 11 in that order):
*     mc = g1b (n1 + n0 h0) + n1 n0 g0
* (S = 1: 00; S = 2: 00 01; S = 3: 00 01 11), so S cycles of 5 and P - S of 4 make N input
* cycles between fb edges. mc is a static gate of flop outputs; it may glitch just after a clk4
* edge, but presc45 reads mc only while its c is 1 in state 011, two input cycles after the clk4
* edge at the earliest, and decides on the edge that leaves 011, four input cycles after it.
*
* Each flop is inverting (Q' = not D): stage 1 (transparent while clk4 is low) is the static
* gate x = not PD(inputs) with the clk4 pmos next to x, so x is cut off the pull-up stack
* while clk4 is high (the presc45 fault of RV-3: charge sharing from the stack lifted a low x);
* stage 2 precharges y while clk4 is low and pulls it down on the rising edge if x is high;
* stage 3 gives Q = not y while clk4 is high and holds it while clk4 is low.
*
* Reset: rsync's stage 1 is a plain inverter of rst_n, and a pmos on rst_n forces its output
* rr high at once (async clear); rr falls on the first rising clk4 edge after rst_n rises
* (synchronous release); r = not rr. rr (or r) forces each counter flop's stage 1 and stage 3
* to the reset state, g1 = 0, h0 = 1 (g0 = 0), fq = 1 (fb = 0), and cuts the opposing stack.
* The clk4 edge that releases rr still samples the forced stage 1, so the counters step first on
* the next edge: the first fb edge comes P clk4 edges (N input cycles) after the clk4 edge that
* took rst_n in, as in the kit-cell version.
*
* Sizes: minimum length throughout; nmos 0.3 to 0.5 um, pmos 0.6 um in 2- to 4-high stacks.
* clk4 is at most 2.25 GHz / 4 (562 MHz) and its low phase at least two input periods
* (0.89 ns), so stage 1 has that long to settle: speed is not the limit here, load on clk4 and
* power are. The one race is the TSPC hold race: a flop output that turns a stage-1 pull-down
* on must arrive after the destination's stage 2 has evaluated; it is widest for h0, whose
* input g1b comes from g1 falling (one stage after the edge) through an inverter, which is
* therefore kept minimum.
* Runs (signoff sim, 2026-12-22): blk_div at all five corners, ideal clock: exact at 800 MHz
* (N 12 15 16 19), 2.25 GHz (N 12 19) and 450 MHz (N 19); divctl 0.017 mW at typ, 800 MHz,
* N = 16; mc settles 738 ps (slow) to 1148 ps (fast) before the falling clk edge ahead of the
* modulus decision at 2.25 GHz. div_sweep, through d2s, 450/700/1000/1500/2250 MHz x N 12..19:
* all 40 points exact at typ, fast and fast_hot; at slow (2.25 GHz) and slow_cold (1.5 and
* 2.25 GHz) d2s's clk_div itself misses input cycles, every other point is exact.
* rst_n checked by hand at typ (200 MHz ideal clk4, N = 19): cleared within 0.25 ns of rst_n
* falling with clk4 held low or high, released on the next clk4 edge, first fb edge 4 clk4
* edges later.
*
.subckt divctl clk4 n4 n3 n2 n1 n0 rst_n mc fb clk4_out vdd vss cw_clk4=6f cw_n=1f cw_mc=5f cw_fb=5f cw_out=2f cw_int=0.5f
* ---- rsync: rr = 1 at once while rst_n = 0, falls on the first clk4 edge after rst_n rises ----
XRS1p xr rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1      $ stage 1: static inverter of rst_n, no timing (minimum)
XRS1n xr rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      $ same
XRS2p yr clk4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1       $ precharge, has the whole low phase: minimum
XRS2a yr xr sr2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1         $ 2-high evaluate, one edge, small load
XRS2b sr2 clk4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1      $ same
XRS3p rr yr vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1         $ rr drives 4 gates and the r inverter
XRS3f rr rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      $ async set of rr while rst_n = 0
XRS3a rr yr sr3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1         $ 3-high pull-down: rr falls on the clk4 edge
XRS3b sr3 clk4 sr4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ same
XRS3c sr4 rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ same; off while rst_n = 0 (no fight with XRS3f)
XRp r rr vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1            $ r = not rr, drives 4 gates: 2:1 p:n
XRn r rr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1            $ same
* ---- h0 = not g0: h0' = g1 = not g1b; set to 1 while r = 0 ----
XH1p1 sh1 g1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1       $ stage 1 pull-up, 2-high with clk4: 2x nmos
XH1pc xh clk4 sh1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1       $ clk4 next to xh (RV-3 lesson)
XH1pf xh r vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          $ reset: holds xh high (h0 stays 1)
XH1n1 xh g1b sh2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1        $ pull-down, 2-high with r
XH1nf sh2 r vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1         $ reset: cuts the pull-down
XH2p yh clk4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        $ as XRS2p
XH2a yh xh sh3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1          $ as XRS2a
XH2b sh3 clk4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1       $ as XRS2b
XH3p h0 yh vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1          $ h0 drives 4 gates (g1, fq, mc) and g0 inverter
XH3f h0 r vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1           $ async set while r = 0
XH3a h0 yh sh4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1          $ 3-high pull-down, as XRS3a
XH3b sh4 clk4 sh5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1       $ same
XH3c sh5 r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          $ same; off in reset
* ---- g1: g1' = not(h0 + g1 n2); cleared to 0 while rr = 1 ----
XG1pa sg1 h0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        $ 4-high pull-up (h0, g1|n2, rr, clk4): 2x nmos
XG1pb sg2 g1 sg1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        $ same, parallel pair with XG1pc
XG1pc sg2 n2 sg1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        $ same
XG1pr sg3 rr sg2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        $ reset: cuts the pull-up
XG1pk xg clk4 sg3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1       $ clk4 next to xg
XG1na xg h0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1         $ pull-down h0 + g1 n2
XG1nb xg g1 sg4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1         $ same
XG1nc sg4 n2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        $ same
XG1nr xg rr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1         $ reset: holds xg low (g1 stays 0)
XG2p yg clk4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        $ as XRS2p
XG2a yg xg sg5 vss sg13_lv_nmos w=0.4u l=0.13u ng=1          $ as XRS2a
XG2b sg5 clk4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1       $ as XRS2b
XG3p sg6 yg vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1         $ 2-high pull-up with rr: g1 drives 4 gates and g1b
XG3r g1 rr sg6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1          $ reset: cuts the pull-up
XG3a g1 yg sg7 vss sg13_lv_nmos w=0.4u l=0.13u ng=1          $ 2-high pull-down
XG3b sg7 clk4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1       $ same
XG3f g1 rr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          $ async clear while rr = 1
* ---- fq = not fb: fq' = not(g1 (h0 + n2)); set to 1 while r = 0 ----
XF1pa sf1 g1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        $ pull-up g1 | (h0 n2), then clk4: 3-high at most
XF1pb sf2 h0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        $ same
XF1pc sf1 n2 sf2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        $ same
XF1pk xf clk4 sf1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1       $ clk4 next to xf
XF1pf xf r vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          $ reset: holds xf high (fq stays 1, fb 0)
XF1na xf g1 sf3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1         $ 3-high pull-down g1 (h0 + n2) r
XF1nb sf3 h0 sf4 vss sg13_lv_nmos w=0.4u l=0.13u ng=1        $ same
XF1nc sf3 n2 sf4 vss sg13_lv_nmos w=0.4u l=0.13u ng=1        $ same
XF1nf sf4 r vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1         $ reset: cuts the pull-down
XF2p yf clk4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        $ as XRS2p
XF2a yf xf sf5 vss sg13_lv_nmos w=0.4u l=0.13u ng=1          $ as XRS2a
XF2b sf5 clk4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1       $ as XRS2b
XF3p fq yf vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1          $ fq drives the fb inverter only
XF3f fq r vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1           $ async set while r = 0
XF3a fq yf sf6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1          $ 3-high pull-down: fb's rising edge, keep it quick
XF3b sf6 clk4 sf7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1       $ same
XF3c sf7 r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          $ same; off in reset
* ---- static inverters: g1b = not g1, g0 = not h0 ----
XIg1p g1b g1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        $ minimum: g1b's delay is h0's hold margin
XIg1n g1b g1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1       $ minimum
XIg0p g0 h0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1         $ feeds the mc gate only: minimum
XIg0n g0 h0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1        $ minimum
* ---- mc = g1b (n1 + n0 h0) + n1 n0 g0: mcb = not mc (AOI), then an inverter ----
XMna mcb g1b sm1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1        $ g1b (n1 + n0 h0); settles within 3 input periods
XMnb sm1 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1         $ same
XMnc sm1 n0 sm2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1         $ same
XMnd sm2 h0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1         $ same
XMne mcb n1 sm3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1         $ n1 n0 g0, 3-high
XMnf sm3 n0 sm4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1         $ same
XMng sm4 g0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1         $ same
XMpa sm5 n1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1         $ pull-up (n1|n0|g0) then (g1b | n1 (n0|h0))
XMpb sm5 n0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1         $ same
XMpc sm5 g0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1         $ same
XMpd mcb g1b sm5 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        $ same
XMpe sm6 n1 sm5 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1         $ same
XMpf mcb n0 sm6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1         $ same
XMpg mcb h0 sm6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1         $ same
XMip mc mcb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1         $ mc drives 2 presc45 gates (0.75 um) and ~5 fF wire
XMin mc mcb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1         $ 2:1 p:n
* ---- fb = not fq: one rising edge each P clk4 cycles ----
XFBp fb fq vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1          $ pfd, logic counter and wire (~20 fF): ~40 ps edges
XFBn fb fq vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1          $ 2:1 p:n
* ---- clk4 for the logic: two inverters ----
XOp1 ck4n clk4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      $ small: keeps clk4's load low
XOn1 ck4n clk4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      $ 2:1 p:n
XOp2 clk4_out ck4n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2  $ fanout 4: 20 fF logic clock load plus wire
XOn2 clk4_out ck4n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1  $ 2:1 p:n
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
Cwrr rr vss {2*cw_int}
Cwr r vss {2*cw_int}
Cwh0 h0 vss {cw_int}
Cwg1 g1 vss {cw_int}
Cwg1b g1b vss {cw_int}
Cwg0 g0 vss {cw_int}
Cwfq fq vss {cw_int}
Cwmcb mcb vss {cw_int}
Cwck4n ck4n vss {cw_int}
.ends divctl
