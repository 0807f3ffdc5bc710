.. written by doc/budget.py from the model parameters at tt of the run that the datasheet names

.. list-table::
   :header-rows: 1

   * - contribution
     - THD of the merged code, dBc
   * - none, the record's floor (16-bit quantization)
     - -86.9
   * - gain mismatch alone, +0.291 %
     - -67.3
   * - offset mismatch alone, +6.46 mV
     - -42.2
   * - offset mismatch alone, +0.66 mV
     - -62.1
   * - residual nonlinear current alone (F2 and SW2, follower offsets, droop)
     - -86.9
   * - pole mismatch alone (each range's pole from the channel)
     - -86.8
   * - none, with the hold gated off
     - -50.9
   * - all of the above
     - -42.2
   * - all of the above, with the hold gated off
     - -41.9
