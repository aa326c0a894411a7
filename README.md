# CALB

CALB is a thermoelectric-harvesting boost converter IP for SKY130. It regulates the valley of its output at 1.2 V from a generator of 50 mV and up, using an asynchronous pulse-frequency-modulated controller and on-chip power switches. It is meant for a battery-assisted condition sensor, and runs its control from a 1.62 to 1.98 V keep-alive rail over -40 to 105 C. The inductor, the capacitors and the generator are off chip.

The controller is built around a ratioed oscillator. Two symmetric half-circuits charge C_ON (24 units) and C_OFF (one unit) from mirrored currents in the ratio 3 to 8, up to the thresholds of identical detectors, so T_ON/T_OFF depends only on the capacitor and current ratios. With T_ON/T_OFF near 51 on the drawn core the converter reaches the conversion ratio of 23 that 50 mV needs, and the off phase is always ended by zero inductor current. A third, shorter half of the same units bounds the time the synchronous pfet may stay closed.

## Block diagram

```
 VIN --(22 uH)-- LX --+-- calb_power: pfet (L = 0.25) -- VOUT --+-- calb_divider (1.5 pF feed-forward) -- FB
   |                  +-- nfet, sense finger -- CS                +-- load, 4.7 uF
   +------------------+-- anti-ring switch (idle only)
 LX, VOUT, EN ----- calb_zcd ------ ZC, LXHI
 CS, CSN ---------- calb_clc ------ ILIM
 FB, VREF --------- calb_fbc ------ EN
 EN ZC LXHI ILIM DONE_ON DONE_OFF DONE_PFET BIAS_OK -- calb_steer -- RUN_ON RUN_OFF ARM CLC_ON N_ON P_ON DAMP
 RUN_ON RUN_OFF P_ON -- calb_osc_core -- DONE_ON DONE_OFF DONE_PFET
 N_ON P_ON DAMP --- calb_driver (PG stage on VOUT, level shifter back to the rail) -- NG PG DG -- calb_power
 calb_bias -------- bias currents to every block, BIAS_OK to calb_steer
```

## Operation

The feedback comparator asserts EN when the divided output falls below VREF, so the output valley is regulated. The steering latch then starts an on phase: the anti-ring switch opens, the low-side nfet closes and C_ON charges. The on phase ends at DONE_ON, or at ILIM once the 50 to 100 ns blanking has passed. A falling EN never shortens an on phase.

In the off phase the nfet opens, C_OFF charges and the zero-current comparator is armed. The pfet closes on LXHI, so the body diode conducts only until the latch has seen LX above VOUT. Zero current is latched as a level (zero seen) from the first ZC that follows in the same off phase, and it opens the pfet. The comparator trips a few millivolts early, so that its delay does not let the current reverse before the next on phase takes it over. While EN is low no on phase follows, and 10 more units in its reference branch remove that early offset, so the last off phase of a burst opens the pfet near zero current rather than leaving the rest to the body diode. The next on phase starts at the later of DONE_OFF and zero seen, and only while EN is high. A pulse too small to lift LX ends at DONE_OFF if ZC is high then, and the third timer half ends any pfet conduction after about T_ON/3. On a rail ramp as fast as the testbenches' 10 us, the latch is held idle while BIAS_OK is low. calb_bias raises BIAS_OK a settle time after it judges the core current established (a quarter of the core current charging 1 pF, 19.2 to 40.5 us later than before (bias_startup, clean-clone runs of commits d99ae07 and ed67893, schematic)), so that the reference of the current-limit comparator has settled before the first on phase.

