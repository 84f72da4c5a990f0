blk_ring_gain: ring_ctrl driving ring_core; band 0's high and band 15's low edge, gains, bounded top
* The block bench's passes that no budget of tests/test_blocks.py reads, split off blk_ring.sp (which
* keeps the band plan's ends and the power) so that `make test` does not run them; by hand:
* `signoff sim signoff/majclk.toml blk_ring_gain --corner C`. The circuit, sources and passes are
* blk_ring.sp's, each pass from the same reset, so each figure is the one the joined deck printed.
* Ideal sources stand for bias (vr, vmid, vsw, ib legs), cp_int (vint), cp_prop (vpp, vpn) and the
* logic (band bits, fast). fast = 1 for the first 45 ns settles the bank reference quickly; each
* pass measures 8 periods after 70 ns. o2p/o2n carry the d2s input (10 fF each).
* Passes (band, vint, vpp - vpn): b0 0.9 / b15 0.3 (the other ends of the two outer bands) /
* b8 0.6 / b8 0.5 and 0.7 (Kvi) / b8 0.6 at -0.1 and +0.1 (Kvp) / b15 vdd +0.6 (bounded top) /
* b0 and b15 at 0.5, 0.6 and 0.7 for Kvi/f at both ends (RV-1: Kvi/f about the same in every band;
* kvif_* in 1/V, kvp_kvi the proportional pair against the integral one).
* vsw = vmid (vdd/2), the tap the pll top uses. Time step 10 ps: 50 a cycle at 2 GHz. amp_min_v:
* the least peak of v(o0p) - v(o0n) over these passes' windows.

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
let nc = 14
compose cb   values 0   15  8   8   8   8    8   15  0   0   0   15  15  15
compose cv   values 0.9 0.3 0.6 0.5 0.7 0.6  0.6 1.2 0.5 0.6 0.7 0.5 0.6 0.7
compose cp   values 0   0   0   0   0   (-0.1) 0.1 0.6 0  0   0   0   0   0
let fres = vector(14)
let amin = 10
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
  tran 10p 100n 0 10p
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
  let k = k + 1
end
let f_b0_hi = fres[0]/1e6
let f_b15_lo = fres[1]/1e6
let f_b8_mid = fres[2]/1e6
let kvi_mhz_v = (fres[4] - fres[3])/0.2/1e6
let kvp_mhz_v = (fres[6] - fres[5])/0.2/1e6
let f_top_mhz = fres[7]/1e6
let kvif_b0 = (fres[10] - fres[8])/0.2/fres[9]
let kvif_b8 = (fres[4] - fres[3])/0.2/fres[2]
let kvif_b15 = (fres[13] - fres[11])/0.2/fres[12]
let kvp_kvi = (fres[6] - fres[5])/(fres[4] - fres[3])
let amp_min_v = amin
print f_b0_hi f_b15_lo f_b8_mid kvi_mhz_v kvp_mhz_v f_top_mhz
print kvif_b0 kvif_b8 kvif_b15 kvp_kvi amp_min_v
.endc
.end
