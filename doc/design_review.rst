Design review
=============

The plan was reviewed before any design work, a second reading of the plan raised three more cases, and the first transistor cut, the revised plan and the later rework of the comparators, the step guard and the model were reviewed again. Each finding below held for the design it names. The tables give the failing case, its severity, the fix and the bench that covers it. Bench and row names are those of ``signoff/calb.toml``, and the figures of the status table come from the run it names.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The rail ramps from 0 V under an output charged to 1.15 V. PG cannot rise above the rail, so the pfet conducts the output back into the input for several microseconds and the output sags.
     - high
     - The PG stage runs from a supply that is at or above VOUT while the rail is low (now VOUT itself, see case 2 below).
     - ``bias_startup`` prints ``ipeak_ramp``; ``load_step`` prints ``vout_min`` over the whole run; ``idle`` prints ``switching_edges``.
   * - 2
     - Current limit at ff_cold and 300 mV. With an R·C-based on-time of 6 us the on phase ends before the current reaches the trip, so no ILIM edge exists.
     - high
     - Typical T_ON is 7.5 us, so T_ON is at least 5.5 us at every corner.
     - ``current_limit`` at every corner prints ``t_on``, the length of the third on phase, which is far below T_ON when the limit ends it. That figure came out negative at tt and ff_hot in the last run, a fault of its measure that stands in ``signoff/pending``; ``ipeak`` is unaffected.
   * - 3
     - The zero-current comparator on 0.25 uA per branch decides 50 to 230 ns late, and the current reverses by 52 mA/us meanwhile.
     - high
     - The decision branch draws 10 to 20 uA from VOUT only while ARM is high, with a built-in early offset.
     - ``zcd`` block bench (delay and offset on 40 and 80 mV/us ramps); ``regulation_50mv`` at every corner and over mismatch.
   * - 4
     - The current-limit comparator on 0.2 uA per branch needs 0.3 to 1.5 us on the slow sense ramp, so the peak overshoots by 4 to 18 mA.
     - high
     - The decision branch runs at a few microamps only while CLC_ON is high. The reference branch stays on.
     - ``clc`` block bench (delays on 1.4 and 4.6 mV/us ramps); ``current_limit``; ``idle``.
   * - 5
     - CSREF returned to VSS while the sense resistor returns through 30 mohm of PGND metal lowers the trip by 13 %.
     - medium
     - CSREF returns to CSN, the Kelvin point at the low end of the sense resistor, and the sense voltage at the trip is at least 10 mV.
     - ``current_limit`` at ss_hot and ff_cold. The top level carries the PGND metal between CSN and PGND.
   * - 6
     - The LX ring after each burst lasts longer than the idle time, so ngspice follows it through every idle period and CI runs for hours.
     - medium
     - An anti-ring nfet of about 2 kohm across the inductor closes in idle after zero current.
     - CPU time of every bench is recorded in the README.
   * - 7
     - Fixed capacitance on the timing nodes pulls the oscillator ratio toward the extracted floor.
     - low
     - Units of at least 200 fF and a current ratio of 8/3, for a ratio of 60.
     - ``oscillator`` at every corner and over 20 mismatch samples.
   * - 8
     - The off phase hangs when a pulse is too small to lift LX above VOUT, because the pfet waits for a zero crossing that never comes.
     - medium
     - The pfet closes only after LXHI. Without LXHI the off phase ends with the off detector, and a timer bounds the pfet's on time.
     - ``starved`` at 5 mV prints ``on_phases`` and ``reverse_peak``.
   * - 9
     - On a current-limited pulse at ff_cold the body diode carries 55 to 60 mA for the whole fixed dead time, and LX reaches about 2.1 V.
     - low
     - The pfet closes as soon as LXHI rises.
     - ``current_limit`` prints ``vlx_peak``, held to 2.0 V here.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Start-up from an empty output. Below the headroom of the zero-current comparator (about 1 V on VOUT) LXHI and ZC are invalid. A missing LXHI lets the off detector end the off phase after 125 ns with current still flowing, and the current ratchets past the limit.
     - high
     - While VOUT is below the comparator's headroom, LXHI is held low, the pfet stays open, and ZC comes from a rail-powered LX detector, so the off phase still ends at zero current.
     - ``empty`` from VOUT = 0 V at 50 and 400 mV, peak and reverse inductor current.
   * - R2
     - A cross-coupled pair cannot make max(VDD, VOUT) at ss_cold with 1.62 V on the rail and 1.2 V on the output, so PG stops near 0.9 V.
     - medium
     - The PG stage and its n-wells run from VOUT directly, behind a level shifter.
     - ``bias_startup`` prints ``ipeak_ramp``; ``switches`` prints ``ramp_leak``.
   * - R3
     - The trip budget of the current limit leaves out the untrimmed offset and the delay, so a fast-cold part can reach about 62 mA while the row reads the current at the ILIM edge.
     - medium
     - The bench reads the true inductor peak over every pulse (``ipeak``) and the current at the opening of the same pulse (``i_at_open``), and the row is judged over mismatch samples at ff_cold and ss_hot.
     - ``current_limit`` at every corner; row ``current_limit_mismatch``.

