# Design failures

Each entry names the failure as it was seen, its cause and the fix. All were seen on the schematic at tt unless a corner is named.

## Current-limit comparator

- **False trip after BIAS_OK.** In the converter, ILIM rose 10 to 25 ns into every on phase during the first microseconds after BIAS_OK, with less than 0.5 mV across the sense resistor, so each on phase was cut at the end of blanking. The pfet bias line of calb_clc carries about 6.5 pF of mirror gates and was charged by 100 nA, so it settled about 40 us after the rail ramp. Two start-up helpers now pull the bias line and the common-gate node close to their final values and switch themselves off, and the second stage output is held low for the first 27 to 48 ns of each on phase.
- **Decision branch current.** The first cut drew 14 uA (tt) to 21 uA while CLC_ON was high, about 10 % of the energy of a 50 mV pulse. The tail and load currents now come from the switched mirror, for 4.4 uA in the decision branch.

- **A lower-offset cut that was too slow.** A second cut with 16 + 16 input units of W = 8 L = 8, a preamp gain of 23 and enable switching split between drains and sources cut the offset to 0.72 mV at 3 sigma (12 samples at tt) and the enable kick to 0.1 % of CSREF, but its delay rose to 280 to 310 ns against 100 ns, and its bias node, charged from 100 nA through the larger input gates, raised ILIM during the first on phases after BIAS_OK. In the converter at 100 mV that gave 39 on phases shorter than 1 us. The first cut stays in the design, and the offset budget stays open.

## Zero-current comparator

- **Large early offset.** The first cut tripped 9 mV early at tt (4.5 to 11.5 mV over the corners), which opens the 1.5 ohm pfet at about 6 mA. The sink ratio was changed from 14/12 to 19/18, for 4.4 mV at tt. A smaller offset was tried and made the ss_hot delay 91 ns.
- **False zero-current pulse.** In the converter, about 70 ns after ARM rises, ZC pulses high for 1.5 to 2 ns while LX is still 52 mV above VOUT and 33 mA flows in the pfet. The pfet opens, the body diode carries the rest of the current, and the off phase can end with current still flowing, so the next on phase starts with LX high and the current limit trips falsely at the end of blanking. The armed branch settles slowly: its sink bias is charged by 1 uA through 0.7 pF of mirror gates, and the common-gate node is kicked up by the LX edge. Meanwhile the D side is pulled low before the reference side has settled. Two capacitors driven from ARM now step the sink bias and the common-gate node to their armed levels, and the sink bias is emptied while disarmed so that each step starts from the same level. The block testbench repeats the converter's sequence and prints `false_zc`.

## Steering latch

- **Pfet never closed.** In the converter, LX rises within a nanosecond of the nfet opening, so LXHI is already high when ARM rises and there is no LXHI edge to set the pfet latch. The body diode carried the whole off-phase current. The pfet control now works on levels: a latch set by LXHI and reset by ZC or by the end of the off phase.
- **Pfet held on a stale LXHI.** The pfet once closed 170 ns after a short LXHI pulse had ended and then waited for a ZC edge that never came, so it stayed on for the whole 12 us bound, the inductor current reversed to -111 mA and VOUT fell from 1.15 V to 0.95 V. ZC now opens the pfet as a level, and a ZC pulse always wins over a pending set.
- **Latches resolved at random across long steps.** ngspice took steps of about 80 ns across the switching events, and a cross-coupled latch that was set and reset inside one step settled in either state. The pfet control was rebuilt from gates whose outputs follow levels, with two capacitor-held nodes for the one-pulse rule.

- **A glitch filter on ZC broke the current limit.** A 12 ns filter on ZC in the steering latch hid the false pulse at tt, but the current limit stopped acting at ss_hot (95 mA) and ff_cold (70 mA), and the efficiency at 100 mV fell from 49.8 to 45.5 %. The filter was removed, and the fix was made in the zero-current comparator instead.

- **Spurious zero seen.** In a converter window, 6 of 41 off phases never closed the pfet and ended at DONE_OFF with 16 to 17 mA flowing. One 3 to 12 ns solver step spanned the whole on-to-off transition, and the zero-seen latch settled set from the comparator's answer at ARM. ZC is now ignored for about 40 ns after RUN_OFF rises, by an RC whose capacitor is emptied as the off phase ends, which matches the comparator's stated 20 ns validity after ARM.
- **Oscillator detectors latch numerically.** The detector's feedback device makes it bistable while its RUN input is high, and a solver step across a RUN edge left the off detector latched with its timing node at 0 V (block bench, ff_hot). The steer bench runs at reltol = 1e-4 with a 4 ns step limit, which also stops its blanking figure reading up to 20 ns short.

## Oscillator testbench

- **Runt phases from coarse steps.** A step of 2 to 50 ns across the on detector's decision left the off detector latched, which ended the next off phase within a few nanoseconds and shortened the following on phase. The oscillator testbench places breakpoints every 2.5 ns only while RUN_OFF is high and near the end of each on phase, and stops one cycle after the last measured one.

## Power stage and driver

