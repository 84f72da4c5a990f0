* blk_cp_int: block bench of the integral charge pump
* X1: vint forced by Vvi (DC sweeps 0.1 to 1.1 V with up on, then dn on; trim codes; idle leak).
* X2: vint free on C_int (cint = 10p), 50 MHz up and dn pulses of 200 ps each, as at lock.
* Figures: iup_ua idn_ua (at vmid), match_pct (worst |up-dn|/avg over 0.3..0.9 V), match_cpl_pct
* (the same over 0.3 V..vdd-0.3 V), comp_lo_v
* comp_hi_v (10% rule), k_code0 k_code31, leak_na (idle, vint = vmid), power_mw (idle, without
* the ib leg), dv_per_cycle_uv and sp_ps (net charge per cycle / Ii) from X2.
Vdd vdd 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vvr vr 0 {vdd/6}
Vlo vlo 0 {vdd/3}
Vmi vmid 0 {vdd/2}
Vhi vhi 0 {2*vdd/3}
Vvi vint 0 {vdd/2}
Iib vdd ib 10u
Iib2 vdd2 ib2 10u
Vt4 t4 0 {vdd}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vpr pr 0 0
Vp1 p1 0 0
Vp0 p0 0 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
X1 up upb dn dnb vr t4 t3 t2 t1 t0 pr p1 p0 vlo vmid vhi vint ib vdd 0 cp_int cint=10p
Vu2  u2  0 PULSE(0 {vdd} 10n 20p 20p 180p 20n)
Vub2 ub2 0 PULSE({vdd} 0 10n 20p 20p 180p 20n)
Vd2  d2  0 PULSE(0 {vdd} 10n 20p 20p 180p 20n)
Vdb2 db2 0 PULSE({vdd} 0 10n 20p 20p 180p 20n)
X2 u2 ub2 d2 db2 vr t4 t3 t2 t1 t0 pr p1 p0 vlo vmid vhi vint2 ib2 vdd2 0 cp_int cint=10p
Rhold vint2 vmid 1G
.ic v(vint2)={vdd/2}
.options method=trap
.control
set num_threads=1
op
let vd = v(vdd)
set vds = "$&vd"
let vm = vd/2
set vms = "$&vm"
* ---- up on, dn off
dc vvi 0.1 1.1 0.01
let iu = i(vvi)
* ---- dn on, up off
alter vup dc=0
alter vupb dc=$vds
alter vdn dc=$vds
alter vdnb dc=0
dc vvi 0.1 1.1 0.01
let idv = -i(vvi)
let vv = v(vint)
let iuu = dc1.iu
let imid = floor(( $vms - 0.1)/0.01+0.5)
let iu0 = iuu[imid]
let id0 = idv[imid]
set iu0s = "$&iu0"
let iup_ua = 1e6*iu0
let idn_ua = 1e6*id0
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
* worst match over 0.3..0.9 V (indices 20..80)
let match_pct = 0
let k = 20
while k le 80
  let mm = 200*abs(iuu[k]-idv[k])/(iuu[k]+idv[k])
  if mm gt match_pct
    let match_pct = mm
  end
  let k = k + 1
end
echo "match_pct = $&match_pct"
* the same over the required compliance, 0.3 V to vdd - 0.3 V (differs from the above off typ)
let match_cpl_pct = 0
let k = 20
let kend = floor(( $vds - 0.4)/0.01+0.5)
while k le kend
  let mm = 200*abs(iuu[k]-idv[k])/(iuu[k]+idv[k])
  if mm gt match_cpl_pct
    let match_cpl_pct = mm
  end
  let k = k + 1
end
echo "match_cpl_pct = $&match_cpl_pct"
* compliance edges by the 10% rule
let k = imid
let klo = imid
while k ge 0
  let bad = (abs(iuu[k]/iu0-1) gt 0.1) + (abs(idv[k]/id0-1) gt 0.1)
  if bad gt 0
    break
  end
  let klo = k
  let k = k - 1
end
let k = imid
let khi = imid
while k le 100
  let bad = (abs(iuu[k]/iu0-1) gt 0.1) + (abs(idv[k]/id0-1) gt 0.1)
  if bad gt 0
    break
  end
  let khi = k
  let k = k + 1
end
let comp_lo_v = vv[klo]
let comp_hi_v = vv[khi]
echo "comp_lo_v = $&comp_lo_v"
echo "comp_hi_v = $&comp_hi_v"
* ---- trim codes 0, 31 and 16 (up on, vint = vmid)
alter vup dc=$vds
alter vupb dc=0
alter vdn dc=0
alter vdnb dc=$vds
alter vvi dc=$vms
alter vt4 dc=0
op
let tmp = i(vvi)
set ic0 = "$&tmp"
alter vt4 dc=$vds
alter vt3 dc=$vds
alter vt2 dc=$vds
alter vt1 dc=$vds
alter vt0 dc=$vds
op
let tmp = i(vvi)
set ic31 = "$&tmp"
alter vt3 dc=0
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0
op
let ic16 = i(vvi)
let k_code0 = $ic0/ic16
let k_code31 = $ic31/ic16
echo "k_code0 = $&k_code0"
echo "k_code31 = $&k_code31"
* ---- idle: leak and power
alter vup dc=0
alter vupb dc=$vds
alter vdn dc=0
alter vdnb dc=$vds
op
let leak_na = 1e9*abs(i(vvi))
let power_mw = -1e3*$vds*i(vdd)
echo "leak_na = $&leak_na"
echo "power_mw = $&power_mw"
* ---- lock-like transient on X2
tran 5p 170n
meas tran va find v(vint2) at=49n
meas tran vb find v(vint2) at=169n
let dv_per_cycle_uv = 1e6*(vb-va)/6
let sp_ps = 1e12*10e-12*(vb-va)/6/$iu0s
echo "dv_per_cycle_uv = $&dv_per_cycle_uv"
echo "sp_ps = $&sp_ps"
.endc
.end
