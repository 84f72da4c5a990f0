* cp_int: integral charge pump of majclk, onto C_int.
* Current steering: the up source (PMOS) and dn source (NMOS) always conduct; up/upb and dn/dnb
* steer them to vint or to the dummy node dm, which a unity-gain amplifier (A2) holds at vint, so
* each source sees nearly the same drain voltage whichever way it is steered and the off switches
* to vint see almost no drain-source voltage (no leak). What A2 does not cancel: its offset
* dm - vint (two-stage, blk_cp_int dm_mv_*: +0.4 mV at 0.2 V, -0.2 mV at vdd/2, -0.9 mV at
* vdd - 0.3 V, typ; within -1.4 .. +1.3 mV over 0.2 V .. vdd - 0.3 V at all five corners; the
* single-stage first cut was off by 7 to 19 mV) times the capacitance of the source node whose
* switch is in triode (sd at low vint, su at high vint) is charge into vint at each steering edge
* pair: q_fc_* in blk_cp_int.
* Unit current Iu = vr/R: an amplifier (PMOS input, for vr = vdd/6) forces vr across rppd Rr.
* Iu was 8 uA (Rr 94.6u); the ring's Kvi came out ~1.5x the plan's, so the calibration picked
* codes 0 to 11 at typ and clamped at code 0 at fast (DR-4: 10.0% at fast). Rr and the cascode
* resistors are now 1.21x longer (Iu 6.6 uA at typ), the same factor as cp_prop's R', so the
* loop's k*Iu at lock is unchanged and the codes move up by 1.21x in k. 1.21 and not 1.48 (code
* 16 at typ, N = 16): the k the calibration asks for spans 0.43 (fast, N = 12) to 1.11 (slow,
* N = 19) at the old Iu, 2.6x of the DAC's 3.2x; 1.21 leaves ~11% to each end (model bench,
* all five corners, before the change). This stage (the control port in the model, RV-7, RV-11):
* Rr and the cascode resistors 1.28x longer again (Iu ~5.2 uA at typ, with cp_prop's R'): on the fits
* of the new oscillator, K0 ~170 gave 2.0 MHz but put slow_cold's codes at 0 to 1, while K0 ~220
* kept every code within 2 to 29 at 2.5 to 2.8 MHz (tools/regmap.py --k0-scan); with both pumps at
* 0.78x the same scan, computed before the change, gave codes 2 to 29 at 1.97 to 2.17 MHz (K0 225).
* Trim DAC (PMOS mirror of Iu, base 14 units plus binary 16/8/4/2/1 units; 30 units = Iu):
*   Ii = Iu * (14 + code)/30,  k(code) = (14 + code)/30
*   code  0: 0.467   4: 0.600   8: 0.733  12: 0.867  16: 1.000  20: 1.133
*   code 24: 1.267  28: 1.400  31: 1.500          range k31/k0 = 3.21; step 3.3% at code 16
*   (blk_cp_int, typ: k(0) = 0.473, k(31) = 1.492 measured, range 3.15)
* Preset: the mux picks vlo, vmid or vhi (pm); A3, a unity-gain transconductor enabled only
* while preset = 1, drives vint to pm through the preset switch within 16 reference cycles.
* Sizes: gm/ID table of sg13_lv (scratch sweep, |VDS| = 0.5 V, typ): the current sources at
* gm/ID ~ 9 to 10 with L = 2u, cascoded by wide L = 0.5u devices (gm/ID ~ 15, Vdsat ~ 0.1 V) so
* that the compliance reaches 0.15 V to 1.0 V; switches minimum length; amplifier inputs in
* weak inversion (gm/ID ~ 15). The cascode resistors, the NMOS cascodes and the switch widths
* were set by a DC sweep of the up/dn match at all five corners (scratch deck, the bench's DC
* part): <= 2% from 0.30 V to vdd - 0.30 V at each corner's vdd.
.subckt cp_int up upb dn dnb vr trim4 trim3 trim2 trim1 trim0 preset psel1 psel0
+ vlo vmid vhi vint ib vdd vss
+ cint=10p cw_up=5f cw_upb=5f cw_dn=5f cw_dnb=5f cw_vr=5f cw_trim=3f cw_preset=3f cw_psel=3f
+ cw_lad=5f cw_vint=20f cw_ib=5f

