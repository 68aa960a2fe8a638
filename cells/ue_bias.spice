* ue_bias: bias lines from the host's IREF, gated by PD
.subckt ue_bias VDDA VSSA IREF PD VBN VBP VBN_ON VBN_OFF VBP_M

* power-down inverter
XMpdp PDB PD VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.06p ad=0.06p ps=1.1u pd=1.1u   $ long L: off leakage in PD
XMpdn PDB PD VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u $ short L leaks least (halo)

* IREF diode, the VBP reference
* The diode keeps carrying the host's 10 nA in PD, so the pin and its 10 pF stay at
* their level. Opened, the branch let the sink pull the pin below VSSA, and at release
* VBP fell with it and every pMOS mirror ran far over its current for microseconds.
XMref IREF IREF VDDA VDDA sg13_lv_pmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u     $ unit pMOS, 10 nA
XMpass VBP PD IREF VDDA sg13_lv_pmos w=0.5u l=0.5u as=0.2p ad=0.2p ps=1.8u pd=1.8u  $ gate line only, no DC current
XMvbp_pd VBP PDB VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* VBN, 10 nA
XMn_src VBN VBP VDDA VDDA sg13_lv_pmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u     $ 1:1 of IREF
XMn_ref VBN VBN VSSA VSSA sg13_lv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u     $ unit nMOS, 10 nA
XMvbn_pd VBN PD VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* VBN_ON, 0.25 nA
* The reference is the ON sink with its short foot, so the line sits well above the
* sink's floor at fast, 85 C (60 mV against 14 mV for the long diode alone).
* The diode alone takes an nMOS line to VSSA in PD: a pull-down 0.15 um wide
* would leak 0.5 nA into the line at fast, 85 C.
XMon_src VBN_ON VBP VDDA VDDA sg13_lv_pmos w=0.15u l=24u as=0.06p ad=0.06p ps=1.1u pd=1.1u $ W/L 1/40 of the unit
XMon_ref VBN_ON VBN_ON ON_FOOT VSSA sg13_lv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMon_foot ON_FOOT VBN_ON VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u $ as the ON sink's foot

* VBN_OFF, 3.5 nA
* Well above the unit's 1.3 nA at V_GS = 0 at fast, 85 C, so the line still sets W_off' there.
* 3.5 rather than 2.5 nA: a narrow mark's trailing edge (2T + 100 us) met the OFF pulse
* that its leading edge left at the far location; W_off' is 0.6 to 0.85 of before.
XMoff_src VBN_OFF VBP VDDA VDDA sg13_lv_pmos w=0.35u l=4u as=0.14p ad=0.14p ps=1.5u pd=1.5u $ width ratio 0.35 of the unit
XMoff_ref VBN_OFF VBN_OFF VSSA VSSA sg13_lv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* VBP_M, 20 nA from two nMOS units
* The sinks leak nA at fast, 85 C with VBN at VSSA, so a pMOS opens their branch in PD.
XMm_sw VBP_M PD MSNK VDDA sg13_lv_pmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMm_snk MSNK VBN VSSA VSSA sg13_lv_nmos w=1u l=4u m=2 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ two VBN units
XMm_ref VBP_M VBP_M VDDA VDDA sg13_lv_pmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMvbpm_pd VBP_M PDB VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.06p ad=0.06p ps=1.1u pd=1.1u
.ends ue_bias
