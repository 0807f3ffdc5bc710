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
channel reaches 13.9 to 14.5 dB more dynamic range than the high range
alone with the same converter. The whole channel is drawn as one macro, and
every figure below on transistors comes from its extraction.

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
same time constant in both ranges, which places one pole near 178 kHz at tt
(132 to 223 kHz over the corners) and keeps the two ranges in phase at the
handover: the low range's pole lies within 0.71 % of the high range's at every
corner. The C_FB_L unit is slightly smaller than a quarter of C_FB_H's share,
because the op-amp's own bandwidth lengthens the low range's time constant
more, at its larger noise gain. That bandwidth term, about 8 % of the low
range's time constant, also carries the mismatch of the op-amp's bias chain,
so the bias diode MB1 and its full copy MB2 are drawn equal and
common-centroid: over 30 mismatch samples the difference keeps within
1.19 % as \|mean\| + 3 sigma at every corner (``doc/pole_spread.rst`` gives
what spreads it).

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
     - hold valid and p >= 4096; released when ``|c| + 8|c - c_prev|`` is
       below 3584, or after 16 quiet conversions in a row below 4096, after
       which the slope term is ignored until ``|c|`` reaches 4096 again; a
       conversion is quiet when ``2|c - c_prev|`` is below 256
   * - ``range_low``
     - low valid, ``|c| < 3840`` and the low code not clipped

SW1 opens at least two clock cycles before SW2 closes, and SW2 never closes in
the conversion in which SW1 opened from tracking. Because the prediction
carries the slope, a full-scale 5 kHz sine never releases the hold, and the
low range serves only signals that stay inside it.

SW2 is released on a look-ahead four times longer than the one that closes
it. A 1.9 V sine at 0.5 kHz or above (449 codes a conversion or more at its
zero crossing) stays on the hold through every crossing, so the low op-amp,
which sits at a rail while F2 drives its summing node, never recovers inside
the sine and puts no glitch into the high range's samples. A slower sine is
released at least eight conversions before it leaves the band. An input that
stops inside the band below 3584 is released at its second code, and one that
stops between 3584 and 4096 after 16 quiet conversions (80 us). Inside the
band a 1.9 V sine at 0.45 kHz still moves by about 400 codes a conversion, so
it never counts as quiet. A conversion whose slope has fallen to less than a
quarter of the one before is the tail of a step's settling, and the two-fold
prediction releases it. A step from 1 V to 0.1 V at the source therefore
reaches the low range at the 7th or the 8th conversion after the step,
depending on where the step falls between two samples (logic bench case
``release_rule``).

Fast exit
~~~~~~~~~

A step from inside the low range to well outside it between two conversions
saturates the low op-amp while SW1 may still track. The saturated sample
clears hold valid, the hold is preset from ``vcm`` for one conversion, and SW2
drives in the conversion after that. The samples between the step and SW2's
closing are those of a plain merged channel, whose filter node carries the
saturated range's nonlinear current, and the high range converts that node
correctly. When SW2 closes, 1.5 us after a sample, the filter node moves to its
linear value, by about 52 mV over the next 2 us for a step to -1.9 V at tt.
The next sample, 3.5 us after the closing, still carries the settling of the
filter and the high PGA, and it sets the ``merge`` figure at every corner:
0.344 % of full scale at tt and 0.480 % at ss_hot (extracted macro, the run
named under Electrical characteristics). In the benches the logic's switch
outputs leave 100 ns after each clock edge, later than the logic itself would
drive them, which leaves this sample less time and makes the figure
pessimistic.

Droop over a long excursion
~~~~~~~~~~~~~~~~~~~~~~~~~~~

While the input stays outside the low range the hold cannot be refreshed.
The hold side of SW1 is one pfet whose n-well is driven by F2's output, so
the junction sees only F2's offset, and the measured droop is at most
0.127 mV/s at 125 C (ff_hot, extracted macro). After a 10 s excursion the held
virtual ground is then off by 1.3 mV, and the current error through R_IN_L
moves ``ain`` by about a twenty-first of that, near 60 uV. A 6.7 pF
capacitor from ``guard`` to ``vss`` keeps ``guard`` from dipping when SW2
closes onto a summing node far from the hold, which would otherwise
forward-bias the hold pfet's drain into its well.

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
   * - ``cal_enable``
     - in
     - 1
     - corrections applied; low gives the merged code as before trim
   * - ``cal_freeze``
     - in
     - 1
     - with ``cal_enable``, corrections applied and no update
   * - ``cal_offset``
     - out
     - 13
     - d, two's complement, in low-range LSBs (-4096 to 4095)
   * - ``cal_gain``
     - out
     - 16
     - g, two's complement, in units of 2^-20 (about +-3.1 %)

