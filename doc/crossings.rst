Crossings
=========

The sign-off corners pair slow transistors with cold or hot, high-value passives and 3.0 V, and fast
transistors with hot, low-value passives and 3.6 V. The specification's ranges allow other
combinations, so each block's shortest bench runs once at five crossings, and the start-up at
slow supply ramps. The configuration is ``crossings/crossings.toml``, outside ``signoff/`` so that CI
does not run it, and ``make crossings`` runs it (``signoff sim`` on every bench it lists, two cores by
default). Every figure below comes from one such run, ``make crossings CROSSINGS_CORES=5`` on
revision 4be2d4b, with the extracted csa and the other blocks as schematics, on the nominal die (no
mismatch).

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Transistors
     - AVDD (V)
     - Temperature (C)
     - Passives and HBT
   * - slow_cold_high
     - ss
     - 3.6
     - 0
     - wcs
   * - fast_hot_low
     - ff
     - 3.0
     - 70
     - bcs
   * - fast_wcs
     - ff
     - 3.6
     - 70
     - wcs
   * - slow_bcs
     - ss
     - 3.0
     - 0
     - bcs
   * - fast_cold
     - ff
     - 3.6
     - 0
     - bcs

fast_cold is fast_hot at the cold end of the temperature range. It came into the configuration
after the run of 4be2d4b and has not been run, so the tables below have no column for it.

Each figure is held to the sign-off limit of its row. At the four crossings every block still works
and every row is met:

.. list-table:: Block benches at the crossings (extracted csa, nominal die)
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - slow_cold_high
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - Bandgap loop phase margin, deg (bandgap_loop)
     - 55
     - 65.9
     - 69.9
     - 68.5
     - 67.6
   * - V_BG, V (bandgap_loop)
     - 1.1 to 1.3
     - 1.198
     - 1.203
     - 1.199
     - 1.203
   * - CSA loop phase margin, deg (csa_loop)
     - 55
     - 62.8
     - 66.9
     - 62.6
     - 67.0
   * - Shaper loop phase margin, deg (shaper_loop)
     - 55
     - 73.7
     - 67.9
     - 76.4
     - 68.5
   * - 2 fC then 0.5 fC 3 us later, counted (pair)
     - 2
     - 2
     - 2
     - 2
     - 2
   * - Pulse width for 2 fC, us (pair)
     - 0.4 to 1.5
     - 0.70
     - 0.55
     - 0.73
     - 0.53
   * - Self-test hits on rising edges, small and large (selftest_run)
     - 1 each
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - Self-test hits after falling edges (selftest_run)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Self-test charge, small and large step, fC (selftest_run)
     - 0.375 to 0.625, 1.5 to 2.5
     - 0.51, 1.87
     - 0.47, 1.68
     - 0.51, 1.88
     - 0.47, 1.66
   * - Count threshold, fC (threshold)
     - 0.3
     - 0.255
     - 0.209
     - 0.245
     - 0.213
   * - Threshold over noise (threshold)
     - 5.5
     - 11.7
     - 7.6
     - 10.0
     - 8.7
   * - ENC, e rms (noise)
     - 300
     - 138.1
     - 172.0
     - 154.2
     - 154.3

The threshold rows hold on the nominal die only. Mismatch runs only at the sign-off corners, where
the threshold's sigma is about 0.004 fC, so three sigma would still leave every crossing inside
both limits (the narrowest is fast_hot_low, 0.209 fC against 5.5 times the noise).

Slow supply ramps
-----------------

The power-on reset is timed by the supply ramp and does not fire for ramps slower than about 35 us,
so ``startup_ramp`` ramps AVDD over 100 us and 1 ms at each sign-off corner, with DVDD present
first and a 2 fC event at 1.2 ms. The first run of these ramps, before the power-on hold, gave
stray pulses at tt, slow_cold and fast_hot (doc/failures.rst). With the hold (READY from the bias
block), every case counted the event once with no stray pulse. The release is the time at which
READY rises, and the margin is how far SH_OUT stayed below VTH from the release to the event.

.. list-table:: Slow supply ramps (extracted csa, nominal die)
   :header-rows: 1

   * - Corner
     - Ramp
     - Event counted (row startup_ramp, limit 1)
     - Release, us
     - AVDD at release, V
     - Margin below VTH, mV
   * - tt
     - 100 us
     - 1
     - 203.3
     - 3.30
     - 39.3
   * - tt
     - 1 ms
     - 1
     - 940.9
     - 3.10
     - 39.8
   * - slow_cold
     - 100 us
     - 1
     - 214.1
     - 3.00
     - 39.6
   * - slow_cold
     - 1 ms
     - 1
     - 1030.9
     - 3.00
     - 39.7
   * - slow_hot
     - 100 us
     - 1
     - 213.3
     - 3.00
     - 39.6
   * - slow_hot
     - 1 ms
     - 1
     - 1032.6
     - 3.00
     - 39.8
   * - fast_hot
     - 100 us
     - 1
     - 190.9
     - 3.60
     - 39.5
   * - fast_hot
     - 1 ms
     - 1
     - 860.8
     - 3.09
     - 40.0

The 100 us ramp is also a row of the sign-off run, ``startup_slow_ramp``, with its event at 260 us
(benches/startup_slow.sp), so CI holds it at every corner.

Reference current range
-----------------------

The channel is specified for IREF from 0.75 to 1.25 uA. Most bias currents follow IREF, while the
count threshold rests on V_BG R_TH / R_SET and moves only through MP2's tail. The start-up at both
ends is a row of the sign-off run at every corner (benches ``startup_iref_low`` and
``startup_iref_high``). The threshold and the idle supply current at both ends come from single
runs on the nominal die: the threshold and idle decks of ``signoff sim ... --samples 0`` at tt and
slow_cold, copied with ``.param iref=0.75u`` or ``1.25u`` after the harness include and run with
``ngspice -b``, on revision bee3e2a (extracted csa, other blocks schematic, DET in place and the
csa's earlier reset, which neither figure depends on at rest).

.. list-table:: Threshold and supply current against IREF (nominal die)
   :header-rows: 1

   * - Figure
     - tt, 0.75 uA
     - tt, 1 uA
     - tt, 1.25 uA
     - slow_cold, 0.75 uA
     - slow_cold, 1 uA
     - slow_cold, 1.25 uA
   * - Threshold (fC)
     - 0.2391
     - 0.2375
     - 0.2375
     - 0.2594
     - 0.2594
     - 0.2625
   * - Threshold over noise
     - 9.51
     - 9.76
     - 9.95
     - 11.47
     - 11.78
     - 12.27
   * - Idle supply current, AVDD and DVDD (uA)
     - 128.35
     - 166.6
     - 204.77
     - 126.95
     - not run
     - 202.91

At 1.25 uA the channel draws about 205 uA, over the 200 uA of the supply row, which the
specification sets at typical and which CI holds at IREF = 1 uA.