- **Off pfet leaking three times the load.** The first cut's W = 5200 um pfet at L = 0.15 leaked 62 to 69 uA at ff_hot with its gate at VOUT, so at 50 mV the first burst never reached the upper threshold. The pfet is now L = 0.25 at W = 10,400 um (6.5 um fingers), which the switches bench reads at 0.011 uA there. 11,000 um would have met 1.5 ohm with more margin but carried 15.7 pC against the 15 pC budget.
- **A cross-coupled shifter that could hold the pfet closed.** A shifter fed by PG and its inverse can rest in the "pfet closed" state while VOUT is near 0 V, which would hold NG low from an empty output. The open side of the shifter is driven from P_ON, on the rail.
- **Dead time short at ss_hot.** Gear with a 2 ns step ceiling read the dead time 1.2 ns short at ss_hot, because the slowly charging RC node was not resolved. The driver bench runs at reltol = 1e-4, which agrees with a 0.05 ns-step run within 0.04 ns.
- **Wire loads move the dead time.** The schematic's 2 fF wire loads made the dead time 0.6 ns longer than a draft netlist without them, and the delay resistor was trimmed from L = 82 to L = 78 on the schematic.

## Solver set-up

- **Edges stepped over.** With trapezoidal integration and a 1 us step limit, one solver step spanned the end of an on phase and the inductor current fell from 33 to 16 mA inside it, so the first cut's efficiency figures were arithmetic, not circuit. Every simulation now runs with gear, and the converter benches with reltol = 1e-4 (see the convergence run in the README).
- **Default truncation control skips the on-phase end.** Gear at the default reltol = 1e-3 and a 1 us limit took 15 to 82 ns steps across the fall of NG and up to 30 ns across its rise, so the body diode's conduction and the pfet's closing fell between two points. Tightening trtol alone left 55 ns steps. reltol = 1e-4 resolves the rise of NG at picosecond steps, and the measure script prints the longest step across any NG edge of a run (`edge_step_ns`).
- **Breakpoint clocks cost more than they save.** Square-wave sources that forced a breakpoint every 5 ns while ARM was high or a detector was deciding made a 250 us window run more than twice as long, because ngspice restarts at a tenth of the breakpoint spacing after each breakpoint. They were dropped.
- **The XSPICE stop counter slowed the idle stretches.** The first converter benches counted valleys with XSPICE bridges and flip-flops on EN and BIAS_OK, and a 200 us idle window took more than 75 s against 10 s without them. The valleys are now counted by `stop when` conditions in the control block.
- **Idle stretches at nanosecond steps.** At reltol = 1e-4 the solver crawled through the idle after a burst at about 7 ns a step (40,000 points in 200 us), held there by the truncation error of femtofarad nodes drifting by nanovolts. chgtol = 5e-13 in place of 1e-14 brings the same window to about 1,000 points. The convergence run shows that this setting is not converged for efficiency (2.0 points between it and its halved setting), which stays open.
- **A looser voltage tolerance changed the circuit.** vntol = 1e-4 with abstol = 1e-10 gave 17 pulses in the 250 us window against 29 with the defaults, so only reltol and bypass are changed.

## Kit and testbench set-up

- **Ports in the wrong order.** The hand-drawn calb_bias came out with BIAS_OK as its third port, and the fbc bench saw no BIAS_OK at all. xschem takes the .subckt port order from the order of the iopin lines in the file, which are now written in port order.
- **Nets without names.** A wire's `lab` attribute names nothing in xschem. The first hand-drawn calb_fbc netlisted its stages on net1 to net6, unconnected to the labelled nets. Each net between groups now carries a lab_pin on its wires.

- **Mismatch seed ignored.** The corner headers used while designing set `.option seed=1`, and a later seed option had no effect. The seed must come before the header.
- **Model bin failure.** pfet_01v8 and pfet_01v8_hvt at W=0.42 L=20 stop with a BSIM4 parameter error (Pclm not positive) at ss and 105 C. The bias and timer stacks use L=19 or W=0.55.

## Bench measures

- **A chattering EN taken for a valley.** The first run of the new measure at 100 mV read an efficiency of -0.04 % over a 1.8 us "cycle", because EN chattered at its upper threshold and the chatter's rising edge was taken as the next valley. The chatter came from the hysteresis branch switched on the FB side of calb_fbc. Its gate now sits on VREF, a 1.5 pF capacitor across the upper divider resistor shunts the remaining kick, and the benches print `en_edges`, the most EN edges within 2 us, which is 1 without chatter.

- **Edge counts missing.** The first idle and starved testbenches printed no edge count. In an ngspice control block `>` redirects output, so `let high = v(ng) > 0.9` wrote a file instead of comparing. The comparisons now use `gt`.
- **Regulation cycle taken during start-up.** EN toggles while the rail ramps, so the second rising edge of EN fell inside the rail ramp. The cycle is now taken after BIAS_OK, from the first valley after the first burst.

## Converter at the corners