The settle count is the parameter ``SETTLE_COUNT`` (default 4), and the
calibration's step sizes are ``COARSE_SHIFT`` (6) and ``FINE_SHIFT`` (10).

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

Every figure in this section but the input-offset difference comes from one
run of ``.ci/run`` in a fresh clone with an empty HOME, on commit d5f6c76, in
which ``signoff run`` ended in SIGNOFF PASS for every configuration in
``signoff/``; the offset difference comes from ``make offsets`` on the same
circuit and layout (4). Min and max are taken
over the corners tt, ss_cold (ss, 4.5 V, -40 C, high passives), ss_hot (ss,
4.5 V, 125 C, high passives) and ff_hot (ff, 5.5 V, 125 C, low passives),
with the corner in parentheses, and typ is tt. "Extracted macro" means the
channel's macro ``nevrange`` extracted flat from its layout, capacitance only,
with its four drawn blocks and the top level's wiring; "extracted blocks"
means the four blocks each extracted from its own layout and joined by the
bench; "layout" means the extracted block alone in its own configuration, and
"model" the real-number model with its parameters from block runs and the
channel's poles at the same corner. Gain, offset and noise are referred to
``ain``, and percentages of full scale are of 1.6 V at the output of the
range in use.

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
     - 0.255 (ff_hot)
     - 0.344
     - 0.480 (ss_hot)
     - % FS
     - at most 0.5
     - extracted macro, ``merge``
   * - Settled samples inside the low range taken from the high range
     - 0
     - 0
     - 0
     -
     - 0
     - extracted macro, ``merge``
   * - THD at ``out_high``, 1.9 V 5 kHz, hold engaged (1)
     - -105.8 (tt)
     - -105.8
     - -102.0 (ss_hot)
     - dBc
     - at most -80, stretch -90 at tt
     - extracted macro, ``thd``
   * - THD at ``out_high``, the same without the hold (1)
     - -49.6 (ss_hot)
     - -47.4
     - -46.0 (ff_hot)
     - dBc
     - at least -60 (project row)
     - extracted macro, ``thd_nohold``
   * - THD of the ADC stand-in's held value, hold engaged (1)
     - -88.1 (ff_hot)
     - -83.8
     - -82.5 (ss_cold)
     - dBc
     -
     - extracted macro, ``thd``
   * - Nonlinear part of ``sum_low`` while driving, peak to peak
     - 2.36 (ss_cold)
     - 2.53
     - 2.89 (ss_hot)
     - mV
     -
     - extracted macro, ``thd``
   * - High-range gain, mean of 30 mismatch samples
     - 0.79997 (ss_hot, ff_hot)
     - 0.79999
     - 0.80000 (ss_cold)
     - V/V
     -
     - extracted macro, ``gain``
   * - Low-range gain, mean of 30 mismatch samples
     - 6.3988 (ff_hot)
     - 6.3992
     - 6.3994 (ss_cold)
     - V/V
     -
     - extracted macro, ``gain``
   * - Gain mismatch against eight times the high range, \|mean\| + 3 sigma
     - -0.213 (ff_hot)
     - -0.210
     - -0.210 (ss_cold)
     - %
     - within +-0.5
     - extracted macro, ``gain``
   * - High range's pole from ``ain``, -3 dB
     - 132.3 (ss_hot)
     - 178.1
     - 221.3 (ff_hot)
     - kHz
     -
     - extracted macro, ``gain``
   * - Low range's pole against the high range's
     - -0.35 (ss_cold)
     - +0.19
     - +0.71 (ff_hot)
     - %
     - within +-2 (project row), stretch +-1
     - extracted macro, ``gain``
   * - Low range's pole against the high range's, \|mean\| + 3 sigma of
       30 mismatch samples
     - -1.19 (ss_cold)
     - +0.73
     - +1.04 (ff_hot)
     - %
     - within +-2 (project row)
     - extracted macro, ``gain``
   * - Gain of the drawn ``pga_high`` against -0.8
     - -0.007 (ss_cold)
     - -0.008
     - -0.010 (ff_hot)
     - %
     - within +-0.25
     - layout, ``pga_high_gain``
   * - Gain of the drawn ``pga_low`` against -6.4
     - -0.011 (ss_cold)
     - -0.013
     - -0.019 (ff_hot)
     - %
     - within +-0.25
     - layout, ``pga_low_gain``
   * - ``sum`` driven by F2 through SW2 against its value as SW1 opened
     - -3.30 (ss_hot)
     - -1.99 to +2.38
     - +3.61 (ss_hot)
     - mV
     - within +-10
     - layout, ``sample_hold_drive``
   * - Bias outputs against their values at tt (10 uA, 15 uA for F2)
     - 0.669 (ss_cold)
     - 1.004
     - 1.616 (ff_hot)
     -
     - 0.6 to 1.8
     - layout, ``bias_gen_currents``
   * - Input-offset difference before trim, low less high, 3 sigma of
       300 mismatch samples (4)
     - 4.85 (ff_hot)
     - 5.17
     - 5.54 (ss_cold)
     - mV
     -
     - extracted macro, ``gain`` (``make offsets``)
   * - Low-range noise, 10 Hz to 100 kHz, flicker included
     - 9.64 (ss_cold)
     - 10.03
     - 12.00 (ss_hot)
     - uV rms
     - at most 18
     - extracted macro, ``noise``
   * - Low range's sampled noise (2)
     - 16.3 (ss_cold)
     - 19.1
     - 22.5 (ff_hot)
     - uV rms
     -
     - extracted macro, ``dr``
   * - High range's sampled noise (2)
     - 73.7 (ss_cold)
     - 87.0
     - 100.6 (ff_hot)
     - uV rms
     -
     - extracted macro, ``dr``
   * - Low range's noise with the ADC's, from model records
     - 17.9 (ss_cold)
     - 20.5
     - 23.6 (ff_hot)
     - uV rms
     -
     - model, ``dr``
   * - High range's noise with the ADC's, from model records
     - 94.5 (ss_cold)
     - 105.7
     - 117.1 (ff_hot)
     - uV rms
     -
     - model, ``dr``
   * - Dynamic range of the high range alone, full-scale sine
     - 81.6 (ff_hot)
     - 82.5
     - 83.5 (ss_cold)
     - dB
     -
     - model, ``dr``
   * - Dynamic range of the merged channel, full-scale sine
     - 95.5 (ff_hot)
     - 96.8
     - 98.0 (ss_cold)
     - dB
     -
     - model, ``dr``
   * - Dynamic-range gain of the merged channel
     - 13.89 (ss_hot)
     - 14.26
     - 14.47 (ss_cold)
     - dB
     - at least 8, stretch 12
     - model, ``dr``
   * - Hold-node droop at 125 C
     - 0.041 (ss)
     - 0.076
     - 0.127 (ff)
     - mV/s
     - at most 5
     - extracted macro, ``droop``
   * - Hold capacitance with everything on the node
     - 18.7 (ff)
     - 21.0
     - 23.5 (ss)
     - pF
     -
     - extracted macro, ``droop``
   * - Recovery from saturation to 0.05 % of full scale, both signs, timed
       from SW2's release with the input settled at the low range's far
       edge (3)
     - 5.98 (ff_hot)
     - 7.56
     - 10.30 (ss_hot)
     - us
     - at most 15
     - extracted macro, ``recovery``
   * - Supply current from ``vdd``, input at ``vcm``, clocks running
     -
     - 1.177
     -
     - mA
     - at most 1.7 at tt
     - extracted macro, ``supply``
   * - Least phase margin of the four feedback loops (F2's at every corner)
     - 59.0 (ff_hot)
     - 66.0
     - 72.8 (ss_cold)
     - deg
     - at least 45
     - extracted blocks, ``stability``
   * - Start-up after a 100 us supply ramp
     - 0
     - 0
     - 0
     - us
     - at most 50
     - extracted macro, ``startup``
   * - Model's low-range gain against the extracted macro's
     - 0.000044 (tt)
     - 0.000044
     - 0.00017 (ss_cold)
     - %
     - at most 0.2
     - model, ``model``
   * - Model's poles against the extracted macro's, each range
     - 0
     - 0.00001
     - 0.00001
     - %
     - at most 0.3 (project rows)
     - model, ``model``
   * - Logic bench failures, reset outputs unknown
     - 0
     - 0
     - 0
     -
     - 0
     - RTL, ``logic``
   * - Merged code's THD after calibration, 0.5 V 1 kHz, worst case
     -
     -
     - -84.6 (ss_hot)
     - dBc
     - at most -80 (project row, ss_hot alone)
     - model, ``calibration``
   * - Merged code's deviation from its best straight line after
       calibration, worst case
     -
     -
     - 0.0052 (ss_hot)
     - %
     - at most 0.1 (project row, ss_hot alone)
     - model, ``calibration``
   * - Logic slack at ss_100C_1v60 and ff_n40C_1v95, 5 % derate, routed
     - 0.108 (fast)
     -
     - 0.531 (slow)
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
with the bench's ADC stand-in as the load: the ``tgate`` cell (nfet_g5v0d10v5
W=4 um and pfet_g5v0d10v5 W=8 um, both L=0.5 um) onto 10 pF of MIM returned
to ``vss``, its clocks driven with 2 ns edges through 1 kOhm, tracking 2.5 us
of each 5 us. The ADC's own sampling switch kicks ``out_high`` at each edge,
so the THD read at ``out_high`` holds for this stand-in only; an ADC with
another switch, capacitor return or tracking time needs its own run. The THD
of the stand-in's held value is set by the stand-in's own charge injection.

