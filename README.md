# CALB

CALB is a thermoelectric-harvesting boost converter IP for SKY130. It regulates the valley of its output at 1.2 V from a generator of 50 mV and up, using an asynchronous pulse-frequency-modulated controller and on-chip power switches. It is meant for a battery-assisted condition sensor, and runs its control from a 1.62 to 1.98 V keep-alive rail over -40 to 105 C. The inductor, the capacitors and the generator are off chip.

The controller is built around a ratioed oscillator. Two symmetric half-circuits charge C_ON (24 units) and C_OFF (one unit) from mirrored currents in the ratio 3 to 8, up to the thresholds of identical detectors, so T_ON/T_OFF depends only on the capacitor and current ratios. With T_ON/T_OFF near 60 the converter reaches the conversion ratio of 23 that 50 mV needs, and the off phase is always ended by zero inductor current.

## Block diagram

```
 VIN --(22 uH)-- LX --+-- calb_power: pfet --------- VOUT --+-- calb_divider -- FB
   |                  +-- nfet, sense finger -- CS          +-- load, 4.7 uF
   +------------------+-- anti-ring switch (idle only)
 LX, VOUT --------- calb_zcd ------ ZC, LXHI
 CS, CSN ---------- calb_clc ------ ILIM
 FB, VREF --------- calb_fbc ------ EN
 EN ZC LXHI ILIM DONE_ON DONE_OFF BIAS_OK -- calb_steer -- RUN_ON RUN_OFF ARM CLC_ON N_ON P_ON DAMP
 RUN_ON, RUN_OFF -- calb_osc_core -- DONE_ON, DONE_OFF
 N_ON P_ON DAMP --- calb_driver (PG stage on VOUT) -- NG PG DG -- calb_power
 calb_bias -------- bias currents to every block, BIAS_OK to calb_steer
```

## Results

Every figure below comes from the schematic (xschem netlists with junction areas and estimated wire loads, kit models of sky130A), in the `signoff run` of commit 12f1b01 made by `.ci/run` on a clean clone on 2026-12-20. Nothing is extracted yet, and the real-number model does not exist yet. Open items are in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| valley_50mv (V) | 1.152 to 1.248 | 1.1995 | 1.2002 | 1.1994 | over the 40 min limit | no cycle in 9 ms | unmet at ff_cold and ff_hot |
| valley_50mv_mismatch (V), 5 samples at tt | 1.152 to 1.248 | 1.1973 to 1.2031 | | | | | met |
| load_step_min (V) | at least 1.1 | 1.1500 | 1.1500 | 1.1500 | 1.1499 | 1.1497 | met |
| main_corners, valley after the step (V) | 1.152 to 1.248 | 1.1991 | 1.1998 | 1.1990 | 1.1992 | 1.1986 | met |
| efficiency_100mv (%) | at least 50 | 44.1 | | | | | unmet |
| main_typical, valley at 100 mV (V) | 1.152 to 1.248 | 1.1993 | | | | | met |
| idle_current (uA) | at most 3 | 1.585 | | | | | met |
| current_limit, true peak (mA) | 25 to 60 | 39.6 | 29.1 | 35.5 | 47.0 | 43.6 | met |
| bias_startup (us) | at most 100 | 17.1 | 26.1 | 15.2 | 26.5 | 11.8 | met |
| osc_ratio | at least 45 | 56.4 | 57.6 | 55.5 | 56.9 | 53.9 | met |
| osc_ratio_mismatch, 20 samples at tt | at least 45 | 51.5 to 63.5 | | | | | met |
| osc_ratio_spread_pct | at most 20 | -4.4 to +2.1 | | | | | met |
| efficiency_50mv (%), stretch | at least 55 | 61.9 | | | | | met |
| valley_30mv (V), stretch | 1.152 to 1.248 | no regulation cycle in 14 ms | | | | | unmet, printed |
| model_agreement | at most 3 points | | | | | | not built |

The review benches print, at tt in the same run: `starved` 19 on phases in 150 us at 5 mV with a reverse peak of 2.1 mA; `empty` from VOUT = 0 V a peak inductor current of 15.0 mA at 50 mV and 38.5 mA at 400 mV over the first 200 us; `zcd` a delay of -82.7 ns on the 40 mV/us ramp and -30.8 ns on the 80 mV/us ramp (negative is early), an early offset of 4.1 mV and a false ZC of 0.011 V after ARM; `clc` a trip of 9.9 mV against a CSREF of 10.2 mV and 4.8 uA from the rail while enabled. `current_limit` prints a peak V(LX) of 1.46 to 2.26 V over the corners (2.26 V at ff_cold).

## Simulation time

Each bench is one ngspice run on one thread, with KLU. The times below are the wall times of the tt runs in the CI run above, with eight or more runs sharing eight cores, so they bound the CPU time from above.

| Bench | Simulated | Time (s) |
|---|---|---|
| regulation_50mv | 9 ms | 732 (over the 2400 s limit at ff_cold) |
| efficiency_100mv | 5.5 ms | 381 |
| load_step | 2.6 ms | 255 (about 1800 at ff_cold) |
| empty | 2 x 200 us | 250 |
| zcd | 83 us | 109 |
| bias_startup | 150 us | 98 |
| starved | 150 us | 88 |
| clc | 196 us | 86 |
| current_limit | 80 us | 58 |
| oscillator | to the sixth on phase | 37 |
| idle | 300 us | 12 |
| regulation_30mv | 14 ms | 1236 |

The first whole-converter run (40 us of the current_limit bench at tt, first cut of the cells) took 21 ms per time point with ngspice's default solver and 12 ms with KLU, which is why every bench runs with KLU.

## Use

Two commands set everything up on a fresh machine with the SKY130 kit under `PDK_ROOT`:

| Command | What it does |
|---|---|
| `make main` | Netlists the cells and runs the converter at 100 mV input and 50 uA load at the typical corner, printing the valley and the efficiency. It exits non-zero while a row that it judges is missed, as efficiency_100mv is now. |
| `make test` | Netlists every cell, runs the review benches at tt beside `signoff run` over every row, corner and mismatch sample, and prints the open items. This is the test command. |

`bash .ci/run` installs the Debian packages that the project uses, makes an empty home folder with the `.xschem` folder that xschem needs, and runs `make test`. One bench at one corner runs with `make bench BENCH=idle CORNER=tt`. The schematics are written by the scripts in `xschem/draw`, and `make schematics` rewrites them; edit the scripts, not the schematics.

The project needs `signoff`, the sign-off command of this design flow. It judges every row of the specification at every corner and over mismatch, and its last line gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | The nine leaf cells as xschem schematics |
| `spice/calb_boost.spice` | The top level, joining the leaves by hand |
| `benches/` | ngspice testbenches, one per row of the specification, and block benches |
| `signoff/` | The sign-off configuration, the copy of the locked limits and the open items |
| `doc/` | Design review table and design failures |