Review of the first transistor cut
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The solver steps across switching edges. With trapezoidal integration and a 1 us limit one step spans the end of an on phase, latches land at their balance point inside long steps, and the efficiency at 100 mV reads 16 points low.
     - high
     - Gear in every simulation, and reltol = 1e-4 in every converter bench, chosen by a convergence run. The measure prints the longest step across an NG edge.
     - The convergence run in the README; ``edge_step_ns`` of every converter run.
   * - 11
     - The off pfet (5200 um, L = 0.15) leaks 62 to 69 uA at ff_hot with its gate at its source, three times the 20 uA load, so the 50 mV burst never ends.
     - high
     - pfet_01v8 at L = 0.25, 10,400 um.
     - Rows ``pfet_leakage`` and ``nfet_leakage`` (``switches`` at every corner); ``regulation_50mv`` at ff_hot.
   * - 12
     - ZC trips, the body diode lifts LX again and ZC falls, so a pulse of a few nanoseconds half-sets the phase latch and on phases of 7 to 17 ns follow.
     - high
     - Zero current is latched as a level until RUN_OFF falls, and the phase set is held until RUN_ON has risen.
     - Row ``short_on_phases``; ``steer`` block bench.
   * - 13
     - EN chatters for about 1 us at each threshold, because a hysteresis branch switched on the FB side kicks a 1.2 Mohm node.
     - medium
     - Hysteresis current taken with its gate on VREF; 1.5 pF across the upper divider resistor.
     - Rows ``en_edges`` and ``en_edges_ramp``.
   * - 14
     - The zero-current comparator's armed current comes from a pfet used as a resistor and varies about three times over the corners, and its kick capacitors step the bias by an amount that follows the rail.
     - medium
     - Armed current mirrored from IB, bias gates held at their armed level, only the drains switched, no kick capacitors.
     - ``zcd`` at every corner.
   * - 15
     - The BIAS_OK pull-up is a chain of long pfets whose current rises with the rail, 82 nA at ff_cold against 100 nA of core current.
     - medium
     - The pull-up is four series units of the core mirror, a quarter of the core current.
     - Row ``bias_startup`` at every corner.
   * - 16
     - A VOUT-level node drives a gate whose source is on a 1.98 V rail, which is then half on.
     - medium
     - Level shifters in calb_driver and calb_zcd wherever the VOUT or LX domain drives a rail-domain gate.
     - ``driver`` (``vdd_rest``); ``idle``.
   * - 17
     - The one-pulse rule and the pfet on-time bound rest on bare capacitors and a pfet-resistor timer.
     - medium
     - Static latches; the bound is a copy of the on timer in the oscillator core.
     - ``steer``; ``starved`` at every corner.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - ARM rises while LX is still low, so the comparator's first answer is ZC. Latched from the first ZC, zero seen ends every off phase at T_OFF with current flowing.
     - high
     - Zero seen is set only by a ZC that follows LXHI in the same off phase. A pulse that never raised LXHI ends at DONE_OFF if ZC is high then.
     - Rows ``pfet_closures`` and ``short_on_phases``; ``starved``.
   * - 19
     - regulation_50mv cannot fit 10 CPU minutes at the first cut's cost of about 1,200 iterations of 3 ms a pulse, and regulation_30mv needs about 640 pulses.
     - high
     - A leaner control, stops at the first valley at every corner but tt, and the 30 mV stretch bench as a make target outside CI.
     - Iterations and points of every converter run, printed by ``measure.py usage``; the CPU times in the README.
   * - 20
     - A 55 mA pulse slews LX to the body-diode clamp of VOUT + 0.93 V faster than any LXHI path can close the pfet, so a 2.0 V bound on the peak cannot hold.
     - medium
     - The peak is budgeted as the clamped value, with the time above VOUT + 0.5 V bounded to 20 ns a pulse.
     - Row ``lx_high_time``; ``current_limit`` prints ``vlx_peak``.
   * - 21
     - pfet_01v8 at L = 0.25 needs about 11,000 um and 15 pC, against a PG taper sized for 5.3 pC.
     - low
     - 10,400 um (1.34 ohm, 14.8 pC at tt) and a PG taper of 4, 24 and 160 um.
     - ``driver`` (edges, ``pg_charge``) and row ``dead_time``.

