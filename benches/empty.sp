CALB start-up from an empty output at 50 and 400 mV input
.param vin=0.05 iload=20u istep=20u tstep=1
.include spice/calb_boost.spice
.include benches/board.spice
.ic v(vout)=0 v(vesr)=0

.control
save i(l1) v(vout) xdut.ng

* the current must stay bounded while the output is below the comparator's headroom
foreach millivolts 50 400
  alter vgen dc = $millivolts*1m
  tran 0.1u 200u
  meas tran i_max max i(l1)
  meas tran i_min min i(l1)
  meas tran vout_end find v(vout) at=200u
  let ipeak = 1e3*i_max
  let reverse_peak = -1e3*i_min
  let high = v(xdut.ng) gt 0.9
  let points = length(high)
  let later = high[1,points-1]
  let earlier = high[0,points-2]
  let on_phases = mean(later gt earlier)*(points-1)
  echo "ipeak_{$millivolts}mv = $&ipeak"
  echo "reverse_peak_{$millivolts}mv = $&reverse_peak"
  echo "vout_end_{$millivolts}mv = $&vout_end"
  echo "on_phases_{$millivolts}mv = $&on_phases"
end
.endc
.end
