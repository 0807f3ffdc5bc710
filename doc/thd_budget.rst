.. written by doc/budget.py from the model parameters at tt of the run that the datasheet names

.. list-table::
   :header-rows: 1

   * - contribution
     - THD of the merged code, dBc
   * - none, the record's floor (16-bit quantization)
     - -87.6
   * - gain mismatch alone, -0.263 %
     - -67.1
   * - offset mismatch alone, +6.17 mV
     - -41.8
   * - offset mismatch alone, -0.46 mV
     - -64.4
   * - residual nonlinear current alone (F2 and SW2, follower offsets, droop)
     - -87.6
   * - pole mismatch alone (each range's time constant)
     - -76.6
   * - none, with the hold gated off
     - -50.9
   * - all of the above
     - -41.8
   * - all of the above, with the hold gated off
     - -41.5
