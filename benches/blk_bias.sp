blk_bias: bias start-up from en, leg current, ready time, ladder and power
* en steps 0 -> 1 at 100 ns.  Each leg feeds a diode-connected nmos like the receiving blocks'
* (W=2u L=1u, vgs ~0.42 V) through a 0 V ammeter; leg 5 is held at vdd - 0.35 V instead, for the
* leg's compliance.  Figures at the end of a 5 us run:
*   ib_ua        leg 4's current, settled;  ib_compl_pct  leg 5 at vdd - 0.35 V over leg 4
*   ib_spread_pct  (leg 7 - leg 0)/leg 4, 0 without mismatch;  ioff_ua  leg 4 before en
*   ib_op_ua     leg 4's current in the DC operating point with en at vdd (Ven's dc value)
*   startup_ok   1 if leg 4 ends within 3 % of ib_op_ua (the core left its zero state and reached
*                its operating point, not a partial-current state)
*   rdy_up       1 if rdy is high at the end;  rdy_us  the time from en to rdy's last rise through
*                vdd/2, printed only when rdy_up = 1 (a missing rdy_us fails its budget)
*   rdy_before_en_v  rdy's maximum while en = 0;  power_mw / off_power_mw  from vdd, en = 1 / 0
* signoff adds the corner's models, .param vdd, .temp and the cells.

Vdd vdd 0 {vdd}
Ven en 0 dc {vdd} pwl(0 0 100n 0 100.1n {vdd})
Xb en ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 rdy vlo vmid vhi vcm vr vdd 0 bias

Vm7 ib7 d7 0
Vm6 ib6 d6 0
Vm5 ib5 0 {vdd-0.35}
Vm4 ib4 d4 0
Vm3 ib3 d3 0
Vm2 ib2 d2 0
Vm1 ib1 d1 0
Vm0 ib0 d0 0
XL7 d7 d7 0 0 sg13_lv_nmos w=2u l=1u ng=1
XL6 d6 d6 0 0 sg13_lv_nmos w=2u l=1u ng=1
XL4 d4 d4 0 0 sg13_lv_nmos w=2u l=1u ng=1
XL3 d3 d3 0 0 sg13_lv_nmos w=2u l=1u ng=1
XL2 d2 d2 0 0 sg13_lv_nmos w=2u l=1u ng=1
XL1 d1 d1 0 0 sg13_lv_nmos w=2u l=1u ng=1
XL0 d0 d0 0 0 sg13_lv_nmos w=2u l=1u ng=1

.control
set num_threads=1
option method=trap
op
let ib4_op = i(Vm4)
tran 0.5n 5u 0 2n
meas tran ib4 avg i(Vm4) from=4.5u to=5u
meas tran ib0 avg i(Vm0) from=4.5u to=5u
meas tran ib7 avg i(Vm7) from=4.5u to=5u
meas tran ib5 avg i(Vm5) from=4.5u to=5u
meas tran ioff avg i(Vm4) from=50n to=95n
meas tran idd avg i(Vdd) from=4.5u to=5u
meas tran idd0 avg i(Vdd) from=50n to=95n
meas tran rdyend find v(rdy) at=4.999u
meas tran vddv find v(vdd) at=5u
meas tran rdy0 max v(rdy) from=0 to=99n
meas tran vr find v(vr) at=5u
meas tran vlo find v(vlo) at=5u
meas tran vmid find v(vmid) at=5u
meas tran vhi find v(vhi) at=5u
meas tran vcm find v(vcm) at=5u
let ib_ua = ib4*1e6
let ib_spread_pct = 100*(ib7-ib0)/ib4
let ib_compl_pct = 100*ib5/ib4
let ioff_ua = ioff*1e6
let ib_op_ua = op1.ib4_op*1e6
let startup_ok = abs(ib4/op1.ib4_op - 1) lt 0.03
let half = vddv/2
let rdy_up = rdyend gt half
if rdy_up
  meas tran trdy when v(rdy)=$&half rise=last from=100n to=5u
  let rdy_us = (trdy - 100n)*1e6
  echo "rdy_us = $&rdy_us"
end
let power_mw = -idd*vddv*1e3
let off_power_mw = -idd0*vddv*1e3
echo "ib_ua = $&ib_ua"
echo "ib_spread_pct = $&ib_spread_pct"
echo "ib_compl_pct = $&ib_compl_pct"
echo "ioff_ua = $&ioff_ua"
echo "ib_op_ua = $&ib_op_ua"
echo "startup_ok = $&startup_ok"
echo "rdy_up = $&rdy_up"
echo "rdy_before_en_v = $&rdy0"
echo "vr_v = $&vr"
echo "vlo_v = $&vlo"
echo "vmid_v = $&vmid"
echo "vhi_v = $&vhi"
echo "vcm_v = $&vcm"
echo "power_mw = $&power_mw"
echo "off_power_mw = $&off_power_mw"
.endc
.end
