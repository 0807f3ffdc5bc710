Nevrange dual-range merged input channel
========================================

Nevrange is one analog input channel of an industrial data-acquisition chip on
SKY130, built from g5v0d10v5 devices for a 4.5 to 5.5 V supply over -40 to
125 C. Two inverting PGAs share one filtered input. The high range maps +-2 V
about ``vcm`` to +-1.6 V at ``out_high``, and the low range maps +-0.25 V to
+-1.6 V at ``out_low``, eight times the gain. Each output feeds a 16-bit ADC
outside the channel, and the range-select logic ``merge_ctrl`` passes on the
low range's code while the input lies inside the low range, else the high
range's code shifted left by three bits. The merged code has 19 bits, and the
channel reaches 14.2 to 14.7 dB more dynamic range than the high range
alone with the same converter.

.. code-block:: text

    source -- 1k --+-- ain --+-- R_IN_H --+-- sum_high --[opamp]-- out_high -- ADC
                   |         |            +-- R_FB_H || C_FB_H -- fb_high (= out_high)
                  1n         |
                   |         +-- R_IN_L --+-- sum_low ---[opamp]-- out_low --- ADC
                  gnd                     +-- R_FB_L || C_FB_L -- fb_low (= out_low)
                                          |
                                          +-- preset mux -- F1 -- SW1 -- C_hold -- F2 --+
                                          +------------------ SW2 ----------------------+
    merge_ctrl: code_high, code_low -> track, preset, drive, merged[18:0]

Operation
---------

Both PGAs are resistive inverting amplifiers on Miller two-stage op-amps,
with res_high_po unit resistors and cap_mim_m3_1 feedback capacitors. R_IN_H
is 10 units and R_FB_H 8, R_IN_L 5 units and R_FB_L 32, so the gains are
-0.8 and -6.4. Each feedback network carries a capacitor in parallel with the
same time constant in both ranges, which places one pole near 175 kHz
(170 to 186 kHz at tt in the run below) and keeps the two ranges nearly in
phase at the handover.

While the input lies inside the low range, ``sum_low`` is a virtual ground and
follower F1 tracks it onto the 20 pF hold capacitor through SW1. As the input
leaves the low range, the low op-amp saturates and ``sum_low`` would follow the
input through the divider of R_IN_L and R_FB_L, drawing a current through the
external 1 kOhm that is not linear in the input. Before that happens SW1
opens, and SW2 lets follower F2 drive ``sum_low`` from the held value, so
R_IN_L sees the same virtual ground as before and draws a linear current.
The hold is refreshed only while the low range is valid and linear.

``merge_ctrl`` runs on a 10 MHz clock with a ``code_valid`` strobe every 5 us.
A code arrives one conversion after its sample. From each high-range code c
the logic forms the prediction ``p = |c| + 2|c - c_prev|`` and applies these
rules:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Signal
     - Rule
   * - low valid
     - four conversions in a row with ``|c| < 4096`` while SW2 is open (20 us)
   * - ``track``
     - low valid and p < 3584; after four conversions open in the band below
       4096 without driving, SW1 closes for one conversion to refresh
   * - hold valid
     - set when SW1 opens after tracking, once the first sample taken after
       the opening reads below 4500; cleared by reset and by a code of 4500 or
       more whose sample was taken while SW1 tracked ``sum_low``
   * - ``preset``
     - outside the low range with no valid hold, SW1 closes for one
       conversion with F1's input on ``vcm``
   * - ``drive``
     - hold valid and p >= 4096; released when p < 3584, or after 16
       conversions in a row below 4096, after which the slope term is
       ignored until ``|c|`` reaches 4096 again
   * - ``range_low``
     - low valid, ``|c| < 3840`` and the low code not clipped

SW1 opens at least two clock cycles before SW2 closes, and SW2 never closes in
the conversion in which SW1 opened from tracking. Because the prediction
carries the slope, a full-scale 5 kHz sine never releases the hold, and the
low range serves only signals that stay inside it.

