* Study copy (attempt 2 at the jitter row, docs/attempts/jitter.md), not a cell of the product:
* the study folder's ring_core.spice as it stood at the end of session 23 (md5 e39792c5af74dd335b10ad0f80e644de).
* ring_core (third cut, study copy v4): three-stage differential ring, Maneatis symmetric loads scaled 6x,
* a tuning share beside each bias load (gate vtune, from ring_ctrl's V-to-I through its pmos diode) with a
* copy of the share's current added to each tail, and a replica loop that holds the swing through vbp
* behind a 5..9 kHz filter, with a slow servo that sinks the loads' gate leakage (RV-12, RV-18, RV-19, RV-1).
* Study copy (core4, session 23; ns = ndr = 16 and kc = 0.2 by core5): figures in docs/attempts/jitter.md, attempt 2
* (session 23).
* Stages: 6x today's (pair 192u/0.26u ng=24, tail 192u/1u ng=48, loads 72u/0.26u ng=12, MIM 6 x 118 fF).
* Tuning: the share (96u/0.26u ng=16 a side: ring_ctrl's 16-finger vtune diode of 6u/0.26u, so a side's
*   share carries I_t) and a tail adder carrying I_t too: the share's current is added to the stage's rather
*   than taken from the diode and bias loads, so the swing holds over the range and f rises about linearly
*   with I_t (without adders band 10 stopped at I_t = 2 I_c and Kvi/f ran 0.2..0.5 /V over the bands).
* Replica half stage at today's size (1/6); its share sits at vtc (vtune's centre for I_c = kc I_tail) with
*   no adder and carries kr = 0.1 of the replica's tail, so the stages' loads carry ~kr I_tail more than the
*   replica's: the stages swing a little above the target (kr = kc = 0.2 ran band 10 14 % slower at slow;
*   without that share the ring ran 10 % faster and its swing fell to 0.06 V at 3 I_c).
* vtc: one diode finger fed kc I_tail / ndr from vbn; kc = 0.2 makes the sink 2.4u/1u, the device ring_ctrl's
*   I_c is built to (16 x its current, 0.19 I_tail measured at slow band 10), so vtc tracks ring_ctrl's centre.
* vbp filter: rhigh 440u (~1.4 MOhm at slow) into an hv pmos MOS capacitor (336 x 8u x 2u, ~20 pF at slow;
*   short fingers: 8u-long ones put 1.5 nV/rtHz of channel noise on vbp above 300 kHz, against the
*   resistor's 1 nV at 1 MHz) plus the stages' bias-load gates (~2.5 pF); nmos switch across the resistor
*   while vbp_fast = 1.

.subckt ring_core vbn vtune vsw vbp_fast o0p o0n o1p o1n o2p o2n ib vdd vss
+ ns=16 kc=0.2 ndr=16 kr=0.1

Xs0 o2n o2p o0p o0n vbn vbp vtune vta vdd vss ring_stage6 ns={ns}
Xs1 o0p o0n o1p o1n vbn vbp vtune vta vdd vss ring_stage6 ns={ns}
Xs2 o1p o1n o2p o2n vbn vbp vtune vta vdd vss ring_stage6 ns={ns}

* Tail adders: a copy of one side's share current into each stage's tail, so the share's current is
* added to the stage's rather than taken from the diode and bias loads (the swing holds over the range)
XMta vta vtune vdd vdd sg13_lv_pmos w={ns*6u} l=0.26u ng={ns}  $ one side's share: I_t (mirror of the ndr-finger diode)
XMtd vta vta vss vss sg13_lv_nmos w=32u l=1u ng=8             $ l=1u as the tails; vta pole ~0.4 GHz at band 10

* Replica half stage at 1/6 of a stage (today's size)
XMri rep vdd rt vss sg13_lv_nmos w=32u l=0.26u ng=4
XMrt rt vbn vss vss sg13_lv_nmos w=32u l=1u ng=8
XMrd rep rep vdd vdd sg13_lv_pmos w=12u l=0.26u ng=2
XMrb rep vbpr vdd vdd sg13_lv_pmos w=12u l=0.26u ng=2
XMrs rep vtc vdd vdd sg13_lv_pmos w={ns*1u*kr/kc} l=0.26u ng=1  $ share at vtc, no adder: kr of the replica's tail, so the stages swing ~kr above the target

* vtc: vtune's centre, a copy of ring_ctrl's I_c (kc of a stage tail) into one finger of its diode (ndr fingers)
XMcn vtc vbn vss vss sg13_lv_nmos w={192u*kc/ndr} l=1u
XMcd vtc vtc vdd vdd sg13_lv_pmos w=6u l=0.26u

* Replica amplifier (today's), output vbpr
XMf1 vdd rep fr vss sg13_lv_nmos w=16u l=0.26u ng=2
XMs1 fr nd vss vss sg13_lv_nmos w=16u l=1u ng=2
XMf2 vdd sref fs vss sg13_lv_nmos w=16u l=0.26u ng=2
XMs2 fs nd vss vss sg13_lv_nmos w=16u l=1u ng=2
XMin pr nd vss vss sg13_lv_nmos w=8u l=1u
XMpr pr pr vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
XMpt at pr vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6
XMa1 a1 fr at vdd sg13_lv_pmos w=64u l=0.26u ng=8
XMa2 vbpr fs at vdd sg13_lv_pmos w=64u l=0.26u ng=8
XMl1 a1 a1 vss vss sg13_lv_nmos w=8u l=0.5u
XMl2 vbpr a1 vss vss sg13_lv_nmos w=8u l=0.5u
XCr vbpr vdd cap_cmim w=18.3u l=18.3u

* vbp filter
XRf vbpr vbp vss rhigh w=0.5u l=440u b=0
XMfs vbpr vbp_fast vbp vss sg13_lv_nmos w=2u l=0.13u
XCf vdd vbp vdd vdd sg13_hv_pmos w=8u l=2u m=336

* Leakage servo: a slow integrator that sinks the stages' gate leakage at vbp, so the filter
* resistor carries none and vbp = vbpr at DC (the offset I_leak*R was 1.2 mV at slow, 4.2 mV at fast).
* It runs in both modes: while vbp_fast = 1 the switch holds vbp - vbpr near 0 and vc only creeps by the
* servo's offset (gm * Vos / Cc, ~15 mV/ms for 1 mV), so the learned sink carries over a search.
* Thick-oxide devices throughout: no gate leakage of their own, and off-currents of pA at 125 C
* (a thin-oxide nmos 10u/10u leaks 27 nA at Vgs = 0 at slow, more than the servo's whole current).
XMk1 kn pb vdd vdd sg13_lv_pmos w=0.3u l=10u      $ ~50 nA off the swing reference's 10 uA pmos diode (6u/1u)
XMk2 kn kn vss vss sg13_hv_nmos w=2u l=2u
XMk3 kp kn vss vss sg13_hv_nmos w=0.5u l=10u      $ W/L 1/20 in weak inversion: ~2.5 nA
XMk4 kp kp vdd vdd sg13_hv_pmos w=2u l=2u
XMk5 ks kp vdd vdd sg13_hv_pmos w=2u l=2u         $ the integrator's tail, ~2.5 nA: gm ~25..45 nS a side
XMk7 ka vbp ks vdd sg13_hv_pmos w=20u l=10u       $ 200 um2 a side: the servo's offset is vbp's DC error
XMk8 vc vbpr ks vdd sg13_hv_pmos w=20u l=10u
XMk9 ka ka vss vss sg13_hv_nmos w=10u l=10u
XMk10 vc ka vss vss sg13_hv_nmos w=10u l=10u
XCc vc vss cap_cmim w=36.5u l=36.5u              $ 2 pF: servo crossover <= RC corner / 3 at fast
XMc vbp vc vss vss sg13_hv_nmos w=1u l=2u         $ the sink: 0.3..15 nA over the corners, weak inversion

* Swing reference (today's)
XMib ib ib vss vss sg13_lv_nmos w=2u l=1u
XMim pb ib vss vss sg13_lv_nmos w=2u l=1u
XMpd pb pb vdd vdd sg13_lv_pmos w=6u l=1u
XMg1 vdd vsw gw vss sg13_lv_nmos w=2u l=0.26u
XMg2 gw ib vss vss sg13_lv_nmos w=0.5u l=1u
XMh1 vdd xr gx vss sg13_lv_nmos w=2u l=0.26u
XMh2 gx ib vss vss sg13_lv_nmos w=0.5u l=1u
XMqt qt pb vdd vdd sg13_lv_pmos w=1.5u l=1u
XMqa qd gw qt vdd sg13_lv_pmos w=4u l=0.5u
XMqb oa gx qt vdd sg13_lv_pmos w=4u l=0.5u
XMqc qd qd vss vss sg13_lv_nmos w=1u l=1u
XMqd oa qd vss vss sg13_lv_nmos w=1u l=1u
XCq oa vss cap_cmim w=12u l=12u
XR1 vdd xr vss rppd w=0.5u l=144u b=0
XMps nd oa xr xr sg13_lv_pmos w=8u l=0.5u
XMnd nd nd vss vss sg13_lv_nmos w=8u l=1u
XMnc sref nd vss vss sg13_lv_nmos w=8u l=1u
XMrp sref gm vdd vdd sg13_lv_pmos w=7u l=1u
XRa vdd gm vss rppd w=0.5u l=288u b=0
XRb gm sref vss rppd w=0.5u l=74u b=0

* study only: the drawn ring's extraction scaled
Cx_o0p o0p vss 134.8f
Cx_o0n o0n vss 135.1f
Cx_o1p o1p vss 133.3f
Cx_o1n o1n vss 133.3f
Cx_o2p o2p vss 134.3f
Cx_o2n o2n vss 134.4f
Cc_00 o0n o0p 5.20f
Cc_01 o0n o1n 2.50f
Cc_02 o0n o1p 5.96f
Cc_03 o0n o2n 6.13f
Cc_04 o0n o2p 0.83f
Cc_05 o0p o1n 6.22f
Cc_06 o0p o1p 2.56f
Cc_07 o0p o2n 0.94f
Cc_08 o0p o2p 6.19f
Cc_09 o1n o1p 5.27f
Cc_10 o1n o2n 2.79f
Cc_11 o1n o2p 5.98f
Cc_12 o1p o2n 6.27f
Cc_13 o1p o2p 2.68f
Cc_14 o2n o2p 5.26f
Cx_vbp vbp vss 233.6f
Cx_vtune vtune vss 233.6f
Cx_vbn vbn vss 218.1f
Cx_vta vta vss 218.1f
Cx_vbpr vbpr vss 38.9f
Cx_rep rep vss 13.1f
Cx_rt rt vss 7.2f
Cx_at at vss 26.4f
Cx_nd nd vss 30.0f
Cx_fr fr vss 17.4f
Cx_fs fs vss 16.7f
Cx_a1 a1 vss 16.4f
Cx_pr pr vss 16.1f
Cx_sref sref vss 18.5f
Cx_gm gm vss 19.5f
Cx_xr xr vss 13.7f
Cx_oa oa vss 19.9f
Cx_qd qd vss 15.1f
Cx_qt qt vss 10.4f
Cx_gw gw vss 11.2f
Cx_gx gx vss 12.3f
Cx_pb pb vss 12.2f
Cx_ib ib vss 12.4f
.ends ring_core

.subckt ring_stage6 ip in op on vbn vbp vtune vta vdd vss ns=16
XMa on ip t vss sg13_lv_nmos w=192u l=0.26u ng=24
XMb op in t vss sg13_lv_nmos w=192u l=0.26u ng=24
XMt t vbn vss vss sg13_lv_nmos w=192u l=1u ng=48
XMx t vta vss vss sg13_lv_nmos w=32u l=1u ng=8   $ tail adder, the size of vta's diode: I_t
XLa on on vdd vdd sg13_lv_pmos w=72u l=0.26u ng=12
XLb on vbp vdd vdd sg13_lv_pmos w=72u l=0.26u ng=12
XLs on vtune vdd vdd sg13_lv_pmos w={ns*6u} l=0.26u ng={ns}
XLc op op vdd vdd sg13_lv_pmos w=72u l=0.26u ng=12
XLd op vbp vdd vdd sg13_lv_pmos w=72u l=0.26u ng=12
XLt op vtune vdd vdd sg13_lv_pmos w={ns*6u} l=0.26u ng={ns}
XCp op vss cap_cmim w=8.8u l=8.8u m=6
XCn on vss cap_cmim w=8.8u l=8.8u m=6
Cx_t t vss 67.0f  $ study only: the drawn tail node's wiring (11.17 fF) x 6
.ends ring_stage6