Every latch of calb_steer is static CMOS with one set and one reset, the reset written into the gate as the winner. The PG stage of calb_driver runs from VOUT, so on the same fast ramp the pfet stays open while the rail ramps up under a charged output. On slower ramps at high temperature BIAS_OK rises far below the rail range, and on a 1 ms ramp at ff_hot the converter was seen switching on the low rail and drawing current back from the output until the rail was up (in a deck outside the project's benches, not kept, made before the settle timer, which delays BIAS_OK by only 19.2 to 40.5 us on the 10 us ramp). A level shifter brings the PG sense back to the rail for the break-before-make of the nfet.

## Results

Every figure below comes from the schematic (xschem netlists with junction areas and estimated wire loads, kit models of sky130A), except that the oscillator core is simulated from the extraction of its drawn layout in every bench, and the model rows judge the real-number model with parameters from the block benches. They come from the `signoff run` of commit 0559759 made by `.ci/run` on a clean clone on 2026-12-21 (16 minutes on eight cores, 100 CPU minutes), which gave SIGNOFF PASS, unless a row names another run. The run of commit 2cfb250 before it, with the same circuits and benches, gave the same figures. Open items are in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| valley_50mv (V) | 1.152 to 1.248 | 1.1995 | 1.1998 | 1.1997 | 1.1994 | 1.1993 | met |
| valley_50mv_mismatch (V), 5 samples at tt | 1.152 to 1.248 | 1.1951 to 1.1996 | | | | | met |
| load_step_min (V) | at least 1.1 | 1.1499 | 1.1499 | 1.1499 | 1.1499 | 1.1499 | met |
| main_corners, valley after the step (V) | 1.152 to 1.248 | 1.1996 | 1.1997 | 1.1995 | 1.1996 | 1.1995 | met |
| efficiency_100mv (%) | at least 50 | 72.82 | | | | | met |
| main_typical, valley at 100 mV (V) | 1.152 to 1.248 | 1.1997 | | | | | met |
| idle_current (uA) | at most 3 | 1.588 | | | | | met |
| current_limit, highest trip after BIAS_OK (mA) | 25 to 60 | 42.2 | 31.7 | 38.0 | 49.4 | 46.3 | met |
| current_limit_mismatch (mA), 5 samples each | 25 to 60 | | | 37.7 to 42.1 | 48.7 to 57.0 | | met |
| bias_startup (us) | at most 100 | 43.1 | 64.9 | 44.0 | 42.3 | 31.4 | met |
| osc_ratio, extracted core | at least 45 | 51.0 | 52.3 | 49.9 | 51.7 | 48.3 | met |
| osc_ratio_mismatch, extracted core, 20 samples at tt | at least 45 | 47.9 to 56.8 | | | | | met |
| osc_ratio_spread_pct | at most 20 | 5.2 | | | | | met |
| model_agreement (points) | at most 3 | 0.21 (model 73.03 %, transistors 72.82 %) | | | | | met |
| efficiency_50mv (%), stretch | at least 55 | 63.08 | | | | | met, gates nothing |
| valley_30mv (V), stretch | 1.152 to 1.248 | 1.1993 (outside CI) | | | | | met, gates nothing |

The oscillator core's own configuration (`signoff/calb_osc_core.toml`, DRC, LVS, the extracted core's ratio at every corner and its planted fault) gives SIGNOFF PASS in the same CI run, with an area of 40,188 um2.

The project's own rows, from the design review, in the same runs:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| pfet_leakage (uA) | at most 2 | 0.000004 | 0.000001 | 0.0028 | 0.000001 | 0.0111 | met |
| nfet_leakage (uA) | at most 2 | 0.0018 | 0.000005 | 0.053 | 0.000034 | 0.266 | met |
| dead_time, pfet open to nfet closed (ns) | 5 to 15 | 8.81 | 12.69 | 13.47 | 5.63 | 6.80 | met |
| short_on_phases, 50 mV | 0 | 0 | 0 | 0 | 0 | 0 | met (0 in every sample) |
| pfet_closures per off phase, 50 mV | at most 1 | 1 | 1 | 1 | 1 | 1 | met (1 in every sample) |
| en_edges within 2 us, 50 mV | at most 1 | 1 | 1 | 1 | 1 | 1 | met (1 in every sample) |
| en_edges_ramp, fbc bench | exactly 2 | 2 | 2 | 2 | 2 | 2 | met |
| lx_high_time, 300 mV (ns) | at most 20 | 11.4 | 4.3 | 16.8 | 5.2 | 1.9 | met |
| current_limit_lowest, lowest trip after BIAS_OK (mA) | 25 to 60 | 41.4 | 31.4 | 37.3 | 48.6 | 45.4 | met |
| current_limit_lowest_mismatch (mA), 5 samples each | 25 to 60 | | 31.1 to 37.1 | 36.8 to 41.3 | 47.8 to 56.1 | | met |
| model_checks, failed checks of the model's testbench | 0 | 0 | | | | | met |
| model_reverse_current, over the model's map (mA) | at most 2 | 0 | | | | | met |