(2) ngspice has no periodic noise analysis, so each range's sampled noise is
an estimate: ``.noise`` over the whole band, 1 Hz to 10 GHz, at the stand-in's
held node while it tracks, referred to ``ain`` by the range's gain. The
stand-in's tracking switch is replaced in that run by a resistor equal to its
on-resistance at the corner's operating point, because the kit gives a fully-on
nfet_g5v0d10v5 negative thermal noise. That resistor's noise is the
stand-in's own kT/C on 10 pF (16.6 and 17.0 uV at the two held nodes at tt).
The figures in the table, and the dynamic ranges built on them, leave it out,
because the ADC's 45 uV
rms already holds the converter's own sampling noise; counted twice it would
overstate the high range's noise more than the low range's. With it, the
sampled noise at tt reads 18.9 uV (low) and 87.9 uV (high), and ``dr`` prints
both.

(3) The ``recovery`` bench holds the source at +1.08 V or -1.08 V, with the
low range saturated and SW2 driving ``sum_low`` from the hold (the hold at
``vcm`` or 10 mV either side), steps it at 20 us to the far edge of the low
range (-0.27 V or +0.27 V), and releases SW2 13.5 us later, once the external
filter has settled. The time runs from that release to the last instant at
which ``out_low`` is 0.8 mV (0.05 % of 1.6 V) from its final value. It leaves
out the external filter's own settling after the step and the conversions
that ``merge_ctrl`` waits before it releases SW2, so a time counted from the
end of an overload is longer by both.