- **Runs that started again from zero.** The converter benches stopped ngspice at each EN edge with `stop when` and went on with `resume`. At some of those stops ngspice returned "Too many iterations without convergence" in place of a pause, so the next `resume` began a new analysis from time zero, and the run never reached its valley. This, and not the circuit, was the "first burst that never ended" at tt and in mismatch samples 2 and 3. The benches now make one `tran` that ends by `autostop` on a measure of EN seen through a 3 us filter and a 25 us ideal delay line, and `quit` ends the control block, since ngspice in batch mode runs a deck with measures a second time otherwise. With one analysis, the tt run at 50 mV then found its valley at 1.1992 V after 189 pulses, and mismatch samples 1 to 3 found theirs.
- **An ideal delay line tripled the run time.** The first autostop deck held EN back 25 us with an ideal transmission line, and a 100 us window at 100 mV took 243 s against 60 s without it (34,000 points against 6,100), and the whole efficiency run passed its 40 minute limit. The delay is now a second RC stage on picofarad capacitors, whose charges stay below chgtol, and the same window takes 58 s.
- **Edges stepped across in every off phase.** The charge of a logic node is far below chgtol (5e-13 C), so the truncation error never sees a latch or a detector decide. With a 1 us step limit, a 100 mV window at tt ended each off phase with 4 to 7 mA still flowing, against 1.7 mA when the same window runs at a 2 ns limit, and T_ON read 7.4 to 8.3 us against 7.83 us. In one such run the phase latch landed at its balance point inside a 6.8 ns step and the converter never switched again. Lower itl4 and bypass = 0 changed nothing. The benches now carry two step clocks, sines on 10 pF bench nodes gated by ARM and by the on timer's ramp, which hold the step near 1.5 ns in every off phase and near 20 ns at the end of every on phase. The same window then matches the 2 ns run within 0.1 % in T_ON and 0.2 mA in the peak current, at 68 s against 155 s.
- **A latch still stranded at 3 ns steps.** With the off-phase clock at about 3 ns and the default reltol, one 100 mV run with the reworked feedback comparator opened the pfet at the end of an off phase at 244.6 us and never started the next on phase, with EN high, and LX rang out while the solver went on at the off clock's pace. The off latch had landed at its balance point inside a 4.7 ns step that also held the pfet's opening. Gear keeps a latch's balance point stable whenever the step is several times the latch's own time constant, so the clock only makes this rare. At 1.5 ns the same window ran through, and every converter bench now uses that clock. A run that still strands a latch shows as an off phase that never ends, so its bench times out and its row is not measured.
- **The tight reltol was no longer needed.** Once the clocks resolve the switching, reltol = 1e-4 only adds points: efficiency_100mv at tt read 72.85 % at reltol = 1e-4 with 195,000 iterations, and 72.87 % at the default 1e-3 with 65,000.
- **Load step cut before its valley.** In the clean-clone run of commit d99ae07 the load step at tt, ss_hot and ff_hot reached its 1 ms end before the output fell back to its lower threshold under 100 uA, because the reworked feedback comparator's wider hysteresis (about 11 mV at VOUT) lengthens the first burst and the fall after it. The run now ends at 2.5 ms, and autostop still ends it at its valley (1.10 to 1.76 ms).
- **Three 50 mV runs that did not end.** In the same run, regulation_50mv at ff_hot and in mismatch samples 1 and 2 at tt had not ended after 75 minutes, while the others took 8 to 39 minutes. Their waveforms are lost with the stopped runs. A latch stranded at its balance point, as above, is suspected and not yet shown. Not yet mended.
- **The cause: steps across the start of an off phase.** Rerun from the decks of commit 1269319 with their internal nodes saved, regulation_50mv at ff_hot stopped switching at 0.39 ms: ARM sat at 0.92 V, RUN_OFF at 0.29 V and the phase latch's inner node at 0.98 V for the 2.7 ms that followed, while the start clock held the step near 6 ns, so the run crawled on at 16,500 points per 100 us and met its limit. The same stranded state ended the last pulse of current_limit at ff_hot, and the 429 ns above VOUT + 0.5 V there came from off phases whose pfet never closed: in a 12 to 30 ns step across the start of the off phase, the weakly held detector latches of the off and pfet timers (DOFF, DPFET) landed in their set state, so zero seen was set as soon as ARMED rose and the pfet opened with 35 to 45 mA flowing. With the step limited to 1 ns the same bench reads 1.9 ns at most, and a window of 0.03 ns steps over one such off phase keeps both detectors clear, so the circuit holds. The clocks gated by ARM and by the on timer's ramp could not help, since ARM rises inside the step and ILIM ends the on phase before the ramp reaches 0.3 V at 300 mV. `benches/edges.spice` bounds the step by breakpoints from a square wave whose rate rises while the on detector or the current-limit comparator starts to move in an on phase and for about 10 ns after each edge of ARM, and adds a clock that rejects any step that lands with a logic node between the rails. The current-limit bench carries it. At 100 mV it costs about three times the Newton iterations a pulse, and it moved efficiency_100mv at tt from 72.74 % to 71.37 %, so the converter benches do not carry it yet and their figures stand with this fault open (`signoff/pending`, converter_step_control). Gating the clocks by sines of larger offset, by copies of the logic nodes on bench capacitors or by the comparator's first stage within 20 mV of its trip did not resolve the crossing: the truncation error is taken relative to the capacitor's own current, so a node that jumps inside one step justifies the step itself.
- **Short on phases at 50 mV.** The same run counts two on phases of about 47 ns at tt and one in mismatch sample 4, each starting with about 3 mA still flowing, and two pfet closures in one off phase at ss_cold, ss_hot and sample 4. The steering latch's nodes were not saved in those runs, so the cause is not yet found.
- **Runs stopped on the clock.** In the clean-clone run of commit f10530b, the 20 minute limit stopped regulation_50mv at tt, ff_cold and two mismatch samples, and load_step at tt and ff_cold, with more than eight runs sharing eight cores. Run again alone, the tt runs and two of the samples still had not ended their first burst after 27 to 33 minutes of analysis, and the ff_cold run stopped at an EN glitch. The benches now stop by simulated time (4 ms at 50 mV, 1 ms for the load step) within a 60 minute limit, which every run that found its valley kept well inside.
- **A glitch taken for a burst end.** At ff_hot, EN fell once while the rail and bias were still settling, before the first on phase, and the measure took it for the end of the first burst, which made the valley read 1.1495 V from the pre-charge. The measure now looks for the first burst's end only after the first on phase, and merges EN edges closer than 2 us into one transition.
- **EN toggling on the slow ramp.** The feedback comparator's block bench gives 6 EN edges at ff_hot, where EN falls and rises at 1.19 V as the bias settles, and 4 at ss_cold. Not yet mended.
- **One oscillator mismatch sample at 40.** Sample 18 of the 20 reads T_ON/T_OFF = 39.97 against 53.95 to 58.72 for the others, after the third timer half was added. Whether a detector was left latched by a long solver step is not yet known.