Fast exit
~~~~~~~~~

A step from inside the low range to well outside it between two conversions
saturates the low op-amp while SW1 may still track. The saturated sample
clears hold valid, the hold is preset from ``vcm`` for one conversion, and SW2
drives in the conversion after that. The samples between the step and SW2's
closing are those of a plain merged channel, whose filter node carries the
saturated range's nonlinear current, and the high range converts that node
correctly. When SW2 closes, 1.43 us after a sample, the filter node moves to its
linear value, by 59.8 mV for a step to -1.9 V at tt. The next sample, 3.57 us
after the closing, still carries the settling of the filter and the high PGA,
and it sets the ``merge`` figure at every corner: 0.316 % of full scale at tt
and 0.441 % at ss_hot (extracted, the run named under Electrical
characteristics). At tt the sample after it reads 0.09 %.

Droop over a long excursion
~~~~~~~~~~~~~~~~~~~~~~~~~~~

While the input stays outside the low range the hold cannot be refreshed.
The hold side of SW1 is one pfet whose n-well is driven by F2's output, so
the junction sees only F2's offset, and the measured droop is at most
0.114 mV/s at 125 C (ff_hot, extracted). After a 10 s excursion the held
virtual ground is then off by 1.1 mV, and the current error through R_IN_L
moves ``ain`` by about a twenty-first of that, near 50 uV.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``ain``
     - in
     - filter node behind the external 1 kOhm and 1 nF
   * - ``vcm``
     - in
     - 2.5 V common mode, also the hold capacitor's bottom plate
   * - ``out_high``, ``out_low``
     - out
     - +-1.6 V about ``vcm``, each loaded by its ADC's 10 pF
   * - ``track``, ``preset``, ``drive``
     - in
     - 1.8 V logic from ``merge_ctrl``, open while ``vdd_logic`` is absent
   * - ``vdd``, ``vdd_logic``, ``vss``
     - supply
     - 4.5 to 5.5 V, 1.6 to 1.95 V, ground

.. list-table:: ``merge_ctrl``
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - ``clk``
     - in
     - 1
     - 10 MHz
   * - ``rst_n``
     - in
     - 1
     - asynchronous assert, synchronous release
   * - ``code_valid``
     - in
     - 1
     - one clock pulse when a pair of codes is ready
   * - ``code_high``, ``code_low``
     - in
     - 16
     - two's complement codes of the two ADCs
   * - ``track``, ``preset``, ``drive``
     - out
     - 1
     - SW1 closed, F1's input on ``vcm``, SW2 closed
   * - ``range_low``
     - out
     - 1
     - the merged code came from the low range
   * - ``merged``
     - out
     - 19
     - two's complement, in low-range LSBs
   * - ``merged_valid``
     - out
     - 1
     - one clock pulse a conversion

The settle count is the parameter ``SETTLE_COUNT`` (default 4).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - ``vdd``
     - 4.5
     - 5.0
     - 5.5
     - V
   * - ``vdd_logic``
     - 1.6
     - 1.8
     - 1.95
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - ``vcm``
     -
     - 2.5
     -
     - V
   * - Input at the source, about ``vcm``
     - -2
     -
     - 2
     - V
   * - ADC sampling rate
     -
     - 200
     -
     - kS/s
   * - Load on each output
     -
     - 10
     -
     - pF

Electrical characteristics
--------------------------

