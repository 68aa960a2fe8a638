Bias generator: line currents into unit loads, power-down state and supply current
.param vddd=1.2
.include ../lib/bench.spice
Vdda vdda 0 {vdd}
Vpd pd_src 0 pwl(0 {vdd} 200u {vdd} 200.02u 0)
Rpd pd_src pd 1k
Xhost iref 0 ue_host_iref iref=10n
Xbias vdda 0 iref pd vbn vbp vbn_on vbn_off vbp_m ue_bias

* unit loads, as the consumers draw them
Vln ln 0 0.6
XLn ln vbn 0 0 sg13_lv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Vlon lon 0 0.6
XLon lon vbn_on lon_foot 0 sg13_lv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XLon_foot lon_foot vbn_on 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Vloff loff 0 0.6
XLoff loff vbn_off 0 0 sg13_lv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Vlp lp 0 0.6
XLp lp vbp vdda vdda sg13_lv_pmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Vlm lm 0 0.6
XLm lm vbp_m vdda vdda sg13_lv_pmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u

.tran 1u 800u
.control
run
meas tran a_vbn avg i(vln) from=700u to=800u
meas tran a_vbn_on avg i(vlon) from=700u to=800u
meas tran a_vbn_off avg i(vloff) from=700u to=800u
meas tran a_vbp avg i(vlp) from=700u to=800u
meas tran a_vbp_m avg i(vlm) from=700u to=800u
meas tran a_pd avg i(vdda) from=100u to=190u
meas tran a_on avg i(vdda) from=700u to=800u
meas tran v_vbn find v(vbn) at=799u
meas tran v_vbn_on find v(vbn_on) at=799u
meas tran v_vbn_off find v(vbn_off) at=799u
meas tran v_vbp find v(vbp) at=799u
meas tran v_vbp_m find v(vbp_m) at=799u
meas tran t_on_90 when v(vbn_on)=v_vbn_on*0.9 rise=1
let i_vbn_na = -a_vbn*1e9
let i_vbn_on_na = -a_vbn_on*1e9
let i_vbn_off_na = -a_vbn_off*1e9
let i_vbp_na = a_vbp*1e9
let i_vbp_m_na = a_vbp_m*1e9
let ivdda_pd_na = -a_pd*1e9
let ivdda_active_na = -a_on*1e9
let settle_vbn_on_us = (t_on_90 - 200u)*1e6
print i_vbn_na i_vbn_on_na i_vbn_off_na i_vbp_na i_vbp_m_na ivdda_pd_na ivdda_active_na settle_vbn_on_us
.endc
.end
