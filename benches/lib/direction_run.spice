* Four-edge run: bright A to C, dark A to C, bright C to A, dark C to A
* The deck sets te1 .. te4 and its .tran; this writes the waveforms and the edge
* list that meas/direction.tcl reads.
.csparam te1={te1}
.csparam te2={te2}
.csparam te3={te3}
.csparam te4={te4}

.control
save i(vsr) i(vsl) v(mot_r) v(mot_l) v(valid) v(mr) v(ml) v(xch.xcore.y_ab) v(xch.xcore.y_bc)
run
set wr_singlescale
set wr_vecnames
wrdata chan.dat v(mot_r) v(mot_l) i(vsr) i(vsl) v(valid) v(mr) v(ml)
echo "$&te1 R bright" > edges.dat
echo "$&te2 R dark" >> edges.dat
echo "$&te3 L bright" >> edges.dat
echo "$&te4 L dark" >> edges.dat

* lowest Y of the two OFF detectors, wake-up included
meas tran y_ab_min min v(xch.xcore.y_ab)
meas tran y_bc_min min v(xch.xcore.y_bc)
let y_min_v = min(y_ab_min, y_bc_min)
echo "y_min_v = $&y_min_v"
.endc
