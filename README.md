# CALB

CALB is a thermoelectric-harvesting boost converter IP for SKY130. It regulates the valley of its output at 1.2 V from a generator of 50 mV and up, using an asynchronous pulse-frequency-modulated controller and on-chip power switches. It is meant for a battery-assisted condition sensor, and runs its control from a 1.62 to 1.98 V keep-alive rail over -40 to 105 C. The inductor, the capacitors and the generator are off chip.

The controller is built around a ratioed oscillator. Two symmetric half-circuits charge C_ON (24 units) and C_OFF (one unit) from mirrored currents in the ratio 3 to 8, up to the thresholds of identical detectors, so T_ON/T_OFF depends only on the capacitor and current ratios. With T_ON/T_OFF near 56 the converter reaches the conversion ratio of 23 that 50 mV needs, and the off phase is always ended by zero inductor current. A third, shorter half of the same units bounds the time the synchronous pfet may stay closed.

## Block diagram

```
 VIN --(22 uH)-- LX --+-- calb_power: pfet (L = 0.25) -- VOUT --+-- calb_divider (1.5 pF feed-forward) -- FB
   |                  +-- nfet, sense finger -- CS                +-- load, 4.7 uF
   +------------------+-- anti-ring switch (idle only)
 LX, VOUT --------- calb_zcd ------ ZC, LXHI
 CS, CSN ---------- calb_clc ------ ILIM
 FB, VREF --------- calb_fbc ------ EN
 EN ZC LXHI ILIM DONE_ON DONE_OFF DONE_PFET BIAS_OK -- calb_steer -- RUN_ON RUN_OFF ARM CLC_ON N_ON P_ON DAMP
 RUN_ON RUN_OFF P_ON -- calb_osc_core -- DONE_ON DONE_OFF DONE_PFET
 N_ON P_ON DAMP --- calb_driver (PG stage on VOUT, level shifter back to the rail) -- NG PG DG -- calb_power
 calb_bias -------- bias currents to every block, BIAS_OK to calb_steer
```

## Operation

The feedback comparator asserts EN when the divided output falls below VREF, so the output valley is regulated. The steering latch then starts an on phase: the anti-ring switch opens, the low-side nfet closes and C_ON charges. The on phase ends at DONE_ON, or at ILIM once the 50 to 100 ns blanking has passed. A falling EN never shortens an on phase.

In the off phase the nfet opens, C_OFF charges and the zero-current comparator is armed. The pfet closes on LXHI, so the body diode conducts only until the latch has seen LX above VOUT. Zero current is latched as a level (zero seen) from the first ZC that follows in the same off phase, and it opens the pfet. The next on phase starts at the later of DONE_OFF and zero seen, and only while EN is high. A pulse too small to lift LX ends at DONE_OFF if ZC is high then, and the third timer half ends any pfet conduction after about T_ON/3. While BIAS_OK is low the latch is held idle.

Every latch of calb_steer is static CMOS with one set and one reset, the reset written into the gate as the winner. The PG stage of calb_driver runs from VOUT, so the pfet stays open while the rail ramps up under a charged output, and a level shifter brings the PG sense back to the rail for the break-before-make of the nfet.

## Results

