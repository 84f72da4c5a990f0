* ring_core: three-stage differential ring with Maneatis symmetric loads and replica swing control.
*
* vbn   tail gate, from the diode NMOS in ring_ctrl. Mirror ratio: each stage tail (and the replica
*       tail) is w=16u l=0.5u; ring_ctrl's diode sets the ratio (see ring_ctrl).
* Swing reference sref (inside): a pmos diode (w=4u l=1u) carrying a copy of the 10 uA ib leg, so the
*       swing vdd - sref is a pmos |vgs| at fixed current: about 0.62 V at typ, smaller at fast (low
*       threshold), larger at slow and slow_cold. With the old fixed swing vsw = vdd/2 the load's
*       window sat at different currents at each corner (fast: the diode load alone is strong at
*       |vgs| = 0.63 V and the frequency stopped falling below ~25 uA; slow_cold: high threshold,
*       540 MHz already at 16 uA): band 0 could not sit inside the window at fast and below 600 MHz
*       at slow_cold at once. Core sweeps (ideal current into a w=1.6u l=0.5u diode, cw_o = 140f,
*       24u loads, 10 fF on o2; scratch decks, not committed): the rising part of f(I) starts at ~16 uA at
*       fast, slow and slow_cold alike; 540 MHz at 25, 33 and 30 uA; 1050 MHz with vbp > 0.15 V at
*       45, 67 and 49 uA (fast, slow, slow_cold).
* vsw   kept on the port list (the pll top wires it to vmid) but no longer used inside: the swing
*       follows sref.
* o*p/n stage outputs; o2p/o2n feed d2s.  ib: 10 uA leg from bias into the amplifier's diode and sref.
* cw_o  wire load on every stage output (both sides), the first-cut stand-in for extraction.
*
* Loads w=24u (was 20u): at slow the bias pmos runs out (vbp -> 0) near 100 uA in the 1.6u diode;
* band 15's high edge at slow (bands bench: 1096 MHz) needs ~75 uA there, where the core sweep
* reads vbp ~0.12 V (RV-2: >= 1050 MHz with vbp above 0). Not enough for DR-8: at slow with the
* 0.45/0.6 wire loads (cw_o 253 fF) band 15's high edge tops out at ~870 MHz for any iunit (2.4 to
* 9.7 uA tried, `MAJCLK_DR8=1` bands at slow): the loads run out before 950 MHz.

.subckt ring_core vbn vsw o0p o0n o1p o1n o2p o2n ib vdd vss cw_o=140f

* Stages: (ip in) -> (op on); op follows ip. Stage 0 takes o2 crossed: odd inversion count.
Xs0 o2n o2p o0p o0n vbn vbp vdd vss ring_stage cw=cw_o
Xs1 o0p o0n o1p o1n vbn vbp vdd vss ring_stage cw=cw_o
Xs2 o1p o1n o2p o2n vbn vbp vdd vss ring_stage cw=cw_o

* Replica half stage: input fully on (gate at vdd), same tail and load as a stage, so its
* drain sits at the stage's low level at the same current.
XMri rep vdd rt vss sg13_lv_nmos w=40u l=0.26u ng=8   $ same as stage input device
XMrt rt vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4    $ same as stage tail (ratio 16u to ring_ctrl's diode width)
XMrd rep rep vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4   $ same as stage diode load
XMrb rep vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4   $ same as stage bias load

* Replica amplifier. Both inputs (rep and sref, ~0.6 V) first go down one nmos vgs through
* matched followers, so that a pmos-input OTA (tail headroom) can take them and its output can
* still pull vbp to ~0.1 V at the top of the range. vbp rises with (rep - sref). 10 uA legs
* mirrored from the ib diode.
XMib ib ib vss vss sg13_lv_nmos w=2u l=1u               $ ib diode: 10 uA at vgs ~ 0.5 V
XMf1 vdd rep fr vss sg13_lv_nmos w=8u l=0.26u           $ follower, weak inversion: shift ~0.35 V
XMs1 fr ib vss vss sg13_lv_nmos w=2u l=1u               $ its 10 uA sink
XMf2 vdd sref fs vss sg13_lv_nmos w=8u l=0.26u          $ matched follower for the swing reference sref
XMs2 fs ib vss vss sg13_lv_nmos w=2u l=1u               $ fs's 10 uA sink, as Ms1: same shift for sref as for rep
XMim pb ib vss vss sg13_lv_nmos w=2u l=1u               $ 1:1 copy into the pmos diode
XMpd pb pb vdd vdd sg13_lv_pmos w=6u l=1u               $ pmos diode, |vgs| ~ 0.6 V at 10 uA
XMpt at pb vdd vdd sg13_lv_pmos w=6u l=1u               $ OTA tail 10 uA
XMa1 a1 fr at vdd sg13_lv_pmos w=8u l=0.5u ng=2         $ input, weak inversion at 5 uA
XMa2 vbp fs at vdd sg13_lv_pmos w=8u l=0.5u ng=2        $ input
XMl1 a1 a1 vss vss sg13_lv_nmos w=2u l=1u               $ mirror load, long for offset
XMl2 vbp a1 vss vss sg13_lv_nmos w=2u l=1u              $ mirror load
* Dominant pole on vbp: about 0.55 pF of load gates plus this MIM (0.6 pF) against ~90 uS of OTA
* gm: a ~12 MHz loop; the replica node's pole (1/gm of the loads, ~GHz) stays far above.
XCc vbp vdd cap_cmim w=20u l=20u
* swing reference: a pmos |vgs| at 10 uA (tracks the loads' threshold over corners)
XMrn sref ib vss vss sg13_lv_nmos w=2u l=1u              $ 10 uA copy of the ib leg
XMrp sref sref vdd vdd sg13_lv_pmos w=4u l=1u            $ |vgs| ~0.62 V at 10 uA, typ (0.70 V at w=2u: too large a swing)
.ends ring_core

* One Maneatis stage: nmos pair, symmetric pmos loads (diode || bias pmos), nmos tail.
.subckt ring_stage ip in op on vbn vbp vdd vss cw=140f
XMa on ip t vss sg13_lv_nmos w=40u l=0.26u ng=8   $ wide pair, weak inversion at 100 to 500 uA a side: gm well above the diode load's (stage gain > 2)
XMb op in t vss sg13_lv_nmos w=40u l=0.26u ng=8   $ twice the minimum length: flicker, matching
XMt t vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4  $ tail, 16u against ring_ctrl's diode (3.04u or 1.52u); l=0.5u for tail flicker and mirror accuracy
XLa on on vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4  $ diode load, l=0.5u (flicker); w set so band 15 keeps vbp > 0 at slow (sweep above)
XLb on vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 $ bias load, equal to the diode (symmetric load)
XLc op op vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4  $ diode load of the other side, as XLa
XLd op vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 $ bias load of the other side, as XLb
Cwp op vss {cw}                                     $ wire load (estimate until drawn)
Cwn on vss {cw}
.ends ring_stage
