* loop_behavioural.sp    Behavioural loop at the design point
* ============================================================================
* loop_behavioural.sp    Behavioural loop at the design point
* ============================================================================
* Every block but the filter is an XSPICE or controlled-source stand-in, so the
* loop's dynamics can be read before any transistor block is in. This deck is a
* design aid, never a sign-off bench.

.param vdd=0.7 r_scale=1 c_scale=1 wire_scale=1
.param i0=100u kvco=2e9 fcenter=7.75e9 n=31 vstart=0.37 tphase=200p
.include ../spice/pll_filter.sp

* reference, 200 ps early against the divider
Vref ref 0 pulse(0 1 {4n-tphase} 20p 20p 1.98n 4n)
Aref [ref] [dref] adc_ref
.model adc_ref adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p)

* oscillator and divider
Vctl_sense vctrl vctl_osc 0
Aosc vctl_osc dvco osc
.model osc d_osc(cntl_array=[0 0.7] freq_array=[{fcenter-0.35*kvco} {fcenter+0.35*kvco}]
+                duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
Adiv dvco dfb div
.model div d_fdiv(div_factor={n} high_cycles=15 i_count=0 rise_delay=1p fall_delay=1p)

* phase-frequency detector
Aup one dref nul nreset dup dupb dff
Adn one dfb nul nreset ddn ddnb dff
.model dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p)
Aand [dup ddn] rst and
.model and d_and(rise_delay=40p fall_delay=5p)
Abuf rst nreset buf
.model buf d_buffer(rise_delay=1p fall_delay=1p)
Aone one pull
.model pull d_pullup
Anul nul pulldn
.model pulldn d_pulldown
Aout [dup ddn dfb] [up dn fb] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=5p t_fall=5p)

* pump
Bpump 0 vctrl I = {i0}*(v(up) - v(dn))
Xfilter vdd 0 vctrl pll_filter
Vdd vdd 0 {vdd}

.ic v(vctrl)={vstart} v(xfilter.zmid)={vstart}
.options method=trap
.control
set num_threads=1
tran 2p 1.6u uic
let tref = 0
meas tran vfinal avg v(vctrl) from=1.5u to=1.6u
wrdata loop_behavioural.txt v(vctrl) v(fb) v(ref)
.endc
.end
