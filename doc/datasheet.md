# CALB datasheet

CALB is an asynchronous PFM boost converter for SKY130 that regulates the valley of its output at 1.2 V from a thermoelectric generator. The control runs from the keep-alive rail, so the converter does not depend on its own output to start a pulse, and the low-side switch always gets the full rail as gate drive.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | Keep-alive rail, 1.62 to 1.98 V |
| VSS | supply | Analog ground |
| PGND | supply | Power ground of the low-side switch |
| VIN | input | Generator side of the inductor, for the anti-ring switch |
| LX | inout | Switch node |
| VOUT | output | Regulated output, 1.2 V valley |
| VREF | input | 0.6 V reference from the system |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Rail VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 105 | C |
| Generator open-circuit voltage | 0.05 | | 0.4 | V |
| Generator source resistance | | 1 | | ohm |
| Inductor | | 22 (0.5 ohm DCR, 2 pF) | | uH |
| Output capacitor | | 4.7 (20 mohm ESR) | | uF |
| Input capacitor | | 10 | | uF |
| VREF | | 0.6 (through 10 kohm) | | V |

## Operation

The feedback comparator asserts EN when the divided output falls below VREF. The steering latch then starts an on phase: the anti-ring switch opens, the low-side nfet closes and C_ON charges. The on phase ends when the on detector fires or when the current limit trips after its blanking time, whichever comes first. A falling EN never shortens an on phase.

In the off phase the nfet opens, C_OFF charges and the zero-current comparator is armed. The synchronous pfet is closed once the latch has seen LX above VOUT (LXHI), and zero current is latched from the first ZC that follows in the same off phase, which opens the pfet. The comparator trips a few millivolts early while EN is high, so that the next on phase takes over what current is left, and drops that offset while EN is low, so that the last pulse of a burst opens the pfet near zero current. The next on phase starts at the later of the off detector and zero current, and only while EN is high. Otherwise the converter idles with the pfet open and the anti-ring switch closed across the inductor. A pulse too small to lift LX ends at the off detector, and a third timer half of the oscillator core opens the pfet after about T_ON/3 if zero current never comes.

On a rail ramp as fast as the testbenches' 10 us, the steering latch is held idle until the bias is ready (BIAS_OK, which calb_bias raises 19.2 to 40.5 us later than its judgement of the core current alone (bias_startup, clean-clone runs of commits d99ae07 and ed67893, schematic), once the current-limit reference has settled), and the pfet, whose gate driver runs from VOUT, stays open while the rail ramps up under a charged output. On slower ramps at high temperature BIAS_OK rises far below the rail range, and on a 1 ms ramp at ff_hot the converter was seen switching on the low rail and drawing current back from the output until the rail was up (in a deck outside the project's benches, not kept, made before the settle timer, which delays BIAS_OK by only 19.2 to 40.5 us on the 10 us ramp). Below about 1 V on VOUT the zero-current comparator has no headroom. The rail-powered LX detector that the plan gives that range is not in the reworked comparator, so start-up from an empty output is shown by the model only. At tt with a 50 mV input the circuit fails to start from an empty output: its output stops rising below 1 V, where the pfet bound ends the off phases with current flowing back from the output (open, `signoff/pending`).

## Electrical characteristics

All figures come from the schematic, with the oscillator core simulated from the extraction of its drawn layout, over the five corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 105 C), ff_cold (ff, 1.98 V, -40 C) and ff_hot (ff, 1.98 V, 105 C). They come from the `signoff run` of commit 0559759 on a clean clone (2026-12-21), which signed off with SIGNOFF PASS, except the 30 mV row, which comes from a run outside CI on the working tree of commit 8217908. The README gives each figure per corner.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output valley | 50 mV, 20 uA, corners | 1.1993 | 1.1995 | 1.1998 | V | schematic |
| Output valley | 50 mV, 20 uA, 5 mismatch samples at tt | 1.1951 | | 1.1996 | V | schematic |
| Output valley | 30 mV, 20 uA, tt | | 1.1993 | | V | schematic |
| Output valley | 100 mV, 50 uA, tt | | 1.1997 | | V | schematic |
| Valley after a 5 to 100 uA step | 100 mV, corners | 1.1995 | 1.1996 | 1.1997 | V | schematic |
| Lowest output across the step, from the 1.15 V pre-charge | 100 mV, corners | 1.1499 | | | V | schematic |
| Efficiency | 100 mV, 50 uA, tt | | 72.8 | | % | schematic |
| Efficiency | 100 mV, 50 uA, tt | | 73.0 | | % | model |
| Efficiency | 50 mV, 20 uA, tt | | 63.1 | | % | schematic |
| Efficiency | 30 mV, 20 uA, tt | | 50.6 | | % | schematic |
| Rail idle current | 1.8 V, 27 C, no switching | | 1.588 | | uA | schematic |
| Peak inductor current at the limit, lowest trip after BIAS_OK | 300 mV, corners | 31.4 | 41.4 | 48.6 | mA | schematic |
| Peak inductor current at the limit, highest trip | 300 mV, corners | 31.7 | 42.2 | 49.4 | mA | schematic |
| Peak inductor current at the limit, highest trip | 300 mV, 5 samples each at ff_cold and ss_hot | 37.7 | | 57.0 | mA | schematic |
| Peak inductor current at the limit, lowest trip after BIAS_OK | 300 mV, 5 samples each at ss_cold, ff_cold and ss_hot | 31.1 | | 56.1 | mA | schematic |
| Time with LX above VOUT + 0.5 V, per pulse | 300 mV, corners | 1.9 | 11.4 | 16.8 | ns | schematic |
| Bias start-up, from the rail ramp | 10 us rail ramp, corners | 31.4 | 43.1 | 64.9 | us | schematic |
| T_ON/T_OFF | corners | 48.3 | 51.0 | 52.3 | | extracted core |
| T_ON/T_OFF | 20 mismatch samples, tt | 47.9 | | 56.8 | | extracted core |
| Feedback comparator hysteresis at FB | corners | 4.62 | 5.57 | 6.82 | mV | schematic |
| pfet on-resistance at V_GS = -1.2 V | corners | 1.01 | 1.34 | 2.17 | ohm | schematic |
| nfet on-resistance | corners | 0.206 | 0.300 | 0.419 | ohm | schematic |
| pfet off leakage, 1.1 V across | corners | | | 0.011 | uA | schematic |
| nfet off leakage, LX at 1.2 V | corners | | | 0.266 | uA | schematic |
| Dead time, pfet open to nfet closed | corners | 5.63 | 8.81 | 13.47 | ns | schematic |
| Zero-current comparator early offset, EN high | tt | | 5.5 | | mV | schematic |
| Zero-current comparator early offset, EN low | tt | | 1.5 | | mV | schematic |
| Oscillator core area | drawn | | 40,188 | | um2 | layout |

The converter benches bound the solver step with the step guard described in the README, so every switching edge of the figures above falls inside a step of at most 0.37 ns. With the older breakpoint control of the current-limit bench in its place, the 100 mV efficiency read 71.37 %, a gap that is not explained yet (README, Simulation). The highest trip at the current limit over mismatch, 57.0 mA in ff_cold sample 3, leaves 3 mA to the 60 mA limit. The 30 mV run had one off phase with two pfet closures. The plan's budgets that are still missed (current-limit offset and delay, zero-current comparator late offset, feedback comparator hysteresis and current, oscillator fixed delay) are listed in `signoff/pending`.
