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
     - ``boundary`` at the trim procedure's code with the untrimmed step beside it (rows
       ``boundary_step`` and ``boundary_untrimmed``), ``make trim-sweep``, and the extracted
       coupling (row ``lsb_top_coupling``). The trim tracks made the steps uneven, see finding 16.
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
     - Row ``model_agreement`` at every corner.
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
     - ``rst`` closes the top-plate switches before tracking starts. ``sar_boot`` starts
       tracking from its own copy of ``rst``, delayed by about 16 ns, and ``smp``, now a register
       of the controller, only enables it.
     - Rows ``convert_top_rails`` and ``track_top_rails``. The logic bench checks that ``rst``
       rises no later than the driver bits leave the last code and that ``smp`` spans ``rst``
       (row ``logic_bench``), and ``convert`` prints the ``smp`` edges against ``rst``.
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
     - ``sar_boot`` ends tracking from ``rst`` itself, about 1 ns after the sampling instant, and
       ``smp`` falls one clock edge later. The trial code 512 is already on the drivers while
       tracking.
     - ``convert`` starts with conversions at 0 V and at VREF whose input steps by full scale
       5 ns after the sampling instant, one up and one down (row ``convert_hold``).
   * - R3
     - In a 12-period schedule, ``rst`` on falling edges either shorts both comparator inputs
       while the LSB decision regenerates or releases the plates as the MSB latch fires.
     - high
     - ``rst`` comes from a rising-edge register and is high for counts 0 and 1. ``smp``
       follows it by 5 to 15 ns at both edges. The LSB is captured by the output latch at the
       same rising edge that closes the top-plate switches.
     - Every ``convert`` run, whose codes would show a random LSB, and the logic bench, which
       checks that ``rst`` is high for counts 0 and 1 only (row ``logic_bench``).

