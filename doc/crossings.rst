Crossings
=========

Beyond the three sign-off corners, every block's short benches were run once at the crossings
that the specification's ranges allow, with the drawn array extracted and the other blocks as
schematics. The command was ``make crossings`` (``benches/crossings.py`` over
``benches/crossings.toml``), run on 2026-12-25 on the tree of the commit that adds this table, with
the trim units of the array in columns of their own and the model and trim procedure in place. It writes the same table, with
signoff's own verdict words, to ``build/crossings/table.md``.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - ff_lowv_hot
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ss_rc_low
     - ss
     - 1.62 V
     - -20 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high

``convert`` ran once, at ff_lowv_hot. The mismatch rows ran with their 8 samples (worst sample, or
the sigma for the comparator offset).

.. list-table:: Results
   :header-rows: 1

   * - Row
     - Unit and limit
     - ss_cold
     - ff_lowv_hot
     - ss_hot
     - ss_rc_low
     - ff_rc_high
   * - ``sampling_error``
     - LSB (at most 0.5)
     - 0.0576072
     - 0.384549
     - 0.0545453
     - 0.335345
     - 0.191779
   * - ``comparator_noise``
     - mV rms (at most 0.6)
     - 0.1473341
     - 0.2741314
     - 0.1695655
     - 0.1558945
     - 0.3140071
   * - ``boundary_step``
     - LSB (at most 0.3)
     - 0.1138
     - 0.0907
     - 0.0951
     - 0.1743
     - 0.0838
   * - ``boundary_untrimmed``
     - LSB (no limit)
     - 0.2092
     - 0.2045
     - 0.1648
     - 0.2017
     - 0.1552
   * - ``sampling_error_corners``
     - LSB (at most 0.5)
     - 0.0576072
     - 0.384549
     - 0.0545453
     - 0.335345
     - 0.191779
   * - ``track_top_rails``
     - V (at most 0.2)
     - 0.0100396
     - 0
     - 0
     - 0
     - 0
   * - ``track_top_below_vss``
     - V (at most 0.05)
     - 0.0100396
     - 0
     - 0
     - 0
     - 0
   * - ``topsw_leak``
     - LSB (at most 0.1)
     - 4.65147e-06
     - 0.0092954
     - 0.0144547
     - 4.65147e-06
     - 0.00655874
   * - ``track_vmid``
     - V (at most 0.05)
     - 0.021878
     - 0.0231654
     - 0.022729
     - 0.016625
     - 0.0319417
   * - ``cmp_offset_sigma``
     - mV (no limit)
     - 3.912871
     - 6.83245
     - 3.655294
     - 3.909734
     - 9.946811
   * - ``vmid_mismatch``
     - V (at most 0.05)
     - 0.0120607
     - 0.0131302
     - 0.00884853
     - 0.0120607
     - 0.0121983
   * - ``hold_window``
     - LSB (at most 2)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``device_voltage``
     - V (at most 0.1)
     - 0.1947 (missed)
     - 0.1794 (missed)
     - 0.1792 (missed)
     - 0.1738 (missed)
     - 0.2329 (missed)
   * - ``convert_typ``
     - LSB (at most 2)
     - not run
     - 1
     - not run
     - not run
     - not run
   * - ``convert_corners``
     - LSB (at most 2)
     - not run
     - 1
     - not run
     - not run
     - not run
   * - ``model_agreement``
     - LSB (at most 1)
     - not run
     - 1
     - not run
     - not run
     - not run
   * - ``convert_top_rails``
     - V (at most 0.2)
     - not run
     - 0
     - not run
     - not run
     - not run
   * - ``convert_lsb_rails``
     - V (at most 0.2)
     - not run
     - 0.1022
     - not run
     - not run
     - not run
   * - ``convert_hold``
     - LSB (at most 2)
     - not run
     - 0
     - not run
     - not run
     - not run
   * - ``convert_cut_lag``
     - ns (at most 2.5)
     - not run
     - 1.246
     - not run
     - not run
     - not run
   * - ``convert_top_below_vss``
     - V (at most 0.05)
     - not run
     - 0
     - not run
     - not run
     - not run

Every row that holds at the three corners also holds at the crossings. The one row that misses is
the one that misses at the corners too and is on the pending list: ``device_voltage``, 0.174 to
0.233 V over the supply at every crossing, set by the cut of ``sar_boot`` and by the plates that a
switching group pushes past a rail (see the design notes). The highest sampling error, 0.385 LSB at
ff_lowv_hot, is within its 0.5 LSB. ``boundary`` ran the trim procedure on the model at each
crossing, and the trimmed step is within 0.175 LSB everywhere. At ff_lowv_hot the model's codes of
the eight levels differ from the transistors' by 1 LSB, at the row's limit, and every transistor
code is within 1 LSB of ideal. No block stopped working at a crossing, so no crossing was added as a
row. ``weights``, ``sndr`` and ``power`` were not run at the crossings.
