* blk_ctrl_noise: noise of the ring's tail current made by ring_ctrl (design review RV-8, DR-10)
* ring_ctrl drives copies of ring_core's four tails (three stages and the replica: 32u/1u ng=8 nmos
* on vbn), their drains held at 0.50 V by an ideal source through the 0 V meter Vmt: stage 0's tail
* node in the oscillator at this lock point averages 0.50 V (0.48 V least) at slow (transient of bias,
* ring_ctrl and ring_core, band 9, vint 0.537 V; 0.41 V at band 15's high edge). At the earlier 0.35 V
* the tails carried 4.5 % less than in the ring and the figure at 1 MHz read 4 % lower. The CCVS Hmt
* (1 kOhm) turns the meter's current into v(hout); .noise of v(hout), divided by 1 kOhm, is the tail
* current's noise. The tails' own noise is in it: the figure is the whole tail path but the ring's
* stage devices (DR-10's budget covers the same path).
* Inputs from ideal sources, as blk_ring: vr = vdd/6, vmid = vpp = vpn = vdd/2, ib 10 uA, fast = 0;
* the DC operating point has the bank filter settled.
* The lock point: band 5, vint 0.560 V is slow's N = 16 lock point from the model fit on this stage's
* cells (modelfit at slow, after the tails at l = 1u and the four-cell reference; band 9, vint 0.537 V
* before, from an earlier stage's model bench); refresh bandv and vintv from the model bench when the
* ring or the bands move. The tails' drain voltage was read at band 9 (above).
* KLU stays off (it breaks .noise). .noise runs before the op: an op first left the noise analysis
* without convergence here (slow, 125 C).
* Figures:
*   itail_ma            the four tails' current at the operating point, mA
*   rin_10k_per_hz, rin_100k_per_hz, rin_1m_per_hz, rin_10m_per_hz
*                        relative noise S_I/I^2 at 10 kHz, 100 kHz, 1 MHz, 10 MHz, 1/Hz
*                        (budget at slow: <= 8e-16 /Hz at 1 MHz, DR-10)
*   l1m_dbc_hz          L(1 MHz) that this noise alone gives at f = 800 MHz through Kvi/f:
*                        L(fm) = 10 log10( f^2 rho^2 S_I/I^2 / (2 fm^2) ), df/f = rho dI/I,
*                        rho = 0.98: Kvi/f 0.44 /V against dI/I 0.45 /V at slow (design review RV-8)
* ngspice's .noise prints no per-device split for the kit's OSDI devices. A split that adds up: each
* device's own noise from PSP's operating-point values sid (white) and sfl (flicker at 1 Hz), 4kT/R
* for rppd, times its transfer from a unit AC current across it to i(Vmt), one AC run a device
* (scratch copies, not this deck; the attempts note "ring_ctrl's tail-current noise", attempt 2).

.param bandv=5 vintv=0.560 vdrain=0.50

Vdd vdd 0 {vdd}
Vvr vr 0 {vdd/6}
Vmid vmid 0 {vdd/2}
Vint vint 0 dc {vintv} ac 1
Vpp vpp 0 {vdd/2}
Vpn vpn 0 {vdd/2}
Vb3 band3 0 {floor(bandv/8)*vdd}
Vb2 band2 0 {floor((bandv - 8*floor(bandv/8))/4)*vdd}
Vb1 band1 0 {floor((bandv - 4*floor(bandv/4))/2)*vdd}
Vb0 band0 0 {(bandv - 2*floor(bandv/2))*vdd}
Vfast fast 0 0
Iib vdd ib 10u

Xctrl vint vmid vpp vpn band3 band2 band1 band0 vr vbn fast ib vdd 0 ring_ctrl

* copies of ring_core's four tails as drawn there (ring_stage XMt x3, replica XMrt)
XMt0 td vbn 0 0 sg13_lv_nmos w=32u l=1u ng=8
XMt1 td vbn 0 0 sg13_lv_nmos w=32u l=1u ng=8
XMt2 td vbn 0 0 sg13_lv_nmos w=32u l=1u ng=8
XMt3 td vbn 0 0 sg13_lv_nmos w=32u l=1u ng=8
Vmt tdh td 0
Vtd tdh 0 {vdrain}
Hmt hout 0 Vmt 1k

.control
set num_threads=1
noise v(hout) Vint dec 5 10k 100meg
setplot noise1
let fr = frequency
let s = onoise_spectrum
op
let itail = i(Vmt)
let itail_ma = 1e3*itail
echo "itail_ma = $&itail_ma"
* dec 5 from 10 kHz: 10 kHz, 100 kHz, 1 MHz and 10 MHz are points 0, 5, 10 and 15 (s in V/rtHz over 1 kOhm)
let fchk = noise1.fr
if abs(fchk[10] - 1e6) > 1
  echo "blk_ctrl_noise: frequency grid is not the expected one"
  quit 1
end
let i2 = (itail*itail)*1e6
let sn = noise1.s
let rin_10k_per_hz = sn[0]*sn[0]/i2
let rin_100k_per_hz = sn[5]*sn[5]/i2
let rin_1m_per_hz = sn[10]*sn[10]/i2
let rin_10m_per_hz = sn[15]*sn[15]/i2
let rho = 0.98
let l1m_dbc_hz = 10*log10(800e6*800e6*rho*rho*rin_1m_per_hz/(2*1e12))
echo "rin_10k_per_hz = $&rin_10k_per_hz"
echo "rin_100k_per_hz = $&rin_100k_per_hz"
echo "rin_1m_per_hz = $&rin_1m_per_hz"
echo "rin_10m_per_hz = $&rin_10m_per_hz"
echo "l1m_dbc_hz = $&l1m_dbc_hz"
.endc
.end
