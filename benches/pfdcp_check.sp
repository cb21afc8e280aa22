detector, pump, amplifier, filter and bias near lock
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
.temp 25
.include kit_cells.sp
.include ../blocks/bias.sp
.include ../blocks/pfd.sp
.include ../blocks/cp.sp
.include ../blocks/cp_amp.sp
.include ../blocks/lpf.sp

* skew is the fb edge time less the ref edge time (positive: reference leads). tcal is
* when cal rises, stop moves both clocks out of the run, and vstart presets the filter.
.param skew=0 period=3.3333n edge=20p tcal=1 stop=0 vstart=0.275

* SUPPLIES
* One source for each block so that its power can be read apart.
vbias vdd_bias 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vcp vdd_cp 0 {vdd}
vamp vdd_amp 0 {vdd}
vkit vdd_kit 0 {vdd}

* CLOCKS
vref_src ref_src 0 pulse({vdd} 0 {1n+stop} {edge} {edge} {period/2-edge} {period})
vfb_src fb_src 0 pulse({vdd} 0 {1n+skew+stop} {edge} {edge} {period/2-edge} {period})
xref_drive 0 vdd_kit ref_src ref INVx1_ASAP7_75t_R
xfb_drive 0 vdd_kit fb_src fb INVx1_ASAP7_75t_R

* CONTROLS
* icp = 3, start low, and cal rising at tcal, all through kit inverters.
vcal_src cal_src 0 pwl(0 {vdd} {tcal} {vdd} {tcal+edge} 0)
vhigh high_src 0 0
vlow low_src 0 {vdd}
xcal_drive 0 vdd_kit cal_src cal INVx1_ASAP7_75t_R
xicp0_drive 0 vdd_kit high_src icp0 INVx1_ASAP7_75t_R
xicp1_drive 0 vdd_kit high_src icp1 INVx1_ASAP7_75t_R
xicp2_drive 0 vdd_kit low_src icp2 INVx1_ASAP7_75t_R
xicp3_drive 0 vdd_kit low_src icp3 INVx1_ASAP7_75t_R
xstart_drive 0 vdd_kit low_src start INVx1_ASAP7_75t_R

* BLOCKS
xbias ibias_cp ibias_amp vbh vmid start 0 0 vdd_bias 0 bias
xpfd ref fb up upb dn dnb vdd_pfd 0 pfd
xcp up upb dn dnb cal vmid ibias_cp icp0 icp1 icp2 icp3 pump dump amp_in vdd_cp 0 cp
xamp amp_in dump ibias_amp vdd_amp 0 cp_amp
vmeter pump vcp 0
xlpf vcp vctrl 0 lpf

* RING LOADS
nfine_load vdd_bias vctrl vdd_bias vdd_bias pmos_lvt l=20n nfin=8 $ fine header gate
nmain_load vdd_bias vbh vdd_bias vdd_bias pmos_lvt l=20n nfin=500 $ main header gate

* WIRES
cw_ref ref 0 {cwire}
cw_fb fb 0 {cwire}
cw_up up 0 {cwire}
cw_upb upb 0 {cwire}
cw_dn dn 0 {cwire}
cw_dnb dnb 0 {cwire}
cw_pump pump 0 {cwire}
cw_dump dump 0 {cwire}
cw_amp_in amp_in 0 {cwire}

.ic v(vcp)={vstart} v(xlpf.zero)={vstart} v(vctrl)={vstart} v(dump)={vstart}
* A 1 GOhm shunt on every node lets the latches of the detector find an operating
* point at -40 C, where ngspice otherwise gives up.
.options method=trap rshunt=1e9

.control
set skews = ( -100p -20p -10p -5p 0 5p 10p 20p 100p )
foreach s $skews
  alterparam skew = $s
  reset
  tran 1p 46.6n 0 2p
  meas tran charge integ i(vmeter) from=13.333n to=46.666n
  meas tran vctrl_start find v(vctrl) at=13.333n
  meas tran vctrl_end find v(vctrl) at=46.5n
  let per_cycle = charge / 10 * 1e15
  echo "skew $s charge_per_cycle_fC $&per_cycle vctrl $&vctrl_start $&vctrl_end"
  if $s eq 0
    meas tran up_rise when v(up)=0.35 rise=5
    meas tran up_fall when v(up)=0.35 fall=5
    meas tran dn_rise when v(dn)=0.35 rise=5
    meas tran dn_fall when v(dn)=0.35 fall=5
    let up_width = (up_fall - up_rise) * 1e12
    let dn_width = (dn_fall - dn_rise) * 1e12
    echo "reset_pulse_ps up $&up_width dn $&dn_width"
    meas tran supply find v(vdd_bias) at=20n
    meas tran i_bias avg i(vbias) from=13.333n to=46.666n
    meas tran i_pfd avg i(vpfd) from=13.333n to=46.666n
    meas tran i_cp avg i(vcp) from=13.333n to=46.666n
    meas tran i_amp avg i(vamp) from=13.333n to=46.666n
    let p_bias = -supply * i_bias * 1e6
    let p_pfd = -supply * i_pfd * 1e6
    let p_cp = -supply * i_cp * 1e6
    let p_amp = -supply * i_amp * 1e6
    let p_total = p_bias + p_pfd + p_cp + p_amp
    echo "power_uW bias $&p_bias pfd $&p_pfd cp $&p_cp amp $&p_amp total $&p_total"
  end
end

* CAL
* The filter starts empty with the clocks stopped, and cal rises at 5 ns.
alterparam skew = 0
alterparam stop = 1
alterparam tcal = 5n
alterparam vstart = 0
reset
tran 10p 1.2u 0 20p
meas tran vmid_final find v(vmid) at=1.19u
meas tran vctrl_final find v(vctrl) at=1.19u
let target5 = vmid_final - 0.005
let target20 = vmid_final - 0.02
meas tran t_settle5 when v(vctrl)=target5 cross=LAST
meas tran t_settle20 when v(vctrl)=target20 cross=LAST
let t5_ns = (t_settle5 - 5n) * 1e9
let t20_ns = (t_settle20 - 5n) * 1e9
echo "cal vmid $&vmid_final vctrl_at_1.19us $&vctrl_final ns_to_within_20mV $&t20_ns ns_to_within_5mV $&t5_ns"
.endc
.end