The current-limit bench judges only the on phases that ILIM ended after BIAS_OK, runs to 110 us with steps held to 50 ns (Simulation), and ended every on phase at ILIM at every corner and sample. Since calb_clc's enable edge no longer moves its mirror line, the first trip after BIAS_OK reads 0.4 to 1.4 % above the later ones, where it read 5 to 11 % below them before, and every trip rose by about 7 % (`signoff sim` of current_limit at the five corners on the working tree of commit 8c9d12d, doc/failures.md). The highest trip over the mismatch samples, 57.0 mA in ff_cold sample 3, leaves 3 mA to the 60 mA limit. The mismatch runs at ss_cold are judged only by the lowest-trip row. In the last off phase of a burst, which no on phase follows, calb_zcd drops its early offset, so the pfet opens near zero current: -0.48 mA at tt, where 3.0 mA had been left to the body diode for 39.5 ns before (`signoff sim` on the working tree of commit 272ad11).

Every 50 mV run ends with the step guard of `benches/guard.spice` (Simulation), with no short on phase, one pfet closure per off phase and one EN edge. The run at tt goes on to its second valley, for the efficiency over a whole regulation cycle. The 30 mV stretch run (`signoff sim benches/long.toml regulation_30mv --corner tt`, working tree of commit 8217908, outside CI) regulated with a valley of 1.1993 V and 50.6 % efficiency over 1,414 pulses, with no short on phase and one EN edge, but one off phase with two pfet closures, at 3,100,000 Newton iterations and 2,128 s of analysis.

The model bench measures its parameters with block decks at the corner: T_ON 8.31 us, T_OFF 164 ns, nfet 0.300 and pfet 1.341 ohm, current-limit trip 39.1 mA, zero-current comparator 5.1 mV early with 37 ns delay, feedback thresholds 0.59985 and 0.60543 V at FB.

The review benches print, at tt in the CI run: `empty` from VOUT = 0 V a peak inductor current of 14.8 mA at 50 mV and 38.3 mA at 400 mV over the first 200 us, with reverse peaks of 0.17 and 0 mA; `zcd` a delay of -91.2 ns on the 40 mV/us ramp and -27.2 ns on the 80 mV/us ramp (negative is early) and an early offset of 5.5 mV while EN is high, and +8.3 and +21.7 ns with 1.5 mV while EN is low, a false ZC of 0.35 mV after ARM, and 15.0 uA drawn from VOUT while armed; `clc` a trip of 10.15 mV at the sense resistor and delays of 58.9 and 140.7 ns on its slow and fast ramps. The switches bench reads the pfet at 1.34 ohm and the nfet at 0.300 ohm at tt.

### Crossed corners

`make crossed` ran the block benches once, outside CI, on the working tree of commit 6f40a81 (the circuits of the CI run) at the crossings of the specification's ranges in `benches/crossed.toml`: ss at -40 C on a 1.98 V rail (ss_cold_high), ff at 105 C on 1.62 V (ff_hot_low), ss transistors with low-ohm, low-capacitance passives at 105 C on 1.62 V (ss_passives_low), ff transistors with high passives at -40 C on 1.98 V (ff_passives_high) and ff at -40 C on 1.62 V (ff_cold_low). Every block works at every crossing: the steering latch runs its whole event sequence, the feedback comparator gives exactly 2 EN edges, every on phase of the current-limit bench ends at ILIM, and the dead time reads 6.78 to 9.77 ns.

