core_pair: a right and a left edge through the drawn core, 100 us transit
.include ../cells/ue_core.spice
.include ../cells/ue_bias.spice
.include lib/bench.spice

.param transit=100u

* supply and bias from ue_bias, IREF sunk by the host
Vdd vdda 0 {vdd}
Xhost iref 0 ue_host_iref iref=10n
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xbias vdda 0 iref pd vbn vbp vbn_on vbn_off vbp_m ue_bias

* VBN and VBP feed the receptors and edge stages: their wires as estimated in the
* channel, and the gates of the VBN devices there (about 100 um2 in two edge stages
* and three receptors) at a depletion capacitance of about 3 fF/um2
Cw_vbn vbn 0 20f
Cg_vbn vbn 0 300f
Cw_vbp vbp vdda 20f

* enable
Ven en_drive 0 pwl(0 0 20u 0 20.02u {vdd})
Ren en_drive en 1k

* edge-stage stand-ins: kit inverters fed through 10k, 1 us edges, EB's fall starved
* as in the edge stage

* right edge: E_AB high 200u .. 300u, E_BC from 302u to 402u
* left edge: E_BC high 1200u .. 1300u, E_AB from 1302u to 1402u
* The far stage rises 2 us after the near one falls: edges at the same instant
* stall the solver with ue_bias in the deck. Ramps start half a microsecond off
* the whole, as in the block benches: on whole microseconds a run at typical stalled.
Vab ab_in 0 pwl(0 {vdd} 200.5u {vdd} 201.5u 0 {200.5u+transit} 0 {201.5u+transit} {vdd}
+ {1202.5u+transit} {vdd} {1203.5u+transit} 0 {1202.5u+2*transit} 0 {1203.5u+2*transit} {vdd})
Vbc bc_in 0 pwl(0 {vdd} {202.5u+transit} {vdd} {203.5u+transit} 0 {202.5u+2*transit} 0 {203.5u+2*transit} {vdd}
+ 1200.5u {vdd} 1201.5u 0 {1200.5u+transit} 0 {1201.5u+transit} {vdd})
Xdrv_ab vdda ab_in e_ab drive rsrc=10k
Xdrv_abb vdda e_ab eb_ab vbn drive_eb rsrc=10k
Xdrv_bc vdda bc_in e_bc drive rsrc=10k
Xdrv_bcb vdda e_bc eb_bc vbn drive_eb rsrc=10k

Xcore e_ab eb_ab e_bc eb_bc m_r m_l mr ml sr sl en vbn_on vbn_off vbp_m vdda 0 ue_core

* stack charge to ground through the ammeters
Vsr sr 0 0
Vsl sl 0 0

* MR and ML loads, a logic input each
Xl_r vdda mr logic_in
Xl_l vdda ml logic_in

* The step is held to 0.1 us: with 0.25 us the solver stalled on a rising E at
* -40 C, naming IREF, on the schematic as well as the extracted core.
.tran 0.2u 2200u 0 0.1u

.control
run
meas tran qr1 integ i(Vsr) from=150u to=1150u
meas tran ql1 integ i(Vsl) from=150u to=1150u
meas tran qr2 integ i(Vsr) from=1150u to=2200u
meas tran ql2 integ i(Vsl) from=1150u to=2200u
let q_right_pc = 1e12*qr1
let q_left_pc = 1e12*ql2
let q_pref_pc = 1e12*min(qr1, ql2)
let q_null_pc = 1e12*max(ql1, qr2)
let null_ratio = q_null_pc/q_pref_pc
print q_pref_pc null_ratio q_right_pc q_left_pc q_null_pc

* lowest Y, as EB falls at each ON-set
meas tran y_ab_min min v(xcore.y_ab)
meas tran y_bc_min min v(xcore.y_bc)
let y_min_v = min(y_ab_min, y_bc_min)
print y_min_v
.endc
.end
