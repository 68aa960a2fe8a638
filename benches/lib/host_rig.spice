* Host rig without the sequencer: supply, IREF, and PD, RST_PR and EN_DET from the
* host's logic through 1 kOhm at the times at which ue_seq drives them; MR and ML
* each loaded by a logic input's pin and wiring. The deck adds its own scene on PHA,
* PHB, PHC.

* analog supply, read by i(vdda)
Vdda vdda 0 {vdd}

* host pins
Xhost iref 0 ue_host_iref iref=10n
Vpd pd_src 0 pwl(0 {vddd} {t_release} {vddd} {t_release+20n} 0)
Rpd pd_src pd 1k
Vrst rst_src 0 pwl(0 0 {t_reset} 0 {t_reset+20n} {vddd} {t_settle} {vddd} {t_settle+20n} 0)
Rrst rst_src rst_pr 1k
Ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable+20n} {vddd})
Ren en_src en_det 1k

Xch vdda 0 pd iref pha phb phc rst_pr en_det mr ml sr sl ue_channel

* stack charge returns to ground through the ammeters
Vsr sr 0 0
Vsl sl 0 0

* sequencer's input pins on MR and ML
Cmr mr 0 5f
Cml ml 0 5f
