Design review
=============

The plan of the channel was read by reviewers who had no part in it. They worked concrete cases
through it by hand and with behavioural arithmetic, without circuit simulation, and reported only
faults they could show. A second reading of the plan and the specification added the last three
rows. The table keeps each failing case, how serious it is, what the design does about it, and
which bench or run shows the fix. Where a part is not built yet the row says so, and the case is
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Releasing TEST_LARGE puts -2 fC on IN. CSA_OUT rises above IN, MP2 conducts in the
       other direction at tens of nA, and Cf empties within about 0.2 us. The CR-RC turns this
       into a bipolar pulse whose positive lobe passes VTH, so a good channel reports a false
       count.
     - serious
     - INJ rises through a transmission gate but returns to V0 through a slow path with a hold
       capacitor (time constant above 5 us), so the charge leaves IN as a sub-nA current.
     - ``selftest_run`` at every corner: rows ``selftest_small_fall`` and
       ``selftest_large_fall`` (no hit after a falling edge). The planted fault with a fast
       return path is not built yet.
   * - 2
     - The charge threshold moves with R and Cf together and with the small-signal tail. A
       -3 sigma die at fast_hot sits near 2.6 ENC and counts noise at tens of kHz, while a
       +3 sigma die at slow_cold loses 0.3 fC events. Transients carry no device noise, so no
       run would show it.
     - serious
     - Window rule: at every corner and 3 sigma of mismatch the threshold lies above 5.5 ENC
       and below 0.3 fC, with the nominal near 0.2 fC and the hysteresis placed below VTH.
     - ``threshold`` with 30 mismatch samples at every corner: rows
       ``threshold_window_high`` and ``threshold_window_low`` beside the locked
       ``threshold_sigma``.
   * - 3
     - VCOM is the OTA's non-inverting input, so its noise reaches CSA_OUT like the input
       pair's. A plain diode branch adds about 370 e, above the 300 e limit.
     - serious
     - VCOM is filtered inside the csa by an RC of at least 1 MOhm and several pF, and VFB is
       decoupled.
     - ``noise`` holds the real bias and references; ``startup`` shows the filter settles.
   * - 4
     - At 50 uA the CSA gives a series noise of 190 to 240 e, far over its share.
     - serious
     - The csa runs at 90 uA with 35 uA in each input device.
     - ``noise`` (rows ``enc`` and ``enc_stretch``), ``idle`` (row ``supply_current``).
   * - 5
     - With DVDD up and AVDD still off, the gain stage sits at 0 V and an inverter on DVDD
       drives HIT high, a pulse outside any event window.
     - serious
     - The output polarity is chosen so that an unpowered AVDD side leaves HIT low. A supply
       detector and the power-on reset from the bias block also hold the comparator off until
       the chain has settled.
     - ``startup`` at every corner: DVDD first, AVDD ramped over 10 us, no pulse before the
       event at 200 us.
   * - 6
     - With the Ni-63 source present, a 100 us idle window holds about ten real events, so
       self-test almost never passes.
     - serious
     - Windows only as long as the pulses need (20 us idle, 2 us hit, 30 us return). The
       datasheet gives the chance of a clean pass against source activity.
     - Not built yet: ``sequencer_sim`` with and without background events.
   * - 7
     - The discharge during the rise is 7 to 12 %, not 2 %, and a faster rise at fast_hot
       stretches the spread of the CSA step to about 16 %.
     - minor
     - Budget corrected; the CSA rise time is held short and nearly constant.
     - ``chain`` rows ``csa_step_*`` and the goal ``csa_step_spread_pct``.
   * - 8
     - The constant-current tail of a 2 fC event holds SH_OUT about 100 mV low for 2 us, so a
       small event inside it is lost.
     - minor
     - Stated in the budget; the model counts it.
     - Not built yet: the ``model`` bench (``count_loss_pct``).
   * - 9
     - No row holds the count threshold itself. A threshold of 0.43 fC, or of 0.1 fC, passes
       every other row, because the chain and startup runs inject 2 fC and transients are
       noiseless.
     - serious
     - As for row 2: binding window rows at every corner.
     - ``threshold`` rows ``threshold_window_high`` and ``threshold_window_low``.
   * - 10
     - The rows the specification asks for with the extracted core run on the schematic csa.
       Two femtofarads of routing across Cf lowers the charge gain by about 17 % and lifts the
       threshold past 0.3 fC, yet the schematic rows do not move.
     - serious
     - Once the csa is drawn, the chain, threshold and noise benches run with the extracted
       csa inside the channel, against the same rows.
     - Not built yet: the csa layout (listed as pending).
   * - 11
     - No row reads the self-test run. An up-shifter that fails at DVDD = 1.08 V, or a fast
       return path, passes every other row.
     - serious
     - Binding rows on ``selftest_run`` at every corner: one hit on each rising edge, none
       after each falling edge, and the injected charge within 25 % of 0.5 fC and 2 fC.
     - ``selftest_run`` rows ``selftest_*``.
