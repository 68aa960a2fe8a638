* ue_edge: edge stage, E high while abs(INP - INN) exceeds theta
.include wires/ue_edge_wires.spice
.subckt ue_edge VDDA VSSA PD INP INN IND E EB VBN VBP

* supply header, open in power-down
* Without it the off tail (V_GS = 0) still leaks about 20 nA at ff, 85 C.
XMheader VDDL PD VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u  $ wide: a few mV drop at 200 nA

* cascode bias
* Long sg13_lv nMOS gain 10 to 50 % of current from V_DS, so every nMOS mirror output
* is cascoded to hold its V_DS at that of its diode. VCN is one mirror diode stack
* plus one cascode V_GS at 20 nA, above the copies' own density, so every cascode
* keeps its mirror device in saturation.
XMbias VCN VBP VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1 m=2 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ two VBP units for 20 nA
XMbiascas VCN VCN VCNB VSSA sg13_lv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u  $ as the copies' cascodes, at their density
XMbiasdiodea VCNB VCNB VCNM1 VSSA sg13_lv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u  $ half the copies' width: VCN sits above their V_GS
XMbiasdiodeb VCNM1 VCNB VCNM2 VSSA sg13_lv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMbiasdiodec VCNM2 VCNB VCNM3 VSSA sg13_lv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMbiasdioded VCNM3 VCNB VSSA VSSA sg13_lv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* tail, 5 x 10 nA
* Units that share all four nets are one instance with m: the kit draws its mismatch
* over sqrt(m W L), as for the five separate units, and the solver loads one device.
XMtail TAILB VBN VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 m=5 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ five VBN units
XMtailcas TAIL VCN TAILB VSSA sg13_lv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u  $ keeps the tail current off the PH level

* input pair, two in series each, 30.6 um2 an input
* The pair and dummy gates are most of a receptor's capacitance, and a dark edge at
* 100 pA gets only about half of its static step across the pair in 100 us. The pair
* is therefore smaller than its offset alone would ask for, and the mirrors below,
* which load no receptor, take the rest of the offset budget.
XMinp1 D1 INP P1 VSSA sg13_lv_nmos w=1.7u l=9u ng=1 as=0.68p ad=0.68p ps=4.2u pd=4.2u  $ W/L about 0.1 in series: V_DS at ff
XMinp2 P1 INP TAIL VSSA sg13_lv_nmos w=1.7u l=9u ng=1 as=0.68p ad=0.68p ps=4.2u pd=4.2u
XMinn1 D2 INN P2 VSSA sg13_lv_nmos w=1.7u l=9u ng=1 as=0.68p ad=0.68p ps=4.2u pd=4.2u  $ matched to XMinp1
XMinn2 P2 INN TAIL VSSA sg13_lv_nmos w=1.7u l=9u ng=1 as=0.68p ad=0.68p ps=4.2u pd=4.2u

* dummy gate, no current
* A pair input draws gate tunnelling current (about 10 pA at ff, 85 C), most of it
* where the channel is inverted near the tail. Two devices on the tail would draw
* twice that, so the second one sits on VDDA, where its channel stays depleted. On
* VDDL it was inverted in power-down and pushed PH above VDDA as VDDL came up.
XMdummy1 TAIL IND TAIL VSSA sg13_lv_nmos w=1.7u l=9u ng=1 as=0.68p ad=0.68p ps=4.2u pd=4.2u  $ pair device size, S = D on the tail
XMdummy2 VDDA IND VDDA VSSA sg13_lv_nmos w=1.7u l=9u ng=1 as=0.68p ad=0.68p ps=4.2u pd=4.2u  $ on VDDA: depleted in power-down too

* loads and their copies, 238 um2 each for the mirror offset
XMload1 D1 D1 VDDL VDDA sg13_lv_pmos w=28u l=8.5u ng=1 as=11.2p ad=11.2p ps=56.8u pd=56.8u  $ W/L 3.3 as before: same V_SG
XMcopy1j J2 D1 VDDL VDDA sg13_lv_pmos w=28u l=8.5u ng=1 as=11.2p ad=11.2p ps=56.8u pd=56.8u  $ matched to the load
XMcopy1n N1 D1 VDDL VDDA sg13_lv_pmos w=28u l=8.5u ng=1 as=11.2p ad=11.2p ps=56.8u pd=56.8u
XMload2 D2 D2 VDDL VDDA sg13_lv_pmos w=28u l=8.5u ng=1 as=11.2p ad=11.2p ps=56.8u pd=56.8u
XMcopy2j J1 D2 VDDL VDDA sg13_lv_pmos w=28u l=8.5u ng=1 as=11.2p ad=11.2p ps=56.8u pd=56.8u
XMcopy2n N2 D2 VDDL VDDA sg13_lv_pmos w=28u l=8.5u ng=1 as=11.2p ad=11.2p ps=56.8u pd=56.8u

