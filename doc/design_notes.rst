Design notes
============

Each note gives a failure met while building the converter, its cause and the fix that the
design now carries. Figures name the bench and corner that showed them.

Comparator triode loads saturated
---------------------------------

A regular ``pfet_01v8`` load of W/L 0.42/20 saturated near 0.54 uA and pulled the preamplifier
drains down to 0.14 V, so it was no triode load at all. Longer devices have no model bin. The
loads are now three LVT PMOS of W/L 0.42/8 in series per side with their gates on ground, which
stay in deep triode at every corner.

Output latch loaded by its own state
------------------------------------

A NAND SR latch driven straight from the regenerative latch loaded ``dn`` and ``dp`` according to
its stored state. Decisions at +-0.83 mV showed hysteresis and changed with the time step. Equal
inverters now isolate the regenerative latch from a NOR SR latch.

``vmid`` off its target
-----------------------

The class-AB follower first sat 34 mV above VDDA/2 at tt, because the regular PMOS level shifter
had too little headroom and pushed the sink into triode. LVT shifters and an LVT output pair of
W/L 4/1 fixed it. The ss model rejects W=0.42 L=20 PMOS (negative Pclm), so each half of the
mid-rail divider is two W/L 0.42/10 devices in series.

``vmid`` moved by a full-scale step
-----------------------------------

With the first decoupling capacitor a full-scale step moved ``vmid`` by 47 mV, close to the
+-50 mV window, and the quiescent current was 85 to 127 nA. The decoupling is now ten LVT NMOS of
W/L 40/20 (about 60 pF), and the level-shift chain runs at half its first current. A step now
moves ``vmid`` by about 29 mV at tt.

Reference leakage onto the sampled plates
-----------------------------------------

The first driver left 0.70 LSB of sampling error at ff_hot. The off PMOS to VREF leaked 1.5 mV
onto plates that sampled 0 V. HVT PMOS in ``sar_drv`` brought the error to 0.08 LSB (``track``,
ff_hot) and the drivers' idle current at ff_hot from 275 nA to 5.5 nA.

Drivers enabled before ``vg`` fell
----------------------------------

When ``smp`` fell, the drivers took their plates to the reference rails while the sampling
switches were still on, and the boot switch's bottom-plate reset pulled ``vin_s`` to ground.
``dac_top`` reached 1.81 V at ss_cold and -0.245 V at ff_hot. The first fix delayed each driver
by a long-channel inverter on ``smp``, which still raced ``vg`` (-0.195 V at ff_hot, -0.36 V with
a slower ``smp`` edge). ``sar_boot`` now senses ``vg`` itself and raises ``hold`` only once ``vg`` is
low, and every sampling driver waits for ``hold``.

Controller outputs above bit 31
-------------------------------

With one 48-bit output vector, ``rst`` rose 6.7 us late and the upper ``bm`` bits copied ``code``
and ``valid``. ngspice's Verilator interface tests output bits with an ``int`` mask, which breaks
above bit 31. The wrapper now has two 24-bit output vectors, and the build checks their order.

Delay cell rejected at ss
-------------------------

``sky130_fd_sc_hd__dlygate4sd3_1`` holds a PMOS whose model parameters are invalid at the ss
corner, so a plain ngspice run stops on it. The ``smp`` delay chain uses 22
``clkdlybuf4s50_1`` cells instead (6.5 ns at ff, 14.6 ns at ss on the rising edge, from the
controller's own smoke runs).

Controller reset in ngspice
---------------------------

Verilator starts every register at zero and sees no falling edge on ``rst_n`` at time zero, so
the asynchronous reset acts only at the first rising clock edge with ``rst_n`` low. Every bench
holds ``rst_n`` low across one rising clock edge.

Whole-macro run time
--------------------

The first cut held about 1,250 transistors, 850 of them in the 37 plate drivers, and every time
point cost about 40 ms. Attempts, in order:

- ``reltol=1e-4`` and a 10 ns step limit: the ``convert`` run at tt had not finished after
  20 minutes and was stopped.
- KLU, ``reltol=1e-3`` for this deck alone and a 50 ns step limit: 12.7 minutes at tt on an idle
  machine (17,900 time points), and 15 to 16 minutes a corner in a CI run, which then timed out
  ``power`` on a busy machine.
- A 13-device plate driver (its enable logic now lives once in ``sar_boot``) and the 22-cell
  ``smp`` delay chain cut to two cells: ``convert`` takes 2.5 to 4 minutes a corner and ``power``
  about 2 minutes. At ``reltol=1e-4`` the codes were the same at tt and the ``dac_top`` and
  ``dac_lsb`` extremes moved by under 2 mV, in 5 minutes with twice the time points, so ``convert``
  stays at ``1e-3``.

Bootstrap failures met while moving the cut to ``rst``
------------------------------------------------------

- With the sampling switches' bodies on the shared ``vin_s``, the LSB drivers' switch drains sat at
  ground under a body at ``vin`` and conducted about 0.5 mA, and VREF converted as 682. The LSB
  drivers now take ground as their ``vin_s``.
- The charge of ``vg``, dumped into ``cap_bot`` at the cut, lifted the floating boot capacitor, and
  ``cap_top`` reached 4.17 V. M36 now takes ``cap_top`` to VDDA at the kick, and M17 is wider.
- After a sample at 0 V, ``vg`` was only at 0.7 V 1.2 ns after the cut, so the input's up-step
  turned the switch on again and the bootstrap latched back into tracking. M18 now takes
  ``cap_bot`` and ``vg`` to ground 0.3 ns after the kick.
- A strong keeper (M23) undid the kick, and ``vg`` reached only 1.39 V at VREF. The kick
  capacitor is 60 fF and the keeper a weak W/L 0.42/0.3.
- Tracking began while the top-plate switches were still closing, and ``dac_top`` reached 1.86 V
  at ss_cold. Tracking now waits for ``rst_late``, about 10 ns after the switches' gate (16 ns
  after ``rst`` since the change in the next note).

Device voltages at the cut
--------------------------

After a sample near VREF the kicked ``pgate`` stayed near 3 V while M18 took ``cap_bot`` to ground,
which put 2.56 V across M21 and M22 for about 0.5 ns (``stress`` at tt, 0.764 V over the supply).
We tried, in order, with ``stress`` at tt:

