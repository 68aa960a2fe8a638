* ue_pr: logarithmic photoreceptor with reset to the shared EQ bus
.include wires/ue_pr_wires.spice
.subckt ue_pr VDDA VSSA PH RST EQ VBN

* load, six in series for W/L 0.0083 and 30 um2
* V_SG about 150 mV at ff, 85 C, 60 pA; 30 um2 keeps the A-B offset near 0.6 mV
XMload1 L1 PH VDDA VDDA sg13_lv_pmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u  $ 0.5/10 six in series: W/L 0.0083
XMload2 L2 PH L1 VDDA sg13_lv_pmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMload3 L3 PH L2 VDDA sg13_lv_pmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMload4 L4 PH L3 VDDA sg13_lv_pmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMload5 L5 PH L4 VDDA sg13_lv_pmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMload6 PH PH L5 VDDA sg13_lv_pmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* reset inverter
XMinvp RSTB RST VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u  $ minimum, L 0.5u: off leakage
XMinvn RSTB RST VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u  $ short L leaks least (halo)

* equalising switch
* Off, its gate sits at VDDA above PH, so it leaks far less than the photocurrent.
XMswitch EQ RSTB PH VDDA sg13_lv_pmos w=0.5u l=2u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u  $ L 2u: leaks under 1 pA off

* reset sink on EQ
* During reset the sink draws every receptor to the bright side, so after release
* PH settles upward, which is the fast direction of a log receptor.
XMsinkgate EQ RST SINK VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ switch only
XMsink SINK VBN VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ VBN unit, 10 nA a receptor

* EQ held at VSSA out of reset
XMclamp EQ RSTB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u  $ minimum: only holds EQ

Xwires VSSA PH EQ RSTB ue_pr_wires
.ends