Every figure below comes from the schematic (xschem netlists with junction areas and estimated wire loads, kit models of sky130A). Nothing is extracted yet, and the real-number model does not exist yet. The block and oscillator figures come from the `signoff run` of commit f10530b made by `.ci/run` on a clean clone on 2026-12-20. The converter figures (regulation, load step, efficiency) were taken by `benches/measure.py` of commit e2c2e1d, which differs from f10530b in the measure script and the bench time limits only, from the waveforms of that run, and from `signoff sim` runs of commit e2c2e1d where that run had stopped a bench on its old 20 minute limit (regulation_50mv at tt, ff_cold and mismatch samples 2 and 3, load_step at tt and ff_cold). Open items are in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| valley_50mv (V) | 1.152 to 1.248 | no valley by 4 ms | 1.2002 | 1.1994 | no valley (glitch) | 1.1987 | unmet at tt and ff_cold |
| valley_50mv_mismatch (V), 5 samples at tt | 1.152 to 1.248 | 1.1977 to 1.2013 (samples 1, 4, 5) | | | | | unmet (samples 2 and 3 give no valley) |
| load_step_min (V) | at least 1.1 | no valley by 1 ms | 1.1499 | 1.1499 | 1.1499 | 1.1499 | unmet at tt |
| main_corners, valley after the step (V) | 1.152 to 1.248 | no valley by 1 ms | 1.2001 | 1.1993 | 1.1994 | 1.1990 | unmet at tt |
| efficiency_100mv (%) | at least 50 | 69.86 | | | | | met |
| main_typical, valley at 100 mV (V) | 1.152 to 1.248 | 1.1994 | | | | | met |
| idle_current (uA) | at most 3 | 1.562 | | | | | met |
| current_limit, true peak (mA) | 25 to 60 | 38.6 | 29.5 | 34.7 | 47.9 | 44.2 | met |
| current_limit_mismatch (mA), 5 samples each | 25 to 60 | | | 34.3 to 40.1 | 45.6 to 58.2 | | met |
| bias_startup (us) | at most 100 | 16.2 | 24.8 | 16.3 | 15.7 | 12.1 | met |
| osc_ratio | at least 45 | 56.5 | 57.6 | 55.6 | 57.0 | 54.0 | met |
| osc_ratio_mismatch, 20 samples at tt | at least 45 | 39.97 to 58.72 | | | | | unmet (sample 18) |
| osc_ratio_spread_pct | at most 20 | 4.4 | | | | | met |
| efficiency_50mv (%), stretch | at least 55 | not measured | | | | | printed, gates nothing |
| valley_30mv (V), stretch | 1.152 to 1.248 | not run | | | | | runs outside CI |
| model_agreement | at most 3 points | | | | | | not built |

The project's own rows, from the design review, in the same runs:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| pfet_leakage (uA) | at most 2 | 0.000004 | 0.000001 | 0.0028 | 0.000001 | 0.0111 | met |
| nfet_leakage (uA) | at most 2 | 0.0018 | 0.000005 | 0.053 | 0.000034 | 0.266 | met |
| dead_time, pfet open to nfet closed (ns) | 5 to 15 | 8.81 | 12.69 | 13.47 | 5.63 | 6.80 | met |
| short_on_phases, 50 mV | 0 | not measured | 0 | 0 | not measured | 0 | unmet (not measured at tt and ff_cold) |
| pfet_closures per off phase, 50 mV | at most 1 | not measured | 2 | 1 | not measured | 2 | unmet |
| en_edges within 2 us, 50 mV | at most 1 | not measured | 1 | 1 | not measured | 1 | unmet (samples 1 and 4 give 3) |
| en_edges_ramp, fbc bench | exactly 2 | 2 | 4 | 2 | 2 | 6 | unmet |
| lx_high_time, 300 mV (ns) | at most 20 | 81.0 | 114.5 | 0.7 | 79.1 | 77.7 | unmet |

At tt, regulation_50mv and load_step had not ended their first burst after 33 and 27 minutes of analysis, and the same held for two of the five mismatch samples at 50 mV, while 100 mV at 50 uA regulates at tt. The cause is not found yet. The benches now stop at 4 ms and 1 ms of simulated time within a 60 minute limit, so such a run fails its row whichever ends it first. At ff_cold the 50 mV run stopped at a glitch of EN after its first burst, which the bench's stop condition takes for a valley.

The review benches print, at tt in the same run: `starved` 18 on phases in 150 us at 5 mV with a reverse peak of 1.74 mA; `empty` from VOUT = 0 V a peak inductor current of 14.9 mA at 50 mV and 37.8 mA at 400 mV over the first 200 us; `zcd` a delay of -82.2 ns on the 40 mV/us ramp and -30.6 ns on the 80 mV/us ramp (negative is early), an early offset of 4.1 mV and a false ZC of 0.016 V after ARM. The switches bench reads the pfet at 1.34 ohm and the nfet at 0.300 ohm at tt, and the driver draws 16.6 pC from VOUT for each PG cycle.

