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

In the off phase the nfet opens, C_OFF charges and the zero-current comparator is armed. The synchronous pfet is closed once the latch has seen LX above VOUT (LXHI), and zero current is latched from the first ZC that follows in the same off phase, which opens the pfet. The next on phase starts at the later of the off detector and zero current, and only while EN is high. Otherwise the converter idles with the pfet open and the anti-ring switch closed across the inductor. A pulse too small to lift LX ends at the off detector, and a third timer half of the oscillator core opens the pfet after about T_ON/3 if zero current never comes.

While BIAS_OK is low the steering latch is held idle. The pfet's gate driver runs from VOUT, so the pfet stays open while the rail ramps up under a charged output. While VOUT is below the zero-current comparator's headroom, LXHI is held low and ZC comes from a rail-powered LX detector, so the body diode charges the output and the off phase still ends at zero current.

## Electrical characteristics

All figures come from the schematic, over the five corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 105 C), ff_cold (ff, 1.98 V, -40 C) and ff_hot (ff, 1.98 V, 105 C). The block and oscillator figures come from the `signoff run` of commit f10530b on a clean clone. The converter figures were taken by the measure script of commit e2c2e1d from the waveforms of that run, and from `signoff sim` runs of commit e2c2e1d for the runs that the first one stopped on its time limit; the two commits hold the same design. None comes from the model or from an extracted layout yet. The README gives each figure per corner, and the rows still unmet are listed in `signoff/pending`.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output valley | 50 mV, 20 uA, ss_cold, ss_hot, ff_hot (unmet at tt and ff_cold) | 1.1987 | | 1.2002 | V | schematic |
| Output valley | 50 mV, 20 uA, mismatch samples 1, 4 and 5 at tt (unmet in 2 and 3) | 1.1977 | | 1.2013 | V | schematic |
| Output valley | 100 mV, 50 uA, tt | | 1.1994 | | V | schematic |
| Valley after a 5 to 100 uA step | 100 mV, every corner but tt (unmet at tt) | 1.1990 | | 1.2001 | V | schematic |
| Lowest output across the step, from the 1.15 V pre-charge | 100 mV, every corner but tt | 1.1499 | | | V | schematic |
| Efficiency | 100 mV, 50 uA, tt | | 69.9 | | % | schematic |
| Efficiency | 50 mV, 20 uA, tt | | not measured | | % | schematic |
| Rail idle current | 1.8 V, 27 C, no switching | | 1.562 | | uA | schematic |
| Peak inductor current at the limit | 300 mV, corners | 29.5 | 38.6 | 47.9 | mA | schematic |
| Peak inductor current at the limit | 300 mV, 5 samples each at ff_cold and ss_hot | 34.3 | | 58.2 | mA | schematic |
| Bias start-up, from the rail ramp | | 12.1 | 16.2 | 24.8 | us | schematic |
| T_ON/T_OFF | corners | 54.0 | 56.5 | 57.6 | | schematic |
| T_ON/T_OFF | 20 mismatch samples, tt | 39.97 | | 58.72 | | schematic |
| pfet on-resistance at V_GS = -1.2 V | corners | 1.01 | 1.34 | 2.17 | ohm | schematic |
| nfet on-resistance | corners | 0.206 | 0.300 | 0.419 | ohm | schematic |
| pfet off leakage, 1.1 V across | corners | | | 0.011 | uA | schematic |
| nfet off leakage, LX at 1.2 V | corners | | | 0.266 | uA | schematic |
| Dead time, pfet open to nfet closed | corners | 5.63 | 8.81 | 13.47 | ns | schematic |
| Zero-current comparator early offset | tt | | 4.1 | | mV | schematic |

The T_ON/T_OFF minimum of 39.97 at one mismatch sample is below the specification's 45 and is open. At tt the 50 mV run and the load step had not ended their first burst when they were stopped, and the 50 mV run at ff_cold stopped at a glitch of EN, so those valleys are unmet. The area is not reported yet, because no block is drawn.
