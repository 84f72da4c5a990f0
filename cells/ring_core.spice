* ring_core: three-stage differential ring with Maneatis symmetric loads and replica swing control.
*
* vbn   tail gate, from the diode NMOS in ring_ctrl. Mirror ratio: each stage tail (and the replica
*       tail) is w=16u l=0.5u; ring_ctrl's diode sets the ratio (see ring_ctrl).
* vsw   the ladder's vmid (vdd/2): sets the swing reference's current iref = (vdd - vsw)/R1 (DR-6).
* Swing reference sref (inside): vdd - sref = a pmos |vgs| at that V/R current plus iref*R2, so the swing
*       follows the loads' threshold over process (RV-2) and not the beta-multiplier current, which moves
*       ~3.5x over temperature (the earlier reference, a pmos diode on a copy of the ib leg, moved band 5 at
*       typ by +25.5 / -26.4 % over -40..125 C: model fit). Sizes and figures beside the devices.
*       Before that, with the swing fixed at vsw = vdd/2, the load's window sat at different currents at
*       each corner (fast: the diode load alone is strong at |vgs| = 0.63 V; slow_cold: high threshold):
*       band 0 could not sit inside the window at fast and below 600 MHz at slow_cold at once.
* o*p/n stage outputs; o2p/o2n feed d2s.  ib: 10 uA leg from bias, biasing both amplifiers (never the swing).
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
* Swing reference sref (DR-6): a V/R current iref = (vdd - vsw)/R1 = vdd/(2 R1), ~8 uA, through a pmos
* diode at 1 uA/um in series with R2; sref = vdd - |vgs| - iref*R2. The pmos |vgs| follows the loads'
* threshold over process (RV-2); iref*R2 = (vdd/2)*R2/R1 is a flat fraction of vdd. The ring runs in its
* RC-limited regime (o2p swings well short of vdd - sref), so its frequency at fixed tail current falls
* with the loads' overdrive, not the swing: sizes chosen (scratch temperature runs, typ band 5, vmid) for
* a swing vdd - sref falling ~0.3 mV/K, which held band 5 within +1.3 / -2.0 % over -40..125 C
* (a temperature-flat swing, an ideal 0.6 V source in place of this reference, gave +13 / -17 %; the
* diode at 0.5 uA/um with 0.16 V of R2 gave -9 / +11 %). bands and model in the CI run: see docs/review.md, DR-6.
* The amplifier forces xr = vsw (vmid); pmos-input OTA behind matched followers, as the replica's.
XMg1 vdd vsw gw vss sg13_lv_nmos w=2u l=0.26u           $ follower on vsw: shifts ~0.35 V down into the pmos OTA's range
XMg2 gw ib vss vss sg13_lv_nmos w=0.5u l=1u             $ its sink, 1/4 of the ib diode: ~2.5 uA
XMh1 vdd xr gx vss sg13_lv_nmos w=2u l=0.26u            $ matched follower on xr (same shift)
XMh2 gx ib vss vss sg13_lv_nmos w=0.5u l=1u             $ its sink, as XMg2
XMqt qt pb vdd vdd sg13_lv_pmos w=1.5u l=1u             $ OTA tail, 1/4 of the pmos diode pb: ~2.5 uA
XMqa qd gw qt vdd sg13_lv_pmos w=4u l=0.5u              $ input, vsw side (weak inversion)
XMqb oa gx qt vdd sg13_lv_pmos w=4u l=0.5u              $ input, xr side
XMqc qd qd vss vss sg13_lv_nmos w=1u l=1u               $ mirror diode, long for offset
XMqd oa qd vss vss sg13_lv_nmos w=1u l=1u               $ mirror out: oa falls as xr rises
XCq oa vss cap_cmim w=12u l=12u                         $ ~220 fF: dominant pole (gm ~40 uS: ~30 MHz); xr's pole is gm(XMps)/C, far above
XR1 vdd xr vss rppd w=0.5u l=144u b=0                   $ R1 ~75 kOhm: iref = (vdd - vsw)/R1 ~8 uA (V/R, DR-6)
XMps nd oa xr xr sg13_lv_pmos w=8u l=0.5u               $ pass pmos (follower from oa to xr), bulk on its source: gate ~0.2 V stays in the OTA's range
XMnd nd nd vss vss sg13_lv_nmos w=8u l=1u               $ nmos diode of iref (vgs ~0.4 V: the pass keeps ~0.2 V of vds)
XMnc sref nd vss vss sg13_lv_nmos w=8u l=1u             $ 1:1 copy of iref, sunk from the reference stack
XRr2 sa sref vss rppd w=0.5u l=19u b=0                  $ R2 ~10 kOhm: ~0.08 V, a fixed fraction (R2/R1) of vsw
XMrp sa sa vdd vdd sg13_lv_pmos w=8u l=1u               $ reference diode at ~1 uA/um: |vgs| ~0.5 V, falling ~0.35 mV/K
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
