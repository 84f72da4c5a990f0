* Study copy (attempt 2 at the jitter row, docs/attempts/jitter.md), not a cell of the product:
* the study folder's ring_ctrl.spice as it stood at the end of session 23 (md5 dde134915c41603224a3f5b5d867ced3).
* ring_ctrl (third cut): the band's tail current into vbn, and both loop ports into vtune.
*
*   I(vbn)   = (8 + band[2:0]) units of 32 iunit (V/R: vr / rppd) into a diode of 128u/1u (band3 = 0)
*              or 64u/1u (band3 = 1), 4u fingers as ring_core's 192u/1u ng=48 tails, which carry 1.5 or
*              3 times it (RV-21: ratio <= 3). A band is (8 + band[2:0]) (1 + band3) units, 8 .. 30.
*   I(vtune) = I_c + G (vint - vmid) + G (vpp - vpn)   (a = 1; linear part), out of a pmos diode of
*              16 fingers 6u/0.26u (the fingers of ring_core's tuning shares, which mirror it).
*              G and most of I_c come from (8 + band[2:0]) (1 + band3) like slices (RV-1: a fixed share
*              of the band's current); vbn carries the band alone (RV-12). Interface and its figures:
*              interface.md (beside this copy).
*   Integral port: a single-ended degenerated nmos pair a slice, side 1 into vtune, side 2 to vdd.
*              Its standing current (~0.8 of I_c) is I_c's main part; copies of ring_core's vtc sink
*              on vbn (3.4 units) add the rest, so vtune sits at vtc at the centre.
*   Proportional port: a differential degenerated pair a slice, side 2 mirrored back (I1 - I2).
*   Why single-ended for the integral port: at the same G its Rd is half, and it needs neither the
*   mirror nor 16 vbn copies for I_c. At slow, band 10, 1 MHz, ring_ctrl's own part of the input
*   noise (without the vtune diode and the bank) fell from 21.3 to 14.3 nV/sqrt(Hz) against the
*   differential version (variant C in the record a2b_ctrl).
*
* Measured at slow by hand (ctrl3 worktree build/byhand/c1, 2026-12-24 17:41 UTC; ring_core's loads on
* vbn and vtune, the bias cell for vr, vmid, vcm, ib):
*   band 10: vbn diode 734.7 uA (x 3 = 2.204 mA a stage); I_t at vint = vmid 417 uA; G 834 uA/V, the
*   proportional port's within 1 % (dvtune/dv 0.222 both, dc, 18:05 UTC);
*   centre against 16 vtc-sink currents -2.4 .. +2.5 % over bands 0, 7, 8, 10, 15; I_t over vint
*   0.30 .. 0.90 V: 178 .. 614 uA (the top compresses above ~0.75 V: side 1 runs out of vds against
*   vtune). With ring_core's study copy v3 (f3_slow_b10, 18:32 UTC): 723.9 / 833.1 / 933.9 MHz at vint
*   0.30 / 0.57 / 0.90. Centre at typ, fast, slow_cold (op): -4.5 .. +3.6 % over bands 0, 10, 15.
*   Input noise at 1 MHz: 33.2 nV/sqrt(Hz), of which the vtune diode 29.2 (flicker 82 %): RV-20 not met.
*
* Tail path, second round (ctrl5, 2026-12-24; record a2b_ctrl, "Second round"): the bank's gate filter gets
* 20 pF of hv MOS capacitance beside the cells' gates (~12 pF effective; the triode resistor's own noise goes as
* 1/C^2 at a fixed R, and its R stays: the gates' leakage across it is DR-3's offset at fast_hot, RV-16), the
* reference OTA larger devices (its flicker is the bank's below the filter corner), every bank cell, the
* reference diode and the tail line 0.3 V of degeneration instead of 0.15, and the reference twice the current
* and diode (8 cells), so pref still settles within fast's 0.8 us onto the larger capacitance. Relative tail-current
* noise at slow, band 10: 2.07e-14 -> 4.5e-15 /Hz at 100 kHz, 6.13e-16 -> 4.4e-16 at 1 MHz. What is left is
* mostly the vbn diode at ratio 3 (its flicker below 1 MHz): a lower ratio is the next step, at ~0.5 mW a step.
*
* fast = 1 bypasses the three filters (the bank's gate preff, the pairs' tail line, vmid) for the
* start (DR-3).
*
* iunit  the bank's unit (nominal, typ): re-centre the bands by this one parameter (DR-8). Rref, every
*        degeneration resistor and the pairs' Rd follow it, so the shares stay when iunit moves.
*        2.865u puts band 10's vbn diode at ~734 uA at slow (the interface's 2.20 mA a stage / 3); 2.85u did
*        before the bank's degeneration doubled (0.5 % lower at 0.3 V).
* rdvi   the integral pair's Rd times 8 iunit (its tails' current); rdv the proportional pair's Rd
*        times 4 iunit: they set G. rtv: every slice tail's degeneration (V).