Every figure in this section comes from one run of ``.ci/run`` in a fresh
clone with an empty HOME, on commit 693a223, in which ``signoff run`` ended in
SIGNOFF PASS for ``signoff/nevrange.toml`` and for ``signoff/pga_low.toml``.
An earlier run on commit ce55e55, before the ``model`` bench printed noise,
gave the same figures.
Min and max are taken over the corners tt, ss_cold (ss, 4.5 V, -40 C, high
passives), ss_hot (ss, 4.5 V, 125 C, high passives) and ff_hot (ff, 5.5 V,
125 C, low passives), with the corner in parentheses, and typ is tt.
"Extracted" means the extracted ``pga_low`` (capacitance only) with every other
block from its schematic, "layout" the extracted ``pga_low`` alone, and
"model" the real-number model with its parameters from block runs at the same
corner. Gain, offset and noise are referred to ``ain``, and percentages of
full scale are of 1.6 V at the output of the range in use.

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 12 7 14 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Netlist, bench
   * - Merge error, worst settled sample of the staircase under ``merge_ctrl``
     - 0.233 (ff_hot)
     - 0.316
     - 0.441 (ss_hot)
     - % FS
     - at most 0.5
     - extracted, ``merge``
   * - Settled samples inside the low range taken from the high range
     - 0
     - 0
     - 0
     -
     - 0
     - extracted, ``merge``
   * - THD at ``out_high``, 1.9 V 5 kHz, hold engaged (1)
     - -101.9 (ss_cold)
     - -101.4
     - -98.7 (ff_hot)
     - dBc
     - at most -80, stretch -90 at tt
     - extracted, ``thd``
   * - THD at ``out_high``, the same without the hold (1)
     - -49.6 (ss_hot)
     - -47.4
     - -46.0 (ff_hot)
     - dBc
     -
     - extracted, ``thd``
   * - THD of the ADC stand-in's held value, hold engaged (1)
     - -88.5 (ff_hot)
     - -83.7
     - -82.4 (ss_cold)
     - dBc
     -
     - extracted, ``thd``
   * - Nonlinear part of ``sum_low`` while driving, peak to peak
     - 4.38 (ss_cold)
     - 4.56
     - 4.75 (ss_hot)
     - mV
     -
     - extracted, ``thd``
   * - High-range gain, mean of 30 mismatch samples
     - 0.79994 (ff_hot)
     - 0.79996
     - 0.79997 (ss_cold)
     - V/V
     -
     - extracted, ``gain``
   * - Low-range gain, mean of 30 mismatch samples
     - 6.3974 (ff_hot)
     - 6.3978
     - 6.3980 (ss_cold)
     - V/V
     -
     - extracted, ``gain``
   * - Gain mismatch against eight times the high range, \|mean\| + 3 sigma
     - -0.2622 (ss_cold)
     - -0.2633
     - -0.2657 (ff_hot)
     - %
     - within +-0.5
     - extracted, ``gain``
   * - Gain of the drawn ``pga_low`` against -6.4
     - -0.0106 (ss_cold)
     - -0.0127
     - -0.0188 (ff_hot)
     - %
     - within +-0.25
     - layout, ``pga_low_gain``
   * - Input-offset difference before trim, low less high, 3 sigma
     - 5.85 (ff_hot)
     - 6.17
     - 6.53 (ss_cold)
     - mV
     -
     - extracted, ``gain``
   * - Low-range noise, 10 Hz to 100 kHz, flicker included
     - 9.67 (ss_cold)
     - 10.06
     - 12.04 (ss_hot)
     - uV rms
     - at most 18
     - extracted, ``noise``
   * - Low range's sampled noise (2)
     - 15.9 (ss_cold)
     - 18.5
     - 21.8 (ff_hot)
     - uV rms
     -
     - extracted, ``dr``
   * - High range's sampled noise (2)
     - 74.5 (ss_cold)
     - 88.3
     - 102.8 (ff_hot)
     - uV rms
     -
     - extracted, ``dr``
   * - Low range's noise with the ADC's, from model records
     - 17.5 (ss_cold)
     - 20.0
     - 23.0 (ff_hot)
     - uV rms
     -
     - model, ``dr``
   * - High range's noise with the ADC's, from model records
     - 95.2 (ss_cold)
     - 106.7
     - 119.2 (ff_hot)
     - uV rms
     -
     - model, ``dr``
   * - Dynamic range of the high range alone, full-scale sine
     - 81.5 (ff_hot)
     - 82.5
     - 83.4 (ss_cold)
     - dB
     -
     - model, ``dr``
   * - Dynamic range of the merged channel, full-scale sine
     - 95.8 (ff_hot)
     - 97.0
     - 98.2 (ss_cold)
     - dB
     -
     - model, ``dr``
   * - Dynamic-range gain of the merged channel
     - 14.20 (ss_hot)
     - 14.55
     - 14.74 (ss_cold)
     - dB
     - at least 8, stretch 12
     - model, ``dr``
   * - Hold-node droop at 125 C
     - 0.046 (ss)
     - 0.076
     - 0.114 (ff)
     - mV/s
     - at most 5
     - extracted, ``droop``
   * - Recovery from saturation to 0.05 % of full scale, both signs
     - 6.30 (ff_hot)
     - 7.97
     - 10.83 (ss_hot)
     - us
     - at most 15
     - extracted, ``recovery``
   * - Supply current from ``vdd``, input at ``vcm``, clocks running
     -
     - 1.128
     -
     - mA
     - at most 1.7 at tt
     - extracted, ``supply``
   * - Least phase margin of the four feedback loops
     - 69.4 (ff_hot)
     - 75.1
     - 78.5 (ss_hot)
     - deg
     - at least 45
     - extracted, ``stability``
   * - Start-up after a 100 us supply ramp
     - 0
     - 0
     - 0
     - us
     - at most 50
     - extracted, ``startup``
   * - Model's low-range gain against the extracted channel's
     - 0.000008 (ss_cold)
     - 0.00011
     - 0.00011 (tt)
     - %
     - at most 0.2
     - model, ``model``
   * - Logic bench failures, reset outputs unknown
     - 0
     - 0
     - 0
     -
     - 0
     - RTL, ``logic``
   * - Logic slack at ss_100C_1v60 and ff_n40C_1v95, 5 % derate, routed
     - 0.107 (fast)
     -
     - 0.441 (slow)
     - ns
     - at least 0
     - sky130hd layout, ``flow``
   * - Routing DRC and antenna violations of the logic
     - 0
     - 0
     - 0
     -
     - 0
     - sky130hd layout, ``flow``

