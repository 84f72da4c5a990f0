* blk_pfd: block bench of the PFD (ideal 50 MHz ref and fb, fb offset per instance)
* Instances: fb late by 500 ps (p500), early by 500 ps (m500), late 20 ps (p20), early 20 ps (m20),
* aligned (0, on its own supply for power_mw), 3 ns early (m3000), and en = 0 with fb 500 ps late.
* Figures: reset_ps (aligned up and dn pulse width), up_ps_X (up width minus dn width),
* lkd_X (lkd after five cycles), lkd_en0 (lkd with en = 0), upmax_en0_v (highest up or dn with
* en = 0), skew_ps (upb fall to up rise crossing, aligned), power_mw (aligned instance).
.param tr=20p per=20n t0=5n
Vdd  vdd  0 {vdd}
Vdd0 vdd0 0 {vdd}
* en starts low (both flops held reset, as the sequencer starts them) and rises at 1 ns: with en
* high from t = 0 the operating point of the dynamic flops had no unique solution and failed at
* slow_cold (gmin and source stepping) once the reset NAND was widened
Ven  en   0 PWL(0 0 1n 0 1.02n {vdd})
Vref ref  0 PULSE(0 {vdd} {t0} {tr} {tr} {per/2-tr} {per})
Vfp5 fbp5  0 PULSE(0 {vdd} {t0+500p} {tr} {tr} {per/2-tr} {per})
Vfm5 fbm5  0 PULSE(0 {vdd} {t0-500p} {tr} {tr} {per/2-tr} {per})
Vfp2 fbp2  0 PULSE(0 {vdd} {t0+20p} {tr} {tr} {per/2-tr} {per})
Vfm2 fbm2  0 PULSE(0 {vdd} {t0-20p} {tr} {tr} {per/2-tr} {per})
Vfm3 fbm3  0 PULSE(0 {vdd} {t0-3n} {tr} {tr} {per/2-tr} {per})
* load: four switch gates of the pumps (~2 fF each) beyond the cell's own wire loads
.subckt pfdld ref fb en up upb dn dnb lkd vdd
X1 ref fb en up upb dn dnb lkd vdd 0 pfd
Cu up 0 8f
Cub upb 0 8f
Cd dn 0 8f
Cdb dnb 0 8f
.ends
Xp5 ref fbp5 en up_p5 upb_p5 dn_p5 dnb_p5 lkd_p5 vdd pfdld
Xm5 ref fbm5 en up_m5 upb_m5 dn_m5 dnb_m5 lkd_m5 vdd pfdld
Xp2 ref fbp2 en up_p2 upb_p2 dn_p2 dnb_p2 lkd_p2 vdd pfdld
Xm2 ref fbm2 en up_m2 upb_m2 dn_m2 dnb_m2 lkd_m2 vdd pfdld
X0  ref ref  en up_0  upb_0  dn_0  dnb_0  lkd_0  vdd0 pfdld
Xm3 ref fbm3 en up_m3 upb_m3 dn_m3 dnb_m3 lkd_m3 vdd pfdld
Xe0 ref fbp5 0  up_e0 upb_e0 dn_e0 dnb_e0 lkd_e0 vdd pfdld
.options method=trap trtol=1
.control
set num_threads=1
* Time step: at most 50 ps, with the truncation-error factor trtol at 1 (ngspice's default is 7) so
* that the edges take small steps and the idle stretches between them large ones. Against the
* earlier fixed 5 ps cap (typ, 2026-12-24, the same cells): widths within 0.12 ps (reset_ps
* 164.496 -> 164.562, up_ps_p20 23.833 -> 23.811, up_ps_m20 -23.885 -> -23.903), lkd the same,
* power_mw within 0.05%; 114 -> 47 s. A 20 ps cap at trtol 7 moved reset_ps by 1.4 ps.
tran 5p 47n 0 50p
let vs = v(vdd)[0]
let vh = vs/2
meas tran wu0 trig v(up_0) val=$&vh rise=1 td=24n targ v(up_0) val=$&vh fall=1 td=24n
meas tran wd0 trig v(dn_0) val=$&vh rise=1 td=24n targ v(dn_0) val=$&vh fall=1 td=24n
meas tran wup5 trig v(up_p5) val=$&vh rise=1 td=24n targ v(up_p5) val=$&vh fall=1 td=24n
meas tran wdp5 trig v(dn_p5) val=$&vh rise=1 td=24n targ v(dn_p5) val=$&vh fall=1 td=24n
meas tran wum5 trig v(up_m5) val=$&vh rise=1 td=24n targ v(up_m5) val=$&vh fall=1 td=24n
meas tran wdm5 trig v(dn_m5) val=$&vh rise=1 td=24n targ v(dn_m5) val=$&vh fall=1 td=24n
meas tran wup2 trig v(up_p2) val=$&vh rise=1 td=24n targ v(up_p2) val=$&vh fall=1 td=24n
meas tran wdp2 trig v(dn_p2) val=$&vh rise=1 td=24n targ v(dn_p2) val=$&vh fall=1 td=24n
meas tran wum2 trig v(up_m2) val=$&vh rise=1 td=24n targ v(up_m2) val=$&vh fall=1 td=24n
meas tran wdm2 trig v(dn_m2) val=$&vh rise=1 td=24n targ v(dn_m2) val=$&vh fall=1 td=24n
meas tran tur when v(up_0)=$&vh rise=1 td=24n
meas tran tubf when v(upb_0)=$&vh fall=1 td=24n
meas tran tuf when v(up_0)=$&vh fall=1 td=24n
meas tran tubr when v(upb_0)=$&vh rise=1 td=24n
meas tran tdr when v(dn_0)=$&vh rise=1 td=24n
meas tran tdbf when v(dnb_0)=$&vh fall=1 td=24n
meas tran iavg avg i(vdd0) from=25n to=45n
meas tran l5 find v(lkd_p5) at=46.5n
meas tran l0 find v(lkd_0) at=46.5n
meas tran lm3 find v(lkd_m3) at=46.5n
meas tran lm5 find v(lkd_m5) at=46.5n
meas tran le0 find v(lkd_e0) at=46.5n
meas tran mxu max v(up_e0) from=10n to=47n
meas tran mxd max v(dn_e0) from=10n to=47n
let reset_ps = 1e12*(wu0+wd0)/2
let up_ps_0 = 1e12*(wu0-wd0)
let up_ps_p500 = 1e12*(wup5-wdp5)
let up_ps_m500 = 1e12*(wum5-wdm5)
let up_ps_p20 = 1e12*(wup2-wdp2)
let up_ps_m20 = 1e12*(wum2-wdm2)
let skew_up_ps = 1e12*max(abs(tur-tubf),abs(tuf-tubr))
let skew_updn_ps = 1e12*(tdr-tur)
let skew_dn_ps = 1e12*abs(tdr-tdbf)
let power_mw = -1e3*iavg*vs
let lkd_p500 = floor(l5/vs+0.5)
let lkd_0 = floor(l0/vs+0.5)
let lkd_m3000 = floor(lm3/vs+0.5)
let lkd_m500 = floor(lm5/vs+0.5)
let lkd_en0 = floor(le0/vs+0.5)
let upmax_en0_v = max(mxu,mxd)
echo "reset_ps = $&reset_ps"
echo "up_ps_p500 = $&up_ps_p500"
echo "up_ps_m500 = $&up_ps_m500"
echo "up_ps_p20 = $&up_ps_p20"
echo "up_ps_m20 = $&up_ps_m20"
echo "up_ps_0 = $&up_ps_0"
echo "skew_up_ps = $&skew_up_ps"
echo "skew_dn_ps = $&skew_dn_ps"
echo "skew_updn_ps = $&skew_updn_ps"
echo "lkd_p500 = $&lkd_p500"
echo "lkd_m500 = $&lkd_m500"
echo "lkd_m3000 = $&lkd_m3000"
echo "lkd_0 = $&lkd_0"
echo "lkd_en0 = $&lkd_en0"
echo "upmax_en0_v = $&upmax_en0_v"
echo "power_mw = $&power_mw"
.endc
.end
