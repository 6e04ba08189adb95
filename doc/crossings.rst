Crossings
=========

Beyond the three sign-off corners, every block's short benches were run once at the crossings
that the specification's ranges allow, with the drawn array extracted and the other blocks as
schematics. The command was ``make crossings`` (``benches/crossings.py`` over
``benches/crossings.toml``), run again on 2026-12-25 with the level-driven bootstrap and the
floating-gate top-plate switches, on the cells of the clean-clone run that the README quotes. It
writes the same table, with signoff's own verdict words, to ``build/crossings/table.md``.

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
     - 0.155982
     - 0.248578
     - 0.178878
     - 0.233845
     - 0.283822
   * - ``comparator_noise``
     - mV rms (at most 0.6)
     - 0.1473341
     - 0.2741314
     - 0.1695655
     - 0.1558945
     - 0.3140071
   * - ``boundary_step``
     - LSB (at most 0.3)
     - 0.0918
     - 0.1333
     - 0.1643
     - 0.1628
     - 0.0838
   * - ``boundary_untrimmed``
     - LSB (no limit)
     - 0.2044
     - 0.2045
     - 0.1643
     - 0.2017
     - 0.1553
   * - ``sampling_error_corners``
     - LSB (at most 0.5)
     - 0.155982
     - 0.248578
     - 0.178878
     - 0.233845
     - 0.283822
   * - ``track_top_rails``
     - V (at most 0.2)
     - 0.00396502
     - 0
     - 0
     - 0
     - 0
   * - ``track_top_below_vss``
     - V (at most 0.05)
     - 0.00396502
     - 0
     - 0
     - 0
     - 0
   * - ``topsw_leak``
     - LSB (at most 0.1)
     - 4.65147e-06
     - 0.0092901
     - 0.0144546
     - 4.65147e-06
     - 0.00655273
   * - ``track_vmid``
     - V (at most 0.05)
     - 0.0185167
     - 0.017234
     - 0.0182291
     - 0.0127618
     - 0.0228676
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
     - 0.9547 (missed)
     - 0.9188 (missed)
     - 0.9323 (missed)
     - 0.9629 (missed)
     - 1.0245 (missed)
   * - ``convert_typ``
     - LSB (at most 2)
     - not run
     - 0
     - not run
     - not run
     - not run
   * - ``convert_corners``
     - LSB (at most 2)
     - not run
     - 0
     - not run
     - not run
     - not run
   * - ``model_agreement``
     - LSB (at most 1)
     - not run
     - 0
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
     - 0.1065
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
     - 1.436
     - not run
     - not run
     - not run
   * - ``convert_min_vgs``
     - of VDDA (at least 0.9)
     - not run
     - 0.929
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
the one that misses at the corners too and is on the pending list: ``device_voltage``, 0.92 to
1.02 V over the supply at every crossing, set by the gate-reset cascode of ``sar_boot`` at the cut
(see the design notes). The highest sampling error, 0.284 LSB at ff_rc_high, is within its
0.5 LSB. ``boundary`` ran the trim procedure on the model at each crossing, and the trimmed step is
within 0.165 LSB everywhere. At ff_lowv_hot every code of the eight levels is exact and agrees with
the model, the cut lag is 1.44 ns and the smallest gate drive of the sampling switch is 92.9 % of
the supply. No block stopped working at a crossing, so no crossing was added as a row.
``weights``, ``sndr``, ``power``, ``power_up`` and ``sampling_distortion`` were not run at the
crossings.