- **Deadlock of the steering latch.** At 100 mV and tt the converter stopped switching after about 300 us with the nfet held on and 54 mA in the inductor. The phase latch had its set input (EN with the converter believed idle) and its reset input (DONE_ON) asserted together, so both outputs sat low and neither won. The set input now includes the reset condition, so a pending reset always wins.
- **Slow runs at ff_cold.** (Seen with the benches that stopped and resumed.) The regulation_50mv run at ff_cold passes its 40 minute limit, and the load_step run there takes about 30 minutes, while the same runs take 4 to 12 minutes at the other corners. The cause is not found yet.
- **No regulation at 30 mV within 14 ms.** (Seen with the benches that stopped and resumed.) At tt the first burst from 1.15 V does not reach the upper threshold within the 14 ms run of the stretch row, which took 21 minutes. The cause is not found yet.
- **No regulation cycle at ff_hot and 50 mV.** (Seen with the benches that stopped and resumed.) The first burst does not lift the output to its upper threshold within 9 ms. The cause is not found yet.

## Step guard

The 250 us and 290 us windows below are scratch decks of the converter benches cut short, not kept in the project. Runs are on the working trees of the commits named, schematic.

- **Breakpoint windows alone ended the runs, at three times the cost.** The square-wave windows of `benches/edges.spice` (on detector and ARM edges) without its rejection clock ended regulation_50mv at tt, ss_hot and ff_hot in 747, 547 and 712 s. At ff_hot the rise of EN and the first on phase of the last burst still fell inside one 114 ns step, because EN jumps within a single step at the end of an idle stretch and the start clock is gated by EN. The step guard holds the step for about 2 us after each EN edge, seen through a copy of EN that lags by 1 us, so it still sees a jump at the end of a 1 us step.
- **The XSPICE square wave costs points even when idle.** In a 250 us window of regulation_50mv at tt (25 pulses), the square wave with its control tied to 0 raised the count from 178 to 460 points a pulse, and its steps in the on ramp fell from 50 to 84 ns to 17 to 41 ns; with its windows active it took 715 points a pulse, against 165 with the clocks of `benches/steps.spice` alone. The cause inside ngspice was not traced. The guard uses `$bound_step` in a Verilog-A module instead: 306 points a pulse in the same window, with the same pulses within 3 ns of T_ON and 0.03 mA of peak current.
- **A 0.1 V latch band held the off phases at 0.1 ns steps.** RUN_OFF sits 0.1 to 0.15 V below the rail through most of an off phase, so with the 0.1 V band of `benches/edges.spice` every off phase ran at 0.1 ns steps (218 points an off phase against 42). The band is 0.3 V.
- **Off phases started by a solver step.** Without the latch rule, 36 of 48 off phases in that window started with DONE_ON low: the first 1 ns step after 67 ns steps, with DONA at 0.25 V, landed the phase latch in its set state, and T_ON read 8,230 to 8,257 ns against 8,289 to 8,298 ns. The step is held to 0.1 ns while a node of the phase latch is between the rails.
- **Two pfet closures at ff_hot.** With the latch rule on the phase latch only, the 50 mV run at ff_hot opened the pfet at 7 mA at 4,439.76 us, closed it again and opened it at 5.3 mA (pfet_closures = 2). With the pfet latch nodes (ZERO, PFET_B) in the rule the run gives 1. Whether the first case was a solver fault was not checked.
- **RUN_ON reset by a solver step at the end of a burst.** At ss_hot, in the last on phase of the first burst, EN was already low and RUN_ON held itself through ON_B. A 24 ns step after 67 ns steps reset RUN_ON with DONE_ON and ARM low, so ARM never rose, the pfet never closed, and the 17 mA of that pulse ran out through the body diode (edge_step_ns = 24.3). No node sat between the rails at the end of the step, so the latch rule could not see it. The step is held to 1 ns while RUN_ON differs by more than 0.2 V from a 10 ns copy, which rejects such steps up to about 80 ns; the rerun gives edge_step_ns = 0.12.
- **Efficiency at 100 mV differs between the controls.** efficiency_100mv at tt reads 72.78 % with the guard against 71.37 % with `benches/edges.spice` in full (commit dfd3ac3 and the earlier run of the README). In a 290 us window at 100 mV (40 pulses) the guard, the guard with the rejection clock, and `benches/edges.spice` in full read 76.54, 76.56 and 76.70 %, with every pulse within 3 ns and 0.1 mA, so the gap is not in the pulses of the first burst; the full run with `benches/edges.spice` counted 55 pulses against 51. The cause is open.

