* ring_core: three-stage differential ring with Maneatis symmetric loads and replica swing control.
*
* vbn   tail gate, from the diode NMOS in ring_ctrl. Mirror ratio 10: each stage tail (and the
*       replica tail) is w=16u l=0.5u against the w=1.6u l=0.5u diode in ring_ctrl, so a stage
*       carries 10x the current ring_ctrl sums into its diode.
* vsw   low output level; swing = vdd - vsw. The pll top wires vsw to vmid = vdd/2 (swing vdd/2,
*       0.6 V at typ). Why not vlo = vdd/3: at fixed swing the symmetric load carries from the
*       diode's current at |vgs| = swing (bias pmos nearly off) up to the bias pmos fully on; with
*       |vgs| = 0.8 V the diode alone is already strong, and a typ core sweep with vsw = vdd/3 was
*       monotonic only over 45 to 120 uA of ring_ctrl current (574 to 1341 MHz, 2.3:1); with
*       vsw = vdd/2 it ran 20 to 80 uA (488 to 1478 MHz, 3.0:1; both with 16u loads, cw_o = 120f).
*       Cost: a smaller ring amplitude (about 0.27 V single-ended at typ) for d2s and for noise.
* o*p/n stage outputs; o2p/o2n feed d2s.  ib: 10 uA leg from bias into the amplifier's diode.
* cw_o  wire load on every stage output (both sides). Typ, vsw = vdd/2, 43 uA into the ring_ctrl
*       diode (band 1, vint = vmid), d2s 10 fF on o2: bare (cw_o = 0) 1646 MHz, cw_o = 140f
*       936 MHz: 0.57 of bare (scratch core run, ideal vbn current).
*
* Sizes from typ transient sweeps of the core over ring_ctrl current (15 to 120 uA): below
* ~18 uA (vbp above ~0.5 V) the bias pmos is too weak to restore the high level, the swing
* collapses and the frequency stops falling; near vbp = 0 the loads run out and the frequency
* flattens. ring_ctrl keeps band 0 above the first and the bounded top near the second.

.subckt ring_core vbn vsw o0p o0n o1p o1n o2p o2n ib vdd vss cw_o=140f

* Stages: (ip in) -> (op on); op follows ip. Stage 0 takes o2 crossed: odd inversion count.
Xs0 o2n o2p o0p o0n vbn vbp vdd vss ring_stage cw=cw_o
Xs1 o0p o0n o1p o1n vbn vbp vdd vss ring_stage cw=cw_o
Xs2 o1p o1n o2p o2n vbn vbp vdd vss ring_stage cw=cw_o

* Replica half stage: input fully on (gate at vdd), same tail and load as a stage, so its
* drain sits at the stage's low level at the same current.
XMri rep vdd rt vss sg13_lv_nmos w=40u l=0.26u ng=8   $ same as stage input device
XMrt rt vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4    $ same as stage tail (ratio 10 to ring_ctrl)
XMrd rep rep vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4   $ same as stage diode load
XMrb rep vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4   $ same as stage bias load

* Replica amplifier. Both inputs (rep and vsw, ~0.6 V) first go down one nmos vgs through
* matched followers, so that a pmos-input OTA (tail headroom) can take them and its output can
* still pull vbp to ~0.1 V at the top of the range. vbp rises with (rep - vsw). 10 uA legs
* mirrored from the ib diode.
XMib ib ib vss vss sg13_lv_nmos w=2u l=1u               $ ib diode: 10 uA at vgs ~ 0.5 V
XMf1 vdd rep fr vss sg13_lv_nmos w=8u l=0.26u           $ follower, weak inversion: shift ~0.35 V
XMs1 fr ib vss vss sg13_lv_nmos w=2u l=1u               $ its 10 uA sink
XMf2 vdd vsw fs vss sg13_lv_nmos w=8u l=0.26u           $ matched follower for vsw
XMs2 fs ib vss vss sg13_lv_nmos w=2u l=1u               $ fs's 10 uA sink, as Ms1: same shift for vsw as for rep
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
.ends ring_core

* One Maneatis stage: nmos pair, symmetric pmos loads (diode || bias pmos), nmos tail.
.subckt ring_stage ip in op on vbn vbp vdd vss cw=140f
XMa on ip t vss sg13_lv_nmos w=40u l=0.26u ng=8   $ wide pair, weak inversion at 100 to 500 uA a side: gm well above the diode load's (stage gain > 2)
XMb op in t vss sg13_lv_nmos w=40u l=0.26u ng=8   $ twice the minimum length: flicker, matching
XMt t vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4  $ tail, 10x the ring_ctrl diode; l=0.5u for tail flicker and mirror accuracy
XLa on on vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4  $ diode load, l=0.5u (flicker); w set so the top band keeps vbp > 0 at typ (sweep above)
XLb on vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ bias load, equal to the diode (symmetric load)
XLc op op vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4  $ diode load of the other side, as XLa
XLd op vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ bias load of the other side, as XLb
Cwp op vss {cw}                                     $ wire load (estimate until drawn)
Cwn on vss {cw}
.ends ring_stage
