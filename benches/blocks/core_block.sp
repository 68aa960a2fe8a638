core_block: the drawn core's inhibit cases, four edge-stage stand-ins
.include ../../cells/ue_core.spice
.include ../lib/bench.spice

* supplies
Vdd vdda 0 {vdd}

* bias from ue_bias, IREF sunk by the host
Xhost iref 0 ue_host_iref iref=10n
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xbias vdda 0 iref pd vbn vbp vbn_on vbn_off vbp_m ue_bias

* bias line wiring, estimated
Cw_vbn vbn 0 20f
Cw_vbp vbp vdda 20f
Cw_vbn_on vbn_on 0 20f
Cw_vbn_off vbn_off 0 20f
Cw_vbp_m vbp_m vdda 20f

* enable
Ven en_drive 0 pwl(0 0 20u 0 20.02u {vdd})
Ren en_drive en 1k

* edge-stage stand-in: kit inverter fed through 100k from 1 us ramps
* The output edges then take tens of ns, as from the edge stage. With 10k they
* were a few ns, and the solver stalled on them at typical and slow.
* The drivers switch 0.5 to 2 us apart, as two edge stages would.

* whole core, four edge-stage stand-ins
* Right edges (A to C) at 100u and 1000u, left edges (C to A) at 2000u and 3000u,
* a right edge at 20u transit at 4000u. In the second and fourth the first stage
* falls back 40 us after the second, as on a slow receptor tail with unequal
* thresholds, so only the inhibit keeps the null cell quiet.
Vc_ab c_ab_in 0 pwl(0 {vdd} 100.5u {vdd} 101.5u 0 200.5u 0 201.5u {vdd}
+ 1000.5u {vdd} 1001.5u 0 1240.5u 0 1241.5u {vdd}
+ 2100.5u {vdd} 2101.5u 0 2200.5u 0 2201.5u {vdd}
+ 3100.5u {vdd} 3101.5u 0 3200.5u 0 3201.5u {vdd}
+ 4000.5u {vdd} 4001.5u 0 4020.5u 0 4021.5u {vdd})
Vc_bc c_bc_in 0 pwl(0 {vdd} 202.5u {vdd} 203.5u 0 302.5u 0 303.5u {vdd}
+ 1102.5u {vdd} 1103.5u 0 1202.5u 0 1203.5u {vdd}
+ 2002.5u {vdd} 2003.5u 0 2102.5u 0 2103.5u {vdd}
+ 3002.5u {vdd} 3003.5u 0 3240.5u 0 3241.5u {vdd}
+ 4022.5u {vdd} 4023.5u 0 4042.5u 0 4043.5u {vdd})
Xdrv_cab vdda c_ab_in ce_ab drive
Xdrv_cabb vdda ce_ab ceb_ab vbn drive_eb
Xdrv_cbc vdda c_bc_in ce_bc drive
Xdrv_cbcb vdda ce_bc ceb_bc vbn drive_eb
Xcore ce_ab ceb_ab ce_bc ceb_bc cm_r cm_l cmr cml csr csl en vbn_on vbn_off vbp_m vdda 0 ue_core
Vcsr csr 0 0
Vcsl csl 0 0

* MR and ML loads, a logic input each
Xl_cr vdda cmr logic_in
Xl_cl vdda cml logic_in

* At -40 C the run stalled ("timestep too small") at the core's edges with the
* project's tolerances, at a different edge with each change of the bench.
.option reltol=3e-4
.tran 0.1u 4600u 0 0.1u

.control
run
* core: right and left cells on preferred and null edges
meas tran qr1 integ i(Vcsr) from=150u to=950u
meas tran ql1 integ i(Vcsl) from=150u to=950u
meas tran qr2 integ i(Vcsr) from=1050u to=1950u
meas tran ql2 integ i(Vcsl) from=1050u to=1950u
meas tran ql3 integ i(Vcsl) from=2050u to=2950u
meas tran qr3 integ i(Vcsr) from=2050u to=2950u
meas tran ql4 integ i(Vcsl) from=3050u to=3950u
meas tran qr4 integ i(Vcsr) from=3050u to=3950u
meas tran qr5 integ i(Vcsr) from=4000u to=4600u
meas tran ql5 integ i(Vcsl) from=4000u to=4600u
let core_q_pref_min_pc = 1e12*min(vecmin(qr1), min(vecmin(qr2), min(vecmin(ql3), min(vecmin(ql4), vecmin(qr5)))))
let core_q_null_max_pc = 1e12*max(vecmax(ql1), max(vecmax(ql2), max(vecmax(qr3), max(vecmax(qr4), vecmax(ql5)))))
let late_fall_null_pc = 1e12*max(vecmax(ql2), vecmax(qr4))
let core_null_ratio = core_q_null_max_pc/core_q_pref_min_pc
print core_q_pref_min_pc core_q_null_max_pc late_fall_null_pc core_null_ratio
.endc
.end
