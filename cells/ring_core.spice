* ring_core: three-stage differential ring with Maneatis symmetric loads and replica swing control.
*
* vbn   tail gate, from the diode NMOS in ring_ctrl. Mirror ratio: each stage tail (and the replica
*       tail) is w=32u l=1u ng=8; ring_ctrl's diode sets the ratio (see ring_ctrl).
* vsw   the ladder's vmid (vdd/2): sets the swing reference's current iref = (vdd - vsw)/R1 (DR-6).
* Swing reference sref (inside): vdd - sref = a pmos |vgs| at that V/R current times 1 + Rb/Ra, so the swing
*       follows the loads' threshold over process (RV-2) and not the beta-multiplier current, which moves
*       ~3.5x over temperature (the earlier reference, a pmos diode on a copy of the ib leg, moved band 5 at
*       typ by +25.5 / -26.4 % over -40..125 C: model fit). Sizes and figures beside the devices.
*       Before that, with the swing fixed at vsw = vdd/2, the load's window sat at different currents at
*       each corner (fast: the diode load alone is strong at |vgs| = 0.63 V; slow_cold: high threshold):
*       band 0 could not sit inside the window at fast and below 600 MHz at slow_cold at once.
* o*p/n stage outputs; o2p/o2n feed d2s.  ib: 10 uA leg from bias, biasing the swing reference's
*       amplifier only (never the swing, never the replica amplifier: see below).
* Wire loads: none here. The block is drawn (layout/ring_core.py); benches simulate its extraction
*       (capacitance only). Load capacitors (DR-8): the drawn wiring gave only 21.8 fF on each stage
*       output (signoff extract, 11:22 UTC) against the first cut's 140 fF wire-load estimate, and the
*       symmetric load holds its swing over a fixed ~3:1 window of tail current: with 22 fF that window
*       ran 1.7x higher in frequency, and no iunit put band 0's low edge on 540 MHz at typ or fast
*       (MAJCLK_DR8 bands by hand on the drawn ring, 12:30 UTC: 576 MHz at best at typ, band 0 not
*       monotonic in iunit below the window). A MIM of ~118 fF on each output (XCp, XCn) restores the
*       capacitance the loads and the band plan were sized for, and keeps the ring's current (the noise
*       budget) instead of cutting it 1.7x.
*
* Control port (RV-7). The ring runs RC-limited: its frequency is set by the loads' resistance, that is
* by vbp, and a tail-current step changes the frequency only once the replica loop has moved vbp (at
* fixed vbp more tail current widens the swing and slows the ring: the port first moved the wrong way).
* So the replica loop is the port's bandwidth. It was a ~10 MHz loop (0.6 pF MIM plus ~0.55 pF of load
* gates, its OTA on a 10 uA beta-multiplier leg, 6.3 uA at slow_cold): a 20 mV step of vpp - vpn
* reached 50 % after 21.4 ns at typ and 29.1 ns at slow_cold, first moving 45 / 68 % of the step the
* wrong way (scratch port-step deck, band 7, vint = vmid: docs/attempts/step_agreement.md, attempt 2).
* Now there is no MIM, the loads are at l = 0.26u (a quarter of the gate area on vbp), and the OTA runs
* at ~42 uA from the V/R current iref: see the amplifier's devices and attempt 2 for the figures.
*
* Stage capacitance (RV-10): input pairs 32u (was 40u) and loads 12u/0.26u (was 24u/0.5u) cut a
* stage output's own capacitance, so a band runs faster at the same tail current (figures: attempt 2)
* and the loads carry less current at the top (more vbp headroom once the wires grow).
*
* Finger widths stay at 8u or less: the kit's PSP cards are not valid for wide single fingers (a pmos
* 48u/0.5u with one finger carried 3 uA where four fingers carry 106 uA at the same bias, typ).

.subckt ring_core vbn vsw o0p o0n o1p o1n o2p o2n ib vdd vss

* Stages: (ip in) -> (op on); op follows ip. Stage 0 takes o2 crossed: odd inversion count.
Xs0 o2n o2p o0p o0n vbn vbp vdd vss ring_stage
Xs1 o0p o0n o1p o1n vbn vbp vdd vss ring_stage
Xs2 o1p o1n o2p o2n vbn vbp vdd vss ring_stage