## Real-number model

- **Model 4.8 points above the transistors.** The first model bench at tt read 74.65 % for the model against 69.86 % for the transistors at 100 mV and 50 uA, against 3 points allowed. In the transistor waveforms of that run, the last pulse of each burst starts its off phase with EN already low, and the pfet never closes in that off phase. The body diode then carries the whole off phase, about 230 ns at 18 mA, which costs 3.45 % of the input over the regulation cycle (2 of 51 pulses in the run, one in each burst). The model closes the pfet in every off phase. Most of the gap was in the transistor figure itself: with the step clocks that resolve every off phase, the transistors read 72.74 % and the model 73.07 %, 0.33 points apart. Whether the last pulse of a burst still runs its off phase on the body diode was not checked again.
- **Logic levels in command-bench decks.** `{vdd/2}` in a `.control` measure is left as it is by ngspice and fails with 'RHS invalid', because only signoff's own deck benches get their braces replaced. The model decks take the level from a `vhalf` source and `mean(v(half))`.
- **Current of a current source.** `i(ilx)` of a current source is no vector in ngspice. The limit deck feeds the ramp through a zero-volt ammeter.
- **Driver charge window.** A window that ended as P_ON fell read 0.33 pC from VOUT, because the PG stage draws its charge when PG is pulled back up to VOUT. The window now runs over one whole pulse, from a fall of N_ON to its next fall, and reads 15.7 pC.
- **Block deck stopped at a breakpoint.** The model bench's zero-current deck, run with a 2 ns step limit, stopped with "timestep too small" at node xb of the reworked comparator, at the LX edge at 36 us and, with the run ended before it, at the run's last point. Run without the step limit it ends, and its delays move by under 2 ns.
- **Model decks without the step guard.** The clean-clone run of commit 9755c75 failed its three model rows: the model bench writes its own decks, and their start-up file did not load the compiled step guard that the efficiency deck now includes, so ngspice found no model for it. The bench now gives its decks signoff's own start-up file.
- **Feedback thresholds on a wider ramp.** A feedback deck whose ramps spanned 1.12 to 1.28 V, tried so that a divider fault could still be measured, read the same thresholds (1.21086 and 1.19969 V at tt) but a delay of -77 ns against 52 ns on the 1.19 to 1.23 V ramps, with the fast crossing 1.2 ms after the slow one instead of about 0.25 ms (scratch run of `signoff sim signoff/calb.toml model --corner tt` on the working tree of commit a335153, not kept). The delay that the model takes therefore depends on what precedes the ramps, and the deck was left as it was.
- **Reverse current lost in a diode.** With the zero-current comparator's sinks swapped in a scratch copy (the planted fault of `tests/faults/zcd_sinks_swapped.patch`), its block deck read 10.0 mV late, and the model read 65.18 % at 100 mV and 50 uA against 73.74 % for the transistors, 8.57 points apart (`signoff sim signoff/calb.toml model --corner tt` on that copy of commit a335153, schematic). The transistor waveforms showed the pfet opening at -7.9 mA with the next on phase starting at once, so the nfet took the reverse current over and the next pulse started from it. The model sent every reverse current through the nfet's body diode to zero before the next pulse. It now leaves the reverse current to the next on phase when that follows at once, and the same parameters give 71.99 %. The clean design opens the pfet with current still flowing forward, so its figures did not move.

## Zero-current comparator rework

