Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the requirements and the plan. They worked concrete cases by hand and with numpy, with no circuit simulation. A second reading of the plan and the specification added four cases later. Every finding below was accepted and the plan carries its fix. No limit of the specification was eased.

The last column names the test or run that covers the finding today. Where that test or run is not built yet, the entry says "pending" with the reason, and the same item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The first filter (R1 18.7 kOhm, C1 19 pF, C2 2.1 pF, R3 10 kOhm, C3 2.5 pF at 400 uA and 40 MHz/V) has 34 degrees of phase margin because C3 is larger than C2 and loads node A. The closed-loop -3 dB point is 2.0 MHz with 4.8 dB of peaking, so a 25 % change of Kvco breaks a bandwidth row. The plan also never said which bandwidth it meant.
     - high
     - Bandwidth is the closed-loop -3 dB bandwidth of the reference-to-LO phase transfer. The filter is now R1 12 kOhm, C1 150 pF, C2 6 pF, R3 5 kOhm, C3 1.2 pF with the varactor load, which gives 1.09 to 1.75 MHz over 30 to 50 MHz/V with 58 degrees and 1.0 dB of peaking.
     - model bench: bandwidth_low, bandwidth_high and peaking at every corner. tests/linear.test checks the linear loop against the second-order formulas for the -3 dB point, peaking and margin.
   * - 2
     - The modulator moves the divider edge by up to 1.4 ns either way. At zero detector offset each pulse meets the pump's mismatch and folds shaped noise into the band, 2.3 to 3.1 ps with the 5 % mismatch that the pump row allows.
     - high
     - A constant 70 uA bleed at node A keeps every detector pulse an up pulse (1.8 ns offset). The budget takes the modulator term from its own sequence and carries up and down currents apart.
     - The bleed is in the pump cell and the pump bench prints it. Pending: the jitter budget and its test with and without the bleed are not built yet.
   * - 3
     - A six-step search against the bare target ends on one side of it, up to one step plus 2.8 MHz away, so vctrl may have to reach 0.42 V at ss_m40.
     - high
     - Compare against a threshold offset by half a nominal code step (about 1.5 counts), so that the search ends on the nearest code. The plan first put the offset on the wrong side; case 11 below corrects it.
     - logic bench: channels half a code step either side of the 31/32 boundary end on the nearest code with vctrl within 0.2 V of 0.85 V, and both ends of the bank inside and outside reach; model bench: the band chosen and the settled vctrl of the lock from reset at every corner. A planted fault with the keep rule's sign flipped fails the logic bench.
   * - 4
     - An nfet_01v8 varactor with its gate on the tank (about 0.75 V) and its channel on vctrl never inverts over 0.5 to 1.2 V.
     - high
     - Every varactor gate is coupled to the tank through a MIM capacitor and biased from vreg through res_high_po.
     - vco bench at tt, ss_m40 and ff: range_low, range_high, code_overlap, kvco_flatness.
   * - 5
     - After reset the sequencer holds the divider in reset, so a short transistor run with the logic in it sees no divider edge.
     - high
     - A preset input skips the wait and the search, keeps the registers set by the simulation wrapper at time zero, and releases hold and the divider reset on the first reference edge.
     - loop bench (lock_tt, lock_corners) at every corner; logic bench case preset.
   * - 6
     - Lock counted over 256 cycles with one count of slack accepts 11.5 MHz of error, and a retune while locked can rail vctrl and still read locked.
     - high
     - Count over 1024 cycles against the fractional target, add window comparators on vctrl, search again on every nint or frac write, and set search_fail when the final count is more than one code away.
     - logic bench cases retune, rail_low, rail_high, early_rail, top_outside, bottom_outside and no_calibration. The window comparators are in the pump cell.
   * - 7
     - Ten cycles after a 100 ps step cannot tell a good model from one with half or twice the loop gain, because the modulator's wander buries the step.
     - medium
     - Two transistor runs from the same state, one with the step, each with three warm-up cycles and 25 measured cycles in CI (40 in ``make loop-long``). Their difference is compared with the model's.
     - loop bench: model_agreement. tests/compare.test fails a response scaled by 0.5 and by 2.
   * - 8
     - A model lock from reset with the oscillator at 2.94 GHz takes 14.7 million points, and a model-then-loop chain in one bench takes 25 minutes a corner.
     - medium
     - The model oscillator runs at the LO rate at 20 points a cycle, and model and loop are separate benches.
     - The model and loop benches report their point counts and CPU times in their logs.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 9
     - The modulator runs on fdiv, whose period changes every cycle. At 1492 MHz with nint 15 and a modulator output of -3 the ratio is 12 and the period 8.04 ns, not the 10.42 ns of a 96 MHz clock. A path that passes at 96 MHz can fail after each short period.
     - high
     - The flow constrains fdiv at 7.9 ns (ratio 12 at the highest LO with overshoot) and sets output delays on m and a from the divider's measured load point.
     - Pending: the flow is not built yet.
   * - 10
     - A settling run with a behavioural detector and pump lets the pump drive node A beyond its supply, so the model can settle where the transistors slew and overshoot.
     - high
     - The settling run keeps the transistor detector, pump and filter at every corner and makes only the oscillator and dividers behavioural. The model used for cold start carries the pump's saturation.
     - model bench: model_settled at every corner, run on the transistor pfd, pump and filt cells with the model's oscillator and dividers. In run ci3 it settled at every corner (11.7, 13.2 and 10.9 us at tt, ss_m40 and ff, within 1 kHz over 8 us windows) in a 1900-cycle run.
   * - 11
     - A successive approximation that keeps a bit while the count is above target plus half a step ends 0.5 to 1.5 steps above the target, not on the nearest code.
     - high
     - A bit is kept when the count is at least the target less half a step. The final code and vctrl are tested at several channels across a full code step.
     - logic bench boundary cases at both sides of the 31/32 boundary, and the planted keep-rule fault, which the bench fails with 30 failed checks.
   * - 12
     - The jitter budget has no term for regulator noise. At 300 nV per root hertz on vreg and 30 MHz/V of pushing at the LO, this term alone is about 1.2 ps.
     - high
     - The budget runs .noise on the loaded regulator at each corner, multiplies it by the measured pushing and the loop's oscillator-noise transfer, and adds it to the jitter.
     - Pending: the budget is not built yet.

