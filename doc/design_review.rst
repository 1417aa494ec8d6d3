Design review
=============

The plan was reviewed before design work, by readings that had no part in it and that got only the
specification, the locked limits and the plan, and again after the first transistor loop landed, when its
netlists, notes and runs were read with a few short runs of single blocks. Each finding below comes with a
worked failing case. DR-1 to DR-11 came from the first round, DR-12 to DR-15 from a second reading of the
plan, DR-16 to DR-26 from the review of the first loop, DR-27 to DR-31 from a reading of the plan as it
was changed after that review, and DR-32 to DR-47 from the review of the drawn core and the logic, which read
the layout, its extraction, the logic, the benches and the model with short runs of single blocks. DR-48 to
DR-60 came from the review after the array redesign and the calibration benches, which read the core's drift
and supply pushing, the mask search and its estimate, the pump's in-band noise and pulse gain, the lane
buffer and the feedback chain at slow and cold, and the sign-off set-up and documents, with short runs of
single blocks and the loop bench at slow_cold and fast_hot. No limit of the specification was eased by any
fix.

State is one of: *covered* (the named test or run exists and runs in CI or as a make target), *fixed* or
*built, not run in CI* (the part exists and its own deck was run outside CI, with the run named), or *open*
(the fix missed its aim or the part that covers it is listed in ``signoff/pending``). Figures named in a
state come from the design runs that the datasheet names.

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
     - C1 about 40 times the capacitance that the pump node saw in the first cut, third pole at about 15
       times the bandwidth, Icp 300 µA; the model carries e^(−sT/2). C2 of 0.5 pF at the pump node came
       later for the pump's charge per pulse (DR-17), and C1 is now about 21 times the capacitance seen.
     - ``blocks`` prints ``bw_mhz`` and ``pm_deg`` at each corner from the fitted filter; ``loop`` compares
       the model's step response with the transistors.
     - covered: ``blocks`` gives a margin of 58.3° to 64.0° at tt, slow_hot and fast_cold with C2 (design
       runs, model), and the model meets the transistor step within 11.2% at every corner (DR-30)
   * - DR-2
     - With the tank centred at vdd a disabled pair's drain switch sees 1.7 to 2.0 V at fast_cold, and a 1 nH
       coil leaves 8 pairs short of a loop gain of 2.5 at slow_hot.
     - blocker
     - Tank common mode near one Vgs, every device at most 1.45 V; coil 1.8 nH; tail about 3 mA; DC-blocked
       varactor. The reworked core adds a fixed cross pair beside the array (DR-29).
     - ``make osc-check``: peaks of every core device at fast_cold over every code, loop gain at slow_hot.
     - fixed: on the redesigned core (no fixed pair, ten enabled units) the loop gain at slow_hot with vtune
       at vmid is 2.55 in band 15 to 3.29 in band 0, and the largest peak at fast_cold over every code and
       vtune 1.421 V (``make osc-check`` on the extracted core, ``build/run/osc``)
   * - DR-3
     - The MIM step grows 10% at cap wcs while the varactor span does not, so 1.3 steps of span leave 14 to
       18% overlap at slow_hot.
     - serious
     - Span of at least 1.6 steps at tt over the window.
     - ``blocks`` prints ``fmin_ghz``, ``fmax_ghz`` and ``overlap_pct`` at every corner with ``K_SEL`` pairs.
     - covered: ``blocks`` gives 5.84 to 7.03 GHz and a smallest overlap of 109% of a step at slow_hot (design
       runs, schematic)
   * - DR-4
     - 6.4 GHz lies in two bands, and the neighbour locks at about 0.7 times Kvco, giving 2.7 MHz at the low
       Icp·R1 corner, which nothing judged.
     - serious
     - ``bw_mhz`` and ``pm_deg`` for every band whose window holds 6.4 GHz.
     - ``test_a_band_at_half_kvco_shows_in_the_bandwidths`` (two synthetic bands, the second at half Kvco, in
       both orders); ``blocks`` prints each band's figures.
     - covered
   * - DR-5
     - The search lands one band off in about a third of start-ups; the loop rails a few MHz off while every
       count still reads right, so ``locked`` rises and the clock slips.
     - blocker
     - ``vtune_mon`` with comparators at 0.25·vdd and 0.75·vdd; retry in the direction they show; lock needs
       vtune inside the window.
     - Logic-bench cases with band maps that miss 6.4 GHz by 12 MHz and by one band, both divider start
       states.
     - covered: ``band_miss_12mhz`` and ``band_miss_one_band`` lock in both start states, one retry in the
       state whose count keeps the missing band, vtune inside the accept window and no slip for 20 µs
       (``logic`` bench, RTL against the plant)
   * - DR-6
     - A dead tank leaves the AC-coupled CML divider free-running, which can read 128 for every band; a retry
       from code 15 wraps to 0.
     - serious
     - First two trial counts must differ by 3 or more, else ``cal_fail``; no wrap past code 0 or 15.
     - Logic-bench case with a band-independent ``fb2``; the divider's free-running frequency is recorded.
     - covered: ``dead_tank_free_running`` (``fb2`` at 3.80 GHz / 32) and ``dead_tank_6g4`` end in
       ``cal_fail`` with cause 1; ``range_end_fast`` and ``range_end_slow`` end with cause 2 at code 15 and 0
       without a wrap (``logic`` bench)
   * - DR-7
     - Calibrated at −40 °C near a band edge, the varactor's threshold drift moves 6.4 GHz out of the band at
       105 °C with nothing flagged.
     - serious
     - Band span at least the accept window plus twice the measured drift of a fixed code; the vtune window
       flags the rest.
     - ``make drift`` records the drift; a model case calibrated at each temperature end.
     - open: ``make drift`` gives 37 to 49 MHz (schematic core, before the layout), and the span falls short
       of the accept window plus twice that: 137 to 146 MHz on the schematic core, about 145 to 155 MHz near
       6.4 GHz on the extracted core with its resized bank (blocks design runs), against about 165 to 190 MHz. The logic bench's ``drift_cold_to_hot`` and ``drift_hot_to_cold`` keep
       lock on the tt band map with that drift (vtune 0.69 to 0.87 V over the sweep from −40 °C), which
       shows one calibration, not the worst lock point
   * - DR-8
     - A tail gate filter with a corner at or below 1 MHz needs 0.7 to 2.4 µs, so the search counts a moving
       frequency or the cold start passes 20 µs.
     - serious
     - The filter charges from bias start with its resistor bypassed while ``vco_en`` is low, and ``vco_en``
       switches the source's output.
     - The core deck records the start-up time from ``vco_en`` (3.1 ns at tt, 5.6 ns at slow_hot); the model's
       cold start uses it.
     - open: built in ``vco_core``; the model's cold start (``cold_lock_us``, 16.60 to 17.11 µs over the
       corners) allows ``T_VCO`` = 0.5 µs for the tail, but the tail filter's settling from bias start is not
       run
   * - DR-9
     - Ten transistor cycles started with 30 ps of error give 32.018 cycles per reference cycle; counting
       whole edges resolves only 0.1.
     - serious
     - Count from interpolated crossings; preset vtune from the oscillator's own tuning at that corner.
     - ``loop`` prints ``cycles_per_ref`` from interpolated crossings; the count is unit-tested.
     - covered
   * - DR-10
     - A 300-device deck takes 4 to 65 minutes a corner, and a fallback chosen by elapsed seconds would hit
       the bench's time-out first.
     - serious
     - Record the step count and CPU time of each run; the bench's path and ``minutes`` follow from that
       record.
     - ``doc/notes/loop-cost.md``; ``make cost-slow-hot``.
     - covered
   * - DR-11
     - An in-band level of −98 dBc/Hz over a noise bandwidth of up to 16 MHz uses 1.4 times the jitter budget.
     - minor
     - In-band allowance −103 dBc/Hz; the pump's mirror gate is filtered.
     - The model's phase noise by source and ``jitter_ps`` in ``blocks``.
     - open: with the pump's noise swept and steered (DR-43) the jitter is 0.27 to 0.29 ps, but the in-band
       noise peaks at −98.6 to −98.9 dBc/Hz at 10 kHz, −99.1 dBc/Hz of it the pump's gate-filter resistors
       and replica flicker (design runs of ``blocks``, model; pending ``inband_noise``)
   * - DR-12
     - At production test the loop is closed and suppresses oscillator noise at 1 MHz by about 15 dB, so two
       masks 2 dB apart differ by less than 0.05 dB at the output.
     - serious
     - A CTRL test bit keeps ``hold`` high after the band search while the oscillator and dividers run; vmid
       and the hold path stay quiet (DR-31).
     - Logic-bench case with the test bit set.
     - covered: ``test_hold`` keeps ``hold`` high for 20 µs after the search with ``fb2`` running and vtune
       at vmid (``logic`` bench)
   * - DR-13
     - At 105 °C the search can keep a band whose lock point is 0.33 V; cooling to −40 °C then needs 0.22 V,
       so lock is lost while the lanes run.
     - serious
     - At start-up accept vtune only inside a narrower window (``vacc_lo``, ``vacc_hi``), otherwise step the
       band; keep the wide window for loss of lock.
     - Model case calibrated at 105 °C next to a band edge and cooled to −40 °C; logic-bench case with a lock
       point outside the accept window.
     - open: ``accept_window_step`` steps from a lock point at 0.81 V to one at 0.48 V, but
       ``drift_hot_to_cold`` and ``drift_cold_to_hot`` fail on the redesigned core, which drifts 72 to
       87 MHz at tt (``core`` bench, design run; ``logic`` bench, pending ``logic_bench`` and
       ``span_drift_rule``; DR-48)
   * - DR-14
     - The pump bench locks its behavioural oscillator at mid-range only, while a part may lock near the
       window's ends.
     - serious
     - The pump bench locks at 0.25·vdd, 0.5·vdd and 0.75·vdd and prints the worst signed static phase error
       and the worst spur.
     - ``pump`` at every corner, nominal and ten mismatch samples.
     - covered: the pump bench locks at the three points at every corner, nominal and with ten mismatch
       samples; with C2 the samples give −17.8 to +16.1, −18.7 to +26.3 and −14.5 to +10.6 ps at tt,
       slow_hot and fast_cold (``signoff sim``, schematic; one slow_hot sample was at 32.1 ps before C2)
   * - DR-15
     - Bandwidth and margin judged only at each corner's exact lock voltage miss parts that lock near the
       window's ends, where Kvco is lower.
     - serious
     - Bandwidth and margin with the smallest and the largest Kvco over the window in every band that can lock
       at 6.4 GHz.
     - ``blocks`` at every corner.
     - covered: ``blocks`` prints both Kvco ends of every band that holds 6.4 GHz
   * - DR-16
     - The mask allowed 14 to 16 pairs at a fixed tail, so the pair count dominated the search's fitness (0.41
       V at 307 MHz/V against 0.63 V at 170 MHz/V at slow_hot).
     - blocker
     - A mask enables exactly ``K_SEL`` pairs (8 planned, 10 for the start-up margin); MASK refuses other
       counts; the search repairs each child to ``K_SEL`` bits.
     - ``blocks`` prints the spread of Kvco, amplitude and tank peak over four masks of ``K_SEL`` pairs under
       the kit's mismatch (seed 7); a logic case writes a mask of the wrong count; ``select``.
     - covered: ``K_SEL`` = 10 in the core, every bench and the logic since the core's redesign (DR-32);
       ``blocks`` prints the spread over four masks under mismatch (0.011% in Kvco and 0.27% in amplitude on
       the ten-pair core at fast_cold's process and supply at 105 °C, ``signoff sim``); ``mask_count`` shows
       MASK refusing other counts and flagging them (``logic`` bench); the search repairs each child to
       ``K_SEL`` (``model/search.py`` and its tests), and ``select`` runs it under ten mismatch seeds
   * - DR-17
     - Kvco at the lock point spanned 118 to 300 MHz/V, a ratio of 2.54 against the 2.33 of 3 to 7 MHz, and
       C1/(C2+C3) was 18 to 25, giving 2.7 to 7.5 MHz and 47.7°.
     - blocker
     - Flat Kvco from staggered varactor slices; ``icp[1:0]`` in ``bias``; C2 of 0.5 pF at the pump node, so
       that the pump's pulses reach the filter; bandwidth and margin judged at both Kvco ends of every band
       that can lock.
     - ``blocks`` prints ``bw_mhz`` and ``pm_deg`` at both Kvco ends of each band with the default ``icp``, at
       every corner.
     - covered: Kvco is 192 to 299 MHz/V over the window; C2 raised the pump's charge per pulse from 64 to
       87% of its DC current to 77 to 94%, and ``blocks`` gives 3.25 to 4.41, 3.08 to 4.60 and 3.41 to 4.27
       MHz at tt, slow_hot and fast_cold (design runs, model)
   * - DR-18
     - The loop bench preset vtune to the exact lock voltage and started from the divider's reset offset, so
       it showed neither a frequency error nor a chosen phase error.
     - blocker
     - The bench chooses a start at least 0.3 ns from the feedback edge and vtune at least 30 mV off its lock
       point, with signs that differ between corners.
     - ``loop`` at every corner; ``tests/test_loop.py`` holds the starts.
     - covered: tt and slow_hot start 0.34 ns early with vtune 60 mV high, fast_cold 0.34 ns late with vtune
       120 mV low; the bench refuses a start under 0.3 ns or 30 mV from the deck's own lock point
   * - DR-19
     - ``correction_ps`` was sign(e₀)·(e₀ − e₁₀), so an overshoot scored as correction.
     - serious
     - \|e₀\| − \|e₁₀\|.
     - Tests of an overshoot and of a sign change in ``tests/test_measure.py``; ``loop``.
     - covered
   * - DR-20
     - The oscillator's 1 MHz noise at slow_hot was not assured: −104 to −109 dBc/Hz with the pairs' flicker,
       the tail through pushing and the varactor's unfiltered gate resistors (estimates).
     - serious
     - Noise budget shared among tank, tail, varactor bias and bias cell; the varactor's bias filtered; the
       tail's gate filter at 16 kHz.
     - ``blocks`` prints ``pn1m_dbc`` with each source at every corner (ISF and ``.noise`` estimate).
     - covered: −108.1, −107.8 and −109.7 dBc/Hz at tt, slow_hot and fast_cold (design runs of ``blocks``,
       estimate); the tail and bias cell led at −102 dBc/Hz before the tail filter moved to 16 kHz
   * - DR-21
     - The band overlap at one boundary was 30.1% at slow_hot, each band spanned 1.3 steps, and the MIM spread
       was not run.
     - serious
     - Span of at least 1.6 steps at tt over the window, and at least the accept window plus twice the drift.
     - ``blocks`` prints ``overlap_pct`` at every corner; ``make drift``.
     - open: the overlap and the 1.6 steps hold (smallest overlap 109% of a step, span about 2.2 steps at tt),
       the span-plus-drift rule does not (DR-7)
   * - DR-22
     - The oscillator benches used an ideal 20 µA while the bias cell gives 17.6 µA at slow_hot and 22.2 µA at
       fast_cold.
     - serious
     - Core checks run from the bias cell's own current.
     - The core deck (``make osc-check``) and ``blocks`` instantiate ``bias``.
     - covered
   * - DR-23
     - vmid and the window references were multiples of a MOS Vgs: 0.20 to 0.61 V at ff, 105 °C, 1.14 V.
     - serious
     - One rppd string across vdd gives vmid, the wide window and the accept window as ratios of vdd.
     - The bias deck at the three corners and the crossings, outside CI: every tap within 0.2% of its share of
       vdd.
     - fixed; built, not run in CI
   * - DR-24
     - The pump's replica used single fingers: mismatch reached 2.7% in 2 of 10 seeds at slow_hot.
     - minor
     - Two fingers of each replica device.
     - ``pump`` with ten mismatch samples at each corner; a DC copy of the pump deck gave 1.80% at worst over
       ten seeds at slow_hot.
     - fixed: 1.80% at worst over ten seeds at slow_hot; the static phase row is met (DR-14)
   * - DR-25
     - The dump buffer sourced or sank only 40 to 80 µA, so the dump node drooped during one-sided pulses.
     - minor
     - A class-AB dump buffer that drives the full Icp.
     - The pump deck: dump within 42 mV of out with the full Icp one-sided at slow_hot; ``loop`` with the
       frequency step of DR-18.
     - fixed; covered by ``loop``
   * - DR-26
     - The feedback divider had 3 to 4 mV of margin to 1.45 V at 3.2 to 3.5 GHz at fast_cold, and its slow_hot
       speed was shown only with an ideal clock.
     - minor
     - Check it with the real lane clock over the search's frequency range at both extreme corners.
     - The feedback divider's deck with the lane clock from ``div2_cml`` and ``cml2cmos``.
     - fixed: the feedback divider divides the real lane clock at 2.9 and 3.6 GHz at slow_hot and fast_cold,
       with at most 1.439 V across a device pair; built, not run in CI
   * - DR-27
     - An accept window of exactly one step leaves about 8% of lock points with no band that accepts them, and
       the retry bounces between two bands.
     - blocker
     - The accept window wider than the largest step plus hysteresis, offset and the 1.14 V shrink, with 10%
       to spare; the logic keeps the band it tried first when neighbours read on opposite sides, unless that
       one read outside the wide window and the other did not.
     - ``blocks`` prints ``step_mhz`` and ``accept_mhz``; a logic case with a lock point between two bands.
     - open: ``between_bands`` keeps the band inside the wide window in both orders (``logic`` bench), but
       on the redesigned core the accept window of 79.8 to 81.6 MHz is short of 1.1 times the largest step
       near 6.4 GHz (67.4 MHz) with the hysteresis and the 1.14 V shrink (pending ``span_drift_rule``)
   * - DR-28
     - An ``icp`` table indexed by band code corrects a term that is zero at lock, and one table step off
       gives about 3.0 MHz.
     - serious
     - No band table: a flat varactor carries the bandwidth row with the default ``icp``; the trim is a per-
       part value.
     - ``blocks`` prints ``bw_mhz`` and ``pm_deg`` with the default ``icp`` at both Kvco ends of every band
       that can lock.
     - covered: as DR-17, with the default ``icp`` and no band table
   * - DR-29
     - With a fixed tail the array's gm grows only as K^0.5 to K^0.8, so 8 pairs start at 1.1 to 1.3 at
       slow_hot and more pairs raise the fast_cold peaks.
     - serious
     - ``K_SEL`` fixed only once the core shows both margins; gm outside the array (a fixed nMOS cross pair,
       since a complementary pMOS pair needs about 1.5 V of stack at 1.14 V).
     - The core deck's start-up and peak runs with ``K_SEL`` pairs and the bias cell's current.
     - open: as DR-2, codes 14 and 15 at slow_hot (core deck on the schematic before the layout; not rerun
       on the extracted core, whose resized bank puts band 15 about 200 MHz higher)
   * - DR-30
     - With C1 near 24 pF the loop needs about 0.7 µs to settle, so the two-run path applies, and a model
       compared over the whole run passes with 30% too much gain.
     - serious
     - ``model_err_pct`` from a transistor run of the step over a fixed first stretch of 150 ns, each run's
       final offset removed, the larger relative error of timing and peaking.
     - ``loop`` at every corner; ``tests/test_loop.py`` shows a model with 30% too much gain failing.
     - covered: 1.6% at tt, 11.2% at slow_hot and 0.05% at fast_cold with C2 (design runs of ``loop``; 13.9%,
       21.5% and 3.6% before it); the test of a 30% gain error holds
   * - DR-31
     - In test hold R3 still fed the varactor, so the tester read −110.5 dBc/Hz for a −112 dBc/Hz oscillator;
       with vtune pinned, ``locked`` could rise on an open loop.
     - serious
     - In hold a switch ties vtune to a filtered vmid and R3 is switched off; ``locked`` is gated by ``hold``.
     - ``blocks`` prints the hold path's noise at vtune at 1 MHz and its phase noise with Kvco; a logic case
       with the test bit set.
     - covered: the hold path gives 2.0 to 3.5 nV/√Hz at vtune, −123.5 dBc/Hz at 1 MHz at worst (design runs
       of ``blocks``); ``test_hold`` shows ``locked`` low throughout with the counts in range (``logic``
       bench)
   * - DR-32
     - The fixed 40/0.15 µm cross pair holds about three quarters of the cross-coupled W/L (267 against 92
       for eight units), and the array with the rest of the core carries 17.5% of the 1 MHz noise at
       slow_hot (19% at tt), so a mask 2 dB quieter moves the oscillator by under 0.3 dB.
     - blocker
     - The ``K_SEL`` selected pairs carry the oscillator: the largest single source at every corner and at
       least 40% of the 1 MHz noise power at tt, any fixed pair under a fifth of the gm, units at minimum
       length and no wider than a start-up loop gain of 2.5 at slow_hot in every band needs.
     - ``blocks`` prints the array's share at every corner; ``select`` prints the gain.
     - fixed: no fixed pair; ten enabled units of 5.4/0.13 µm (``K_SEL`` = 10, note "vco_core: the array
       carries the oscillator"); the selected pairs are the largest source at every corner and carry 43.1%,
       39.1% and 40.7% at tt, slow_hot and fast_cold (design runs of ``blocks``, ``build/run/blocks/CORNER``);
       start-up gain 2.55 to 3.29 at slow_hot in every band, peaks 1.421 V at fast_cold (``make
       osc-check``); ``select`` is not built
   * - DR-33
     - The corners pair the MIM with the transistors in the favourable direction. The drawn core covers
       6.25 to 6.55 GHz by 45.5 MHz at fast_cold (cap bcs), but by −35.5 MHz at fast_cold with cap wcs and
       −2.6 MHz at slow_hot with cap bcs.
     - blocker
     - The bank covers the span with the MIM at either end at every transistor corner; the core's
       configuration judges ``core_cover`` at two more corners.
     - ``core`` at five corners.
     - fixed: bank caps 44% larger and a 1.53 nH coil; 84.5 MHz at fast_cold with cap wcs and 97.8 MHz at
       slow_hot with cap bcs (design runs of ``core``, ``build/run/cd/cov_k4_*``); the pll's band rows
       hold; the span and accept-window rules stay open (``span_drift_rule``)
   * - DR-34
     - The simulated netlist drops the 216 rppd segments' body capacitance (820 fF), and the merge moves band
       0 at fast_cold by 25 MHz against Magic's own netlist with its fingers joined.
     - serious
     - The bodies' capacitance goes to the segments' ends before any other step; the shift against Magic's
       netlist is measured and held within 5 MHz.
     - A test of the merging step on a cut of a netlist; the core bench on both netlists.
     - covered: the bodies' capacitance goes to the ends first, less the 500 fF to the bulk that the kit's
       rppd model already holds, and small couplings between nets that swing with the tank are kept (note
       "layout: merge bodies"); ``make merge-shift`` gives −2.49, −0.54, −2.25 and −0.49 MHz at band 0 and
       15, tt and fast_cold, on the redrawn core (``build/run/merge2``); tests on cuts of Magic's netlist
   * - DR-35
     - The tail's 3 mA and the fixed pair's source current pass single via3 cuts and a 0.3 µm metal3 bar.
     - serious
     - Vias and wires sized from the kit's current-density rules at 105 °C, the count from the tap's width.
     - The core's DRC; a current-density table in the datasheet.
     - fixed: the script sizes every via field and wire on the tail's path from 5.4 mA with a margin of 1.2;
       the smallest margin is 1.22 (the metal3 buses); the datasheet's table is made from ``make gds``'s log;
       DRC and LVS pass (``signoff run signoff/vco_core.toml --only drc,lvs``)
   * - DR-36
     - The tank rails run 287 µm from the coil's port to the bank (about 0.25 to 0.3 nH in series, which a
       capacitance-only extraction cannot show), and the pair cell is not a mirror image (127 against
       133 fF).
     - serious
     - A compact, mirrored floorplan with the coil's port at the centre of short rails; the rails'
       inductance estimated in the datasheet.
     - The core bench on the new extraction; tank_p and tank_n within 2%.
     - fixed: the port at the middle of the strip, bank and varactors beside it, eight pairs each side, every
       other pair turned over; rails 147 µm each way, about 54 pH across both as the pairs see them (163 pH to
       the farthest); tank_p 140.2 fF and tank_n 140.6 fF of wiring, 0.25% apart (Magic's netlist of the
       core as built)
   * - DR-37
     - The dead-tank check needed the first two trial counts (codes 8 and 4 or 12) to differ by 3, while the
       drawn core's 38 MHz step gives 2.6 to 2.85 counts, so a healthy part failed with cause 1 in one
       divider start state; the logic bench passed only on the schematic core's map.
     - blocker
     - The search counts codes 0 and 15 first and calls the tank dead when they are less than 4 counts
       apart (healthy cores give 8.7 to 11.9); a straight line through the two counts places the last two
       trials, so the search still takes four counts. The plant's map is the extracted core's tt blocks
       run.
     - ``logic`` on the drawn core's map, every case from both divider states, ``smallest_step`` at the
       26.15 MHz step of bands 13 and 14 at fast_cold.
     - covered: 0 failed of 28 on the committed map (``make logic``, ``build/run/logic_h/tt``); worst search
       path 15.60 µs to the last fall of ``hold``, ``cold_lock`` 16.90, 17.18 and 16.65 µs (model)
   * - DR-38
     - START written again, or ``enable`` toggled, during a search restarted the sequencer but not the
       search or the counter, and a window cut by the fb2 domain's reset returned a count of 0.
     - serious
     - START and ``enable`` falling abort the search, the counter and the lock detector to idle; a cut
       window ends as a timeout.
     - Logic cases ``start_twice``, ``enable_toggled``, ``c_bringup_during_search``.
     - covered: the cases pass from both divider states (``make logic``)
   * - DR-39
     - With the reference stopped, ``clk_ctl`` stops and ``locked`` stayed high.
     - serious
     - ``locked`` leaves the logic from a flip-flop in the fb2 domain, which a watchdog clears when
       ``clk_ctl`` stops; the datasheet says that APB needs ``clk_ctl``.
     - Logic case ``reference_stopped``.
     - covered: the pin falls 0.20 to 0.22 µs after the reference stops, and the logic relocks when it
       returns (``make logic``)
   * - DR-40
     - At fast_cold mismatch sample 3 the PFD's dynamic nodes had no defined DC state; ngspice fell back to a
       transient operating point that ignores ``.ic``, and the bench's retries fed that point's node sets to
       the next deck, which went to NaN. Sample 9's lost feedback edge was not examined.
     - serious
     - The pump bench presets the detector's state; an operating point from the transient fallback, or with
       a preset node more than 10 mV off, fails the run; no shunts, no retries, no node sets from another
       point.
     - ``pump`` at every corner and sample; ``tests/test_pump.py`` reads captured logs with and without the
       fallback.
     - covered: all 99 charge decks of the 33 design runs found their operating point directly
       (``build/run/pump_h``); sample 9 rerun on the old bench lost no edge and slipped no cycle (note
       "pump: fast_cold sample 9 lost no edge when run again"), and the cause of the CI's failure is not
       known
   * - DR-41
     - ``static_error`` read a settling tail 30 to 40 cycles after the preset, 9 to 22% past its final
       value, and the turn-back and drift rules accepted it.
     - serious
     - Static phase error from the charge balance: C1 held at each lock point, the feedback lag stepped,
       the lag of zero net charge per reference cycle interpolated, leakage included.
     - ``pump`` at every corner and sample; tests with known lags of both signs, a falling slope and a
       sweep without a zero.
     - covered: every one of sign-off's 30 samples gives a value, −12.15 to +28.22 ps (clean-clone CI of
       fe33922), and so do the 30 design runs (``build/run/pump_h``); the balance agrees with a 160-cycle lock run within 0.01 ps when the feedback
       has the same edge shape
   * - DR-42
     - The spur of −68 dBc is the pump's ripple alone, with the core off and the oscillator behavioural,
       and the ripple's second harmonic was not reported.
     - minor
     - ``pump`` also prints ``spur2_dbc``; ``loop`` prints both harmonics from the whole deck's ten locked
       cycles, from the oscillator's phase and from vtune's ripple.
     - ``pump`` and ``loop`` at every corner; tests of the tone fit on a known ripple.
     - covered: −64.8 dBc worst in the pump's samples, −73.9 to −78.1 dBc and −78.8 to −81.4 dBc at 200 and
       400 MHz from the whole deck's phase (design runs); no row judges the loop's figures
   * - DR-43
     - The model took the pump's ``.noise`` at 1 MHz flat from 10 kHz to 100 MHz and scaled it by the duty,
       while the steered sources pass slow noise with the square of the duty and only the white floor with
       the duty; the pump's share at 1 MHz was about 10 dB too high and too low at 10 kHz.
     - serious
     - ``blocks`` sweeps the pump's ``.noise`` from 10 kHz to 100 MHz at the lock point, fits the white floor,
       and the model scales the floor by d and the excess by d².
     - ``blocks`` at every corner; ``test_pump_noise_at_two_offsets_follows_the_split``,
       ``test_steering_rule_against_a_chopped_random_sequence`` and
       ``test_pump_noise_reaches_the_model_as_floor_and_excess``.
     - covered: the pump at 1 MHz moves from −101.8 to −112.1 dBc/Hz at tt and ``jitter_ps`` from 0.82 to
       0.28 ps (design runs of ``blocks``, ``build/run/blocks_h``); the in-band noise that the sweep now
       shows is DR-11's and is open
   * - DR-44
     - ``model_err_pct`` missed a Kvco 30% off (15.6 to 17.1%), because the model started from a vtune
       offset that scales with its own Kvco, and no response crossed zero within 30 cycles, so the peaking
       part never acted.
     - serious
     - The model starts from the deck's measured frequency error in hertz; the gap adds the mean distance
       between the responses over the stretch, which acts on a monotonic response.
     - ``tests/test_loop.py``: Icp, Kvco and R1 each 1.3 and 0.7 times fail from both start signs, the true
       model passes; ``tests/test_measure.py`` for the monotonic case.
     - covered: 5.1, 9.4 and 3.4% at tt, slow_hot and fast_cold (design runs of ``loop``,
       ``build/run/loop_h``); no response crossed zero there, so the mean distance set the figure
   * - DR-45
     - The oscillator estimate runs at one lock point a corner; at slow_hot band 8 at 0.70 V gives
       −107.65 dBc/Hz against −108.4 at band 7, and the varactor groups' gains sum to −298 MHz/V against
       vtune's 246.
     - serious
     - The estimate at the lock points of the largest and the smallest Kvco among the bands that hold
       6.4 GHz, the worse signed off; a run whose groups miss vtune's gain by more than 10% fails.
     - ``blocks`` at every corner.
     - covered: both lock points run side by side and the worse is ``pn1m_dbc``; the groups' gains now come
       from static runs and sum within 0.6% of vtune's at tt and slow_hot (design runs of ``blocks``); each
       selected pair is named in the log on the extracted netlist
   * - DR-46
     - The loop bench fixed its start and path by corner name and refused any other corner, so the crossings
       could not run.
     - serious
     - The deck's own lock point and Kvco come from two held-vtune runs of the whole deck; the preset sits
       60 mV from it on the side towards vmid, and the feedback starts late when vtune is low; the path is
       an option of the bench's command in ``signoff/pll.toml``.
     - ``make crossings`` for the blocks; ``loop`` at any corner of the limits files.
     - covered for the rule: tt and fast_cold start low, slow_hot high (design runs of ``loop``); the loop
       bench at slow_cold passed its tuning, held-vtune, model and first runs and was stopped in its step
       run, and ``make crossings`` runs the blocks' decks, not the loop
   * - DR-47
     - The logic bench's map, ``static_phase``'s reason, ``pump_pulse_gain``'s figures and the README's pump
       and loop rows described designs older than the one built; the pump's in-band noise had no pending
       row; ``.ci/run`` installed unpinned packages into whatever Python came first.
     - serious
     - Figures from the runs of the commit they describe, the clean-clone CI as the record; ``make setup``
       installs ``requirements.txt`` (pinned) into ``build/venv``, which every recipe and sign-off's benches
       find first on PATH; pending rows rewritten.
     - The clean-clone CI; ``signoff/pending``.
     - covered: the clean-clone CI of fe33922 ran with the pinned packages in its own environment (3,567 s,
       every failure on the pending list); the README and datasheet give that CI's figures where they
       differ from the design runs of the same code (the mismatch samples), and name every run
   * - DR-48
     - Each pair's drain switch has its gate at the mask pin and works as a cascode: the pair's drain clips
       at the gate level less the switch's threshold, which falls 52 mV from −40 to 105 °C. The enabled
       switches give 74% of a fixed code's drift of 64 to 78 MHz (varactor 21%, amplitude 21%, the rest
       −12%), and the mask pins are a tuning port of about 0.84 GHz/V (+20 mV on vdd moves a code by
       −17.6 MHz). A part calibrated at one temperature end loses lock at the other.
     - blocker
     - The switches take a quiet enable level that does not follow the logic supply and tracks their
       threshold, or the switch leaves the tank's path; the varactor's taps track the pMOS threshold; the tail
       holds the amplitude over temperature and coil Q. A fixed code drifts at most 20 MHz and the supply
       pushes it at most 100 MHz/V at every corner; the span stays at least the accept window plus twice the
       drift.
     - ``core_drift`` and ``core_pushing`` in the drawn core's configuration at five corners; the logic
       bench's drift cases with the drift that ``core`` measures.
     - open: the switches' gates take a rail of two nMOS diodes, filtered to 8.5 kHz. The core bench gives a
       drift of 9.8 MHz at tt and 41.5 to 55.2 MHz at the other four corners, and pushing of 379 to 593 MHz/V
       (signoff sim ``build/run/i32/so_core4``). The rail under-corrects at ss and over-corrects at ff, and the
       supply still reaches the code through the tail current and the varactors' taps (note "vco_core: band
       cover at fast, hot and high supply")
   * - DR-49
     - The noise estimate drives the mask pins noiseless, while at 0.84 GHz/V the enable level needs about
       2 nV/√Hz at 1 MHz to stay 10 dB under the oscillator; a flip-flop's output on the logic supply cannot
       give that.
     - serious
     - The enable level is a filtered, quiet rail, and its noise is a named source of the estimate.
     - ``blocks`` names the enable rail among the oscillator's sources.
     - open: the rail is built, filtered to 8.5 kHz, and ``blocks`` names its devices as the group "gate
       rail" (−146.3 dBc/Hz at slow_hot, design run), but the estimate carries no frequency gain for the rail,
       so its main path is missing there. By calculation (gains of −822 MHz/V for the rail and −83 MHz/V for
       one pair's gate, and ``.noise`` densities at 1 MHz) the rail and the pairs' drivers add −121.9 dBc/Hz
       at slow_hot (``build/run/i32m``, stack diodes at 3.6 µm; note "vco_core: band cover at fast, hot and high supply")
   * - DR-50
     - The model's estimate of a mask added each unit's contribution as if it were alone, but the units share
       one tail current and one set of gate and source nodes: the array's noise moves 0.005 to 0.012 dB
       across masks where the additive estimate predicts 0.036 to 0.10 dB, with a ranking that correlates
       0.40 (tt) and 0.12 (slow_hot) with the circuit's.
     - serious
     - The estimate of a mask from each unit's threshold and mobility shift with the tail current fixed and
       the gate and source nodes shared, checked within 20% against the transistors' estimate of the chosen
       mask and two random masks a seed before it ranks anything.
     - ``select`` prints the model's predicted gain beside the transistors' for its check masks.
     - covered: ``select`` fits each unit's threshold and mobility shift from operating points of the part's
       devices (residual under 0.3% of a device's current), splits the tail among the enabled units and checks
       the chosen and two random masks of each of ten seeds on the transistors, 0.24% apart at most, printing
       the model's gain beside the transistors' (design run ``build/run/select10``; the four units in both basis
       runs move by at most 0.03 dB in either, under the resolution, so they do not test the split itself)
   * - DR-51
     - The kit's mismatch varies threshold and mobility only, so a mask chosen on it gains about 0 dB while
       the estimate's own white parts move by up to 0.3 dB between settings, and a search on it would rank
       the estimator's numerical noise.
     - serious
     - ``select`` prints its resolution (one mask estimated twice) and says "not resolved" where the gain is
       below it; the datasheet gives the kit-only gain with its run and a second figure with an assumed
       trap-count spread from a cited measurement; the stretch row stays unmet.
     - ``select``'s log; the datasheet's selection section.
     - covered: ``select`` prints ``resolution_db`` (0.062 dB) and marks every seed's gain not resolved
       (−0.008 to +0.011 dB); the datasheet's selection section gives the kit-only gain and 0.02 dB with an
       assumed trap count, cited; the stretch row stays unmet on the pending list
   * - DR-52
     - The genetic search needed 263 to 400 distinct masks to find the best of 8,008, each a phase-noise
       measurement at production test, and kept the first noisy reading of each, so the score of its pick is
       biased low.
     - serious
     - The search runs on a stated budget of distinct masks, its final candidates are measured again, and a
       mask is stored only if it beats the default by more than the repeatability.
     - ``select`` prints its distinct evaluations, the shortfall against the exhaustive best and the stored
       mask of each seed.
     - covered: the search reads the default, a fitted design of 16 rotations and the genetic search's
       children up to 48 distinct masks (62 readings with a seeded 0.1 dB error), reads its three best again,
       and stores a mask only if four fresh readings put it 0.1 dB under the default; every seed stores the
       default, the chosen masks' first readings were 0.15 to 0.31 dB under their later ones, and the shortfall
       is 0.0017 dB at the median (design run ``build/run/select10``)
   * - DR-53
     - The stored word's check byte was a plain byte sum, so a byte swap (0xFC01FF03 for 0x03FF) and a
       two-bit move that keeps ten bits set both passed, and the register block would load a mask that was
       never tested.
     - serious
     - A CRC-8 (polynomial 0x07) over the three data bytes, one test vector shared by the Python and the C
       decoder.
     - ``tests/test_stored_word.py``: the shared vector ``tests/cases/stored_words.txt`` in both decoders,
       every one- and two-bit error, and a chosen mask of the ``select`` log round-tripped into the MASK
       register of ``pll_ctrl`` in Icarus, with its byte-swapped and two-bit-moved words refused.
     - covered: the CRC-8 is in ``model/search.py`` and ``fw/pll_bringup.c``, and the tests pass
   * - DR-54
     - The model's in-band noise (−98.3 to −98.8 dBc/Hz at 10 kHz against −103) comes from the pump's
       replica branch, which reaches the UP source at 7.5:1, and from the 150 kΩ UP gate-filter resistor.
     - serious
     - A full-size replica, gate-filter resistors near 15 kΩ with larger capacitors, UP sources long enough
       for their flicker.
     - ``blocks`` prints the in-band noise; ``inband_noise`` met.
     - open: the pump is unchanged (pending ``inband_noise``)
   * - DR-55
     - The pulse gain's loss is the filter node moving on C2 during a pulse, on both sides (262.6 and
       260.1 µA per unit of error near lock against 298 µA DC; 303 and 302 µA with the output held).
     - moderate
     - The model takes the near-lock gain with the filter; 100 to 300 ps is an acquisition figure.
     - The pump bench's gain by lag, near lock and large.
     - open: not built (pending ``pump_pulse_gain``, whose reason still names the UP source)
   * - DR-56
     - The pump's switch drivers break before they make, so spikes of 450 to 530 µA reach the output at zero
       error and the output moves 17 mV peak to peak at balance.
     - serious
     - Skewed drivers, so the incoming switch turns on before the outgoing one turns off.
     - The pump bench prints the glitch at balance.
     - open: the drivers are unchanged
   * - DR-57
     - At slow_cold the lane buffer's inverters sit 48 mV above threshold, the lane clock's duty is 94% from
       0.4 V, and the feedback chain stops at 6.8 GHz while band 0 runs at 7.03 GHz at vmid, so every count
       of the search times out.
     - blocker
     - The feedback chain divides at least 5% above the core's highest band frequency, and the lane clocks
       hold 50 ± 3% duty, at both temperature ends of every process corner.
     - ``feedback_chain_margin`` and ``lane_duty`` at the slow and fast corners at both temperature ends.
     - open: ``blocks`` does not print ``chain_margin_pct`` or ``lane_duty_err_pct`` yet; both rows are on
       the pending list
   * - DR-58
     - The replica fault aims at ``ref_spur``, which it cannot fail (−48.5 dBc against −42), and crashes at
       slow_hot; the retry-direction fault waits on the drift cases.
     - serious
     - Faults aimed at short command benches: a nominal static error at tt for the replica, the search cases
       alone for the retry fault.
     - Both faults caught in CI.
     - open: the retry-direction fault now aims at ``python3 benches/logic.py --cases search``, which runs the
       nine band-search cases alone and exits non-zero when one fails; in a patched copy of the tree five of
       them fail (design run), and sign-off judges it by the command's output. The replica fault still aims at
       ``ref_spur`` and is on the pending list
   * - DR-59
     - At slow_cold the loop's margin is 48.6° at its lock point (model, Kvco 261 MHz/V at band 8), and no
       row looked at a corner's other temperature end.
     - serious
     - Bandwidth and margin judged at both temperature ends of the slow and fast corners.
     - ``bandwidth_crossings``, ``phase_margin_crossings``.
     - open: both rows run in CI; at slow_hot's process and supply at −40 °C the ``blocks`` bench stops
       at its own filter-fit check (2.07% rms against 2%), and at fast_cold's at 105 °C the bandwidth is 2.76
       MHz at the smallest Kvco (model on the extracted core; both on the pending list). A wider R3 switch let
       the fit pass and gave 2.48 to 4.71 MHz and 49.7° to 61.1° over Kvco 143 to 301 MHz/V at −40 °C, but
       was taken back because the loop bench's model agreement at slow_hot then failed (note "lpf: the filter
       fit at slow and cold"); R1 alone cannot meet both ends, so the Kvco spread over temperature must narrow
   * - DR-60
     - Documents and states lagged the design: DR-13 and DR-27 said covered while the drift cases failed and
       the accept window was short of 1.1 steps; the README's pump rows said "previous core" after two CIs
       on this core; the core's 5.3 mW against its 3.6 mW budget had no pending row; the drift run was
       named band 6 while ``make drift`` ran band 8; the chain and lane decks printed figures from start-up
       edges when nothing divided and exited 0 with failures.
     - moderate
     - States and figures from the last CI of the commit; a deck that fails a case says so and exits
       non-zero.
     - The review table; ``make crossings`` fails on a failed case.
     - open: DR-13 and DR-27 now say open, the core's power has its pending row, and the README's pump rows
       name their runs; the drift run's band (the recorded figures say band 6, ``make drift`` runs band 8,
       and which ran was not recorded) and the chain and lane decks' exit status are not mended
   * - DR-61
     - The pump bench drove ``fb`` like ``ref``; the divider's 51 ps edge gave −34.6 ps at a slow_hot sample.
     - serious
     - Four-inverter divider buffer; the bench drives ``fb`` from it.
     - ``static_phase_divider_edge``
     - fixed: ``fb`` rises in 37 ps at slow_hot against 24 ps for ``ref`` (design run); the spread under
       mismatch is DR-63
   * - DR-62
     - At ff, 1.26 V, 105 °C with passives wcs band 0 reaches 6.503 GHz, so the bands miss 6.55 GHz.
     - moderate
     - A gate rail for the drain switches from two nMOS diodes, drawn in the core.
     - ``make core CORNER=fast_hot_high``
     - fixed: cover +250.2 MHz there (design run), at least 70.6 MHz at the five sign-off corners (signoff sim)
   * - DR-63
     - Design-run seed 43 at slow_hot gave −32.6 ps, from the detector's small devices and the two-finger
       replica.
     - serious
     - Wider detector, four-finger replica, longer UP sources.
     - ``static_phase_long_draw``
     - fixed: sign-off's 45 samples at slow_hot give −12.24 to +13.32 ps (clean-clone CI of 36846f8)
   * - DR-64
     - The clean-clone CI of 25d8b75 ran past 7,200 s; the pump benches took half the rows' CPU.
     - serious
     - Three lags a balance sweep; ``pump_mid`` without tuning runs; ``select`` checks each seed's band first.
     - The clean-clone CI's own time.
     - open: the clean-clone CI of 36846f8 took 103 minutes, within 120 but over the 90-minute aim, and
       that of 3dabf7e, with the same benches, 87 minutes; lock points side by side (4cd2058) pushed the
       blocks runs past their time-out and were taken back
   * - DR-65
     - At tt the transistor step grazed its final offset by 0.1 ps; the model comparison read that as a
       crossing and printed infinity.
     - moderate
     - A crossing counts only past 1% of the starting error.
     - ``model_agreement``; tests of ``measure.response_gap``.
     - fixed: 7.9% at tt (clean-clone CI of 36846f8)
