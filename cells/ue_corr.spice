* ue_corr: ratioed correlation cell
.subckt ue_corr VDDA VSSA X Y M S MR VBP_M EN

* pull-up
XMload M VBP_M VDDA VDDA sg13_lv_pmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u     $ VBP_M unit, I_R = 20 nA
XMhold M EN VDDA VDDA sg13_lv_pmos w=0.15u l=1u as=0.06p ad=0.06p ps=1.1u pd=1.1u     $ M high while EN low

* stack
* Narrow devices in series for each gate: at fast, 85 C an off pair of 0.15u devices
* leaks 160 pA and a triple 115 pA. The X group sits at M because an off group at
* the bottom leaks less, and X is the gate that stays high in the null case.
* The bleed, an off device from N5 to VSSA, takes what leaks through the devices above
* it, so the two below see almost no V_DS. It cut the current out of S with both groups
* off from 31 to 1.3 pA at fast, 85 C, and with X high three Y devices now leak 10 pA
* where four leaked 67 pA. L 1u is the length that leaks most; with X high it draws a
* few nA from M, well under I_R.
XMx1 M X N1 VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMx2 N1 X N2 VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMx3 N2 X N3 VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMx4 N3 X N4 VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMy1 N4 Y N5 VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMbleed N5 VSSA VSSA VSSA sg13_lv_nmos w=0.15u l=1u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMy2 N5 Y N6 VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMy3 N6 Y S VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* squaring inverter, starved at I_R
XMstarve P VBP_M VDDA VDDA sg13_lv_pmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMinp MR M P VDDA sg13_lv_pmos w=0.3u l=1u as=0.12p ad=0.12p ps=1.4u pd=1.4u         $ L 1u: off leakage with M high
XMinn MR M VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u as=0.06p ad=0.06p ps=1.1u pd=1.1u
.ends ue_corr
