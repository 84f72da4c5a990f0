* cp_int: integral charge pump of majclk, onto C_int.
* Current steering: the up source (PMOS) and dn source (NMOS) always conduct; up/upb and dn/dnb
* steer them to vint or to the dummy node dm, which a unity-gain amplifier holds at vint, so
* each source sees the same drain voltage whichever way it is steered (no charge sharing) and
* the off switches to vint see no drain-source voltage (no leak).
* Unit current Iu = vr/R: an amplifier (PMOS input, for vr = vdd/6) forces vr across rppd Rr.
* Trim DAC (PMOS mirror of Iu, base 14 units plus binary 16/8/4/2/1 units; 30 units = Iu):
*   Ii = Iu * (14 + code)/30,  k(code) = (14 + code)/30
*   code  0: 0.467   4: 0.600   8: 0.733  12: 0.867  16: 1.000  20: 1.133
*   code 24: 1.267  28: 1.400  31: 1.500          range k31/k0 = 3.21; step 3.3% at code 16
*   (blk_cp_int, typ: k(0) = 0.479, k(31) = 1.489 measured, range 3.11)
* Sizes: gm/ID table of sg13_lv (scratch sweep, |VDS| = 0.5 V, typ): the current sources at
* gm/ID ~ 9 to 10 with L = 2u, cascoded by wide L = 0.5u devices (gm/ID ~ 15, Vdsat ~ 0.1 V) so
* that the compliance reaches 0.15 V to 1.0 V; switches minimum length; amplifier inputs in
* weak inversion (gm/ID ~ 15).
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
XRr  rs  vss vss rppd w=1u l=94.6u b=0                    $ Rr = vr/Iu = 0.2 V / 8 uA = 25 kOhm (length set from the typ bench)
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
* the cascode gate 0.12 V above the mirror gate, so every mirror device sits at Vds ~ 0.12 V plus
* the cascode's Vgs difference, in the reference and in the outputs alike (the 2% up/dn match
* over vint needs this: the plain L = 2u mirrors of the first cut gave 11.7%).
XRcn dsa dsb vss rppd w=1u l=57.7u b=0                  $ 15 kOhm: k*Iu*Rcn = 0.12 V at code 16
XMndc dsb dsa dsc vss sg13_lv_nmos w=8u l=0.5u ng=1     $ reference cascode
XMnd dsc dsb vss vss sg13_lv_nmos w=4u l=2u ng=1        $ NMOS reference: k*Iu (gm/ID ~ 10)
XMn2 n2c dsb vss vss sg13_lv_nmos w=4u l=2u ng=1        $ copy to the up-side PMOS reference
XMn2c pua dsa n2c vss sg13_lv_nmos w=8u l=0.5u ng=1     $ its cascode
XRcp pub pua vss rppd w=1u l=57.7u b=0                  $ 15 kOhm: PMOS cascode gate 0.12 V below the mirror gate
XMpuc pub pua puc vdd sg13_lv_pmos w=16u l=0.5u ng=1     $ PMOS reference cascode
XMpu puc pub vdd vdd sg13_lv_pmos w=8u l=2u ng=1        $ PMOS reference: k*Iu (gm/ID ~ 9)
* ---- output sources (cascoded) and steering switches
XMup sua pub vdd vdd sg13_lv_pmos w=8u l=2u ng=1       $ up source: copy of Mpu
XMupc su pua sua vdd sg13_lv_pmos w=16u l=0.5u ng=1     $ its cascode
XMdn sda dsb vss vss sg13_lv_nmos w=4u l=2u ng=1       $ dn source: copy of Mnd
XMdnc sd dsa sda vss sg13_lv_nmos w=8u l=0.5u ng=1     $ its cascode
XMsu1 vint upb su vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ up to vint: minimum length, little charge injection
XMsu2 dm   up  su vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ up to dummy
XMsd1 vint dn  sd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ dn from vint
XMsd2 dm   dnb sd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ dn from dummy
* ---- unity-gain amplifier A2: dm follows vint (NMOS input, works from vint ~ 0.45 V up)
XMa2t a2t ib  vss vss sg13_lv_nmos w=2u l=2u ng=1      $ A2 tail: 10 uA, covers the steered 8 uA at code 16
XMa2p a2d vint a2t vss sg13_lv_nmos w=8u l=1u ng=1     $ A2 input pair, weak inversion
XMa2n dm  dm   a2t vss sg13_lv_nmos w=8u l=1u ng=1  $ A2 input pair, feedback side (gate on dm: unity gain), matches Ma2p
XMa2l a2d a2d vdd vdd sg13_lv_pmos w=4u l=1u ng=1      $ A2 mirror load
XMa2m dm  a2d vdd vdd sg13_lv_pmos w=4u l=1u ng=1  $ A2 mirror load, output side, drives dm: matches Ma2l
XCdm dm vss cap_cmim w=18u l=18u                        $ ~0.5 pF: holds dm through a steering edge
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
* ---- preset mux: pa = psel1 ? vhi : vlo; pm = psel0 ? vmid : pa; vint <- pm when preset = 1
XMx1n pa p1b   vlo vss sg13_lv_nmos w=1u l=0.13u ng=1   $ transmission gates ~2 kOhm each:
XMx1p pa psel1 vlo vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ 3 in series x 10 pF ~ 60 ns, inside 16 cycles
XMx2n pa psel1 vhi vss sg13_lv_nmos w=1u l=0.13u ng=1  $ TG vhi to pa, NMOS half: as Mx1n (~2 kOhm gate, minimum L)
XMx2p pa p1b   vhi vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ TG vhi to pa, PMOS half: 2x the NMOS width for mobility, estimate
XMx3n pm p0b   pa  vss sg13_lv_nmos w=1u l=0.13u ng=1  $ TG pa to pm, NMOS half: as Mx1n (~2 kOhm gate, minimum L)
XMx3p pm psel0 pa  vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ TG pa to pm, PMOS half: 2x the NMOS width for mobility, estimate
XMx4n pm psel0 vmid vss sg13_lv_nmos w=1u l=0.13u ng=1  $ TG vmid to pm, NMOS half: as Mx1n (~2 kOhm gate, minimum L)
XMx4p pm p0b   vmid vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ TG vmid to pm, PMOS half: 2x the NMOS width for mobility, estimate
XMx5n vint preset pm vss sg13_lv_nmos w=1u l=0.5u ng=1 $ preset switch: L = 0.5u keeps its off leak well under 1 nA
XMx5p vint prb    pm vdd sg13_lv_pmos w=2u l=0.5u ng=1  $ preset switch, PMOS half: L = 0.5u for low off leak, 2x the NMOS width
.ends cp_int
