* ue_core: detectors and correlation cells of one channel
.include ue_ondet.spice
.include ue_offdet.spice
.include ue_corr.spice

.subckt ue_core E_AB EB_AB E_BC EB_BC M_R M_L MR ML SR SL EN VBN_ON VBN_OFF VBP_M VDDA VSSA

* detectors
* Each ON-set clears the other location's live ON memory, so a null edge finds
* its memory cleared before its OFF-set comes, whatever the order in which the
* two stages fall back.
Xon_ab VDDA VSSA E_AB X_AB K_AB K_BC VBN_ON VBN_OFF EN VBP_M ue_ondet
Xon_bc VDDA VSSA E_BC X_BC K_BC K_AB VBN_ON VBN_OFF EN VBP_M ue_ondet
Xoff_ab VDDA VSSA EB_AB Y_AB VBN_OFF EN VBP_M ue_offdet
Xoff_bc VDDA VSSA EB_BC Y_BC VBN_OFF EN VBP_M ue_offdet

* correlation: right is OFF(AB) with ON(BC), left is OFF(BC) with ON(AB)
Xcorr_r VDDA VSSA X_BC Y_AB M_R SR MR VBP_M EN ue_corr
Xcorr_l VDDA VSSA X_AB Y_BC M_L SL ML VBP_M EN ue_corr
.ends ue_core
