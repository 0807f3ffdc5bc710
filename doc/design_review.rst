Design review
=============

The plan was reviewed before any circuit work, on paper, against the
specification's requirements. A second reading of the plan and the
specification added cases 9 to 12, and a review of the revised plan against
the first-cut channel added cases 13 to 19. A review of the built channel added
cases 20 to 24, one of the plan for the drawn core and the calibration cases
25 to 30, and one of the drawn core and the revised plan for the calibration,
the channel macro and the channel pair cases 31 to 36, and a reading of the
datasheet case 37. Each row gives the failing case, its severity, the fix that the design
carries, and the bench or run in CI that covers it. The last column says whether
that test runs now or belongs to later work. The logic bench cases are those of ``rtl/tb/logic_bench.sv``, which
runs ``merge_ctrl`` around the channel model, and ``merge`` and ``thd`` run the
transistor channel under ``merge_ctrl`` through d_cosim.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Covered
   * - 1
     - At 125 C, nfet drain junctions on the hold node leak about 3.4 pA to
       the substrate (170 mV/s on 20 pF). ngspice's default gmin adds about
       2 pA that exists only in the simulator.
     - blocks droop
     - The hold side of SW1 is one pfet in its own n-well on the guard, which
       F2 holds within a few millivolts of the hold node. No nfet diffusion
       touches the hold node.
     - ``droop`` at 125 C with gmin 1e-15 on the extracted ``sample_hold``;
       planted layout fault ``sample_hold_guard_well`` puts the hold pfet's
       well on ``vdd``
     - now
   * - 2
     - SW2's on-resistance lies outside F2's loop, so the clipped current of
       the saturated low range moves ``sum_low`` and reaches ``ain``.
     - blocks THD at ss_cold
     - SW2 is a wide gate, sized with F2's output impedance to stay under
       150 Ohm at ss_cold.
     - ``thd`` prints ``sum_low_nonlin_mv`` beside ``hold_dbc``; ``switch``
       prints SW2's on-resistance
     - now
   * - 3
     - A hold that was never taken could be driven, and the level shifters
       could power up with both switches closed, a loop of gain +1.
     - blocks THD under the logic
     - Hold valid is set only by a completed tracking period; the shifters
       power up open while ``vdd_logic`` is absent; benches start with 25 us
       at ``vcm``.
     - ``startup`` with ``vdd_logic`` at 0 for 100 us prints
       ``switch_closed``; logic bench cases ``sine_from_reset`` and
       ``reset_every_state``
     - now
   * - 4
     - A fast exit used a clipped low code and stored a saturated hold.
     - blocks merge
     - The code is chosen per conversion; the prediction includes the slope;
       a saturated sample taken through SW1 clears hold valid; SW2 never
       closes in the conversion in which SW1 opened.
     - ``merge`` steps across both edges of the low range; logic bench cases
       ``fast_exit`` and ``thd_stimulus``
     - now
   * - 5
     - The hold could go stale while the input stays just inside the low range.
     - degrades THD
     - After four open conversions in the band below 4096 without driving,
       SW1 closes for one conversion.
     - logic bench case ``parked_band``, the input parked at 0.23 V for 10 ms
     - now
   * - 6
     - Samples taken one conversion after a step cannot have settled.
     - blocks merge
     - Levels last 30 us and are scored from two conversions after each step.
     - ``merge`` at every corner
     - now
   * - 7
     - The low-range loop could not be probed inside the drawn cell.
     - degrades stability evidence
     - Each PGA brings its feedback node out as ``fb``; the followers bring
       out their inverting inputs the same way.
     - ``stability`` breaks all four loops, on the extracted ``pga_low``
     - now
   * - 8
     - Bias and feedback pole spread over corners (0.6 to 1.8 of typical).
     - degrades margin
     - Slew, loop gain and F2's sink are sized at ss_cold; F2 has its own,
       larger bias.
     - ``supply`` prints each op-amp's current; ``recovery`` runs both signs
       at every corner; ``opamp`` prints the bias currents at each corner
     - now
   * - 9
     - A full-scale 5 kHz sine present from reset never gives a valid hold:
       SW1 is still closed when the low range saturates, so the saturated
       sample clears hold valid, and no later conversion is inside the low
       range to take a new one.
     - blocks THD under the logic
     - A ``preset`` control moves F1's input from ``sum_low`` to ``vcm``.
       Outside the low range without a valid hold, the hold is charged from
       ``vcm`` for one conversion, SW1 opens, hold valid is set and SW2
       drives.
     - ``thd`` from rest under ``merge_ctrl``; logic bench cases
       ``sine_from_reset`` and ``thd_stimulus``
     - now
   * - 10
     - An input that returns to a steady level between T_NEAR and 4096, or a
       small fast sine that lifts the prediction above 4096, keeps SW2 closed
       and the high range in use for good.
     - blocks merge
     - After 16 conversions below 4096 while driving, SW2 opens and the
       slope term is ignored for SW2 until the code reaches 4096 again.
       ``merge`` scores a settled sample inside the low range that came from
       the high range as a full-scale error and counts it as ``misrouted``.
     - ``merge`` dwells 150 us inside that band on the way down, and the
       project's row ``merge_routing`` holds ``misrouted`` at 0; logic bench
       case ``release_in_band``
     - now
   * - 11
     - The saturation check, read as "seen while SW1 was closed" at the
       strobe, misses the sample that was taken before SW1 opened and arrives
       after it, so a corrupted hold stays valid.
     - blocks merge
     - The check goes by sample time: a code at or above T_SAT whose sample
       was taken while SW1 was closed clears hold valid, and SW2 waits for
       that code.
     - logic bench case ``saturated_through_sw1``
     - now
   * - 12
     - With small nominal offsets the recovery bench may start ``out_low`` at
       the rail nearest its target, so a slow amplifier passes.
     - degrades recovery evidence
     - ``recovery`` repeats both signs with the hold offset by +10 mV and
       -10 mV, prints the rail each case starts from, and reports the
       longest time.
     - ``recovery`` at every corner
     - now
   * - 13
     - The ADC stand-in's own charge injection sets the THD figure: its held
       value read -83.8 dBc at tt while ``out_high`` at the sampling instants
       read -101.2 dBc, and still -84.0 dBc with the low range replaced by a
       linear 20 kOhm.
     - degrades THD evidence
     - ``hold_dbc`` and ``nohold_dbc`` are read from ``out_high`` just before
       each sampling edge, with the stand-in kept as the 10 pF load; the held
       value's THD is printed beside them.
     - ``thd`` at every corner; the before and after are in the design
       failures
     - now
   * - 14
     - A bootstrapped, bottom-plate stand-in held to -100 dBc of its own would
       still pull the figure 3.5 to 6.4 dB above a channel at -101 dBc.
     - degrades THD evidence
     - As case 13: the stand-in stays the plain load.
     - ``thd`` at every corner
     - now
   * - 15
     - A bootstrapped stand-in has no dc track state, so the ac runs of the
       stability bench would see an open switch.
     - moot
     - None needed while the stand-in stays a transmission gate; any change of
       the stand-in reruns ``stability``.
     - ``stability`` at every corner
     - now
   * - 16
     - ``supply`` probed op-amp devices inside ``pga_low``, which are renumbered
       once the block is extracted, so the run became void.
     - blocks supply
     - ``current_ma`` comes from the supply pin alone; per-op-amp currents
       are printed only for blocks that stay schematic.
     - ``supply`` at tt on the extracted channel
     - now
   * - 17
     - The dynamic-range budget left the noise bandwidth open. Each range's
       noise as the ADC samples it is its whole-band noise folded by
       sampling, about 15 uV for the low range at tt, so the gain is 10 to
       13 dB rather than 13 to 15 dB.
     - degrades margin
     - Each range's noise is its sampled noise, over the whole band with the
       stand-in tracking and its kT/C, referred to ``ain``.
     - ``dr`` prints both ranges' sampled noise and both dynamic ranges at
       every corner
     - now
   * - 18
     - A row of the drawn block's own configuration fails when its bench
       reaches a listed cell with no layout, and an ideal current source in
       place of ``bias_gen`` would stand in for an IP block.
     - blocks the drawn block's sign-off
     - The configuration of ``pga_low`` lists only the drawn block; its bench
       includes ``bias_gen``, the other op-amps it biases and the stand-in as
       unlisted netlists.
     - ``signoff run signoff/pga_low.toml``
     - now
   * - 19
     - A step out of the low range between a sample and SW1's opening stores a
       saturated ``sum_low`` that no code taken while SW1 was closed shows, and
       DRIVE then moves ``ain`` by up to about 15 mV.
     - degrades accuracy against the source
     - After tracking ``sum_low``, hold valid waits for the code of the first
       sample taken after SW1 opened, and is set only if it is below T_SAT.
     - logic bench case ``step_after_sample``, a step 0.5 us after a sample
       while SW1 is closed
     - now
   * - 20
     - Before trim the merged code steps by the ranges' offset difference,
       5.3 mV at 3 sigma at tt from 300 mismatch samples, and the low range's
       own offset is 1 % of its full scale, twice the merge limit, which the
       rows judge on the nominal channel only.
     - degrades the merged code
     - Background offset and gain calibration of the merged code in
       ``merge_ctrl``, with off, running and frozen modes.
     - ``calibration`` on the model at ss_cold (merged THD and straight-line
       deviation after calibration, project rows), ``make calibration`` at
       every corner, and the logic bench cases ``converge_1`` to
       ``converge_4``, ``frozen_running_off``, ``update_gates``,
       ``trims_saturate`` and ``reset_clears_trims``
     - now
   * - 21
     - With only ``pga_low`` drawn, the extracted low range's pole sat 8.5 %
       below the schematic high range's.
     - degrades the merged code
     - ``pga_high`` is drawn from the same resistor and MIM units, and the
       C_FB_L unit is 27.82 um against C_FB_H's 28.5 um, which centres the
       difference on its spread over the corners.
     - ``gain`` prints ``pole_high_khz``, ``pole_low_khz`` and
       ``pole_diff_pct``; the project row ``pole_match`` holds the difference
       within 2 % at every corner, ``pole_match_stretch`` within 1 %; planted
       fault ``cap_unit``
     - now
   * - 22
     - CI's CPU time grows with every drawn block, past what a two-core machine
       finishes in two hours.
     - blocks landing
     - CPU time is a budget kept in a ledger of every bench and corner; the
       op-amp is drawn with wide fingers, 42 extracted devices in place of
       147.
     - ``make ledger``, and ``time bash .ci/run`` on the final commit, both in
       the README
     - now
   * - 23
     - ``dr`` counted each stand-in's kT/C in the channel's sampled noise and
       then the ADC's 45 uV, which already holds the converter's sampling
       noise.
     - degrades dynamic-range evidence
     - The channel's sampled noise leaves the stand-in's kT/C out; the figure
       with it is printed beside.
     - ``dr`` prints ``sampled_*_uv`` and ``sampled_*_with_ktc_uv``
     - now
   * - 24
     - The worst merge sample at every corner is the first exit of the
       staircase, a step to -1.9 V just after SW1 first closes.
     - degrades margin
     - None in this cut; the plan's fast exit, stated in the datasheet. A
       second hold capacitor is the way to remove it.
     - ``merge`` prints ``worst_time_us``
     - now
   * - 25
     - Calibrating the low code onto the high range, offset and gain, would
       hand the merged code the high range's larger offset.
     - degrades the merged code
     - The low range is the offset reference and the high range the gain
       reference.
     - ``calibration`` applies each range's own offset, all four sign pairs,
       and prints the merged code's offset before and after
     - now
   * - 26
     - The levers first named for CI's time saved too little.
     - blocks landing
     - ``thd`` without the hold is its own deck with no logic; the logic's
       clock comes from a 5 MHz tick whose every edge is a rising edge, with a
       100 ns output delay and a 95 ns step cap, so ngspice stops only on tick
       edges; the bench quantizer forms each code once. At tt on the whole
       extracted core ``merge`` moved from 0.3366 % to 0.3448 % (stricter) and
       ``thd`` by 0.02 dB.
     - the ledger in the README
     - now
   * - 27
     - One unsettled pair biases the calibration for thousands of pairs.
     - degrades the merged code
     - The error is clamped before each update and pairs are taken only while
       the slope term is small.
     - the logic bench case ``pulse_train``: six 2 us pulses to 1 V after
       convergence move d by at most one code
     - now
   * - 28
     - The model took its time constants from the leaf networks, which lack
       the extracted capacitance and differ from the channel's poles.
     - degrades the evidence
     - The model takes each range's pole from the channel's ac run at the
       corner.
     - ``model`` prints each pole of the model, measured from a sine through
       it, against the channel's; project rows ``model_pole_high`` and
       ``model_pole_low`` hold each within 0.3 %
     - now
   * - 29
     - A 1.9 V sine slow enough for the prediction to release the hold puts a
       recovery glitch of the low op-amp into every crossing (-88.7 dBc at
       1 kHz at tt).
     - degrades THD below about 1.8 kHz
     - The release rule keeps a sine that crosses the band on the hold.
     - ``make thd_curve`` (THD from 0.5 to 5 kHz at 1.9 V on the extracted
       core, outside CI) and the logic bench case ``release_rule``
     - now
   * - 30
     - A constant input inside the band cannot tell an offset from a gain, so
       an update of both from every pair trades one for the other.
     - degrades the merged code
     - d learns only from pairs near zero and g only from pairs far from it.
     - the logic bench case ``half_scale_stay``: 10,000 conversions at
       0.13 V, then -0.13 V, within two codes
     - now
   * - 31
     - The pole match holds on the nominal channel only: over 300 mismatch
       samples at ss_cold the pole difference spreads with a sigma of 0.56 %
       about -0.59 % (|mean| + 3 sigma 2.28 %), mostly through the low
       op-amp's bandwidth term.
     - degrades the merged code
     - Size whatever a sensitivity run shows to dominate the low range's
       pole spread, so that ``gain`` holds |mean| + 3 sigma within 2 %.
     - the project row ``pole_match_spread`` on ``gain``'s 30 samples at
       every corner (1.19 % at ss_cold on the resized bias chain,
       ``doc/pole_spread.rst``); ``calibration`` also runs its worst case
       at a pole difference of -1.19 %
     - now
   * - 32
     - Once the channel is drawn, ``spice/nevrange.spice`` is the schematic
       that LVS compares, and its wire-load capacitors are ideal elements.
     - blocks LVS of the macro and the pair
     - The top level holds only the four instances, and the channel's
       benches simulate the extracted macro.
     - LVS of the macro (``nevrange_macro``) and the pair
       (``nevrange_pair``); ``gain`` at tt reads the low pole at 178.18 kHz
       on the extracted macro, within 0.5 % of 178.20 kHz
     - now
   * - 33
     - The calibration's eight cases at four corners would take about
       41 CPU-minutes, which with the pair would carry CI past its budget.
     - blocks landing
     - ``make calibration`` runs the eight cases at every corner and keeps
       its record in ``doc/calibration.rst``; CI runs the worst case alone,
       at the corner with the largest pole difference.
     - ``calibration`` in CI, and the ledger in the README
     - now
   * - 34
     - After reset with the input parked at +0.6 of full scale only far
       pairs arrive, and g absorbs the offset difference that d has not
       learned yet, which doubles the step at the other handover.
     - degrades the merged code
     - g learns from the difference between the errors of far pairs of
       opposite sign, in which the offset cancels.
     - the logic bench case ``one_side_from_reset``: 20,000 conversions at
       0.15 V from reset leave g unmoved and both handover steps untrimmed
     - now
   * - 35
     - A release after 16 conversions inside the band drops a 1.9 V, 0.5 kHz
       sine's hold just before its exit, and delays every return from
       outside by 80 us.
     - degrades THD near 0.5 kHz
     - SW2 is released when ``|c| + 8|c - c_prev|`` falls below 3584, and a
       level parked between 3584 and 4096 after 64 conversions.
     - the logic bench case ``release_rule`` (1.9 V sines at 0.45, 0.5, 0.55
       and 1 kHz, and a step from 1 V to 0.1 V in two alignments with the
       samples); ``make thd_curve``, whose 0.5 kHz point also runs at ss_hot
     - now
   * - 36
     - With capacitance-only extraction the route of ``sum_low`` is one node,
       so no bench sees its series resistance, which lies outside F2's loop.
     - degrades the macro's evidence
     - The route is drawn wide and short on upper metal, its resistance
       computed in the layout script and held under 5 Ohm.
     - ``layout/nevrange.tcl`` stops above 5 Ohm (1.25 Ohm at the kit's
       highest sheet and via resistance); the macro's pole row at every
       corner and the planted fault ``out_low_beside_sum_low``
     - now
   * - 37
     - 30 samples put the offset difference's 3 sigma 22 % low; THD at
       ``out_high`` holds for the bench's stand-in only; recovery lacked its
       start.
     - misleads the datasheet
     - 300 samples a corner; stand-in and start named.
     - ``make offsets``
     - now
