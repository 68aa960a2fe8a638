core_detectors: detector and correlation parameters of the channel model
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include benches/lib/bench.spice
.include cells/wires/ue_channel_wires.spice

* A preferred right edge: E_AB rises at t0, E_BC at t1, E_AB falls at t2, and
* then nothing happens until X_BC has run out. A stage's E rises about 6 us after
* its step at typical, so t2 leaves it 10 us.
.param ibg=1n
.param t0=200.5u t1={t0 + 100u} t2={t1 + 10u} t_stop={t1 + 3.5m}
.param step=20m edge=1u

* Input common level, replaced by the reference receptor's level before the run
.param vcm={0.7*vdd}

* supply and bias from ue_bias, IREF sunk by the host
Vdd vdda 0 {vdd}
Xhost iref 0 ue_host_iref iref=10n
Xbias vdda 0 iref pd vbn vbp vbn_on vbn_off vbp_m ue_bias

* PD and RST_PR low, EN high, through 1 kOhm
Vlow low 0 0
Vhigh high 0 {vdd}
Rpd low pd 1k
Rrst low rst_pr 1k
Ren high en 1k

* reference receptor at ibg, which sets the inputs' common level
Xpr_ref vdda 0 ph_ref rst_pr eq vbn ue_pr
Xpd_ref ph_ref 0 ue_photodiode lo={ibg} hi={ibg} i0={ibg} i5={ibg}

* receptor levels through 100 kOhm
* A steps below B at t0 and back at t2, C steps above B at t1, as a bright edge
* moves them. The 20 mV step is about three times theta_on at every corner.
Va a_src 0 pwl(0 {vcm} {t0} {vcm} {t0 + edge} {vcm - step} {t2} {vcm - step} {t2 + edge} {vcm})
Vb b_src 0 {vcm}
Vc c_src 0 pwl(0 {vcm} {t1} {vcm} {t1 + edge} {vcm + step})
Ra a_src pha 100k
Rb b_src phb 100k
Rc c_src phc 100k

* edge stages, as in ue_channel
Xedge_ab vdda 0 pd pha phb phc e_ab eb_ab vbn vbp ue_edge
Xedge_bc vdda 0 pd phb phc pha e_bc eb_bc vbn vbp ue_edge

Xcore e_ab eb_ab e_bc eb_bc m_r m_l mr ml sr sl en vbn_on vbn_off vbp_m vdda 0 ue_core

* stack charge to ground through the ammeters
Vsr sr 0 0
Vsl sl 0 0

* MR and ML loads, a logic input each
Xload_r vdda mr logic_in
Xload_l vdda ml logic_in

Xwires pha phb phc eq e_ab eb_ab e_bc eb_bc vbn vbp vbn_on vbn_off vbp_m rst_pr en pd 0 ue_channel_wires

* Steps of at most 0.1 us, as in det_block: with ue_bias and a firing core cell
* the run at slow stalled with 0.25 us.
.tran 0.2u {t_stop} 0 1u
.csparam t0={t0}
.csparam t1={t1}
.csparam t2={t2}
.csparam t_stop={t_stop}
.csparam step={step}

.control
op
let level = v(ph_ref)
set level = $&level
alterparam vcm = $level
reset
save v(vdda) v(pha) v(e_ab) v(eb_ab) v(e_bc) v(mr) i(vsr) v(xcore.x_ab) v(xcore.x_bc) v(xcore.y_ab) v(xcore.k_bc)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata core_detectors.dat v(vdda) v(e_ab) v(eb_ab) v(e_bc) v(mr) i(vsr) v(xcore.x_ab) v(xcore.x_bc) v(xcore.y_ab) v(xcore.k_bc)
let level_at_start = v(pha)[0]
echo "vcm $level" > core_detectors.marks
echo "pha_start $&level_at_start" >> core_detectors.marks
echo "t0 $&t0" >> core_detectors.marks
echo "t1 $&t1" >> core_detectors.marks
echo "t2 $&t2" >> core_detectors.marks
echo "t_stop $&t_stop" >> core_detectors.marks
echo "step $&step" >> core_detectors.marks
quit
.endc
.end
