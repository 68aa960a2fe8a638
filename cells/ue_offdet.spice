* ue_offdet: OFF-set detector
.subckt ue_offdet VDDA VSSA EB Y VBN_OFF EN

* coupling cap
* Top plate on Y, so the bottom plate's parasitic sits on the driven input.
XC1 Y EB cap_cmim w=15.5u l=15.5u                                                       $ 360 fF: W_off' of 65 us at fast, 5.4 nA there

* sink and clamp
XMsink Y G VSSA VSSA sg13_lv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u       $ VBN_OFF unit, 2.5 nA

* sink gate: VBN_OFF while EN, else VDDA
XMup G EN VDDA VDDA sg13_lv_pmos w=0.15u l=10u as=0.06p ad=0.06p ps=1.1u pd=1.1u       $ long L: leaks little onto G
XMpass1 G EN N1 VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMpass2 N1 EN VBN_OFF VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u $ series pair: PD leakage into the line
.ends ue_offdet