- M46, a PMOS from ``pgate`` gated by ``vg``, in series with M47 to VDDA, which is open while
  tracking so the kick that starts tracking is not undone. ``pgate`` now falls with ``vg``. At
  W = 2 it still stood 0.9 V over the lagging ``vg``, and the figure was 0.346 V.
- M46 and M47 at W = 4 and M22 at W = 3. No device of the cut was left in the ten worst. The worst
  was ``rst_late`` at -0.27 V when tracking starts (0.269 V).
- ``rst_late`` undershot because the fall of ``rst_e`` pulls it down through M43 and M44 while the
  NMOS load M45 is depleted. M45 as a PMOS to VDDA removed the undershoot, but ``rst_late`` then
  rose to 1.99 V at the cut.
- M45 and a second load M48 to ground, both W/L 4/2, with M43 at L = 2 and M44 at W = 2. One load
  is inverted at either end of the swing. ``rst_late`` now stays between -0.04 and 1.82 V, and
  tracking starts 16.4 ns after ``rst`` rises instead of 9.0 ns. Every device of ``sar_boot`` was
  then within 0.09 V of the supply at tt, and the drivers set the figure (0.192 V).

Two stack nodes of ``sar_drv`` floated past a rail when ``drive`` or ``hold`` switched (``pn`` at
-0.27 V, ``nn`` at 2.01 V). Each stack now has the device gated by ``b`` next to the rail, so the
node between is never left floating at a rail. The driver keeps its 13 devices. The same order in
the ``trk_b`` stack of ``sar_boot`` (``rst_late`` next to ground) removed ``trk_n`` at 2.21 V
across M8 at ff_hot.

With M46 and M47 gated by ``track``, ``convert`` at ff_hot failed (VREF read as 704). When
tracking starts ``vg`` is low, so M46 is on and its node loads ``pgate``, and the kick took
``pgate`` only to 0.78 V. M22 then stayed on against M20 and ``vg`` stopped near 0.3 V. M47 is
now gated by ``rst_d``, open well before the kick, and C1 is about 80 fF. Every code of ``convert``
is then within 1 LSB at ff_hot and ss_cold, and the cut lag is 0.99 ns at ff_hot and 1.72 ns at
ss_cold. The sampling error at ss_cold rose from 0.09 to 0.20 LSB.

After the second attempt a plate held at a rail is pushed about 0.19 V past it through the top
plate when a large group of plates switches, which puts 1.99 V across M2 and M3 of the drivers
(0.192 V over the supply at tt, 0.233 V at ff_hot). The larger C1 also brought the cut back into the
ten worst (M18 at 1.996 V at tt, M47 at 0.21 V over the supply at ff_hot). M2 at W = 1.68 and M3 at
W/L 0.84/0.15, with the gate stacks at L = 0.6 to slow the switching plates, gave 0.203 V and were
dropped.

Third attempt
~~~~~~~~~~~~~

Each variant ran in a copy of ``stress`` cut to one conversion, with the input at VREF until 1 ns
after the sampling instant, so that the cut and the second trial (the worst events of the full
bench) fall in 2.7 us. That copy read 0.194 V over the supply at tt for the landed cells, against
0.196 V from the full bench. It ran outside CI, at tt unless a corner is named. Each run was also
checked for ``vg`` while tracking an input at VREF (3.49 V at tt and 3.75 V at ff_hot as landed).

