# Real-number model

`calb_model` steps through the converter's phases with closed-form inductor ramps. Every stretch of conduction has a fixed drive voltage and loop resistance, so the inductor current is an exponential toward drive/R, and its charge and the integral of its square come from the same closed form. The generator's terminal energy, the output charge, the load energy and the rail energy are summed stretch by stretch.

## Phases

| Phase | Drive | Loop resistance | Ends at |
|---|---|---|---|
| On | VIN | generator, DCR, LX and PGND metal, nfet | T_ON, or the current-limit trip plus its delay |
| Off, body diode | VIN - VOUT - diode drop | generator, DCR, LX and VOUT metal, ESR | the pfet closing (LXHI and the driver) |
| Off, pfet | VIN - VOUT | the same with the pfet | zero current less the comparator's early offset, plus its delay, or the pfet bound (T_ON/3) |
| Off, tail | VIN - VOUT - diode drop | as above | zero current |
| Reverse tail | VIN + diode drop | generator, DCR, LX and PGND metal | zero current, T_OFF, or the end of the burst |
| Rest | none | none | T_OFF after the on phase, and EN high |

A late opening leaves a reverse current. It returns through the nfet's body diode until T_OFF has passed, and if EN is still high the next on phase starts from it, so the nfet carries it and nothing is lost in a diode. At the end of a burst the diode returns what is left. VOUT here is the capacitor's plate voltage less the ESR drop of the load. The feedback comparator compares VOUT/2 with its two thresholds. EN rises one comparator delay after the output falls to the lower threshold, and falls one delay after it passes the upper one within an off phase. A falling EN never cuts an on phase. Each on phase draws its gate and timer charge and the current-limit comparator's enabled current from the rail, and each off phase draws the pfet gate charge and the armed zero-current comparator's current from the output. The rail's idle current and the output's quiescent current flow all the time.

## Parameters

The defaults are the architecture's budgets. The model bench (`make model`) measures them at the corner with the block decks of `benches/` and passes them as plusargs, for example `+t_on=7.85e-6`. All values are in SI units.

| Plusarg | Quantity | Block deck |
|---|---|---|
| t_on, t_off | on and off timers | model_timer |
| r_nfet, r_pfet | switch on-resistances behind the driver | switches |
| i_limit, t_limit | static trip and delay of the current limit, NG included | model_limit, model_driver |
| v_zc, t_zc | early offset and delay of the zero-current comparator, PG included | model_zcd, model_driver |
| t_close | body diode time before the pfet closes | model_zcd, model_driver |
| fb_low, fb_high, t_fb | thresholds at FB and delay of the feedback comparator | model_fbc |
| i_idle, i_quiescent | rail and output currents with no switching | model_idle |
| q_rail, i_clc | rail charge per pulse, current-limit comparator current while enabled | model_timer, model_driver, model_limit |
| q_out, i_arm | output charge per pulse, armed comparator current | model_driver, model_zcd |

## Testbench

`calb_model_tb` runs an efficiency map over 50 to 400 mV and 1 to 100 uA from a 1.15 V pre-charge, taking each point over the whole regulation cycles from the first valley to the third, and two start-ups from an empty output at 50 and 400 mV with 20 uA. It fails when a start-up does not reach its upper threshold, when a regulating point's valley leaves 1.152 to 1.248 V, when an efficiency leaves 0 to 100 %, or when a point of the map does not regulate. It prints the efficiency and valley at 100 mV and 50 uA, the largest reverse current at a pfet opening over every point of the map, whether it regulates or not (`model_reverse_ma`) and the number of failed checks (`model_failures`), and exits with an error when that number is not zero. The model bench judges the last two as rows, so a model that fails its checks is still reported figure by figure. `make model-tb` runs it with the default parameters. The circuit does not share the model's start-up at 50 mV: at tt with a 50 mV input it fails to start from an empty output, since its output stops rising below 1 V, where calb_zcd has no headroom (`signoff/pending`).
