* d2s: differential ring stage output to a rail-to-rail clock, two drivers.
*
* The ring's outputs swing between a low level of vdd/3..vdd/2 and vdd, so their common mode
* (0.8..0.9 V) suits no inverter: a small nmos pair (tail from the ib leg, mirrored 1:10) takes
* them differentially with rppd loads and buffers the ring from the inverters' gate load.  Its
* outputs are coupled through cap_cmim into two inverters each held at its own trip point by an
* rppd feedback resistor, so no common mode of the ring, the pair or the corner reaches the
* decision point.  The two complementary chains are tied by cross-coupled inverters after each
* of the first two stages: an edge is made where the two chains cross, which cancels the trip
* offset of either side (each side's offset moves its edges in opposite directions).  clk_out is
* chain A through a taper of three; clk_div is chain B through two small inverters; both rise
* with inp (da follows inp, since its device's gate is inn).  No loop corrects the duty: the
* structure is symmetric.  pn (pmos/nmos width) = 2.6 centres the slow corner (sweep 1.8..3.0:
* duty moves only 49.6..50.2% over it, since the crossing sets the edges).
*
.subckt d2s inp inn clk_out clk_div ib vdd vss
+ cw_in=10f cw_ib=10f cw_out=150f cw_div=5f pn=2.6

* ---- bias: 10 uA leg into a diode nmos, mirrored 1:10 into the tail
XMd  ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1          $ diode for the 10 uA leg: gm/ID 10, vgs 0.42 V (bias's gm/ID sweep)
XMt  tail ib vss vss sg13_lv_nmos w=20u l=1u ng=10      $ 10 x XMd = 100 uA: full switch gives I*RL = 0.5 V swing per side

* ---- input pair with rppd loads
XMa  da inn tail vss sg13_lv_nmos w=4u l=0.2u ng=2     $ 100 uA pair, fully switched by the 0.6 V differential peak; 4u/0.2u (not 3u/0.13u) cuts offset: with XI1 doubled, duty sigma 0.62 -> 0.40% (20 mismatch runs, slow)
XMb  db inp tail vss sg13_lv_nmos w=4u l=0.2u ng=2     $ as XMa
XRa  vdd da vss rppd w=0.5u l=9.6u b=0                  $ RL = 5 kOhm: 0.5 V swing at 100 uA; estimate RL*C ~ 5k*20f = 100 ps, fast enough for 1.5 GHz (ran: 51.3% at slow)
XRb  vdd db vss rppd w=0.5u l=9.6u b=0                  $ as XRa

* ---- AC coupling into self-biased inverters (chain A from da, chain B from db)
XCa  da ga cap_cmim w=7u l=7u                           $ 74 fF: several times XI1's gate (estimate ~10 fF), so most of the swing passes
XCb  db gb cap_cmim w=7u l=7u                           $ as XCa
XRfa a1 ga vss rppd w=0.5u l=96u b=0                    $ 50 kOhm feedback: holds ga at the trip point; settles in < 10 ns from the op (transient), passes 500 MHz
XRfb b1 gb vss rppd w=0.5u l=96u b=0                    $ as XRfa
XI1an a1 ga vss vss sg13_lv_nmos w=2u l=0.13u ng=2      $ first decision stage; 2u, not 1u, for trip-point matching (see XMa)
XI1ap a1 ga vdd vdd sg13_lv_pmos w={pn*2u} l=0.13u ng=2 $ pn for equal edges
XI1bn b1 gb vss vss sg13_lv_nmos w=2u l=0.13u ng=2      $ as XI1an
XI1bp b1 gb vdd vdd sg13_lv_pmos w={pn*2u} l=0.13u ng=2 $ as XI1ap
* cross-coupled pair 1: 0.3 of the first stage, so it pulls the chains together but cannot latch them
XX1an b1 a1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1    $ a1 -> b1
XX1ap b1 a1 vdd vdd sg13_lv_pmos w={pn*0.6u} l=0.13u ng=1 $ a1 -> b1
XX1bn a1 b1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1    $ b1 -> a1
XX1bp a1 b1 vdd vdd sg13_lv_pmos w={pn*0.6u} l=0.13u ng=1 $ b1 -> a1

* ---- second stage, cross-coupled again
XI2an a2 a1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2      $ same size as stage 1 (stage 1 was 1u before the mismatch runs)
XI2ap a2 a1 vdd vdd sg13_lv_pmos w={pn*2u} l=0.13u ng=2 $ pn for equal edges
XI2bn b2 b1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2      $ as XI2an
XI2bp b2 b1 vdd vdd sg13_lv_pmos w={pn*2u} l=0.13u ng=2 $ as XI2ap
XX2an b2 a2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1    $ one third of stage 2
XX2ap b2 a2 vdd vdd sg13_lv_pmos w={pn*0.6u} l=0.13u ng=1 $ a2 -> b2
XX2bn a2 b2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1    $ b2 -> a2
XX2bp a2 b2 vdd vdd sg13_lv_pmos w={pn*0.6u} l=0.13u ng=1 $ b2 -> a2

* ---- chain A: taper to the serializer load (16 flop clock pins + 150 fF wire, ~200 fF)
XI3an a3 a2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2      $ fanout ~2
XI3ap a3 a2 vdd vdd sg13_lv_pmos w={pn*4u} l=0.13u ng=4 $ pn for equal edges
XI4an clk_out a3 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 $ fanout 3 in, ~4 out into ~200 fF (16 x 3 fF Liberty CLK pin + 150 fF)
XI4ap clk_out a3 vdd vdd sg13_lv_pmos w={pn*12u} l=0.13u ng=12 $ pn for equal edges under the load

* ---- chain B: the prescaler's input (~15 fF); stage 3 copies chain A's so b2 is loaded like a2
XI3bn b3 b2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2      $ copy of XI3an (load symmetry on the coupled pair)
XI3bp b3 b2 vdd vdd sg13_lv_pmos w={pn*4u} l=0.13u ng=4 $ copy of XI3ap
XI4bn b4 b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ small: only the next inverter
XI4bp b4 b3 vdd vdd sg13_lv_pmos w={pn*1u} l=0.13u ng=1 $ pn for equal edges
XI5bn clk_div b4 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ 15 fF + 5 fF wire, fanout ~3
XI5bp clk_div b4 vdd vdd sg13_lv_pmos w={pn*2u} l=0.13u ng=2 $ pn for equal edges

* ---- wire loads
Cwip inp vss {cw_in}
Cwin inn vss {cw_in}
Cwib ib vss {cw_ib}
Cwo  clk_out vss {cw_out}
Cwd  clk_div vss {cw_div}
.ends d2s
