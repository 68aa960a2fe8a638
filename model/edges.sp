Umbraedge channel or its model: two 40 % edges, bright then dark, from an awake start
* model/run.tcl fills in the corner, the channel (transistors or model) and the scene.
* The scene's receptors in the order PHC PHB PHA make both edges move to the left.
.include @HEADER@
.include @LIB@
.include @DUT@
.param ibg=@IBG@ transit=@TRANSIT@
.param te1=@TE1@ te2=@TE2@ t_stop=@TSTOP@

* awake from the operating point: PD and RST_PR low, EN_DET high through 1 kOhm
Vdda vdda 0 {vdd}
Xhost iref 0 ue_host_iref iref=10n
Vlow low 0 0
Vhigh high 0 {vddd}
Rpd low pd 1k
Rrst low rst_pr 1k
Ren high en_det 1k

Xch vdda 0 pd iref pha phb phc rst_pr en_det mr ml sr sl @CHANNEL@

* stack charge to ground through the ammeters, the sequencer's inputs on MR and ML
Vsr sr 0 0
Vsl sl 0 0
Cmr mr 0 5f
Cml ml 0 5f

Xscene @PINS@ 0 ue_scene4 ibg={ibg} con=0.4 transit={transit} te1={te1} te2={te2} te3=1 te4=2

.tran @TSTEP@ @TSTOP@ 0 @TMAX@
.control
save i(vsr) i(vsl) v(mr) v(ml)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata chan.dat v(mr) v(ml) i(vsr) i(vsl)
.endc
.end
