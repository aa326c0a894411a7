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

RESULTS_TABLE

## Use

Two commands set everything up on a fresh machine with the SKY130 kit under `PDK_ROOT`:

| Command | What it does |
|---|---|
| `make main` | Netlists the cells and runs the converter at 100 mV input and 50 uA load at the typical corner, printing the valley and the efficiency. |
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
