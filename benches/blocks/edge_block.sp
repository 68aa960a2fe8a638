Edge stage block bench: theta, E edges, headroom, current
* Three receptors and both edge stages as in the channel; stage ab is measured.
* Timeline (ms): PD until 0.3, equal light 1 nA, theta ramps on A from 0.6 to 1.8,
* all at 1.4 nA from 1.8, all at 60 pA from 2.1 to 2.9, then a bright and a dark
* edge as in mc_dir (40 %, 100 pA, 100 us transit, each receptor ramping over 20 us):
* 60 to 140 pA reaching A at 2.9, B at 3.0, C at 3.1, and back reaching A at 3.9.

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

* the channel's estimated wires on the receptor outputs, and 2 pF on each bias line
* With only the lines' 20 fF of wire the transient stalled (timestep too small at
* vbn) as E switched in half of the mismatch samples. The lines carry DC, so the
* figures stay (theta within 1 uV); they settle within 50 us of the release.
CwVBN vbn 0 2p
CwVBP vbp 0 2p
CwPHA pha 0 8f
CwPHB phb 0 8f
CwPHC phc 0 8f

* power-down and reset drive
Vpd pdsrc 0 pwl(0 {vdd} 0.3m {vdd} 0.30002m 0)
Rpd pdsrc pd 1k
Vpdb pdbsrc 0 pwl(0 0 0.3m 0 0.30002m {vdd})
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
Ipha pha 0 pwl(0 1n 0.6m 1n 0.9m 1.5n 1.2m 1n 1.5m 0.6667n 1.8m 1n 1.85m 1.4n 2.1m 1.4n 2.12m 60p
+ 2.9m 60p 2.92m 140p 3.9m 140p 3.92m 60p)
Iphb phb 0 pwl(0 1n 1.8m 1n 1.85m 1.4n 2.1m 1.4n 2.12m 60p
+ 3.0m 60p 3.02m 140p 4.0m 140p 4.02m 60p)
Iphc phc 0 pwl(0 1n 1.8m 1n 1.85m 1.4n 2.1m 1.4n 2.12m 60p
+ 3.1m 60p 3.12m 140p 4.1m 140p 4.12m 60p)

* the temperature as a node, for the control block
Btemp tk 0 V=temper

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

.tran 0.5u 4.4m
.save v(tk) v(vdda) v(pha) v(phb) v(phc) v(eab) v(ebab) v(ebc) v(pd) i(vddab) v(xab.tail) v(xab.d1) v(xab.d2) v(xab.cmp)

.control
run
let vsup = mean(v(vdda))
let en = v(eab)/vsup
let diff = v(pha) - v(phb)

* stages high at rest, equal light at 1 nA and at 60 pA
* A stage counts when E stays above half the supply through the whole window,
* which a stage whose offset exceeds its threshold does. Both stages count.
let enbc = v(ebc)/vsup
meas tran e_rest_1n min en from=0.55m to=0.6m
meas tran e_rest_60p min en from=2.85m to=2.9m
meas tran ebc_rest_1n min enbc from=0.55m to=0.6m
meas tran ebc_rest_60p min enbc from=2.85m to=2.9m
let high_ab = ((e_rest_1n gt 0.5) + (e_rest_60p gt 0.5)) gt 0
let high_bc = ((ebc_rest_1n gt 0.5) + (ebc_rest_60p gt 0.5)) gt 0
let stages_high_at_rest = high_ab + high_bc
echo "stages_high_at_rest = $&stages_high_at_rest"

* theta on each sign, where E rises and where it falls back (slow ramps)
* A crossing that is not found leaves its time at zero, and the figures that
* need it are not printed, so a row on them reads that sample as not measured.
let t_neg_on = 0
let t_neg_off = 0
let t_pos_on = 0
let t_pos_off = 0
meas tran t_neg_on when en=0.5 rise=1 from=0.6m to=0.9m
meas tran t_neg_off when en=0.5 fall=1 from=0.9m to=1.2m
meas tran t_pos_on when en=0.5 rise=1 from=1.2m to=1.5m
meas tran t_pos_off when en=0.5 fall=1 from=1.5m to=1.8m
if t_neg_on gt 0
  meas tran d_neg_on find diff at=t_neg_on
  let theta_neg_mv = -1000*d_neg_on
  echo "theta_neg_mv = $&theta_neg_mv"
end
if t_pos_on gt 0
  meas tran d_pos_on find diff at=t_pos_on
  let theta_pos_mv = 1000*d_pos_on
  echo "theta_pos_mv = $&theta_pos_mv"
end
if t_neg_off gt 0
  meas tran d_neg_off find diff at=t_neg_off
  let theta_neg_off_mv = -1000*d_neg_off
  echo "theta_neg_off_mv = $&theta_neg_off_mv"
