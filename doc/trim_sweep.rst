Trim sweep
==========

The trim array adds 0 to 15 Ct to ``dac_lsb``, and code 8 is the untrimmed code. ``boundary`` was
run on the drawn, extracted array with its drivers at every trim code and every corner by
``make trim-sweep`` (``benches/trim_sweep.py``, which runs ``signoff sim signoff/stoat_sar.toml
boundary --corner tt,ss_cold,ff_hot --at trim=0,...,15``) on 2026-12-25, on the array with the trim
units in columns of their own. The table gives the worst distance of the 31 boundary steps from
1 LSB, in LSB, and ``build/trim_sweep/table.md`` holds the same.

.. list-table::
   :header-rows: 1

   * - Trim code
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - 1.333
     - 1.546
     - 1.050
   * - 1
     - 1.245
     - 1.420
     - 1.002
   * - 2
     - 0.367
     - 0.654
     - 0.141
   * - 3
     - 0.944
     - 1.095
     - 0.747
   * - 4
     - 0.547
     - 0.739
     - 0.324
   * - 5
     - 0.465
     - 0.617
     - 0.281
   * - 6
     - 0.255
     - 0.417
     - 0.101
   * - 7
     - 0.834
     - 0.847
     - 0.800
   * - 8
     - 0.084
     - 0.209
     - 0.210
   * - 9
     - 0.147
     - 0.114
     - 0.260
   * - 10
     - 0.975
     - 0.832
     - 1.185
   * - 11
     - 0.434
     - 0.403
     - 0.507
   * - 12
     - 0.796
     - 0.746
     - 0.895
   * - 13
     - 0.877
     - 0.862
     - 0.939
   * - 14
     - 1.075
     - 1.063
     - 1.136
   * - 15
     - 0.532
     - 0.640
     - 0.448

The best codes are 8 at tt (0.084 LSB), 9 at ss_cold (0.114 LSB) and 6 at ff_hot (0.101 LSB).
These are the codes that the trim procedure picks on the model at the same corners in ``convert``,
``boundary`` and ``model``. The steps do not move monotonically with the code, because the trim
tracks of column 4 couple to each other (see the design notes, "Uneven trim steps"). Codes 2, 6, 8,
9 and 11 come within 0.5 LSB somewhere, so the procedure, which tries every code, still finds a code
within 0.3 LSB at each corner.