Review of the first loop
------------------------

The first transistor loop was read as a designer reads it, with one extra run of the base deck at tt over 90 ns that recorded node A, the filter's C1 node, up, dn, the buffered reference and fdiv.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The detector comes out of the operating point with dn set. The first reference edge resets both latches, the first divider edge 1.26 ns later sets dn again, and dn then stays high for 9.2 ns of every cycle. Node A falls to 0.15 V within five cycles while C1 still holds 0.87 V. With the latches clear the run no longer slips, but vctrl still falls 0.25 V in seven cycles, because the divider lags by 1.26 ns and then by 0.14 ns where the 70 uA bleed needs about 1.8 ns.
     - high
     - The pfd has a clear input (clrb) that holds both latches reset. The controller drives it low with hold, and the preset start releases it on the first reference edge and hold and the divider reset on the second. The model's detector clears the same way. The transistor runs place the reference edges so that the divider lags by the offset of the model's settled run at that corner, and locked also needs the base run's vctrl, averaged over four reference cycles, to stay within 25 mV of its start.
     - pfd bench case from a latched down state; loop bench at tt, ss_m40 and ff (lock_tt, lock_corners, with vctrl_drift_mv and node_a_release_mv printed)
   * - L2
     - The agreement took every point of both vctrl differences. The two transistor runs drift apart by a fraction of an oscillator cycle, so the reference-rate ripple at node A entered both the difference and the peak it was divided by.
     - high
     - Model and transistor step responses are sampled once a reference cycle, just before each reference edge, when no pump current flows.
     - tests/compare.test: responses at 0.5 and 2 times fail, and a ripple with a drifting phase offset reads within 2 points of the clean response; loop bench model_agreement at every corner
   * - L3
     - The pump and detector cells were written by Python generators and the top schematic by a Tcl writer.
     - medium
     - cells/pump.spice, cells/pfd.spice, xschem/skilo.sch and its symbols are the hand-edited sources. The generators and the writer are removed, and the pump fault patches the cell.
     - the tree itself; the pump_reference_short fault patches the cell and fails pump_gain on the pump bench
   * - L4
     - CI took 88 minutes, with each 43-cycle transistor run at about 52 minutes of CPU.
     - high
     - Each transistor run is held to 20 minutes of CPU by its tolerance and a shorter measured span, both runs side by side. The finer, longer pair is ``make loop-long``.
     - CI duration; the points and CPU seconds each run prints
   * - L5
     - The supply pushing measured about -160 MHz/V at vreg against the 60 MHz/V the supply sideband needs with 10 dB of rejection.
     - high
     - The varactor gates of the core and the bank take their bias from vreg through a 93 kohm, 2 pF low-pass (0.84 MHz). The regulator already rejected 26 to 28 dB at 10 MHz, so it was not changed.
     - ripple bench at every corner: supply_spur with the pushing at vreg and the rejection at 10 MHz printed beside it (on the extracted bank about -115 to -120 MHz/V, 26 to 28 dB, -54 to -57 dBc), and the same bench at the six crossings; ripple tests on a synthetic phase-modulated carrier