Cwup  up  vss {cw_up}
Cwupb upb vss {cw_upb}
Cwdn  dn  vss {cw_dn}
Cwdnb dnb vss {cw_dnb}
Cwvr  vr  vss {cw_vr}
Cwt4 trim4 vss {cw_trim}
Cwt3 trim3 vss {cw_trim}
Cwt2 trim2 vss {cw_trim}
Cwt1 trim1 vss {cw_trim}
Cwt0 trim0 vss {cw_trim}
Cwpr preset vss {cw_preset}
Cwp1 psel1 vss {cw_psel}
Cwp0 psel0 vss {cw_psel}
Cwlo vlo vss {cw_lad}
Cwmi vmid vss {cw_lad}
Cwhi vhi vss {cw_lad}
Cwvi vint vss {cw_vint}
Cwib ib vss {cw_ib}

* ---- loop capacitor
XCi vint vss cap_cmim w={sqrt(cint/1.5e-15)*1u} l={sqrt(cint/1.5e-15)*1u}  $ C_int, 1.5 fF/um^2, square

* ---- amplifier bias from the ib leg (10 uA in)
XMb0 ib  ib  vss vss sg13_lv_nmos w=2u l=2u ng=1       $ diode of the ib leg: 10 uA at gm/ID ~ 10
XMb1 pb  ib  vss vss sg13_lv_nmos w=1u l=2u ng=1       $ 5 uA to the PMOS bias diode
XMb2 pb  pb  vdd vdd sg13_lv_pmos w=4u l=2u ng=1       $ PMOS bias diode, 5 uA
* ---- V/R: amplifier A1 forces vr across Rr; Mr carries Iu into the PMOS diode Mpd
XMa1t a1t pb  vdd vdd sg13_lv_pmos w=2u l=2u ng=1      $ A1 tail, 2.5 uA
XMa1p a1d vr  a1t vdd sg13_lv_pmos w=4u l=1u ng=1      $ A1 input pair, weak inversion (gm/ID ~ 15 at 1.25 uA)
XMa1n a1o rs  a1t vdd sg13_lv_pmos w=4u l=1u ng=1  $ A1 input pair, feedback side (rs): matches Ma1p
XMa1l a1d a1d vss vss sg13_lv_nmos w=1u l=2u ng=1      $ A1 mirror load
XMa1m a1o a1d vss vss sg13_lv_nmos w=1u l=2u ng=1  $ A1 mirror load, output side: matches Ma1l
XCa1 a1o vss cap_cmim w=8u l=8u                         $ ~100 fF: dominant pole of the V/R loop
XMr  pd  a1o rs  vss sg13_lv_nmos w=4u l=1u ng=1       $ pass device of the V/R loop, 8 uA
XRr  rs  vss vss rppd w=1u l=168.6u b=0                   $ Rr = vr/Iu ~ 0.2 V / 4.5 uA ~ 44 kOhm: 1.15x the 146.6u of issue 7 (RV-14: with the PFD's faster outputs the pumps deliver 1.09 to 1.18x their DC current a ps near lock, bench pdgain; both pumps 1.15x lower keep K0 217 and codes 2 to 27 at 1.82 to 2.17 MHz, tools/regmap.py --k0-scan on the fits with the measured gains), 1.28x the 114.5u before that (1.55x the first 94.6u at 8 uA), so that with the control port in the model the K0 that keeps every trim code within 2 to 29 (RV-11) also gives about 2.0 MHz (tools/regmap.py --k0-scan on the five fits of this stage's cells)
XMpd pd  pd  vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=30   $ reference diode: 30 units of Iu/30 (gm/ID ~ 9)
* ---- trim DAC: units as Mpd, each segment through a PMOS switch (on for trim bit = 1)
XMs0 ds  pd  vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=14   $ base: 14 units, always on
XMs4 s4  pd  vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=16   $ trim4: 16 units
XMs3 s3  pd  vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=8  $ trim3: 8 units (~2.1 uA), unit as Mpd for matching
XMs2 s2  pd  vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=4  $ trim2: 4 units (~1.1 uA), unit as Mpd for matching
XMs1 s1  pd  vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=2  $ trim1: 2 units (~0.53 uA), unit as Mpd for matching
XMs00 s0 pd  vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1  $ trim0: 1 unit, the LSB (Iu/30 ~ 0.27 uA), unit as Mpd
XMw4 ds t4b s4 vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ segment switches: wide, a few mV drop
XMw3 ds t3b s3 vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ segment switch, W scaled with its 8 units for the same small drop
XMw2 ds t2b s2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ segment switch, W scaled with its 4 units for the same small drop
XMw1 ds t1b s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ segment switch, 0.3u (the logic PMOS width) instead of scaling further, estimate
XMw0 ds t0b s0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ segment switch, 0.3u (the logic PMOS width) instead of scaling further, estimate
XMws ds vss dsa vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ always-on switch into the NMOS reference (matches the segment switches)
* Cascoded mirrors, self-biased by a resistor: the reference current k*Iu through Rcn (Rcp) puts
* the cascode gate ~0.1 V above the mirror gate, so every mirror device sits at Vds ~ 0.1 V plus
* the cascode's Vgs difference, in the reference and in the outputs alike (the 2% up/dn match
* over vint needs this: the plain L = 2u mirrors of the first cut gave 11.7%).
XRcn dsa dsb vss rppd w=1u l=82.0u b=0                  $ 21.3 kOhm: k*Iu*Rcn ~ 0.1 V at code 16, scaled with Rr (1.15x with it in issue 18, 1.28x in issue 13) (at 12 kOhm and 8 uA, 15 kOhm left the dn side 2.3% low at 0.3 V, fast_hot)
XMndc dsb dsa dsc vss sg13_lv_nmos w=16u l=0.5u ng=1  $ reference cascode: 16u (was 8u), lower Vdsat: the dn side holds its current down to 0.3 V at fast_hot
XMnd dsc dsb vss vss sg13_lv_nmos w=4u l=2u ng=1        $ NMOS reference: k*Iu (gm/ID ~ 10)
XMn2 n2c dsb vss vss sg13_lv_nmos w=4u l=2u ng=1        $ copy to the up-side PMOS reference
XMn2c pua dsa n2c vss sg13_lv_nmos w=16u l=0.5u ng=1  $ its cascode, as Mndc
XRcp pub pua vss rppd w=1u l=82.0u b=0                  $ 21.3 kOhm, scaled with Rr (1.15x with it in issue 18, 1.28x in issue 13): PMOS cascode gate ~0.1 V below the mirror gate (at 8 uA, 15 kOhm left the up side 2.5% low at vdd - 0.3 V, fast_hot)
XMpuc pub pua puc vdd sg13_lv_pmos w=16u l=0.5u ng=1     $ PMOS reference cascode
XMpu puc pub vdd vdd sg13_lv_pmos w=8u l=2u ng=1        $ PMOS reference: k*Iu (gm/ID ~ 9)
* ---- output sources (cascoded) and steering switches
XMup sua pub vdd vdd sg13_lv_pmos w=8u l=2u ng=1       $ up source: copy of Mpu
XMupc su pua sua vdd sg13_lv_pmos w=16u l=0.5u ng=1     $ its cascode
XMdn sda dsb vss vss sg13_lv_nmos w=4u l=2u ng=1       $ dn source: copy of Mnd
XMdnc sd dsa sda vss sg13_lv_nmos w=16u l=0.5u ng=1  $ its cascode, as Mndc (16u)
XMsu1 vint upb su vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ up to vint: minimum length; 2u (was 1u) halves the drop that ate the compliance at fast_hot
XMsu2 dm   up  su vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ up to dummy, as Msu1
XMsd1 vint dn  sd vss sg13_lv_nmos w=0.75u l=0.13u ng=1  $ dn from vint: 0.75u (was 0.5u) for the drop at 0.3 V, fast_hot; 1u doubled the charge shared at 0.2 V (blk_cp_int, typ)
XMsd2 dm   dnb sd vss sg13_lv_nmos w=0.75u l=0.13u ng=1  $ dn from dummy, as Msd1
* ---- unity-gain amplifier A2: dm follows vint over the whole compliance range (design review
* RV-4). Two two-stage Miller amplifiers in parallel onto dm: the NMOS-input half works from vint
* ~ 0.5 V up to vdd - 0.15 V, the PMOS-input half from 0 V up to ~ vdd - 0.6 V. A five-transistor
* first stage (gain ~30 to 60) drives a common-source second stage whose load is a copy of the
* half's own first-stage current: a half that runs out of headroom takes its second stage and its
* load down together, so it leaves no error current for the other half to absorb (a plain
* push-pull second stage left +2.6 to 5.9 mV at vdd - 0.3 V: scratch DC sweep, typ and slow).
* Single fingers are kept at W <= 16u: a 32u sg13_lv_pmos finger carried half the current of a
* 16u one (scratch op, typ), so the wide devices use m.
XMa2t a2t ib  vss vss sg13_lv_nmos w=1u l=2u ng=1      $ A2 NMOS tail: 5 uA, half the ib diode (2u/2u at 10 uA)
XMa2p n1  vint a2t vss sg13_lv_nmos w=8u l=2u ng=1     $ A2 NMOS input pair, weak inversion; L = 2u for first-stage gain
XMa2n a2d dm   a2t vss sg13_lv_nmos w=8u l=2u ng=1     $ A2 NMOS input pair, feedback side (gate on dm), matches Ma2p
XMa2l a2d a2d vdd vdd sg13_lv_pmos w=16u l=2u ng=1     $ A2 mirror load, diode on the dm side: wide, low Vsg, 2.5 uA
XMa2m n1  a2d vdd vdd sg13_lv_pmos w=16u l=2u ng=1     $ A2 mirror load, output side n1: matches Ma2l
XMo2p dm  n1  vdd vdd sg13_lv_pmos w=16u l=2u ng=1 m=2     $ NMOS half's second stage: PMOS common source, 2x Ma2l (5 uA at balance)
XMk2p k2d a2d vdd vdd sg13_lv_pmos w=16u l=2u ng=1     $ copy of the half's load current (2.5 uA), as Ma2l
XMk2d k2d k2d vss vss sg13_lv_nmos w=2u l=2u ng=1      $ its NMOS diode
XMk2s dm  k2d vss vss sg13_lv_nmos w=4u l=2u ng=1      $ Mo2p's load: sinks 2x the copy (5 uA), tracks the half's current
XCc2n n1 z2n cap_cmim w=26u l=26u                       $ Miller cap ~1 pF: GBW ~ gm1/Cc ~ 75 Mrad/s a half
XRz2n z2n dm vss rppd w=1u l=38u b=0                    $ ~10 kOhm ~ 1.5/gm2: moves the Miller zero into the left half plane
XMa3t a3t pb  vdd vdd sg13_lv_pmos w=4u l=2u ng=1      $ A2 PMOS tail: 5 uA, a copy of the 5 uA pb diode (4u/2u)
XMa3p p1  vint a3t a3t sg13_lv_pmos w=16u l=2u ng=1    $ A2 PMOS input pair, weak inversion; own n-well on its source; L = 2u for gain
XMa3n a3d dm   a3t a3t sg13_lv_pmos w=16u l=2u ng=1    $ A2 PMOS input pair, feedback side (gate on dm), matches Ma3p
XMa3l a3d a3d vss vss sg13_lv_nmos w=16u l=2u ng=1     $ A2 NMOS mirror load, diode on the dm side: wide, low Vgs, 2.5 uA
XMa3m p1  a3d vss vss sg13_lv_nmos w=16u l=2u ng=1     $ A2 NMOS mirror load, output side p1: matches Ma3l
XMo2n dm  p1  vss vss sg13_lv_nmos w=16u l=2u ng=1 m=2     $ PMOS half's second stage: NMOS common source, 2x Ma3l (5 uA at balance)
XMk3n k3d a3d vss vss sg13_lv_nmos w=16u l=2u ng=1     $ copy of the half's load current (2.5 uA), as Ma3l
XMk3d k3d k3d vdd vdd sg13_lv_pmos w=4u l=2u ng=1      $ its PMOS diode
XMk3s dm  k3d vdd vdd sg13_lv_pmos w=8u l=2u ng=1      $ Mo2n's load: sources 2x the copy (5 uA), tracks the half's current
XCc2p p1 z2p cap_cmim w=26u l=26u                       $ Miller cap ~1 pF, as Cc2n
XRz2p z2p dm vss rppd w=1u l=38u b=0                    $ ~10 kOhm, as Rz2n
XCdm dm vss cap_cmim w=18u l=18u                        $ ~0.5 pF: holds dm through a steering edge; with Cc2*, sets A2's second pole (gm2/C)
* ---- trim and preset logic inverters
XMi4p t4b trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static logic: minimum size
XMi4n t4b trim4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static logic: minimum size
XMi3p t3b trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static logic: minimum size, PMOS 2x wide
XMi3n t3b trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static logic: minimum size
XMi2p t2b trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static logic: minimum size, PMOS 2x wide
XMi2n t2b trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static logic: minimum size
XMi1p t1b trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static logic: minimum size, PMOS 2x wide
XMi1n t1b trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static logic: minimum size
XMi0p t0b trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static logic: minimum size, PMOS 2x wide
XMi0n t0b trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static logic: minimum size
XMipp prb preset vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static logic: minimum size, PMOS 2x wide
XMipn prb preset vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static logic: minimum size
XMi1pp p1b psel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static logic: minimum size, PMOS 2x wide
XMi1pn p1b psel1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static logic: minimum size
XMi0pp p0b psel0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static logic: minimum size, PMOS 2x wide
XMi0pn p0b psel0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static logic: minimum size
* ---- preset mux: pa = psel1 ? vhi : vlo; pm = psel0 ? vmid : pa. pm drives only A3's gate, so
* the ladder's ~30 kOhm taps charge no more than a few tens of fF.
XMx1n pa p1b   vlo vss sg13_lv_nmos w=1u l=0.13u ng=1   $ transmission gates ~2 kOhm each: pm settles in
XMx1p pa psel1 vlo vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ about a ns behind the ladder tap
XMx2n pa psel1 vhi vss sg13_lv_nmos w=1u l=0.13u ng=1  $ TG vhi to pa, NMOS half: as Mx1n (~2 kOhm gate, minimum L)
XMx2p pa p1b   vhi vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ TG vhi to pa, PMOS half: 2x the NMOS width for mobility, estimate
XMx3n pm p0b   pa  vss sg13_lv_nmos w=1u l=0.13u ng=1  $ TG pa to pm, NMOS half: as Mx1n (~2 kOhm gate, minimum L)
XMx3p pm psel0 pa  vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ TG pa to pm, PMOS half: 2x the NMOS width for mobility, estimate
XMx4n pm psel0 vmid vss sg13_lv_nmos w=1u l=0.13u ng=1  $ TG vmid to pm, NMOS half: as Mx1n (~2 kOhm gate, minimum L)
XMx4p pm p0b   vmid vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ TG vmid to pm, PMOS half: 2x the NMOS width for mobility, estimate
* ---- preset buffer A3: vint <- pm in 16 reference cycles. The ladder taps (~30 kOhm) alone gave
* tau ~ 0.3 us on C_int. A3 is a transconductor in unity gain (feedback from vint itself, so the
* switch's resistance is outside the settling): two five-transistor OTAs in parallel, NMOS and
* PMOS input, since pm spans vdd/3 to 2vdd/3 at every corner. Each tail is 40 uA (slew ~80 uA
* on 10 pF, 0.4 V in ~50 ns), gm ~ 0.3 mS (tau ~ 35 ns on 10 pF). Enabled only with preset = 1:
* the tail gates are switched from the bias nodes to the rails, so A3 draws nothing in lock.
XMg1 tn3 preset ib  vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ passes the ib diode's gate to A3's NMOS tail when preset = 1
XMg2 tn3 prb    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ holds A3's NMOS tail off when preset = 0
XMg3 tp3 prb    pb  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ passes the pb diode's gate to A3's PMOS tail when preset = 1
XMg4 tp3 preset vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ holds A3's PMOS tail off when preset = 0
XMa4t a4t tn3 vss vss sg13_lv_nmos w=4u l=1u ng=1      $ A3 NMOS tail: ~40 uA (W/L 4x the ib diode's)
XMa4p a4d pm   a4t vss sg13_lv_nmos w=8u l=0.5u ng=1   $ A3 NMOS input pair on pm, moderate inversion
XMa4n po  vint a4t vss sg13_lv_nmos w=8u l=0.5u ng=1   $ A3 NMOS input pair, feedback side on vint: matches Ma4p
XMa4l a4d a4d vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1    $ A3 PMOS mirror load, 20 uA a side
XMa4m po  a4d vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1    $ A3 PMOS mirror load, output side: sources into po
XMa5t a5t tp3 vdd vdd sg13_lv_pmos w=16u l=1u ng=1     $ A3 PMOS tail: ~40 uA (W/L 8x the 5 uA pb diode's)
XMa5p a5d pm   a5t a5t sg13_lv_pmos w=16u l=0.5u ng=1  $ A3 PMOS input pair on pm, 2x the NMOS width; own n-well on its source
XMa5n po  vint a5t a5t sg13_lv_pmos w=16u l=0.5u ng=1  $ A3 PMOS input pair, feedback side on vint: matches Ma5p
XMa5l a5d a5d vss vss sg13_lv_nmos w=4u l=0.5u ng=1    $ A3 NMOS mirror load, 20 uA a side
XMa5m po  a5d vss vss sg13_lv_nmos w=4u l=0.5u ng=1    $ A3 NMOS mirror load, output side: sinks from po
XMx5n vint preset po vss sg13_lv_nmos w=1u l=0.5u ng=1 $ preset switch: L = 0.5u keeps its off leak well under 1 nA
XMx5p vint prb    po vdd sg13_lv_pmos w=2u l=0.5u ng=1  $ preset switch, PMOS half: L = 0.5u for low off leak, 2x the NMOS width
.ends cp_int