.subckt ring_ctrl vint vmid vpp vpn band3 band2 band1 band0 vr vbn vtune fast ib vdd vss
+ iunit=2.865u rdv=0.271 rdvi=0.320 rtv=0.15 cw_vbn=60f cw_ref=10f cw_vt=30f

* ======== V/R reference: vr across Rref (8 in parallel), Iref = 32 iunit
XRref vx vss vss rppd w=1u l={0.2/(4*iunit)/260*1e-6} b=0 m=8  $ vr/Rref = 4 iunit each
XMref pref ga vx vss sg13_lv_nmos w=4u l=0.5u m=8       $ pass device, one a cell
XRpr vdd spr vdd rppd w=1u l={1.5*0.2/(4*iunit)/260*1e-6} b=0 m=8  $ Rs = 1.5 Rref: ~0.28 V of degeneration (thermal floor 4kT/(V I) halved), V/R like the cells
XMpr pref pref spr vdd sg13_lv_pmos w=12u l=1u ng=2 m=8 $ reference diode, 8 cells of 4 iunit: twice the gm, so pref settles on the filter's 20 pF within fast (DR-3)
XMib ib ib vss vss sg13_lv_nmos w=2u l=1u               $ ib diode, 10 uA from the bias cell
XMim pb ib vss vss sg13_lv_nmos w=2u l=1u               $ 1:1
XMpd pb pb vdd vdd sg13_lv_pmos w=6u l=1u               $ pmos diode
XMpt at pb vdd vdd sg13_lv_pmos w=6u l=1u               $ OTA tail 10 uA
XMa1 a1 vr at vdd sg13_lv_pmos w=32u l=2u ng=8         $ input pair at 0.2 V, weak inversion; 64 um2 a side: its flicker is the bank's below the filter corner
XMa2 ga vx at vdd sg13_lv_pmos w=32u l=2u ng=8         $ matched to XMa1
XMl1 a1 a1 vss vss sg13_lv_nmos w=4u l=2u               $ mirror load, 8 um2 (flicker)
XMl2 ga a1 vss vss sg13_lv_nmos w=4u l=2u               $ mirror load, as XMl1
XCa ga vss cap_cmim w=10u l=10u                         $ 150 fF: dominant pole of the Iref loop

* ======== filter of the bank's gate reference (the second cut's)
XMrf pref vdd preff vss sg13_lv_nmos w=0.15u l=10u      $ triode, gate at vdd: ~0.6 MOhm typ, ~0.8 at slow; not longer: the gates' leakage (4 mV at fast_hot)
XMfs pref fast preff vss sg13_lv_nmos w=8u l=0.13u      $ fast = 1: bypass, wide: the filter's 20 pF charge before release (DR-3)
XMfc preff fastb preff vss sg13_lv_nmos w=4u l=0.13u    $ half-size dummy: takes back XMfs's charge at release
XIfp fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u       $ fast's complement
XIfn fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u
XCf preff vdd cap_cmim w=36.5u l=36.5u                  $ 2.0 pF beside the cells' gates (~12 pF effective, from the filter's noise)
Cwr preff vss {cw_ref}
XCf2 vss preff vss vss sg13_hv_pmos w=8u l=2u m=320        $ ~20 pF, hv (no gate leakage through XMrf), 2u fingers (channel noise); 40 pF with the 4-cell reference left the tail 11 % low at fast's release

