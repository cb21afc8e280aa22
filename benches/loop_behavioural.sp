Altone loop with behavioural blocks
* Fixes the loop sign, the control window and the filter before the transistor blocks go in.
* Run by hand: ngspice -b benches/loop_behavioural.sp (writes loop_behavioural.txt).

.param vdd=0.7 rscale=1 cscale=1
.param icp=30u kvco=-2e9 fcenter=4.8e9 vlock=0.275 tref={1/300e6} step=100p

* REFERENCE
* The first reference edge leads the first feedback edge by step.
vref ref 0 pulse(0 {vdd} {8/fcenter-step} 20p 20p {tref/2-20p} {tref})

* PHASE DETECTOR
abridge [ref fb] [ref_d fb_d] threshold
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ahigh one pullup
.model pullup d_pullup
alow zero pulldown
.model pulldown d_pulldown
aup one ref_d zero reset up upb flop
adown one fb_d zero reset dn dnb flop
.model flop d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=10p fall_delay=10p)
areset [up dn] reset and_delay
.model and_delay d_and(rise_delay=50p fall_delay=50p)
aout [up dn] [v_up v_dn] edges
.model edges dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)

* CHARGE PUMP
* UP sinks and DN sources, so a leading reference lowers vctrl.
bpump 0 vcp i = {icp}*(v(v_dn)-v(v_up))/{vdd}

* LOOP FILTER
c2 vcp 0 {0.3p*cscale}
r1 vcp zero_node {8.5k*rscale}
c1 zero_node 0 {15p*cscale}
r3 vcp vctrl {5k*rscale}
c3 vctrl 0 {0.1p*cscale}

* OSCILLATOR AND DIVIDER
* cycles carries the oscillator's phase in cycles, scaled by 1e-9 to keep the solver's tolerances sensible.
bphase 0 cycles i = 1e-9*({fcenter} + {kvco}*(v(vctrl)-{vlock}))
cphase cycles 0 1
bclk clk 0 v = {vdd/2}*(1+tanh(20*sin(2*pi*v(cycles)*1e9)))
bfb fb 0 v = {vdd/2}*(1-tanh(20*cos(2*pi*(v(cycles)*1e9/16+0.25))))

.ic v(vcp)={vlock} v(zero_node)={vlock} v(vctrl)={vlock} v(cycles)=8e-9
.options method=trap
.tran 2p 500n uic

.control
run
wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl)
meas tran error_first trig v(ref) val=0.35 rise=1 targ v(fb) val=0.35 rise=1
meas tran error_final trig v(ref) val=0.35 rise=149 targ v(fb) val=0.35 rise=149
.endc
.end
