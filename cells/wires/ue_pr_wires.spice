* ue_pr estimated wire loads
.subckt ue_pr_wires VSSA PH EQ RSTB
Cph PH VSSA 4f
Ceq EQ VSSA 3f
Crstb RSTB VSSA 1f
.ends