- **No headroom with a standard-threshold pair.** A pfet_01v8 input pair at W = 120 L = 1 needed about 1.0 V of source-gate voltage at 10 uA, so PG sat near 0.2 V at tt and left the sinks and their switches no room. The pair is pfet_01v8_lvt again, with the same device as replica.
- **LX edges coupled into PG through the input well.** With the input pfet's n-well on LX, its whole gate area coupled to LX, and the 1.85 V step at ARM lifted PG by about 0.25 V. The input device then stayed starved for about 30 ns after LX had settled at VOUT + 55 mV, and ZC rose falsely to the rail (tt). The well now sits on VOUT, where the gate-to-well capacitance holds PG instead, and false_zc reads under 1 mV at every corner.
- **Ringing of the reference diode.** With the armed sink on the drain side of the diode switch, the switch resistance and the PG capacitance formed a second pole, and PG undershot its armed level by about 85 mV after an LX step. The sink now draws from PG, so the switch only carries the diode current.
- **Diode switch starved at one ss corner.** An nfet alone, source at PG near 0.75 V, lost its drive to body effect at ss_hot, the reference pfet fell into triode and the comparator never tripped on the slow ramp (offset read -1200 mV). An lvt pfet alone left 0.23 to 0.27 V across it at ss_cold, where PD sits near 0.78 V, and the offset fell to 3.3 mV with a 44 ns delay on the 80 mV/us ramp. The diode is now closed by a transmission gate.
- **Output stage leakage.** Output pfets of W = 2 L = 0.15 leaked 0.39 uA from the rail at ff_hot while disarmed. At L = 0.25 and W = 1 the block draws under 0.001 uA from the rail there.
- **Threshold lost with a save list.** The block testbench took its logic threshold as `{vdd/2}` in the control block, which reads the vector of node vdd. Once the testbench saved only the nodes it measures, that vector was gone and every timing measure failed. The threshold is now half the rail measured at 60 us.
- **Body-diode tail at the end of a burst.** With the higher trips of the reworked calb_clc, current_limit at tt read 41.9 ns above VOUT + 0.5 V in its last pulse. The built-in early offset (129 against 110 units) opened the pfet with 3.0 mA flowing, EN was low, so no on phase took the current over, and the body diode carried it for 39.5 ns; the same tail gave 52.5 ns at ss_passives_low. The comparator now adds 10 reference units while EN is low, so the last off phase of a burst opens near zero current: 11.4 ns at tt with the pfet opening at -0.48 mA, and 12.0 ns at ss_passives_low (`signoff sim` on the working tree of commit 272ad11, schematic).
- **A smaller offset on every pulse was not taken.** The same 10 units on every pulse made the comparator late by 42 to 44 ns on the 80 mV/us ramp at ss_cold and ff_cold before mismatch, and mid-burst that lateness turns into reverse current in the next pulse.
- **What the end-of-burst opening costs.** Where the EN-low trip is late, the last opening of a burst leaves a small reverse current: -1.4 mA at ff_cold and ff_hot and -2.1 mA in ff_cold mismatch sample 2. LX then sits at -0.3 to -0.5 V on the nfet's drain diode for 38 to 58 ns, about 0.2 nC of output charge per burst, with no pulse after it to spoil. With EN low the late side at ss_cold reads about 61 ns, nominal plus 3 sigma over 7 samples on the 80 mV/us ramp.
- **Low-VOUT path lost in the rework.** The first calb_zcd had a VOUT detector and a rail-powered LX detector for outputs below the comparator's headroom, which the design review's case R1 relies on. The rework dropped both, and the `empty` bench, which ends at VOUT = 4.4 and 47 mV after 200 us, never reached the range where it matters. A block deck at ss_cold (1.62 V rail, EN high) with VOUT at 0.85 V, LX lifted 0.5 V above it and then ramped to 0.1 V below it for 3 us, gave LXHI high for the whole armed time and no ZC, since DNB only reaches 0.85 V and cannot flip the rail-side latch; at 0.90 and 0.95 V ZC came about 1.6 us into the ramp (scratch decks beside the review of this change, not kept). A later whole-converter run at tt with a 50 mV input and the output capacitor started at points below regulation (outside the project's benches, not kept) showed the output stop rising below 1 V: there ZC does not rise in the off phase, zero seen comes only from the pfet bound, and once the inductor current has reached zero the pfet, driven from VOUT, carries current back from the output for the rest of the bound, so such an off phase takes more charge from the output than a pulse delivers. Lower down the pfet is too weak to carry much back, and higher up the comparator sees zero current. At ss_cold with a light load the output rose from each starting point tried, so the stall was not seen at the corner the documents first named for it. Open: start-up from an empty output at 50 mV fails at tt.
- **Spurious on phase in an idle stretch.** Without the step guard, efficiency_100mv at tt printed one short on phase, an 89 ns NG pulse with EN low in a 15.75 ns step right after a 1 us step, and another at a different place on the tree before the change, so a latch landed in a wrong state inside a step. The converter benches carry the guard since.

## Oscillator bench

- **Sample 18 cut short by the solver.** Mismatch sample 18 of the oscillator bench read T_ON/T_OFF = 39.97 because one of its three measured on phases lasted 60 ns instead of 7.69 us. No input of the steering latch moved: in one 0.48 ns step, about 60 ns into the on phase while the blanking inverter of calb_steer was switching between coarse steps of 3 to 6 ns, the phase latch fell to the off state. With a 1 ns step limit the same sample reads 59.68 with all three on phases at 7.69 us, so the circuit holds. The bench now also sets breakpoints every 2.5 ns from the start of each on phase until the blanking edge, and the 20 samples at tt read 53.92 to 59.68 (nominal 56.47).

## Oscillator layout

- **MIM units too close.** The first capacitor array used a row pitch of 18.5 um, which left each unit's MIM 1.30 um from the bottom plate of the unit above, against 1.34 um (capm.11), wherever no metal3 bridge joined the two plates. The pitch is now 19.0 um by 20.5 um.
- **Via pads beside a short device's other terminal.** Via1 pads of 0.4 um came within 0.125 um of the opposite drain or source stub of a 0.15 um device (met1.2). The pads now follow the via, 0.26 um across the stub.
- **Core ratio judged on the schematic.** With the bias generator and the steering latch listed as cells without layout, signoff judged osc_core_ratio "met on the schematic" and failed it. The core's configuration now takes both from the schematic netlists through its spice includes, so the row runs on the extracted core.
- **Wiring on C_OFF and the off detector.** The first drawn core put 108 fF of wiring on TOFF and 34 fF on DOFF, which held the extracted ratio at 46.6 at ff_hot, against 48. A narrow metal4 exit down the free lane beside C_OFF's column, the off detector at the end of its rows and the off half's trunks next to the rows bring TOFF to 95 fF, of which about 30 fF is the fringe that every unit carries, and DOFF to 32 fF. The extracted ratio is then 48.3 at ff_hot.
- **Detector delay.** The off phase loses about 9.4 ns at tt: 2.6 ns from RUN_OFF to the start of the ramp and 4.7 ns from the threshold crossing to RUN_OFF falling, the rest in the detector's slow approach. Three times the detector load (MLON, MLOFF, MLPFET at W = 12) shortens it to 7.9 ns and lifts the ratio from 57.2 to 58.0 at tt and from 54.7 to 56.0 at ff_hot, but it raises the trip level, so T_ON grows by 9 % (22 % with W = 8, L = 0.35). That moves the T_ON budget, so it was not taken.

## Feedback comparator, second cut

- **No headroom for a pfet input pair.** The first cut's pfet_01v8 pair needs 1.05 to 1.12 V of source-gate voltage at 0.6 V input, so at ss_cold (1.62 V) its tail sat 18 mV below VDD, in triode. The hysteresis current shrank with it, which gave 4 EN edges at ss_cold. The pair is now nfet_01v8 (W = 2, L = 4, eight units a side), whose tail sits 55 mV above VSS at ss_cold and still carries 80 % of its nominal current.
- **Ratios from widths.** pfet_01v8 at W = 2, L = 4 carries the same weak-inversion current as at W = 1, L = 4, because the two widths fall in different model bins. Every current ratio in the comparator is now a count of identical units.
- **Second stage stuck at mid-rail.** A pfet pair with a single nfet mirror cannot pull its output above its own tail node, so OUT2 stopped at 0.94 V and the Schmitt trigger drew 3.4 uA. The second stage now drives OUT2 from two mirrors, a sink and a pfet source, each limited to the stage current.
- **Tail copied from the second stage oscillated.** Using IB as the second-stage tail and mirroring the first-stage tail from the sum of its two diodes saved 75 nA, but EN toggled every 1.5 us below the threshold. The tail is mirrored from IB again.
- **Hysteresis that acted through the mirror.** With the hysteresis current added on the diode side of the first-stage mirror, a 20 ns bump of +27 mV on FB within 100 ns after EN rose turned EN off for 0.57 us. The hysteresis current now goes straight into OUT1, and the bench applies 24 such bumps across the lower threshold (`bump_edges`, one edge at every corner).
- **Leaking hysteresis switch.** An L = 0.15 switch leaked about 2 nA into OUT1 at ff_hot with EN low, which moved the lower threshold up by 0.9 mV. The switch is L = 0.5.
- **Junction areas on the first-stage output.** The schematic's drain areas added about 8 fF to OUT1 and raised the delay at ss_cold from 1.2 to 1.73 us. The pair units are now drawn as four 0.5 um fingers, whose lower output resistance shortens the lag on a ramp, for 1.20 us.
- **Start-up kick on FB.** While the rail ramps, the input pair's channel charge lifts FB by 15 to 25 mV, and decays with the divider's time constant. From an output of 1.19 V this makes EN fall and rise once during start-up at ss_hot and ff_hot. At ff_hot BIAS_OK reads high for 1.7 us from 0.19 us, with the rail at 38 mV, so the measure took the start-up edges for the ramp's (4 edges, both thresholds at 1.19 V). The bench now starts the output at 1.15 V, as the converter benches do.
- **Slow-ramp thresholds past the static ones.** On the 0.1 mV/us ramp at FB the thresholds read 0.1 to 0.2 mV past those of a 0.01 mV/us ramp, so the bench's delays, taken from the slow-ramp thresholds, read 0.1 to 0.2 us short.

## Current limit at start-up

- **Current limit released before its reference settled.** BIAS_OK judged only the bias core, so the steering latch started on phases while calb_clc's reference was still settling. At ss_cold its mirror line PB needs 1.18 V of source-gate voltage, where the start-up helper's lvt pfet follower no longer pulls it, so PB and the gate line G settle from the 100 nA bias through the gates of the long mirror devices, 10 to 15 us after BIAS_OK. The first trips after BIAS_OK read 20.1, 22.1 and 26.0 mA against 30.2 mA later (`signoff sim signoff/calb.toml current_limit --corner ss_cold`, commit 7d48963, schematic). The bench's measure kept only the pulse with the highest peak, so the low trips were never judged; it now judges the lowest trip as well (row `current_limit_lowest`). Fix: calb_bias holds BIAS_OK low for a settle time after the core is judged established, a quarter of the core current charging 1 pF, so BIAS_OK rises 31.3 to 64.8 us after the rail ramp starts instead of 12.1 to 24.3 us (bias_startup, clean-clone runs of commits d99ae07 and ed67893, schematic), and the first trip at ss_cold reads 27.0 mA (clean-clone run of commit ed67893).
- **Settle timer that let BIAS_OK follow the rail.** A first cut of the timer drove BIAS_OK through two inverters from the timer node, which starts at 0 V. Below about 0.8 V of rail the first inverter's L = 2 pfet could not hold its output high, so BIAS_OK followed the rail from 4.6 us at tt and the converter drew 0.6 mA from the output during the ramp (bias_startup, tt, schematic). The output stage is now a NOR of the old judgement (OK2, held high by its nfet-driven chain while the rail ramps) and the timer's inverter.
- **Operating point that overflowed.** With the timer added, the direct Newton attempt of the operating point at t = 0 (rail at 0 V) reached node voltages that overflow a power in the kit's resistor model, in bias_startup at ss_cold and ff_cold and in idle at ss_cold. ngspice prints an error, which voids the run, and then finds the point by gmin stepping. `benches/solver.spice` now sets `noopiter`, so the operating point of every bench that includes it starts from gmin stepping. `benches/edges.spice` sets it back for the benches that include it (current_limit and load_step): gmin stepping with its XSPICE clock crashed ngspice ("corrupted size vs. prev_size") at ff_cold and ss_cold, in current_limit, while the direct attempt there succeeds at every corner and sample run.
- **On phases ended by a solver step.** In the current-limit bench at tt (`signoff sim` on the working tree committed as 1af100e), six of 17 on phases ended at about 31 mA with ILIM, DONE_ON and ARM all low: after a 300 ns step in the on phase, the first 0.6 ns step at a breakpoint of `benches/edges.spice` landed the off latch in its set state. The highest-peak measure hid them. With bypass off the same happened; with steps held to 50 ns every on phase ended at ILIM, so the current-limit bench now runs with a 50 ns limit. The converter benches keep 1 us steps inside the on phase (converter_step_control in `signoff/pending`).
- **First trip after an idle stretch.** Even with the reference settled, the first trip after BIAS_OK reads 5 to 11 % below the later ones (37.7 against 39.9 mA at tt, 27.0 against 29.9 mA at ss_cold, clean-clone run of commit ed67893), and climbs over about four pulses. At ss_cold the mirror line PB of calb_clc jumps 14 mV towards the rail as CLC_ON rises in the first on phase, which lowers the reference current, and recovers over microseconds; in later pulses it starts lower and jumps about 10 mV. In a deck made from the clc block bench for this (eight 3 us on phases after 40 us with CLC_ON low, on a 4 mV/us sense ramp; not kept in the project), at ss_cold, as CLC_ON rises, PB rises 14.7 mV while the source node SWS of 23 mirror units rises 0.125 V to the rail and the drains SWA and SWR of 21 further units fall 0.405 and 0.234 V from it: the source step lifts PB through the units' gate-source capacitance and the drain steps pull it down, and the source step wins. PB then recovers over microseconds from its 100 nA diode. Its eight on phases trip at 9.64, 10.41, 10.59 and then 10.65 mV. A capacitor from PB to ONB, which falls as CLC_ON rises, turns it round with 0.1 pF already (12.15 against 11.28 mV) and moves every trip by 6 %, so it would have to match a charge of about 0.1 pC within tens of femtofarads at every corner; it was tried in that deck only and not taken. In ss_cold mismatch sample 4 this first trip falls to 24.35 mA, below 25 (listed).
- **Enable kick removed.** The second stage's tail was ten L = 8 units on SWS, which made 23 source-switched mirror units against 21 drain-switched ones, and the source-switched charge won. The tail is now two W = 2.5, L = 2 devices carrying about 1.05 uA, so 13 source-switched units remain against 21 drain-switched ones, and their charges on PB cancel. The first trip after BIAS_OK then reads 0.4 to 1.4 % above the later ones, and ss_cold mismatch sample 4 reads 28.98 mA (`signoff sim` of current_limit on the working tree of commit 8c9d12d, schematic; 31.08 mA in the clean-clone run of commit 2cfb250). Shortening M17 as well tipped the balance the other way (first trip 1.2 % high), and moving M30 and M15 to drain switching tipped it by 3 %.
- **Every trip was low, not only the first.** At tt the kick also left PB about 5 mV above its idle value at the trip in later phases, so every trip read about 7 % low. With the kick gone the highest peaks rose to 42.2 mA at tt and 57.0 mA in ff_cold mismatch sample 3, 3 mA under the 60 mA limit.
- **The kick hid the comparator's delay.** The clc bench read negative delays because the kick pulled each ramp's trip below the slow-ramp reference, which is taken 50 us into a phase. The delays now read 141 ns at tt and 143 ns at ss_cold on the 4.6 mV/us ramp, against 100 ns (listed). The delay itself barely moved: with the ramp 34 us into the on phase, a scratch deck read 123 and 127 ns for the old circuit and 128 and 136 ns for the new.
- **False ILIM in the clc bench at ff_cold_low.** ILIM rises in the bench's first on phase, 2 us after IB starts, while G is still at 0.01 to 0.36 V, so DEC sits above VM in the old and the new circuit alike. The old tail stayed quiet only because it took about 1 us to lift T2 from -0.4 V in a 1 us phase. The converter starts no on phase in that state, because BIAS_OK comes later, and current_limit at ff_cold_low is normal.
- **Load step stranded after the timer.** In the clean-clone run of commit b94e3ee, whose only change to the converter benches was the later BIAS_OK and `noopiter`, load_step at ss_hot stopped switching after 19 pulses at 0.23 ms and crawled on to its 2.5 ms limit (1,024,828 Newton iterations), and regulation_50mv did not end within an hour at tt, ss_hot and in mismatch samples 3 and 5, while samples 1 and 2, which had never ended before, did. Which runs strand moves with any change, as a solver fault does. load_step now carries `benches/edges.spice`, with the direct operating-point attempt and a start (`.nodeset`) of 0 V for the floating nodes of the settle timer, which kept the direct attempt at ff_cold from the overflow; all five corners then end (383 to 711 s of analysis in the clean-clone run of commit ed67893).