(4) ``make offsets`` on commit 9c3a768, whose circuit and layout are those of
the CI run, outside CI: 300 mismatch samples a corner of the ``gain`` bench,
of which the gain_mismatch row draws the first 30 in CI. Section
Input-offset difference before trim gives each corner.

The model takes each range's pole from the extracted macro's ac run at the
corner, and gives it back from a sine through the model within 0.00001 %. At
tt its offsets read -0.037 mV (low) and -0.074 mV (high) against -0.037 mV
and -0.071 mV on the extracted macro, and its noise with the ADC's, from its
own records, 20.4 uV (low) and 105.7 uV (high) against 20.5 uV and 105.1 uV
from the transistors' sampled noise with the ADC's added. Over the corners
the noise figures agree within 0.6 %. The logic maps to 2,981 sky130hd cells,
against 716 before the calibration, most of the growth in the gain trim's
16 by 16 multiplier and the two trims' accumulators.

Input-offset difference before trim
-----------------------------------

The input offset of each range is the value of ``ain`` - ``vcm`` at which its
output equals ``vcm``. The difference, low range less high range, comes from
300 mismatch samples a corner of the ``gain`` bench on the extracted macro,
run by ``make offsets`` on commit 9c3a768 outside CI and tabulated by
``doc/offsets.py`` (``doc/offsets.rst``). Three hundred samples fix a 3-sigma
figure to within about -7 % to +9 % (95 % confidence); the 30 that the
gain_mismatch row draws in CI fix it only to within about -20 % to +34 %, too
loosely to size a trim range. In the same run each range's own offset reads
2.31 to 2.62 mV (low) and 4.12 to 4.70 mV (high) at 3 sigma over the corners,
and the largest difference of the 1,200 samples is 5.22 mV (ss_cold).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - 3 sigma (mV)
   * - tt
     - 0.090
     - 5.174
   * - ss_cold
     - 0.059
     - 5.536
   * - ss_hot
     - 0.041
     - 5.034
   * - ff_hot
     - 0.157
     - 4.854

