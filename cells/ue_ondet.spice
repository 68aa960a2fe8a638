* ue_ondet: ON-set detector
.subckt ue_ondet VDDA VSSA E X VBN_ON EN

* coupling cap
* Top plate on X, so the bottom plate's parasitic sits on the driven input.
XC1 X E cap_cmim w=20u l=20u                                                           $ 600 fF: W_on' at fast, where the sink leaks 1.6 nA

* sink and clamp
XMsink X G VSSA VSSA sg13_lv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u       $ VBN_ON unit, 0.25 nA

* sink gate: VBN_ON while EN, else VDDA
XMup G EN VDDA VDDA sg13_lv_pmos w=0.15u l=10u as=0.06p ad=0.06p ps=1.1u pd=1.1u       $ long L: leaks little onto G
XMpass1 G EN N1 VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMpass2 N1 EN VBN_ON VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u $ series pair: PD leakage into the line
.ends ue_ondet