(1) The kit's model of res_high_po leaves out the poly resistors' voltage
coefficient, so every simulated THD figure here leaves out the resistors' own
nonlinearity. THD is read from ``out_high`` 2 ns ahead of each sampling edge,
with the ADC stand-in's 10 pF kept as the load, because the stand-in's own
charge injection sets the THD of its held value.

(2) ngspice has no periodic noise analysis, so each range's sampled noise is
an estimate: ``.noise`` over the whole band, 1 Hz to 10 GHz, at the stand-in's
held node while it tracks, referred to ``ain`` by the range's gain. The
stand-in's tracking switch is replaced in that run by a resistor equal to its
on-resistance at the corner's operating point, because the kit gives a fully-on
nfet_g5v0d10v5 negative thermal noise. That resistor's noise gives the stand-in's
kT/C.

The model tracks the extracted channel beside its gain. At tt its low-range
pole is 174.0 kHz against 170.2 kHz, its high-range pole 182.9 kHz against
186.0 kHz, its offsets -0.034 mV (low) and -0.069 mV (high) against
-0.034 mV and -0.066 mV, and its noise with the ADC's, from its own records,
19.9 uV (low) and 106.5 uV (high) against 19.9 uV and 106.1 uV from the
transistors' sampled noise with the ADC's added. Over the corners the noise
figures agree within 0.6 %. The logic maps to 716 sky130hd cells.

Input-offset difference before trim
-----------------------------------