The background calibration below removes this difference from the merged
code, but not from either range: the merged code keeps the low range's own
offset. Its cases apply differences of up to 7.1 mV.

THD error budget
----------------

The budget splits the THD of the merged code among gain mismatch, offset
mismatch, the residual nonlinear current and the ranges' unequal poles, for a
0.5 V, 1 kHz sine at the source, which crosses the low range's edge four times
a period. Each contribution was computed on the model, with ``merge_ctrl`` in
the loop, on a channel with every other contribution removed: the networks
matched to an exact ratio of eight, both poles equal, the offsets zero, F2 and
SW2 without resistance, no droop, and no noise, and with the calibration off.
The model's parameters are those of the ``model`` bench at tt (``make budget``
on commit 38ea953, the same netlists as the run above), with each range's pole
from the extracted
core's ac run; the gain mismatch is the ``gain`` row's +0.291 % at tt, and the
offset mismatch is the 3 sigma and the mean of the offset difference at tt.
``make budget`` writes the table with ``doc/budget.py``, over eight periods of
200 conversions. The THD is that of the merged code, so the 16-bit
quantization of the high range sets a floor near -87 dBc, and the kit's model
leaves out the poly resistors' voltage coefficient.

.. include:: thd_budget.rst

Before trim, the offset difference dominates: its 3 sigma step at the
handover gives -42.2 dBc, and even the mean offset difference gives -62.1 dBc.
The gain mismatch at 3 sigma gives -67.3 dBc. The two poles, 0.08 % apart at
tt, and the residual nonlinear current with the hold engaged both stay at the
quantization floor, against -50.9 dBc for the same ideal channel with the
hold gated off. The merged code's THD therefore depends on the offset and
gain calibration, while the high range's own THD above is set by the channel.

Calibration
-----------

``merge_ctrl`` trims the merged code in the background while the channel
converts. Each conversion whose low code is used, and whose slope term
``2|c - c_prev|`` is below 256, gives a pair of codes of one sample: y from
the low range and 8c from the high range. The low range, whose offset is the
smaller, is the offset reference and the high range is the gain reference.
The high code is moved by the offset difference and the low code is scaled by
the gain trim:

.. math::

   x' = 8c + d, \qquad y' = y - g\,y, \qquad e = y' - x'

x' saturates at the 19-bit limits, and e is clamped to +-128 codes before
each update, so that a pair taken while the low range was still recovering
moves d by at most a quarter of a code. d learns from pairs near zero
(``|y| < 4096``) by ``d += e / 2^s``. g learns from pairs far from zero
(``|y| > 16384``): each far pair stores its error without d under its sign,
and each far pair of the other sign updates g by the difference of the two
errors over ``2^15 2^s``, in which the offset cancels. An input that stays on
one side of zero therefore never moves g, and a stored error serves at most 16
updates, so a long stay on one side after a sine cannot pull g onto the noise
of one old sample. The step s is ``COARSE_SHIFT`` (6) for the first 1,000
updates of each trim after reset and ``FINE_SHIFT`` (10) after that.

.. list-table::
   :header-rows: 1

   * - ``cal_enable``
     - ``cal_freeze``
     - Mode
   * - 0
     - x
     - off: the merged code exactly as before trim, no update
   * - 1
     - 0
     - running: corrections applied and updated
   * - 1
     - 1
     - frozen: corrections applied, no update

Reset clears d and g. Both are outputs, so that a system can read them and
load its own trims later. The figures below come from the channel model with
the ADC's 45 uV noise, the sampled noise of the extracted macro at the corner
and its poles, as the ``model`` bench takes them (``make calibration``,
``doc/calibration.rst``, from the sources of commit bfc720b). Each of eight cases applies a
low-range offset of +-2.4 mV and a high-range offset of +-4.7 mV at ``ain``
and a gain mismatch of +-0.5 %, runs the calibration from reset for 10,000
conversions on a 0.22 V, 1 kHz sine at ``ain``, and then freezes it.

