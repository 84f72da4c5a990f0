* blk_cp_int: block bench of the integral charge pump
* X1: vint forced by Vvi (DC sweeps 0.1 to 1.1 V with up on, then dn on; trim codes; idle leak).
* Xl_*: the lock transient at six levels of vint (design review RV-4): 0.15 V (v015), 0.20 V
*   (v020), 0.30 V (v030), 0.45 V (v045), vdd/2 (vmid) and vdd - 0.30 V (vtop). Each pump drives
*   an ideal 10 pF through a 0 V meter (the cell's own C_int set to 1 fF), so the meter's
*   integral is the pump's charge, whatever the cap corner. 50 MHz cycles, pulses of 200 ps
*   (20 ps edges) as at lock: cycles 0 and 1 up and dn together, 2 up alone, 3 dn alone.
* X3: the preset (preset = 1, psel0 = 0) with psel1 stepping 0 -> 1 at 20 ns: vint from vlo to vhi.
* Figures:
*   iup_ua idn_ua        pump currents at vint = vmid, code 16 (DC)
*   match_pct            worst |up - dn| / average (DC) over the compliance range 0.30 V ..
*                        vdd - 0.30 V at the corner's own vdd (the budget's range)
*   match_0309_pct       the same over 0.30 .. 0.90 V (the first cut's fixed range; above vdd -
*                        0.3 V at slow and slow_cold)
*   comp_lo_v comp_hi_v  DC compliance edges (10% rule)
*   k_code0 k_code31     trim range; leak_na (idle, vint = vmid, preset = 0); power_mw (idle,
*                        the Vdd source, which also feeds the 10 uA ib leg)
*   q_fc_LEV             net charge a lock cycle (up and dn together), fC, at level LEV
*   qup_fc_LEV qdn_fc_LEV charge of an up pulse alone and of a dn pulse alone, fC
*   match_pct_LEV        200 |qup + qdn| / (qup - qdn): up/dn charge match in the transient, %
*   dv_per_cycle_uv sp_ps   at vmid: net charge / 10 pF, and net charge / Ii (static phase, ps)
*   preset_settle_ns     time after the psel step until vint stays within 1 mV of its value at
*                        700 ns (680 ns after the step); preset_err_mv_320 its error at 320 ns
*   preset_final_mv      that final value minus vhi (A3's offset), mV; preset_lo_mv: vint3
*                        minus vlo before the step (psel = 0 since the start), mV
*   dm_mv_LEV            A2's offset dm - vint at level LEV, mV, at 24 ns of the lock transient
*                        (idle, both sources steered to dm, just before the first pulses)
* match_pct_LEV is not the DC current match: each pulse alone also carries the charge shared at
* its steering edges, A2's offset dm - vint times the capacitance of the source node whose switch
* is in triode, about 2.5% of a pulse's charge per mV. In lock both pulses come together and
* q_fc_LEV is what is left. The budget's figure is match_pct.
* Transient steps: 5 ps at the pulse edges (breakpoints), at most 20 ps between them. Checked
* once at typ against a 5 ps cap throughout (scratch copy of this deck, the committed cell; 4
* minutes for the transient alone): q_fc_LEV agreed within 0.035 fC (about 4 ps of static phase
* at 8 uA) and qup/qdn within 0.01 fC. A 50 ps cap was off by up to 0.04 fC. About a minute a
* corner in all.
Vdd vdd 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vvr vr 0 {vdd/6}
Vlo vlo 0 {vdd/3}
Vmi vmid 0 {vdd/2}
Vhi vhi 0 {2*vdd/3}
Vvi vint 0 {vdd/2}
Iib vdd ib 10u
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
Vlu  lu  0 PWL(0 0 10n 0 10.02n {vdd} 10.2n {vdd} 10.22n 0 30n 0 30.02n {vdd} 30.2n {vdd} 30.22n 0 50n 0 50.02n {vdd} 50.2n {vdd} 50.22n 0)
Vlub lub 0 PWL(0 {vdd} 10n {vdd} 10.02n 0 10.2n 0 10.22n {vdd} 30n {vdd} 30.02n 0 30.2n 0 30.22n {vdd} 50n {vdd} 50.02n 0 50.2n 0 50.22n {vdd})
Vld  ld  0 PWL(0 0 10n 0 10.02n {vdd} 10.2n {vdd} 10.22n 0 30n 0 30.02n {vdd} 30.2n {vdd} 30.22n 0 70n 0 70.02n {vdd} 70.2n {vdd} 70.22n 0)
Vldb ldb 0 PWL(0 {vdd} 10n {vdd} 10.02n 0 10.2n 0 10.22n {vdd} 30n {vdd} 30.02n 0 30.2n 0 30.22n {vdd} 70n {vdd} 70.02n 0 70.2n 0 70.22n {vdd})
* lock-transient pumps: one a level, own ib leg, an ideal 10 pF through the meter Vq_*
.subckt lockpump lu lub ld ldb vr vlo vmid vhi vc vdd lev=0.6
Iib vdd ib 10u
Vt4 t4 0 {vdd}
X1 lu lub ld ldb vr t4 0 0 0 0 0 0 0 vlo vmid vhi vi ib vdd 0 cp_int cint=1f
Vq vi vc 0
.ends
Xl_v015 lu lub ld ldb vr vlo vmid vhi vc_v015 vdd2 lockpump
Xl_v020 lu lub ld ldb vr vlo vmid vhi vc_v020 vdd2 lockpump
Xl_v030 lu lub ld ldb vr vlo vmid vhi vc_v030 vdd2 lockpump
Xl_v045 lu lub ld ldb vr vlo vmid vhi vc_v045 vdd2 lockpump
Xl_vmid lu lub ld ldb vr vlo vmid vhi vc_vmid vdd2 lockpump
Xl_vtop lu lub ld ldb vr vlo vmid vhi vc_vtop vdd2 lockpump
C_v015 vc_v015 0 10p
C_v020 vc_v020 0 10p
C_v030 vc_v030 0 10p
C_v045 vc_v045 0 10p
C_vmid vc_vmid 0 10p
C_vtop vc_vtop 0 10p
* each level held through 10 MOhm on the capacitor's side of the meter: the meter reads the pump's
* charge only (an .ic on these nodes crashed ngspice here)
Vlev_v015 lev_v015 0 0.15
Vlev_v020 lev_v020 0 0.20
Vlev_v030 lev_v030 0 0.30
Vlev_v045 lev_v045 0 0.45
Vlev_vmid lev_vmid 0 {vdd/2}
Vlev_vtop lev_vtop 0 {vdd-0.3}
Rh_v015 vc_v015 lev_v015 10Meg
Rh_v020 vc_v020 lev_v020 10Meg
Rh_v030 vc_v030 lev_v030 10Meg
Rh_v045 vc_v045 lev_v045 10Meg
Rh_vmid vc_vmid lev_vmid 10Meg
Rh_vtop vc_vtop lev_vtop 10Meg
* preset: vlo -> vhi
Iib3 vdd2 ib3 10u
Vpr3 pr3 0 {vdd}
Vps1 ps1 0 PWL(0 0 20n 0 20.1n {vdd})
X3 0 vdd2 0 vdd2 vr t4 t3 t2 t1 t0 pr3 ps1 0 vlo vmid vhi vint3 ib3 vdd2 0 cp_int cint=10p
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
* worst match over the compliance range 0.30 V .. vdd - 0.30 V at this corner's vdd
let match_pct = 0
let k = 20
let kend = floor(( $vds - 0.4)/0.01+0.5)
while k le kend
  let mm = 200*abs(iuu[k]-idv[k])/(iuu[k]+idv[k])
  if mm gt match_pct
    let match_pct = mm
  end
  let k = k + 1
end
echo "match_pct = $&match_pct"
* the same over the fixed 0.30 .. 0.90 V (indices 20..80), above vdd - 0.3 V at slow
let match_0309_pct = 0
let k = 20
while k le 80
  let mm = 200*abs(iuu[k]-idv[k])/(iuu[k]+idv[k])
  if mm gt match_0309_pct
    let match_0309_pct = mm
  end
  let k = k + 1
end
echo "match_0309_pct = $&match_0309_pct"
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
* ---- lock transient at six levels of vint (charges through the meters, per cycle)
* 5 ps steps at the edges (breakpoints), at most 20 ps between them
tran 5p 85n 0 20p
meas tran qb_v015 integ i(v.xl_v015.vq) from=25n to=45n
meas tran qu_v015 integ i(v.xl_v015.vq) from=45n to=65n
meas tran qd_v015 integ i(v.xl_v015.vq) from=65n to=85n
let q_fc_v015 = 1e15*qb_v015
let qup_fc_v015 = 1e15*qu_v015
let qdn_fc_v015 = 1e15*qd_v015
let match_pct_v015 = 200*abs(qu_v015+qd_v015)/(qu_v015-qd_v015)
echo "q_fc_v015 = $&q_fc_v015"
echo "qup_fc_v015 = $&qup_fc_v015"
echo "qdn_fc_v015 = $&qdn_fc_v015"
echo "match_pct_v015 = $&match_pct_v015"
meas tran qb_v020 integ i(v.xl_v020.vq) from=25n to=45n
meas tran qu_v020 integ i(v.xl_v020.vq) from=45n to=65n
meas tran qd_v020 integ i(v.xl_v020.vq) from=65n to=85n
let q_fc_v020 = 1e15*qb_v020
let qup_fc_v020 = 1e15*qu_v020
let qdn_fc_v020 = 1e15*qd_v020
let match_pct_v020 = 200*abs(qu_v020+qd_v020)/(qu_v020-qd_v020)
echo "q_fc_v020 = $&q_fc_v020"
echo "qup_fc_v020 = $&qup_fc_v020"
echo "qdn_fc_v020 = $&qdn_fc_v020"
echo "match_pct_v020 = $&match_pct_v020"
meas tran qb_v030 integ i(v.xl_v030.vq) from=25n to=45n
meas tran qu_v030 integ i(v.xl_v030.vq) from=45n to=65n
meas tran qd_v030 integ i(v.xl_v030.vq) from=65n to=85n
let q_fc_v030 = 1e15*qb_v030
let qup_fc_v030 = 1e15*qu_v030
let qdn_fc_v030 = 1e15*qd_v030
let match_pct_v030 = 200*abs(qu_v030+qd_v030)/(qu_v030-qd_v030)
echo "q_fc_v030 = $&q_fc_v030"
echo "qup_fc_v030 = $&qup_fc_v030"
echo "qdn_fc_v030 = $&qdn_fc_v030"
echo "match_pct_v030 = $&match_pct_v030"
meas tran qb_v045 integ i(v.xl_v045.vq) from=25n to=45n
meas tran qu_v045 integ i(v.xl_v045.vq) from=45n to=65n
meas tran qd_v045 integ i(v.xl_v045.vq) from=65n to=85n
let q_fc_v045 = 1e15*qb_v045
let qup_fc_v045 = 1e15*qu_v045
let qdn_fc_v045 = 1e15*qd_v045
let match_pct_v045 = 200*abs(qu_v045+qd_v045)/(qu_v045-qd_v045)
echo "q_fc_v045 = $&q_fc_v045"
echo "qup_fc_v045 = $&qup_fc_v045"
echo "qdn_fc_v045 = $&qdn_fc_v045"
echo "match_pct_v045 = $&match_pct_v045"
meas tran qb_vmid integ i(v.xl_vmid.vq) from=25n to=45n
meas tran qu_vmid integ i(v.xl_vmid.vq) from=45n to=65n
meas tran qd_vmid integ i(v.xl_vmid.vq) from=65n to=85n
let q_fc_vmid = 1e15*qb_vmid
let qup_fc_vmid = 1e15*qu_vmid
let qdn_fc_vmid = 1e15*qd_vmid
let match_pct_vmid = 200*abs(qu_vmid+qd_vmid)/(qu_vmid-qd_vmid)
echo "q_fc_vmid = $&q_fc_vmid"
echo "qup_fc_vmid = $&qup_fc_vmid"
echo "qdn_fc_vmid = $&qdn_fc_vmid"
echo "match_pct_vmid = $&match_pct_vmid"
meas tran qb_vtop integ i(v.xl_vtop.vq) from=25n to=45n
meas tran qu_vtop integ i(v.xl_vtop.vq) from=45n to=65n
meas tran qd_vtop integ i(v.xl_vtop.vq) from=65n to=85n
let q_fc_vtop = 1e15*qb_vtop
let qup_fc_vtop = 1e15*qu_vtop
let qdn_fc_vtop = 1e15*qd_vtop
let match_pct_vtop = 200*abs(qu_vtop+qd_vtop)/(qu_vtop-qd_vtop)
echo "q_fc_vtop = $&q_fc_vtop"
echo "qup_fc_vtop = $&qup_fc_vtop"
echo "qdn_fc_vtop = $&qdn_fc_vtop"
echo "match_pct_vtop = $&match_pct_vtop"
* A2's offset dm - vint at each level, idle (both sources steered to dm), just before the pulses
meas tran dmx_v015 find v(xl_v015.x1.dm) at=24n
meas tran vix_v015 find v(xl_v015.vi) at=24n
let dm_mv_v015 = 1e3*(dmx_v015 - vix_v015)
echo "dm_mv_v015 = $&dm_mv_v015"
meas tran dmx_v020 find v(xl_v020.x1.dm) at=24n
meas tran vix_v020 find v(xl_v020.vi) at=24n
let dm_mv_v020 = 1e3*(dmx_v020 - vix_v020)
echo "dm_mv_v020 = $&dm_mv_v020"
meas tran dmx_v030 find v(xl_v030.x1.dm) at=24n
meas tran vix_v030 find v(xl_v030.vi) at=24n
let dm_mv_v030 = 1e3*(dmx_v030 - vix_v030)
echo "dm_mv_v030 = $&dm_mv_v030"
meas tran dmx_v045 find v(xl_v045.x1.dm) at=24n
meas tran vix_v045 find v(xl_v045.vi) at=24n
let dm_mv_v045 = 1e3*(dmx_v045 - vix_v045)
echo "dm_mv_v045 = $&dm_mv_v045"
meas tran dmx_vmid find v(xl_vmid.x1.dm) at=24n
meas tran vix_vmid find v(xl_vmid.vi) at=24n
let dm_mv_vmid = 1e3*(dmx_vmid - vix_vmid)
echo "dm_mv_vmid = $&dm_mv_vmid"
meas tran dmx_vtop find v(xl_vtop.x1.dm) at=24n
meas tran vix_vtop find v(xl_vtop.vi) at=24n
let dm_mv_vtop = 1e3*(dmx_vtop - vix_vtop)
echo "dm_mv_vtop = $&dm_mv_vtop"
let dv_per_cycle_uv = 1e6*qb_vmid/10e-12
let sp_ps = 1e12*qb_vmid/$iu0s
echo "dv_per_cycle_uv = $&dv_per_cycle_uv"
echo "sp_ps = $&sp_ps"
* ---- preset: psel1 0 -> 1 at 20 ns with preset = 1 (vint3 from vlo to vhi)
tran 0.5n 700n 0 0.5n
meas tran vfin3 find v(vint3) at=700n
meas tran v320 find v(vint3) at=340n
meas tran vlo3 find v(vint3) at=19n
let bad3 = abs(v(vint3) - vfin3) gt 1e-3
let preset_settle_ns = 1e9*vecmax(bad3*time) - 20
let preset_err_mv_320 = 1e3*abs(v320 - vfin3)
let preset_final_mv = 1e3*(vfin3 - 2*$vds/3)
echo "preset_settle_ns = $&preset_settle_ns"
echo "preset_err_mv_320 = $&preset_err_mv_320"
let preset_lo_mv = 1e3*(vlo3 - $vds/3)
echo "preset_final_mv = $&preset_final_mv"
echo "preset_lo_mv = $&preset_lo_mv"
.endc
.end
