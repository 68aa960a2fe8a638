Umbraedge mark: a two-edge mark at the least edge spacing, 2T + 100 us, both ways; 40 %, 20 us transit, 1 nA
.param vddd=1.2
.param t_release=50u clk_cycles=80 transit=20u spacing={2*transit+100u}
.param te1=0.8m te2={te1+spacing} te3=1.4m te4={te3+spacing} t_stop=2.0m

.include ../cells/ue_channel.spice
.include lib/bench.spice
.include lib/ue_seq.spice
.include lib/channel_rig.spice

* A bright mark: its leading edge raises each receptor, its trailing edge lowers it again.
Xscene pha phb phc 0 ue_scene4 ibg=1n con=0.4 transit={transit} te1={te1} te2={te2} te3={te3} te4={te4}

.tran 0.5u {t_stop} 0 1u
.include lib/direction_run.spice
.end
