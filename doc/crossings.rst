Crossings
=========

Beyond the three sign-off corners, every block's short benches were run once at the crossings
that the specification's ranges allow, with the drawn array extracted and the other blocks as
schematics. The command was ``make crossings`` (``benches/crossings.py`` over
``benches/crossings.toml``), run on 2026-12-25 on this tree. It writes the same table, with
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
     - 0.0953
     - 0.298
     - 0.0887
     - 0.279
     - 0.215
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
     - 0.109
     - 0.099
     - 0.198
     - 0.0627
   * - ``sampling_error_corners``
     - LSB (at most 0.5)
     - 0.0953
     - 0.298
     - 0.0887
     - 0.279
     - 0.215
   * - ``track_top_rails``
     - V (at most 0.2)
     - 0.0672
     - 0
     - 0
     - 0.0163
     - 0.0214
   * - ``track_top_below_vss``
     - V (at most 0.05)
     - 0.0545 (missed)
     - 0
     - 0
     - 0.0163
     - 0.0214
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
     - 0.762 (missed)
     - 0.624 (missed)
     - 0.711 (missed)
     - 0.676 (missed)
     - 0.753 (missed)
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
     - 0.103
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
     - 1.43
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

Every row that holds at the three corners also holds at the crossings. The two rows that miss are
the ones that miss at the corners too, and they are on the pending list: ``device_voltage`` (0.62
to 0.76 V over the supply at every crossing) and ``track_top_below_vss`` at ss_cold. No block
stopped working at a crossing, so no crossing was added as a row. ``weights`` and ``power`` were
not run at the crossings.