The drivers. When eight plates fall together, the plates held at ground sink a share of their
current, about the fraction of the array that switches (0.2) times the falling current. The held
plate's M3 is in its linear region at full gate drive and the falling plate's in saturation, so the
push past the rail is about that fraction times half the gate overdrive, whatever the size of M3. A
gate that rises more slowly than the plate falls lowers the falling current and leaves the held
plate at full drive. A bench of 31 drivers on 30 fF units showed it (0.119 V below ground as
landed, 0.021 V with M3 at W = 1.5 and the two devices of its gate's pull-up at L = 2).

- A long M9 (L = 2 to 8) or M10 (L = 1 to 4), both gated by ``b``, slowed the gates, but the edges of
  ``b`` pushed the stack nodes past the rails through the long gates (``pn`` at 3.3 V with L = 2,
  ``nn`` at 2.0 V with L = 1).
- A long M8, gated by the steady ``drive``, or a long series device with its gate on a rail, put
  ``pg`` 0.5 to 0.8 V above VDDA when ``pn`` fell: the channel charge of the long device outweighs
  the small gate node.
- Wider output devices with the same predrivers slow their own gates. M3 at W/L 6/0.3 and M2 at
  W/L 12/0.15 took the drivers out of the ten worst (at most 1.879 V at tt), and M3 at 3/0.3 with
  M2 at 6/0.15 gave 1.926 V. These have about 14 and 7 times the gate area of M2 and M3 as landed,
  charged on every switching.

The cut. Before M18 closes, the kick of ``pgate`` lifts ``cap_top`` and ``cap_bot`` together by
about 0.2 V (``cap_bot`` at 1.996 V for an input at 1.8 V). Once ``vg`` is low, ``pgate`` empties
through M46 and M47 and lifts ``pclamp`` to 1.99 V, so M47 sees that from its grounded gate. While
tracking, ``pclamp`` floats at about 1.6 V against a ``vg`` of 3.49 V (M46 at 1.97 V).

- A 100 fF MIM capacitor from ``cap_bot`` to ground took M18 out of the ten worst and M21 and M22
  down to 1.906 V. M46 and M47 at W = 6, and M34 and M35 swapped so that the node between them no
  longer floats below ground after the cut, took M47 to 1.933 V and M34 to below 1.88 V.
- With those, M47 at W = 8 and a keeper on ``pclamp`` (PMOS W/L 0.42/2 with its gate on ground, or an
  NMOS gated by ``vg`` with its body on VDDA), and the wider drivers, the short bench read 0.099 to
  0.100 V over the supply at tt and 0.089 V at ss_cold, which meets the row. At ff_hot the same cells read
  0.104 to 0.105 V, but ``vg`` tracked at only 1.67 V: the bootstrap was lost.
- At ff_hot, M46 and M47 at W = 6, or the NMOS keeper alone, lose the bootstrap in the same way:
  the extra load on ``pgate``, or the pull of the keeper, through M46 weakens the kick that starts tracking. The 100 fF on
  ``cap_bot``, M47 at W = 8, the swapped M34 and M35 and the wider drivers alone each keep it.

No variant both met the row at every corner and kept the bootstrap at ff_hot, so none was landed.
The cells stay as after the second attempt and the row stays on the pending list with 0.196 V at tt
and 0.233 V at ff_hot. A fix needs a kick at the start of tracking with margin at ff_hot, for
example a kick capacitor of its own for each edge, before ``pclamp`` can be held. The small kick
margin at ff_hot is itself a risk for the trim procedure and the model, which will run ``convert``
there.

``dac_top`` below ground after a sample near VREF
-------------------------------------------------

For an input near VREF the first trial puts ``dac_top`` within about 0.05 V of ground, and in the
first cut the plates that go to ground moved before those that stay at VREF, so ``dac_top`` dipped
to -0.195 V at ff_hot. With the drivers waiting for ``hold`` the dip is set by the cut itself: once
the top-plate switch is open, the plates, ``vin_s`` and ``dac_top`` float together, and the falling
``vg`` pulls them down through the gate capacitance of the 33 sampling switches. ``convert`` and
``track`` read 0.054 V below ground at ss_cold on the drawn array. A 35 to 60 fF cancelling
capacitor from the kick to ``vin_s`` slowed the cut and was dropped.

The cut lowers the floating plates and ``dac_top`` by about 0.15 V, but that shift is undone once
the plates are driven. The dip below ground is a race in the first trial: the plates that fall to
ground outran those that return to VREF, whose weak HVT PMOS must also recover the 0.15 V. M3 of
``sar_drv`` at L = 0.3 slows the falling plates, and ``dac_top`` now reaches 0.0114 V below ground
in ``convert`` and 0.0083 V in ``track`` at ss_cold.

Crossings
---------

Every block's short benches ran at five crossings of the supply, temperature and passive ranges,
and ``convert`` at fast and hot with a 1.62 V supply. No block stopped working, and the rows that
missed there miss at the corners too. The Crossings note has the table.

Top-plate switch leaking near ground
------------------------------------

The LVT ``dac_top`` switch of W/L 8/0.15 conducted once the first trial took ``dac_top`` near
ground. With ``dac_top`` held at the first trial's lowest level (VDDA/2 - 0.47 VREF - 0.05 V) for
one period, ``topsw_leak`` measured 3.4 nA and 1.5 LSB of lost charge at ff_hot. The top and ref
switches are now standard-Vt NMOS, and the same bench gives 15 pA and 0.007 LSB at ff_hot. The
switch is about 4 kOhm at ``vmid`` at ss_cold, so the tracking loop through 1.1 pF still settles
in a few nanoseconds.

Injection of a wide standard-Vt switch
--------------------------------------

The first standard-Vt switch was W = 40 um, sized for the same on-resistance as the LVT one at
ss_cold. Its channel charge moved ``dac_top`` by 20 to 27 mV when ``rst`` fell, and the matching
switch on ``cmp_ref`` missed it by 3 % at tt and 7 % at ff_hot, because ``dac_top`` sees the plates
through the 1 kOhm source while ``cmp_ref`` sees only its hold capacitor. ``track`` read 0.45 LSB
of sampling error at tt and 1.14 LSB at ff_hot. At W = 20 um the step is 7 to 15 mV, and the
``cmp_ref`` switch was set to W = 8.1 um from scratch runs of ``track`` at tt, ss_cold and ff_hot.

Floating gate of the top-plate switches
---------------------------------------

The gate ``rst_d`` of the top-plate switches is charged to VDDA when ``rst`` rises, and then floats
on C5 to ``vmid`` for the rest of the tracking, because M13, M14 and M19 are all open. Only leakage
acts on it: the drain of M7 towards ground against the open pull-ups behind M6, and the junctions on
the node. M14 drives the gate whenever ``smp`` is low, so only the tracking of a conversion counts.

``topsw_float`` runs ``sar_topsw`` alone with an ideal ``vmid`` at VDDA/2 and 1.1 pF on ``dac_top``,
and holds ``rst`` and ``smp`` high for 16.667 us, ten times the tracking of two periods at 1.2 MHz.
It reads the gate drive (``rst_d`` less ``vmid``) and the resistance of M1 (from its gds,
with ``dac_top`` at ``vmid``) after 1.667 us and 1 ns before ``rst`` falls. ``signoff sim`` gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Drive at 1.667 us
     - Drive at 16.667 us
     - Vth of M1
     - Resistance at 1.667 us
     - Resistance at 16.667 us
     - Ratio
   * - tt
     - 0.9204 V
     - 0.9199 V
     - 0.852 V
     - 303.0 Ohm
     - 304.6 Ohm
     - 1.005
   * - ss_cold
     - 0.8258 V
     - 0.8258 V
     - 0.898 V
     - 2535 Ohm
     - 2540 Ohm
     - 1.002
   * - ff_hot
     - 0.9967 V
     - 0.9898 V
     - 0.799 V
     - 147.7 Ohm
     - 152.6 Ohm
     - 1.033

The rise of ``rst`` leaves the gate 7 to 20 mV above VDDA after 1.667 us. At ff_hot the pull-ups out-leak M7, and
the gate comes to rest 0.2 mV below VDDA and stays there, so the 3.3 % at ff_hot is that excess
charge bleeding off, not a droop. The gate falls further at the other corners. At ss_cold M1
conducts below its threshold (the drive is 72 mV short of it), so its resistance rises by about 2 %
for every millivolt lost, against about 1 % at tt.

Longer trackings ran through the same bench with ``--at track=...``. The resistance ratio was:

.. list-table::
   :header-rows: 1

   * - Tracking
     - tt
     - ss_cold
     - ff_hot
   * - 0.1 ms
     - 1.031
     - 1.009
     - 1.033
   * - 1 ms
     - 1.198
     - 1.095
     - 1.033
   * - 20 ms
     - 1.373
     - 6.01
     - 1.035

At tt the gate falls by about 32 mV/ms at first and settles about 10 mV below VDDA. At ss_cold it
falls by about 4.3 mV/ms and has not stopped after 20 ms. After 0.9 s it rests at a drive of
0.539 V, where the switch is open. At tt the ratio passes 1.1 between 0.3 ms (1.082) and 0.5 ms
(1.123) of tracking, so the gate alone would allow a clock down to about 7 kHz.

We left ``sar_topsw`` as it is. The datasheet gives only the 1.2 MHz clock, so the longest tracking
is two periods (1.667 us), and the row ``topsw_float_ron`` holds the ratio at ten times that below 1.1
at every corner. A slower clock is not offered: the charge held on ``dac_top`` leaks through the open
switch for ten periods of every conversion (``topsw_leak`` reads 14.6 pA at ff_hot, 0.0066 LSB over one
period at 1.2 MHz), and no conversion was run at a slower clock. A mode that tracks for longer than
about 0.3 ms would also need a keeper on ``rst_d`` or a bound on the tracking in the controller.

Ringing on a held node's current
--------------------------------

``topsw_leak`` first integrated the current of the source that holds ``dac_top``. The trapezoidal
rule rang on that current by +-2.5 uA from one time point to the next, so the integral was noise
and disagreed with the average. The deck now uses gear integration and a lower abstol, and the
integral and the average agree.

``vmid`` pulled by mirror mismatch
----------------------------------

With the kit's mismatch on, ``vmid`` landed up to 71 mV from VDDA/2 at tt and 186 mV at ss_cold
(``vmid``, 8 samples), against 50 mV. The follower copies the divider node ``center`` within a
few millivolts, and ``center`` absorbs the difference between the source current of M6 and the
sink current of M9 (19.7 nA against 13.2 nA in one tt sample). The standard-Vt divider draws only
0.2 nA at ss_cold, so it moved by tens of millivolts. Four times larger mirrors alone still gave
152 mV at ss_cold. The divider is now eleven LVT PMOS of W/L 0.42/8 in series on each side (4 to
48 nA over the corners), and the mirror and sink devices have 4 to 16 times their former area at the
same W/L. The worst of 8 samples is now 12.2 mV at every corner and at both supply crossings, and
the cell draws 49 to 96 nA. A current-steering pair on ``center`` was tried and dropped, because its
own offset was 17 to 30 mV.

Comparator offset with mismatch
-------------------------------

``cmp_offset`` gives an input offset sigma of 6.6 mV at tt, 3.9 mV at ss_cold and 10 mV at ff_hot
(8 samples), about 2 to 6 LSB. The nominal offset is below 0.02 mV. The latch's input pair,
divided by the low gain of the triode-loaded preamplifier, dominates. An offset shifts every code
alike and costs no linearity, so the row is printed for the model and the datasheet. A part's offset
stays uncorrected until a larger preamplifier gain or an offset trim is designed.

Benches that weigh the array
----------------------------

Three effects of the comparator moved the first weights, and ``weights`` now avoids each:

- The comparator couples ``dac_top`` into ``cmp_ref`` by about 4 %, so weighing ``dac_top`` against
  ``cmp_ref`` put the gain 2.5 % high. Units are weighed at ``dac_top`` alone.
- The comparator's input capacitance depends on the sign of its input, so units stepped on one side
  of ``vmid`` read 0.34 % light. Every unit step crosses ``vmid``.
- A run that starts with ``smp`` high leaves the bootstrap capacitor uncharged. The bench starts with
  ``smp`` low.

Reading the sampled charge
--------------------------

``track`` first read the sampled input as plate minus ``dac_top`` plus ``cmp_ref`` 5 ns after the
sampling instant. Once ``sar_boot`` cut the plates about 1 ns after the instant, the plates were
still recovering from the top-plate switch's injection when they were cut, and that reading gave
450 to 560 LSB (plates already driven) and then 1.2 to 1.6 LSB (plates still dipped). The charge on
the floating ``dac_top`` is now read over the short window between the switch's gate falling and
the kick of the cut, where ``dac_top`` follows the plates by 1/k with k = Ctot/Cs, and the input is
plate minus k (``dac_top`` - ``cmp_ref``). Each step first gave its own k, but the down step's
window became too short after the second attempt at the cut, and its k of 1.22 against 1.13 read
1.1 LSB at ff_hot. k belongs to the array, so it is now fitted to both steps at once (1.11 to 1.13),
and the error is 0.05 to 0.30 LSB over the corners. The same reading also showed that the ``cmp_ref``
switch had to be narrowed from 8.1 to 7.6 um once the array was extracted, because ``dac_top``
carries more capacitance than the schematic estimate.

With the two-step cut, ``cut`` rises 0.2 ns after the gate is down at ff_hot, and the window was too
short to fit k: 1.19 against 1.14, which read 0.50 LSB at ff_hot (``track``). The second reading is
now taken at the start of the cut's second step (``boost_b`` rising). Until then the plates either
still track or take the first step's kick together, so ``dac_top`` follows them by the same 1/k, and
the same run read 0.14 LSB with k at 1.14.

LSB weights skewed by the trim tracks
-------------------------------------

The first block runs for the model showed that the LSB capacitors of the extracted array were not
binary. At tt and trim code 8, ``weights`` read bit 0 to bit 4 as 1.22, 2.41, 4.28, 8.29 and 14.93
LSB, so at the middle of every 32-code segment (from x01111 to x10000) the DAC fell by 1.3 LSB: a
missing code 32 times over, which the 32-code boundaries, the eight DC levels and the MSB INL
never showed. A run of the bare extracted array with ideal plate sources gave the same ratios, and
a linear solve of its capacitances reproduced them.

The cause was the layout. Every core plate leaves on a met2 track beside the tracks of the slots
above and below it in its column, all the way out of the array, and neighbouring tracks couple by
about 4.6 fF. Trim units were spread through the core, so LSB tracks ran beside trim tracks. A trim
plate that is out sits on ``dac_lsb``, so the coupling added 9 to 27 fF from the LSB plates to
``dac_lsb``, far more in proportion on the small bits.

- The trim units now stand in columns of their own: bt3 fills column 0 between the bridge (which
  has no track) and the grounded centre, and bt0, bt1 and bt2 stand in column 4 above row 0 and its
  mirror, between the LSB dummy (on VSS) and a dummy that takes the place of an MSB unit at (4, 5).
  That MSB unit moved to (4, 6) in the outer row. The largest coupling from an LSB plate to a trim
  plate is now 1.1 fF, and ``weights`` reads 1.01, 2.00, 4.01, 8.04 and 16.06 LSB at tt.
- Without the dummy at (4, 5), the track of MSB unit 21 ran beside that of bt0 and took 10 fF to
  ``dac_lsb``, so its boundary step read 1.43 LSB.
- The bridge was sized again on the new parasitic (``LSB_FIT_FF`` of 33 fF in ``sar_dac.py``, where
  the old fit of -1 fF had absorbed the coupling), and its length is held to 10.68 um so that the
  bar keeps the MiM spacing (1.34 um) to the outer dummy ring. Magic's DRC found that spacing at
  10.72 um.

The model's row ``model_dnl`` (0.5 LSB, the budget's boundary residue and weight error) now covers
this at every corner, and the planted slip ``lsb_bits_swapped`` shows that it fails when the bits
are drawn out of order.