.. list-table::
   :header-rows: 1

   * - Figure (worst case of each corner, model)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - conversions to settle (d within 8 codes, g within 0.05 %)
     - 6408
     - 2609
     - 2607
     - 3128
   * - THD of the merged code, 0.5 V 1 kHz, before (dBc)
     - -42.4
     - -52.1
     - -51.9
     - -52.3
   * - THD of the merged code, after (dBc)
     - -85.6
     - -85.8
     - -84.6
     - -85.0
   * - THD after, low range's pole 1.19 % below the high range's (dBc)
     - -85.3
     - -83.5
     - -84.5
     - -86.0
   * - deviation from the best straight line, before (% of full scale)
     - 0.555
     - 0.321
     - 0.316
     - 0.310
   * - deviation after (% of full scale)
     - 0.0060
     - 0.0037
     - 0.0052
     - 0.0071
   * - merged code's offset after (mV at ``ain``)
     - +2.367
     - +2.404
     - +2.424
     - +2.294

The calibration settles in 2,600 to 6,400 conversions (13 to 32 ms of signal
inside the low range), the longer for the larger offset difference (7.1 mV),
because the clamp limits each coarse step and only about one conversion in
eleven of the sine lies near zero. d then lies within 2 to 3 codes and g
within about 0.01 % of the cases' own values. After calibration the THD of the
0.5 V sine lies within 3 dB of the 16-bit quantization floor (-86.9 dBc in the
budget above), against -42.2 dBc for the offset difference at 3 sigma before.
What remains is the step that the ranges' unequal time constants leave at each
handover, which no offset or gain trim removes: with the low range's pole at
its 3-sigma spread of -1.19 % the worst corner reads -83.5 dBc (ss_cold),
against -80.4 dBc at the -2.28 % of the op-amp's former bias chain. The THD
and staircase records are taken noise-free after the freeze, so that the high
range's noise does not count as distortion. With the noise left in, eight
periods read -78.7 to -81.0 dBc. The merged code's offset is the low range's
own, which no background calibration can see, and an absolute trim is left to
the system.

CI runs the worst case of ss_hot alone (``calibration``, project rows
``calibration_thd`` at most -80 dBc and ``calibration_linearity`` at most
0.1 %), because the eight cases cost about 11 CPU-minutes a corner and the
ranges' time constants differ most at ss_hot (6.4 ns).

Curves
------

Each picture is drawn by ``doc/plot_runs.py`` from the tt folders of the run
above (``make plots RUN=...``).

.. figure:: merge_error.png

   Merged code error against the input at ``ain``, every settled sample of
   the ``merge`` staircase at tt, extracted macro. The outlier near -1.8 V is the
   first sample after SW2 closes on the way out of the low range.

.. figure:: thd_spectrum.png

   Harmonics of ``out_high`` at the sampling instants for the 1.9 V, 5 kHz
   sine at tt, extracted macro, with the hold engaged (``thd``) and never
   engaged (``thd_nohold``). The kit's model
   leaves out the poly resistors' voltage coefficient.

.. figure:: noise_spectrum.png

   Noise density at each stand-in's held node while tracking, divided by the
   range's gain from ``ain`` at 1 Hz, at tt, extracted macro. Above the feedback
   pole the high range keeps its op-amp's wideband noise up to the stand-in's
   bandwidth.