## Simulation

Every simulation runs with gear integration and KLU, one ngspice thread a run. The charge of a logic node is far below any useful chgtol, so ngspice's truncation error control never sees a latch or a detector decide, and with steps of tens of nanoseconds it ended off phases at the wrong current, read T_ON several percent off and once stranded a latch at its balance point. The converter and current-limit benches therefore add the step clocks of `benches/steps.spice`: sines on 10 pF bench nodes, which touch nothing in the converter, gated by ARM (about 1.5 ns steps through every off phase), by the on timer's ramp above 0.3 V (about 40 ns steps at the end of every on phase) and by EN at the start of every on phase. With the switching resolved this way, the rest of the run needs no tight tolerance, so `benches/solver.spice` keeps the default reltol of 1e-3, chgtol = 5e-13, bypass and a 1 us limit. A converter run starts from an output pre-charged to 1.15 V and ends by `autostop` on a measure of EN seen through a 3 us filter and a 25 us delay, after the first valley, or after the second at the typical corner without mismatch, where the efficiency is taken over the whole regulation cycle between the two valleys. `benches/measure.py` reads the waveforms that the run writes and prints every figure, among them `edge_step_ns`, the longest solver step across an edge of NG. Its own tests are in `tests/` (`make unit`).

### Convergence run

`make convergence` runs efficiency_100mv at tt twice, with the step control above and with it tightened twofold: reltol and chgtol halved and both step clocks twice as fast. The figures are taken over the whole regulation cycle between the first and second valleys. The two runs were made on commit d99ae07 beside the clean-clone CI run, so their times are inflated by that load.

| Step control | Efficiency (%) | Valley (V) | Pulses | Newton iterations | Analysis time (s) |
|---|---|---|---|---|---|
| reltol = 1e-3, chgtol = 5e-13, clocks 1.5 and 40 ns | 72.74 | 1.1997 | 51 | 101,610 | 302 |
| reltol = 5e-4, chgtol = 2.5e-13, clocks 0.75 and 20 ns | 72.78 | 1.1997 | 51 | 201,790 | 548 |

The efficiency moves by 0.04 points and the valley by less than 0.1 mV, within the 0.5 points and 1 mV allowed. Before the step clocks, with reltol = 1e-4 alone, the same pair of runs moved the efficiency by 2.0 points.

### Simulation time

CPU_TABLE

## Use

Two commands set everything up on a fresh machine with the SKY130 kit under `PDK_ROOT`:

| Command | What it does |
|---|---|
| `make main` | Netlists the cells and runs the converter at 100 mV input and 50 uA load at the typical corner, printing the valley and the efficiency. It exits non-zero while a row that it judges is missed. |
| `make test` | Netlists every cell, runs the tests of the measure script, and runs the review benches at tt beside `signoff run` over every row, corner and mismatch sample, then prints the open items. This is the test command. |

`bash .ci/run` installs the Debian packages that the project uses, makes an empty home folder with the `.xschem` folder that xschem needs, and runs `make test`. One bench at one corner runs with `make bench BENCH=idle CORNER=tt`. Longer runs are make targets outside CI: `make convergence` (the convergence run, recorded above), `make regulation-30mv` (the 30 mV stretch row) and `make crossed` (the block benches at crossed corners). The last two have not been run on this design.

The schematics in `xschem/` are the sources, drawn and edited by hand.

The project needs `signoff`, the sign-off command of this design flow. It judges every row of the specification at every corner and over mismatch, and its last line gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | The nine leaf cells as xschem schematics |
| `spice/calb_boost.spice` | The top level, joining the leaves by hand |
| `benches/` | ngspice testbenches, one per row of the specification, block benches, the bench board and solver settings, `measure.py`, and the configurations of the runs outside CI (`long.toml`, `crossed.toml`) |
| `tests/` | Tests of `measure.py` with their inputs in `tests/cases/`, and the planted fault in `tests/faults/` |
| `signoff/` | The sign-off configuration, the copies of the locked limits and the open items |
| `doc/` | Datasheet, design review table and design failures |