* nMOS copies, 4u x 40u stacks for the mirror offset, cascoded
* The cascode bias diodes and cascodes are twice as wide too, so VCN still holds each
* copy at its diode's V_DS.
XMdiode1a N1 N1 N1M1 VSSA sg13_lv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u  $ 160 um2 a stack
XMdiode1b N1M1 N1 N1M2 VSSA sg13_lv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMdiode1c N1M2 N1 N1M3 VSSA sg13_lv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMdiode1d N1M3 N1 VSSA VSSA sg13_lv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMsinkcas1 J1 VCN K1 VSSA sg13_lv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u  $ holds V_DS at the diode's
XMsink1a K1 N1 K1M1 VSSA sg13_lv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMsink1b K1M1 N1 K1M2 VSSA sg13_lv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMsink1c K1M2 N1 K1M3 VSSA sg13_lv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMsink1d K1M3 N1 VSSA VSSA sg13_lv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMdiode2a N2 N2 N2M1 VSSA sg13_lv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMdiode2b N2M1 N2 N2M2 VSSA sg13_lv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMdiode2c N2M2 N2 N2M3 VSSA sg13_lv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMdiode2d N2M3 N2 VSSA VSSA sg13_lv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMsinkcas2 J2 VCN K2 VSSA sg13_lv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
XMsink2a K2 N2 K2M1 VSSA sg13_lv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMsink2b K2M1 N2 K2M2 VSSA sg13_lv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMsink2c K2M2 N2 K2M3 VSSA sg13_lv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMsink2d K2M3 N2 VSSA VSSA sg13_lv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* rectifier: J1 carries (I1 - I2)+, J2 carries (I2 - I1)+, each mirrored 1:10 onto CMP
XMrect1 J1 J1 VDDL VDDA sg13_lv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ one unit
XMout1 CMP J1 VDDL VDDA sg13_lv_pmos w=1u l=4u ng=1 m=10 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ ten units onto CMP
XMrect2 J2 J2 VDDL VDDA sg13_lv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ one unit
XMout2 CMP J2 VDDL VDDA sg13_lv_pmos w=1u l=4u ng=1 m=10 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ ten units onto CMP

* threshold, four VBN units against 10 abs(I1 - I2)
* Five tail units put theta near 0.8 of the four-unit stage's, which evens the
* margins to the dark peak at 85 C and to the rest offset at -40 C. Four units
* against ten give theta as one against 2.5 did, with half the sink's spread.
XMthreshold CMPB VBN VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 m=4 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ four VBN units, I_th
XMthresholdcas CMP VCN CMPB VSSA sg13_lv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u  $ at the copies' cascode density

* tail held up in power-down
* With TAIL at VSSA the pair's channels are inverted in power-down, and as TAIL
* rises at the release their gate charge pushed the receptors 0.46 V above VDDA.
XMtailpd VDDA PD TAIL VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u  $ minimum: only holds TAIL

* power-down: CMP low makes E low
XMpdtop CMP PD PDMID VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u  $ series pair: leaks little onto CMP
XMpdbottom PDMID PD VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u

* first buffer stage, pull-down starved to one VBN unit
* CMP moves slowly near the trip point, so this stage alone sees its crowbar current.
XMfirstp S1 CMP VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u  $ minimum, L 0.5u: little crowbar
XMfirstn S1 CMP STARVE VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u  $ minimum
XMstarve STARVE VBN VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ VBN unit: starves the first stage

* output inverters
XMep E S1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u  $ drives 600 fF within 0.2 us
XMen E S1 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u  $ minimum
XMs2p S2 S1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u  $ minimum, L 0.5u
XMs2n S2 S1 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u  $ minimum
XMebp EB S2 VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u  $ drives 360 fF within 0.2 us
XMebn EB S2 EBS VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u  $ minimum

* EB's fall is starved
* EB drives the OFF detector's coupling capacitor, whose far plate Y rests at VSSA.
* A fast fall pushed Y to -0.9 V and forward-biased the OFF sink's drain junction.
* Falling over about 10 us, EB moves Y only as far as the reversed sink needs to carry
* the coupled current.
XMebstarve EBS VBN VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 m=4 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ four VBN units, 40 nA

Xwires VSSA TAIL D1 D2 N1 N2 J1 J2 CMP S1 S2 E EB ue_edge_wires
.ends