Uneven trim steps
~~~~~~~~~~~~~~~~~

The trim tracks of column 4 still run side by side, so a pair of trim bits couples to ``dac_lsb``
when one is in and the other out. Grounded met2 between them was tried: it turned the coupling into
about 9 fF to ground on each trim track, which a trim plate sheds when it goes in, so bt0 then moved
the segment the wrong way. One empty track between them only halved the coupling. So the trim code
now moves the LSB segment unevenly. At tt its weight in LSB reads, for codes 0 to 15: 32.27, 32.18,
31.29, 31.87, 31.47, 31.39, 31.18, 31.76, 31.01, 30.92, 30.10, 30.64, 30.28, 30.20, 30.00 and
30.54. The steps are not monotonic, but sorted by weight no two codes lie more than 0.31 LSB apart,
and the range is 2.3 LSB (the plan asked for 3.6). The trim procedure tries every code, so it does
not need a monotonic trim. ``weights`` therefore weighs the segment at every trim code, and the
model takes the bridge ratio of each code from it rather than building it from trim weights.

A layout with short trim tracks, for example the trim units in the outermost core rows with a bus
above the array for the upper ones, would give even steps.

Weighing the LSB side
~~~~~~~~~~~~~~~~~~~~~

- An LSB bit moves ``dac_top`` by little more than a millivolt, about three times the solver's
  tolerance at that level. Each bit is weighed by its ``dac_lsb`` step, with the coupling from
  ``dac_lsb`` to ``dac_top`` taken from the whole segment's steps.