| Figure | ss_cold_high | ff_hot_low | ss_passives_low | ff_passives_high | ff_cold_low | Budget or row |
|---|---|---|---|---|---|---|
| T_ON/T_OFF, extracted core | 53.4 | 48.0 | 46.6 | 54.2 | 51.0 | at least 45 (row), 48 (budget) |
| Current-limit peak, highest trip (mA) | 39.6 | 40.1 | 39.4 | 48.4 | 39.7 | 25 to 60 |
| Current-limit peak, lowest trip after BIAS_OK (mA) | 39.2 | 39.1 | 38.7 | 48.2 | 39.2 | 25 to 60 |
| LX above VOUT + 0.5 V (ns) | 3.1 | 2.4 | 12.0 | 1.9 | 8.7 | at most 20 |
| Zero-current comparator delay, 80 mV/us, EN high (ns) | 8.8 | -30.1 | -62.8 | 13.4 | -6.0 | 40 with the 3-sigma late offset |
| Zero-current comparator early offset, EN high (mV) | 6.58 | 4.21 | 7.19 | 3.51 | 4.12 | |
| Zero-current comparator delay, 80 mV/us, EN low (ns) | 49.5 | 29.9 | -4.6 | 54.5 | 35.8 | |
| Zero-current comparator early offset, EN low (mV) | 3.30 | -0.57 | 2.55 | 0.21 | 0.75 | |
| Current-limit trip at the sense resistor (mV) | 10.9 | 9.3 | 8.8 | 11.7 | 8.5 | at least 10 |
| Current-limit comparator delay, fast ramp (ns) | 149 | 132 | 146 | 145 | 132 | 100 |
| Feedback comparator hysteresis at FB (mV) | 4.97 | 6.50 | 6.58 | 4.77 | 4.55 | 5 |
| Rail idle current (uA) | 1.20 | 6.44 | 2.27 | 1.16 | 1.44 | 3 at tt (row), 2.0 (budget) |

No row of the specification or of the design review misses there. What misses the plan's budgets: the oscillator ratio at ss_passives_low (46.6) is below the plan's 48 for an extracted core, though above the specification's 45; the current-limit trip falls to 8.5 to 9.3 mV at the low-rail crossings, below the 10 mV budget, and the comparator's delay reads 132 to 149 ns against 100 ns, as it does at the locked corners; the zero-current comparator is 13.4 ns late at ff_passives_high, which leaves little room for its late offset; and the rail idle current reaches 6.44 uA at ff_hot_low, where leakage dominates. The specification asks for the idle current at typical only. With EN low, at the end of a burst, the comparator trips late at ff_hot_low and ff_passives_high, which leaves a small reverse current to the last pulse of a burst only. These are listed in `signoff/pending`. The end-of-burst tail of 52.5 ns at ss_passives_low in the run before calb_zcd's EN input now reads 12.0 ns.

### Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, and the row named beside it must fail there.

| Patch | Slip | Row that fails | Figure under the fault |
|---|---|---|---|
| `pfet_short_channel.patch` | synchronous pfet drawn at L = 0.15 um instead of 0.25 um | pfet_leakage | 141 uA of off leakage at ff_hot |
| `zcd_sinks_swapped.patch` | the zero-current comparator's 129 and 110 sink units swapped, so it trips late | model_reverse_current | 9.34 mA of reverse current at the pfet opening over the model's map |
| `osc_mirror_pattern.patch` (oscillator core) | a fourth on unit drawn in place of a shorted unit in the mirror row | osc_core_ratio | T_ON/T_OFF of 36.7 to 39.7 |

The figures come from the faults check of the clean-clone run of commit 0559759 (the first two from the schematic, the third from the extracted core). The second fault moves only figures of the model among the judged rows. In its run the transistors read 72.80 % at 100 mV and 50 uA against 72.82 % without it, since the pfet opens at about -8.3 mA and the next on phase takes that current over. The model, with the comparator's parameters from its block deck (10.0 mV late), reads 71.96 % there, the same reverse current at every pulse, no start-up at 50 mV and no regulation at any 50 mV point of its map, so its own testbench counts eight failed checks as well.

## Simulation

