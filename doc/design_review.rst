Design review
=============

The plan was reviewed before any design work, and a second set of cases was raised by reading the plan and the specification again. Each finding below held for the plan. The table gives the failing case, its severity, the fix and the bench that covers it. Bench names are those of ``signoff/calb.toml``.

First review
------------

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

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Start-up from an empty output. Below the headroom of the zero-current comparator (about 1 V on VOUT) LXHI and ZC are invalid. A missing LXHI lets the off detector end the off phase after 125 ns with current still flowing, and the current ratchets past the limit.
     - high
     - While VOUT is below the comparator's headroom, LXHI is held low, the pfet stays open, and ZC comes from a rail-powered LX detector, so the off phase still ends at zero current.
     - See the status table below.
   * - 11
     - A cross-coupled pair cannot make max(VDD, VOUT) at ss_cold with 1.62 V on the rail and 1.2 V on the output, so PG stops near 0.9 V.
     - medium
     - The PG stage and its n-wells run from VOUT directly. A rail-level input that is low while the rail is down leaves PG at VOUT, so the pfet stays open during the rail ramp.
     - ``bias_startup`` prints ``ipeak_ramp``.
   * - 12
     - The trip budget of the current limit leaves out the untrimmed offset and the delay, so a fast-cold part can reach about 62 mA while the row reads the current at the ILIM edge.
     - medium
     - The bench reads the true inductor peak over every pulse (``ipeak``), next to the current when the switch opens (``i_at_open``).
     - ``current_limit`` at every corner.

Status of the second review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 20 72

   * - No.
     - Status
     - Notes
   * - 10
     - fixed
     - calb_zcd holds LXHI low while a rail-powered detector finds VOUT below the comparator's headroom, and then takes ZC from a rail-powered LX-low detector. The ``empty`` bench starts from VOUT = 0 V at 50 and 400 mV and prints the peak inductor current over the first 200 us, which stays bounded by the current limit. The whole charge to 1.2 V is left to the model's start-up bench, which is not built yet.
   * - 11
     - fixed
     - The PG chain of calb_driver and its n-wells run from VOUT, with no cross-coupled pair.
   * - 12
     - open, listed
     - The bench reads the true inductor peak. Mismatch samples of the current limit at ff_cold and ss_hot are not run yet, and stand in ``signoff/pending``.