Found in the converter runs
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - BIAS_OK released the latch before calb_clc's reference settled: first trips 20 mA at ss_cold.
     - high
     - A settle timer in calb_bias.
     - Rows ``current_limit_lowest`` and ``current_limit_lowest_mismatch``.
   * - 23
     - The enable edge of calb_clc kicks its mirror line PB towards the rail, through 23 mirror units whose source node the enable lifts, so the first trip after an idle stretch reads 5 to 11 % low (24.35 mA in ss_cold mismatch sample 4).
     - high
     - A short tail device in the second stage, leaving 13 source-switched units against 21 drain-switched ones, whose charges on PB cancel.
     - Rows ``current_limit_lowest`` and ``current_limit_lowest_mismatch``.
   * - 24
     - The zero-current comparator trips early by design, so the last off phase of a burst, which no on phase follows, leaves 3 mA to the pfet's body diode: 41.9 ns above VOUT + 0.5 V at tt.
     - medium
     - calb_zcd takes EN as a new port and adds 10 reference units while EN is low, so the last opening of a burst comes near zero current; while EN is high the comparator is unchanged.
     - Row ``lx_high_time``; ``zcd`` prints the delays and offset with EN low.
   * - 25
     - The model sent every reverse current at the pfet opening through the nfet's body diode, where the converter starts the next on phase from it, so a late comparator read 8.6 points apart from the transistors.
     - medium
     - The next on phase takes the reverse current over when it follows at once.
     - Rows ``model_reverse_current`` and ``model_checks``; the planted fault of the swapped comparator sinks.

Review of the reworked comparators, the step guard and the model
----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The low-VOUT path of case R1 is missing from calb_zcd, so below about 1 V on VOUT the pfet bound ends the off phase with current flowing back, and start-up from an empty output at 50 mV fails at tt.
     - high
     - None yet; case R1 is reopened.
     - Listed; no transistor run of the project covers VOUT from 0.2 to 1.0 V.
   * - 27
     - No row sees the reverse current of the late EN-low trip at the end of a burst (-1.36 mA at ss_cold, -2.1 mA in ff_cold mismatch sample 2); the model ties EN high and ``lx_high_time`` counts only LX above VOUT.
     - medium
     - None yet.
     - Listed.
   * - 28
     - The model's testbench counted no failure for a map point that does not regulate, and took the reverse current only over the points that did, so a fault that stops regulation from the pre-charge could pass.
     - medium
     - Every map point that does not regulate is a failed check, and every point's reverse current counts.
     - Rows ``model_checks`` and ``model_reverse_current``.
   * - 29
     - ``zcd`` drives EN from an ideal source and never lowers it while the comparator is armed.
     - low
     - None yet.
     - Listed.

Status
------

The figures come from the runs named in the README's results, mainly the clean-clone run of commit 0559759.

