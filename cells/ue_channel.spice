* ue_channel: analog top of one motion channel
.include ue_core.spice
.include wires/ue_channel_wires.spice

.subckt ue_channel VDDA VSSA PD IREF PHA PHB PHC RST_PR EN_DET MR ML SR SL
Xbias VDDA VSSA IREF PD VBN VBP VBN_ON VBN_OFF VBP_M ue_bias

* receptors on one reset bus
XprA VDDA VSSA PHA RST_PR EQ VBN ue_pr
XprB VDDA VSSA PHB RST_PR EQ VBN ue_pr
XprC VDDA VSSA PHC RST_PR EQ VBN ue_pr

* edge stages
* The third input is a dummy gate, so that A and C carry the same gate load as B.
Xedge_ab VDDA VSSA PD PHA PHB PHC E_AB EB_AB VBN VBP ue_edge
Xedge_bc VDDA VSSA PD PHB PHC PHA E_BC EB_BC VBN VBP ue_edge

Xcore E_AB EB_AB E_BC EB_BC M_R M_L MR ML SR SL EN_DET VBN_ON VBN_OFF VBP_M VDDA VSSA ue_core

Xwires PHA PHB PHC EQ E_AB EB_AB E_BC EB_BC VBN VBP VBN_ON VBN_OFF VBP_M RST_PR EN_DET PD VSSA ue_channel_wires
.ends ue_channel
