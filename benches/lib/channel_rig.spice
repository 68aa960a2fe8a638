* Channel rig: supply, host pins, wake-up sequencer and output ammeters around ue_channel.
* The deck sets t_release (power-down release) and adds its own scene on PHA, PHB, PHC.

* analog supply, read by i(vdda)
Vdda vdda 0 {vdd}

* host pins
* PD and the clock come from host logic on the logic supply through 1 kOhm.
Xhost iref 0 ue_host_iref iref=10n
Vpd pd_src 0 pwl(0 {vddd} {t_release} {vddd} {t_release+20n} 0)
Rpd pd_src pd 1k
* The deck sets clk_cycles: the clock stops once VALID is up (80 cycles), which
* the sequencer holds, because each clock edge costs the whole channel about 20
* time points.
Vclk clk_src 0 pulse(0 {vddd} 2.5u 20n 20n 4.98u 10u {clk_cycles})
Rclk clk_src clk 1k
Cclk clk 0 5f

Xch vdda 0 pd iref pha phb phc rst_pr en_det mr ml sr sl ue_channel

* stack charge returns to ground through the ammeters
Vsr sr 0 0
Vsl sl 0 0

Xseq clk pd mr ml rst_pr en_det valid mot_r mot_l ue_seq_harness
Cmot_r mot_r 0 20f
Cmot_l mot_l 0 20f
Cvalid valid 0 20f
