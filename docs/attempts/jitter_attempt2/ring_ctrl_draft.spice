* Attempt 2 at the jitter row (docs/attempts/jitter.md): the ring_ctrl draft at the time box, 2026-12-24 11:43 UTC
* (run once at slow). A record of the attempt, not a product cell: cells/ring_ctrl.spice is the second cut.
* ring_ctrl (third cut): the band's tail current into vbn, and both loop ports into vtune.
*
*   I(vbn)   = (8 + band[2:0]) units, unit = 8 reference cells = 32 iunit (V/R: vr / rppd)
*              ring_core's tails (192u/1u) carry 192u / Wd of it: Wd = 128u (band3 = 0, ratio 1.5),
*              64u (band3 = 1, ratio 3): a band is (8 + band[2:0]) * (1 + band3) units, 16 .. 30 steps
*              as the second cut's band plan, the ratio <= 3 (RV-21).
*   I(vtune) = (8 + band[2:0]) * [ Ic_u + g_u * (vint - vmid) + g_u * (vpp - vpn) ]   (linear part)
*              into a pmos diode (two halves; band3 = 1 takes one out, so the loads' tuning shares,
*              which mirror it, carry twice the current as the tails do): the tuning current and its
*              gain are a fixed share of the band's (RV-1), and vbn carries the band alone (RV-12).
*
* Ports as the second cut's, with vtune after vbn. fast = 1 bypasses the three filters (the bank's
* gate preff, the pairs' tail line, the vmid reference) for the start (DR-3).
*
* iunit  the bank's unit (nominal, typ): re-centre the bands by this one parameter (DR-8). Rref, every
*        degeneration resistor and the pairs' Rd follow it, so the shares stay when iunit moves.

.subckt ring_ctrl vint vmid vpp vpn band3 band2 band1 band0 vr vbn vtune fast ib vdd vss
+ iunit=2.65u cw_vbn=60f cw_ref=10f cw_vt=30f

