* Bench models shared by the channel decks: host reference sink, photodiodes, scenes

* host's IREF sink: a current source behind a cascode
* When ue_bias opens the branch in power-down, the cascode's source falls until
* its junction to the substrate carries the current, as in a real sink. The pin
* carries the host's 10 pF decoupling capacitor and 10 GOhm of board leakage
* (0.7 % of IREF). Without them the solver stalled on the IREF node at -40 C
* whenever a core cell fired.
.subckt ue_host_iref IREF VSS params: iref=10n
XMcas IREF CASG CASS VSS sg13_lv_nmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Vcasg CASG VSS 0.6
Isink CASS VSS {iref}
Csink CASS VSS 1p
* pin, protection, decoupling and leakage
Cpin IREF VSS 10p
Rleak IREF VSS 10G
.ends ue_host_iref

* photodiode: 100 fF, dark current, photocurrent from PH to VSS
* The photocurrent starts at i0, ramps to lo at d0, then steps lo -> hi -> lo
* -> hi -> lo at d1 .. d4 and ends at i5 from d5, each change a ramp of tr.
.subckt ue_photodiode PH VSS params: lo=0.6n hi=1.4n tr=20u i0=0.6n d0=1n
+ d1=1 d2=2 d3=3 d4=4 d5=5 i5=0.6n
Cpd PH VSS 100f
Bdark PH VSS I = 0.1p*pow(2, (temper - 27)/8)
Iph PH VSS pwl(0 {i0} {d0} {i0} {d0+tr} {lo} {d1} {lo} {d1+tr} {hi} {d2} {hi} {d2+tr} {lo}
+ {d3} {lo} {d3+tr} {hi} {d4} {hi} {d4+tr} {lo} {d5} {lo} {d5+tr} {i5})
.ends ue_photodiode

* four edges: bright A to C, dark A to C, bright C to A, dark C to A
* Edge n starts at ten on the first receptor it meets; its neighbours follow
* one transit apart, and each receptor ramps over a fifth of the transit. The
* scene may fade in from i0 at ton and out to i5 at toff, all receptors alike.
.subckt ue_scene4 PHA PHB PHC VSS params: ibg=1n con=0.4 transit=100u te1=1m te2=2m te3=3m te4=4m
+ i0={ibg*(1-con)} ton=1n toff=5 i5={ibg*(1-con)}
XpdA PHA VSS ue_photodiode lo={ibg*(1-con)} hi={ibg*(1+con)} tr={transit/5} i0={i0} d0={ton}
+ d1={te1} d2={te2} d3={te3+2*transit} d4={te4+2*transit} d5={toff} i5={i5}
XpdB PHB VSS ue_photodiode lo={ibg*(1-con)} hi={ibg*(1+con)} tr={transit/5} i0={i0} d0={ton}
+ d1={te1+transit} d2={te2+transit} d3={te3+transit} d4={te4+transit} d5={toff} i5={i5}
XpdC PHC VSS ue_photodiode lo={ibg*(1-con)} hi={ibg*(1+con)} tr={transit/5} i0={i0} d0={ton}
+ d1={te1+2*transit} d2={te2+2*transit} d3={te3} d4={te4} d5={toff} i5={i5}
.ends ue_scene4

* static scene: dark until ton, then each receptor at its own level
.subckt ue_scene_static PHA PHB PHC VSS params: ia=1n ib=1n ic=1n ton=1n tr=1u
XpdA PHA VSS ue_photodiode lo={ia} i0=0 d0={ton} tr={tr} i5={ia}
XpdB PHB VSS ue_photodiode lo={ib} i0=0 d0={ton} tr={tr} i5={ib}
XpdC PHC VSS ue_photodiode lo={ic} i0=0 d0={ton} tr={tr} i5={ic}
.ends ue_scene_static

* edge-stage stand-in for the core's inputs: a kit inverter behind a source resistance
.subckt drive VDDA IN OUT params: rsrc=100k
Rsrc IN G {rsrc}
XMp OUT G VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMn OUT G 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
.ends drive

* EB stand-in: the edge stage's EB inverter, its fall starved by four VBN units
.subckt drive_eb VDDA IN OUT VBN params: rsrc=100k
Rsrc IN G {rsrc}
XMp OUT G VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMn OUT G S 0 sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMs S VBN 0 0 sg13_lv_nmos w=1u l=4u m=4 as=0.4p ad=0.4p ps=2.8u pd=2.8u
.ends drive_eb

* load of a motion output: one logic input
.subckt logic_in VDDA A
XMp Z A VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMn Z A 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
C1 A 0 5f
.ends logic_in
