Trim sweep
==========

The trim array adds 0 to 15 Ct to ``dac_lsb``, and code 8 is the untrimmed code. ``boundary`` was
run on the drawn, extracted array with its drivers at every trim code and every corner by
``make trim-sweep`` (``benches/trim_sweep.py``, which runs ``signoff sim signoff/stoat_sar.toml
boundary --corner tt,ss_cold,ff_hot --at trim=0,...,15``) on 2026-12-25. The table gives the worst
distance of the 31 boundary steps from 1 LSB, in LSB, and ``build/trim_sweep/table.md`` holds the
same.

.. list-table::
   :header-rows: 1

   * - Trim code
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - 1.698
     - 1.723
     - 1.643
   * - 1
     - 1.513
     - 1.524
     - 1.476
   * - 2
     - 1.269
     - 1.290
     - 1.232
   * - 3
     - 1.086
     - 1.096
     - 1.067
   * - 4
     - 0.800
     - 0.830
     - 0.772
   * - 5
     - 0.628
     - 0.640
     - 0.618
   * - 6
     - 0.377
     - 0.416
     - 0.364
   * - 7
     - 0.208
     - 0.240
     - 0.212
   * - 8
     - 0.087
     - 0.103
     - 0.117
   * - 9
     - 0.261
     - 0.292
     - 0.244
   * - 10
     - 0.486
     - 0.518
     - 0.473
   * - 11
     - 0.680
     - 0.729
     - 0.655
   * - 12
     - 0.870
     - 0.921
     - 0.843
   * - 13
     - 1.053
     - 1.122
     - 1.012
   * - 14
     - 1.287
     - 1.353
     - 1.252
   * - 15
     - 1.468
     - 1.554
     - 1.419

Code 8 brings every step nearest to 1 LSB at all three corners (0.087, 0.103 and 0.117 LSB), so the
best code lies in the middle of the range, and every step moves monotonically with the code, by
about 0.23 LSB a code. Ct and the bridge stay as drawn. Code 8 is also what ``convert`` uses until
the trim procedure exists.
