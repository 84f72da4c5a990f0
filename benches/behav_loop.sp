* majclk behavioural loop: the reference deck that set the first loop numbers
*
* Blocks as XSPICE code models and controlled sources, every delay set (no default 1 ns),
* no noise sources. 50 MHz reference, N = 16, 800 MHz. The loop starts 1% off frequency
* (vint preset at vmid, the ring's band 1% slow) and must pull in and settle.
*
* Loop numbers (docs/blocks.md):  fc = 2*kvp*ip0*rp/(2*pi*N)    (prop path, both sides)
*                                 fz = kvi*ii0/(2*pi*cint*2*kvp*ip0*rp)
*                                 fp = 1/(2*pi*rp*cp)
.param fref=50e6 n=16
.param kvi=270e6 kvp=270e6          ; Hz/V: integral port, and proportional port per V of vpp-vpn
.param ii0=8e-6 cint=10e-12         ; integral pump unit and loop capacitor
.param ip0=10e-6 rp=24e3 cp=0.7e-12 ; proportional pump unit, Rp and Cp each side
.param f0='n*fref*0.99'             ; the band's frequency at vint = vmid: 1% slow
.param vmid=0.6 tres=150p           ; PFD reset pulse
.param tstop=8u

vref ref 0 pulse(0 1 2n 20p 20p '0.5/fref-20p' '1/fref')
aref [ref] [dref] adc1
.model adc1 adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* ring: frequency = f0 + kvi*(vint-vmid) + kvp*(vpp-vpn), as an analog control into d_osc
bctl ctl 0 v = '(v(vint)-vmid) + (kvp/kvi)*(v(vpp)-v(vpn))'
avco ctl dvco vco1
.model vco1 d_osc(cntl_array=[-1 1] freq_array=['f0-kvi' 'f0+kvi'] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p)

* divider by N (presc45 + divctl)
adiv dvco dfb div1
.model div1 d_fdiv(div_factor='n' high_cycles='n/2' i_count=0 rise_delay=20p fall_delay=20p)

* tri-state PFD: two flops with D = 1 and a delayed reset from (up and dn)
vone one 0 1
aone [one] [done] adc1
aup done dref dnull drst dup dupb dff1
adn done dfb dnull drst ddn ddnb dff1
.model dff1 d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
vzero zero 0 0
azero [zero] [dnull] adc1
aand [dup ddn] drst and1
.model and1 d_and(rise_delay='tres' fall_delay=20p)

* pumps: up and dn as 0/1 levels, currents into C_int and into Rp||Cp each side of vcm
aud [dup ddn] [upa dna] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
bud ud 0 v = 'v(upa)-v(dna)'
gint 0 vint cur = 'ii0*(v(upa)-v(dna))'
cint vint 0 'cint'
rleak vint 0 1e12
vcm vcm 0 'vmid'
gpp 0 vpp cur = 'ip0*(v(upa)-v(dna))'
rpp vpp vcm 'rp'
cpp vpp vcm 'cp'
gpn vpn 0 cur = 'ip0*(v(upa)-v(dna))'
rpn vpn vcm 'rp'
cpn vpn vcm 'cp'
.ic v(vint)=0.6 v(vpp)=0.6 v(vpn)=0.6

.tran 10p 'tstop' uic

.control
set num_threads=1
option method=trap
run
* the frequency the loop holds: vint at the end against the band's 1% offset
meas tran vint_end find v(vint) at=7.9u
* static phase: mean of up - dn over the last 50 reference cycles (1 us), in ps
meas tran upmdn integ v(ud) from=6.9u to=7.9u
let sp_ps = upmdn/50*1e12
print sp_ps
* settling: vint 2 us before the end against the end
meas tran vint_6 find v(vint) at=5.9u
let dvint_mv = (vint_end - vint_6)*1000
print vint_end dvint_mv
* the lock transient, for docs/behav_lock.png (tools/plot_lock.py)
linearize vint vpp vpn
wrdata behav_lock.dat v(vint) v(vpp)-v(vpn)
.endc
.end
