Crossings
=========

Beyond the three sign-off corners, every block's short benches were run once at the crossings
that the specification's ranges allow, with the drawn array extracted and the other blocks as
schematics. The command was ``make crossings`` (``benches/crossings.py`` over
``benches/crossings.toml``), run on 2026-12-25 on the tree of the commit that adds this table, with
the cells as they stand after the second attempt at the device voltages. It writes the same table, with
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
     - 0.0462
     - 0.403
     - 0.0446
     - 0.35
     - 0.178
   * - ``comparator_noise``
     - mV rms (at most 0.6)
     - 0.147
     - 0.274
     - 0.17
     - 0.156
     - 0.314
   * - ``boundary_untrimmed``
     - LSB (no limit)
     - 0.103
     - 0.108
     - 0.0991
     - 0.198
     - 0.0782
   * - ``sampling_error_corners``
     - LSB (at most 0.5)
     - 0.0462
     - 0.403
     - 0.0446
     - 0.35
     - 0.178
   * - ``track_top_rails``
     - V (at most 0.2)
     - 0.0083
     - 0
     - 0
     - 0
     - 0
   * - ``track_top_below_vss``
     - V (at most 0.05)
     - 0.0083
     - 0
     - 0
     - 0
     - 0
   * - ``topsw_leak``
     - LSB (at most 0.1)
     - 4.65e-06
     - 0.0093
     - 0.0145
     - 4.65e-06
     - 0.00656
   * - ``track_vmid``
     - V (at most 0.05)
     - 0.0219
     - 0.0232
     - 0.0227
     - 0.0166
     - 0.0319
   * - ``cmp_offset_sigma``
     - mV (no limit)
     - 3.91
     - 6.83
     - 3.66
     - 3.91
     - 9.95
   * - ``vmid_mismatch``
     - V (at most 0.05)
     - 0.0121
     - 0.0131
     - 0.00885
     - 0.0121
     - 0.0122
   * - ``hold_window``
     - LSB (at most 2)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``device_voltage``
     - V (at most 0.1)
     - 0.195 (missed)
     - 0.18 (missed)
     - 0.179 (missed)
     - 0.173 (missed)
     - 0.233 (missed)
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
     - 0.0945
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
     - 1.25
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
the one that misses at the corners too and is on the pending list: ``device_voltage``, 0.173 to
0.233 V over the supply at every crossing, set by the cut of ``sar_boot`` and by the plates that a
switching group pushes past a rail (see the design notes). ``track_top_below_vss`` at ss_cold, which
missed in the run before the plate drivers took the plates only once ``vg`` is low, now reads
0.0083 V. The highest sampling error, 0.403 LSB at ff_lowv_hot, is within its 0.5 LSB. No block
stopped working at a crossing, so no crossing was added as a row. ``weights`` and ``power`` were
not run at the crossings, and ``boundary_step`` and ``model_agreement`` gave no value there, as at
the corners, because the trim procedure and the model are not built yet.
