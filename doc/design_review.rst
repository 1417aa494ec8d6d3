Design review
=============

The plan was reviewed once before design work, by readings that had no part in it and that got only the
specification, the locked limits and the plan. Each finding below comes with a worked failing case, and the
plan was changed before any circuit was drawn. A second reading of the plan added DR-12 to DR-15. No limit of
the specification was eased by any fix.

State is one of: *covered* (the named test or run exists and runs in CI or as a make target), *built, not run
in CI* (the part exists and was run by hand, with the run named), or *open* (the part that will cover it is
listed in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - State
   * - DR-1
     - With C1/C2 = 13 the loop has at most 60° of margin before the third pole, the varactor load and the
       pump's sampling lag, about 40° at slow_hot with high Kvco and Icp·R1.
     - blocker
     - C1/C2 = 40, third pole at about 15 times the bandwidth, 4.8 MHz, Icp 300 µA; the model carries
       e^(−sT/2).
     - ``blocks`` prints ``bw_mhz`` and ``pm_deg`` at each corner; ``loop`` compares the model's step
       response with the transistors.
     - open (``blocks`` and the model are pending); the filter is built with C1/C2 = 40
   * - DR-2
     - With the tank centred at vdd a disabled pair's drain switch sees 1.7 to 2.0 V at fast_cold, and a
       1 nH coil leaves 8 pairs short of a loop gain of 2.5 at slow_hot.
     - blocker
     - pMOS tail at the centre tap, tank common mode near one Vgs, every device at most 1.45 V; coil 1.8 nH;
       tail about 3 mA; DC-blocked varactor; ``K_MIN`` from the start-up margin at slow_hot.
     - ``make osc-check``: peak terminal voltages of every core device at fast_cold and start-up with
       ``K_MIN`` pairs at slow_hot.
     - built, not run in CI (figures in ``doc/notes/oscillator-first-checks.md``)
   * - DR-3
     - The MIM step grows 10% at cap wcs while the varactor span does not, so 1.3 steps of span leave 14 to
       18% overlap at slow_hot.
     - serious
     - Span of at least 1.6 steps at tt over vtune 0.3 to 0.9 V; bank widened by the shift between mask ends.
     - ``blocks`` prints ``fmin_ghz``, ``fmax_ghz`` and ``overlap_pct`` at every corner for both mask ends.
     - open (``blocks`` is pending)
   * - DR-4
     - 6.4 GHz lies in two bands, and the neighbour locks at about 0.7 times Kvco, giving 2.7 MHz at the low
       Icp·R1 corner, which nothing judged.
     - serious
     - ``bw_mhz`` and ``pm_deg`` for every band whose 0.3 to 0.9 V range holds 6.4 GHz, at both mask ends.
     - A unit test of that measurement with two synthetic bands, the second at half Kvco, in both orders.
     - open (model pending)
   * - DR-5
     - The search lands one band off in about a third of start-ups; the loop rails a few MHz off while every
       count still reads right, so ``locked`` rises and the clock slips.
     - blocker
     - ``vtune_mon`` with comparators at 0.3 and 0.9 V; retry in the direction they show; lock needs vtune
       inside the window.
     - Logic-bench cases with band maps that miss 6.4 GHz by 12 MHz and by one band, both divider start
       states.
     - open (logic pending); ``vtune_mon`` is built
   * - DR-6
     - A dead tank leaves the AC-coupled CML divider free-running, which can read 128 for every band; a retry
       from code 15 wraps to 0.
     - serious
     - First two trial counts must differ by 3 or more, else ``cal_fail``; no wrap past code 0 or 15.
     - Logic-bench case with a band-independent ``fb2``; the divider's free-running frequency is recorded.
     - open (logic pending); the free-running frequency is printed by the divider's own bench
   * - DR-7
     - Calibrated at −40 °C near a band edge, the varactor's threshold drift moves 6.4 GHz out of the band at
       105 °C with nothing flagged.
     - serious
     - Band span at least one step plus twice the measured drift of a fixed code; the vtune window flags the
       rest.
     - ``make drift`` records the drift; a model case calibrated at each temperature end.
     - open (drift run and model pending)
   * - DR-8
     - A tail gate filter with a corner at or below 1 MHz needs 0.7 to 2.4 µs, so the search counts a moving
       frequency or the cold start passes 20 µs.
     - serious
     - The filter charges from bias start and ``vco_en`` switches the source's output.
     - ``blocks`` records the start-up time at each corner; the model's cold start uses it.
     - built in ``vco_core``; open for ``blocks``
   * - DR-9
     - Ten transistor cycles started with 30 ps of error give 32.018 cycles per reference cycle; counting
       whole edges resolves only 0.1.
     - serious
     - Count from interpolated crossings; preset vtune from the oscillator's own tuning at that corner.
     - ``loop`` prints ``cycles_per_ref`` and ``correction_ps`` from one run; the count is unit-tested to
       resolve 0.003 cycles.
     - covered
   * - DR-10
     - A 300-device deck takes 4 to 65 minutes a corner, and a fallback chosen by elapsed seconds would hit
       the bench's time-out first.
     - serious
     - Record the step count and CPU time of the whole run at tt and of 20 ns at slow_hot; the bench's path
       and ``minutes`` follow from that record.
     - ``doc/notes/loop-cost.md``; ``make cost-slow-hot``.
     - covered
   * - DR-11
     - An in-band level of −98 dBc/Hz over a noise bandwidth of up to 16 MHz uses 1.4 times the jitter
       budget.
     - minor
     - In-band allowance −103 dBc/Hz; the pump's mirror gate is filtered.
     - The model's phase noise by source and ``jitter_ps``.
     - open (model pending); the mirror filter is built in ``cp``
   * - DR-12
     - At production test the loop is closed and suppresses oscillator noise at 1 MHz by about 15 dB, so two
       masks 2 dB apart differ by less than 0.05 dB at the output and the mask search chooses at random.
     - serious
     - A CTRL test bit keeps ``hold`` high after the band search while the oscillator and dividers run, with
       the noise of vmid limited so that it adds little at 1 MHz.
     - Logic-bench case with the test bit set: ``hold`` stays high through the search and after it.
     - open (logic pending)
   * - DR-13
     - At 105 °C the search can keep a band whose lock point is 0.33 V; cooling to −40 °C raises the frequency
       by 21 MHz and needs 0.22 V, so lock is lost while the lanes run.
     - serious
     - At start-up accept vtune only within half a step of vmid (about 0.41 to 0.79 V), otherwise step the
       band; keep 0.3 to 0.9 V for loss of lock; add comparator tolerance to the span rule. The monitor
       needs the narrower window as a second pair of thresholds.
     - Model case calibrated at 105 °C next to a band edge and cooled to −40 °C; logic-bench case with a lock
       point at 0.33 V that must step the band.
     - open (logic, model and monitor thresholds pending)
   * - DR-14
     - The pump bench locks its behavioural oscillator at mid-range only, while a part may lock at 0.88 V,
       where the UP source has 0.26 V at slow_hot and 10% mismatch gives 40 ps.
     - serious
     - The pump bench offsets its behavioural oscillator so that it locks at 0.3, 0.6 and 0.9 V, and prints
       the worst signed static phase error and the worst spur of the three.
     - ``pump`` at every corner, three lock voltages.
     - open (``pump`` pending); the pump's own bench measures its mismatch at 0.3, 0.6 and 0.9 V
   * - DR-15
     - Bandwidth and margin judged only at each corner's exact lock voltage miss parts that lock near 0.3 or
       0.9 V, where Kvco is lower: 2.8 MHz with Icp·R1 15% low.
     - serious
     - For each mask end, bandwidth and margin with the smallest and the largest Kvco over 0.3 to 0.9 V in
       every band that can lock at 6.4 GHz.
     - ``blocks`` at every corner.
     - open (``blocks`` and model pending)
