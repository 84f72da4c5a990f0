* d2s: differential ring stage output to a rail-to-rail clock, two drivers.
*
* The ring's outputs swing 0.2..0.6 V single-ended with a common mode of 0.8..1.05 V, which suits
* no inverter: two nmos pairs with rppd loads take them differentially (the first buffers the
* ring from the rest), and the second pair's outputs are coupled through cap_cmim into two
* inverters each held at its own trip point by an rppd feedback resistor, so no common mode of
* the ring, the pairs or the corner reaches the decision point.  The two complementary chains
* are tied by cross-coupled inverters after each of the first two stages: an edge is made where
* the two chains cross, which cancels the trip offset of either side (each side's offset moves
* its edges in opposite directions).  clk_out is chain A through a taper of three; clk_div is
* chain B through two small inverters; both rise with inp (ea follows inp: da follows inp, since
* its device's gate is inn, and ea's device's gate is db).  No loop corrects the duty: the
* structure is symmetric.  pn (pmos/nmos width) = 2.6 centres the slow corner.
*
* Why two pairs and a 4u first inverter (scratch deck, d2s alone, ideal antiphase sines, slow_cold,
* ib = 6.3 uA, the bias leg's value there from blk_bias): the first cut (one pair, 1:10 tail, 5 kOhm,
* 74 fF coupling, 2u first inverter) counted 6 clk_out edges in 20 input cycles at 783 MHz from a
* 0.15 V swing, and 20 of 20 with ib = 10 uA: the first inverter, biased at its trip point where
* both devices run near threshold at ss -40 C, got 0.35 V at ga and slewed against the
* cross-coupled pair (hysteresis).  A second pair alone (ea 0.33 V) fixed 783 MHz but not 1.9 GHz;
* the first inverter doubled (and the coupling cap raised to 150 fF so ga keeps its share) with
* the second pair at 1:30 gave 20 of 20 at 1.9 and 2.0 GHz from 0.15 V and 20 of 20 at 450 MHz.
*
.subckt d2s inp inn clk_out clk_div ib vdd vss
+ cw_in=10f cw_ib=10f cw_out=150f cw_div=5f pn=2.6

* ---- bias: the ib4 leg (10 uA typ, 6.3 uA at slow_cold) into a diode nmos, mirrored into both tails
XMd  ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1          $ diode for the 10 uA leg: gm/ID 10, vgs 0.42 V (bias's gm/ID sweep)
XMt  tail ib vss vss sg13_lv_nmos w=40u l=1u ng=20      $ 20 x XMd = 200 uA typ; about 127 uA at slow_cold (20 x the 6.3 uA leg there, computed, not read from a run)

* ---- first pair: rppd loads, small gain, low RC (it sees only the second pair's gates)
XMa  da inn tail vss sg13_lv_nmos w=4u l=0.2u ng=2     $ 4u/0.2u (not 3u/0.13u) cuts offset (duty sigma 0.62 -> 0.40%, 20 mismatch runs, slow, first cut); keeps the ring's load
XMb  db inp tail vss sg13_lv_nmos w=4u l=0.2u ng=2     $ as XMa
XRa  vdd da vss rppd w=0.5u l=4.8u b=0                  $ RL = 2.5 kOhm: full switch 0.3 V at slow_cold; da 0.87..1.07 V from a 0.15 V input at 1.9 GHz (scratch)
XRb  vdd db vss rppd w=0.5u l=4.8u b=0                  $ as XRa

* ---- second pair: the swing the inverters need
XMt2 tail2 ib vss vss sg13_lv_nmos w=60u l=1u ng=30     $ 30 x XMd = 300 uA typ; about 190 uA at slow_cold (30 x 6.3 uA, computed)
XMa2 ea db tail2 vss sg13_lv_nmos w=6u l=0.2u ng=2      $ gate db: ea follows inp, like da
XMb2 eb da tail2 vss sg13_lv_nmos w=6u l=0.2u ng=2      $ as XMa2
XRa2 vdd ea vss rppd w=0.5u l=7.2u b=0                  $ 3.75 kOhm: ea 0.59..0.94 V into the 150 fF coupling at 1.9 GHz, slow_cold (scratch)
XRb2 vdd eb vss rppd w=0.5u l=7.2u b=0                  $ as XRa2

* ---- AC coupling into self-biased inverters (chain A from ea, chain B from eb)
XCa  ea ga cap_cmim w=10u l=10u                         $ 150 fF: several times XI1's gate (4u + 10.4u), so most of ea's swing reaches ga
XCb  eb gb cap_cmim w=10u l=10u                         $ as XCa
XRfa a1 ga vss rppd w=0.5u l=96u b=0                    $ 50 kOhm feedback: holds ga at the trip point; settles in < 10 ns from the op (transient), passes 500 MHz
XRfb b1 gb vss rppd w=0.5u l=96u b=0                    $ as XRfa
XI1an a1 ga vss vss sg13_lv_nmos w=4u l=0.13u ng=2      $ first decision stage; 4u: at its trip point (ss -40 C) 2u slewed against its load and the coupled pair above 1.4 GHz
XI1ap a1 ga vdd vdd sg13_lv_pmos w={pn*4u} l=0.13u ng=2 $ pn for equal edges
XI1bn b1 gb vss vss sg13_lv_nmos w=4u l=0.13u ng=2      $ as XI1an
XI1bp b1 gb vdd vdd sg13_lv_pmos w={pn*4u} l=0.13u ng=2 $ as XI1ap
* cross-coupled pair 1: 0.15 of the first stage, so it pulls the chains together but cannot latch them
XX1an b1 a1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1    $ a1 -> b1
XX1ap b1 a1 vdd vdd sg13_lv_pmos w={pn*0.6u} l=0.13u ng=1 $ a1 -> b1
XX1bn a1 b1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1    $ b1 -> a1
XX1bp a1 b1 vdd vdd sg13_lv_pmos w={pn*0.6u} l=0.13u ng=1 $ b1 -> a1

* ---- second stage, cross-coupled again
XI2an a2 a1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2      $ half of stage 1: a1's load stays small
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
