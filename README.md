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

Every figure below comes from the schematic (xschem netlists with junction areas and estimated wire loads, kit models of sky130A), except that the oscillator core is simulated from the extraction of its drawn layout in every bench, and the model row compares the real-number model with the transistors. They come from the `signoff run` of commit d99ae07 made by `.ci/run` on a clean clone on 2026-12-20 (CI run below), except the load step at tt, ss_hot and ff_hot, which that run stopped at 1 ms before its valley and which were run again with `signoff sim` at 2.5 ms on commit LOADSTEP_COMMIT (load-step runs below). Open items are in `signoff/pending`.

RESULTS_TABLE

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