Review of the revised plan
--------------------------

The revised plan was read once more with a behavioural loop of the reviewer's own (ideal detector, pump and oscillator with the plan's filter and modulator) and the start and mode sequences worked cycle by cycle.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The 1.3 ns first-edge lag of the preset start rests on a divider that raises fdiv on the first clock edge after its reset, which was never stated. Hold at the operating point also drives node A towards 0.85 V, away from the fitted vctrl.
     - high
     - The divider's first edge comes on the first clock edge after its reset rises, and the mmd bench prints that delay. Hold lasts only until the second reference edge, the filter starts at the fitted voltages, and node A's move at the release is printed.
     - mmd bench (first_edge_ns); loop bench (node_a_release_mv) at every corner
   * - P2
     - A 25 mV bound on single vctrl samples fails a loop in lock, because the modulator alone moves vctrl 30 to 51 mV over ten cycles.
     - high
     - The bound applies to a four-cycle running mean of the cycle-sampled vctrl.
     - loop bench (vctrl_drift_mv) at every corner; tests/loopdeck.test
   * - P3
     - After a search, hold and the clear were released at a random phase, node A left the comparator window for 17 to 47 cycles, and loss of lock would start a new search every time.
     - high
     - The loop closes from the same aligned start as the preset path. Before the first lock a failed window only restarts the count, and the comparators are sampled at the end of each window.
     - logic bench (lock from reset, retune); model bench lock_time at every corner
   * - P4
     - At 20 minutes a transistor run the loop bench still needs its fit first, so CI would reach 56 to 68 minutes.
     - medium
     - Both runs side by side with about 25 measured cycles, and the lock figures come from the first cycles of the same pair.
     - CI duration
   * - P5
     - The search's end cases were undefined: above the bank's top code 0 was never counted, a reachable target near code 0 failed the one-code rule, and a failed search repeated every 77 us.
     - medium
     - A seventh count at the final code, failure judged against vctrl's pull-in range (about 5 counts), search_fail cleared when a search starts, and no new search after a failure until the next write.
     - logic bench cases at both ends of the bank and a calibration that cannot succeed

Review of the landed loop
-------------------------

