Umbraedge mc_dir: four 40 % edges, 100 us transit, 100 pA, one mismatch sample
.param vddd=1.2
.param transit=100u
.param te1=0.3m te2=0.9m te3=1.5m te4=2.1m t_stop=2.7m

.include ../cells/ue_channel.spice
.include lib/bench.spice

* The channel starts awake, from its operating point: PD and RST_PR low and EN_DET
* high from the host's logic through 1 kOhm. The wake-up and the sequencer are left
* out to save CPU time; the wake bench and the other channel benches run them.
Vdda vdda 0 {vdd}
Xhost iref 0 ue_host_iref iref=10n
Vlow low 0 0
Vhigh high 0 {vddd}
Rpd low pd 1k
Rrst low rst_pr 1k
Ren high en_det 1k

Xch vdda 0 pd iref pha phb phc rst_pr en_det mr ml sr sl ue_channel

* stack charge returns to ground through the ammeters
Vsr sr 0 0
Vsl sl 0 0

* sequencer's input pins on MR and ML
Cmr mr 0 5f
Cml ml 0 5f

Xscene pha phb phc 0 ue_scene4 ibg=100p con=0.4 transit={transit} te1={te1} te2={te2} te3={te3} te4={te4}

.tran 0.5u {t_stop} 0 1u
.csparam te1={te1}
.csparam te2={te2}
.csparam te3={te3}
.csparam te4={te4}
.csparam t_stop={t_stop}

.control
save i(vsr) i(vsl) v(mr) v(ml)
run
set wr_singlescale
set wr_vecnames
wrdata chan.dat v(mr) v(ml) i(vsr) i(vsl)
echo "$&te1 R bright" > edges.dat
echo "$&te2 R dark" >> edges.dat
echo "$&te3 L bright" >> edges.dat
echo "$&te4 L dark" >> edges.dat

* stack charge of the right cell over the four edges, beside the count
meas tran q_sr integ i(vsr) from=$&te1 to=$&t_stop
let q_sr_pc = 1e12*q_sr
echo "q_sr_pc = $&q_sr_pc"
.endc
.end