* ======== V/R reference (as the second cut): vr across Rref (4 in parallel), Iref = 16 iunit
XRref vx vss vss rppd w=1u l={0.2/(4*iunit)/260*1e-6} b=0 m=4  $ vr/Rref = 4 iunit each
XMref pref ga vx vss sg13_lv_nmos w=4u l=0.5u m=4       $ pass device
XRpr vdd spr vdd rppd w=1u l={0.75*0.2/(4*iunit)/260*1e-6} b=0 m=4  $ Rs = 0.75 Rref: ~0.14 V of degeneration
XMpr pref pref spr vdd sg13_lv_pmos w=12u l=1u ng=2 m=4 $ reference diode, 4 cells of 4 iunit (DR-3's quick start)
XMib ib ib vss vss sg13_lv_nmos w=2u l=1u               $ ib diode, 10 uA
XMim pb ib vss vss sg13_lv_nmos w=2u l=1u
XMpd pb pb vdd vdd sg13_lv_pmos w=6u l=1u
XMpt at pb vdd vdd sg13_lv_pmos w=6u l=1u               $ OTA tail 10 uA
XMa1 a1 vr at vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMa2 ga vx at vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMl1 a1 a1 vss vss sg13_lv_nmos w=2u l=1u
XMl2 ga a1 vss vss sg13_lv_nmos w=2u l=1u
XCa ga vss cap_cmim w=10u l=10u                         $ 150 fF: dominant pole of the Iref loop

* ======== filter of the bank's gate reference (as the second cut)
XMrf pref vdd preff vss sg13_lv_nmos w=0.15u l=10u      $ triode, gate at vdd: ~0.6 MOhm typ
XMfs pref fast preff vss sg13_lv_nmos w=2u l=0.13u      $ fast = 1: bypass
XMfc preff fastb preff vss sg13_lv_nmos w=1u l=0.13u    $ half-size dummy: takes back XMfs's charge at release
XIfp fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u
XIfn fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u
XCf preff vdd cap_cmim w=36.5u l=36.5u                  $ 2.0 pF beside the cells' gates
Cwr preff vss {cw_ref}

* ======== band bits' complements
XIn0p b0n band0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIn0n b0n band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIn1p b1n band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIn1n b1n band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIn2p b2n band2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIn2n b2n band2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIn3p b3n band3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIn3n b3n band3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* ======== main bank: a unit = 8 cells (32 iunit); steered, never switched off
XRbb vdd sbb vdd rppd w=1u l={0.75*0.2/(4*iunit)/260*1e-6} b=0 m=64
XMbb db preff sbb vdd sg13_lv_pmos w=12u l=1u ng=2 m=64 $ base leg: 8 units
XRb0 vdd sb0 vdd rppd w=1u l={0.75*0.2/(4*iunit)/260*1e-6} b=0 m=8
XMb0 d0 preff sb0 vdd sg13_lv_pmos w=12u l=1u ng=2 m=8  $ band0: 1 unit
XRb1 vdd sb1 vdd rppd w=1u l={0.75*0.2/(4*iunit)/260*1e-6} b=0 m=16
XMb1 d1 preff sb1 vdd sg13_lv_pmos w=12u l=1u ng=2 m=16 $ band1: 2 units
XRb2 vdd sb2 vdd rppd w=1u l={0.75*0.2/(4*iunit)/260*1e-6} b=0 m=32
XMb2 d2 preff sb2 vdd sg13_lv_pmos w=12u l=1u ng=2 m=32 $ band2: 4 units
XRbk vdd sbk vdd rppd w=1u l={0.75*0.2/(4*iunit)/260*1e-6} b=0 m=8
XMbk dk preff sbk vdd sg13_lv_pmos w=12u l=1u ng=2 m=8  $ keep-alive into dmy
XSwb db vss vbn vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=16
XSw0 d0 b0n vbn vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=2
XSx0 d0 band0 dmy vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=2
XSw1 d1 b1n vbn vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=4
XSx1 d1 band1 dmy vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=4
XSw2 d2 b2n vbn vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=8
XSx2 d2 band2 dmy vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=8
XSxk dk vss dmy vdd sg13_lv_pmos w=8u l=0.13u m=1

* ======== dummy node held at vbn's voltage (as the second cut, sink scaled with the bank)
XMxs dmy gx vss vss sg13_lv_nmos w=32u l=0.5u ng=4
XMdm dmy dmy vss vss sg13_lv_nmos w=0.3u l=4u
XMxt xt ib vss vss sg13_lv_nmos w=2u l=1u
XMx1 xa dmy xt vss sg13_lv_nmos w=2u l=0.5u
XMx2 gx vbn xt vss sg13_lv_nmos w=2u l=0.5u
XMx3 xa xa vdd vdd sg13_lv_pmos w=4u l=1u
XMx4 gx xa vdd vdd sg13_lv_pmos w=4u l=1u
XCx gx dmy cap_cmim w=14u l=14u

* ======== the diode that ring_core's tails mirror
XMd vbn vbn vss vss sg13_lv_nmos w=64u l=1u ng=16       $ half, always on: ratio 192u/64u = 3 into each ring tail (band3 = 1)
XMdh vbn vbn xdh vss sg13_lv_nmos w=64u l=1u ng=16      $ other half, in while band3 = 0 (ratio 1.5)
XSdh xdh b3n vss vss sg13_lv_nmos w=88u l=0.13u ng=11
Cwv vbn vss {cw_vbn}

* ======== V-to-I: two lines from preff (filtered, bypassed on fast)
* tail line tn: 2 cells (8 iunit) into an nmos diode of 2 units; each pair tail is nt units
XMtp tn preff stp vdd sg13_lv_pmos w=12u l=1u ng=2 m=2
XRtp vdd stp vdd rppd w=1u l={0.75*0.2/(4*iunit)/260*1e-6} b=0 m=2
XMtn tn tn vss vss sg13_lv_nmos w=2u l=1u m=2
XMtr tn vdd tnf vss sg13_lv_nmos w=0.15u l=10u m=1
XMtr2 tnf vdd tnf2 vss sg13_lv_nmos w=0.15u l=10u m=1
XMts tn fast tnf2 vss sg13_lv_nmos w=2u l=0.13u
XCt tnf2 vss cap_cmim w=26u l=26u
* Ic line ic: 2 cells into a degenerated nmos diode; each Ic sink is a copy with the same rppd
XMcp ic preff scp vdd sg13_lv_pmos w=12u l=1u ng=2 m=2
XRcp vdd scp vdd rppd w=1u l={0.75*0.2/(4*iunit)/260*1e-6} b=0 m=2
XMcn ic ic sci vss sg13_lv_nmos w=2u l=1u m=2
XRcn sci vss vss rppd w=1u l={0.2/(4*iunit)/260*1e-6} b=0 m=2   $ 0.2 V at 4 iunit
XMcr ic vdd icf vss sg13_lv_nmos w=0.15u l=10u m=1
XMcr2 icf vdd icf2 vss sg13_lv_nmos w=0.15u l=10u m=1
XMcs ic fast icf2 vss sg13_lv_nmos w=2u l=0.13u
XCc icf2 vss cap_cmim w=26u l=26u
* vmid reference: filtered
XMmr vmid vdd vmf1 vss sg13_lv_nmos w=0.15u l=10u m=1
XMmr2 vmf1 vdd vmf vss sg13_lv_nmos w=0.15u l=10u m=1
XMms vmid fast vmf vss sg13_lv_nmos w=2u l=0.13u
XCm vmf vss cap_cmim w=26u l=26u

* ======== band groups' switches (slices of 8, 1, 2, 4: the pairs' tails and the Ic sinks of a group)
XGs xgb vdd vss vss sg13_lv_nmos w=8u l=0.13u m=8
XG0 xg0 band0 vss vss sg13_lv_nmos w=8u l=0.13u m=1
XG1 xg1 band1 vss vss sg13_lv_nmos w=8u l=0.13u m=2
XG2 xg2 band2 vss vss sg13_lv_nmos w=8u l=0.13u m=4