The input offset of each range is the value of ``ain`` - ``vcm`` at which its
output equals ``vcm``. The difference, low range less high range, comes from
30 mismatch samples a corner of the ``gain`` bench on the extracted channel.
The run above repeats, to the last digit shown, the table of
``make offsets`` on commit a828b20.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - 3 sigma (mV)
   * - tt
     - -0.460
     - 6.172
   * - ss_cold
     - -0.545
     - 6.532
   * - ss_hot
     - -0.490
     - 6.042
   * - ff_hot
     - -0.345
     - 5.849

A digital offset and gain calibration of the merged code is later work.

THD error budget
----------------

The budget splits the THD of the merged code among gain mismatch, offset
mismatch and the residual nonlinear current, for a 0.5 V, 1 kHz sine at the
source, which crosses the low range's edge four times a period. Each
contribution was computed on the model, with ``merge_ctrl`` in the loop, on a
channel with every other contribution removed: the networks matched to an
exact ratio of eight, both time constants equal, the offsets zero, F2 and SW2
without resistance, no droop, and no noise. The model's parameters are those
of the ``model`` bench at tt in the run above, the gain mismatch is the ``gain``
row's -0.263 % at tt, and the offset mismatch is the 3 sigma and the mean of
the offset difference at tt. ``make budget`` writes the table with
``doc/budget.py``, over eight periods of 200 conversions. The THD is that of
the merged code, so the 16-bit quantization of the high range sets a floor
near -88 dBc, and the kit's model leaves out the poly resistors' voltage
coefficient.

.. include:: thd_budget.rst

Before trim, the offset difference dominates: its 3 sigma step at the
handover gives -41.8 dBc, and even the mean offset difference gives -64.4 dBc.
The gain mismatch at 3 sigma gives -67.1 dBc, and the ranges' unequal poles
-76.6 dBc. The residual nonlinear current with the hold engaged stays below
the quantization floor, against -50.9 dBc for the same ideal channel with the
hold gated off. The merged code's THD therefore depends on the offset and
gain calibration, while the high range's own THD above is set by the channel.

Curves
------

Each picture is drawn by ``doc/plot_runs.py`` from the tt folders of the run
above (``make plots RUN=...``).

.. figure:: merge_error.png

   Merged code error against the input at ``ain``, every settled sample of
   the ``merge`` staircase at tt, extracted. The outlier near -1.8 V is the
   first sample after SW2 closes on the way out of the low range.

.. figure:: thd_spectrum.png

   Harmonics of ``out_high`` at the sampling instants for the 1.9 V, 5 kHz
   sine at tt, extracted, with the hold engaged and gated off. The kit's model
   leaves out the poly resistors' voltage coefficient.

.. figure:: noise_spectrum.png

   Noise density at each stand-in's held node while tracking, divided by the
   range's gain from ``ain`` at 1 Hz, at tt, extracted. Above the feedback
   pole the high range keeps its op-amp's wideband noise up to the stand-in's
   bandwidth.

Layout
------

``pga_low`` is drawn by ``layout/pga_low.tcl`` from the kit's Magic device
generators and measures 289.6 x 220.2 um (63,790 um2). The 5 R_IN_L and
32 R_FB_L units share one row of 39 equal res_high_po units with a dummy at
each end, R_IN_L on units placed symmetrically about the centre, so both
strings share the row's centroid. The op-amp's input pair is common-centroid
with dummies, its mirror is interdigitated, C_FB_L is four MIM units clear of
the row and the pair, and taps ring the block. DRC (the kit's KLayout deck and
Magic, without its density and antenna rules) is clean and LVS matches in the
run above. Extraction finds 291 fF
between ``fb`` and ``sum`` beside C_FB_L's 6.58 pF, which moves the low
range's pole 4.4 % below that of the high range, whose network is still
simulated from its schematic.

.. figure:: pga_low_layout.png

   ``pga_low``, drawn by ``doc/plot_layout.py`` from ``build/layout/pga_low.gds``.