The first cut was read again as a design review, with block runs and whole-macro ``convert`` runs,
and six more findings (10 to 15) came out of it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The plates followed ``vin`` until ``smp`` fell 6 to 15 ns after the sampling instant. A
       full-scale step with a 2 ns edge 3 ns after the instant pushed the floating ``dac_top`` to
       -0.62 V and lost 172 LSB, and ``convert`` with such edges read VREF as code 840.
     - high
     - ``sar_boot`` ends tracking from ``rst`` itself, through a local copy of the top-plate
       switches' ``rst`` buffer, and cuts ``vg`` about 1 ns after the instant (1.1 to 1.9 ns to
       20 % of the supply). The 22-cell delay chain is gone, and ``smp`` only has to rise after
       ``rst``.
     - ``hold`` applies full-scale steps with 2 ns edges 1 ns and 5 ns after the instant, both
       ways, at every corner (row ``hold_window``). ``convert_hold`` is kept, and ``convert``
       prints the cut delay (``cut_lag_max_ns``).
   * - 11
     - For an input near VREF the first trial holds ``dac_top`` near ground, where the LVT
       top-plate switch leaked 3.4 nA at ff_hot, 1.5 LSB over one period.
     - medium
     - Standard-Vt top and ref switches (W = 20 and 8.1 um), 15 pA and 0.007 LSB at ff_hot, and
       the injection ratio set again at three corners.
     - ``topsw_leak`` at every corner (row ``topsw_leak``, 0.1 LSB), and the rows on ``dac_top``
       below -0.05 V in ``convert`` and ``track``.
   * - 12
     - The plates that go to VSS and the bootstrap's bottom-plate reset raced the fall of
       ``vg``, so ``dac_top`` dipped to -0.195 V at ff_hot, more with a slower ``smp`` edge.
     - medium
     - The drivers take the plates only once ``sar_boot`` senses ``vg`` low (its ``hold``
       output, shared by the 33 sampling drivers), and the drivers' pull-down is slowed so that
       the plates that fall in the first trial no longer outrun those that rise. Wire loads of
       10 to 40 fF are placed on ``smp``, ``vg``, ``vin_s``, ``hold``, ``rst`` and the 36 driver
       bits in ``sar_analog``.
     - Rows ``convert_top_rails``, ``convert_top_below_vss``, ``track_top_rails`` and
       ``track_top_below_vss`` at every corner.
   * - 13
     - ``sar_boot``'s reset pull-down of ``vg`` saw 2.93 V at ff_hot.
     - medium
     - The reset path was replaced, the kicked node of the cut now falls with ``vg``, and the
       sampling switches' bodies sit on ``vin_s`` in an isolated p-well, so their gate-to-body
       voltage stays at VDDA. A plate held at a rail is still pushed about 0.2 V past it when a
       large group of plates switches, which puts about 2 V across two devices of each driver,
       and the kick of the cut lifts ``cap_bot`` and ``pclamp`` about 0.2 V past VDDA. Open after
       three attempts (0.196 V over the supply at tt, 0.233 V at ff_hot), on the pending list.
     - ``stress`` at every corner (row ``device_voltage``, the corner's supply plus 0.1 V).
   * - 14
     - ``convert`` took 15 to 16 minutes a corner and ``power`` 14 minutes, against time-outs of
       20 and 15, and a busy CI run timed out.
     - high
     - A 13-device plate driver, the cut of finding 10 in place of the delay chain, ``power``
       over about three conversions. ``convert`` takes 2.5 to 4 minutes a corner. Its codes and
       ``dac_top`` extremes were unchanged at ``reltol=1e-4`` at tt (5 minutes, 29,500 time
       points against 14,600).
     - The run-time table in the README, and every bench's time-out at about twice its time.
   * - 15
     - ``track`` and ``boundary`` assembled the array, drivers and switches by hand.
     - low
     - ``track``, ``boundary`` and ``weights`` instantiate ``sar_analog``, and ``convert``,
       ``power``, ``hold`` and ``stress`` instantiate ``stoat_sar``, driving their pins. The block
       benches take one leaf cell, or the comparator or ``vmid`` with its bias mirror.
     - Reading the decks in ``benches/``.

The model's first block runs on the drawn array gave one more finding.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The LSB capacitors of the extracted array weighed 1.22, 2.41, 4.28, 8.29 and 14.93 LSB at
       tt, trim code 8, because their met2 tracks ran beside those of trim plates that sit on
       ``dac_lsb`` while out. The DAC fell by 1.3 LSB in the middle of every 32-code segment, a
       missing code that no DC level, boundary or MSB INL showed, and an SNDR near 53.5 dB.
     - high
     - Trim units in columns of their own, between VSS-tracked slots, the bridge sized again on
       the new parasitic. The bits now read 1.01 to 16.06 LSB. The trim steps stay uneven, which
       the exhaustive trim procedure tolerates, and are on the pending list.
     - Row ``model_dnl`` at every corner with the planted slip ``lsb_bits_swapped``, rows
       ``sndr`` and ``boundary_step``, and the segment weights of ``weights``.

The review of the finished specification, and whole-macro runs after it, gave the findings below.
They keep the numbers of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - After a 10 us supply ramp with the controller in reset, the first code at 1.2 V read 606
       against 682 (tt). ``smp`` was ``rst`` through delay cells, so the part tracked in reset
       while ``vmid`` rose, and the edge-kicked bootstrap saw only the ramp as its edge.
     - medium
     - A level-driven bootstrap, which reaches the right gate voltage from any state, and ``smp``
       as a register of the controller, low in reset. The datasheet gives a reset time of 100 us
       after the supplies are up, by which ``vmid`` is within 50 mV.
     - ``power_up`` at every corner for inputs near VSS, at mid-scale and near VREF (rows
       ``power_up_first_code`` and ``power_up_vmid``), and the reset levels of ``rst`` and ``smp``
       in the reset test (row ``logic_reset_levels``).
   * - 18
     - ``device_voltage`` read 0.195 to 0.233 V over the supply: the kick of the cut lifted
       ``cap_bot`` and the clamp node past VDDA, and a plate held at a rail is pushed about 0.19 V
       past it when a large group of plates switches.
     - medium
     - The kicked nodes are gone with the level-driven bootstrap, and its gate-reset cascode is
       bounded by the two-step cut of finding 35. The drivers' push is open after six attempts,
       on the pending list (see finding 35).
     - ``stress`` at every corner (row ``device_voltage``), with inputs beyond the rails.
   * - 21
     - Bodies of bootstrap devices sat on ``cap_bot`` and the clamp node, which went about 0.2 V
       over VDDA, and no schematic held the well junctions.
     - medium
     - Every body that is not VSS or VDDA is now on a node within the rails: ``vin_s`` for the
       sampling switches and the input switch, and the sources of the gate-reset cascode and the
       clamp device. Each sits in an isolated p-well in a deep n-well at VDDA, and the schematics
       carry the kit's pw2dn and ps2dn diodes with the wells' areas, in the netlist since finding
       34.
     - ``stress`` at every corner (row ``junction_forward``, finding 32) and the well currents it
       prints. The DRC and LVS of a drawn ``sar_boot`` are still to come.
   * - 22
     - The sampled charge of the front end had THD -70.3 dB and h2 -71.9 dB at ss_cold: the
       effective sampling instant lagged 1.88 ns more per volt of input.
     - medium
     - The input-dependent part is in the top-plate switch, whose gate drive at ss_cold is VDDA
       less ``vmid``, and ``vmid`` is left about 21 mV/V off by the charge that the start of
       tracking throws into it. The switches' gate now floats while tracking, coupled to
       ``vmid`` by 300 fF, so the drive no longer follows that step (0.66 ns/V in all at ss_cold).
       The bootstrap and plate switches add under 0.01 ns/V.
     - ``sampling_distortion`` at every corner (row ``sampling_distortion``, THD of harmonics 2 to
       5 at -80 dB or less, h2 and h3 printed).
   * - 25
     - ``make`` ran 405 s silently, then printed netlister start-up text and 41 centroid lines.
       The README called the array drawn beside signoff lines saying "met on the schematic".
       ``.ci/run`` did not check Icarus, Yosys, OpenSTA or OpenROAD.
     - low
     - Tool output goes to logs under ``build/``, each product prints one line, the co-simulated
       controller prints each result as it decides it, and ``make`` ends with the codes. The
       README says that only the array is drawn so far. ``.ci/run`` checks every tool it runs.
     - Running ``make`` and ``.ci/run`` on a clean clone.
   * - 31
     - The edge-kicked bootstrap stalled part way in 3 of 40 trackings at ff_hot (Vgs 0.52,
       0.77 and -0.43 V) after small and full-scale input steps alike. 259.5 LSB read 267, and an
       input 0.1 V over VREF read 710.
     - critical
     - The level-driven bootstrap of Abo and Gray, with no regenerative state. Six boost
       capacitors (4.1 pF) keep Vgs at 92.7 % of the supply or more at ff_hot.
     - Row ``convert_min_vgs`` (the smallest Vgs at every sampling instant of ``convert``, at
       least 90 % of the supply at every corner). Every bench that tracks prints its own. The
       slow-input run (``make slow-input``) at every corner, recorded in the note "Slow input and over-range".

The review of the level-driven front end gave the findings below, with their numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - Junctions forward-biased that no row saw: the ``clamp`` well of M25 0.7 to 0.9 V above the
       n+ drain on ``vg`` at every cut, and the sample-only plate 0.3 V below ground and below
       its ``vin_s`` well as tracking starts.
     - medium-high
     - M25 sits in the p-well of M35, whose ``vg_cas`` falls ahead of ``vg`` at the cut, so the
       ``clamp`` well is gone. The plate's push came from the plates leaving the last code
       before the top-plate switches had closed, and the driver bits now pass through delay
       buffers. The input switch's well is its own node, grounded at the cut's second step.
       Still 0.38 V at ss_cold (an input falling after the instant) and 0.30 V at ff_hot, on the
       pending list.
     - ``stress`` at every corner (row ``junction_forward``, 0.3 V, every n+ region against its
       p-well, every p+ region against its n-well and every well against its deep n-well).
   * - 33
     - ``stress`` stepped only between 0 and VREF, so neither row saw an input beyond a rail,
       where M35 read 2.88 V and the input gate VDDA + 0.1 V.
     - medium
     - ``stress`` also steps to 0.1 V below VSS and 0.1 V above VREF, 1 ns after a sampling
       instant and 5 ns after tracking starts.
     - Rows ``device_voltage`` and ``junction_forward`` at every corner.
   * - 34
     - The well diodes were left out of the netlist because the combined library's pw2dn has
       ``rs = 900e-12``, which stalls the solver at zero bias.
     - medium
     - The kit's ``_noresistor`` pw2dn from its ngspice parasitics folder, included through
       signoff's ``[spice]`` and wrapped in ``spice/wells.spice`` with its junction multipliers
       from the combined library's parameters. The ideal capacitors are gone.
     - Every bench simulates the diodes. ``deep_nwell`` is off the pending list.
   * - 35
     - The gate-reset cascode M35 saw ``vin`` plus a threshold at the cut (1.04 V over the supply
       at tt), because M36 emptied ``vg_cas`` faster than M35 could bring ``vg`` down. A two-step
       cut timed from ``cap_bot`` missed the cut lag and pulled ``cap_bot`` below ground.
     - high
     - A two-step cut timed by levels: the input gate opens and M18 grounds ``cap_bot`` while M20
       still joins ``vg`` to ``cap_top``, and a delay (M61 and C7) covering that step at ss_cold
       starts the reset through M35. ``track`` was moved earlier in the ``rst`` replica, M20 is
       14 um, and at the start of tracking ``vg`` takes its charge while M18 still holds
       ``cap_bot``, with the boost turned on over about a nanosecond. ``sar_boot``'s largest pair
       is now 0.14 to 0.16 V over the supply, from inputs beyond the rails.
     - ``boot`` at every corner prints each step's time. Rows ``device_voltage`` (still open for
       the drivers), ``convert_cut_lag``, ``hold_window`` and ``convert_min_vgs``.
   * - 36
     - The gate of the top-plate switches floats while tracking with no DC path, and no bench
       tracked longer than 1.67 us.
     - medium
     - The datasheet gives only the 1.2 MHz clock. Held ten times as long, the switch's
       resistance moves by at most 3.3 % (ff_hot), and the gate droops at tt and ss_cold only
       over milliseconds.
     - ``topsw_float`` at every corner (row ``topsw_float_ron``, the resistance after 16.7 us
       within 10 % of that after 1.67 us).
   * - 37
     - Inputs a quarter LSB or less above a code edge read the code below at every corner, and
       the model read them exactly.
     - low
     - The offset is the injection mismatch of the ``dac_top`` and ``cmp_ref`` switches, and it
       moves by about 0.1 LSB over the range, so no width of the ``cmp_ref`` switch cancels it at
       every corner. A block run at the first trial gives the model a ``top_offset`` term at the
       same corner.
     - ``convert`` prints the offset on the transistors (row ``offset_error``), and the datasheet
       quotes it. The slow-input run, made again on these cells, reads the same inputs low and
       prints no model codes, so the model's match at the edges is not shown there.
