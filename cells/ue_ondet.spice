* ue_ondet: ON-set memory with its inhibit pulse
.subckt ue_ondet VDDA VSSA E X K CLR VBN_ON VBN_OFF EN VBP_M

* ON-set pulse, KB low and K high for a few us after E rises
* K also goes to the other location, whose live memory it clears. It must end
* well inside the least transit (20 us), or it would clear the other memory on a
* preferred edge. The pulse is E and a slowly falling copy of not E, so a falling
* E ends it at once and nothing is pushed below VSSA. D is refilled slowly too:
* a fast refill beat a falling E through the NAND's trip and fired a pulse there.
* The switches sit at the rails, so the bias devices' channels never swing the
* full supply and kick their lines.
XMdp DP E VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u        $ minimum
XMdf D VBP_M DP VDDA sg13_lv_pmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u           $ VBP_M unit: refills D over 2 to 3 us
XMds1 D VBN_OFF DS VSSA sg13_lv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u      $ two VBN_OFF units: 2 to 5 us to the NAND's trip
XMds2 D VBN_OFF DS VSSA sg13_lv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMdn DS E VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XCd D VSSA cap_cmim w=5u l=5u                                                           $ 37 fF

* pulse gate
XMnap KB E VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.06p ad=0.06p ps=1.1u pd=1.1u       $ L 0.5u: off leakage
XMnbp KB D VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMnan KB E NB VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMnbn NB D VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMkp K KB VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMkn K KB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* memory
* X is filled by the pulse, not coupled to E, so the memory outlives its own
* stage's fall: on a slow receptor tail the far stage can fall back first.
XC1a X VSSA cap_cmim w=6.28u l=6.28u                                                   $ 600 fF as ten 60 fF units: W_on' of 0.8 to 4.1 ms over the corners
XC1b X VSSA cap_cmim w=6.28u l=6.28u
XC1c X VSSA cap_cmim w=6.28u l=6.28u
XC1d X VSSA cap_cmim w=6.28u l=6.28u
XC1e X VSSA cap_cmim w=6.28u l=6.28u
XC1f X VSSA cap_cmim w=6.28u l=6.28u
XC1g X VSSA cap_cmim w=6.28u l=6.28u
XC1h X VSSA cap_cmim w=6.28u l=6.28u
XC1i X VSSA cap_cmim w=6.28u l=6.28u
XC1j X VSSA cap_cmim w=6.28u l=6.28u
XMcharge X KB VDDA VDDA sg13_lv_pmos w=0.3u l=1u as=0.12p ad=0.12p ps=1.4u pd=1.4u     $ fills 600 fF within 1 us at slow

* sink and clamp
* A short device under the long one sets the current. Its halo holds the pair to
* 0.15 nA at V_GS = 0 at fast, 85 C, where the long device alone conducted 1.3 nA
* and the sink ran at that floor instead of its line. The long device takes the V_DS.
XMsink X G FOOT VSSA sg13_lv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u       $ VBN_ON unit, 0.25 nA
XMfoot FOOT G VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u   $ 0.3 rather than 0.15u: less floor

* sink gate: VBN_ON while EN, else pulled up from a VBP_M unit
* The clamp's pull-up is fed by a VBP_M unit: in power-down VBP_M sits at VDDA, so
* G is not driven to VDDA, where the sink's gate tunnelling alone drew 17 nA at fast.
* The switch sits at VDDA, above the feed: below it, its channel charge pushed the
* node between them 0.5 V above VDDA as EN rose. Above the feed that node carries
* the feed's gate capacitance.
XMup P EN VDDA VDDA sg13_lv_pmos w=0.15u l=4u as=0.06p ad=0.06p ps=1.1u pd=1.1u               $ L 4u: leaks 14 pA at ff, 85 C
XMfeed G VBP_M P VDDA sg13_lv_pmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u          $ VBP_M unit, 20 nA
XMpass1 G EN N1 VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMpass2 N1 EN VBN_ON VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u $ series pair: PD leakage into the line

* clear from the other location's pulse
XMclr1 X CLR C1 VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u      $ minimum: empties 600 fF well inside 1 us
XMclr2 C1 CLR C2 VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u     $ three in series: 100 pA at fast, 85 C
XMclr3 C2 CLR VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
.ends ue_ondet