.. figure:: thd_curve.png

   THD against frequency for the 1.9 V sine with the hold engaged under
   ``merge_ctrl``, its calibration running, at tt and at 0.5 kHz at ss_hot,
   extracted core (``make thd_curve``, ``doc/thd_curve.rst``, on commits
   74f15c9 to a659f94, which hold the same core and logic, before the macro
   and the op-amp's new bias chain; not rerun since). SW2 stays closed at
   every sample from 0.5 to 5 kHz. ``out_high`` reads -99.5 to -106.2 dBc at tt
   and -99.6 dBc at 0.5 kHz at ss_hot. Below 2 kHz its second harmonic rises.
   In one diagnostic run at 1 kHz the low op-amp, whose summing node F2
   holds, swung between its rails once each way a period in the negative half
   only, and ``out_low`` explained 84 to 88 % of the residual at
   ``out_high``; how that swing moves ``sum_low`` (SW2's resistance or F2's
   loop gain) was not established. The merged
   code reads about -84 dBc, set by the stand-in's own charge injection into
   the held value from which the bench quantizer takes the high code. Before
   the release rule was changed, ``out_high`` read -88.0 dBc at 1 kHz.

Channel macro and channel pair
------------------------------

The channel is drawn as one macro, ``nevrange``, by ``layout/nevrange.tcl``,
which places the four drawn blocks and wires the top level itself. The
sample-and-hold is turned so that its summing node faces ``pga_low``'s across
a channel along the top edge, the bias generator sits under it, and the two
PGAs are stacked on the right with ``pga_low`` on top. ``sum_low`` runs on
metal5, 14 um wide and 180 um long, between two ``vss`` shields, and crosses
no logic line. Any charge coupled onto it reaches the filter through R_IN_L,
and its series resistance lies outside F2's loop together with SW2, so the
script computes that resistance from the route's squares and the kit's
highest sheet and via resistances and stops above 5 Ohm: it is 1.25 Ohm,
which moves ``sum_low`` by about 0.1 mV at a 2 V input. The logic inputs
leave the level shifters' corner straight for the left edge and cross no
analog net. Each output is joined to its feedback pin over its op-amp on
metal5, clear of the feedback capacitors' top plates, and leaves the macro
at the nearest edge: ``out_low`` at the top and ``out_high`` at the bottom.
``ain`` leaves on the right edge, and ``vcm``, ``vdd``, ``vdd_logic``, the
logic inputs and ``vss`` on the left edge, which the pair shares. The hold
node is labelled in the macro's top cell, and a bench that probes it names it
``xhold_hold``, as the flattened extraction does.

The pair, ``nevrange_pair``, places two macros mirrored about a 30 um strip
(``layout/nevrange_pair.tcl``), channel B on the left and channel A on the
right. The strip carries ``vdd`` and ``vcm`` across to pins on the bottom
edge, ``vss`` on metal1 across the strip at three heights, and each
channel's logic inputs and ``vdd_logic`` up to pins on the top edge, so that
no logic line crosses ``vcm`` or ``vdd``. Each ``ain`` lies on an outer edge.
Each channel keeps its own bias generator, and ``merge_ctrl`` is instanced
once a channel outside the macro.

.. list-table::
   :header-rows: 1

   * - Macro
     - Size (um)
     - Area (um2)
     - Pins
   * - ``nevrange``
     - 569.0 x 461.0
     - 262,309
     - ``ain`` right; ``out_low`` top; ``out_high`` bottom; ``vcm``, ``vdd``,
       ``vdd_logic``, ``track``, ``preset``, ``drive``, ``vss`` left
   * - ``nevrange_pair``
     - 1168.0 x 461.0
     - 538,448
     - ``ain_a`` right, ``ain_b`` left; ``out_low_a``, ``out_low_b`` top;
       ``out_high_a``, ``out_high_b`` bottom; ``vcm``, ``vdd``, ``vss``
       bottom of the strip; ``vdd_logic``, ``track_a``, ``preset_a``,
       ``drive_a``, ``track_b``, ``preset_b``, ``drive_b`` top of the strip

.. figure:: nevrange_layout.png

   ``nevrange``, drawn by ``doc/plot_layout.py`` from ``build/layout/nevrange.gds``.

.. figure:: nevrange_pair_layout.png

   ``nevrange_pair``, from ``build/layout/nevrange_pair.gds``.

Every bench that instantiates ``nevrange`` simulates the macro's flattened
extraction, so the channel's rows include the top level's wiring. The
stability bench builds the channel from the four blocks to break each loop
between them, and keeps the blocks' own extractions, as do the model's block
runs. ``make simulated`` prints, for each bench of the last signoff run,
which extracted cells its netlist held.

Crosstalk is measured on the pair's extraction. Channel A carries a 1.9 V,
5 kHz sine through its own 1 kOhm and 1 nF filter with its hold engaged
(SW1 tracks at ``vcm``, opens, and SW2 drives through the whole sine), while
channel B's source sits at 2.5 V behind its own filter with SW1 tracking.
``vdd`` and ``vss`` reach the pair through 0.5 Ohm and 1 nH each, ``vcm``
through 10 Ohm, and each output is loaded by its ADC stand-in. The figure is
the 5 kHz component of B's ``out_low`` at B's sampling instants over the
last whole period, divided by the low range's gain of 6.4, against A's
1.9 V amplitude. The bench's floor is the same reading with A's source also
at 2.5 V. The deck integrates with Gear's method, because the trapezoidal rule
left ``vcm`` and the outputs ringing by about 20 uV from step to step after
each sampler edge.

.. list-table:: Macro and pair rows (the run named under Electrical characteristics)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Limit
   * - Pole difference on the macro alone, ``nevrange_macro`` (%)
     - +0.19
     - -0.35
     - +0.54
     - +0.71
     - within +-2 (project row)
   * - Crosstalk from A's sine into B, ``nevrange_pair`` (dB)
     - -160.4
     - -161.4
     - -158.4
     - -159.5
     - at most -100 (project row), goal -120
   * - The bench's floor, A's source also at 2.5 V (dB)
     - -220.0
     -
     -
     -
     - at most -110 at tt (project row)

The planted layout fault ``out_low_beside_sum_low`` takes ``out_low`` to the
top-left corner on metal4 under ``sum_low``'s route, which adds 157 fF
between them, and the macro's pole row misses at tt and ss_cold. In a trial
on a copy of the crosstalk deck at tt, over the blocks' own extractions
before the pair was drawn, 10 fF between A's ``out_low`` and B's ``ain``
raised B's figure from -162.9 dB to -128.8 dB, so the row can see a few
femtofarads of coupling in the pair's wiring.

Extraction is capacitance only, so the crosstalk figure leaves out resistive
coupling in the shared wiring (the ``vss`` and ``vcm`` straps and the rings
that both channels' currents share) and coupling through the substrate. The
package's impedance is the bench's own lumped 0.5 Ohm and 1 nH a pin, and
the figure holds for those conditions only.

Layout
------

Each drawn block is one Magic Tcl script in ``layout/`` that places the kit's
device generators and wires them itself. ``layout/opamp.tcl`` draws the
op-amp once, as the cell that both PGAs and the sample-and-hold place: its
input pair is one row M1 M2 M2 M1 of 50 um fingers with a dummy at each end,
its mirror load M3 M4 M4 M3, its Miller capacitor four MIM units clear of the
pair, its bias diode MB1 and the full copy MB2 that feeds the tail's mirror
two common-centroid rows with a dummy at each end, and tap strips keep every
diffusion within 15 um of a tap. Wide fingers
keep the extracted op-amp to 42 devices. DRC (the kit's KLayout deck and
Magic, without their density and antenna rules) is clean, LVS matches and the
LEF agrees with the layout for every block in the run above.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
   * - ``pga_low``
     - 289.2 x 220.2
     - 63,707
   * - ``pga_high``
     - 259.8 x 222.5
     - 57,790
   * - ``sample_hold``
     - 318.2 x 256.2
     - 81,552
   * - ``bias_gen``
     - 85.9 x 72.2
     - 6,203

``pga_low`` holds its 5 R_IN_L and 32 R_FB_L units in one row of 39 equal
res_high_po units with a dummy at each end, R_IN_L on units placed
symmetrically about the centre, and C_FB_L as four 27.82 um MIM units beside
the op-amp. ``pga_high`` holds its 10 R_IN_H and 8 R_FB_H units in one row of
20 with a dummy at each end, each string mirrored about the row's middle, and
C_FB_H as sixteen 28.5 um MIM units. In each, both strings share the row's
centroid. Extraction adds about 73 fF a MIM unit across each feedback network
(1166 fF in ``pga_high``), so the two networks keep their ratio, and the
smaller C_FB_L unit makes up for the op-amp's bandwidth term at the low
range's larger noise gain. ``sample_hold`` keeps the hold node short inside a
ring of ``guard`` metal and well: only SW1's inner pfet (in its own n-well on
``guard``), F2's gate and the hold capacitor's top plates touch it, and no
nfet diffusion lies on it. The hold capacitor is twelve 28.7 um MIM units
(20.0 pF) with their bottom plates on ``vcm``, and the level shifters' thin
oxide parts sit on ``vdd_logic`` in a corner of their own. ``bias_gen`` draws
its 1:4 core pair common-centroid with dummies, its two core resistors side
by side, and its output mirrors in one row of equal fingers.

.. figure:: pga_low_layout.png

   ``pga_low``, drawn by ``doc/plot_layout.py`` from ``build/layout/pga_low.gds``.

.. figure:: pga_high_layout.png

   ``pga_high``, from ``build/layout/pga_high.gds``.

.. figure:: sample_hold_layout.png

   ``sample_hold``, from ``build/layout/sample_hold.gds``.

.. figure:: bias_gen_layout.png

   ``bias_gen``, from ``build/layout/bias_gen.gds``.
