Crossed corners
===============

The four locked corners pair slow transistors with high passives at the low
supply, and fast transistors with low passives at the high supply. The
crossings below are other combinations that the specified ranges allow (4.5 to
5.5 V, -40 to 125 C, the kit's res and cap corners and its sf and fs
processes). Each block's shortest bench ran once at each crossing, outside CI.
The locked corners and the rows of the channel's configuration are unchanged.

``corners/crossed.toml`` includes ``signoff/nevrange.toml`` and adds the
crossings and one bench, so the library, cells, benches and rows are the
channel's own. It lies outside ``signoff/``, so ``make signoff`` never runs it.
``make crossed`` runs every bench at every crossing, one at a time, with
``signoff sim corners/crossed.toml BENCH --corner CROSSING --samples 0``.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - res, cap
     - vdd_logic (V)
     - Reason
   * - ss_cold_rc_low
     - ss
     - 4.5
     - -40
     - low
     - 1.6
     - slow cold transistors against the highest feedback pole
   * - ss_cold_vdd_high
     - ss
     - 5.5
     - -40
     - high
     - 1.6
     - level shifters at the lowest logic supply against the highest vdd, and
       start-up at the top supply
   * - ff_hot_vdd_low
     - ff
     - 4.5
     - 125
     - low
     - 1.6
     - a bias current near its largest and the most leakage with the least
       headroom
   * - ff_hot_rc_high
     - ff
     - 5.5
     - 125
     - high
     - 1.95
     - fast leaky transistors against the lowest feedback pole
   * - sf_cold
     - sf
     - 5.5
     - -40
     - typical
     - 1.6
     - slow nfet pull-downs against a fast pfet latch, and the weakest nfet
       half of each transmission gate
   * - fs_cold
     - fs
     - 4.5
     - -40
     - typical
     - 1.6
     - slow pfets at the least top headroom of the input pairs, and the
       weakest pfet on the hold node

Benches
-------

Each block is judged by the shortest bench that exercises it. The ``gain``
bench runs without mismatch samples, so its mismatch figure is the systematic
part alone. The droop row is held at 125 C, so ``droop`` runs at 125 C at
every crossing, with that crossing's process, supply and passives.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Netlist
   * - op-amp, bias generator
     - ``opamp``
     - schematic
   * - tgate, tgate_wide, hold_switch, level_shifter
     - ``switch``
     - schematic
   * - start-up of the channel, switches open at power-up
     - ``startup``
     - extracted
   * - sample-and-hold, hold node
     - ``droop``
     - extracted
   * - pga_low (drawn)
     - ``pga_low_gain``
     - extracted
   * - pga_high with pga_low
     - ``gain``
     - extracted
   * - four feedback loops
     - ``stability``
     - extracted

Extracted means the extracted ``pga_low`` (capacitance only) with every other
block from its schematic.

Results
-------

