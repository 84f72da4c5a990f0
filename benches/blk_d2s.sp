blk_d2s: differential-to-single-ended buffer: duty, delay and power under the serializer load
* inp/inn: ideal antiphase sinusoids between lo and vdd (a ring stage's outputs).  clk_out drives
* 16 real sg13g2_dfrbp_1 clock pins (D from their own Q_N, so they toggle; RESET_B high) plus the
* cell's 150 fF wire (cw_out); clk_div drives 15 fF (prescaler input) plus the cell's 5 fF wire.
* The flops run from their own supply, so power_mw is the buffer's alone (from vdd, with the ib
* leg's 10 uA).  Runs: 950 MHz (duty, delay) and 800 MHz (power), what the block's budgets read.
* The block's other runs (600 MHz, 950 MHz from 0.4 V, and the small-swing case at 1950 MHz that
* the d2s repair is judged by at every corner) are benches/blk_d2s_range.sp, bench blk_d2s_range,
* by hand: the same circuit and runs, split off so that `make test` runs only what the budgets read.
* Duty: mean over 10 cycles after 12 ns (settled by ~10 ns in a transient), from vdd/2 crossings;
* a crossing not found leaves its vector at 0 and the figure reads -1.
* signoff adds the corner's models, .param vdd, .temp and the cells.

.param fin=950e6 lo=0.6 ks=0 cmx=0.95 sw=0.15 ibv=10u
Vdd vdd 0 {vdd}
Vddf vddf 0 {vdd}
Iib vdd ib {ibv}
Vinp inp 0 sin({(1-ks)*(lo+vdd)/2+ks*cmx} {(1-ks)*(vdd-lo)/2+ks*sw/2} {fin} 0 0 0)
Vinn inn 0 sin({(1-ks)*(lo+vdd)/2+ks*cmx} {(1-ks)*(vdd-lo)/2+ks*sw/2} {fin} 0 0 180)
Xd inp inn clk_out clk_div ib vdd 0 d2s cw_out=150f
Cpre clk_div 0 15f

XF0  q0  qn0  clk_out qn0  vddf vddf 0 sg13g2_dfrbp_1
XF1  q1  qn1  clk_out qn1  vddf vddf 0 sg13g2_dfrbp_1
XF2  q2  qn2  clk_out qn2  vddf vddf 0 sg13g2_dfrbp_1
XF3  q3  qn3  clk_out qn3  vddf vddf 0 sg13g2_dfrbp_1
XF4  q4  qn4  clk_out qn4  vddf vddf 0 sg13g2_dfrbp_1
XF5  q5  qn5  clk_out qn5  vddf vddf 0 sg13g2_dfrbp_1
XF6  q6  qn6  clk_out qn6  vddf vddf 0 sg13g2_dfrbp_1
XF7  q7  qn7  clk_out qn7  vddf vddf 0 sg13g2_dfrbp_1
XF8  q8  qn8  clk_out qn8  vddf vddf 0 sg13g2_dfrbp_1
XF9  q9  qn9  clk_out qn9  vddf vddf 0 sg13g2_dfrbp_1
XF10 q10 qn10 clk_out qn10 vddf vddf 0 sg13g2_dfrbp_1
XF11 q11 qn11 clk_out qn11 vddf vddf 0 sg13g2_dfrbp_1
XF12 q12 qn12 clk_out qn12 vddf vddf 0 sg13g2_dfrbp_1
XF13 q13 qn13 clk_out qn13 vddf vddf 0 sg13g2_dfrbp_1
XF14 q14 qn14 clk_out qn14 vddf vddf 0 sg13g2_dfrbp_1
XF15 q15 qn15 clk_out qn15 vddf vddf 0 sg13g2_dfrbp_1

