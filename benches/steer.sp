calb_steer steering latch block bench with bias and oscillator core

* a detector of calb_osc_core can settle latched when one solver step spans a RUN edge, and longer
* steps read the blanking short, so the step is held to 4 ns and the error control is tightened
.option reltol=1e-4

* rail
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
crail vdd 0 100n
vhalf half 0 {vdd/2}

xbias vdd 0 ib_fbc ib_clc ib_zcd ib_osc bias_ok calb_bias
xosc vdd 0 ib_osc run_on run_off p_on done_on done_off done_pfet calb_osc_core
xsteer vdd 0 en zc lxhi ilim done_on done_off done_pfet bias_ok run_on run_off arm clc_on n_on p_on damp calb_steer

* comparator bias inputs
xfbc ib_fbc ib_fbc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xclc ib_clc ib_clc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xzcd ib_zcd ib_zcd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4

* loads of the zcd arm gates, the clc enable and the driver input inverters
carm arm 0 10f
cclc clc_on 0 5f
cnon n_on 0 20f
cpon p_on 0 20f
cdamp damp 0 20f

* stimulus through 1 kohm with 1 ns edges
* en, lxhi and ilim high from 0 to 9 us while bias_ok is low, following the rail
* normal pulse at 90 us, with zc at arm while lx is low, then lxhi and a zc after done_off,
* the next on phase with en falling in it, and a starved off phase
* zc glitch of 3 ns between two lxhi pulses at 110 us
* ilim high from the start of the on phase at 120 us, which then ends at the blanking
* lxhi held for 5 us from 131.5 us, so only the pfet timer opens the pfet
* zc ahead of done_off at 141.6 us, so the next on phase waits for done_off
* zc is ignored for the first 40 ns or so of an off phase while the zcd settles, so every zc here comes later
ven ens 0 pwl(0 0 9u {0.9*vdd} 9.001u 0
+ 90u 0 90.001u {vdd} 92.5u {vdd} 92.501u 0
+ 110u 0 110.001u {vdd} 112.3u {vdd} 112.301u 0
+ 120u 0 120.001u {vdd} 120.1u {vdd} 120.101u 0
+ 130u 0 130.001u {vdd} 132u {vdd} 132.001u 0
+ 140u 0 140.001u {vdd} 142u {vdd} 142.001u 0)
ren ens en 1k
vilim ilims 0 pwl(0 0 9u {0.9*vdd} 9.001u 0
+ 91.5u 0 91.501u {vdd} 91.53u {vdd} 91.531u 0
+ 111.5u 0 111.501u {vdd} 111.53u {vdd} 111.531u 0
+ 113.5u 0 113.501u {vdd} 113.53u {vdd} 113.531u 0
+ 119.5u 0 119.501u {vdd} 120.5u {vdd} 120.501u 0
+ 131.5u 0 131.501u {vdd} 131.53u {vdd} 131.531u 0
+ 141.5u 0 141.501u {vdd} 141.53u {vdd} 141.531u 0
+ 143.2u 0 143.201u {vdd} 143.23u {vdd} 143.231u 0)
rilim ilims ilim 1k
vlxhi lxhis 0 pwl(0 0 9u {0.9*vdd} 9.001u 0
+ 91.54u 0 91.541u {vdd} 92.1u {vdd} 92.101u 0
+ 111.54u 0 111.541u {vdd} 111.8u {vdd} 111.801u 0
+ 111.806u 0 111.807u {vdd} 112u {vdd} 112.001u 0
+ 131.54u 0 131.541u {vdd} 136.54u {vdd} 136.541u 0
+ 141.54u 0 141.541u {vdd} 141.59u {vdd} 141.591u 0)
rlxhi lxhis lxhi 1k
vzc zcs 0 pwl(0 0
+ 91u 0 91.001u {vdd} 91.53u {vdd} 91.531u 0
+ 92.101u 0 92.102u {vdd} 92.15u {vdd} 92.151u 0
+ 92.5u 0 92.501u {vdd} 106u {vdd} 106.001u 0
+ 111u 0 111.001u {vdd} 111.53u {vdd} 111.531u 0
+ 111.801u 0 111.802u {vdd} 111.803u {vdd} 111.804u 0
+ 112.001u 0 112.002u {vdd} 112.05u {vdd} 112.051u 0
+ 113u 0 113.001u {vdd} 114.5u {vdd} 114.501u 0
+ 119.5u 0 119.501u {vdd} 121u {vdd} 121.001u 0
+ 131u 0 131.001u {vdd} 131.53u {vdd} 131.531u 0
+ 141u 0 141.001u {vdd} 141.53u {vdd} 141.531u 0
+ 141.591u 0 141.592u {vdd} 142u {vdd} 142.001u 0
+ 142.7u 0 142.701u {vdd} 144.2u {vdd} 144.201u 0)
rzc zcs zc 1k

