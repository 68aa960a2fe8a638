corr_block: ue_corr stack, pull-up and squaring inverter
.include ../../cells/ue_corr.spice

.param vpk={0.95*vdd}

* supplies, the cell under test on its own source
Vdd vdda 0 {vdd}
Vcell vcell 0 {vdd}

* bias from ue_bias, IREF sunk by the host
Iref iref 0 10n
Rref iref 0 100G
Cref iref 0 10p
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xbias vdda 0 iref pd vbn vbp vbn_on vbn_off vbp_m ue_bias

* enable
Ven en_drive 0 pwl(0 0 20u 0 20.02u {vdd})
Ren en_drive en 1k

* X and Y as the detectors hold them
* X high alone, Y high alone, both, then X ramps down with Y high
* Y follows X by 2 us: edges at the same instant stall the solver with ue_bias in the deck.
Vx x_drive 0 pwl(0 0 50u 0 51u {vpk} 200u {vpk} 201u 0 450u 0 451u {vpk} 550u {vpk} 600u {vpk} 1600u 0)
Vy y_drive 0 pwl(0 0 250u 0 251u {vpk} 400u {vpk} 401u 0 452u 0 453u {vpk} 1700u {vpk})
Rx x_drive x 10k
Ry y_drive y 10k

* cell under test, S returned through an ammeter
Xcorr vcell 0 x y m s mr vbp_m en ue_corr
Vs s 0 0

* MR load: a logic input
XMlp mrb mr vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMln mrb mr 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
Cmr mr 0 5f

* second cell with M forced to VDDA/2 and both gates at their peak
Vxf xf 0 {vpk}
Vmf mf 0 {vdd/2}
Xforce vdda 0 xf xf mf sf mrf vbp_m en ue_corr
Vsf sf 0 0

* third cell, M forced to VDDA/2 with the stack off: I_R
Vmr mr_force 0 {vdd/2}
Xpull vdda 0 0 0 mr_force sr_force mrr vbp_m en ue_corr
Vsr sr_force 0 0

.tran 0.2u 1700u

.control
run
meas tran vdd_v find v(vdda) at=10u
let half = vdd_v/2
meas tran leak_xhigh avg i(Vs) from=150u to=200u
meas tran leak_yhigh avg i(Vs) from=350u to=400u
meas tran m_min_v min v(m) from=480u to=550u
meas tran mr_high_v min v(mr) from=480u to=550u
meas tran mr_low_v max v(mr) from=350u to=400u
meas tran i_idle avg i(Vcell) from=30u to=50u
meas tran i_stand avg i(Vs) from=30u to=50u
meas tran x_th_v find v(x) when v(mr)=$&half fall=1 from=600u
meas tran i_stack avg i(Vsf) from=500u to=550u
meas tran i_pull avg i(Vmr) from=500u to=550u
let stack_leak_pa = 1e12*max(leak_xhigh, leak_yhigh)
let i_stack_half_na = 1e9*i_stack
let i_r_na = 1e9*i_pull
let stack_ratio = i_stack/i_pull
let mr_swing_v = mr_high_v - mr_low_v
let i_idle_pa = -1e12*i_idle
let i_stand_pa = 1e12*i_stand
print i_stand_pa stack_leak_pa i_stack_half_na i_r_na stack_ratio mr_swing_v i_idle_pa
.endc
.end
