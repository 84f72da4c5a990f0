* ring_ctrl: the ring's tail current, summed into the diode NMOS whose gate is vbn.
*
*   I(vbn) = (8 + band[2:0]) * [ iunit + (It + Gm*(vint - vmid) + Gm*(vpp - vpn)) / K ]   (linear part)
*   and ring_core's tails carry (16u / Wd) * I(vbn), with Wd = 3.04u for band3 = 0, 1.52u for band3 = 1
*
* so a band's current is (8 + band[2:0]) * (1 + band3) units: 8 .. 30, steps of 1/8 .. 1/15 of the band
* (design review RV-1: the fine-tune current is a fixed share of the band current, +-14 % of it over
* vint = 0.3 .. 0.9 V at typ in every band, so Kvi and Kvp go as the band's current; what Kv/f does
* over the bands then follows ring_core's f(I), measured by the bands bench as kvif_*).
*
* iunit  the bank's unit current (nominal, typ): Iref = vr/Rref = 4*iunit. Re-centre the bands after
*        extraction by this one parameter (DR-8); Rref and both degeneration resistors follow it, so
*        the fine share (It/K, Gm/K against iunit) stays the same when iunit moves.
* Main bank (filtered gate): pmos legs of 1/2/4 units steered by band0..band2 (pmos switches) between
*        vbn and a dummy node dmy that a follower holds at vbn's voltage (DR-10: a leg's drain moves
*        only by the follower's error, a few mV, so a band step puts little charge on the filtered gate
*        reference), a fixed base leg of 8 units, and a 4-unit keep-alive leg into dmy.
* Fine bank (unfiltered gate, dsum): the two V-to-I pairs' summed output through the pmos diode XMo1,
*        copied by legs of the same weights (8 base, 1/2/4) at 1/K = 1/15.4 a unit, steered like the
*        main legs. The proportional path keeps its bandwidth; its current scales with the band.
* V-to-I: two like nmos pairs, rppd degeneration Rd between the sources, tails It = 8*iunit from the
*        reference: Gm = 1/(Rd + 2/gm). Each steers fully at |vin| ~ It/(2 Gm) ~ 0.39 V (it saturates,
*        which bounds the ring's top). The proportional pair is the integral pair's copy (Kvp = Kvi per
*        volt of vpp - vpn).
* band3: halves the vbn diode (a second half switched in its source by band3's complement), which
*        doubles ring_core's mirror ratio: band 8 = 16 units follows band 7 = 15 units.
* Filter: the main bank's gate reference goes through a long pmos in triode (~10 MOhm) onto 2 pF
*        (corner ~8 kHz, below 30 kHz); fast = 1 shorts that resistor for a quick start; a half-size
*        dummy switch on the filtered side takes back the bypass switch's charge at release.

.subckt ring_ctrl vint vmid vpp vpn band3 band2 band1 band0 vr vbn fast ib vdd vss
+ iunit=3.6u cw_vbn=20f cw_ref=10f

* ---- V/R reference: amplifier forces vr (vdd/6) across Rref, Iref = 4*iunit.
XRref vx vss vss rppd w=1u l={0.2/(4*iunit)/260*1e-6} b=0    $ vr/Rref = 4*iunit at typ (260 ohm/sq)
XMref pref ga vx vss sg13_lv_nmos w=4u l=0.5u           $ pass device, vgs ~ 0.45 V at 15 uA
XMpr pref pref vdd vdd sg13_lv_pmos w=12u l=1u ng=2     $ reference diode = 4 units (unit w=3u l=1u, |vgs| ~ 0.55 V)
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
XMrf pref vss preff vdd sg13_lv_pmos w=0.15u l=20u      $ triode, |vgs| ~ 0.65 V: ~10 MOhm
XMfs pref fast preff vss sg13_lv_nmos w=2u l=0.13u      $ fast = 1: bypass (~5 kOhm)
XMfc preff fastb preff vss sg13_lv_nmos w=1u l=0.13u    $ half-size dummy on the filtered side, driven by fast's complement:
*                                                         takes back the half of XMfs's channel charge that goes to preff at release
XIfp fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u       $ fast's complement
XIfn fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u
XCf preff vdd cap_cmim w=36.5u l=36.5u                  $ 2.0 pF: 10 MOhm * 2 pF -> ~8 kHz (4 pF was tried: no change of the band step or release figures)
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

* ---- main bank legs (unit = w=3u l=1u pmos at iunit), steered between vbn and dmy by pmos switches:
*      vbn reaches ~0.8 V at band 15 (the ring tails' vgs), where an nmos switch with its gate at vdd
*      no longer conducts (first try: slow, band 15 read 620 MHz)
XMbb db preff vdd vdd sg13_lv_pmos w=3u l=1u m=8        $ base leg: 8 units (band 0 = 8 units: pitch 1/8 at most)
XMb0 d0 preff vdd vdd sg13_lv_pmos w=3u l=1u m=1        $ band0: 1 unit
XMb1 d1 preff vdd vdd sg13_lv_pmos w=3u l=1u m=2        $ band1: 2 units
XMb2 d2 preff vdd vdd sg13_lv_pmos w=3u l=1u m=4        $ band2: 4 units
XMbk dk preff vdd vdd sg13_lv_pmos w=3u l=1u m=4        $ keep-alive: 4 units always into dmy, so dmy never empties
XSwb db vss vbn vdd sg13_lv_pmos w=1u l=0.13u m=8       $ always-on switch: the same drain drop as the legs
XSw0 d0 b0n vbn vdd sg13_lv_pmos w=1u l=0.13u m=1       $ steering pair of the 1-unit leg: to vbn on band0 ...
XSx0 d0 band0 dmy vdd sg13_lv_pmos w=1u l=0.13u m=1     $ ... to dmy otherwise
XSw1 d1 b1n vbn vdd sg13_lv_pmos w=1u l=0.13u m=2       $ 2-unit leg, 2 copies of the unit switch
XSx1 d1 band1 dmy vdd sg13_lv_pmos w=1u l=0.13u m=2
XSw2 d2 b2n vbn vdd sg13_lv_pmos w=1u l=0.13u m=4       $ 4-unit leg, 4 copies of the unit switch
XSx2 d2 band2 dmy vdd sg13_lv_pmos w=1u l=0.13u m=4
XSxk dk vss dmy vdd sg13_lv_pmos w=1u l=0.13u m=4       $ keep-alive's always-on switch

* ---- fine bank: copies of dsum (XMo1, w=16u) at 1/K = 1.04u/16u a unit, same weights and steering
XFbb fb dsum vdd vdd sg13_lv_pmos w=1.04u l=0.5u m=8     $ base: 8 fine units
XFb0 f0 dsum vdd vdd sg13_lv_pmos w=1.04u l=0.5u m=1     $ band0
XFb1 f1 dsum vdd vdd sg13_lv_pmos w=1.04u l=0.5u m=2     $ band1
XFb2 f2 dsum vdd vdd sg13_lv_pmos w=1.04u l=0.5u m=4     $ band2
XTwb fb vss vbn vdd sg13_lv_pmos w=1u l=0.13u m=2        $ always-on
XTw0 f0 b0n vbn vdd sg13_lv_pmos w=1u l=0.13u m=1        $ steering pair of the fine band0 leg
XTx0 f0 band0 dmy vdd sg13_lv_pmos w=1u l=0.13u m=1
XTw1 f1 b1n vbn vdd sg13_lv_pmos w=1u l=0.13u m=1        $ fine band1 leg
XTx1 f1 band1 dmy vdd sg13_lv_pmos w=1u l=0.13u m=1
XTw2 f2 b2n vbn vdd sg13_lv_pmos w=1u l=0.13u m=1        $ fine band2 leg
XTx2 f2 band2 dmy vdd sg13_lv_pmos w=1u l=0.13u m=1

* ---- dummy node held at vbn's voltage by a follower, so a steered leg's drain does not move at a
*      band step (a plain nmos diode there moved dmy 0.45 -> 0.61 V at band 7 -> 8, typ, and the
*      legs' drain capacitance put 0.24 mV on preff; with the follower preff ends 0.03 mV off, slow,
*      ring_ctrl alone). Bands bench, band 7 -> 8, 320 ns: 0.01 to 0.09 % over the five corners;
*      the plain diode was not rerun on the corrected bench, so its share is not measured.
XMxs dmy gx vss vss sg13_lv_nmos w=2u l=1u              $ sink for the steered-off legs (4 .. 11 units, up to ~60 uA); off at gx ~0.25 V (the pair's tail node)
XMdm dmy dmy vss vss sg13_lv_nmos w=0.3u l=4u           $ weak diode beside the sink: sets dmy while the sink is off; above vbn at the keep-alive current alone
XMxt xt ib vss vss sg13_lv_nmos w=2u l=1u               $ follower amplifier's tail: 10 uA from the ib diode
XMx1 xa dmy xt vss sg13_lv_nmos w=8u l=0.5u             $ nmos input pair (0.5 .. 0.8 V), weak inversion at 5 uA; dmy on the diode side
XMx2 gx vbn xt vss sg13_lv_nmos w=8u l=0.5u             $ vbn on the output side: gx falls when vbn > dmy, the sink takes less, dmy rises
XMx3 xa xa vdd vdd sg13_lv_pmos w=4u l=1u               $ mirror load
XMx4 gx xa vdd vdd sg13_lv_pmos w=4u l=1u               $ mirror load
XCx gx dmy cap_cmim w=10u l=10u                         $ 150 fF Miller capacitor across the sink (two-stage loop; a plain 150 fF from gx to vss rang: dmy moved +-5 mV at 20 ns)

* ---- tails of both pairs: It = 8 units through an nmos diode, split in halves
XMtp tn preff vdd vdd sg13_lv_pmos w=3u l=1u m=16       $ 16 units: both pairs' tails (2 x It)
XMtn tn tn vss vss sg13_lv_nmos w=2u l=1u m=16          $ nmos diode for 16 units (unit w=2u l=1u, vdsat ~0.1 V)
XMt1 s1 tn vss vss sg13_lv_nmos w=2u l=1u m=4           $ It/2 = 4 units
XMt2 s2 tn vss vss sg13_lv_nmos w=2u l=1u m=4           $ It/2 = 4 units, as Mt1 (integral pair, vmid side)
XMt3 s3 tn vss vss sg13_lv_nmos w=2u l=1u m=4           $ It/2 = 4 units for the proportional pair, as Mt1
XMt4 s4 tn vss vss sg13_lv_nmos w=2u l=1u m=4           $ as Mt3

* ---- integral pair: vint against vmid (weak inversion, wide: low vgs for headroom)
XMi1 dsum vint s1 vss sg13_lv_nmos w=16u l=0.26u ng=2   $ gm ~ 350 uS at 14.4 uA, weak inversion; l = 2x min
XMi2 vdd vmid s2 vss sg13_lv_nmos w=16u l=0.26u ng=2    $ as Mi1, matched half on vmid; drain to vdd, only dsum is used
XRdi s1 s2 vss rppd w=0.5u l={0.5e-6*19e3*3.6e-6/iunit/260} b=0  $ Rd 19k at iunit 3.6u (goes as 1/iunit): Gm ~ 38 uA/V
* ---- proportional pair: vpp against vpn, the same (a = 1)
XMp1 dsum vpp s3 vss sg13_lv_nmos w=16u l=0.26u ng=2    $ copy of Mi1 (a = 1): same size gives Kvp = Kvi
XMp2 vdd vpn s4 vss sg13_lv_nmos w=16u l=0.26u ng=2     $ copy of Mi2: vpn half, drain to vdd
XRdp s3 s4 vss rppd w=0.5u l={0.5e-6*19e3*3.6e-6/iunit/260} b=0  $ as XRdi

* ---- both pairs' output currents into the fine bank's diode
XMo1 dsum dsum vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4    $ diode, up to 2 It (58 uA) at |vgs| ~ 0.5 V: keeps the pairs' drains out of triode

* ---- the diode that ring_core's tails mirror
XMd vbn vbn vss vss sg13_lv_nmos w=1.52u l=0.5u          $ half diode, always on; band 0 at the low compliance edge
*                                                          (~38 uA) gives ~20 uA in a 1.6u diode: inside ring_core's window at every corner
XMdh vbn vbn xdh vss sg13_lv_nmos w=1.52u l=0.5u         $ other half, in while band3 = 0
XSdh xdh b3n vss vss sg13_lv_nmos w=4u l=0.13u           $ its source switch, gate at vdd when on (band3 = 1 doubles ring_core's ratio)
Cwv vbn vss {cw_vbn}
.ends ring_ctrl
