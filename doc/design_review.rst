Design review
=============

The plan was read before design work by reviewers who had only the specification and the plan.
A second reading of the plan found three more cases (R1 to R3). Every case below is a fault
that was shown on paper with a concrete failing case, and the table gives the fix that the
design carries and the run that covers it. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With both segments sampling the input, the first trials at code 1015 pull ``dac_lsb`` to
       about -0.8 V and at code 159 push it to about 2.2 V, junctions conduct and codes move by
       5 to 7 LSB.
     - critical
     - Only the MSB segment and a sample-only unit (``bsmp``) sample. The LSB plates and
       ``dac_lsb`` are held at ground while tracking, and the bridge is (32 Cu + Cx)/31.
     - ``convert`` at every corner prints how far ``dac_top`` and ``dac_lsb`` pass a rail
       (rows ``convert_top_rails`` and ``convert_lsb_rails``) and their range in its log.
   * - 2
     - Top-plate switches at ``vmid`` are weak at ss_cold (252 kOhm for a minimum NMOS), so a
       full-scale step leaves about 8 LSB after tracking. Plate switches whose delay follows the
       input distort a near-Nyquist sine.
     - high
     - LVT top-plate switches sized for a loop time constant under 100 ns at ss_cold. Every
       sampling plate switch is an NMOS on the bootstrapped gate ``vg``. The DC levels include
       0.72 VREF (code 735).
     - ``track`` at ss_cold in both directions (row ``sampling_error``), ``convert`` at ss_cold.
   * - 3
     - The step charge of a new sample (up to 1.8 pC) flows into ``vmid``, whose follower runs
       at tens of nanoamps, so ``vmid`` is still moving at the sampling instant.
     - high
     - About 40 pF of MOS decoupling on ``vmid``, restored by the follower between samples.
     - ``track`` prints ``vmid`` at the sampling instant for both steps (row ``track_vmid``).
   * - 4
     - With Ct = 0.2 Cu the trim range is -1.42 to +1.24 LSB, short of the plan's +-1.5 LSB.
     - medium
     - Ct = 0.27 Cu (0.24 LSB a step). Ca is one rectangle. At most 0.3 fF between ``dac_lsb``
       and ``dac_top`` once drawn.
     - ``boundary`` prints the untrimmed step (row ``boundary_untrimmed``). The trimmed row,
       the trim sweep and the extracted coupling wait for the trim procedure and the drawn
       array, and are on the pending list.
   * - 5
     - With ``vmid`` allowed 0.15 V off mid-rail, the first trial at ff_hot takes ``dac_top``
       to 2.08 V, past the supply.
     - medium
     - ``vmid`` within VDDA/2 +-0.05 V at the sampling instant.
     - Rows ``track_vmid`` and ``convert_top_rails``.
   * - 6
     - The plan left 1.05 LSB of error outside the model, so a level at a code centre could land
       two codes from the model's code.
     - high
     - Errors outside the model capped at 0.45 LSB in total. The model converts the DC levels
       with noise off.
     - Row ``model_agreement``, pending until the model exists.
   * - 7
     - A whole-macro run was estimated at 5 to 12 minutes, and CI at 30 to 39 minutes.
     - medium
     - A whole-macro run of 5 minutes or less, ``power`` over three conversions at one level,
       faults aimed at short benches.
     - The run-time table in the README, from the CI run that made it.
   * - 8
     - Preamplifier noise rises about 1.29 times at ff_hot, so a design at 0.6 mV rms at tt
       fails there.
     - medium
     - 0.45 mV rms at tt, 12 fF or more on each preamplifier output, and the kT/C of
       ``dac_top`` and of the 0.4 pF hold capacitor in the noise budget.
     - ``cmp_noise`` at every corner (row ``comparator_noise``).
   * - 9
     - If ``smp`` rises before ``rst`` closes the top-plate switches, ``dac_top`` floats while
       the plates jump and is pushed past a rail.
     - high
     - ``rst`` closes the top-plate switches before ``smp`` rises. ``smp`` is ``rst`` delayed
       through kit delay cells, so the order holds at both edges.
     - Rows ``convert_top_rails`` and ``track_top_rails``. The logic bench that checks the order
       is not built yet and is on the pending list.
   * - R1
     - At the start of tracking the plates jump to the new input within a few nanoseconds. With
       top-plate switches slower than the plate path, ``dac_top`` follows the plates to about
       2.6 V for a 0 to 1.8 V step (-0.8 V the other way), and ``track`` still passes because
       ``dac_top`` settles later.
     - high
     - Top-plate switches with at most about half the resistance of the plate path.
     - ``track`` prints how far ``dac_top`` passes a rail in both directions at every corner
       (row ``track_top_rails``, 0.2 V at most).
   * - R2
     - With ``smp`` falling half a period after the sampling instant, an input step in that
       window drags the floating ``dac_top`` past a rail and destroys the sample.
     - high
     - ``smp`` trails ``rst`` by 5 to 15 ns through kit delay cells, and the trial code 512 is
       already on the drivers while tracking.
     - ``convert`` starts with conversions at 0 V and at VREF whose input steps by full scale
       5 ns after the sampling instant, one up and one down (row ``convert_hold``).
   * - R3
     - In a 12-period schedule, ``rst`` on falling edges either shorts both comparator inputs
       while the LSB decision regenerates or releases the plates as the MSB latch fires.
     - high
     - ``rst`` comes from a rising-edge register and is high for counts 0 and 1. ``smp``
       follows it by 5 to 15 ns at both edges. The LSB is captured by the output latch at the
       same rising edge that closes the top-plate switches.
     - Every ``convert`` run, whose codes would show a random LSB. The logic bench that checks
       the edge order is not built yet and is on the pending list.
