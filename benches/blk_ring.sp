blk_ring: ring_ctrl driving ring_core; the band plan's ends, power and swing (the block's budgets)
* Ideal sources stand for bias (vr, vmid, vsw, ib legs), cp_int (vint), cp_prop (vpp, vpn) and the
* logic (band bits, fast). fast = 1 for the first 45 ns settles the bank reference quickly; each
* pass measures 8 periods after 70 ns. o2p/o2n carry the d2s input (10 fF each).
* Passes (band, vint): b0 0.3 / b15 0.9 (the band plan's ends at the 0.3 V and vdd - 0.3 V
* compliance floor; plan: band 0 low <= 540 MHz, band 15 high >= 1050 MHz) / b5 0.6 for power_mw,
* swing_v and f_pwr_mhz (band 5 at vmid is near 800 MHz at typ with this centring).
* The block's other passes (band 0's high and band 15's low edge, Kvi and Kvp at band 8, the bounded
* top, Kvi/f at both ends: RV-1) are benches/blk_ring_gain.sp, bench blk_ring_gain, by hand: the
* same circuit and passes, split off so that `make test` runs only what the budgets read.
* vsw = vmid (vdd/2), the tap the pll top uses (ring_core no longer uses it: its swing follows an
* internal pmos reference). Time step at most 10 or 20 ps (below). amp_min_v: the least peak of
* v(o0p) - v(o0n) over these passes' windows (a ring ringing down instead of oscillating reads low).

.param b3=1 b2=0 b1=0 b0=0 vintv=0.6 vpd=0

Vddr vddr 0 {vdd}
Vddc vddc 0 {vdd}
Vvr vr 0 {vdd/6}
Vmid vmid 0 {vdd/2}
Vsw vsw 0 {vdd/2}
Vint vint 0 {vintv}
Vpp vpp 0 {vdd/2 + vpd/2}
Vpn vpn 0 {vdd/2 - vpd/2}
Vb3 band3 0 {b3*vdd}
Vb2 band2 0 {b2*vdd}
Vb1 band1 0 {b1*vdd}
Vb0 band0 0 {b0*vdd}
Vfast fast 0 pwl(0 {vdd} 45n {vdd} 46n 0)
Iibr vddr ibr 10u
Iibc vddc ibc 10u

Xctrl vint vmid vpp vpn band3 band2 band1 band0 vr vbn fast ibr vddr 0 ring_ctrl
Xcore vbn vsw o0p o0n o1p o1n o2p o2n ibc vddc 0 ring_core
Cd2sp o2p 0 10f
Cd2sn o2n 0 10f

.ic v(o0p)=1.1 v(o0n)=0.5

.control
set num_threads=1
option method=trap
* case: name band vint vpd
let nc = 3
compose cb   values 0   15  5
compose cv   values 0.3 0.9 0.6
compose cp   values 0   0   0
* step cap a pass: 10 ps at band 15 (1.6 GHz at typ, 62 steps a cycle), 20 ps at bands 0 and 5 (290
* and 650 MHz at typ, 170 and 77 a cycle). Against 10 ps throughout (typ, 2026-12-24, the same
* cells): f_b0_lo 290.2037 -> 290.1768 MHz, f_pwr_mhz 651.668 -> 651.352, power_mw and f_b15_hi
* the same to 6 digits; a 20 ps cap at band 15 moved f_b15_hi by -4.0 MHz
compose cm   values 20p 10p 20p
let fres = vector(3)
let amin = 10
let pw = 0
let sw = 0
let k = 0
while k < nc
  let bb = cb[k]
  let x3 = floor(bb/8)
  let x2 = floor((bb - 8*x3)/4)
  let x1 = floor((bb - 8*x3 - 4*x2)/2)
  let x0 = bb - 8*x3 - 4*x2 - 2*x1
  let vv = cv[k]
  let pp = cp[k]
  alterparam b3=$&x3
  alterparam b2=$&x2
  alterparam b1=$&x1
  alterparam b0=$&x0
  alterparam vintv=$&vv
  alterparam vpd=$&pp
  reset
  let tm = cm[k]
  tran 10p 100n 0 $&tm
  let vd = v(o0p) - v(o0n)
  * a failed meas keeps its old value: reset first, so a failure reads 8/0 or an amplitude of 0
  let ta = 1
  let tb = 1
  let am = 0
  meas tran ta when v(o0p)=v(o0n) rise=1 td=70n
  meas tran tb when v(o0p)=v(o0n) rise=9 td=70n
  let fres[k] = 8/(tb - ta)
  meas tran am max vd from=70n to=100n
  if am < amin
    let amin = am
  end
  if k = 2
    meas tran ir avg i(Vddr) from=70n to=100n
    meas tran ic avg i(Vddc) from=70n to=100n
    meas tran omax max v(o0p) from=70n to=100n
    meas tran omin min v(o0p) from=70n to=100n
    let vsup = v(vddr)
    let pw = -(ir + ic)*vsup[0]*1e3
    let sw = omax - omin
  end
  let k = k + 1
end
let f_b0_lo = fres[0]/1e6
let f_b15_hi = fres[1]/1e6
let power_mw = pw
let f_pwr_mhz = fres[2]/1e6
let swing_v = sw
let amp_min_v = amin
print f_b0_lo f_b15_hi power_mw f_pwr_mhz swing_v amp_min_v
.endc
.end