.. list-table::
   :header-rows: 1
   :widths: 8 20 72

   * - No.
     - Status
     - Notes
   * - R1
     - open, listed
     - The fix is not built (case 26): at tt with a 50 mV input the circuit fails to start from an empty output. The model's testbench alone charges an empty output to 1.2 V; ``empty`` covers the first 200 us.
   * - R2
     - fixed
     - ``bias_startup`` reads at most 0.13 uA of inductor current during its 10 us rail ramp at any corner.
   * - R3
     - fixed
     - ``current_limit_mismatch`` reads 37.7 to 42.1 mA at ss_hot and 48.7 to 57.0 mA at ff_cold over five samples each, and ``current_limit_lowest_mismatch`` 31.1 to 37.1 mA at ss_cold. The comparator's offset and delay budgets stay open (listed).
   * - 10
     - fixed
     - Step clocks gated by ARM, by the on timer's ramp and by EN, and the step guard of ``benches/guard.spice``, resolve the switching. The convergence run moves efficiency_100mv by 0.04 points and the valley by less than 0.1 mV. The longest step across an NG edge is at most 0.37 ns in every converter run.
   * - 11
     - fixed
     - ``pfet_leakage`` reads at most 0.011 uA, ``nfet_leakage`` at most 0.27 uA, both at ff_hot.
   * - 12
     - fixed
     - ``short_on_phases`` reads 0 in every 50 mV run at every corner and in every sample. Before the step guard it read 2 at tt and 1 in sample 4, on phases of about 47 ns that started with about 3 mA still flowing. They were not traced; the work on the guard found phase latches landing set inside one solver step (doc/failures.md), a likely cause.
   * - 13
     - fixed at block level
     - The reworked calb_fbc gives exactly 2 EN edges on the slow ramp at every corner and one edge for 24 bumps of 30 mV across its lower threshold. ``en_edges`` reads 1 in every 50 mV run.
   * - 14
     - fixed
     - calb_zcd takes its armed current from a mirror of IB, holds PG with a replica, and has no kick capacitors. Delay plus 3-sigma late offset is over 40 ns at ss_cold by the strict reading (listed).
   * - 15
     - fixed
     - ``bias_startup`` reads 31.4 to 64.8 us over the corners, with the settle timer of case 22 (runs of the working tree committed as 1af100e).
   * - 16
     - fixed
     - calb_driver and calb_zcd both have level shifters into the rail domain.
   * - 17
     - fixed
     - calb_steer holds no state on a capacitor, and the pfet bound comes from the oscillator's third half.
   * - 18
     - fixed
     - Zero seen follows LXHI, and ``pfet_closures`` reads 1 in every 50 mV run; the 2 of an earlier mismatch sample came with steps across the start of an off phase. The 30 mV run outside CI had one off phase with 2.
   * - 19
     - partly fixed
     - regulation_50mv takes 213 to 782 s of analysis a run (clean-clone run of commit 2cfb250), and CI 16 minutes and 100 CPU minutes on eight cores (clean-clone run of commit 0559759). ff_cold alone is over 10 CPU minutes (listed). The 30 mV bench runs outside CI, 2,128 s at tt.
   * - 20
     - fixed
     - ``lx_high_time`` reads 1.9 to 16.8 ns over the corners. The 429 ns at ff_hot and 168 ns at ss_cold of earlier runs came from solver steps across the start of an off phase, and the 41.9 ns at tt after case 23's fix from the end of a burst (case 24).
   * - 21
     - fixed
     - 10,400 um, 1.34 ohm and 16.6 pC drawn from VOUT per PG cycle at tt; ``dead_time`` reads 5.63 to 13.47 ns.
   * - 22
     - fixed
     - ``bias_startup`` reads 31.4 to 64.9 us, and ``current_limit_lowest`` 31.4 to 48.6 mA over the corners.
   * - 23
     - fixed
     - The first trip after BIAS_OK reads 0.4 to 1.4 % above the later ones (runs of the working tree of commit 8c9d12d); ``current_limit_lowest_mismatch`` reads 31.1 mA at least.
   * - 24
     - fixed
     - ``lx_high_time`` reads 11.4 ns at tt, with the last opening of a burst at -0.48 mA (runs of the working tree of commit 272ad11), and 12.0 ns at ss_passives_low. The reverse current that the late EN-low trip leaves at the end of a burst is judged by no row (listed).
   * - 25
     - fixed
     - With the comparator's sinks swapped, the model read 71.99 % against 73.74 % for the transistors on a copy of commit a335153, and 71.96 % against 72.80 % in the faults check of commit 0559759, where ``model_reverse_current`` catches that planted fault at 9.34 mA.
