receptor_edge: receptor and edge-stage parameters of the channel model
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include benches/lib/bench.spice
.include cells/wires/ue_channel_wires.spice

* background and contrast
.param ibg=1n
.param i1={0.6*ibg} i2={1.4*ibg}

* The quiet phases scale with the receptors' time constant (1/ibg); the edge's
* ramps and transit do not. Ramps start half a microsecond off the whole, as in
* the block benches.
.param ts={1n/ibg}
.param t_dark={100.5u*ts}
.param t_step={400.5u*ts}
.param t_small={550.5u*ts}
.param t_back={700.5u*ts}
.param t_ramp={1000.5u*ts} t_ramp_length={300u*ts}
.param t_low={2300.5u*ts}
.param t_edge={2600.5u*ts} transit=100u
.param t_stop={t_edge + 3*transit}

* supply and bias from ue_bias, IREF sunk by the host
Vdd vdda 0 {vdd}
Xhost iref 0 ue_host_iref iref=10n
Xbias vdda 0 iref pd vbn vbp vbn_on vbn_off vbp_m ue_bias

* PD, RST_PR and EN low through 1 kOhm
Vlow low 0 0
Rpd low pd 1k
Rrst low rst_pr 1k
Ren low en 1k

* receptors on one reset bus
XprA vdda 0 pha rst_pr eq vbn ue_pr
XprB vdda 0 phb rst_pr eq vbn ue_pr
XprC vdda 0 phc rst_pr eq vbn ue_pr

* photodiodes: the bench model for its 100 fF and dark current, light from the sources below
XpdA pha 0 ue_photodiode lo=0 hi=0 i0=0 i5=0
XpdB phb 0 ue_photodiode lo=0 hi=0 i0=0 i5=0
XpdC phc 0 ue_photodiode lo=0 hi=0 i0=0 i5=0

* light on A
* ibg, dark to i1, a 1 us step to i2 with B and C, a 1 us step of A alone to
* i2/1.1, back to ibg, slow ramps to 1.5 ibg and to ibg/1.5 and back, then i1
* and a 40 % edge. The step of A alone moves the pair's gate against a still
* neighbour, as an edge does, and stays inside theta so that E stays low.
Ipha pha 0 pwl(0 {ibg} {t_dark} {ibg} {t_dark + 20u*ts} {i1}
+ {t_step} {i1} {t_step + 1u} {i2}
+ {t_small} {i2} {t_small + 1u} {i2/1.1}
+ {t_back} {i2/1.1} {t_back + 20u*ts} {ibg}
+ {t_ramp} {ibg} {t_ramp + t_ramp_length} {1.5*ibg} {t_ramp + 2*t_ramp_length} {ibg}
+ {t_ramp + 3*t_ramp_length} {ibg/1.5} {t_ramp + 4*t_ramp_length} {ibg}
+ {t_low} {ibg} {t_low + 20u*ts} {i1}
+ {t_edge} {i1} {t_edge + transit/5} {i2})

* light on B and C: the same steps as A, so that the stages stay low through
* them, then the edge one transit apart
Iphb phb 0 pwl(0 {ibg} {t_dark} {ibg} {t_dark + 20u*ts} {i1}
+ {t_step} {i1} {t_step + 1u} {i2}
+ {t_back} {i2} {t_back + 20u*ts} {ibg}
+ {t_low} {ibg} {t_low + 20u*ts} {i1}
+ {t_edge + transit} {i1} {t_edge + 1.2*transit} {i2})
Iphc phc 0 pwl(0 {ibg} {t_dark} {ibg} {t_dark + 20u*ts} {i1}
+ {t_step} {i1} {t_step + 1u} {i2}
+ {t_back} {i2} {t_back + 20u*ts} {ibg}
+ {t_low} {ibg} {t_low + 20u*ts} {i1}
+ {t_edge + 2*transit} {i1} {t_edge + 2.2*transit} {i2})

* edge stages, as in ue_channel
Xedge_ab vdda 0 pd pha phb phc e_ab eb_ab vbn vbp ue_edge
Xedge_bc vdda 0 pd phb phc pha e_bc eb_bc vbn vbp ue_edge

* the drawn core as the stages' load, held off by EN low
Xcore e_ab eb_ab e_bc eb_bc m_r m_l mr ml sr sl en vbn_on vbn_off vbp_m vdda 0 ue_core
Vsr sr 0 0
Vsl sl 0 0
Xload_r vdda mr logic_in
Xload_l vdda ml logic_in

Xwires pha phb phc eq e_ab eb_ab e_bc eb_bc vbn vbp vbn_on vbn_off vbp_m rst_pr en pd 0 ue_channel_wires

.tran 0.5u {t_stop} 0 2u
.csparam ibg={ibg}
.csparam t_dark={t_dark}
.csparam t_step={t_step}
.csparam t_small={t_small}
.csparam t_back={t_back}
.csparam t_ramp={t_ramp}
.csparam t_ramp_length={t_ramp_length}
.csparam t_low={t_low}
.csparam t_edge={t_edge}
.csparam transit={transit}
.csparam t_stop={t_stop}

.control
save v(vdda) v(pha) v(phb) v(e_ab)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata receptor_edge.dat v(vdda) v(pha) v(phb) v(e_ab)
echo "ibg $&ibg" > receptor_edge.marks
echo "t_dark $&t_dark" >> receptor_edge.marks
echo "t_step $&t_step" >> receptor_edge.marks
echo "t_small $&t_small" >> receptor_edge.marks
echo "t_back $&t_back" >> receptor_edge.marks
echo "t_ramp $&t_ramp" >> receptor_edge.marks
echo "t_ramp_length $&t_ramp_length" >> receptor_edge.marks
echo "t_low $&t_low" >> receptor_edge.marks
echo "t_edge $&t_edge" >> receptor_edge.marks
echo "transit $&transit" >> receptor_edge.marks
echo "t_stop $&t_stop" >> receptor_edge.marks
quit
.endc
.end
