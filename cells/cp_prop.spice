* cp_prop: proportional charge pump of majclk, differential, into Rp||Cp to vcm on each side.
* Four current-steering sources of Ip: Pa and Na serve up (Pa into vpp, Na out of vpn), Pb and
* Nb serve dn (Pb into vpn, Nb out of vpp); when not selected each is steered to the dummy node
* dm, which a unity-gain amplifier holds at vcm. With up and dn both on (reset pulse) the
* currents into vpp and vpn cancel. hold = 1 shorts vpp to vpn and both to vcm.
* Unit current Iu = vr/R' with R' rppd of the same width as Rp: Ip*Rp = vr*Rp/R' (a resistor
* ratio), ~6.5 uA at code 16 (was 10 uA, then 8.3 uA; R' 1.21x, then 1.28x longer with cp_int's Rr: DR-4, RV-11). Trim law as cp_int: Ip = Iu*(14 + code)/30, k(code) = (14 + code)/30
*   code 0: 0.467  8: 0.733  16: 1.000  24: 1.267  31: 1.500 (see cp_int for the full table)
* Parameters: rp = each Rp in ohms (rppd, 1u wide, 260 ohm/sq nominal), cp = each Cp (cap_cmim).
* Sizes: gm/ID table of sg13_lv (scratch sweep, |VDS| = 0.5 V, typ): sources at gm/ID ~ 9 to 10,
* L = 2u; switches minimum length; amplifier inputs in weak inversion.
.subckt cp_prop up upb dn dnb vr trim4 trim3 trim2 trim1 trim0 hold vcm vpp vpn ib vdd vss
+ rp=24k cp=0.7p cw_up=5f cw_upb=5f cw_dn=5f cw_dnb=5f cw_vr=5f cw_trim=3f cw_hold=3f
+ cw_vcm=5f cw_vp=10f cw_ib=5f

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
Cwho hold vss {cw_hold}
Cwvc vcm vss {cw_vcm}
Cwvp vpp vss {cw_vp}
Cwvn vpn vss {cw_vp}
Cwib ib vss {cw_ib}

* ---- loop filter: Rp||Cp from each output to vcm; vcm decoupled (ladder tap is high impedance)
XRpp vpp vcm vss rppd w=1u l={rp/260*1u} b=0            $ Rp: 2 Kvp Ip Rp ~ 130 MHz (contract)
XRpn vpn vcm vss rppd w=1u l={rp/260*1u} b=0
XCpp vpp vcm cap_cmim w={sqrt(cp/1.5e-15)*1u} l={sqrt(cp/1.5e-15)*1u}  $ Cp: fp = 1/(2 pi Rp Cp) ~ 7 fc
XCpn vpn vcm cap_cmim w={sqrt(cp/1.5e-15)*1u} l={sqrt(cp/1.5e-15)*1u}
XCcm vcm vss cap_cmim w=45u l=45u                        $ ~3 pF: a 2 ns pulse moves vcm < 1 mV

