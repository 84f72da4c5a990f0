majclk blk_div: presc45 and divctl wired as in the PLL, driven by an ideal CMOS clock
* Ideal clock (20 ps edges) into presc45.clk; presc45.mc from divctl.mc, divctl.clk4 from
* presc45.clk4; clk4_out into 20 fF (the logic's clock load); fb into 15 fF (pfd, logic).
* The block figures only: the whole range through d2s at every corner is benches/div_sweep.py.
* Passes (alterparam + reset), each from rst_n low, released at trel:
*   800 MHz, N = 12 15 16 19: div_nNN = input cycles between fb rising edges 2 and 3
*       (div1_nNN between 1 and 2), first_nNN = input cycles from the clk edge after
*       rst_n rises to the first fb edge; N = 16 also gives power_mw (presc45 + divctl,
*       between fb edges 2 and 3), fb_delay_ps (input clk rising edge to fb rising edge) and
*       cin_ff (charge drawn from the clock source on a rising edge / vdd).
*   top rate, N = 19 and 12: ftop_ok = 1 if both divide exactly over two fb periods. The rate
*       is 2.25 GHz at every corner: 1.15 x the ring's top after the band-plan repair (about
*       1.95 GHz; DR-7, RV-3). mc_slack_ps: time from mc settling to the falling clk edge before
*       the prescaler's modulus decision, worst of mc rise and fall.
*   450 MHz (0.9 x the lowest band-0 edge), N = 19: fmin_ok = 1 if two fb periods are exact
*       (the TSPC dynamic nodes hold through the longest clock phases; RV-3).
* Every meas name is used once (a failed meas keeps its old value).
* Signoff adds the corner's models, .param vdd, .temp and the cells.
.param fin=800e6 nval=16 trel=3n tr=20p t0=1n
.param per={1/fin}
Vddp vddp 0 {vdd}
Vddd vddd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} {t0} {tr} {tr} {per/2-tr} {per})
Vrst rst_n 0 PWL(0 0 {trel} 0 {trel+tr} {vdd})
Vn4 n4 0 {vdd*floor(nval/16)}
Vn3 n3 0 {vdd*(floor(nval/8)-2*floor(nval/16))}
Vn2 n2 0 {vdd*(floor(nval/4)-2*floor(nval/8))}
Vn1 n1 0 {vdd*(floor(nval/2)-2*floor(nval/4))}
Vn0 n0 0 {vdd*(nval-2*floor(nval/2))}
Xp clk mc clk4 vddp 0 presc45
Xd clk4 n4 n3 n2 n1 n0 rst_n mc fb clk4_out vddd 0 divctl
Cfb fb 0 15f
Cout clk4_out 0 20f
* rshunt: 1 TOhm from every node to ground; the TSPC nodes that float while clk is low leave the
* operating point without a DC path at slow_cold otherwise (benches/div_sweep.py, same option)
.options method=trap rshunt=1e12
.control
set num_threads=1
* the supply (the thresholds) from a first short run; results that
* cross passes are kept in shell variables, since each tran opens a new plot
save v(vddp)
tran 10p 0.1n
meas tran vsup find v(vddp) at=0.05n
let vh = vsup/2
set vs = "$&vsup"
set vhs = "$&vh"
let ftop = 2.25e9
set ftops = "$&ftop"
* ---------------- 800 MHz, four N ----------------
foreach nn 12 15 16 19
  alterparam fin=800e6
  alterparam nval=$nn
  reset
  save v(fb) v(clk4) v(mc) i(Vddp) i(Vddd) i(Vclk)
  let tstop = 3e-9 + (3*$nn + 8)/800e6
  tran 10p $&tstop
  meas tran fa_$nn when v(fb)=$vhs rise=1
  meas tran fb_$nn when v(fb)=$vhs rise=2
  meas tran fc_$nn when v(fb)=$vhs rise=3
  let dv = (fc_$nn - fb_$nn)*800e6
  let dv1 = (fb_$nn - fa_$nn)*800e6
  let tr0 = 1e-9 + 10e-12 + 1.25e-9*ceil((3.01e-9 - 1e-9)/1.25e-9)
  let fst = (fa_$nn - tr0)*800e6
  echo "div_n$nn = $&dv"
  echo "div1_n$nn = $&dv1"
  echo "first_n$nn = $&fst"
  if $nn = 16
    meas tran ipp avg i(Vddp) from=$&fb_16 to=$&fc_16
    meas tran ipd avg i(Vddd) from=$&fb_16 to=$&fc_16
    let pp = -ipp*$vs*1e3
    let pd = -ipd*$vs*1e3
    let pw = pp + pd
    echo "power_presc_mw = $&pp"
    echo "power_divctl_mw = $&pd"
    echo "power_mw = $&pw"
    let ke = floor((fc_16 - 1e-9 - 10e-12)/1.25e-9)
    let tce = 1e-9 + 10e-12 + 1.25e-9*ke
    let fbd = (fc_16 - tce)*1e12
    echo "fb_delay_ps = $&fbd"
    let tq0 = tce - 1.25e-9*8 - 5e-12
    let tq1 = tq0 + 0.625e-9
    meas tran qin integ i(Vclk) from=$&tq0 to=$&tq1
    let cin = -qin/$vs*1e15
    echo "cin_ff = $&cin"
  end