end
if t_pos_off gt 0
  meas tran d_pos_off find diff at=t_pos_off
  let theta_pos_off_mv = 1000*d_pos_off
  echo "theta_pos_off_mv = $&theta_pos_off_mv"
end

* stage offset, half the difference of the two thresholds
if t_neg_on * t_pos_on gt 0
  let offset_mv = (theta_pos_mv - theta_neg_mv)/2
  echo "offset_mv = $&offset_mv"
end

* E edges, 10 to 90 %, at the slow toggles
let tr1 = 0
let tr2 = 0
let tf1 = 0
let tf2 = 0
meas tran tr1 when en=0.1 rise=1 from=0.6m to=0.9m
meas tran tr2 when en=0.9 rise=1 from=0.6m to=0.9m
meas tran tf1 when en=0.9 fall=1 from=0.9m to=1.2m
meas tran tf2 when en=0.1 fall=1 from=0.9m to=1.2m
if tr1 * tr2 gt 0
  let e_rise_us = 1e6*(tr2 - tr1)
  echo "e_rise_us = $&e_rise_us"
end
if tf1 * tf2 gt 0
  let e_fall_us = 1e6*(tf2 - tf1)
  echo "e_fall_us = $&e_fall_us"
end

* power-down
meas tran e_pd find v(eab) at=0.28m
meas tran ipd avg i(vddab) from=0.15m to=0.3m
let e_pd_mv = 1000*e_pd
let ipd_na = -1e9*ipd
echo "e_pd_mv = $&e_pd_mv"
echo "ipd_na = $&ipd_na"

* idle current, 1 nA on every receptor
meas tran iidle avg i(vddab) from=0.5m to=0.6m
let ivdda_na = -1e9*iidle
echo "ivdda_na = $&ivdda_na"

* headroom: tail at 1.4 nA, pair and receptor at 60 pA
meas tran vtail find v(xab.tail) at=2.08m
meas tran vtail60 find v(xab.tail) at=2.88m
meas tran vd1 find v(xab.d1) at=2.88m
meas tran vph find v(pha) at=2.88m
meas tran vphb find v(phb) at=2.88m
let vds_tail_mv = 1000*vtail
let vds_pair_mv = 1000*(vd1 - vtail60)
let vsg_pr_mv = 1000*(vsup - vph)
echo "vds_tail_mv = $&vds_tail_mv"
echo "vds_pair_mv = $&vds_pair_mv"
echo "vsg_pr_mv = $&vsg_pr_mv"

* receptor offset from unequal gate load, 60 pA
let pr_ab_60p_mv = 1000*(vph - vphb)
echo "pr_ab_60p_mv = $&pr_ab_60p_mv"

* the edges: peak abs(VA - VB), and its margin over theta of that sign (a bright
* edge makes VA - VB negative); E must rise in each
meas tran dbright min diff from=2.9m to=3.9m
meas tran ddark max diff from=3.9m to=4.4m
let peak_bright_mv = -1000*dbright
let peak_dark_mv = 1000*ddark
echo "peak_bright_mv = $&peak_bright_mv"
echo "peak_dark_mv = $&peak_dark_mv"
if t_neg_on gt 0
  let margin_bright_mv = peak_bright_mv - theta_neg_mv
  echo "margin_bright_mv = $&margin_bright_mv"
end
if t_pos_on gt 0
  let margin_dark_mv = peak_dark_mv - theta_pos_mv
  echo "margin_dark_mv = $&margin_dark_mv"
end
meas tran e_bright max en from=2.9m to=3.9m
meas tran e_dark max en from=3.9m to=4.4m

* receptor time constant at 60 pA from A's dark step: with x = (V_60p - V)/(n U_T),
* 1 - exp(-x) decays as exp(-t/tau), tau = C_PH n U_T / I; n U_T from the static
* swing of 140 to 60 pA with the bench's dark current, which C_PH also counts
* (gate tunnelling into PH is left out, a few pA at 85 C)
meas tran vlo find v(pha) at=2.89m
meas tran vhi140 find v(pha) at=3.89m
meas tran va1 find v(pha) at=3.925m
meas tran va2 find v(pha) at=3.995m
meas tran tempc find v(tk) at=1m
let idk = 1e-13*2^((tempc-27)/8)
let nut = (vlo - vhi140)/ln((140p + idk)/(60p + idk))
let y1 = 1 - exp(-(vlo - va1)/nut)
let y2 = 1 - exp(-(vlo - va2)/nut)
let tau_pr_us = 70/ln(y1/y2)
let c_ph_ff = 1e15*tau_pr_us*1e-6*(60p + idk)/nut
let nut_mv = 1000*nut
echo "nut_mv = $&nut_mv"
echo "tau_pr_us = $&tau_pr_us"
echo "c_ph_ff = $&c_ph_ff"
.endc
.end
