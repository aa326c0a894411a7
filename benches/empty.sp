CALB start-up from an empty output at 50 and 400 mV input
.param vin=0.05 iload=20u istep=20u tstep=1
.include spice/calb_boost.spice
.include benches/board.spice
.include benches/solver.spice
.ic v(vout)=0 v(vesr)=0

.control
save v(vdd) i(l1) v(vout) xdut.ng
set wr_singlescale
set wr_vecnames

* the current must stay bounded while the output is below the comparator's headroom
foreach millivolts 50 400
  alter vgen dc = $millivolts*1m
  tran 0.1u 200u 0 1u
  meas tran vout_end find v(vout) at=200u
  echo "vout_end_{$millivolts}mv = $&vout_end"
  wrdata waves_{$millivolts}mv.txt v(vdd) i(l1) v(xdut.ng)
end
.endc
.end