* ---- amplifier bias from the ib leg (10 uA in)
XMb0 ib  ib  vss vss sg13_lv_nmos w=2u l=2u ng=1        $ diode of the ib leg: 10 uA at gm/ID ~ 10
XMb1 pb  ib  vss vss sg13_lv_nmos w=1u l=2u ng=1        $ 5 uA to the PMOS bias diode
XMb2 pb  pb  vdd vdd sg13_lv_pmos w=4u l=2u ng=1        $ PMOS bias diode, 5 uA
* ---- V/R: amplifier A1 forces vr across R'; Mr carries Iu into the PMOS diode Mpd
XMa1t a1t pb  vdd vdd sg13_lv_pmos w=2u l=2u ng=1       $ A1 tail, 2.5 uA
XMa1p a1d vr  a1t vdd sg13_lv_pmos w=4u l=1u ng=1       $ A1 input pair, weak inversion (gm/ID ~ 15)
XMa1n a1o rs  a1t vdd sg13_lv_pmos w=4u l=1u ng=1         $ A1 other input, matched to Ma1p (weak inversion, gm/ID ~ 15 at 1.25 uA)
XMa1l a1d a1d vss vss sg13_lv_nmos w=1u l=2u ng=1       $ A1 mirror load
XMa1m a1o a1d vss vss sg13_lv_nmos w=1u l=2u ng=1         $ A1 mirror load, output side: L=2u, matched to Ma1l, for A1 gain
XCa1 a1o vss cap_cmim w=8u l=8u                          $ ~100 fF: dominant pole of the V/R loop
XMr  pd  a1o rs  vss sg13_lv_nmos w=4u l=1u ng=1        $ pass device, 10 uA
XRr  rs  vss vss rppd w=1u l=134.0u b=0                  $ R' = vr/Iu ~ 0.2 V / 5.7 uA: 1.15x the 116.5u of issue 7, with cp_int's Rr (RV-14, the pumps' gain near lock), 1.28x the 91.0u before that (1.55x the first 75.2u at 10 uA), as cp_int's Rr (RV-11: trim codes within 2 to 29 at about 2.0 MHz); same width as Rp
XMpd pd  pd  vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 m=30 $ reference diode: 30 units of Iu/30
* ---- trim DAC, as cp_int
XMs0 ds  pd  vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 m=14 $ base: 14 units
XMs4 s4  pd  vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 m=16  $ trim4: 16 units of Iu/30, same unit as Mpd for matching
XMs3 s3  pd  vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 m=8   $ trim3: 8 units, same unit as Mpd
XMs2 s2  pd  vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 m=4   $ trim2: 4 units, same unit as Mpd
XMs1 s1  pd  vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 m=2   $ trim1: 2 units, same unit as Mpd
XMs00 s0 pd  vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 m=1   $ trim0: 1 unit, same unit as Mpd
XMw4 ds t4b s4 vdd sg13_lv_pmos w=2u l=0.13u ng=1        $ segment switches
XMw3 ds t3b s3 vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ trim3 switch, min L: half of Mw4 for 8 units, a few mV drop (estimate)
XMw2 ds t2b s2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1       $ trim2 switch, min L: quarter of Mw4 for 4 units, a few mV drop (estimate)
XMw1 ds t1b s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1       $ trim1 switch, min L, near min W: 2 units (0.7 uA), small drop (estimate)
XMw0 ds t0b s0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1       $ trim0 switch, min L, near min W: 1 unit (0.3 uA), small drop (estimate)
XMws ds vss dsa vdd sg13_lv_pmos w=2u l=0.13u ng=1      $ always-on switch into the NMOS reference (matches the segment switches)
* Cascoded mirrors self-biased by a resistor, as cp_int (cascode gate 0.12 V beyond the mirror gate)
XRcn dsa dsb vss rppd w=1u l=82.3u b=0                   $ 21.4 kOhm, scaled with R' (1.15x with it in issue 18, 1.28x in issue 13): k*Iu*Rcn = 0.12 V at code 16
XMndc dsb dsa dsc vss sg13_lv_nmos w=10u l=0.5u ng=1     $ reference cascode
XMnd dsc dsb vss vss sg13_lv_nmos w=5u l=2u ng=1         $ NMOS reference: k*Iu (gm/ID ~ 10)
XMn2 n2c dsb vss vss sg13_lv_nmos w=5u l=2u ng=1         $ copy to the PMOS reference
XMn2c pua dsa n2c vss sg13_lv_nmos w=10u l=0.5u ng=1     $ its cascode
XRcp pub pua vss rppd w=1u l=82.3u b=0                   $ 21.4 kOhm, scaled with R' (1.15x with it in issue 18, 1.28x in issue 13)
XMpuc pub pua puc vdd sg13_lv_pmos w=20u l=0.5u ng=1     $ PMOS reference cascode
XMpu puc pub vdd vdd sg13_lv_pmos w=10u l=2u ng=1        $ PMOS reference: k*Iu (gm/ID ~ 9)
* ---- the four sources (cascoded) and their steering switches
XMpa saa pub vdd vdd sg13_lv_pmos w=10u l=2u ng=1        $ Pa: up, into vpp
XMpac sa pua saa vdd sg13_lv_pmos w=20u l=0.5u ng=1       $ Pa cascode, as Mpuc: wide, L=0.5u for low Vdsat and high Rout
XMpb sbb pub vdd vdd sg13_lv_pmos w=10u l=2u ng=1        $ Pb: dn, into vpn
XMpbc sb pua sbb vdd sg13_lv_pmos w=20u l=0.5u ng=1       $ Pb cascode, as Mpuc: wide, L=0.5u for low Vdsat and high Rout
XMna naa dsb vss vss sg13_lv_nmos w=5u l=2u ng=1         $ Na: up, out of vpn
XMnac na dsa naa vss sg13_lv_nmos w=10u l=0.5u ng=1       $ Na cascode, as Mndc: wide, L=0.5u for low Vdsat and high Rout
XMnb nbb dsb vss vss sg13_lv_nmos w=5u l=2u ng=1         $ Nb: dn, out of vpp
XMnbc nb dsa nbb vss sg13_lv_nmos w=10u l=0.5u ng=1       $ Nb cascode, as Mndc: wide, L=0.5u for low Vdsat and high Rout
XMsa1 vpp upb sa vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ steering switches: minimum length
XMsa2 dm  up  sa vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ Pa to dm when up is off: matches Msa1
XMsb1 vpn dnb sb vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ Pb into vpn on dn: as Msa1, minimum length
XMsb2 dm  dn  sb vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ Pb to dm when dn is off: matches Msb1
XMsn1 vpn up  na vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ Na from vpn on up: min L, half the PMOS width (mobility, estimate)
XMsn2 dm  upb na vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ Na to dm when up is off: matches Msn1
XMsm1 vpp dn  nb vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ Nb from vpp on dn: as Msn1, minimum length
XMsm2 dm  dnb nb vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ Nb to dm when dn is off: matches Msm1
* ---- unity-gain amplifier A2: dm follows vcm; carries only the sources' mismatch
XMa2t a2t ib  vss vss sg13_lv_nmos w=1u l=2u ng=1       $ A2 tail: 5 uA
XMa2p a2d vcm a2t vss sg13_lv_nmos w=8u l=1u ng=1       $ A2 input pair, weak inversion
XMa2n dm  dm  a2t vss sg13_lv_nmos w=8u l=1u ng=1         $ A2 other input, drain tied to dm (follower), matched to Ma2p
XMa2l a2d a2d vdd vdd sg13_lv_pmos w=4u l=1u ng=1       $ A2 mirror load
XMa2m dm  a2d vdd vdd sg13_lv_pmos w=4u l=1u ng=1         $ A2 mirror load, output side, matched to Ma2l
XCdm dm vss cap_cmim w=18u l=18u                         $ ~0.5 pF: holds dm through a steering edge
* ---- hold: vpp-vpn short (wide: 10 uA gives ~5 mV) and each side to vcm
XMh1n vpp hold vpn vss sg13_lv_nmos w=4u l=0.13u ng=1     $ vpp-vpn short, NMOS: wide, min L for low Ron (~5 mV at 10 uA, estimate)
XMh1p vpp holdb vpn vdd sg13_lv_pmos w=8u l=0.13u ng=1    $ vpp-vpn short, PMOS: twice Mh1n for mobility, min L (estimate)
XMh2n vpp hold vcm vss sg13_lv_nmos w=1u l=0.13u ng=1     $ vpp to vcm, NMOS: quarter of Mh1n, carries little current (estimate)
XMh2p vpp holdb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1    $ vpp to vcm, PMOS: twice Mh2n for mobility (estimate)
XMh3n vpn hold vcm vss sg13_lv_nmos w=1u l=0.13u ng=1     $ vpn to vcm, NMOS: as Mh2n
XMh3p vpn holdb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1    $ vpn to vcm, PMOS: as Mh2p
* ---- logic inverters: minimum size
XMi4p t4b trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ trim4 inverter, static: minimum size, PMOS twice the NMOS
XMi4n t4b trim4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ trim4 inverter, static: minimum width and length
XMi3p t3b trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ trim3 inverter, static: minimum size, PMOS twice the NMOS
XMi3n t3b trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ trim3 inverter, static: minimum width and length
XMi2p t2b trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ trim2 inverter, static: minimum size, PMOS twice the NMOS
XMi2n t2b trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ trim2 inverter, static: minimum width and length
XMi1p t1b trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ trim1 inverter, static: minimum size, PMOS twice the NMOS
XMi1n t1b trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ trim1 inverter, static: minimum width and length
XMi0p t0b trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ trim0 inverter, static: minimum size, PMOS twice the NMOS
XMi0n t0b trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ trim0 inverter, static: minimum width and length
XMihp holdb hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holdb inverter, static: minimum size, PMOS twice the NMOS
XMihn holdb hold vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ holdb inverter, static: minimum width and length
.ends cp_prop
