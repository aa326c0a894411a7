* run to the chosen valley and write the waveforms for benches/measure.py
.include benches/solver.spice
.tran 1u {tstop} 0 {maxstep}
.control
save v(vout) v(vesr) v(vdd) v(vin) v(lx) i(vrail) i(vgen) i(vload) i(l1) xdut.en xdut.bias_ok xdut.ng xdut.pg v(done)
stop when v(done) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout) v(vesr) v(vdd) v(vin) v(lx) i(vrail) i(vgen) i(vload) i(l1) v(xdut.en) v(xdut.bias_ok) v(xdut.ng) v(xdut.pg)
rusage traniter > usage.txt
rusage tranpoints >> usage.txt
.endc
