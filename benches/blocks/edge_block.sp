Edge stage block bench: theta, E edges, headroom, current
* Three receptors and both edge stages as in the channel; stage ab is measured.
* Timeline (ms): PD until 0.5, equal light 1 nA, theta ramps on A from 1.0 to 3.4,
* all at 1.4 nA from 3.5, all at 60 pA from 4.1 to 5.7.

Vdd vdda 0 {vdd}
Vddab vddab 0 {vdd}

* bias references (stand-in for ue_bias), clamped in power-down
Irefn vdda vbn 10n
Rrefn vdda vbn 100G
XMrefn vbn vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMpdn vbn pd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
Irefp vbp 0 10n
Rrefp vbp 0 100G
XMrefp vbp vbp vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMpdp vbp pdb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* power-down and reset drive
Vpd pdsrc 0 pwl(0 {vdd} 0.5m {vdd} 0.50002m 0)
Rpd pdsrc pd 1k
Vpdb pdbsrc 0 pwl(0 0 0.5m 0 0.50002m {vdd})
Rpdb pdbsrc pdb 1k
Vrst rstsrc 0 0
Rrst rstsrc rst 1k

* receptors with photodiodes
Xpra vdda 0 pha rst eq vbn ue_pr
Xprb vdda 0 phb rst eq vbn ue_pr
Xprc vdda 0 phc rst eq vbn ue_pr
Cpda pha 0 100f
Cpdb phb 0 100f
Cpdc phc 0 100f
Bdka pha 0 I=1e-13*pwr(2,(temper-27)/8)
Bdkb phb 0 I=1e-13*pwr(2,(temper-27)/8)
Bdkc phc 0 I=1e-13*pwr(2,(temper-27)/8)
Ipha pha 0 pwl(0 1n 1.0m 1n 1.6m 1.5n 2.2m 1n 2.8m 0.6667n 3.4m 1n 3.5m 1.4n 4.1m 1.4n 4.12m 60p)
Iphb phb 0 pwl(0 1n 3.4m 1n 3.5m 1.4n 4.1m 1.4n 4.12m 60p)
Iphc phc 0 pwl(0 1n 3.4m 1n 3.5m 1.4n 4.1m 1.4n 4.12m 60p)

* edge stages
Xab vddab 0 pd pha phb phc eab ebab vbn vbp ue_edge
Xbc vdda 0 pd phb phc pha ebc ebbc vbn vbp ue_edge

* detector loads with the clamped sink as stand-in for X and Y
XCeab eab xab cap_cmim w=11.5u l=11.5u
XCebab ebab yab cap_cmim w=10u l=10u
XMxab xab vdda 0 0 sg13_lv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMyab yab vdda 0 0 sg13_lv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XCebc ebc xbc cap_cmim w=11.5u l=11.5u
XCebbc ebbc ybc cap_cmim w=10u l=10u
XMxbc xbc vdda 0 0 sg13_lv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMybc ybc vdda 0 0 sg13_lv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

.tran 0.2u 5.7m
.save v(vdda) v(pha) v(phb) v(phc) v(eab) v(ebab) v(ebc) v(pd) i(vddab) v(xab.tail) v(xab.d1) v(xab.d2) v(xab.cmp)

.control
run
let vsup = mean(v(vdda))
let en = v(eab)/vsup
let diff = v(pha) - v(phb)

* theta on each sign, where E rises and where it falls back (slow ramps)
meas tran t_neg_on when en=0.5 rise=1 from=1.0m to=1.6m
meas tran t_neg_off when en=0.5 fall=1 from=1.6m to=2.2m
meas tran t_pos_on when en=0.5 rise=1 from=2.2m to=2.8m
meas tran t_pos_off when en=0.5 fall=1 from=2.8m to=3.4m
meas tran d_neg_on find diff at=t_neg_on
meas tran d_neg_off find diff at=t_neg_off
meas tran d_pos_on find diff at=t_pos_on
meas tran d_pos_off find diff at=t_pos_off
let theta_neg_mv = -1000*d_neg_on
let theta_pos_mv = 1000*d_pos_on
let theta_neg_off_mv = -1000*d_neg_off
let theta_pos_off_mv = 1000*d_pos_off
echo "theta_neg_mv = $&theta_neg_mv"
echo "theta_pos_mv = $&theta_pos_mv"
echo "theta_neg_off_mv = $&theta_neg_off_mv"
echo "theta_pos_off_mv = $&theta_pos_off_mv"

* E edges, 10 to 90 %, at the slow toggles
meas tran tr1 when en=0.1 rise=1 from=1.0m to=1.6m
meas tran tr2 when en=0.9 rise=1 from=1.0m to=1.6m
meas tran tf1 when en=0.9 fall=1 from=1.6m to=2.2m
meas tran tf2 when en=0.1 fall=1 from=1.6m to=2.2m
let e_rise_us = 1e6*(tr2 - tr1)
let e_fall_us = 1e6*(tf2 - tf1)
echo "e_rise_us = $&e_rise_us"
echo "e_fall_us = $&e_fall_us"

* power-down
meas tran e_pd find v(eab) at=0.45m
meas tran ipd avg i(vddab) from=0.3m to=0.5m
let e_pd_mv = 1000*e_pd
let ipd_na = -1e9*ipd
echo "e_pd_mv = $&e_pd_mv"
echo "ipd_na = $&ipd_na"

* idle current, 1 nA on every receptor
meas tran iidle avg i(vddab) from=0.8m to=1.0m
let ivdda_na = -1e9*iidle
echo "ivdda_na = $&ivdda_na"

* headroom: tail at 1.4 nA, pair and receptor at 60 pA
meas tran vtail find v(xab.tail) at=4.05m
meas tran vtail60 find v(xab.tail) at=5.65m
meas tran vd1 find v(xab.d1) at=5.65m
meas tran vph find v(pha) at=5.65m
meas tran vphb find v(phb) at=5.65m
let vds_tail_mv = 1000*vtail
let vds_pair_mv = 1000*(vd1 - vtail60)
let vsg_pr_mv = 1000*(vsup - vph)
echo "vds_tail_mv = $&vds_tail_mv"
echo "vds_pair_mv = $&vds_pair_mv"
echo "vsg_pr_mv = $&vsg_pr_mv"

* receptor offset from unequal gate load, 60 pA
let pr_ab_60p_mv = 1000*(vph - vphb)
echo "pr_ab_60p_mv = $&pr_ab_60p_mv"
.endc
.end
