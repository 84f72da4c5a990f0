* ring_ctrl: the ring's tail current, summed into the diode NMOS whose gate is vbn.
*
*   I(vbn) = (8 + band[2:0]) * [ 12*iunit + 2*g*(Gm*(vint - vmid) + Gm*(vpp - vpn)) ]   (linear part)
*   and ring_core's tails (32u/1u) carry (32u / Wd) * I(vbn), with Wd = 46.12u for band3 = 0, 23.06u for band3 = 1
*
* so a band's current is (8 + band[2:0]) * (1 + band3) units: 8 .. 30, steps of 1/8 .. 1/15 of the band
* (design review RV-1: the fine-tune current is a fixed share of the band current, +-14 % of it over
* vint = 0.3 .. 0.9 V at typ in every band, so Kvi and Kvp go as the band's current; what Kv/f does
* over the bands then follows ring_core's f(I), measured by the bands bench as kvif_*).
*
* Noise (design review RV-8, DR-10: relative tail-current noise <= 8e-16 /Hz at 1 MHz at slow).
* df/f ~ dI/I, so every device that carries the tail current adds its relative noise to the ring's,
* and a mirror's relative noise goes as 1/I. This cut carries 7.9x the first cut's current in the
* vbn diode (mirror ratio into each ring tail 1.39 at band3 = 1, 0.69 at band3 = 0, from 10.5 and 5.3),
* degenerates every bank leg by 0.75 vr (~0.14 V), takes the V-to-I pairs' outputs differentially
* (both sides mirrored: side 1 into vbn, side 2 out of vbn through a sink), meant to cancel the pairs'
* tail noise (it does not: see XMt1), and draws the fine path's standing current from the filtered
* bank (the bank's unit is 12 iunit, the first cut's iunit plus its fine legs' standing It/K, scaled
* by 7.9). Attempt 2: the vbn diode and the ring's tails at l = 1u (see XMd). Figures: the
* block bench blk_ctrl_noise (ring_ctrl into copies of the ring's four tails, band 9, vint 0.537 V).
* blk_ctrl_noise at slow, 1 MHz: 2.52e-15 /Hz with the tails' drains at the ring's 0.50 V (2.43e-15 at
* the earlier 0.35 V; attempt 1 3.48e-15 there, with the diode and the ring's tails at l = 0.5u; first
* cut 2.6e-14; budget 8e-16). Its white floor is 1.4e-15 (1.53e-15 at 10 MHz).
* Split at slow, 1 MHz (each device's PSP sid and sfl at the operating point times its transfer from a
* unit current across it to the tail current; scratch split, drains at 0.35 V, 2.34e-15 without the
* ring's tails): vbn diode 0.60e-15 (white 0.24, flicker 0.36); the fine path 1.36e-15 (pmos diodes
* dsum and dsub with their rppd 0.38, copies 0.31, sink 0.30, the pairs' tails 0.19, Rd 0.13, pairs
* 0.05); the bank's legs with their rppd 0.34e-15 (white); reference and filter 0.05e-15. White in
* all 1.41e-15: the floor.
* What limits it: the attempts note "ring_ctrl's tail-current noise", attempt 2.
*
* iunit  the bank's unit current (nominal, typ): 4*iunit a reference cell. Re-centre the bands after
*        extraction by this one parameter (DR-8); Rref, every degeneration resistor and the pairs' Rd
*        follow it, so the fine share (2 g Gm against 12 iunit) stays the same when iunit moves.
*        DR-8 on the drawn ring (with its load MIMs; MAJCLK_DR8 bands by hand, 12:52 to 13:01 UTC): the
*        iunit that keeps band 15's high edge >= 1050 MHz and band 0's low edge <= 540 MHz lies in
*        typ 1.40..4.47, slow 1.91..5.09, slow_cold 1.61..5.26, fast 1.07..3.75, fast_hot 1.17..3.41 uA;
*        all five: 1.91..3.41. A third bound: at fast_hot the top bands' swing collapses above ~85 uA of
*        vbn current (30 units at band 15's high edge; band 13's high edge at 3.6u and band 14's at 3.2u
*        read a peak v(o2p) - v(o2n) under 50 mV, the bands bench's floor: bands by hand, 12:52 and 13:06
*        UTC), so iunit <= ~2.8u. 2.55u is the window's geometric middle, 11 % under that bound.
* Reference cell: pmos w=24u l=2u ng=4 over rppd Rs = 0.75 Rref at 4 iunit (Rs*4 iunit = 0.75 vr,
*        ~0.14 V at every corner: V/R, so the drop tracks vr). Every pmos source on preff is a whole
*        number of these cells (resistor and device together, by m), so its current is exact. The
*        reference itself is 4 cells (m=4) at 16 iunit, forced by 4 like V/R pass devices and Rref's
*        (DR-3): its source impedance sets how fast the bank's gates follow it while fast = 1.
* Main bank (filtered gate): legs of 1/2/4 units (3 cells a unit) steered by band0..band2 (pmos
*        switches) between vbn and a dummy node dmy that a follower holds at vbn's voltage (DR-10: a
*        leg's drain moves only by the follower's error, so a band step puts little charge on the
*        filtered gate), a fixed base leg of 8 units, and a keep-alive of 4 cells into dmy.
* Fine path: two like nmos pairs (vint against vmid, vpp against vpn; a = 1), rppd between the
*        sources, tails 2 It = 16 iunit each from the reference: Gm = 1/(Rd + 2/gm), saturating at
*        |vin| ~ It/Gm ~ 0.39 V (DR-7: bounds the ring's top). Side 1 of both pairs into the pmos
*        diode dsum, side 2 into dsub; band-weighted copies of dsum (g = 4 fingers of 1.04u against
*        dsum's 26.5u, per unit) into vbn, of dsub into the nmos diode nsk, which a 1:1 copy takes
*        back out of vbn. At vint = vmid, vpp = vpn the two cancel; only I1 - I2 reaches vbn.
* band3: halves the vbn diode (a second half switched in its source by band3's complement), which
*        doubles ring_core's mirror ratio: band 8 = 16 units follows band 7 = 15 units.
* Filter: the bank's gate reference goes through a long nmos in triode (gate at vdd, ~0.6 MOhm at
*        typ) onto 2 pF and the legs' ~25 pF of gates (corner ~9 kHz typ, below 30 kHz); fast = 1
*        shorts that resistor for a quick start (XMfs, see Start); a half-size dummy switch on the
*        filtered side takes back the bypass switch's charge at release.
* Start (DR-3): after the supply's ramp with the bias off, pref and the ~27 pF of filtered bank gates
*        sit near vdd when bias_en rises, and the reference amplifier's output near 0 V. While fast = 1
*        the bypass XMfs joins the gates to pref: its width sets how fast they come down (it carries
*        them in saturation: w=2u passed about 27 uA at slow_cold), and the reference's four cells
*        (m=4 on XMpr, XRpr, XMref, XRref) set the end of the settling through 1/gm + Rs. With
*        w=16u, when fast falls (rdy + 2 + 32 cycles, 0.76 to 0.84 us after bias_en), the gates are
*        within 0.05 mV of pref and pref within 1.0 mV of its settled level at every corner, and
*        the first search window's fb count reads -0.13 (slow_cold) to +0.23 (fast) against the
*        settled ring (startup from power-up, every corner, in the clean-clone run at 61d64e6).
*        At fast_hot it reads +0.96: leakage into the bank's gates settles preff 5.2 mV over
*        pref across XMrf, which the bypass removes until the release, and that step decays with the
*        filter (tau_bank about 9 us there).
*        The four cells cost 12 iunit of standing current; the reference's noise falls (4x the
*        area and current) and is filtered as before.
* Power: the bank's 15 units and both fine copies always flow (steered, never switched off):
*        1.43 mW at typ (vdd 1.2 V, ideal vr, 10 uA ib), the same in every band. The reference's
*        four cells: 1.417 -> 1.467 mW at typ, band 8 (scratch deck, the bias cell's vr).

.subckt ring_ctrl vint vmid vpp vpn band3 band2 band1 band0 vr vbn fast ib vdd vss
+ iunit=2.55u cw_vbn=20f cw_ref=10f

* ---- V/R reference: amplifier forces vr (vdd/6) across Rref (4 in parallel), Iref = 16*iunit.
XRref vx vss vss rppd w=1u l={0.2/(4*iunit)/260*1e-6} b=0 m=4  $ vr/Rref = 4*iunit at typ (260 ohm/sq) each; m=4: 16 iunit (DR-3)
XMref pref ga vx vss sg13_lv_nmos w=4u l=0.5u m=4       $ pass device, vgs ~ 0.45 V at 15 uA each; m=4 keeps that density
XRpr vdd spr vdd rppd w=1u l={0.75*0.2/(4*iunit)/260*1e-6} b=0 m=4  $ Rs = 0.75 Rref: 0.75 vr of degeneration (the reference cell), m=4 as XMpr
XMpr pref pref spr vdd sg13_lv_pmos w=24u l=2u ng=4 m=4 $ reference diode, 4 cells of 4 iunit; l=2u: flicker. m=4: a quarter of one cell's
*                                                         impedance on pref, so the filtered gates settle before fast falls (DR-3)
* amplifier: pmos-input OTA (inputs at 0.2 V), out ga rises with (vr - vx); tail 10 uA from ib
XMib ib ib vss vss sg13_lv_nmos w=2u l=1u               $ ib diode, 10 uA
XMim pb ib vss vss sg13_lv_nmos w=2u l=1u               $ 1:1 into the pmos diode
XMpd pb pb vdd vdd sg13_lv_pmos w=6u l=1u               $ pmos diode
XMpt at pb vdd vdd sg13_lv_pmos w=6u l=1u               $ OTA tail 10 uA
XMa1 a1 vr at vdd sg13_lv_pmos w=8u l=0.5u ng=2         $ input pair, weak inversion
XMa2 ga vx at vdd sg13_lv_pmos w=8u l=0.5u ng=2         $ matched to Ma1 (vx input); l=0.5u for offset, weak inversion at 5 uA (estimate)
XMl1 a1 a1 vss vss sg13_lv_nmos w=2u l=1u               $ mirror load
XMl2 ga a1 vss vss sg13_lv_nmos w=2u l=1u               $ mirror load, as Ml1: l=1u for offset and output resistance (estimate)
XCa ga vss cap_cmim w=10u l=10u                         $ 150 fF: dominant pole of the Iref loop

* ---- filter of the bank's gate reference
XMrf pref vdd preff vss sg13_lv_nmos w=0.15u l=10u      $ triode, gate at vdd: ~0.6 MOhm typ. A pmos with its gate at vss (first cut)
*                                                         turns off at slow_cold once pref is 0.14 V lower (degeneration): preff sat 38 mV off
*                                                         pref; and the legs' gate leakage through 10 MOhm moved preff by 11 mV at slow
XMfs pref fast preff vss sg13_lv_nmos w=16u l=0.13u     $ fast = 1: bypass. w=16u: from power-up (gates near vdd) it carries the bank's
*                                                         ~27 pF down to pref within START's 32 cycles at every corner; w=2u saturated
*                                                         near 27 uA at slow_cold and left preff 73 mV over pref when fast fell
XMfc preff fastb preff vss sg13_lv_nmos w=8u l=0.13u    $ half-size dummy on the filtered side, driven by fast's complement:
*                                                         takes back the half of XMfs's channel charge that goes to preff at release
XIfp fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u       $ fast's complement
XIfn fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u
XCf preff vdd cap_cmim w=36.5u l=36.5u                  $ 2.0 pF, beside ~25 pF of leg gates
Cwr preff vss {cw_ref}

* ---- band bits' complements (kit-size inverters)
XIn0p b0n band0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIn0n b0n band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIn1p b1n band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIn1n b1n band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIn2p b2n band2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIn2n b2n band2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIn3p b3n band3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIn3n b3n band3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* ---- main bank: a unit = 3 reference cells (12 iunit, ~43 uA typ), each cell with its own Rs (m).
*      Headroom: vbn reaches ~0.79 V at band 15, slow; the leg keeps ~0.2 V of vsd under 0.14 V of Rs.
XRbb vdd sbb vdd rppd w=1u l={0.75*0.2/(4*iunit)/260*1e-6} b=0 m=24
XMbb db preff sbb vdd sg13_lv_pmos w=24u l=2u ng=4 m=24 $ base leg: 8 units (band 0 = 8 units: pitch 1/8 at most)
XRb0 vdd sb0 vdd rppd w=1u l={0.75*0.2/(4*iunit)/260*1e-6} b=0 m=3
XMb0 d0 preff sb0 vdd sg13_lv_pmos w=24u l=2u ng=4 m=3  $ band0: 1 unit
XRb1 vdd sb1 vdd rppd w=1u l={0.75*0.2/(4*iunit)/260*1e-6} b=0 m=6
XMb1 d1 preff sb1 vdd sg13_lv_pmos w=24u l=2u ng=4 m=6  $ band1: 2 units
XRb2 vdd sb2 vdd rppd w=1u l={0.75*0.2/(4*iunit)/260*1e-6} b=0 m=12
XMb2 d2 preff sb2 vdd sg13_lv_pmos w=24u l=2u ng=4 m=12 $ band2: 4 units
XRbk vdd sbk vdd rppd w=1u l={0.75*0.2/(4*iunit)/260*1e-6} b=0 m=4
XMbk dk preff sbk vdd sg13_lv_pmos w=24u l=2u ng=4 m=4  $ keep-alive, 4 cells (16 iunit) always into dmy: above the sink's leakage
*                                                         at its lowest gate, so dmy stays near vbn when no leg is steered off
XSwb db vss vbn vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=8 $ always-on switch: the same drain drop as the legs (~40 uA a unit)
XSw0 d0 b0n vbn vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1 $ steering pair of the 1-unit leg: to vbn on band0 ...
XSx0 d0 band0 dmy vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1 $ ... to dmy otherwise
XSw1 d1 b1n vbn vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=2 $ 2-unit leg, 2 copies of the unit switch
XSx1 d1 band1 dmy vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=2
XSw2 d2 b2n vbn vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=4 $ 4-unit leg, 4 copies of the unit switch
XSx2 d2 band2 dmy vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=4
XSxk dk vss dmy vdd sg13_lv_pmos w=4u l=0.13u m=1       $ keep-alive's always-on switch

* ---- fine bank A: copies of dsum (side 1 of both pairs) into vbn. A unit = 4 fingers of 1.04u/0.5u
*      (g = 4*1.04/26.5 against XMo1), each over its rppd Rf (0.06 V at its current, as XMo1's Ro).
*      l = 0.5u: with l = 1u the dsum pole alone put the port's 50 % at 2.8 ns (typ); 0.26u cost 1.7x the noise.
XRfa vdd sfb vdd rppd w=1u l={0.06/(8*iunit)*13.25/1.04/260*1e-6} b=0 m=32
XFbb fb dsum sfb vdd sg13_lv_pmos w=1.04u l=0.5u m=32   $ base: 8 fine units
XRf0 vdd sf0 vdd rppd w=1u l={0.06/(8*iunit)*13.25/1.04/260*1e-6} b=0 m=4
XFb0 f0 dsum sf0 vdd sg13_lv_pmos w=1.04u l=0.5u m=4    $ band0
XRf1 vdd sf1 vdd rppd w=1u l={0.06/(8*iunit)*13.25/1.04/260*1e-6} b=0 m=8
XFb1 f1 dsum sf1 vdd sg13_lv_pmos w=1.04u l=0.5u m=8    $ band1
XRf2 vdd sf2 vdd rppd w=1u l={0.06/(8*iunit)*13.25/1.04/260*1e-6} b=0 m=16
XFb2 f2 dsum sf2 vdd sg13_lv_pmos w=1.04u l=0.5u m=16   $ band2
XTwb fb vss vbn vdd sg13_lv_pmos w=2u l=0.13u m=8        $ always-on
XTw0 f0 b0n vbn vdd sg13_lv_pmos w=2u l=0.13u m=1        $ steering pair of the fine band0 leg
XTx0 f0 band0 dmy vdd sg13_lv_pmos w=2u l=0.13u m=1
XTw1 f1 b1n vbn vdd sg13_lv_pmos w=2u l=0.13u m=2        $ fine band1 leg
XTx1 f1 band1 dmy vdd sg13_lv_pmos w=2u l=0.13u m=2
XTw2 f2 b2n vbn vdd sg13_lv_pmos w=2u l=0.13u m=4        $ fine band2 leg
XTx2 f2 band2 dmy vdd sg13_lv_pmos w=2u l=0.13u m=4

* ---- fine bank B: copies of dsub (side 2 of both pairs), as bank A, into the sink diode nsk
XRga vdd sgb vdd rppd w=1u l={0.06/(8*iunit)*13.25/1.04/260*1e-6} b=0 m=32
XGbb gb dsub sgb vdd sg13_lv_pmos w=1.04u l=0.5u m=32   $ base: 8 fine units
XRg0 vdd sg0 vdd rppd w=1u l={0.06/(8*iunit)*13.25/1.04/260*1e-6} b=0 m=4
XGb0 g0 dsub sg0 vdd sg13_lv_pmos w=1.04u l=0.5u m=4    $ band0
XRg1 vdd sg1 vdd rppd w=1u l={0.06/(8*iunit)*13.25/1.04/260*1e-6} b=0 m=8
XGb1 g1 dsub sg1 vdd sg13_lv_pmos w=1.04u l=0.5u m=8    $ band1
XRg2 vdd sg2 vdd rppd w=1u l={0.06/(8*iunit)*13.25/1.04/260*1e-6} b=0 m=16
XGb2 g2 dsub sg2 vdd sg13_lv_pmos w=1.04u l=0.5u m=16   $ band2
XUwb gb vss nsk vdd sg13_lv_pmos w=2u l=0.13u m=8        $ always-on
XUw0 g0 b0n nsk vdd sg13_lv_pmos w=2u l=0.13u m=1        $ steered as bank A: to nsk when the band bit is on ...
XUx0 g0 band0 dmy vdd sg13_lv_pmos w=2u l=0.13u m=1      $ ... to dmy otherwise
XUw1 g1 b1n nsk vdd sg13_lv_pmos w=2u l=0.13u m=2
XUx1 g1 band1 dmy vdd sg13_lv_pmos w=2u l=0.13u m=2
XUw2 g2 b2n nsk vdd sg13_lv_pmos w=2u l=0.13u m=4
XUx2 g2 band2 dmy vdd sg13_lv_pmos w=2u l=0.13u m=4
* sink: the nsk diode and its 1:1 copy out of vbn, each over 1 kOhm (0.07 V at band 9; 2.3 kOhm put the
* copy into triode at band 15, vint 0.3 V: the fine current there read 4.5 % high)
XMkd nsk nsk skd vss sg13_lv_nmos w=4u l=0.5u           $ up to ~0.2 mA at band 15, vint low
XRkd skd vss vss rppd w=2u l=7.7u b=0
XMko vbn nsk sko vss sg13_lv_nmos w=4u l=0.5u           $ as XMkd: takes side 2's copy out of vbn
XRko sko vss vss rppd w=2u l=7.7u b=0

* ---- dummy node held at vbn's voltage by a follower, so a steered leg's drain does not move at a
*      band step (a plain nmos diode there moved dmy 0.45 -> 0.61 V at band 7 -> 8, typ, and the
*      legs' drain capacitance put 0.24 mV on preff in the first cut).
XMxs dmy gx vss vss sg13_lv_nmos w=12u l=0.5u           $ sink for the steered-off legs (up to ~0.4 mA at band 8): wide enough that gx sits
*                                                         near the amplifier's balance there (w=6u: dmy 13 mV over vbn at band 8, slow;
*                                                         bands dr10_settle_pct 0.135 against 0.079 with 12u). w=16u with the 8u pair
*                                                         leaked 22 uA at the lowest gx (125 C): dmy 80 mV under vbn at band 7
XMdm dmy dmy vss vss sg13_lv_nmos w=0.3u l=4u           $ weak diode beside the sink: sets dmy while the sink is off
XMxt xt ib vss vss sg13_lv_nmos w=2u l=1u               $ follower amplifier's tail: 10 uA from the ib diode
XMx1 xa dmy xt vss sg13_lv_nmos w=2u l=0.5u             $ nmos input pair (0.5 .. 0.8 V) at 5 uA; dmy on the diode side. 2u, not 8u:
*                                                         ~60 mV more vgs puts xt, the lowest gx, lower, so the wide sink can turn off
XMx2 gx vbn xt vss sg13_lv_nmos w=2u l=0.5u             $ vbn on the output side: gx falls when vbn > dmy, the sink takes less, dmy rises
XMx3 xa xa vdd vdd sg13_lv_pmos w=4u l=1u               $ mirror load
XMx4 gx xa vdd vdd sg13_lv_pmos w=4u l=1u               $ mirror load
XCx gx dmy cap_cmim w=10u l=10u                         $ 150 fF Miller capacitor across the sink (two-stage loop)

* ---- tails of both pairs: 2 It = 16 iunit each (4 cells a pair) through an nmos diode, split in halves
XRtp vdd stp vdd rppd w=1u l={0.75*0.2/(4*iunit)/260*1e-6} b=0 m=8
XMtp tn preff stp vdd sg13_lv_pmos w=24u l=2u ng=4 m=8  $ 8 cells = 32 iunit: both pairs' tails
XMtn tn tn vss vss sg13_lv_nmos w=2u l=1u m=32          $ nmos diode for 32 iunit (unit w=2u l=1u, vdsat ~0.1 V)
XMt1 s1 tn vss vss sg13_lv_nmos w=2u l=1u m=8           $ It = 8 iunit. Its noise does not cancel in I1 - I2: Rd (9.5k) against Mi1's 1/gm sends most of it to side 1 (1 MHz, slow: |H| 4.8 into the tails against the vbn diode's 5.0; scratch split)
XMt2 s2 tn vss vss sg13_lv_nmos w=2u l=1u m=8           $ as Mt1 (integral pair, vmid side)
XMt3 s3 tn vss vss sg13_lv_nmos w=2u l=1u m=8           $ as Mt1, proportional pair
XMt4 s4 tn vss vss sg13_lv_nmos w=2u l=1u m=8           $ as Mt3

* ---- integral pair: vint against vmid (weak inversion, wide: low vgs for headroom). Twice the first
*      cut's current, Rd halved, so Gm and the saturation voltage stay: Rd's and the diodes' noise
*      against the fine current halves (3x was 7 % quieter again at 0.12 mW more).
XMi1 dsum vint s1 vss sg13_lv_nmos w=32u l=0.26u ng=4   $ gm ~ 0.65 mS at 29 uA, weak inversion; l = 2x min
XMi2 dsub vmid s2 vss sg13_lv_nmos w=32u l=0.26u ng=4   $ as Mi1, matched half on vmid; its drain current is side 2 (dsub)
XRdi s1 s2 vss rppd w=0.5u l={0.5e-6*19e3/2*3.6e-6/iunit/260} b=0  $ Rd 9.5k at iunit 3.6u (goes as 1/iunit): Gm ~ 76 uA/V
* ---- proportional pair: vpp against vpn, the same (a = 1)
XMp1 dsum vpp s3 vss sg13_lv_nmos w=32u l=0.26u ng=4    $ copy of Mi1 (a = 1): same size gives Kvp = Kvi
XMp2 dsub vpn s4 vss sg13_lv_nmos w=32u l=0.26u ng=4    $ copy of Mi2: vpn half, side 2
XRdp s3 s4 vss rppd w=0.5u l={0.5e-6*19e3/2*3.6e-6/iunit/260} b=0  $ as XRdi

* ---- the pairs' two sides into two like pmos diodes (0.06 V of rppd each: more drop puts Mi1 into
*      triode at vint 0.9 V, slow, where its vds is already ~0.05 V)
XRo1 vdd so1 vdd rppd w=25.48u l={0.06/(8*iunit)*13.25/1.04/260*1e-6} b=0  $ Ro = Rf / 25.48 (25.48 fingers' worth)
XMo1 dsum dsum so1 vdd sg13_lv_pmos w=26.5u l=0.5u ng=8 $ side 1: 2 It at balance (58 uA typ), weak inversion for headroom
XRo2 vdd so2 vdd rppd w=25.48u l={0.06/(8*iunit)*13.25/1.04/260*1e-6} b=0
XMo2 dsub dsub so2 vdd sg13_lv_pmos w=26.5u l=0.5u ng=8 $ side 2, as XMo1

* ---- the diode that ring_core's tails mirror: 7.9x the first cut's (1.52u single finger), as fingers of
*      1.44u (the same narrow-finger behaviour as the first cut, so the band plan stays; fingers of 3u read 4 % low).
*      Attempt 2 (RV-8): diode and the ring's tails both at l = 1u with W/L kept (were 11.53u/0.5u ng=8 and
*      16u/0.5u ng=4): the diode's noise at slow, 1 MHz, 1.49e-15 -> 0.60e-15 /Hz (scratch split); ring current
*      +0.9 % at slow, +0.8 % at typ (band 9, blk_ctrl_noise), vbn 40 mV lower (more vsd for the bank legs).
XMd vbn vbn vss vss sg13_lv_nmos w=23.06u l=1u ng=16   $ half diode, always on: ratio 32u/23.06u = 1.39 into each ring tail; l=1u like the tails
XMdh vbn vbn xdh vss sg13_lv_nmos w=23.06u l=1u ng=16  $ other half, in while band3 = 0
XSdh xdh b3n vss vss sg13_lv_nmos w=32u l=0.13u ng=4    $ its source switch, gate at vdd when on (band3 = 1 doubles ring_core's ratio)
Cwv vbn vss {cw_vbn}
.ends ring_ctrl