.control
set num_threads=1
save v(vdd) v(half) v(en) v(zc) v(lxhi) v(ilim) v(bias_ok) v(run_on) v(run_off) v(arm) v(n_on) v(p_on) v(damp) v(done_on) v(done_off) v(done_pfet) v(xsteer.armed)
tran 4n 150u

let level = mean(v(half))
let n = length(time)

* nothing may switch while bias_ok is low, with en, lxhi and ilim high, judged once the rail can drive a gate
meas tran bias_up when v(bias_ok)=$&level rise=1
meas tran rail_up when v(vdd)=0.8 rise=1
let hold_end = 9e-6
meas tran n_on_idle max v(n_on) from=$&rail_up to=$&hold_end
meas tran p_on_idle max v(p_on) from=$&rail_up to=$&hold_end
meas tran run_on_idle max v(run_on) from=$&rail_up to=$&hold_end
meas tran run_off_idle max v(run_off) from=$&rail_up to=$&hold_end
let bias_ok_us = bias_up*1e6
let pass_bias_low = (n_on_idle lt 0.1) * (p_on_idle lt 0.1) * (run_on_idle lt 0.1) * (run_off_idle lt 0.1) * (bias_up gt hold_end)

* edges of n_on, p_on and run_off as 0 or 1 per point, with the time of each later point
let n_high = v(n_on) gt level
let p_high = v(p_on) gt level
let off_high = v(run_off) gt level
let t_late = time[1,n-1]
let n_rise = n_high[1,n-1] gt n_high[0,n-2]
let p_rise = p_high[1,n-1] gt p_high[0,n-2]
let both = (v(run_on) gt level) * off_high

* on phases shorter than 1 us, the blanking sequence at 120 us excepted
let k = 1
let start = 0
let short_on = 0
let on_phases = 0
while k lt n
  if n_high[k] gt n_high[k-1]
    let start = time[k]
    let on_phases = on_phases + 1
  end
  if n_high[k] lt n_high[k-1]
    if time[k] - start lt 1e-6
      if (start lt 119e-6) or (start gt 122e-6)
        let short_on = short_on + 1
      end
    end
  end
  let k = k + 1
end
let overlap = mean(both)*n

* normal pulse at 90 us
meas tran p_close_1 when v(p_on)=$&level rise=1 td=91u
meas tran p_open_1 when v(p_on)=$&level fall=1 td=91u
meas tran done_off_1 when v(done_off)=$&level rise=1 td=91u
meas tran on_start_2 when v(n_on)=$&level rise=1 td=91.6u
meas tran on_end_2 when v(n_on)=$&level fall=1 td=92.2u
meas tran off_end_2 when v(run_off)=$&level fall=1 td=$&on_end_2
meas tran p_starved max v(p_on) from=$&on_end_2 to=$&off_end_2
meas tran damp_idle find v(damp) at=107u
let close_ns_1 = (p_close_1 - 91.5405e-6)*1e9
let open_ns_1 = (p_open_1 - 92.1015e-6)*1e9
let next_on_ns_1 = (on_start_2 - 92.1015e-6)*1e9
let t_on_masked = (on_end_2 - on_start_2)*1e6
let t_off_starved = (off_end_2 - on_end_2)*1e9
let mask1 = (t_late gt 91e-6) * (t_late lt 92e-6)
let closures_1 = mean(p_rise*mask1)*(n-1)
let pass_normal = (abs(closures_1 - 1) lt 0.5) * (close_ns_1 lt 10) * (open_ns_1 lt 10) * (next_on_ns_1 lt 20) * (done_off_1 lt 92.1e-6)
let pass_en_fall = (t_on_masked gt 4) * (on_start_2 lt 92.5e-6)
let pass_starved = (p_starved lt 0.1) * (t_off_starved lt 300) * (damp_idle gt level)

