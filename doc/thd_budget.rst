.. written by doc/budget.py from the model parameters at tt of the run that the datasheet names

.. list-table::
   :header-rows: 1

   * - contribution
     - THD of the merged code, dBc
   * - none, the record's floor (16-bit quantization)
     - -87.1
   * - gain mismatch alone, +0.291 %
     - -66.2
   * - offset mismatch alone, +6.46 mV
     - -41.4
   * - offset mismatch alone, +0.66 mV
     - -61.2
   * - residual nonlinear current alone (F2 and SW2, follower offsets, droop)
     - -87.2
   * - pole mismatch alone (each range's pole from the channel)
     - -87.1
   * - none, with the hold gated off
     - -50.9
   * - all of the above
     - -41.3
   * - all of the above, with the hold gated off
     - -41.1
