* Attempt 2 at the jitter row (docs/attempts/jitter.md): the ring_core study copy at the time box, 2026-12-24 14:29 UTC.
* A record of the attempt, not a product cell: cells/ring_core.spice is the second cut.
* ring_core (third cut, study copy): three-stage differential ring, Maneatis symmetric loads scaled 6x,
* a tuning share beside each bias load (gate vtune, from ring_ctrl's V-to-I through its pmos diode),
* and a replica loop that holds the swing through vbp behind a 10 kHz filter (RV-12, RV-18, RV-19).
* DRAFT (study copy, not finished at the time box): sizes below are the first pass; the open findings
* (band 0 barely tunes, the swing falls with vint at band 10) are in docs/attempts/jitter.md (attempt 2).
* Stages: 6x today's (pair 192u/0.26u ng=24, tail 192u/1u ng=48, loads 72u/0.26u ng=12, MIM 6 x 118 fF).
* Tuning share: 48u/0.26u ng=8 a side, the same 6u finger as ring_ctrl's vtune diode (a mirror of it).
* Replica half stage at today's size (1/6): its noise reaches vbp only through the 5..9 kHz filter.
* vtc: one diode finger fed I_tail/80 from vbn, so the replica's share sits at vtune's centre in every band.
* vbp filter: rhigh 440u (~1.4 MOhm at slow) into an hv pmos MOS capacitor (84 x 8u x 8u, ~20 pF at slow,
*   no gate leakage in the model; an lv pmos would leak ~8 pA/um2 at slow: ~12 mV across any R at 10 kHz)
*   plus the stages' bias-load gates (~2.5 pF); the stages' lv gates leak ~1 nA, ~1 mV of vbp - vbpr at slow.
*   nmos switch across the resistor while vbp_fast = 1.

.subckt ring_core vbn vtune vsw vbp_fast o0p o0n o1p o1n o2p o2n ib vdd vss
+ ns=8 kc=0.1 ndr=8

Xs0 o2n o2p o0p o0n vbn vbp vtune vdd vss ring_stage6 ns={ns}
Xs1 o0p o0n o1p o1n vbn vbp vtune vdd vss ring_stage6 ns={ns}
Xs2 o1p o1n o2p o2n vbn vbp vtune vdd vss ring_stage6 ns={ns}

* Replica half stage at 1/6 of a stage (today's size)
XMri rep vdd rt vss sg13_lv_nmos w=32u l=0.26u ng=4
XMrt rt vbn vss vss sg13_lv_nmos w=32u l=1u ng=8
XMrd rep rep vdd vdd sg13_lv_pmos w=12u l=0.26u ng=2
XMrb rep vbpr vdd vdd sg13_lv_pmos w=12u l=0.26u ng=2
XMrs rep vtc vdd vdd sg13_lv_pmos w={ns*1u} l=0.26u ng=1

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
XCf vdd vbp vdd vdd sg13_hv_pmos w=8u l=8u m=84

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

.subckt ring_stage6 ip in op on vbn vbp vtune vdd vss ns=8
XMa on ip t vss sg13_lv_nmos w=192u l=0.26u ng=24
XMb op in t vss sg13_lv_nmos w=192u l=0.26u ng=24
XMt t vbn vss vss sg13_lv_nmos w=192u l=1u ng=48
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