* zc glitch at 111.8 us
meas tran p_open_3 when v(p_on)=$&level fall=1 td=111.6u
meas tran on_start_4 when v(n_on)=$&level rise=1 td=111.6u
let mask3 = (t_late gt 111e-6) * (t_late lt 113.4e-6)
let closures_3 = mean(p_rise*mask3)*(n-1)
let open_ns_3 = (p_open_3 - 111.8015e-6)*1e9
let next_on_ns_3 = (on_start_4 - 111.8015e-6)*1e9
let pass_glitch = (abs(closures_3 - 1) lt 0.5) * (open_ns_3 lt 10) * (next_on_ns_3 lt 20)

* ilim held from the start of the on phase at 120 us
meas tran blank_start when v(n_on)=$&level rise=1 td=119.9u
meas tran blank_end when v(n_on)=$&level fall=1 td=119.9u
let blanking = (blank_end - blank_start)*1e9
meas tran limit_end when v(n_on)=$&level fall=1 td=91.4u
let limit_ns = (limit_end - 91.5005e-6)*1e9
let pass_limit = (blanking gt 50) * (blanking lt 100) * (limit_ns lt 10)

* pfet timer at 130 us
meas tran p_close_5 when v(p_on)=$&level rise=1 td=131u
meas tran p_open_5 when v(p_on)=$&level fall=1 td=131u
let pfet_bound = (p_open_5 - p_close_5)*1e6
let mask5 = (t_late gt 131e-6) * (t_late lt 139e-6)
let closures_5 = mean(p_rise*mask5)*(n-1)
let on_after_5 = mean(n_rise*mask5)*(n-1)
let pass_pfet_bound = (abs(closures_5 - 1) lt 0.5) * (pfet_bound gt 1.5) * (on_after_5 lt 0.5)

* zc ahead of done_off at 141.59 us, the off phase still lasts T_OFF
meas tran off_start_6 when v(run_off)=$&level rise=1 td=141.45u
meas tran off_end_6 when v(run_off)=$&level fall=1 td=141.45u
meas tran on_start_6 when v(n_on)=$&level rise=1 td=141.55u
let mask6 = (t_late gt 141e-6) * (t_late lt 142e-6)
let closures_6 = mean(p_rise*mask6)*(n-1)
let t_off_early_zc = (off_end_6 - off_start_6)*1e9
let next_on_ns_6 = (on_start_6 - off_end_6)*1e9
meas tran arm_start when v(run_off)=$&level rise=1 td=141.45u
meas tran arm_done when v(xsteer.armed)=$&level rise=1 td=141.45u
let arming = (arm_done - arm_start)*1e9
let pass_done_off = (abs(closures_6 - 1) lt 0.5) * (abs(t_off_early_zc - t_off_starved) lt 10) * (next_on_ns_6 lt 20)

let pass_all = (abs(on_phases - 8) lt 0.5)*pass_bias_low*pass_normal*pass_en_fall*pass_starved*pass_glitch*pass_limit*pass_pfet_bound*pass_done_off*(short_on lt 0.5)*(overlap lt 0.5)
echo "bias_ok_us = $&bias_ok_us"
echo "n_on_bias_low = $&n_on_idle"
echo "p_on_bias_low = $&p_on_idle"
echo "on_phases = $&on_phases"
echo "short_on_phases = $&short_on"
echo "run_overlap_points = $&overlap"
echo "p_on_close_ns = $&close_ns_1"
echo "p_on_open_ns = $&open_ns_1"
echo "next_on_ns = $&next_on_ns_1"
echo "t_on_masked_us = $&t_on_masked"
echo "t_off_starved_ns = $&t_off_starved"
echo "closures_normal = $&closures_1"
echo "closures_glitch = $&closures_3"
echo "closures_bound = $&closures_5"
echo "closures_early_zc = $&closures_6"
echo "glitch_open_ns = $&open_ns_3"
echo "blanking_ns = $&blanking"
echo "limit_delay_ns = $&limit_ns"
echo "pfet_bound_us = $&pfet_bound"
echo "t_off_early_zc_ns = $&t_off_early_zc"
echo "zc_arming_ns = $&arming"
echo "pass_bias_low = $&pass_bias_low"
echo "pass_normal = $&pass_normal"
echo "pass_en_fall = $&pass_en_fall"
echo "pass_starved = $&pass_starved"
echo "pass_glitch = $&pass_glitch"
echo "pass_limit = $&pass_limit"
echo "pass_pfet_bound = $&pass_pfet_bound"
echo "pass_done_off = $&pass_done_off"
echo "pass_all = $&pass_all"
.endc
.end
