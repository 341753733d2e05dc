Crossings
=========

The sign-off corners pair slow transistors with cold or hot, high-value passives and 3.0 V, and fast
transistors with hot, low-value passives and 3.6 V. The specification's ranges allow other
combinations, so each block's shortest bench was run once at four crossings, and the start-up at
slow supply ramps. The configuration is ``crossings/crossings.toml``, outside ``signoff/`` so that CI
does not run it, and ``make crossings`` runs it (``signoff sim`` on every bench it lists, two cores by
default). Every figure below comes from that run on this revision, with the extracted csa and the
other blocks as schematics, on the nominal die (no mismatch).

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
     - 66.8
     - 70.7
     - 69.3
     - 68.5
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
     - 0.254
     - 0.209
     - 0.245
     - 0.213
   * - Threshold over noise (threshold)
     - 5.5
     - 11.6
     - 7.6
     - 10.0
     - 8.6
   * - ENC, e rms (noise)
     - 300
     - 138.8
     - 173.0
     - 155.0
     - 155.0

The threshold rows hold on the nominal die only. Mismatch runs only at the sign-off corners, where
the threshold's sigma is about 0.004 fC, so three sigma would still leave every crossing inside
both limits (the narrowest is fast_hot_low, 0.209 fC against 5.5 times the noise).

Slow supply ramps
-----------------

The power-on reset is timed by the supply ramp and does not fire for ramps slower than about 35 us,
so ``startup_ramp`` ramps AVDD over 100 us and 1 ms at each sign-off corner, with DVDD present
first and a 2 fC event at 1.2 ms. In the run above these eight cases were started but not finished
before the run was stopped to free the machine, so no figure of this revision stands for them.
An earlier revision, before the bandgap and the csa's new sizes, counted the event once with no
stray pulse from a 1 ms ramp at tt (``signoff sim crossings/crossings.toml startup_ramp --corner
tt_ramp_1m``, schematic csa). The slow ramps stay listed in ``signoff/pending`` until they are run
on this revision.
