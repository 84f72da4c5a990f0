* pfd: tri-state phase-frequency detector for majclk.
* Two dynamic (TSPC-type) resettable flops with D = 1, rising-edge clocked by ref (up) and
* fb (dn), cleared by rst = (up AND dn delayed) OR NOT en. Each flop output is split into
* complementary up/upb (dn/dnb) by an inverter against an always-on transmission gate at a small
* size, then driven out by three tapered inverters in each branch (up, upb, dn, dnb alike), so the
* pumps' switch gates and wires (~35 fF an output) see edges of 22 to 24 ps 20-80 % at typ (RV-14: the first
* cut's single 2u/1u driver gave 64 to 65 ps, which set the pumps' charge per ps of phase near lock to
* 2.2 times their current; the output chains, below, say how).
* lkd: flop output clocked by ref delayed ~1 ns; D = (up OR dn) OR q_early, where q_early is
* dn delayed ~1 ns sampled on the ref edge (fb early, second review case 3).
* Sizes: from the delay sweep of this cell's bench (blk_pfd, typ): the reset path sets the
* aligned up/dn pulse to 100-250 ps; minimum-length logic, since the PFD runs at 50 MHz only.
* The reset NAND's series NMOS (Mr3/Mr4) and the yu restore (Mu4/Md4) were widened after the
* first cut's pulse read 262 ps at slow and 141 ps at fast: a scratch sweep of the aligned pulse
* (build/pump/pfd_sweep, slow and fast) gave 224.5 and 121.0 ps with 3u/3u. The wider u1/d1
* inverters (RV-14) load yu/yd more: the aligned pulse reads 239.8 ps at slow (blk_pfd by hand).
.subckt pfd ref fb en up upb dn dnb lkd vdd vss
+ cw_ref=5f cw_fb=5f cw_en=3f cw_up=8f cw_upb=8f cw_dn=8f cw_dnb=8f cw_lkd=5f

* ---- wire loads on the ports that will be wired
Cwref ref vss {cw_ref}
Cwfb  fb  vss {cw_fb}
Cwen  en  vss {cw_en}
Cwup  up  vss {cw_up}
Cwupb upb vss {cw_upb}
Cwdn  dn  vss {cw_dn}
Cwdnb dnb vss {cw_dnb}
Cwlkd lkd vss {cw_lkd}