* ======== integral pair: vint against vmf; side 1 into vtune, side 2 into dsub
XMi1b vtune vint sib vss sg13_lv_nmos w=8u l=0.26u m=8
XMi2b dsub vmf sjb vss sg13_lv_nmos w=8u l=0.26u m=8
XRib sib sjb vss rppd w=0.5u l={0.5e-6*0.27/(4*iunit)/260} b=0 m=8
XTib sib tnf2 xgb vss sg13_lv_nmos w=2u l=1u m=8
XTjb sjb tnf2 xgb vss sg13_lv_nmos w=2u l=1u m=8
XMi10 vtune vint si0 vss sg13_lv_nmos w=8u l=0.26u m=1
XMi20 dsub vmf sj0 vss sg13_lv_nmos w=8u l=0.26u m=1
XRi0 si0 sj0 vss rppd w=0.5u l={0.5e-6*0.27/(4*iunit)/260} b=0 m=1
XTi0 si0 tnf2 xg0 vss sg13_lv_nmos w=2u l=1u m=1
XTj0 sj0 tnf2 xg0 vss sg13_lv_nmos w=2u l=1u m=1
XMi11 vtune vint si1 vss sg13_lv_nmos w=8u l=0.26u m=2
XMi21 dsub vmf sj1 vss sg13_lv_nmos w=8u l=0.26u m=2
XRi1 si1 sj1 vss rppd w=0.5u l={0.5e-6*0.27/(4*iunit)/260} b=0 m=2
XTi1 si1 tnf2 xg1 vss sg13_lv_nmos w=2u l=1u m=2
XTj1 sj1 tnf2 xg1 vss sg13_lv_nmos w=2u l=1u m=2
XMi12 vtune vint si2 vss sg13_lv_nmos w=8u l=0.26u m=4
XMi22 dsub vmf sj2 vss sg13_lv_nmos w=8u l=0.26u m=4
XRi2 si2 sj2 vss rppd w=0.5u l={0.5e-6*0.27/(4*iunit)/260} b=0 m=4
XTi2 si2 tnf2 xg2 vss sg13_lv_nmos w=2u l=1u m=4
XTj2 sj2 tnf2 xg2 vss sg13_lv_nmos w=2u l=1u m=4

