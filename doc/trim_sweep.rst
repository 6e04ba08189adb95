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
     - 1.720
     - 1.643
   * - 1
     - 1.513
     - 1.521
     - 1.476
   * - 2
     - 1.269
     - 1.286
     - 1.232
   * - 3
     - 1.086
     - 1.091
     - 1.067
   * - 4
     - 0.800
     - 0.823
     - 0.771
   * - 5
     - 0.628
     - 0.640
     - 0.617
   * - 6
     - 0.377
     - 0.405
     - 0.363
   * - 7
     - 0.208
     - 0.227
     - 0.212
   * - 8
     - 0.086
     - 0.103
     - 0.108
   * - 9
     - 0.261
     - 0.292
     - 0.251
   * - 10
     - 0.486
     - 0.518
     - 0.479
   * - 11
     - 0.680
     - 0.729
     - 0.659
   * - 12
     - 0.870
     - 0.919
     - 0.847
   * - 13
     - 1.053
     - 1.121
     - 1.015
   * - 14
     - 1.287
     - 1.352
     - 1.255
   * - 15
     - 1.468
     - 1.552
     - 1.421

Code 8 brings every step nearest to 1 LSB at all three corners (0.086, 0.103 and 0.108 LSB), so the
best code lies in the middle of the range, and every step moves monotonically with the code, by
about 0.2 LSB a code. Ct and the bridge stay as drawn. Code 8 is also what ``convert`` uses until
the trim procedure exists.
