Design review
=============

The plan was reviewed before design work, by readings that had no part in it and that got only the
specification, the locked limits and the plan, and again after the first transistor loop landed, when its
netlists, notes and runs were read with a few short runs of single blocks. Each finding below comes with a
worked failing case. DR-1 to DR-11 came from the first round, DR-12 to DR-15 from a second reading of the
plan, DR-16 to DR-26 from the review of the first loop, DR-27 to DR-31 from a reading of the plan as it
was changed after that review, and DR-32 to DR-47 from the review of the drawn core and the logic, which read
the layout, its extraction, the logic, the benches and the model with short runs of single blocks. No limit of the specification was eased by any fix.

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
     - covered: ``accept_window_step`` steps from a lock point at 0.81 V to one at 0.48 V, and
       ``drift_hot_to_cold`` calibrates at 105 °C and cools to −40 °C in lock (``logic`` bench, against the
       plant rather than the phase-domain model)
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
     - open: ``K_SEL`` = 10 in the core, every bench and the logic since the core's redesign (DR-32); the
       spread over four masks under mismatch was 0.02 to 0.05% in Kvco and 0.07 to 0.09% in amplitude on the
       earlier core with eight pairs (design runs); ``mask_count`` shows MASK refusing other counts and
       flagging them (``logic`` bench); the search with its repair is in ``model/search.py`` with its tests,
       and the ``select`` bench is not built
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
     - covered: the accept window is 91 to 94 MHz against the largest step of 62 to 77 MHz, 1.19 to 1.51
       steps (design runs of ``blocks``); ``between_bands`` keeps the band inside the wide window in both
       orders (``logic`` bench)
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