.control
set num_threads=1
option method=trap
let run = 1
while run le 2
  if run eq 1
    alterparam fin=950e6
    alterparam lo=0.6
  end
  if run eq 2
    alterparam fin=800e6
  end
  if run eq 3
    alterparam fin=600e6
  end
  if run eq 4
    alterparam fin=950e6
    alterparam lo=0.4
  end
  if run eq 5
    alterparam fin=1950e6
    alterparam ks=1
    alterparam ibv=6.3u
  end
  reset
  let fr = 950e6
  if run eq 2
    let fr = 800e6
  end
  if run eq 3
    let fr = 600e6
  end
  let tstop = 12n + 11.5/fr
  if run eq 5
    let fr = 1950e6
    let tstop = 12n + 22.5/fr
  end
  * 100 steps a cycle: against 200 (typ, 2026-12-24) duty_pct 50.1583 -> 50.1581, duty800_pct
  * 50.0382 -> 50.0342, power_mw 1.2768 -> 1.27746, delay_ps 308.44 -> 308.80; 79 -> 59 s
  let tstep = 1/(100*fr)
  tran $&tstep $&tstop 0 $&tstep
  let vm = 0.5*v(vdd)[0]
  let bad = 0
  let hs = 0
  let hsd = 0
  let k = 1
  while k le 11
    let tr = 0
    let trd = 0
    meas tran tr when v(clk_out)=$&vm rise=$&k td=12n
    meas tran trd when v(clk_div)=$&vm rise=$&k td=12n
    let tf = 0
    let tfd = 0
    if k le 10
      meas tran tf when v(clk_out)=$&vm fall=1 td=$&tr
      meas tran tfd when v(clk_div)=$&vm fall=1 td=$&trd
      let hs = hs + tf - tr
      let hsd = hsd + tfd - trd
      if tf eq 0 or tfd eq 0
        let bad = 1
      end
    end
    if k eq 1
      let t1 = tr
      let t1d = trd
    end
    if tr eq 0 or trd eq 0
      let bad = 1
    end
    let k = k + 1
  end
  let duty = 100*hs/(tr - t1)
  let dutyd = 100*hsd/(trd - t1d)
  if bad eq 1
    let duty = -1
    let dutyd = -1
  end
  meas tran idd avg i(Vdd) from=12n to=$&tstop
  let pmw = -1e3*idd*v(vdd)[0]
  if run eq 1
    let dif = v(inp) - v(inn)
    let ti = 0
    let to = 0
    meas tran ti when dif=0 rise=1 td=12n
    meas tran to when v(clk_out)=$&vm rise=1 td=$&ti
    let delay_ps = 1e12*(to - ti)
    if ti eq 0 or to eq 0
      let delay_ps = -1
    end
    echo "duty_pct = $&duty"
    echo "duty_div_pct = $&dutyd"
    echo "delay_ps = $&delay_ps"
    echo "power950_mw = $&pmw"
  end
  if run eq 2
    echo "duty800_pct = $&duty"
    echo "power_mw = $&pmw"
  end
  if run eq 3
    echo "duty600_pct = $&duty"
    echo "duty600_div_pct = $&dutyd"
  end
  if run eq 4
    echo "duty_lo04_pct = $&duty"
    echo "duty_lo04_div_pct = $&dutyd"
  end
  if run eq 5
    let sr1 = 0
    let sr21 = 0
    let sd1 = 0
    let sd21 = 0
    meas tran sr1 when v(clk_out)=$&vm rise=1 td=12n
    meas tran sr21 when v(clk_out)=$&vm rise=21 td=12n
    meas tran sd1 when v(clk_div)=$&vm rise=1 td=12n
    meas tran sd21 when v(clk_div)=$&vm rise=21 td=12n
    let scyc = (sr21 - sr1)*fr
    let sdcyc = (sd21 - sd1)*fr
    if sr1 eq 0 or sr21 eq 0
      let scyc = -1
    end
    if sd1 eq 0 or sd21 eq 0
      let sdcyc = -1
    end
    echo "small_cycles = $&scyc"
    echo "small_div_cycles = $&sdcyc"
    echo "duty_small_pct = $&duty"
    echo "duty_small_div_pct = $&dutyd"
  end
  let run = run + 1
end
.endc
.end