- The trim plates were first weighed by switching them with ``dac_lsb`` high. That leaves
  ``dac_lsb`` about 0.1 V below ground once the LSB plates fall, where its off reset switch leaks
  about 1.4 mV in 100 ns. The segment is now weighed at each code with the trim code set while the
  LSB plates are low, and the trim plate weights are no longer read.
- Steps of MSB units read at ``dac_lsb`` carry each unit's own coupling to ``dac_lsb`` (1.8 fF for
  bm2), so the bridge ratio of each code is taken from the segment's weight, not from unit steps.

Level-driven bootstrap
----------------------

The edge-kicked bootstrap stalled part way in 3 of 40 trackings at ff_hot (Vgs 0.52, 0.77 and
-0.43 V), because the loop of ``pgate`` and ``vg`` could settle at a partial level, and it tracked
in reset from whatever state the supply ramp left. ``sar_boot`` is now the bootstrap of Abo and
Gray ("A 1.5-V, 10-bit, 14.3-MS/s CMOS Pipeline Analog-to-Digital Converter", the bootstrapped
switch): every node is set by the levels of ``track`` and ``cut``.

- While the switch is open, M18 holds ``cap_bot`` at ground and M21 charges ``cap_top`` to VDDA, so
  the 4.1 pF boost capacitor (six PMOS capacitors) holds VDDA.
- While tracking, a transmission gate on ``track`` (M19, M49) puts ``vin`` on ``cap_bot``, and
  M20 puts ``cap_top`` on ``vg``. Its gate ``xg`` follows ``cap_bot`` through a second
  transmission gate (M23, M34), so it is exactly VDDA below ``cap_top`` and no node steers its own
  switch.
- At the cut, M18 grounds ``cap_bot``, M22 takes ``xg`` to VDDA and ``vg`` falls through M35 and
  M36. ``hold`` and the grounding of ``vin_s`` follow ``vg`` as before.

Since the input gate is a level-controlled transmission gate, the input never sees M18, and the
boost capacitor's bottom plate is charged from ``vin`` through 1 kOhm at the start of tracking.
M20 is narrow (W = 0.84) so that ``vg`` takes its charge over about 4 ns. With M20 at W = 4,
``vin`` sagged through its source resistor and ``cap_bot`` and ``xg`` went to -0.51 V at the start
of tracking after a sample at VREF. At W = 0.84 they stay above -0.1 V.

With four capacitors (2.7 pF) the smallest Vgs at a sampling instant was 91.0 % of the supply at
ff_hot. With six, ``signoff sim`` of ``convert`` gave 93.6 % at tt, 93.5 % at ss_cold and 92.7 % at
ff_hot, every code exact, and a cut lag of 1.35, 1.83 and 1.10 ns. The row ``convert_min_vgs``
holds the figure at 90 %, and ``track``, ``hold``, ``stress``, ``power``, ``power_up``,
``boundary`` and ``weights`` print it for their own trackings.

A skewed inverter that held M18 on for 2 ns after tracking starts (an NMOS of L = 8 um) kicked its
output to -0.56 V when ``track`` fell, through the channel charge of the long device. It was
dropped with the input transmission gate.

The kit's well diodes in ngspice
--------------------------------

With ``sky130_fd_pr__model__parasitic__diode_pw2dn`` on ``vin_s`` and on the boost capacitor's
bottom plate, ``stress`` at tt stopped with "Timestep too small" at 20.4186 us, with ``vin`` at
1.8 V, so both wells sat at zero bias against the deep n-well. Removing one diode or another moved
the failure, and ``method=gear``, a 100 Ohm well resistance and the sparse solver all failed at the
same point.

The cause is in the model as the combined library gives it. Its series resistance is
``rs = 900e-12`` per unit area, where the kit's ngspice parasitics file has 900, and with areas in
square micrometres, as the layout gives them, an area of 24 gives 3.75e-11 Ohm. The diode's internal
node then carries a conductance of 2.7e10 S, and the current through it is resolved in steps of about
2^-17 A: an operating point read exactly 0 A at 0.3 and 0.6 V forward bias and 22.9 uA at 0.7 V.

The netlist therefore uses the kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor``
from its ngspice parasitics folder, which is the same diode with ``rs = 0``. signoff's ``[spice]``
include loads it, and ``spice/wells.spice`` wraps it as a subcircuit (signoff turns every kit
device line into a subcircuit call) and sets its two junction multipliers from the combined
library's own parameters, ``sw_pw_dnw_cj / 3.8945e-4`` and ``sw_func_pw_dnw_cj``, so corners and
mismatch follow the combined library. Dropping ``rs`` costs about 37 uV at 1 uA. The deep n-well to
substrate diodes use the combined library's ``ps2dn`` as it is: they sit between ``vdda`` and ground,
so they are never near zero bias once the supply is up, and ``power_up`` ran cleanly with them. The
ideal capacitors that stood in for the wells are gone. Each diode carries the area and perimeter of
the well that the layout will draw, given beside it in the schematic.