end
* ---------------- top rate, N = 19 and 12 ----------------
echo "ftop_ghz = $ftops"
set okt = 1
foreach nn 19 12
  alterparam fin=$ftops
  alterparam nval=$nn
  reset
  save v(fb) v(clk4) v(mc)
  let pt = 1/$ftops
  let tstop = 3e-9 + (3*$nn + 8)*pt
  let tstp = pt/60
  tran $&tstp $&tstop
  meas tran ta_$nn when v(fb)=$vhs rise=1
  meas tran tb_$nn when v(fb)=$vhs rise=2
  meas tran tc_$nn when v(fb)=$vhs rise=3
  let d1 = (tb_$nn - ta_$nn)*$ftops
  let d2 = (tc_$nn - tb_$nn)*$ftops
  echo "top_n$nn = $&d2"
  echo "top1_n$nn = $&d1"
  if abs(d1 - $nn) > 0.05
    set okt = 0
  end
  if abs(d2 - $nn) > 0.05
    set okt = 0
  end
  let pt = 1/$ftops
  if $nn = 19
*   mc falls (w reaches S) and rises (eq clears w) once a period: both after fb edge 2
    meas tran mf when v(mc)=$vhs fall=1 td=$&tb_19
    meas tran mr when v(mc)=$vhs rise=1 td=$&tb_19
    let tdf = mf - 4*pt
    let tdr = mr - 4*pt
    meas tran kf when v(clk4)=$vhs rise=1 td=$&tdf
    meas tran kr when v(clk4)=$vhs rise=1 td=$&tdr
    let ef = 1e-9 + 10e-12 + pt*floor((kf - 1e-9 - 10e-12)/pt)
    let er = 1e-9 + 10e-12 + pt*floor((kr - 1e-9 - 10e-12)/pt)
    let sf = (ef + 3.5*pt - mf)*1e12
    let sr = (er + 3.5*pt - mr)*1e12
    let slk = sf
    if sr < sf
      let slk = sr
    end
    echo "mc_slack_ps = $&slk"
  end
end
echo "ftop_ok = $okt"
* ---------------- 450 MHz, N = 19 ----------------
alterparam fin=450e6
alterparam nval=19
reset
save v(fb)
tran 20p 141n
meas tran ua when v(fb)=$vhs rise=1
meas tran ub when v(fb)=$vhs rise=2
meas tran uc when v(fb)=$vhs rise=3
let du1 = (ub - ua)*450e6
let du = (uc - ub)*450e6
let okm = 0
if abs(du - 19) < 0.05
  if abs(du1 - 19) < 0.05
    let okm = 1
  end
end
echo "fmin_n19 = $&du"
echo "fmin1_n19 = $&du1"
echo "fmin_ok = $&okm"
.endc
.end