* ======== band bits' complements (kit-size inverters)
XIn0p b0n band0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIn0n b0n band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIn1p b1n band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIn1n b1n band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIn2p b2n band2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIn2n b2n band2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIn3p b3n band3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIn3n b3n band3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* ======== main bank: a unit = 8 cells (32 iunit), a cell = pmos 12u/1u ng=2 over its own Rs (m, 0.28 V);
*          legs steered between vbn and dmy, never switched off (a band step leaves preff's charge alone)
XRbb vdd sbb vdd rppd w=1u l={1.5*0.2/(4*iunit)/260*1e-6} b=0 m=64
XMbb db preff sbb vdd sg13_lv_pmos w=12u l=1u ng=2 m=64 $ base leg: 8 units (band 0 = 8 units: pitch 1/8 at most)
XRb0 vdd sb0 vdd rppd w=1u l={1.5*0.2/(4*iunit)/260*1e-6} b=0 m=8
XMb0 d0 preff sb0 vdd sg13_lv_pmos w=12u l=1u ng=2 m=8  $ band0: 1 unit
XRb1 vdd sb1 vdd rppd w=1u l={1.5*0.2/(4*iunit)/260*1e-6} b=0 m=16
XMb1 d1 preff sb1 vdd sg13_lv_pmos w=12u l=1u ng=2 m=16 $ band1: 2 units
XRb2 vdd sb2 vdd rppd w=1u l={1.5*0.2/(4*iunit)/260*1e-6} b=0 m=32
XMb2 d2 preff sb2 vdd sg13_lv_pmos w=12u l=1u ng=2 m=32 $ band2: 4 units
XRbk vdd sbk vdd rppd w=1u l={1.5*0.2/(4*iunit)/260*1e-6} b=0 m=8
XMbk dk preff sbk vdd sg13_lv_pmos w=12u l=1u ng=2 m=8  $ keep-alive, 1 unit always into dmy
XSwb db vss vbn vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=16 $ always-on switch: the legs' drain drop
XSw0 d0 b0n vbn vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=2 $ steering pair of the 1-unit leg: to vbn on band0 ...
XSx0 d0 band0 dmy vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=2 $ ... to dmy otherwise
XSw1 d1 b1n vbn vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=4
XSx1 d1 band1 dmy vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=4
XSw2 d2 b2n vbn vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=8
XSx2 d2 band2 dmy vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=8
XSxk dk vss dmy vdd sg13_lv_pmos w=8u l=0.13u m=1

* ======== dummy node held at vbn's voltage by a follower (the second cut's, sink scaled with the bank)
XMxs dmy gx vss vss sg13_lv_nmos w=32u l=0.5u ng=4      $ sink for the steered-off legs (up to ~0.7 mA at band 8)
XMdm dmy dmy vss vss sg13_lv_nmos w=0.3u l=4u           $ weak diode: sets dmy while the sink is off
XMxt xt ib vss vss sg13_lv_nmos w=2u l=1u               $ follower amplifier's tail, 10 uA
XMx1 xa dmy xt vss sg13_lv_nmos w=2u l=0.5u             $ input pair, dmy on the diode side
XMx2 gx vbn xt vss sg13_lv_nmos w=2u l=0.5u             $ vbn on the output side
XMx3 xa xa vdd vdd sg13_lv_pmos w=4u l=1u               $ mirror load
XMx4 gx xa vdd vdd sg13_lv_pmos w=4u l=1u
XCx gx dmy cap_cmim w=14u l=14u                         $ ~300 fF Miller capacitor across the sink