* ======== proportional pair: vpp against vpn, the same (a = 1)
XMp1b vtune vpp spb vss sg13_lv_nmos w=8u l=0.26u m=8
XMp2b dsub vpn sqb vss sg13_lv_nmos w=8u l=0.26u m=8
XRpb spb sqb vss rppd w=0.5u l={0.5e-6*0.27/(4*iunit)/260} b=0 m=8
XTpb spb tnf2 xgb vss sg13_lv_nmos w=2u l=1u m=8
XTqb sqb tnf2 xgb vss sg13_lv_nmos w=2u l=1u m=8
XMp10 vtune vpp sp0 vss sg13_lv_nmos w=8u l=0.26u m=1
XMp20 dsub vpn sq0 vss sg13_lv_nmos w=8u l=0.26u m=1
XRp0 sp0 sq0 vss rppd w=0.5u l={0.5e-6*0.27/(4*iunit)/260} b=0 m=1
XTp0 sp0 tnf2 xg0 vss sg13_lv_nmos w=2u l=1u m=1
XTq0 sq0 tnf2 xg0 vss sg13_lv_nmos w=2u l=1u m=1
XMp11 vtune vpp sp1 vss sg13_lv_nmos w=8u l=0.26u m=2
XMp21 dsub vpn sq1 vss sg13_lv_nmos w=8u l=0.26u m=2
XRp1 sp1 sq1 vss rppd w=0.5u l={0.5e-6*0.27/(4*iunit)/260} b=0 m=2
XTp1 sp1 tnf2 xg1 vss sg13_lv_nmos w=2u l=1u m=2
XTq1 sq1 tnf2 xg1 vss sg13_lv_nmos w=2u l=1u m=2
XMp12 vtune vpp sp2 vss sg13_lv_nmos w=8u l=0.26u m=4
XMp22 dsub vpn sq2 vss sg13_lv_nmos w=8u l=0.26u m=4
XRp2 sp2 sq2 vss rppd w=0.5u l={0.5e-6*0.27/(4*iunit)/260} b=0 m=4
XTp2 sp2 tnf2 xg2 vss sg13_lv_nmos w=2u l=1u m=4
XTq2 sq2 tnf2 xg2 vss sg13_lv_nmos w=2u l=1u m=4

* ======== Ic sinks out of vtune, per group
XCib vtune icf2 zcb vss sg13_lv_nmos w=2u l=1u m=16
XRcb zcb xgb vss rppd w=1u l={0.2/(4*iunit)/260*1e-6} b=0 m=16
XCi0 vtune icf2 zc0 vss sg13_lv_nmos w=2u l=1u m=2
XRc0 zc0 xg0 vss rppd w=1u l={0.2/(4*iunit)/260*1e-6} b=0 m=2
XCi1 vtune icf2 zc1 vss sg13_lv_nmos w=2u l=1u m=4
XRc1 zc1 xg1 vss rppd w=1u l={0.2/(4*iunit)/260*1e-6} b=0 m=4
XCi2 vtune icf2 zc2 vss sg13_lv_nmos w=2u l=1u m=8
XRc2 zc2 xg2 vss rppd w=1u l={0.2/(4*iunit)/260*1e-6} b=0 m=8

* ======== side 2: pmos diode dsub and its 1:1 copy into vtune (I1 - I2 reaches vtune)
XRs2 vdd ss2 vdd rppd w=8u l={0.2/(120*iunit)*8/260*1e-6} b=0
XMs2 dsub dsub ss2 vdd sg13_lv_pmos w=48u l=0.5u ng=8
XRc2c vdd sc2 vdd rppd w=8u l={0.2/(120*iunit)*8/260*1e-6} b=0
XMc2 vtune dsub sc2 vdd sg13_lv_pmos w=48u l=0.5u ng=8

* ======== the vtune diode (placeholder until the interface file): two halves, band3 = 1 takes one out
XMva vtune vtune vdd vdd sg13_lv_pmos w=24u l=0.26u ng=4
XMvb vtune vtune xvb vdd sg13_lv_pmos w=24u l=0.26u ng=4
XSvb xvb band3 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
Cwt vtune vss {cw_vt}
.ends ring_ctrl
