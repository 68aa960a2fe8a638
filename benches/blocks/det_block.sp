det_block: ON and OFF detectors, each loaded by ue_corr
.include ../../cells/ue_core.spice
.include ../lib/bench.spice

* supplies
Vdd vdda 0 {vdd}

* bias from ue_bias, IREF sunk by the host
Xhost iref 0 ue_host_iref iref=10n
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xbias vdda 0 iref pd vbn vbp vbn_on vbn_off vbp_m ue_bias

* bias line wiring, estimated
Cw_vbn vbn 0 20f
Cw_vbp vbp vdda 20f
Cw_vbn_on vbn_on 0 20f
Cw_vbn_off vbn_off 0 20f
Cw_vbp_m vbp_m vdda 20f

* enable
Ven en_drive 0 pwl(0 0 20u 0 20.02u {vdd})
Ren en_drive en 1k

* edge-stage stand-in: kit inverter fed through 100k from 1 us ramps
* The output edges then take tens of ns, as from the edge stage. With 10k they
* were a few ns, and the solver stalled on them at typical and slow.
* The drivers switch 0.5 to 2 us apart, as two edge stages would.

* ON cell, Y held high
* E rises at 100u and falls at 3300u. X does not follow E, so at ss, -40 C, 1.32 V the
* memory outlasts E, and the run goes on to 5.5 ms to see it run out.
Vin_on in_on 0 pwl(0 {vdd} 100u {vdd} 101u 0 3300u 0 3301u {vdd})
Xdrv_on vdda in_on e_on drive
Xon vdda 0 e_on x_on k_on 0 vbn_on vbn_off en vbp_m ue_ondet
Xcorr_on vdda 0 x_on vdda m_on s_on mr_on vbp_m en ue_corr
Vs_on s_on 0 0

* OFF cell, X held high
* EB rises at 100u and falls at 900u; pulse from 3500u to 3540u
Vin_off in_off 0 pwl(0 {vdd} 101u {vdd} 102u 0 901u 0 902u {vdd} 3501u {vdd} 3502u 0 3541u 0 3542u {vdd})
Xdrv_off vdda in_off eb_off vbn drive_eb
Xoff vdda 0 eb_off y_off vbn_off en vbp_m ue_offdet
Xcorr_off vdda 0 vdda y_off m_off s_off mr_off vbp_m en ue_corr
Vs_off s_off 0 0

* memory-node wiring, as extracted from the drawn core
Cw_x_on x_on 0 94f
Cw_y_off y_off 0 44f
Cw_y_eb y_off eb_off 19f
Cw_m_on m_on 0 5f
Cw_m_off m_off 0 5f

* MR loads, a logic input each
Xl_on vdda mr_on logic_in
Xl_off vdda mr_off logic_in

* Steps of at most 0.1 us: with 0.25 us the run at slow stopped with "timestep
* too small" at node iref as the OFF input rose, once VBN_OFF carried 3.5 nA.
.tran 0.2u 5500u 0 0.1u

.control
run
meas tran vdd_v find v(vdda) at=10u
let half = vdd_v/2

* memory widths, input edge to MR falling
meas tran t_e_on when v(e_on)=$&half rise=1
meas tran t_mr_on when v(mr_on)=$&half fall=1
meas tran t_eb_off when v(eb_off)=$&half rise=1
meas tran t_mr_off when v(mr_off)=$&half fall=1
let w_on_us = 1e6*(t_mr_on - t_e_on)
let w_off_us = 1e6*(t_mr_off - t_eb_off)
meas tran x_peak_v max v(x_on) from=100u to=200u
let e10 = 0.1*vdd_v
let e90 = 0.9*vdd_v
meas tran t_e10 when v(e_on)=$&e10 rise=1
meas tran t_e90 when v(e_on)=$&e90 rise=1
let e_rise_ns = 1e9*(t_e90 - t_e10)
meas tran y_peak_v max v(y_off) from=100u to=200u

* OFF pulse cleared by its own EB falling, after it ran out and while live
meas tran y_push_exp_v min v(y_off) from=890u to=1000u
meas tran y_push_v min v(y_off) from=3530u to=3640u
meas tran y_clear_v find v(y_off) at=3550u
meas tran t_mr_off2 when v(mr_off)=$&half fall=2
meas tran t_eb_off2 when v(eb_off)=$&half fall=2
let off_clear_us = 1e6*(t_mr_off2 - t_eb_off2)


* inhibit pulse: K above half VDDA
meas tran t_k_up when v(k_on)=$&half rise=1
meas tran t_k_down when v(k_on)=$&half fall=1
let k_width_us = 1e6*(t_k_down - t_k_up)
meas tran k_peak_v max v(k_on) from=100u to=120u

* VBN_ON at rest, against the ON sink's floor
meas tran vbn_on_rest find v(vbn_on) at=90u
let vbn_on_rest_mv = 1000*vbn_on_rest
print vbn_on_rest_mv

* bias line disturbed by the pulses' undershoot, against its level at rest
meas tran vbn_off_rest find v(vbn_off) at=90u
meas tran vbn_off_low min v(vbn_off) from=100u to=3800u
meas tran vbn_off_high max v(vbn_off) from=100u to=3800u
let vbn_off_dip_mv = 1000*(vbn_off_rest - vbn_off_low)
let vbn_off_rise_mv = 1000*(vbn_off_high - vbn_off_rest)

print vbn_off_dip_mv vbn_off_rise_mv k_width_us k_peak_v
print e_rise_ns w_on_us w_off_us x_peak_v y_peak_v y_push_exp_v y_push_v y_clear_v off_clear_us
.endc
.end