Device voltages with the level-driven bootstrap
-----------------------------------------------

Fourth attempt. The reviewers expected the classic bootstrap to keep every terminal pair within
VDDA by construction. It does so for every device but the cascode of the gate reset (M35, the
Abo-Gray M7). At the cut its drain is at ``vin`` plus about 0.93 VDDA, and as M36 pulls its source
down it conducts with its source no higher than VDDA less a threshold, so it sees ``vin`` plus a
threshold and more: 2.84 V at tt after a sample at VREF (``stress``, 1.04 V over the supply). Every
other device of ``sar_boot`` stays within the supply plus 0.1 V, and the drivers are unchanged at
1.9993 V.

Fifth attempt, outside CI at tt. The cut was split in two steps: M18 first grounds ``cap_bot`` with
M20 still on, so that ``vg`` follows ``cap_top`` down to about VDDA, and only then (a delayed
``cut2``) M36 discharges ``vg``. The input was opened by the new transmission gate first, so the
input is not loaded. ``vg`` cannot follow ``cap_bot`` within 0.1 V through M20, since it carries
about 200 fF, so the bodies of the reset devices on ``cap_bot`` saw 2.63 V and M20 2.28 V
(``stress``, 0.83 V over the supply). Keeping the lag under 0.1 V needs M20 about 20 um wide, or
``cap_bot`` falling over about 3 ns, which puts the cut lag past 2.5 ns at ss_cold. It was not
landed.

The bound on M35 needs a floating-domain control that takes ``xg`` to ``cap_top`` at the cut, so that
``vg`` can be emptied into ``cap_bot`` before it is grounded. Every such control found needs either
a second bootstrapped node or a regenerative loop in the floating domain, so it is left for the
drawing of ``sar_boot``. The row stays on the pending list with 1.04 V over the supply at tt.

Two-step cut
~~~~~~~~~~~~

Sixth attempt, landed. The boost capacitor now carries ``vg`` down to VDDA before the cascoded reset
takes it to ground, and each step is timed by a level in ``sar_boot``:

- ``track`` falls 0.56 ns after ``rst`` at tt (0.80 ns at ss_cold), 0.27 to 0.40 ns after the gate of
  the top-plate switches is down to a tenth of the supply. The ``rst`` replica's second inverter
  (M41) was widened for this.
- Step 1, at once: ``load`` falls, so the input gate (M19, M49) opens and M18 grounds ``cap_bot``.
  ``xg`` still follows ``cap_bot`` and M37 still holds ``vg_cas`` at VDDA, so ``vg`` follows
  ``cap_top`` down to VDDA through M20 and M35 sees ``vin`` at most.
- Step 2, when ``trk_d`` has fallen through M61 and C7: ``boost`` falls, M22 takes ``xg`` to VDDA,
  M37 lets go and M36 takes ``vg`` to ground through M35. The well of the input switch (``vin_w``)
  is grounded here.
- At the start of tracking ``boost`` rises first, so ``vg`` takes its charge from ``cap_top`` while M18
  still holds ``cap_bot`` at ground, and ``load`` follows about 1.5 ns later (M60). M37 closes only
  with ``trk_d``, once ``vg`` is up, so the well of M35 never rises above ``vg``.

``boot`` runs the cell with its 33 sampling drivers and prints each step. ``signoff sim`` at the
three corners gave (times from ``rst`` falling, after a sample at 0.1 V over VREF):

.. list-table::
   :header-rows: 1

   * - Corner
     - Top-plate gate down
     - ``track`` falls
     - ``vg`` at VDDA
     - Step 2
     - ``vg`` below 0.2 VDDA
   * - tt
     - 0.29 ns
     - 0.56 ns
     - 0.89 ns
     - 0.97 ns
     - 1.44 ns
   * - ss_cold
     - 0.41 ns
     - 0.80 ns
     - 1.23 ns
     - 1.47 ns
     - 2.08 ns
   * - ff_hot
     - 0.24 ns
     - 0.44 ns
     - 0.71 ns
     - 0.74 ns
     - 1.13 ns

The cut lag stays under the 2.5 ns of ``convert_cut_lag``. At ff_hot step 2 starts only 0.03 ns
after ``vg`` is within 0.1 V of VDDA, which is the least margin of the cell, and M35 still stays
inside the supply there. Failures met on the way:

- M20 at W = 0.84 let ``vg`` lag ``cap_top`` by 0.84 V in step 1, forward-biasing its drain into its
  n-well. At W = 14 and M18 at W = 6 (``cap_bot`` falls in about 0.3 ns) the lag is 0.25 V at most.
- A wide M20 turned on at once pulled ``cap_bot`` to -0.14 V at the start of tracking. The slow rise
  of ``boost`` (M72, with C8 to keep it stiff against the edges of ``xg``) and a wider M21, which
  brings part of the charge of ``vg`` from the supply, hold it near ground. A longer M70 did not
  help, because M72 sharpened its edge again, and C8 at 30 fF made ``boost`` so slow that ``load``
  came first.
- M37 on ``boost_b`` raised the well of M35 to VDDA while ``vg`` was still low at the start of
  tracking (0.53 V forward). It is now on ``trk_d``.
- The ``clamp`` well of M25 sat 0.7 V above ``vg`` at every cut, because M25 conducts only once
  ``vg`` is a threshold below its gate and M24 holds ``clamp`` at VDDA until then, whatever the
  width of M25. M25 now sits in the p-well of M35, whose ``vg_cas`` falls ahead of ``vg`` at the cut,
  so neither of its n+ regions is forward-biased, and the ``clamp`` well is gone.
- Once step 1 opened the input switch for inputs near VREF, an input falling after the sampling
  instant went up to 0.87 V below the well of M32 (ss_cold), which stayed on ``vin_s`` until ``hold``
  let M33 ground it. The well is now its own node, ``vin_w``, which follows ``vin_s`` through a
  transmission gate while tracking and is grounded by M78 at step 2. The remaining 0.38 V at ss_cold
  is the input's fall between the end of step 1 and step 2, and a shorter C7 delay took the margin of
  step 2 at ff_hot to zero.
