Umbraedge c20: four 20 % edges at 100 us transit on 1 nA, then four on 100 pA
.param vddd=1.2
.param t_release=50u clk_cycles=80 transit=100u t_switch=2.6m
.param te1=0.8m te2=1.2m te3=1.6m te4=2.0m
.param te5=3.2m te6=4.0m te7=4.8m te8=5.6m t_stop=6.4m
.csparam te1={te1}
.csparam te2={te2}
.csparam te3={te3}
.csparam te4={te4}
.csparam te5={te5}
.csparam te6={te6}
.csparam te7={te7}
.csparam te8={te8}
.csparam t_switch={t_switch}

.include ../cells/ue_channel.spice
.include lib/bench.spice
.include lib/ue_seq.spice
.include lib/channel_rig.spice

* The 1 nA scene fades out as the 100 pA one fades in, on all receptors alike.
Xscene_1n pha phb phc 0 ue_scene4 ibg=1n con=0.2 transit={transit} te1={te1} te2={te2} te3={te3} te4={te4}
+ toff={t_switch} i5=0
Xscene_100p pha phb phc 0 ue_scene4 ibg=100p con=0.2 transit={transit} te1={te5} te2={te6} te3={te7} te4={te8}
+ i0=0 ton={t_switch}

.tran 0.5u {t_stop} 0 1u
.control
save i(vsr) i(vsl) v(mot_r) v(mot_l) v(valid) v(mr) v(ml)
run
set wr_singlescale
set wr_vecnames
wrdata chan.dat v(mot_r) v(mot_l) i(vsr) i(vsl) v(valid) v(mr) v(ml)
echo "$&te1 R bright" > edges_1n.dat
echo "$&te2 R dark" >> edges_1n.dat
echo "$&te3 L bright" >> edges_1n.dat
echo "$&te4 L dark" >> edges_1n.dat
echo "$&te5 R bright" > edges_100p.dat
echo "$&te6 R dark" >> edges_100p.dat
echo "$&te7 L bright" >> edges_100p.dat
echo "$&te8 L dark" >> edges_100p.dat
.endc
.end
