Photoreceptor block bench: load V_SG, reset leakage, wake-up settling
* Receptors A, B, C on one EQ bus, loaded by both edge stages as in the channel.
* Power-down and dark until 50 us, then bias and light (A 140 pA, B and C 60 pA),
* RST high from 70 us to 170 us, as ue_seq drives it. A second set has no reset
* sink (its gate held off), so its reset only joins the nodes, and shows how slowly
* a receptor falls from its dark level. Two more receptors give V_SG at 1.4 nA
* and the reset leakage out of PH.

Vdd vdda 0 {vdd}
Vddpr vddpr 0 {vdd}

* bias references (stand-in for ue_bias), clamped in power-down
Irefn vdda vbn pwl(0 0 50u 0 50.02u 10n)
Rrefn vdda vbn 100G
XMrefn vbn vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMpdn vbn pd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
Irefp vbp 0 pwl(0 0 50u 0 50.02u 10n)
Rrefp vbp 0 100G
XMrefp vbp vbp vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMpdp vbp pdb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* power-down and reset drive, 20 ns edges through 1 kOhm
Vpd pdsrc 0 pwl(0 {vdd} 50u {vdd} 50.02u 0)
Rpd pdsrc pd 1k
Vpdb pdbsrc 0 pwl(0 0 50u 0 50.02u {vdd})
Rpdb pdbsrc pdb 1k
Vrst rstsrc 0 pwl(0 0 70u 0 70.02u {vdd} 170u {vdd} 170.02u 0)
Rrst rstsrc rst 1k
Vrstlow rstlowsrc 0 0
Rrstlow rstlowsrc rstlow 1k

* receptors A, B, C with photodiodes
Xpra vddpr 0 pha rst eq vbn ue_pr
Xprb vddpr 0 phb rst eq vbn ue_pr
Xprc vddpr 0 phc rst eq vbn ue_pr
Cpda pha 0 100f
Cpdb phb 0 100f
Cpdc phc 0 100f
Bdka pha 0 I=1e-13*pwr(2,(temper-27)/8)
Bdkb phb 0 I=1e-13*pwr(2,(temper-27)/8)
Bdkc phc 0 I=1e-13*pwr(2,(temper-27)/8)
Ipha pha 0 pwl(0 0 50u 0 50.02u 140p)
Iphb phb 0 pwl(0 0 50u 0 50.02u 60p)
Iphc phc 0 pwl(0 0 50u 0 50.02u 60p)

* the same receptors with no reset sink
* Their sink's gate sits 0.3 V below VSSA, so it is off even at fast, 85 C.
Vsinkoff vbnoff 0 -0.3
Xpra2 vdda 0 pha2 rst eq2 vbnoff ue_pr
Xprb2 vdda 0 phb2 rst eq2 vbnoff ue_pr
Xprc2 vdda 0 phc2 rst eq2 vbnoff ue_pr
Cpda2 pha2 0 100f
Cpdb2 phb2 0 100f
Cpdc2 phc2 0 100f
Bdka2 pha2 0 I=1e-13*pwr(2,(temper-27)/8)
Bdkb2 phb2 0 I=1e-13*pwr(2,(temper-27)/8)
Bdkc2 phc2 0 I=1e-13*pwr(2,(temper-27)/8)
Ipha2 pha2 0 pwl(0 0 50u 0 50.02u 140p)
Iphb2 phb2 0 pwl(0 0 50u 0 50.02u 60p)
Iphc2 phc2 0 pwl(0 0 50u 0 50.02u 60p)
Xab2 vdda 0 pd pha2 phb2 phc2 eab2 ebab2 vbn vbp ue_edge
Xbc2 vdda 0 pd phb2 phc2 pha2 ebc2 ebbc2 vbn vbp ue_edge

* edge stages as gate load
Xab vdda 0 pd pha phb phc eab ebab vbn vbp ue_edge
Xbc vdda 0 pd phb phc pha ebc ebbc vbn vbp ue_edge
XCeab eab xab cap_cmim w=11.5u l=11.5u
XCebab ebab yab cap_cmim w=10u l=10u
XMxab xab vdda 0 0 sg13_lv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMyab yab vdda 0 0 sg13_lv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XCebc ebc xbc cap_cmim w=11.5u l=11.5u
XCebbc ebbc ybc cap_cmim w=10u l=10u
XMxbc xbc vdda 0 0 sg13_lv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMybc ybc vdda 0 0 sg13_lv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* receptor at 1.4 nA
Xprhi vdda 0 phhi rstlow eqhi vbn ue_pr
Cpdhi phhi 0 100f
Bdkhi phhi 0 I=1e-13*pwr(2,(temper-27)/8)
Iphhi phhi 0 1.4n

* reset leakage at 60 pA, RST low
* Both copies have PH held at the operating point of the reference; the first has EQ
* at VSSA, the second has EQ held at the same voltage, so its switch has no V_DS. The difference of the
* currents that hold PH is what leaves PH through the off switch.
Xprref vdda 0 phref rstlow eqref vbn ue_pr
Cpdref phref 0 100f
Bdkref phref 0 I=1e-13*pwr(2,(temper-27)/8)
Iphref phref 0 60p
Eleak1 hold1 0 phref 0 1
Vhold1 hold1 phleak1 0
Xprleak1 vdda 0 phleak1 rstlow 0 vbn ue_pr
Eleak2 hold2 0 phref 0 1
Vhold2 hold2 phleak2 0
Eleak3 eqleak2 0 phref 0 1
Xprleak2 vdda 0 phleak2 rstlow eqleak2 vbn ue_pr

.tran 0.2u 3.65m
.save v(vdda) v(pha) v(phb) v(phc) v(phb2) v(phhi) v(eq) i(vddpr) i(vhold1) i(vhold2)

.control
run
let vsup = mean(v(vdda))

* power-down current of one receptor, dark, RST low
meas tran ipd avg i(vddpr) from=20u to=50u
let ipd_na = -1e9*ipd/3
echo "ipd_na = $&ipd_na"

* settling of B after release at 170 us, with and without the reset sink
meas tran vbfinal find v(phb) at=3.65m
meas tran vbearly find v(phb) at=3.15m
let verr = abs(v(phb) - vbfinal)
meas tran tlast when verr=2m fall=last from=170u
let settle_b_us = 1e6*(tlast - 170u)
let drift_b_mv = 1000*abs(vbfinal - vbearly)
echo "settle_b_us = $&settle_b_us"
echo "drift_b_mv = $&drift_b_mv"
meas tran vb2final find v(phb2) at=3.65m
let verr2 = abs(v(phb2) - vb2final)
meas tran tlast2 when verr2=2m fall=last from=170u
let settle_b_nosink_us = 1e6*(tlast2 - 170u)
echo "settle_b_nosink_us = $&settle_b_nosink_us"

* load V_SG
let vsg_60p_mv = 1000*(vsup - vbfinal)
meas tran vhi find v(phhi) at=3.65m
let vsg_1n4_mv = 1000*(vsup - vhi)
echo "vsg_60p_mv = $&vsg_60p_mv"
echo "vsg_1n4_mv = $&vsg_1n4_mv"

* reset leakage out of PH through the off switch, RST low
let ileak = i(vhold2) - i(vhold1)
meas tran leak avg ileak from=3.4m to=3.65m
let leak_pa = -1e12*leak
echo "leak_pa = $&leak_pa"
.endc
.end