- With M35 and M36 at W = 4 the fall of ``vg`` kicked the plates 0.15 V further below an input at
  -0.1 V. They stay at W = 2.

In ``stress``, which now also steps to 0.1 V beyond each rail, the largest terminal pair of
``sar_boot`` is 0.14 V over the supply at tt and ss_cold and 0.16 V at ff_hot, against 1.04 V before.
It comes from the inputs beyond the rails: a device between ``vin`` and a node held at a rail sees
exactly VDDA + 0.1 V, and the coupling of the cut or of the input's own step adds a few tens of
millivolts. The row ``device_voltage`` still misses, at 0.23 V over the supply at every corner, in
the drivers (below).

Plate drivers
~~~~~~~~~~~~~

A plate held at a rail is pushed past it through the top plate when a group of plates switches while
``dac_top`` floats. The worst case was at the start of a conversion: the controller sets the trial
code on the same edge as ``rst``, the bits reached the drivers before the top-plate switches had
closed, and the sample-only plate was pushed 0.32 V below ground (``stress``, tt). The driver bits now
pass through the kit's ``clkdlybuf4s50_1`` in place of ``buf_2``, and that push fell to 0.23 V. The
trial code was also moved to the period after ``rst`` rose, while the drivers have let go of the
plates. That removed the push but toggled ``b`` while ``hold`` is high, which floated the stack node
``nn`` of every driver to 0.36 V over VDDA and pushed ``dac_lsb`` 0.38 V below ground, so it was not
kept.

Slower switching plates were tried again on a bench of 31 drivers on 30 fF units around a floating
top plate, then in ``stress`` and ``track`` at tt:

- Predrivers limited by a long device gated by ``b`` (M9 at L = 4 to 8, M10 at L = 2 to 4) with 20 fF
  MIM capacitors on ``pg`` and ``ng``, M2 at W = 1.5 and M3 at W/L 1/0.15 pushed the held plates by 43
  to 62 mV on the bench. In the macro, the slow turn-on of M3 left the plates that stay at ground
  floating in the first trial while the others rose, and ``dac_top`` reached 2.16 V in ``track``
  (row ``track_top_rails``). The capacitors added 0.44 uW of analog power, and the stack nodes between
  the long devices and the steady ones read 7 to 14 V, which the third attempt also met.
- M3 at W/L 0.8/0.3 alone (before the delay buffers) took the worst junction from 0.32 to 0.29 V,
  but ``dac_top`` fell 0.044 V below ground after a sample near VREF in ``track`` (row
  ``track_top_below_vss``, 0.05 V), and 0.072 V at W/L 1/0.3.

None was landed. The drivers keep their sizes, and ``device_voltage`` stays on the pending list with
these figures. A driver whose output devices turn on slowly but without leaving a plate floating in
the first trial, for example by taking every plate of the first trial from ``vin_s`` with the
sampling switch still on, is what remains to be tried.

Junctions by polarity
~~~~~~~~~~~~~~~~~~~~~

``stress`` now checks every junction by its polarity: n+ regions against their p-well or the
substrate, p+ regions against their n-well, and every isolated p-well against its deep n-well, over
the same steps. The row ``junction_forward`` holds the worst at 0.3 V. With the delay buffers it is
met at tt (0.26 V, plates below ``vin_s`` as tracking starts) and missed at ss_cold (0.38 V, the drain
of M32 at the cut, above) and ff_hot (0.30 V, plates below ``vin_s`` as tracking starts), so it is on
the pending list with those figures.

First code after power-up
-------------------------