* ======== the diode that ring_core's tails mirror (4u fingers, as the 192u/1u ng=48 tails)
XMd vbn vbn vss vss sg13_lv_nmos w=64u l=1u ng=16       $ half, always on: ratio 3 into each ring tail (band3 = 1)
XMdh vbn vbn xdh vss sg13_lv_nmos w=64u l=1u ng=16      $ other half, in while band3 = 0 (ratio 1.5)
XSdh xdh b3n vss vss sg13_lv_nmos w=352u l=0.13u ng=44  $ its source switch: ~2 mV (88u put band 0's centre 1 % lower)
Cwv vbn vss {cw_vbn}

* ======== the pairs' tail line tn: 2 cells (8 iunit) from preff into 2 tail units (4u/1u over rtv of rppd),
*          filtered onto tnf2. The integral tails' standing current goes straight into vtune, so tnf2's noise
*          does too: 4 MOhm of rhigh into ~10 pF (two triode nmos on 1 pF put ~10 nV/sqrt(Hz) at the input at 1 MHz)
XMtp tn preff stp vdd sg13_lv_pmos w=12u l=1u ng=2 m=2
XRtp vdd stp vdd rppd w=1u l={1.5*0.2/(4*iunit)/260*1e-6} b=0 m=2
XMtn tn tn ztn vss sg13_lv_nmos w=4u l=1u m=2           $ 4 iunit each: the unit of every slice tail
XRtn ztn vss vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=2  $ rtv (0.15 V): the tails' own noise ~4kT/R, not 4kT gm
XRtr tn tnf2 vss rhigh w=0.5u l={4e6/1400*0.5e-6} b=0   $ ~4 MOhm
XMts tn fast tnf2 vss sg13_lv_nmos w=2u l=0.13u         $ fast = 1: bypass
XCt vss tnf2 vss vss sg13_hv_pmos w=8u l=8u m=40        $ ~10 pF, hv: no gate leakage across the 4 MOhm

* ======== vmid, filtered for the integral pair: 4 MOhm of rhigh into ~10 pF (hv pmos MOS capacitor, no gate
*          leakage). At 1 MHz the ladder's ~28 nV/sqrt(Hz) falls ~200x, the resistor gives ~1.2 nV/sqrt(Hz).
XRm vmid vmf vss rhigh w=0.5u l={4e6/1400*0.5e-6} b=0
XMms vmid fast vmf vss sg13_lv_nmos w=2u l=0.13u        $ fast = 1: bypass
XCm vss vmf vss vss sg13_hv_pmos w=8u l=8u m=40

* ======== slice groups' switches: 8 (always), 1/2/4 (band0..2), and with band3 the same again
XGa xga vdd vss vss sg13_lv_nmos w=32u l=0.13u m=8       $ always on: the same drop as the others (a few mV)
XG0 xg0 band0 vss vss sg13_lv_nmos w=32u l=0.13u m=1
XG1 xg1 band1 vss vss sg13_lv_nmos w=32u l=0.13u m=2
XG2 xg2 band2 vss vss sg13_lv_nmos w=32u l=0.13u m=4
XGc xgc band3 vss vss sg13_lv_nmos w=32u l=0.13u m=8
XH0 xh0 band0 yh0 vss sg13_lv_nmos w=64u l=0.13u m=1    $ band3 and band0: two in series at twice the width
XK0 yh0 band3 vss vss sg13_lv_nmos w=64u l=0.13u m=1
XH1 xh1 band1 yh1 vss sg13_lv_nmos w=64u l=0.13u m=2
XK1 yh1 band3 vss vss sg13_lv_nmos w=64u l=0.13u m=2
XH2 xh2 band2 yh2 vss sg13_lv_nmos w=64u l=0.13u m=4
XK2 yh2 band3 vss vss sg13_lv_nmos w=64u l=0.13u m=4

* ======== slices. A slice: an integral pair (vint against vmf), single-ended, tails of 8 iunit; a
*          proportional pair (vpp against vpn), differential through dsub, tails of 4 iunit. Every tail
*          sits over rtv of rppd (V/R like the bank) on its group's switch. At the centre the integral
*          sides 1 carry ~0.8 of I_c into vtune; the vbn copies the rest.
* group a: 8 slices (base, always on)
XMi1a vtune vint sia vss sg13_lv_nmos w=32u l=1u m=8  $ integral, side 1 into vtune: wide for a low vgs (headroom against vtune at the top)
XMi2a vdd vmf sja vss sg13_lv_nmos w=32u l=1u m=8  $ side 2 to vdd: no mirror, so its tail's noise mostly leaves by vdd
XRia sia sja vss rppd w=0.5u l={0.5e-6*rdvi/(8*iunit)/260} b=0 m=8  $ Rd: G = 1/(Rd + 2/gm) a slice, single-ended
XTia sia tnf2 ztia vss sg13_lv_nmos w=4u l=1u m=16  $ tail, 8 iunit (two tn units): its standing current is ~0.8 of I_c
XRTia ztia xga vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=16  $ rtv of degeneration, as the tn diode's
XTja sja tnf2 ztja vss sg13_lv_nmos w=4u l=1u m=16
XRTja ztja xga vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=16
XMp1a vtune vpp spa vss sg13_lv_nmos w=8u l=1u m=8  $ proportional, differential (a = 1): side 1 into vtune ...
XMp2a dsub vpn sqa vss sg13_lv_nmos w=8u l=1u m=8  $ ... side 2 into dsub, whose copy feeds vtune: I1 - I2, no standing current
XRpa spa sqa vss rppd w=0.5u l={0.5e-6*rdv/(4*iunit)/260} b=0 m=8  $ Rd: G = 2/(Rd + 2/gm) a slice
XTpa spa tnf2 ztpa vss sg13_lv_nmos w=4u l=1u m=8  $ tail, 4 iunit
XRTpa ztpa xga vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=8
XTqa sqa tnf2 ztqa vss sg13_lv_nmos w=4u l=1u m=8
XRTqa ztqa xga vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=8
* group b0: 1 slice (band0)
XMi1b0 vtune vint sib0 vss sg13_lv_nmos w=32u l=1u m=1
XMi2b0 vdd vmf sjb0 vss sg13_lv_nmos w=32u l=1u m=1
XRib0 sib0 sjb0 vss rppd w=0.5u l={0.5e-6*rdvi/(8*iunit)/260} b=0 m=1
XTib0 sib0 tnf2 ztib0 vss sg13_lv_nmos w=4u l=1u m=2
XRTib0 ztib0 xg0 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=2
XTjb0 sjb0 tnf2 ztjb0 vss sg13_lv_nmos w=4u l=1u m=2
XRTjb0 ztjb0 xg0 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=2
XMp1b0 vtune vpp spb0 vss sg13_lv_nmos w=8u l=1u m=1
XMp2b0 dsub vpn sqb0 vss sg13_lv_nmos w=8u l=1u m=1
XRpb0 spb0 sqb0 vss rppd w=0.5u l={0.5e-6*rdv/(4*iunit)/260} b=0 m=1
XTpb0 spb0 tnf2 ztpb0 vss sg13_lv_nmos w=4u l=1u m=1
XRTpb0 ztpb0 xg0 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=1
XTqb0 sqb0 tnf2 ztqb0 vss sg13_lv_nmos w=4u l=1u m=1
XRTqb0 ztqb0 xg0 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=1
* group b1: 2 slices (band1)
XMi1b1 vtune vint sib1 vss sg13_lv_nmos w=32u l=1u m=2
XMi2b1 vdd vmf sjb1 vss sg13_lv_nmos w=32u l=1u m=2
XRib1 sib1 sjb1 vss rppd w=0.5u l={0.5e-6*rdvi/(8*iunit)/260} b=0 m=2
XTib1 sib1 tnf2 ztib1 vss sg13_lv_nmos w=4u l=1u m=4
XRTib1 ztib1 xg1 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=4
XTjb1 sjb1 tnf2 ztjb1 vss sg13_lv_nmos w=4u l=1u m=4
XRTjb1 ztjb1 xg1 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=4
XMp1b1 vtune vpp spb1 vss sg13_lv_nmos w=8u l=1u m=2
XMp2b1 dsub vpn sqb1 vss sg13_lv_nmos w=8u l=1u m=2
XRpb1 spb1 sqb1 vss rppd w=0.5u l={0.5e-6*rdv/(4*iunit)/260} b=0 m=2
XTpb1 spb1 tnf2 ztpb1 vss sg13_lv_nmos w=4u l=1u m=2
XRTpb1 ztpb1 xg1 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=2
XTqb1 sqb1 tnf2 ztqb1 vss sg13_lv_nmos w=4u l=1u m=2
XRTqb1 ztqb1 xg1 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=2
* group b2: 4 slices (band2)
XMi1b2 vtune vint sib2 vss sg13_lv_nmos w=32u l=1u m=4
XMi2b2 vdd vmf sjb2 vss sg13_lv_nmos w=32u l=1u m=4
XRib2 sib2 sjb2 vss rppd w=0.5u l={0.5e-6*rdvi/(8*iunit)/260} b=0 m=4
XTib2 sib2 tnf2 ztib2 vss sg13_lv_nmos w=4u l=1u m=8
XRTib2 ztib2 xg2 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=8
XTjb2 sjb2 tnf2 ztjb2 vss sg13_lv_nmos w=4u l=1u m=8
XRTjb2 ztjb2 xg2 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=8
XMp1b2 vtune vpp spb2 vss sg13_lv_nmos w=8u l=1u m=4
XMp2b2 dsub vpn sqb2 vss sg13_lv_nmos w=8u l=1u m=4
XRpb2 spb2 sqb2 vss rppd w=0.5u l={0.5e-6*rdv/(4*iunit)/260} b=0 m=4
XTpb2 spb2 tnf2 ztpb2 vss sg13_lv_nmos w=4u l=1u m=4
XRTpb2 ztpb2 xg2 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=4
XTqb2 sqb2 tnf2 ztqb2 vss sg13_lv_nmos w=4u l=1u m=4
XRTqb2 ztqb2 xg2 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=4
* group c: 8 slices (band3)
XMi1c vtune vint sic vss sg13_lv_nmos w=32u l=1u m=8
XMi2c vdd vmf sjc vss sg13_lv_nmos w=32u l=1u m=8
XRic sic sjc vss rppd w=0.5u l={0.5e-6*rdvi/(8*iunit)/260} b=0 m=8
XTic sic tnf2 ztic vss sg13_lv_nmos w=4u l=1u m=16
XRTic ztic xgc vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=16
XTjc sjc tnf2 ztjc vss sg13_lv_nmos w=4u l=1u m=16
XRTjc ztjc xgc vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=16
XMp1c vtune vpp spc vss sg13_lv_nmos w=8u l=1u m=8
XMp2c dsub vpn sqc vss sg13_lv_nmos w=8u l=1u m=8
XRpc spc sqc vss rppd w=0.5u l={0.5e-6*rdv/(4*iunit)/260} b=0 m=8
XTpc spc tnf2 ztpc vss sg13_lv_nmos w=4u l=1u m=8
XRTpc ztpc xgc vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=8
XTqc sqc tnf2 ztqc vss sg13_lv_nmos w=4u l=1u m=8
XRTqc ztqc xgc vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=8
* group d0: 1 slice (band3 and band0)
XMi1d0 vtune vint sid0 vss sg13_lv_nmos w=32u l=1u m=1
XMi2d0 vdd vmf sjd0 vss sg13_lv_nmos w=32u l=1u m=1
XRid0 sid0 sjd0 vss rppd w=0.5u l={0.5e-6*rdvi/(8*iunit)/260} b=0 m=1
XTid0 sid0 tnf2 ztid0 vss sg13_lv_nmos w=4u l=1u m=2
XRTid0 ztid0 xh0 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=2
XTjd0 sjd0 tnf2 ztjd0 vss sg13_lv_nmos w=4u l=1u m=2
XRTjd0 ztjd0 xh0 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=2
XMp1d0 vtune vpp spd0 vss sg13_lv_nmos w=8u l=1u m=1
XMp2d0 dsub vpn sqd0 vss sg13_lv_nmos w=8u l=1u m=1
XRpd0 spd0 sqd0 vss rppd w=0.5u l={0.5e-6*rdv/(4*iunit)/260} b=0 m=1
XTpd0 spd0 tnf2 ztpd0 vss sg13_lv_nmos w=4u l=1u m=1
XRTpd0 ztpd0 xh0 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=1
XTqd0 sqd0 tnf2 ztqd0 vss sg13_lv_nmos w=4u l=1u m=1
XRTqd0 ztqd0 xh0 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=1
* group d1: 2 slices (band3 and band1)
XMi1d1 vtune vint sid1 vss sg13_lv_nmos w=32u l=1u m=2
XMi2d1 vdd vmf sjd1 vss sg13_lv_nmos w=32u l=1u m=2
XRid1 sid1 sjd1 vss rppd w=0.5u l={0.5e-6*rdvi/(8*iunit)/260} b=0 m=2
XTid1 sid1 tnf2 ztid1 vss sg13_lv_nmos w=4u l=1u m=4
XRTid1 ztid1 xh1 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=4
XTjd1 sjd1 tnf2 ztjd1 vss sg13_lv_nmos w=4u l=1u m=4
XRTjd1 ztjd1 xh1 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=4
XMp1d1 vtune vpp spd1 vss sg13_lv_nmos w=8u l=1u m=2
XMp2d1 dsub vpn sqd1 vss sg13_lv_nmos w=8u l=1u m=2
XRpd1 spd1 sqd1 vss rppd w=0.5u l={0.5e-6*rdv/(4*iunit)/260} b=0 m=2
XTpd1 spd1 tnf2 ztpd1 vss sg13_lv_nmos w=4u l=1u m=2
XRTpd1 ztpd1 xh1 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=2
XTqd1 sqd1 tnf2 ztqd1 vss sg13_lv_nmos w=4u l=1u m=2
XRTqd1 ztqd1 xh1 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=2
* group d2: 4 slices (band3 and band2)
XMi1d2 vtune vint sid2 vss sg13_lv_nmos w=32u l=1u m=4
XMi2d2 vdd vmf sjd2 vss sg13_lv_nmos w=32u l=1u m=4
XRid2 sid2 sjd2 vss rppd w=0.5u l={0.5e-6*rdvi/(8*iunit)/260} b=0 m=4
XTid2 sid2 tnf2 ztid2 vss sg13_lv_nmos w=4u l=1u m=8
XRTid2 ztid2 xh2 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=8
XTjd2 sjd2 tnf2 ztjd2 vss sg13_lv_nmos w=4u l=1u m=8
XRTjd2 ztjd2 xh2 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=8
XMp1d2 vtune vpp spd2 vss sg13_lv_nmos w=8u l=1u m=4
XMp2d2 dsub vpn sqd2 vss sg13_lv_nmos w=8u l=1u m=4
XRpd2 spd2 sqd2 vss rppd w=0.5u l={0.5e-6*rdv/(4*iunit)/260} b=0 m=4
XTpd2 spd2 tnf2 ztpd2 vss sg13_lv_nmos w=4u l=1u m=4
XRTpd2 ztpd2 xh2 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=4
XTqd2 sqd2 tnf2 ztqd2 vss sg13_lv_nmos w=4u l=1u m=4
XRTqd2 ztqd2 xh2 vss rppd w=0.5u l={0.5e-6*rtv/(4*iunit)/260} b=0 m=4

* ======== proportional side 2: pmos diode dsub and its 1:1 copy into vtune (I1 - I2 reaches vtune)
XRs2 vdd ss2 vdd rppd w=8u l={0.08/(80*iunit)*8/260*1e-6} b=0  $ 0.08 V at band 10 (80 iunit)
XMs2 dsub dsub ss2 vdd sg13_lv_pmos w=192u l=1u ng=32   $ wide, l=1u: dsub near vtune (CLM); its pole ~0.3 GHz by estimate
XRc2c vdd sc2 vdd rppd w=8u l={0.08/(80*iunit)*8/260*1e-6} b=0
XMc2 vtune dsub sc2 vdd sg13_lv_pmos w=192u l=1u ng=32  $ copy, as XMs2

* ======== the rest of I_c: copies of ring_core's vtc sink (2.4u/1u on vbn). 3 + 3/8 units put the centre
*          within -2.4 .. +2.5 % of 16 vtc-sink currents over bands 0, 7, 8, 10, 15 at slow
XMic vtune vbn vss vss sg13_lv_nmos w=2.4u l=1u m=3
XMic2 vtune vbn vss vss sg13_lv_nmos w=0.9u l=1u

* ======== the vtune diode: 16 fingers of the shares' 6u/0.26u (interface file)
XMvt vtune vtune vdd vdd sg13_lv_pmos w=96u l=0.26u ng=16
Cwt vtune vss {cw_vt}
.ends ring_ctrl
