* ue_offdet: OFF-set detector
.subckt ue_offdet VDDA VSSA EB Y VBN_OFF EN VBP_M

* coupling cap
* Top plate on Y, so the bottom plate's parasitic sits on the driven input.
XC1a Y EB cap_cmim w=6.28u l=6.28u                                                      $ 360 fF as six 60 fF units: W_off' of 52 to 60 us at the corners with VBN_OFF at 3.5 nA
XC1b Y EB cap_cmim w=6.28u l=6.28u
XC1c Y EB cap_cmim w=6.28u l=6.28u
XC1d Y EB cap_cmim w=6.28u l=6.28u
XC1e Y EB cap_cmim w=6.28u l=6.28u
XC1f Y EB cap_cmim w=6.28u l=6.28u

* sink and clamp
XMsink Y G VSSA VSSA sg13_lv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u       $ VBN_OFF unit, 3.5 nA

* sink gate: VBN_OFF while EN, else pulled up from a VBP_M unit
* The clamp's pull-up is fed by a VBP_M unit: in power-down VBP_M sits at VDDA, so
* G is not driven to VDDA, where the sink's gate tunnelling alone drew 17 nA at fast.
* The switch sits at VDDA, above the feed: below it, its channel charge pushed the
* node between them 0.5 V above VDDA as EN rose. Above the feed that node carries
* the feed's gate capacitance.
XMup P EN VDDA VDDA sg13_lv_pmos w=0.15u l=4u as=0.06p ad=0.06p ps=1.1u pd=1.1u               $ L 4u: leaks 14 pA at ff, 85 C
XMfeed G VBP_M P VDDA sg13_lv_pmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u          $ VBP_M unit, 20 nA
XMpass1 G EN N1 VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMpass2 N1 EN VBN_OFF VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u $ series pair: PD leakage into the line
.ends ue_offdet