The landed tree was read as a designer reads it, with one whole CI run on a clean clone and two short single-block runs at ss_m40.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - CI took 69 minutes on a clean clone and 98 on a busier host, against 45. The faults took 27.5 minutes because the pump fault re-ran the whole model bench at every corner, and the specification waited on a 1,900-cycle settling run set by a 1.9 us R1 C1 tail.
     - high
     - The pump fault fails pump_gain, a row of the pump bench (the pump current at code 1 times the filter's simulated R1 over vref, within 15 % of its typical value). The filter's zero moved up, the fit's sweeps run side by side, the loop bench sweeps the preset code alone, the model and characterisation decks use KLU, and the transistor pair measures 20 cycles. The ripple bench takes its pushing from one 22 ns run and its sideband from a 300 ns run, the settling run uses device bypass, the band sweeps run side by side, and the filter values take one operating point. signoff starts benches in the order of the specification's rows, so CI gives it twenty-four places, and the loop benches no longer wait behind the pump's 93 runs. CI still takes more than 45 minutes (68.8 in run ci15; ``ci_time`` in signoff/pending).
     - CI duration on a clean clone; the CPU table in the README; pump bench at every corner
   * - F2
     - The bleed is a fixed 70 uA sink, so the detector offset is 3.8 ns at pump code 0 and 0.55 ns at code 7, where the modulator's span brings down pulses back.
     - high
     - One 35 uA bleed slice beside each 200 uA pump slice, enabled at its source by the same code bit and steered by hold between node A and a dummy cascode; a slice whose bit is clear is parked on its dummy cascode. The offset is 1.81 to 1.84 ns at codes 0, 1, 3 and 7 at tt, ss_m40 and ff. The ripple grows with the bleed, so at code 7 the reference spur reads -40.4 to -45.5 dBc (``ref_spur_code7`` in signoff/pending); code 1, the code of the bandwidth rows, reads about -54 dBc.
     - pump bench: offset_code0, offset_code1, offset_code3 and offset_code7 (1.5 to 2.5 ns) at every corner; tests/pump.test, the offset from known currents, a swapped input and a factor of 2; model bench: ref_spur_dbc with ref_spur_dbc_code0 and ref_spur_dbc_code7 beside it
   * - F3
     - The vco bench reads a frequency from a tank kicked with 1 mA, so it never shows the core's small-signal loop gain, which is about 1.4 at code 63, ss_m40.
     - high
     - Start-up runs at codes 0 and 63, vctrl 0.5 V, from a 0.4 mV charge kick over 30 ns, beside the band runs of the vco bench. The loop gain is 1 + 2 Q sigma / omega0, with sigma fitted on the cycle peaks from 3 to 100 times the kick and Q from the tank's admittance at the operating point. Each frequency is read only after the swing has settled within 5 %. The 20-unit core gives 2.20, 1.42 and 2.54 at tt, ss_m40 and ff. A 36-unit core with a smaller fixed capacitor gave 3.40, 2.39 and 3.65, but its lower oscillator gain slowed the model's settling run past its length at tt, so it went back. A 34-unit core with the base varactors at 16 units and the fixed capacitor 19.63 um a side kept that gain within 3 % and gave 3.32, 2.32 and 3.58, with every row of the model bench met, but the loop bench's transistor run at ff drifted 26.8 mV over its lock cycles against 25 (runs su/* and v/*), so it was not taken either, and startup_gain stands in signoff/pending at 1.42 with both attempts (doc/failures.md).
     - vco bench: startup_gain (at least 2, pending at ss_m40) and startup_amplitude at every corner; tests/startup.test, a known growth and Q, a decaying envelope, the worst of two codes in both orders; make crossings through SKILO_VCO_RUN=startup
   * - F4
     - The bandwidth rows judged each channel at the code nearest at 0.85 V, while the band search keeps a bit on the quantised count and can end on a code that locks well away from the hold point.
     - high
     - Each 1 MHz channel is judged at the code the keep rule gives with the count rounded down, and at the neighbour a count rounded up gives, each at the vctrl where it locks. The filter centres the bandwidth in its window.
     - model bench: bandwidth_low, bandwidth_high and peaking with the least and greatest locked vctrl at every corner; tests/linear.test, a channel where the search's code is not the nearest; ``make crossings-model`` on the extracted bank
   * - F5
     - The ripple bench held code 33 with node A at 0.85 V, which put the oscillator at 2881 MHz at tt and 2776 MHz at ss_m40, outside the band.
     - medium
     - The ripple bench runs the band search at its corner, solves the vctrl that gives 2944 MHz, and its post script fails outside 2904 to 2984 MHz.
     - ripple bench at every corner; tests/ripple.test, the band check and the search replay
   * - F6
     - At every aligned close vctrl fell to about 0.2 V, and the oscillator model held its 0.5 to 1.2 V fit constant beyond the window, so the lock time came from a model used outside its fit. The 1.9 us R1 C1 tail made settling after the close about 11 us.
     - high
     - Short model runs split the dip (doc/failures.md): the modulator's carry pipeline gave nint for its first four periods after a release, and the divider's first edge came about 0.6 ns short of the bleed's offset. Before every close skilo_ctrl now runs the divider for eight reference cycles with the modulator on and the detector cleared, so its delays hold its own carries, and the preset start leaves reset with the modulator four steps on; the ratio taken on the divider's first edge after a release is one LO cycle longer. The least vctrl after the close, over the locks from reset at 1452, 1472 and 1492 MHz, went from 0.085 to 0.48 V (runs lock3/before_*) to 0.487, 0.525 and 0.470 V at tt, ss_m40 and ff at the worst channel (run ci22), inside the pump's 0.45 V comparator, where vctrl leaving the characterised 0.1 to 1.6 V had failed 1492 MHz at tt and ss_m40. The oscillator is characterised from 0.1 to 1.6 V and every model run fails when vctrl leaves that span. The filter's zero moved from 1.8 to 1.5 us (R1 15 kOhm, C1 100 pF, C2 1 pF beside the pump's own 1.5 to 4 pF on node A, which the model and the linear loop carry). The bleed is steered by hold between node A and a dummy cascode, as the slices are, so it is back within 2 ns of the release, and the transistor pair's reference edges follow the divider's wander over its first edges (loopdeck::walk).
     - model bench: lock_time and lock_vctrl_min_v (a row of our own, at least 0.45 V) over the three channels, model_settled with its least vctrl, at every corner; logic bench: the first four ratios after every close and after the preset start; tests/model.test, runs that leave the span fail and the worst over the channels; loop bench: lock_tt, lock_corners and model_agreement at every corner; tests/loopdeck.test, the walk's delays, sign, mean and end


Review of the built loop
------------------------

The tree with the flow, the jitter budget, the reference spur, the bleed slices and the start-up runs was read by one reviewer, with one short ac run of the pump and filter at tt and one numpy run of the budget's own modulator and loop functions. One whole CI run of the same tree was made on a clean clone on a quiet machine, and it met all 22 binding rows at tt, ss_m40 and ff. At that time F6's close was still open: the characterised range had been widened instead, and vctrl still fell to 0.14 to 0.32 V after every close.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F7
     - The ripple bench holds node A from an ideal source through 93 kOhm and leaves the pump out. Much of the pump's 1.5 to 4 pF on node A sits on the rail (the up cascodes' drains in their n-well, their gates on a bias that follows vdd), and an ac run of the pump at code 1 with the real filter passes 0.170 V/V from vdd to vctrl at 10 MHz (tt). That is about -56 dBc at I/Q on its own, as large as the regulator's path, and about -41 dBc at the box corner where the regulator rejects only 14.4 dB.
     - high
     - The ripple bench is to hold the detector, the pump at the bandwidth code in lock and the filter on the rippled rail beside the regulator, oscillator and divider, with node A set only at DC. If the sideband keeps less than 10 dB of margin anywhere, the pump's coupling to the rail is mended.
     - ripple bench at every corner: the band search without the detector and pump, the lock offset from two runs of the detector, pump and filter, and one sideband run with the detector, the pump at code 1 and the filter in lock on the rippled rail beside the regulator, oscillator, divider and buffers, node A free; spur_dbc -68.6, -64.3 and -71.3 dBc at tt, ss_m40 and ff and -48.6 and -54.4 dBc at sf_lv_85_plow and ss_lv_85_plow, with each path's share beside it (runs f7b/*_8); tests/ripple.test, the path shares from known ripples and gains, the gain run, the decks' agreement on code, tuning and offset
   * - F8
     - The budget takes the pump's charge as Icp times the pulse width. With the bleed every pulse is an up pulse, so the fold and every fractional spur are zero by construction, and frac_spur_dbc could only read the modulator's own floor. Its words also put the LO outside the band. A charge that falls by only 0.2 % over the modulator's span gives a line of about -46 dBc at 1472 MHz in the same model.
     - medium
     - The charge against the detector's lag is to come from a transistor run of the detector, pump and filter with node A moving as in lock, and the budget is to take that law for the fold, the jitter and the fractional spur, over in-band words.
     - model bench: the charge law from one run of the transistor detector, pump and filter at pump code 1 (17 lags over 1.6 ns about the lock offset, each measured twice, node A clamped between pulses), charge_bend_pct 0.84, 0.26 and 1.34 %, frac_spur_dbc -75.5, -74.3 and -74.1 dBc at 1488.0 to 1488.1 MHz (frac_spur_lo_mhz), fold 0.54, 0.27 and 0.76 ps and jitter 1.32, 1.24 and 1.40 ps at tt, ss_m40 and ff (runs f8/*). Node A held within 10 mV changed the bend by less than 0.1 points, so its source is the short up pulses, not the output resistance. In the budget's own loop a law bent 0.2 % gives a 0.20 ps fold and no line above the modulator's own -78 dBc, so the review's -46 dBc was not reproduced. tests/budget.test and tests/budget_test.py, laws bent by known amounts in both signs, a straight law, a missing, garbled, short or narrow law, the in-band words
   * - F9
     - The band search's trial codes lie below the code it ends on, so the divider runs up to about 3010 MHz during a search, where the mmd bench never drives it. A divide-by-two that stops there counts nothing, and the search then runs to code 0 and fails.
     - high
     - The mmd bench also runs every ratio 12 to 19 once with the divide-by-two driven at the highest frequency the search visits at its corner (3009.6, 3011.5 and 3007.9 MHz at tt, ss_m40 and ff) by the tank's least settled swing there. The divide-by-two had two stable states at 85 C, 1.71 V and low res, and a balanced start left it idle: its clock gates are now biased at 0.65 of vreg, not 0.8, where a 1 fC kick starts it at every corner tried (doc/failures.md).
     - mmd bench: divider_search_top (search_top_errors, a row of our own, 0 at every corner; 0 at 3009.6, 3011.3 and 3007.9 MHz in runs f9/final_mmd_*) beside divider_ratios; ``make crossings``: the mmd bench counts every ratio at all 40 crossings (run f9/crossings, doc/crossings.md); tests/divider.test, a missed ratio, a dead clock and a garbled record
   * - F10
     - The lock output rises on the fourth good 1024-cycle window after the close, about 125 us after the write of ctrl, while lock_time (about 90 us) is judged on the model's LO phase, which the chip cannot see.
     - medium
     - The model bench prints the time at which the lock output rises for each channel (lock_flag_us_1452, _1472 and _1492, and the worst as lock_flag_us) beside the lock times, and the README and datasheet give both. The confirmation stays at four good windows after the close.
     - model bench: lock_flag_us at every corner; logic bench: the lock cases
   * - F11
     - The project's CI times (68.8 and 101 minutes) were taken with its own sweeps running on the same machine. The same tree took 34.3 minutes alone.
     - medium
     - CI is timed on a clean clone with nothing else running, and the README's CI section gives its time, its total CPU and each bench's CPU from that run.
     - CI's own time on a clean clone; the README's CI section
   * - F12
     - With the pump fault moved to pump_gain, no circuit fault moved a row of the model.
     - medium
     - The bandwidth figures also come from a short bench of their own (the pump's characterisation, the oscillator's runs at the searched codes, the filter's values and the linear loop), whose rows bandwidth_bench_low and bandwidth_bench_high hold the same limits as bandwidth_low and bandwidth_high. The pump fault fails bandwidth_bench_high there. The specification's rows stay on the model bench, which prints the same figures from the same code.
     - the pump fault's row in signoff/skilo.toml; bandwidth bench at every corner

Review of the loop at every channel
-----------------------------------

The tree that mends the close, locks from reset at 1452, 1472 and 1492 MHz, puts the pump on the rippled rail, measures the pump's charge law and drives the divider at the search's top was read by one reviewer, with numpy transcriptions of skilo_ctrl's modulator, of the close, of a linear loop with the project's filter, pump and bleed, and of the band search on the logic bench's oscillator table. One whole CI run of the landed tree (commit b1cb7a6) was made on a clean clone on a quiet 8-core machine, and model runs at three more channels on a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F13
     - The close's first extra LO cycle corrects a fixed 0.6 ns, while the lag after the close also carries the modulator's pending phase and the stale ratio that m and a hold from the fill's last edge. The 8-cycle fill steps the modulator 6 or 7 times, set by where fdiv sits when the search ends. The model's lock from reset at ff gave a least vctrl after the close of 0.439 V at 1488.912 MHz (DAB channel LV), under the 0.45 V row.
     - high
     - m and a reset to nint with the divider, the fill counted in divider edges, and the first ratio after the release chosen so that the mean lag after the close is the offset whatever the word and the phase.
     - pending (signoff/pending, close_every_channel): the logic bench's close at every DAB channel at both fill counts and the model's lock at its worst channel are not built yet
   * - F14
     - The divider's run at the search's top uses each sign-off corner's own top, where the top channel's code sits just above a power of two. With the oscillator table shifted by 4 % either way the search's top swings from 2984 to about 3100 MHz, and at sf_lv_85_plow every search tries code 32, about 3040 MHz, while the mmd bench there runs at 3011.5 MHz.
     - medium
     - The search top of a corner or crossing comes from its own oscillator table, or the divider is driven at the highest frequency any in-band search can try over the box.
     - pending (signoff/pending, divider_own_search_top)
   * - F15
     - At sf_lv_85_plow the supply sideband is -48.55 dBc, 8.45 dB inside the -40 dBc limit, and the regulator's share alone is -44.15 dBc, with the pump's share partly cancelling it.
     - medium
     - The regulator's rejection at 10 MHz at low headroom raised, or the core's pushing lowered, so that each path alone keeps 10 dB at every crossing.
     - pending (signoff/pending, sideband_margin)
   * - F16
     - Records disagree with their runs or name none: F6's least vctrl above, F8's line and the bend with node A held name no run, and crossings_box does not say that the divider ran at 3011.5 MHz at every crossing.
     - medium
     - Each figure corrected and tied to its run.
     - pending (signoff/pending, records_runs)
   * - F17
     - CI grew to about 20,500 s of CPU and 45 minutes on the project's machine (run ci28) and took 1 hour 59 minutes and 53,400 s on a slower one, where the bandwidth bench ran out of its 60 minutes waiting for simulation slots and the pump fault caught nothing. Eighteen attempts had reordered, reniced and slotted the same runs, and the run stayed bound by its CPU.
     - high
     - The slot scheduler and the niceness classes are gone, signoff runs as many benches as the machine has cores, each bench keeps a few runs going at a time, and the benches simulate less (README, CI time).
     - CI's own time and CPU on a clean clone of a quiet machine, and each bench's CPU a corner, in the README's CI section: 39.8 minutes and 16,052 s in run ci33 against 45.1 minutes and 20,507 s in run ci28; the aims of 30 minutes and 10,250 s are pending (signoff/pending, ci_time)