Every simulation runs with gear integration and KLU, one ngspice thread a run. The charge of a logic node is far below any useful chgtol, so ngspice's truncation error control never sees a latch or a detector decide. With steps of tens of nanoseconds the first benches ended off phases at the wrong current, read T_ON several percent off, and landed latches in their set state or at their balance point inside one step, which stopped a 50 mV run or held the pfet open with the whole current flowing (doc/failures.md). Outside the switching the run needs no tight tolerance, so `benches/solver.spice` keeps the default reltol of 1e-3, chgtol = 5e-13, bypass and a 1 us limit, and starts the operating point from gmin stepping (`noopiter`), since the direct Newton attempt overflowed a power in the kit's resistor model at some corners.

The converter benches (regulation_50mv, efficiency_100mv, load_step and regulation_30mv) add two controls. The step clocks of `benches/steps.spice` are sines on 10 pF bench nodes, gated by ARM, by the on timer's ramp above 0.3 V and by EN, which keep the off phases near 5 ns steps. The step guard of `benches/guard.spice` is a Verilog-A module (`benches/step_guard.va`, built by openvaf into `build/step_guard.osdi` and loaded through `[spice] osdi`) that bounds the step with `$bound_step` from copies of the logic nodes on bench nodes:

| While | Step bound |
|---|---|
| the on detector's first inverter (DONA) rises towards its trip, about 10 ns after an ARM edge, about 20 ns after a RUN_ON edge | 1 ns |
| about 2 us after an EN edge | 2 ns |
| a node of the phase latch or the pfet latch sits more than 0.3 V from both rails | 0.1 ns |

ngspice applies the bound when it judges the step just taken, so a step that ends inside a decision is rejected and retaken short. With it every 50 mV run ends, and the longest step across an edge of NG (`edge_step_ns`) is 0.10 to 0.37 ns in every converter run (`signoff sim` on the working tree of commit dfd3ac3, schematic). The current-limit bench carries `benches/edges.spice` instead: breakpoints from an XSPICE square wave while the on detector or the current-limit comparator's second stage starts to move and for about 10 ns after each ARM edge, a clock that rejects any step that lands with a logic node between the rails, and the direct operating-point attempt, because gmin stepping with its XSPICE clock crashed ngspice. It also holds its steps to 50 ns, since a 300 ns step inside an on phase followed by a 0.6 ns breakpoint step once landed the off latch set and ended six of 17 on phases at tt early (doc/failures.md). The guard replaced that square wave in the converter benches because the square wave nearly tripled the points of a run even at its idle rate.

A converter run starts from an output pre-charged to 1.15 V and ends by `autostop` on a measure of EN seen through a 3 us filter and a 25 us delay, after the first valley, or after the second at the typical corner without mismatch, where the efficiency is taken over the whole regulation cycle between the two valleys. `benches/measure.py` reads the waveforms that the run writes and prints every figure, among them `edge_step_ns`. Its own tests are in `tests/` (`make unit`).

### Convergence run

`make convergence` runs efficiency_100mv at tt twice, with the step control above and with it tightened twofold: reltol and chgtol halved, both step clocks twice as fast and the three bounds of the guard halved. The figures are taken over the whole regulation cycle between the first and second valleys. The two runs were made with `signoff sim` on the working tree of commit dfd3ac3 beside other runs, so their times are upper bounds.

| Step control | Efficiency (%) | Valley (V) | Pulses | Newton iterations | Analysis time (s) |
|---|---|---|---|---|---|
| reltol = 1e-3, chgtol = 5e-13, step clocks and guard | 72.78 | 1.1997 | 51 | 168,710 | 101 |
| reltol = 5e-4, chgtol = 2.5e-13, clocks twice as fast, guard bounds halved | 72.74 | 1.1997 | 51 | 285,810 | 190 |

The efficiency moves by 0.04 points and the valley by less than 0.1 mV, within the 0.5 points and 1 mV allowed. With `benches/edges.spice` in full in place of the guard the same bench read 71.37 %, a gap that is not in the pulses of the first burst and stays open (`signoff/pending`).