* Replica half stage: input fully on (gate at vdd), same tail and load as a stage, so its
* drain sits at the stage's low level at the same current.
XMri rep vdd rt vss sg13_lv_nmos w=32u l=0.26u ng=4   $ same as stage input device
XMrt rt vbn vss vss sg13_lv_nmos w=32u l=1u ng=8     $ same as stage tail (mirrored from ring_ctrl's vbn diode as the stage tails are)
XMrd rep rep vdd vdd sg13_lv_pmos w=12u l=0.26u ng=2  $ same as stage diode load
XMrb rep vbp vdd vdd sg13_lv_pmos w=12u l=0.26u ng=2  $ same as stage bias load

* Replica amplifier (RV-7: it sets the control port's speed). Both inputs (rep and sref, ~0.5 to 0.6 V)
* first go down one nmos vgs through matched followers, so that a pmos-input OTA (tail headroom) can
* take them and its output can still pull vbp to ~0.1 V at the top of the range. vbp rises with
* (rep - sref). Its bias is the V/R current iref (node nd, 8.1 uA at typ), not the ib leg, so it does not
* fall at slow_cold. No capacitor on vbp: the dominant pole is vbp's own load gates (7 bias loads).
* Operating point at typ, band 3, vint = vmid (op of the port deck): tail 42 uA, inputs 20 uA each at
* gm 0.47 mS, followers 16 uA; vbp's impedance with the loop closed 1.6 kOhm up to ~40 MHz, peaking at
* 2.7 kOhm near 250 MHz (ac of the same deck): the followers' and the mirror's poles sit above that.
XMf1 vdd rep fr vss sg13_lv_nmos w=16u l=0.26u ng=2     $ follower on rep: shift ~0.3 V; 2 fingers of 8u
XMs1 fr nd vss vss sg13_lv_nmos w=16u l=1u ng=2         $ its sink, 2 x iref (16 uA at typ): its pole well above the loop's
XMf2 vdd sref fs vss sg13_lv_nmos w=16u l=0.26u ng=2    $ matched follower for the swing reference sref
XMs2 fs nd vss vss sg13_lv_nmos w=16u l=1u ng=2         $ fs's sink, as XMs1: same shift for sref as for rep
XMin pr nd vss vss sg13_lv_nmos w=8u l=1u               $ 1 x iref (10.5 uA at typ: its vds is higher than nd's) into the OTA's pmos diode
XMpr pr pr vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2       $ pmos diode
XMpt at pr vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6       $ OTA tail, 4 x the diode: 42 uA at typ
XMa1 a1 fr at vdd sg13_lv_pmos w=64u l=0.26u ng=8       $ input, weak inversion at 20 uA (gm/I ~24 /V); l=0.26u keeps fr's load small
XMa2 vbp fs at vdd sg13_lv_pmos w=64u l=0.26u ng=8      $ input, as XMa1
XMl1 a1 a1 vss vss sg13_lv_nmos w=8u l=0.5u             $ mirror load; l=0.5u puts the mirror pole well above the crossover
XMl2 vbp a1 vss vss sg13_lv_nmos w=8u l=0.5u            $ mirror load, as XMl1

* Swing reference sref (DR-6, RV-9): a V/R current iref = (vdd - vsw)/R1 = vdd/(2 R1), ~8 uA, through a
* |vgs| multiplier: pmos XMrp, Ra from vdd to its gate, Rb from its gate to its drain sref, so
* vdd - sref = |vgs| * (1 + Rb/Ra), with |vgs| taken at iref - |vgs|/Ra.
* Why (scratch decks outside the repository, band nearest 800 MHz at vmid; the figures below with this
* ring_core's stages and the ring_ctrl and bias of the working tree at 02:04 UTC, iunit 3.6u):
*  - The ring runs RC-limited: at a fixed tail current its frequency falls with temperature at a fixed
*    swing, and ring_ctrl's tail current itself falls ~8 % over -40..125 C (scratch run tailT); the swing must fall enough
*    with temperature to hold the frequency. A pmos |vgs| at a V/R current falls by the same amount at
*    ss, tt and ff (a threshold shift is an offset at a fixed current): the previous diode plus R2 fell
*    48 mV, short at ss (slow +32.3 % of a span on these stages with the earlier ring_ctrl: run
*    verify_h1base).
*  - The swing's level sets how steeply the frequency follows it (less slope needed nearer the diode-only
*    limit, at ss; more further from it, at ff). The multiplier scales the threshold's process spread
*    by 1 + Rb/Ra (here 1.26), so each corner gets the slope it needs from one device. Swing vdd - sref
*    at -40 / 27 / 125 C (scratch run verify_w7r74): typ 0.633 / 0.614 / 0.566 V; at ss 0.661 V at
*    -40 C, 0.592 V at 125 C; at ff 0.602 V and 0.538 V.
* Figures (runs verify_w7r74 and verify_final, equal; f at -40 C and 125 C against the corner's own temperature, share of the
* band's span, bands.py's review method; edges at the model fits' integral-pump compliance voltages):
*   typ band 3 -1.7 / +4.1 %, slow band 5 +7.1 % at -40 C, slow_cold band 5 -4.6 % at 125 C,
*   fast band 2 +4.3 % at 125 C, fast_hot band 2 -6.6 % at -40 C (target within 25 %). The second-
*   nearest band drifts more: slow band 6 -18.8 %, fast_hot band 1 -18.8 % (still within 25 %).
*   Band 0 at the low compliance edge 540 MHz at fast_hot (limit 600; 302..466 MHz at the other
*   corners), band 15 at the high edge 1428 MHz at slow (limit 950).
*   Those figures are with the tails at 16u/0.5u. With the tails and ring_ctrl's diode at l = 1u (RV-8,
*   the tail-current noise note, attempt 2; bands runs A_bands_*): typ band 3 drift 2.0 %, slow band 5
*   +19.1 % at -40 C (the worst), slow_cold band 4 -3.9 %, fast band 2 0.5 %, fast_hot band 2 0.7 % of
*   a span; band 0's low edge 536.5 MHz at fast_hot, band 15's high edge 1448 MHz at slow.
* Sizing: XMrp 8u with Rb 72u centres the drift as well (worst 8.8 %) but puts band 0 at 589 MHz at
* fast_hot; 10u with Rb 84u gives 618 MHz (over 600) and +18.2 % at fast_hot; 6u with 70u gives 512 MHz
* but slow -21.3 %; 7u with 70u slow -19.2 % (runs verify_w8r72, verify_w10r84, verify_w6r70,
* verify_w7r70). 8u/72u with ring_ctrl's iunit at 3.3u would also do (536 MHz, worst 7.5 %: run
* verify_w8r72i33); this sizing needs no change to ring_ctrl.
* The amplifier forces xr = vsw (vmid); pmos-input OTA behind matched followers, as the replica's.
XMib ib ib vss vss sg13_lv_nmos w=2u l=1u               $ ib diode: 10 uA at vgs ~ 0.5 V
XMim pb ib vss vss sg13_lv_nmos w=2u l=1u               $ 1:1 copy into the pmos diode
XMpd pb pb vdd vdd sg13_lv_pmos w=6u l=1u               $ pmos diode, |vgs| ~ 0.6 V at 10 uA
XMg1 vdd vsw gw vss sg13_lv_nmos w=2u l=0.26u           $ follower on vsw: shifts ~0.35 V down into the pmos OTA's range
XMg2 gw ib vss vss sg13_lv_nmos w=0.5u l=1u             $ its sink, 1/4 of the ib diode: ~2.5 uA
XMh1 vdd xr gx vss sg13_lv_nmos w=2u l=0.26u            $ matched follower on xr (same shift)
XMh2 gx ib vss vss sg13_lv_nmos w=0.5u l=1u             $ its sink, as XMg2
XMqt qt pb vdd vdd sg13_lv_pmos w=1.5u l=1u             $ OTA tail, 1/4 of the pmos diode pb: ~2.5 uA
XMqa qd gw qt vdd sg13_lv_pmos w=4u l=0.5u              $ input, vsw side (weak inversion)
XMqb oa gx qt vdd sg13_lv_pmos w=4u l=0.5u              $ input, xr side
XMqc qd qd vss vss sg13_lv_nmos w=1u l=1u               $ mirror diode, long for offset
XMqd oa qd vss vss sg13_lv_nmos w=1u l=1u               $ mirror out: oa falls as xr rises
XCq oa vss cap_cmim w=12u l=12u                         $ ~220 fF: dominant pole (gm ~40 uS: ~30 MHz); xr's pole is gm(XMps)/C, far above
XR1 vdd xr vss rppd w=0.5u l=144u b=0                   $ R1 ~75 kOhm: iref = (vdd - vsw)/R1 ~8 uA (V/R, DR-6)
XMps nd oa xr xr sg13_lv_pmos w=8u l=0.5u               $ pass pmos (follower from oa to xr), bulk on its source: gate ~0.2 V stays in the OTA's range
XMnd nd nd vss vss sg13_lv_nmos w=8u l=1u               $ nmos diode of iref (vgs 0.28 V at typ, op of the port deck: the pass keeps vds); also biases the replica amplifier
XMnc sref nd vss vss sg13_lv_nmos w=8u l=1u             $ 1:1 copy of iref, sunk from the |vgs| multiplier
XMrp sref gm vdd vdd sg13_lv_pmos w=7u l=1u             $ |vgs| at iref less the divider's ~3 uA; 7u sets the level: band 0 at fast_hot 540 MHz (8u: 589, 6u: 512 at Rb 70..72u); l=1u as before
XRa vdd gm vss rppd w=0.5u l=288u b=0                   $ Ra ~150 kOhm: |vgs|/Ra ~3.3 uA at typ (0.614 V / 1.26), under half of iref (|vgs|/vsw * R1/Ra < 0.5), so XMrp keeps its density
XRb gm sref vss rppd w=0.5u l=74u b=0                   $ Rb 0.26 Ra: sets the slope with temperature; 70u left slow at +19.2 % (run verify_w7r70), 74u holds all five within 7.1 % (tails at l = 0.5u; 19.1 % at slow with the tails at l = 1u, see above)
.ends ring_core

* One Maneatis stage: nmos pair, symmetric pmos loads (diode || bias pmos), nmos tail.
.subckt ring_stage ip in op on vbn vbp vdd vss
XMa on ip t vss sg13_lv_nmos w=32u l=0.26u ng=4   $ pair 32u (was 40u), 4 fingers of 8u: less gate load on the previous stage (RV-10); 20u stopped the ring at slow, band 15, vint at the compliance floor (peak 10 mV; 32u: 234 mV; scratch run, attempt 2)
XMb op in t vss sg13_lv_nmos w=32u l=0.26u ng=4   $ as XMa; twice the minimum length: flicker, matching
XMt t vbn vss vss sg13_lv_nmos w=32u l=1u ng=8   $ tail, mirrored from ring_ctrl's vbn diode (two halves of 23.06u/1u ng=16: 1.39 into each tail with band3 on, RV-8); l=1u, W/L as the 16u/0.5u it replaces: 4x the gate area for the tail's and the diode's flicker (blk_ctrl_noise at slow, 1 MHz, band 9, vint 0.537 V: 3.63e-15 -> 2.52e-15 /Hz), like for like with that diode; vbn's extra gate load moved the port's t50 at slow 3.57 -> 3.80 ns (bands; the tail-current noise note, attempt 2)
XLa on on vdd vdd sg13_lv_pmos w=12u l=0.26u ng=2  $ diode load: twice the minimum length (flicker), W/L 46 as the 24u/0.5u it replaces (48), a quarter of its gate area (RV-7, RV-10)
XLb on vbp vdd vdd sg13_lv_pmos w=12u l=0.26u ng=2 $ bias load, equal to the diode (symmetric load); its gate area is vbp's load (RV-7)
XLc op op vdd vdd sg13_lv_pmos w=12u l=0.26u ng=2  $ diode load of the other side, as XLa
XLd op vbp vdd vdd sg13_lv_pmos w=12u l=0.26u ng=2 $ bias load of the other side, as XLb
XCp op vss cap_cmim w=8.8u l=8.8u                  $ drawn load, ~118 fF: with the drawn wiring (21.8 fF a net) the ~140 fF the loads' 3:1 window was sized for (DR-8, above)
XCn on vss cap_cmim w=8.8u l=8.8u                  $ as XCp, the other side
.ends ring_stage
