Umbraedge offset_dir: four 40 % edges, 100 us transit, 100 pA, edge stages with fixed offsets
.param vddd=1.2
.param t_release=50u clk_cycles=80 transit=100u
.param te1=0.8m te2=1.6m te3=2.4m te4=3.2m t_stop=4.0m

.include ../cells/ue_channel.spice
.include lib/bench.spice
.include lib/ue_seq.spice
.include lib/channel_rig.spice

Xscene pha phb phc 0 ue_scene4 ibg=100p con=0.4 transit={transit} te1={te1} te2={te2} te3={te3} te4={te4}

* fixed pair offsets, 3.5 mV apart
* Stage ab leans to A above B and stage bc to B below C, so on a dark edge the
* stage that the edge leaves last has the lower threshold and falls back last,
* and on a bright edge the first stage barely rises. Each shift is read back, so
* a wrong device path voids the run instead of passing silently.
.csparam shift_ab=3.0m
.csparam shift_bc=0.5m
.control
alter @n.xch.xedge_ab.xminn1.nsg13_lv_nmos[delvto] = $&shift_ab
alter @n.xch.xedge_ab.xminn2.nsg13_lv_nmos[delvto] = $&shift_ab
alter @n.xch.xedge_bc.xminp1.nsg13_lv_nmos[delvto] = $&shift_bc
alter @n.xch.xedge_bc.xminp2.nsg13_lv_nmos[delvto] = $&shift_bc
let shift_ab_mv = 500*(@n.xch.xedge_ab.xminn1.nsg13_lv_nmos[delvto] + @n.xch.xedge_ab.xminn2.nsg13_lv_nmos[delvto])
let shift_bc_mv = 500*(@n.xch.xedge_bc.xminp1.nsg13_lv_nmos[delvto] + @n.xch.xedge_bc.xminp2.nsg13_lv_nmos[delvto])
echo "shift_ab_mv = $&shift_ab_mv"
echo "shift_bc_mv = $&shift_bc_mv"
.endc

.tran 0.5u {t_stop} 0 1u
.include lib/direction_run.spice
.end