### Simulation time

Each converter run prints its Newton iterations, time points and analysis time (`measure.py usage`). The figures below come from the clean-clone CI run of commit 2cfb250, where up to eight runs shared eight cores, so they bound the CPU time from above.

| Bench | Simulated | Pulses | Newton iterations | Points | Analysis time (s) |
|---|---|---|---|---|---|
| efficiency_100mv, tt | to the second valley | 51 | 167,916 | 42,171 | 114 |
| regulation_50mv, tt | to the second valley | 188 | 467,843 | 97,319 | 310 |
| regulation_50mv, ss_cold, ss_hot and ff_hot | to the first valley | 140 to 195 | 333,030 to 436,118 | 76,070 to 108,972 | 247 to 302 |
| regulation_50mv, ff_cold | to the first valley | 215 | 1,266,690 | 129,739 | 782 |
| regulation_50mv, samples 1 to 5 at tt | to the first valley | 119 to 174 | 310,751 to 423,252 | 68,255 to 85,150 | 213 to 286 |
| load_step, every corner | to the first valley after the step, the second at tt | 35 to 53 | 113,186 to 353,639 | 30,943 to 53,136 | 74 to 224 |

A 50 mV pulse costs about 2,500 to 2,700 Newton iterations at tt and ss_cold but about 5,900 at ff_cold, where the logic nodes take more iterations a point. The whole CI run took 18 minutes on eight cores and 106 CPU minutes, within 30 minutes and 150 CPU minutes, but regulation_50mv at ff_cold alone takes 13 minutes of analysis against the plan's 10 CPU minutes a bench (`signoff/pending`).

## Use

Two commands set everything up on a fresh machine with the SKY130 kit under `PDK_ROOT`:

| Command | What it does |
|---|---|
| `make main` | Netlists the cells and runs the converter at 100 mV input and 50 uA load at the typical corner, printing the valley and the efficiency. It exits non-zero while a row that it judges is missed. |
| `make test` | Netlists every cell, draws the oscillator core, runs the tests of the measure and model scripts, and runs the review benches at tt beside `signoff run` of `signoff/calb.toml` over every row, corner and mismatch sample, then `signoff run` of `signoff/calb_osc_core.toml` on the drawn core, and prints the open items. This is the test command. |

`bash .ci/run` installs the Debian packages that the project uses, checks for the tools it takes from the machine (xschem, ngspice, Magic, Netgen, KLayout, Verilator, openvaf and signoff), makes an empty home folder with the `.xschem` folder that xschem needs, and runs `make test`. One bench at one corner runs with `make bench BENCH=idle CORNER=tt`, the model bench with `make model` and the model's own testbench with `make model-tb`. `make layout` draws the oscillator core with Magic into `build/layout/`. Longer runs are make targets outside CI: `make convergence` (the convergence run, recorded above), `make regulation-30mv` (the 30 mV stretch row) and `make crossed` (the block benches at crossed corners, recorded above). The 30 mV run was last made on the working tree of commit 8217908 (Results).

The schematics in `xschem/` are the sources, drawn and edited by hand. The oscillator core's layout is drawn by the Magic script `layout/calb_osc_core.tcl`, and no GDS is kept in the project.

The project needs `signoff`, the sign-off command of this design flow. It judges every row of the specification at every corner and over mismatch, and its last line gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | The nine leaf cells as xschem schematics |
| `spice/calb_boost.spice` | The top level, joining the leaves by hand |
| `layout/` | The Magic script that draws the oscillator core |
| `model/` | The real-number SystemVerilog model, its Verilator testbench and its reference page |
| `benches/` | ngspice testbenches, one per row of the specification, block benches, the bench board, solver settings, step clocks and the Verilog-A step guard, `measure.py`, the model bench `model.py` with its block decks, and the configurations of the runs outside CI (`long.toml`, `crossed.toml`) |
| `tests/` | Tests of `measure.py` and `model.py` with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations of the converter and of the drawn oscillator core, the copies of the locked limits and the open items |
| `doc/` | Datasheet, design review table and design failures |
