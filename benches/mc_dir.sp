Umbraedge mc_dir: four 40 % edges, 100 us transit, 100 pA, one mismatch sample
.param vddd=1.2
.param t_release=50u clk_cycles=80 transit=100u
.param te1=0.8m te2=1.4m te3=2.0m te4=2.6m t_stop=3.2m

.include ../cells/ue_channel.spice
.include lib/bench.spice
.include lib/ue_seq.spice
.include lib/channel_rig.spice

Xscene pha phb phc 0 ue_scene4 ibg=100p con=0.4 transit={transit} te1={te1} te2={te2} te3={te3} te4={te4}

.tran 0.5u {t_stop} 0 1u
.include lib/direction_run.spice

* stack charge of the right cell over the four edges, beside the count
.csparam t_stop={t_stop}
.control
meas tran q_sr integ i(vsr) from=$&te1 to=$&t_stop
let q_sr_pc = 1e12*q_sr
echo "q_sr_pc = $&q_sr_pc"
.endc
.end
