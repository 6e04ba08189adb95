Design notes
============

Each note gives a failure met while building the first cut, its cause and the fix that the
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
``dac_top`` reached 1.81 V at ss_cold and -0.245 V at ff_hot. The driver now waits for a delayed
copy of ``smp`` (a long-channel inverter), and the bottom-plate reset in ``sar_boot`` is slowed,
so the plates move only after ``vg`` is low.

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

The macro holds about 1,250 transistors, 850 of them in the 37 plate drivers, and every time
point costs about 40 ms. Two attempts so far:

- ``reltol=1e-4`` and a 10 ns step limit: the ``convert`` run at tt had not finished after
  20 minutes and was stopped.
- KLU, ``reltol=1e-3`` for this deck alone and a 50 ns step limit: the ten conversions take
  12.7 minutes at tt on an idle machine (17,900 time points), and 15 to 16 minutes a corner in
  the CI run, with exact codes.

The budget of 5 minutes stays open. The next step is a leaner plate driver, since the drivers
hold two thirds of the devices.

``dac_top`` below ground at ff_hot
----------------------------------

Not a failure yet, but the tightest margin of the first cut. When ``smp`` falls after the
conversion at VREF, the first trial puts ``dac_top`` about 0.06 V above ground at ff_hot, and for
a few nanoseconds the plates that go to ground move before those that stay at VREF. ``dac_top``
then dips to -0.195 V (``convert`` at ff_hot), against the project's 0.2 V row. Matching the
delays of the two driver paths would buy margin.

Crossings
---------

``track``, ``boundary`` and ``cmp_noise`` were run once at ff with 85 C and a 1.62 V supply
(``signoff sim ... --corner ff_hot --at vdd=1.62``). Every row held: sampling error 0.107 LSB,
``dac_top`` 0.137 V past a rail, ``vmid`` 19.7 mV off mid-rail, noise 0.274 mV rms, untrimmed
boundary step error 0.186 LSB. Passives against transistors and ``convert`` at the crossings
were not run.