* ---- up flop (clock ref). xu: precharged high while ref low and rst low; yu: falls on ref rise.
XMu1 nu1 ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   $ precharge of xu: charges ~3 fF well within half a period
XMu2 xu  rst nu1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   $ series with Mu1, blocks precharge during reset
XMu3 xu  rst vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1   $ reset discharge of xu: sets part of the reset pulse
XMu4 yu  xu  vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1   $ restores yu when xu falls (reset): 3u (was 2u) shortens the reset pulse at slow
XMu5 yu  ref nu2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1   $ evaluates yu on the ref edge: 2u settles yu well inside the reset pulse (delay sweep)
XMu6 nu2 xu  vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1   $ series with Mu5, same width: symmetric stack
XMu7 u1  yu  vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1   $ inverter: u1 is the up level inside the cell; 3u (was 2u) drives the 1.2u split and settles the short pulse sooner (RV-14, scratch pfd_s6)
XMu8 u1  yu  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ PMOS twice the NMOS: balanced edges
* split into aligned complements: inverter against an always-on transmission gate (no latch:
* a cross-coupled pair was tried and widened the up-dn transfer by 5 ps at 20 ps offset)
XMu21 ur yu vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ separate tap for reset and lkd: keeps the NAND's state-dependent
XMu22 ur yu vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   $ (Miller) load off u1, which set 5-9 ps of up/dn asymmetry
XMu9  ub2 u1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ inverter branch (up level after three more inversions): small, so that u1 and the split nodes settle fast
XMu10 ub2 u1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   $ half the TG's width: matches the TG delay (sweep)
XMu11 ut2 vss u1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ always-on transmission gate (upb level after three inversions): drives one small gate only
XMu12 ut2 vdd u1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1   $ TG nmos, gate at vdd: half of Mu11 like the logic nmos, minimum L for speed
* output chains: three tapered inverters in each branch (fan-out about 2.5 a stage), equal in both
* branches. The pumps' switch gates and wires load each output with ~35 fF (estimate: cp_int 2u,
* cp_prop 1u and 0.5u gates, 18 fF of wire), not the 8 fF of the first estimate: the first cut's
* single 2u/1u driver gave 64 ps edges 20-80 %, and its TG straight into that driver smeared the
* shorter (later) pulse, so its falling edge came early. Near lock (typ, scratch runs of the pdgain
* deck, RV-14) the PFD's width difference was 1.28 ps a ps of phase and the pumps' charge per ps of
* width 1.75x their current; now 1.05 and 1.10 (pumps' charge per ps of phase 1.16x, was 2.24x).
* u1 and the split are wider too (s6 against s5: width difference 1.05 against 1.09 ps a ps).
XMu13 ua1 ub2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ up chain, stage 1: light load on the split node
XMu14 ua1 ub2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ nmos half the pmos: balanced edges
XMu15 ua2 ua1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1  $ up chain, stage 2: fan-out ~2.5
XMu16 ua2 ua1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1  $ nmos half the pmos
XMu17 up  ua2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1  $ up driver: ~35 fF of switch gates and wire in 22 to 24 ps 20-80 % (typ, scratch pfd_s6)
XMu18 up  ua2 vss vss sg13_lv_nmos w=6u l=0.13u ng=1  $ driver nmos, half the pmos: balanced edges into the switch gates
XMu23 uc1 ut2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ upb chain: the same three stages as the up chain
XMu24 uc1 ut2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ as Mu14
XMu25 uc2 uc1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1  $ as Mu15
XMu26 uc2 uc1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1  $ as Mu16
XMu19 upb uc2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1  $ upb driver, as Mu17: equal edges
XMu20 upb uc2 vss vss sg13_lv_nmos w=6u l=0.13u ng=1  $ as Mu18

* ---- dn flop (clock fb): a copy of the up flop
XMd1 nd1 fb  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   $ as Mu1
XMd2 xd  rst nd1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   $ as Mu2
XMd3 xd  rst vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1   $ as Mu3
XMd4 yd  xd  vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1   $ as Mu4
XMd5 yd  fb  nd2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1   $ as Mu5
XMd6 nd2 xd  vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1   $ as Mu6
XMd7 d1  yd  vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1   $ as Mu7
XMd8 d1  yd  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ as Mu8
XMd21 dr yd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ as Mu21/Mu22
XMd22 dr yd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   $ as Mu22
XMd9  db2 d1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ as Mu9
XMd10 db2 d1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   $ as Mu10
XMd11 dt2 vss d1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ as Mu11
XMd12 dt2 vdd d1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1   $ as Mu12
XMd13 da1 db2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ dn chain: as Mu13..18
XMd14 da1 db2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ as Mu14
XMd15 da2 da1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1  $ as Mu15
XMd16 da2 da1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1  $ as Mu16
XMd17 dn  da2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1  $ as Mu17
XMd18 dn  da2 vss vss sg13_lv_nmos w=6u l=0.13u ng=1  $ as Mu18
XMd23 dc1 dt2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ dnb chain: as Mu23..26, Mu19, Mu20
XMd24 dc1 dt2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ as Mu24
XMd25 dc2 dc1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1  $ as Mu25
XMd26 dc2 dc1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1  $ as Mu26
XMd19 dnb dc2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1  $ as Mu19
XMd20 dnb dc2 vss vss sg13_lv_nmos w=6u l=0.13u ng=1  $ as Mu20

* ---- reset: rst = NAND(NAND(ur,dr), en). The loop ur/dr -> NAND -> NAND -> xu/xd -> yu/yd -> ur/dr
* is the reset delay: without extra inverters it gives the aligned pulse of blk_pfd (reset_ps).
XMr1 na  ur vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    $ NAND(ur,dr): its delay is part of the reset pulse
XMr2 na  dr vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    $ NAND pmos on dr, equal to Mr1: same delay from ur and from dr
XMr3 na  ur nr1 vss sg13_lv_nmos w=3.0u l=0.13u ng=1    $ series nmos of the reset NAND: its fall is the slowest step of the reset loop; 3u (was 1u) brings the slow-corner pulse inside 250 ps
XMr4 nr1 dr vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1    $ series with Mr3, same width: symmetric stack
XMr9  rst na vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1   $ NAND(na,en) drives 4 flop gates: rst = reset
XMr10 rst en vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1   $ NAND pmos on en, equal to Mr9: en low forces the reset as fast
XMr11 rst na nr2 vss sg13_lv_nmos w=1.0u l=0.13u ng=1   $ stack nmos: rst falling only ends the reset, not critical at 50 MHz (estimate)
XMr12 nr2 en vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1   $ series with Mr11, same width: symmetric stack

* ---- lock-detect flag
* ref delayed ~1 ns and dn delayed ~1 ns: inverter, rppd-MIM RC (0.69 R C ~ 0.9 ns), inverter
XMl1 ra  ref vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ drives the RC
XMl2 ra  ref vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ half the pmos, minimum width: it only drives the ~10 kOhm RC
XRl1 ra rb vss rppd w=0.5u l=20u b=0                    $ 40 squares, ~10.4 kOhm typ
XCl1 rb vss cap_cmim w=9u l=9u                           $ ~122 fF: 0.69 R C ~ 0.9 ns
XMl3 refd rb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ restores the edge (ref level again) and drives the lkd flop clock
XMl4 refd rb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ half the pmos: balanced edges on the lkd flop clock (estimate)
XMl7 da  dr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    $ same delay for dn
XMl8 da  dr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1   $ as Ml2: same RC driver, same delay for dn
XRl2 da db vss rppd w=0.5u l=20u b=0
XCl2 db vss cap_cmim w=9u l=9u
XMl9  dnd db vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ restores the edge (dn level again)
XMl10 dnd db vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ half the pmos, minimum width: drives only the qe flop D input
XMl11 ud ur vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ dummy: loads ur as Ml7/Ml8 load dr (up/dn symmetry)
XMl12 ud ur vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as Ml8: dummy load on ur
Xqe qe qe_n ref dnd en vdd vss sg13g2_dfrbp_1           $ kit flop: dn delayed 1 ns, sampled on the ref edge
Xor lko ur dr qe vdd vss sg13g2_or3_1                    $ kit gate: (up or dn) or fb-early
Xlk lkd lkd_n refd lko en vdd vss sg13g2_dfrbp_1        $ kit flop: lkd, updated at ref + ~1 ns
.ends pfd

