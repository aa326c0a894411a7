* run to the chosen valley and write the waveforms for benches/measure.py
.include benches/solver.spice
.include benches/stop.spice
.tran 1u {tstop} 0 {maxstep}
.control
save v(vout) v(vesr) v(vdd) v(vin) v(lx) i(vrail) i(vgen) i(vload) i(l1) xdut.en xdut.bias_ok xdut.ng xdut.pg bench_valleys

* bias up and the first burst under way, then each valley: EN falls and rises again
stop when v(xdut.bias_ok) > 0.9
run
let level = 0.5*v(vdd)[length(v(vdd)) - 1]
let valleys = v(bench_valleys)[0]
delete all
stop when v(xdut.en) > $&level
resume
let valley = 0
while valley < valleys
  delete all
  stop when v(xdut.en) < $&level
  resume
  delete all
  stop when v(xdut.en) > $&level
  resume
  let valley = valley + 1
end

* on past the valley until the next pulse has lifted the output
let t_end = time[length(time) - 1] + 25u
delete all
stop when time > $&t_end
resume

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout) v(vesr) v(vdd) v(vin) v(lx) i(vrail) i(vgen) i(vload) i(l1) v(xdut.en) v(xdut.bias_ok) v(xdut.ng) v(xdut.pg)
rusage traniter > usage.txt
rusage tranpoints >> usage.txt
rusage trantime >> usage.txt
.endc
