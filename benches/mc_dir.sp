Umbraedge mc_dir: four 40 % edges, 100 us transit, 100 pA, one mismatch sample
.param vddd=1.2
* RST_PR and EN_DET come from the host at the times at which ue_seq drives them after a
* release at 50 us (clock edges 3, 13 and 63 of the 100 kHz clock). The sequencer
* and its clock are left out to save CPU time; the other channel benches run them.
.param t_release=50u t_reset=72.5u t_settle=172.5u t_enable=672.5u transit=100u
.param te1=0.8m te2=1.4m te3=2.0m te4=2.6m t_stop=3.2m

.include ../cells/ue_channel.spice
.include lib/bench.spice
.include lib/host_rig.spice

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