``smp`` was ``rst`` through two kit delay cells, so the part tracked through ``sar_boot`` in reset
while the supplies and ``vmid`` were still rising, and the first code was wrong (606 against 682 at
tt in the review's run). ``smp`` is now a register of the controller, low in reset, rising with
``rst`` and falling one clock edge after the sampling instant. ``sar_boot`` still starts tracking
from its own delayed copy of ``rst``, so ``smp`` reaching mid-supply 10 ps before ``rst`` (both
leave the controller on the same edge) is harmless.

- With the controller in reset from about 2 ns, the kit buffers leave ``rst`` at 0.03 to 0.08 V
  until the logic supply passes about 0.55 V at tt, because they cannot hold their outputs
  against the leakage of their loads. Nothing analog works at that supply, so ``power_up`` checks
  ``rst`` only once VDDD is at least half the supply, and ``smp`` over the whole reset.
- After a 10 us ramp ``vmid`` hardly moves for another 10 us at tt and about 15 us at ss_cold while
  the bias mirror starts, and the follower then comes within 50 mV of VDDA/2 about 36 us after the
  supplies are up. The reset time is therefore 100 us after the supplies are up, and ``vmid`` was
  within 13 to 23 mV of VDDA/2 at the release at the three corners.
- A comment line in the d_cosim wrapper that began with the word "Verilator" was read as a
  Verilator pragma and stopped the build. Comments in the RTL must not begin with that word.

Input-dependent sampling instant at ss_cold
-------------------------------------------

``sampling_distortion`` runs the front end with ``sar_vmid``: 32 coherent samples of a -0.5 dBFS,
46.875 kHz sine through 1 kOhm, read through an ideal charge amplifier that holds ``dac_top`` at
the held ``cmp_ref`` as the end of a conversion does. Reading ``dac_top`` directly was not linear
enough (h2 -68 dB at tt, a static square term), and the plates take the sample's own code between
samples, which matters (-77.9 dB at ss_cold with the plates held at code 512 instead).

With the edge-kicked bootstrap the bench read THD -70.8 dB at ss_cold, against -99.3 dB at tt and
-103.7 dB at ff_hot, and -71.0 dB at ss_cold with the level-driven one and the old top-plate switches. The effective sampling
instant lags 7.3 ns plus 2.5 ns/V. Split along the tracking path from the voltage drops at the
``rst`` fall, the bootstrap and plate switches add under 0.01 ns/V and ``vg`` less ``vin_s`` moves
-0.024 V/V, so neither the boost nor the body effect is the cause. The top-plate switch adds 4.6 ns
plus 2.35 ns/V. At ss_cold its gate drive is only VDDA less ``vmid``, 0.81 V against a threshold
near 0.6 V, and the charge that the plates throw into ``vmid`` when tracking starts leaves
``vmid`` 21 mV/V off at the instant, which the slow follower cannot restore within two periods. With
an ideal ``vmid`` the same bench reads -100.7 dB.

A PMOS half of W = 20 um beside the top-plate switch (and 7.6 um beside the ``cmp_ref`` switch, on
``rst_b``) gave -71.2 dB: at ss_cold a PMOS at mid-rail is off as well. A wider switch injects more
charge than the ``cmp_ref`` switch can match (see "Injection of a wide standard-Vt switch"), and an
LVT one leaks at ff_hot.

The switches' gate now floats while tracking and follows ``vmid``. ``rst_d`` is charged to VDDA
when ``rst`` rises, and with ``smp`` high M13 lets go of it some 5 ns later, and a 300 fF capacitor (C5) from
``rst_d`` to ``vmid`` carries the step that the start of tracking puts on ``vmid`` onto the gate, so
the gate drive stays near VDDA less the ``vmid`` from before the step. With an ideal
capacitor and an ideal timing source, the bench read -76.6 dB with 100 fF, -87.5 dB with 300 fF,
and failed with 1 pF, whose charging outlasted the delay. With the cells as landed, ``signoff sim``
of ``sampling_distortion`` reads -107.4 dB at tt, -82.4 dB at ss_cold (the effective instant lags
7.5 ns plus 0.66 ns/V) and -105.2 dB at ff_hot. The larger ``rst`` buffers and capacitors raise
the analog power at tt from 2.01 to 2.32 uW (``power``).

- With the pull-up and the capacitor first at W = 4, ``rst_d`` rose over about 4 ns, the top-plate
  switch closed late after the code change at ``rst``, and ``dac_top`` reached 1.816 V at ss_cold in
  ``track`` (0.196 V past the rail against 0.2 V). M6 and M13 at W = 12 bring it back to 1.638 V.
- ``weights`` starts from an operating point with ``rst`` high, where the floating gate has no DC
  path at all, and read a sampling gain of 1.034. M14 now keeps the gate driven whenever ``smp`` is
  low, so the gate floats only in the tracking of a conversion, never in reset or in an operating
  point, where leakage could let it droop.
- The larger gate load of the switches moved their injection, and the ``cmp_ref`` switch is set
  again to W = 7.8 um from ``track`` at the three corners.
- The first inverter of the wider buffer (W = 6 and 3 um) loaded ``rst`` so much that, in
  ``power_up`` at ss_cold, the controller's buffer held ``rst`` at only 0.646 V with the logic
  supply at 0.81 V, under the bench's 80 % of the supply. The buffer is now a taper of three
  inverters from a minimum one, and ``rst`` sees the load it saw before.
- With M13 and M14 both open at the cut, the node between them and M6 floated, and the rise of
  ``rst_b`` lifted it to 2.01 V across M6 at tt (``stress``). M19, on ``rst_c``, ties it to VDDA
  from just before M6 turns off.
- ``sar_boot``'s copy of the ``rst`` buffer follows the new sizes and carries 600 fF (C6) with its
  gate load, twice the load of ``rst_d`` in ``sar_topsw`` as before.

Charge offset of the top-plate switches
---------------------------------------

The whole macro read inputs up to about a quarter LSB above a code edge as the code below, while
the model read them exactly. A whole-macro run at tt, trim code 8, converted 511.1, 511.2, 511.3,
511.4, 259.1 and 259.2 LSB as 510, 510, 511, 511, 258 and 258. In the last trial of 511.1 LSB,
``dac_top`` less ``cmp_ref`` read +0.199 mV where the trial called for -0.159 mV, and every
decision of that run followed the sign of the comparator's input. The offset is therefore in the
held charge, not in the comparator.

We read it in a block run of ``sar_analog``: one DC input is sampled with the comparator clocked and
``rst`` falling 0.6 ns after ``clkc`` rises (as the controller does), the plates are then held at one
trial code, and ``dac_top`` less ``cmp_ref`` is read 3 ns before each decision. The array's own
weights from ``weights`` predict that reading, and the rest, referred to the input, is the offset.
Positive values read low.

.. list-table::
   :header-rows: 1

   * - Input (LSB)
     - Trial code
     - tt
     - ss_cold
     - ff_hot
   * - 31.5
     - 32
     - 0.21
     - 0.23
     - 0.14
   * - 255.5
     - 256
     - 0.17
     - 0.20
     - 0.10
   * - 511.5
     - 512
     - 0.14
     - 0.18
     - 0.05
   * - 767.5
     - 768
     - 0.11
     - 0.16
     - 0.00
   * - 991.5
     - 992
     - 0.12
     - 0.14
     - -0.03

- The ``cmp_ref`` switch sets it. Narrowing M2 of ``sar_topsw`` moved every level alike, by 0.79 LSB
  per um at tt, 0.60 at ss_cold and 1.0 at ff_hot, so the width that cancels the mid-scale offset is
  about 7.6 um at tt, 7.5 um at ss_cold and 7.75 um at ff_hot. No single width keeps every corner and
  level within about 0.17 LSB, against 0.23 LSB as drawn, so M2 stays at 7.8 um.
- The comparator adds a little. With ``rst`` falling 50 ns after ``clkc`` rises, the offset at
  mid-scale was 0.03 LSB lower at tt and 0.065 LSB lower at ff_hot, because the latch reset's
  kickback is still settling at the sampling instant.
- ``track`` did not show it. Its reading of the held input at ``rst_d`` near ground gave +0.03 LSB
  at mid-scale in the same run and still drifted by 0.08 LSB over the next 0.6 ns, since the
  comparator couples the moving ``dac_top`` into ``cmp_ref``. M2 was sized against that reading.

The offset is kept in the model instead. ``benches/sample_offset.py`` is the block run above at
511.5 LSB and trial code 512, cut to one sampling and four decisions. ``benches/model_runs.py`` runs it
with the other block runs, and ``measure/model_params.py`` turns its reading into ``top_offset``, a
step on the frozen ``dac_top`` of the model. ``convert`` prints it referred to the input as
``offset_lsb`` (row ``offset_error``, within 0.45 LSB). The level dependence in the table, about 0.1
LSB from one end of the range to the other, stays outside the model.

With the term in place, ``signoff sim`` of ``convert`` at tt printed ``offset_lsb`` = 0.135, and the
block run gave 0.180 at ss_cold and 0.038 at ff_hot (``model``, whose DNL did not change). At tt the
model then read 511.1, 511.3, 511.4, 259.1 and 259.2 LSB as the transistors did, but 511.2 LSB as
511 where the transistors read 510. Without the term it read four of the six one code high.
