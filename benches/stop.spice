* ends the run 25 us after a valley of the output, once the first burst is over
* the instruments below sit on spare nodes and load the converter with their inputs only
* valleys counts the valleys to wait for, a whole regulation cycle at the typical corner, the first valley elsewhere
.param valleys = {(vdd == 1.8 && MC_MM_SWITCH == 0) ? 2 : 1}

abench_in [xdut.en xdut.bias_ok] [en_d bias_ok_d] bench_adc
.model bench_adc adc_bridge(in_low=0.6 in_high=1.0)
abench_one one_d bench_one
.model bench_one d_pullup
abench_en en_d en_b_d bench_inv
abench_bias bias_ok_d bias_low_d bench_inv
.model bench_inv d_inverter

* first burst over at the first fall of EN after BIAS_OK
abench_burst one_d en_b_d null bias_low_d burst_d burst_b_d bench_dff
.model bench_dff d_dff

* valleys are the rises of EN after that
abench_count0 one_d en_d null burst_b_d count0_d count0_b_d bench_toggle
abench_count1 one_d count0_b_d null burst_b_d count1_d count1_b_d bench_toggle
.model bench_toggle d_tff
abench_late0 count0_d late0_d bench_late
abench_late1 count1_d late1_d bench_late
.model bench_late d_buffer(rise_delay=25u fall_delay=1n)
abench_out [late0_d late1_d] [late0 late1] bench_dac
.model bench_dac dac_bridge(out_low=0 out_high=1)
rbench_late0 late0 0 1meg
rbench_late1 late1 0 1meg
bbench_done done 0 v = {valleys} > 1.5 ? v(late1) : v(late0)
rbench_done done 0 1meg
