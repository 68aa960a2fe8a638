* ue_channel_wires: estimated wire loads of the channel's own nets, until it is drawn
.subckt ue_channel_wires PHA PHB PHC EQ E_AB EB_AB E_BC EB_BC VBN VBP VBN_ON VBN_OFF VBP_M RST_PR EN_DET PD VSSA
* receptor outputs
* Equal routes from each photodiode to its receptor and edge-stage gates.
CwPHA PHA VSSA 8f
CwPHB PHB VSSA 8f
CwPHC PHC VSSA 8f
CwEQ EQ VSSA 10f

* edge outputs into the core
CwE_AB E_AB VSSA 10f
CwEB_AB EB_AB VSSA 10f
CwE_BC E_BC VSSA 10f
CwEB_BC EB_BC VSSA 10f

* bias lines across the channel
CwVBN VBN VSSA 20f
CwVBP VBP VSSA 20f
CwVBN_ON VBN_ON VSSA 15f
CwVBN_OFF VBN_OFF VSSA 15f
CwVBP_M VBP_M VSSA 15f

* control lines
CwRST RST_PR VSSA 15f
CwEN EN_DET VSSA 15f
CwPD PD VSSA 15f
.ends ue_channel_wires