The crossed runs were made on commit
fbdccda43ecc085f66f3076e2b2d9d387ca9a6ca. The working tree then held
uncommitted changes to ``benches/merge.sp``, ``benches/pattern.py`` and new
logic files, none of which these benches read. The last column repeats the
same benches at the four locked corners, run the same way on the same commit
for comparison, when the tree held further uncommitted changes that these
benches do not read either. Limits marked as the specification's are its locked rows.
The others are targets of the Nevrange architecture (Budgets), or, where
none is set, the figure is shown for comparison only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_rc_low
     - ss_cold_vdd_high
     - ff_hot_vdd_low
     - ff_hot_rc_high
     - sf_cold
     - fs_cold
     - Worst locked
   * - ``stability.pm_min_deg``
     - at least 45 (specification)
     - 72.2
     - 79.3
     - 68.5
     - 79.2
     - 76.9
     - 75.2
     - 69.4 (ff_hot)
   * - ``startup.time_us``
     - at most 50 (specification)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``startup.closed_margin_v``
     - below 0.5, where a switch counts as closed
     - 0.088
     - 0.103
     - -0.007
     - -0.015
     - 0.033
     - 0.326
     - 0.088 (ss_cold)
   * - ``droop.mv_per_s`` at 125 C
     - at most 5 (specification)
     - 0.058
     - 0.041
     - 0.117
     - 0.097
     - 0.136
     - 0.065
     - 0.114 (ff_hot)
   * - ``pga_low_gain.error_pct``
     - within 0.25 (drawn block's row)
     - -0.011
     - -0.010
     - -0.020
     - -0.017
     - -0.011
     - -0.011
     - -0.019 (ff_hot)
   * - ``gain.mismatch_pct``, no mismatch
     - within 0.5 as \|mean\| + 3 sigma (specification)
     - -0.0039
     - -0.0037
     - -0.0089
     - -0.0078
     - -0.0043
     - -0.0038
     - -0.0084 (ff_hot)
   * - ``opamp.a0_db``
     - at least 80 (target)
     - 89.4
     - 88.4
     - 85.0
     - 84.3
     - 89.1
     - 88.6
     - 84.1 (ss_hot)
   * - ``opamp.gbw_mhz``
     - 9 at ss_cold (target)
     - 14.3
     - 9.70
     - 15.1
     - 10.2
     - 12.8
     - 11.0
     - 8.75 (ss_cold)
   * - ``opamp.pm_follower10p_deg``
     - none
     - 76.0
     - 84.8
     - 74.9
     - 84.3
     - 83.1
     - 79.0
     - 77.3 (ff_hot)
   * - ``opamp.pm_follower20p_deg``
     - none
     - 52.3
     - 66.0
     - 48.6
     - 62.8
     - 60.8
     - 58.7
     - 49.4 (ff_hot)
   * - ``opamp`` slew, the lower of both edges (V/us)
     - at least 2 at ss_cold (target)
     - 6.43
     - 5.19
     - 11.0
     - 8.52
     - 6.45
     - 5.21
     - 4.57 (ss_cold)
   * - ``opamp.f2_source_ua``
     - none
     - 250
     - 203
     - 417
     - 335
     - 247
     - 206
     - 181 (ss_cold)
   * - ``opamp.offset_uv``
     - none
     - 1.8
     - 3.8
     - 83.8
     - 76.1
     - 98.1
     - 38.0
     - 91.5 (ff_hot)
   * - ``switch.ron_sw2_ohm``
     - F2 plus SW2 under 150 (target)
     - 49.2
     - 38.5
     - 60.6
     - 47.8
     - 37.2
     - 48.6
     - 69.4 (ss_hot)
   * - ``switch.shift_delay_ns``
     - none
     - 2.41
     - 2.40
     - 2.21
     - 1.81
     - 2.31
     - 2.26
     - 2.48 (ss_hot)
   * - ``switch.powerup_out_v``
     - near 0, switch open
     - 2.3e-06
     - 2.9e-06
     - 5.7e-07
     - 1.6e-06
     - 3.3e-07
     - 6.4e-06
     - 2.3e-06 (ss_cold)

The ``switch`` bench holds no passive device, so its figures at
ss_cold_rc_low and ff_hot_rc_high equal those at ss_cold and ff_hot. The
bias generator started at every crossing (``opamp.startup_us`` and
``startup.time_us`` read 0, the bias being settled before the ramp ended),
and no switch closed during power-up.

Findings
--------

No block stopped working and no figure missed its limit. Some figures came
out worse at a crossing than at any locked corner, each by a small amount:

* The least phase margin is 68.5 deg at ff_hot_vdd_low (F2's loop), against
  69.4 deg at ff_hot, which leaves 23.5 deg above the limit.
* The largest gate difference of a switch during power-up is 0.326 V at
  fs_cold, against 0.088 V at the locked corners. The switch stays open, but
  this is the smallest margin to the 0.5 V at which the start-up bench counts a
  switch as closed.
* The droop is 0.136 mV/s at sf_cold taken to 125 C, against 0.114 mV/s at
  ff_hot, still 37 times below the limit.
* The op-amp's follower on 20 pF keeps 48.6 deg at ff_hot_vdd_low, against
  49.4 deg at ff_hot, and on 10 pF through 1 kOhm 74.9 deg against 77.3 deg.
  These bench cases load the op-amp harder than F1's real load through SW1,
  where ``stability`` reads 73.0 deg at the same crossing.
* The op-amp's offset is 98 uV at sf_cold, against 92 uV at ff_hot.
* The drawn block's gain error (-0.020 % against -0.019 %), the systematic
  gain mismatch (-0.0089 % against -0.0084 %) and the shifter's output at
  power-up (6.4 uV against 2.3 uV) moved by amounts that matter to no limit.

The estimated gain-bandwidth at the locked ss_cold corner is 8.75 MHz, just
under the 9 MHz target. With the high range's feedback factor of 0.556 this
puts its loop gain at 5 kHz near 59.8 dB against the 60 dB wanted. THD was
not run here.

Not run
-------

The channel-level benches (``merge``, ``thd``, ``recovery``, ``supply``,
``noise`` and ``dr``) were not run at the crossings, nor was the ``gain``
bench with its 30 mismatch samples. DRC and LVS of ``pga_low`` do not depend
on the corner. The 42 crossed runs took 485 s on one core, the ``opamp``
bench being the longest at 24 to 53 s.
