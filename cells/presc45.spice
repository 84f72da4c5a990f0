* presc45: TSPC divide-by-4/5 dual-modulus prescaler (majclk), all sg13_lv transistors.
*
* Three true-single-phase-clock flip-flops, each inverting (out = not D after the rising
* clk edge), with the modulus gate merged into the first stage of FF1:
*     a' = not(bn or (c and mc))     b' = not a     c' = not b      (bn = not b)
* mc = 0: states abc 011 110 100 001, divide by 4.
* mc = 1: 011 010 110 100 001, divide by 5 (state 010 is the swallowed cycle).
* Every one of the eight states enters the cycle within two clocks (self-starting).
* mc is used only at the clk edge that leaves state 011, four clk cycles after the rising
* edge of a that clocks divctl (clk4 = a buffered), so divctl has four input periods,
* less its own clock-to-mc delay, to settle mc.
*
* Each flop: stage 1 (transparent while clk is low) x = not D, a static gate whose pull-up
* reaches x through the clk pmos last; stage 2 precharges y while clk is low and pulls it
* down on the rising edge if x is high; stage 3 gives the output = not y while clk is high
* and holds it while clk is low.
*
* RV-3 (the fault of the first cut, found at fast, ff 1.26 V -40 C): the clk pmos of each
* stage 1 sat at vdd, the input pmos at x. Entering the swallowed state 010, c falls while
* clk is high; the pmos on c then joined x1 (low, with no pull-down left once c is 0) to the
* stack node above it, which clk and bn had held at vdd through the low phase. The shared
* charge lifted x1 to about 0.5 V, above the nmos threshold at ff, and stage 2's evaluate
* nmos slowly discharged the precharged y1: in a long clk high phase (500 MHz at fast; up to
* 1 GHz at fast_hot) a rose late in the same phase, 010 became 110, the swallow was lost and
* N = 19 divided by 16. Not the bench's step: a 2 ps cap gave the same 16. Fix: the
* clk pmos is now next to x in all three flops, so no stack node reaches x while clk is
* high (presc45 alone, mc held at 0 and 1, 20 ps edges: exact at 450 MHz and 2.25 GHz at
* all five corners, not at 3 GHz at slow and slow_cold; with divctl, blk_div and div_sweep at
* all five corners, see cells/divctl.spice). 0.024 mW at typ, 800 MHz (blk_div).
*
* Sizing (one delay sweep, a common scale on the TSPC widths, divide-exact check at the
* slow corner ss 1.14 V 125 C, mc = 0 and 1, 25 fF on clk4): scale 1 divided at
* 2.6 GHz, scale 0.5 (the values below) at 2.2 GHz in the first cut; with the RV-3 order
* the same widths divide at 2.25 GHz at every corner (1.15 x the ring's top, DR-7).
* Scale 0.5 keeps the clk input near 8 fF of gate against the 15 fF budgeted in d2s.
* Stage 1 pull-ups are three in series (bn, c|mc, clk) and must rise within the low half
* of clk, so they are twice the nmos width; stage 2/3 nmos stacks are two in series.
*
.subckt presc45 clk mc clk4 vdd vss cw_clk=2f cw_x=0.5f cw_q=1f cw_clk4=4f
* ---- FF1: modulus flop, a' = not(bn or (c and mc)) ----
* stage 1 (p-latch, transparent while clk is low): AOI21 with clk in the pull-up
XP1b s1b bn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ 3-high pull-up: 2x nmos width (sweep)
XP1c s1a c s1b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    $ same, parallel pair with XP1d
XP1d s1a mc s1b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ same
XP1a x1 clk s1a vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ clk next to x1 (RV-3): cuts x1 off the stack while clk is high
XN1a x1 bn vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1   $ single nmos pull-down (sweep scale 0.5)
XN1b x1 c s1c vss sg13_lv_nmos w=0.25u l=0.13u ng=1    $ c and mc stack: decided at one edge only
XN1c s1c mc vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1  $ same
* stage 2 (precharged while clk is low, evaluates on the rising edge)
XP2 y1 clk vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1   $ precharge has the whole low half: small
XN2a y1 x1 s2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1     $ 2-high evaluate, must beat stage 3 (sweep)
XN2b s2 clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1   $ same
* stage 3 (clocked inverter, output a)
XP3 a y1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1      $ drives FF2, clk4 buffer and wire (sweep)
XN3a a y1 s3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1      $ 2-high pull-down (sweep)
XN3b s3 clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1   $ same
* ---- FF2: b' = not a ----
XP4b s4 a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      $ 2-high pull-up, kept as FF1 (sweep)
XP4a x2 clk s4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    $ clk next to x2, as XP1a
XN4 x2 a vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1     $ as FF1 stage 1
XP5 y2 clk vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1   $ as XP2
XN5a y2 x2 s5 vss sg13_lv_nmos w=0.4u l=0.13u ng=1     $ as XN2a
XN5b s5 clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1   $ as XN2b
XP6 b y2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1      $ as XP3 (drives FF3 and the bn inverter)
XN6a b y2 s6 vss sg13_lv_nmos w=0.4u l=0.13u ng=1      $ as XN3a
XN6b s6 clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1   $ as XN3b
* ---- FF3: c' = not b ----
XP7b s7 b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      $ as XP4b
XP7a x3 clk s7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    $ as XP4a
XN7 x3 b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1     $ as XN4
XP8 y3 clk vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1   $ as XP2
XN8a y3 x3 s8 vss sg13_lv_nmos w=0.4u l=0.13u ng=1     $ as XN2a
XN8b s8 clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1   $ as XN2b
XP9 c y3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1      $ as XP3 (drives FF1's gate)
XN9a c y3 s9 vss sg13_lv_nmos w=0.4u l=0.13u ng=1      $ as XN3a
XN9b s9 clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1   $ as XN3b
* ---- bn = not b, static ----
XP10 bn b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     $ 2:1 p:n, drives 2 gates of FF1 (0.75 um)
XN10 bn b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     $ small: keeps b's load low
* ---- clk4 = a through two inverters, full swing into divctl (7 flop clocks, buf_2, wire) ----
XP11 an a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     $ first stage small: a is a dynamic node
XN11 an a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     $ 2:1 p:n
XP12 clk4 an vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2  $ fanout 4 from XP11/XN11; ~30 fF load in 50 ps
XN12 clk4 an vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1  $ 2:1 p:n
* ---- wire loads ----
Cwclk clk vss {cw_clk}
Cwx1 x1 vss {cw_x}
Cwx2 x2 vss {cw_x}
Cwx3 x3 vss {cw_x}
Cwy1 y1 vss {cw_x}
Cwy2 y2 vss {cw_x}
Cwy3 y3 vss {cw_x}
Cwa a vss {cw_q}
Cwb b vss {cw_q}
Cwc c vss {cw_q}
Cwbn bn vss {cw_q}
Cwan an vss {cw_q}
Cwck4 clk4 vss {cw_clk4}
.ends presc45
