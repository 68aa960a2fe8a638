det_block: ON and OFF detectors loaded by ue_corr

* supplies
Vdd vdda 0 {vdd}

* bias from ue_bias, IREF sunk by the host
Iref iref 0 10n
Rref iref 0 100G
Cref iref 0 10p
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

* edge-stage stand-in: kit inverter fed through 10k, 1 us edges
* The drivers switch 0.5 to 2 us apart, as two edge stages would.
.subckt drive VDDA IN OUT
Rsrc IN G 10k
XMp OUT G VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMn OUT G 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
.ends drive

* ON cell, Y held high
* E rises at 100u and falls at 3300u after the memory has run out,
* then a pulse from 3500u to 3600u clears a live memory
Vin_on in_on 0 pwl(0 {vdd} 100u {vdd} 101u 0 3300u 0 3301u {vdd} 3500u {vdd} 3501u 0 3600u 0 3601u {vdd})
Xdrv_on vdda in_on e_on drive
Xon vdda 0 e_on x_on vbn_on en vbp_m ue_ondet
Xcorr_on vdda 0 x_on vdda m_on s_on mr_on vbp_m en ue_corr
Vs_on s_on 0 0

* OFF cell, X held high
* EB rises at 100u and falls at 900u; pulse from 3500u to 3540u
Vin_off in_off 0 pwl(0 {vdd} 101u {vdd} 102u 0 901u 0 902u {vdd} 3501u {vdd} 3502u 0 3541u 0 3542u {vdd})
Xdrv_off vdda in_off eb_off drive
Xoff vdda 0 eb_off y_off vbn_off en vbp_m ue_offdet
Xcorr_off vdda 0 vdda y_off m_off s_off mr_off vbp_m en ue_corr
Vs_off s_off 0 0

* right cell of a channel
* Preferred A to C at 100u transit (a = 100u), null C to A (c = 1000u),
* preferred again at 20u transit (a = 2000u). E_BC is high from b to c,
* EB_AB low while E_AB is high (a to b).
Vin_bc in_bc 0 pwl(0 {vdd} 200.5u {vdd} 201.5u 0 300.5u 0 301.5u {vdd}
+ 1000.5u {vdd} 1001.5u 0 1100.5u 0 1101.5u {vdd}
+ 2020.5u {vdd} 2021.5u 0 2040.5u 0 2041.5u {vdd})
Vin_ab in_ab 0 pwl(0 0 102.5u 0 103.5u {vdd} 202.5u {vdd} 203.5u 0
+ 1102.5u 0 1103.5u {vdd} 1202.5u {vdd} 1203.5u 0
+ 2002.5u 0 2003.5u {vdd} 2022.5u {vdd} 2023.5u 0)
Xdrv_bc vdda in_bc e_bc drive
Xdrv_ab vdda in_ab eb_ab drive
Xon_pair vdda 0 e_bc x_bc vbn_on en vbp_m ue_ondet
Xoff_pair vdda 0 eb_ab y_ab vbn_off en vbp_m ue_offdet
Xcorr_pair vdda 0 x_bc y_ab m_r s_r mr vbp_m en ue_corr
Vs_r s_r 0 0

* estimated wire loads, as in the core
Cw_x_on x_on 0 7f
Cw_y_off y_off 0 7f
Cw_x_bc x_bc 0 7f
Cw_y_ab y_ab 0 7f
Cw_m_on m_on 0 5f
Cw_m_off m_off 0 5f
Cw_m_r m_r 0 5f

* MR loads, a logic input each
.subckt logic_in VDDA A
XMp Z A VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMn Z A 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
C1 A 0 5f
.ends logic_in
Xl_on vdda mr_on logic_in
Xl_off vdda mr_off logic_in
Xl_r vdda mr logic_in

.tran 0.2u 3800u 0 0.25u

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
meas tran y_peak_v max v(y_off) from=100u to=200u

* clearing: pushes below VSSA after an expired and a live memory
meas tran x_push_exp_v min v(x_on) from=3290u to=3490u
meas tran y_push_exp_v min v(y_off) from=890u to=1000u
meas tran x_push_v min v(x_on) from=3590u to=3700u
meas tran y_push_v min v(y_off) from=3530u to=3640u
meas tran x_clear_v find v(x_on) at=3610u
meas tran y_clear_v find v(y_off) at=3550u
meas tran t_mr_on2 when v(mr_on)=$&half fall=2
meas tran t_mr_off2 when v(mr_off)=$&half fall=2
meas tran t_e_on2 when v(e_on)=$&half fall=2
meas tran t_eb_off2 when v(eb_off)=$&half fall=2
let on_clear_us = 1e6*(t_mr_on2 - t_e_on2)
let off_clear_us = 1e6*(t_mr_off2 - t_eb_off2)
meas tran y_ab_before_v find v(y_ab) at=199u

* charge at S: preferred 100u, null 100u, preferred 20u
meas tran q_pref integ i(Vs_r) from=150u to=950u
meas tran q_null integ i(Vs_r) from=950u to=1950u
meas tran q_pref20 integ i(Vs_r) from=1950u to=2800u
let q_pref_pc = 1e12*q_pref
let q_null_pc = 1e12*q_null
let q_pref20_pc = 1e12*q_pref20
let null_ratio = q_null/q_pref
print w_on_us w_off_us x_peak_v y_peak_v x_push_exp_v y_push_exp_v x_push_v y_push_v x_clear_v y_clear_v on_clear_us off_clear_us y_ab_before_v q_pref_pc q_null_pc q_pref20_pc null_ratio
.endc
.end
