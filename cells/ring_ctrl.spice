* ring_ctrl: the ring's tail current, summed into the diode NMOS whose gate is vbn.
*
*   I(vbn) = (3 + band)*iunit  +  Gm*(vint - vmid) + It/2  +  Gm*(vpp - vpn) + It/2     (linear part)
*
* iunit  the bank's unit current (nominal, typ): Iref = vr/Rref = 4*iunit, with Rref's length
*        computed from iunit below. Re-centre the bands after extraction by this one parameter.
* Bank:  pmos legs mirrored from the reference diode, binary 1/2/4/8 units switched at their
*        drains by band3..band0, plus a fixed base leg of 3 units.
* V-to-I: two like nmos pairs, rppd degeneration Rd between the sources, tails It = 8*iunit
*        from the same reference: Gm = 1/(Rd + 2/gm) and It both go as 1/R, so Kvi and Kvp
*        follow R*C like the bands. Each pair steers fully at |vin| ~ It/(2 Gm) ~ 0.39 V: it
*        saturates, which bounds the ring's top. The proportional pair is the integral pair's
*        copy (a = 1: Kvp = Kvi per volt of vpp - vpn).
* Filter: the bank's gate reference goes through a long pmos in triode (~10 MOhm) onto 1 pF
*        (corner ~16 kHz, below 30 kHz); fast = 1 shorts that resistor for a quick start.
* Mirror to ring_core: diode w=1.6u l=0.5u against w=16u l=0.5u tails: ratio 1:10.
* Pairs are nmos, wide and in weak inversion: with vmid = 0.6 V a pmos pair's sources sit near
* 1.05 V and its tail has no headroom at vdd = 1.14 V. DC check at typ on an earlier cut (iunit 2.9u, Rd 24k;
* the cell now has iunit 3.6u, Rd 19k, not rechecked):
* Gm 31.6 uA/V at vmid, 28 uA/V from 0.3 to 0.4 V, saturating above 1.0 V; the vpp/vpn pair
* gives the same curve.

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
XCf preff vdd cap_cmim w=26u l=26u                      $ 1.0 pF: 10 MOhm * 1 pF -> ~16 kHz
Cwr preff vss {cw_ref}

* ---- bank legs (unit = w=3u l=1u pmos at iunit), switched at the drain by nmos switches
XMb0 d0 preff vdd vdd sg13_lv_pmos w=3u l=1u m=1        $ band0: 1 unit
XMb1 d1 preff vdd vdd sg13_lv_pmos w=3u l=1u m=2        $ band1: 2 units
XMb2 d2 preff vdd vdd sg13_lv_pmos w=3u l=1u m=4        $ band2: 4 units
XMb3 d3 preff vdd vdd sg13_lv_pmos w=3u l=1u m=8        $ band3: 8 units
XMbb db preff vdd vdd sg13_lv_pmos w=3u l=1u m=3        $ base leg: 3 units, 10.8 uA; band 0 at vint = 0.3 V then totals ~25 uA, above the load's ~19 uA limit
XSw0 vbn band0 d0 vss sg13_lv_nmos w=1u l=0.13u m=1     $ drain switches, sized with their legs
XSw1 vbn band1 d1 vss sg13_lv_nmos w=1u l=0.13u m=2     $ drain switch of the 2-unit leg, 2 copies of XSw0
XSw2 vbn band2 d2 vss sg13_lv_nmos w=1u l=0.13u m=4     $ drain switch of the 4-unit leg, 4 copies of XSw0
XSw3 vbn band3 d3 vss sg13_lv_nmos w=1u l=0.13u m=8     $ drain switch of the 8-unit leg, 8 copies of XSw0
XSwb vbn vdd db vss sg13_lv_nmos w=1u l=0.13u m=3       $ always-on copy: same drain drop as the legs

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
XRdi s1 s2 vss rppd w=0.5u l={0.5e-6*19e3/260} b=0         $ Rd 19k: Gm = 1/(Rd + 2/gm) ~ 38 uA/V
* ---- proportional pair: vpp against vpn, the same (a = 1)
XMp1 dsum vpp s3 vss sg13_lv_nmos w=16u l=0.26u ng=2    $ copy of Mi1 (a = 1): same size gives Kvp = Kvi
XMp2 vdd vpn s4 vss sg13_lv_nmos w=16u l=0.26u ng=2     $ copy of Mi2: vpn half, drain to vdd
XRdp s3 s4 vss rppd w=0.5u l={0.5e-6*19e3/260} b=0

* ---- both pairs' output currents, mirrored 1:1 into the vbn diode
XMo1 dsum dsum vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4    $ diode, up to 2 It (58 uA) at |vgs| ~ 0.5 V: keeps the pairs' drains out of triode
XMo2 vbn dsum vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4     $ 1:1 copy into vbn

* ---- the diode that ring_core's tails mirror
XMd vbn vbn vss vss sg13_lv_nmos w=1.6u l=0.5u           $ 1:10 to ring_core's w=16u tails
Cwv vbn vss {cw_vbn}
.ends ring_ctrl
