* blk_cp_prop: block bench of the proportional charge pump
* X1: vpp and vpn forced to vcm by sources (Ip read as their current; trim codes; idle power).
* X2: vpp and vpn free: a 2 ns up pulse at 5 ns, then a long up from 100 ns (power_mw from
* X2 idle at t = 0).
* X3: hold = 1 with up on (DC). vcm of each instance from a 100k/100k divider (a ladder-like tap).
* Figures: ip_ua (code 16), vstep2_mv (vpp-vpn at the end of the 2 ns pulse), vstep_mv (plateau of
* the long up, Ip*Rp*2), fp_mhz (1/(2 pi tau) from the long step's 63% point), k_code0, k_code31,
* hold_mv (vpp-vpn, hold = 1, up on), power_mw (X2 idle, without the ib leg and the vcm divider), vcm_dev_mv (largest
* move of vcm in the transient).
Vdd vdd 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vvr vr 0 {vdd/6}
Rcm vdd vcm 100k
Rcm2 vcm 0 100k
Iib vdd ib 10u
Iib2 vdd2 ib2 10u
Vt4 t4 0 {vdd}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vho ho 0 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vfp vpp1 vcm 0
Vfn vpn1 vcm 0
X1 up upb dn dnb vr t4 t3 t2 t1 t0 ho vcm vpp1 vpn1 ib vdd 0 cp_prop
Vu2  u2  0 PWL(0 0 5n 0 5.02n {vdd} 6.98n {vdd} 7n 0 100n 0 100.02n {vdd})
Vub2 ub2 0 PWL(0 {vdd} 5n {vdd} 5.02n 0 6.98n 0 7n {vdd} 100n {vdd} 100.02n 0)
Vd2  d2  0 0
Vdb2 db2 0 {vdd}
Vho2 ho2 0 0
X2 u2 ub2 d2 db2 vr t4 t3 t2 t1 t0 ho2 vcm2 vpp vpn ib2 vdd2 0 cp_prop
X3 vdd 0 0 vdd vr t4 t3 t2 t1 t0 vdd vcm3 vpp3 vpn3 ib3 vdd 0 cp_prop
Iib3 vdd ib3 10u
Rcm5 vdd vcm3 100k
Rcm6 vcm3 0 100k
Rcm3 vdd2 vcm2 100k
Rcm4 vcm2 0 100k
.options method=trap
.control
set num_threads=1
op
let vd = v(vdd)
set vds = "$&vd"
let ip16 = i(vfp)
set ip16s = "$&ip16"
let ip_ua = 1e6*ip16
let ipn_ua = -1e6*i(vfn)
echo "ip_ua = $&ip_ua"
echo "ipn_ua = $&ipn_ua"
let hold_mv = 1e3*(v(vpp3)-v(vpn3))
echo "hold_mv = $&hold_mv"
let power_mw = -1e3*vd*i(vdd2) - 1e3*vd*vd/2e5
echo "power_mw = $&power_mw"
alter vt4 dc=0
op
let k_code0 = i(vfp)/$ip16s
echo "k_code0 = $&k_code0"
alter vt4 dc=$vds
alter vt3 dc=$vds
alter vt2 dc=$vds
alter vt1 dc=$vds
alter vt0 dc=$vds
op
let k_code31 = i(vfp)/$ip16s
echo "k_code31 = $&k_code31"
alter vt3 dc=0
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0
* at most 100 ps a step (breakpoints at the pulse edges): against a 10 ps cap (typ, 2026-12-24)
* fp_mhz 8.9441 -> 8.94435, vstep2_mv 33.3268 -> 33.3278, vstep_mv unchanged; 63 -> 9 s
tran 10p 320n 0 100p
let vdif = v(vpp)-v(vpn)
meas tran v2 find vdif at=7n
meas tran vpl find vdif at=319n
meas tran vb0 find vdif at=99n
let v63 = vb0 + 0.632*(vpl-vb0)
meas tran t63 when vdif=$&v63 cross=1 from=100n
meas tran cmax max v(vcm2) from=1n to=320n
meas tran cmin min v(vcm2) from=1n to=320n
let vstep2_mv = 1e3*v2
let vstep_mv = 1e3*vpl
let fp_mhz = 1e-6/(2*3.14159265*(t63-100e-9))
let vcm_dev_mv = 1e3*(cmax-cmin)
echo "vstep2_mv = $&vstep2_mv"
echo "vstep_mv = $&vstep_mv"
echo "fp_mhz = $&fp_mhz"
echo "vcm_dev_mv = $&vcm_dev_mv"
.endc
.end
