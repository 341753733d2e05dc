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
       ``selftest_large_fall`` (no hit after a falling edge), and the planted fault
       ``tests/faults/fast_return.patch``, which the second row catches.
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
     - ``sequencer_sim`` (row ``sequencer_bench``): directed channels, one of them with an
       event in the idle window, and 300 sequences at each of five background rates, each
       sequence's flags predicted from its event times; the pass probability against rate is
       in the datasheet.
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
     - ``model`` bench at every corner: the 16 shared events hold small events 1.5, 2 and 3 us
       after 2 fC (rows ``model_count`` and ``model_width``), and the Poisson run gives
       ``model_count_loss`` (stretch row, 8 %).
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
     - ``signoff/channel.toml`` gives the csa its layout, so chain, threshold, noise, startup,
       idle, pair and selftest_run simulate the extracted csa.
   * - 11
     - No row reads the self-test run. An up-shifter that fails at DVDD = 1.08 V, or a fast
       return path, passes every other row.
     - serious
     - Binding rows on ``selftest_run`` at every corner: one hit on each rising edge, none
       after each falling edge, and the injected charge within 25 % of 0.5 fC and 2 fC.
     - ``selftest_run`` rows ``selftest_*``.

Second review
-------------

The first transistor cut missed the threshold window, so the plan changed: VTH - VREF_SH and the
self-test taps now come from a small bandgap over a ratio of rppd, VREF_SH is held quiet, the csa's
noise came down, the drawn csa brings INN and IN out apart, and the loop benches use the real bias.
That change was read again by a reviewer who had no part in it, against the specification, by
reading the plan and the first cut's netlists and waveforms. These rows carry on the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A nominal threshold of 0.24 fC fails the upper row at slow_cold. With the rppd factor
       divided out, the first cut's thresholds still move by 0.90 (fast_hot) to 1.11
       (slow_cold) of tt, because a threshold-sized event decays with Cf UT / I_fb and meets a
       shaping time that moves too: 0.24 x 1.109 + 3 x 0.012 = 0.302 fC.
     - serious
     - The nominal threshold sits near 0.225 fC at tt, with the corner factors taken from
       threshold runs. The sigma budget is 0.012 fC, and the bandgap's offset and corner shift
       are each held under 1 % of VTH - VREF_SH.
     - ``threshold`` with 30 mismatch samples at every corner: rows ``threshold_window_high``
       and ``threshold_window_low``.
   * - 13
     - An ENC of 150 e cannot come from pair current within the supply limit: the pair and the
       folding sinks give 169 e of the 189 e at tt, and 150 e would need a csa of about 170 uA.
     - serious
     - ENC budget of about 170 e at tt and 195 e at fast_hot, with 150 e as the stretch. The
       rest comes from source degeneration of the folding sinks, 1/f noise and the shaping time.
     - ``noise`` (rows ``enc`` and ``enc_stretch``), ``threshold_window_low``,
       ``supply_current``.
   * - 14
     - A low-impedance VREF_SH neither bounds VTH - VREF_SH nor cancels at the comparator.
       Charge that the comparator puts on VTH returns through R_TH and C_TH, and a step on
       VREF_SH reaches the comparator through the shaper with a gain near 2.9. The first cut
       moved VREF_SH by 20 mV and VTH - VREF_SH from 31 to 54 mV during a fast_hot event.
     - serious
     - C_TH of at least 4.5 pF across R_TH, and VREF_SH held quiet by tens of pF.
     - ``pair`` at every corner: a 2 fC event and a 0.5 fC event 3 us later, each counted once
       (row ``pair_counted``), with the excursions of VREF_SH and VTH - VREF_SH printed.
       ``noise`` holds the real references.
   * - 15
     - The POR is timed by the supply ramp and does not fire for ramps slower than about 35 us,
       so the Cf reset, the VCOM filter bypass and the comparator hold are missing there.
     - serious by case
     - The slow ramps were run again with the bandgap in place and gave stray pulses at tt,
       slow_cold and fast_hot. The bias block now holds the comparator until AVDD is above
       about 2.7 V and the bandgap is up, and then for about 110 us more (READY).
     - ``startup_slow`` at every corner (row ``startup_slow_ramp``, 100 us ramp) in CI, and
       ``make crossings`` (row ``startup_ramp``, 100 us and 1 ms at every corner, recorded in
       ``doc/crossings.rst``).
   * - 16
     - The bandgap meets the kit's HBT trap and has a zero-current state. npn13G2 carries a
       self-heating node that stalls at zero current or cold, and the zero-current state is a
       DC solution of every deck that starts from an operating point. A dead bandgap gives
       VTH = VREF_SH and no test step, and the noise bench would still report an ENC.
     - serious
     - pnpMPA devices with no thermal node, a start-up leg that injects current whenever the
       core is off, and a stability row for the bandgap loop. Every deck reads V_BG and prints
       no figure outside 1.1 to 1.3 V.
     - ``startup`` at every corner, V_BG in every deck, ``bandgap_loop`` (row
       ``bandgap_loop``, phase margin at every corner).
   * - 17
     - ``csa_loop`` and ``shaper_loop`` took VCOM, VREF_SH, VTH and the bias currents from ideal
       sources, which hides the bias block's own corner moves, and the extracted csa gave no
       point at which to open its loop.
     - serious
     - Both benches take the real bias block. The csa brings the OTA's inverting input (INN)
       and the feedback node (IN) out as separate ports, which ``channel`` joins.
     - ``csa_phase_margin`` on the extracted csa (``signoff/csa.toml``) and in the channel;
       ``shaper_phase_margin``. Both loops also showed a second, positive loop through a
       reference with the real bias (``doc/failures.rst``).

Third review
------------

Runs at the review of the signed-off channel (csa extracted) showed that a 1 mV AVDD step counts,
that IREF 15 % high leaves the channel silent at slow_cold, and that the csa oscillates through its
reset loop at every start-up. The plan gained a filtered detector bias DET, a new reset, an IREF
range and a bit extractor. A reviewer who had no part in the change read it against the
specification by reading and arithmetic, and the circuits, the extracted csa and its waveforms were
read for smaller faults. These rows carry on the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The detector's cathode sat on AVDD, so 1 mV of AVDD within the shaping band is 1 fC at
       IN. At tt a +1 mV AVDD step with 100 ns edges and its return gave a stray pulse on each
       edge; with the cathode on a quiet node, 10 mV gave none.
     - serious
     - DET, a filtered cathode bias output, with a bypass while the channel is held. Every bench
       puts the detector between IN and DET.
     - ``supply_step`` at every corner (row ``supply_step``): AVDD steps of +-20 mV and a 5 mV
       1 MHz sine at rest count nothing, then 2 fC counts once.
   * - 19
     - IREF 15 % high silences the channel. READY waited for a bandgap unit to out-sink 0.8
       IREF; at slow_cold with 1.15 to 1.25 uA it never did, and HIT stayed low with no other
       symptom than a failed self-test.
     - serious
     - IREF range of 0.75 to 1.25 uA. READY's bandgap check compares 0.7 V_BG with the Vbe of
       a pnp on two master units, which depends on IREF only through UT ln(IREF).
     - ``startup_iref_low`` and ``startup_iref_high`` at every corner (both events counted);
       threshold and supply current at both ends in ``doc/crossings.rst``.
   * - 20
     - The reset loop oscillates. XMRST closed the loop around Cf with a feedback factor near
       1, and with POR between 2.1 and 2.4 V its margin was negative (extracted, tt). CSA_OUT
       swung 1.8 V at 17 to 26 MHz at every corner, forward-biased MP2's drain and lifted VCOM
       to 1.34 V, so SH_OUT was still about 7 mV low when HIT was released. Several MOhm in
       series with the switch would not help: a resistor R across Cf puts a zero at
       1/(2 pi R Cf) near the crossover, and only about 30 MOhm keeps the loss under 7 degrees.
     - serious
     - IN and CSA_OUT return to VCOM through separate switches that open while the comparator is
       held, so the feedback factor never exceeds Cf / (C_in + Cf). Their gate RST is held
       within 1 % of AVDD, from a capacitor that the supply ramp charges, until the DET bypass
       opens, and then falls as a 15 us ramp.
     - Every startup deck prints CSA_OUT's largest distance from its own 1 us moving average
       from the end of the ramp to READY (rows ``*_swing``, under 50 mV) and counts a 0.3 fC
       event 5 us after READY rises (rows ``*_small_counted``); ``csa_phase_margin``.
   * - 21
     - A DET bypass timed by POR fails the slow ramp. POR does not fire on a 100 us ramp, so DET
       would end it 2 V below AVDD and drive 20 nA into IN, four times what MP2 returns.
     - serious
     - The bypass is held until shortly before READY, and a comparator on AVDD - DET closes it
       again and clears READY's timer.
     - ``startup_slow`` with DET at every corner; 1 ms ramps in ``make crossings``.
   * - 22
     - At IREF = 1.25 uA the channel draws about 204 uA, over the 200 uA row, because most bias
       currents scale with IREF.
     - minor
     - The supply row stays at IREF = 1 uA, as the specification sets it at typical; the
       datasheet gives both ends.
     - ``idle`` (row ``supply_current``); idle at both ends in ``doc/crossings.rst``.
   * - 23
     - The circuit fault ``feedback_leg`` (a 20 times slip in the return current) stopped the
       model bench's fit instead of moving a model figure, while the specification wants one
       circuit fault to move a figure of the model.
     - serious
     - The model's fit windows follow a faster or slower return, and the fall law falls back to
       the small test step where 0.3 fC is not counted, so the model fits a slipped circuit.
     - Row ``model_threshold`` (the model's count threshold under 0.3 fC) at every corner, and the
       planted fault ``tests/faults/feedback_length.patch`` (XMPFB at 2 um instead of 8 um, about
       4.6 nA of return current), which it catches at tt and slow_hot.
   * - 24
     - Every deck holding the csa set a 1 TOhm shunt on every node. It hid nothing then (the
       extracted csa's 80 nets without a DC path are resistor bodies), but it would hide a
       floating gate.
     - minor
     - No deck sets a shunt. The decks at rest find their operating point without one, and the
       start-up decks start from every node at 0 V (uic) instead of an operating point at
       AVDD = 0 V, which failed at fast_hot even with a shunt.
     - Every CI bench; the start-up decks carry the reason beside their options.
   * - 25
     - The drawn csa's matching fell short of its plan. MN2 sat 1.0 um above the centroid of MN1,
       MP3A and MP2 were drawn source-left and MP3B source-right, the input pair was
       interdigitated in one row, the folding sinks had no dummies, no ring surrounded the
       devices on IN, and antenna rules were not run.
     - minor
     - Redrawn: MN2 on MN1's centroid (the script asserts it to 1 nm), MP2 source-left like MP3A
       and MP3B, the input pair cross-coupled in two rows with dummies, the folding sinks in two
       rows ending on dummies, and a substrate ring round MP2's well and the reset switches.
     - ``signoff/csa.toml`` (drc, lvs, pex, ``csa_phase_margin``); ``make antenna``, the kit's
       antenna deck, in ``make test``, since signoff does not check antennas.
   * - 26
     - ``csa_step_mv`` read the peak of the step's ringing, about 7 % above the settled step, so
       the spread printed (7.1 %) was not that of the settled step (8.4 %).
     - minor
     - The figure is the constant-current return extrapolated back to the event, and the
       overshoot is printed beside it (``csa_overshoot_mv``).
     - ``chain`` rows ``csa_step_*`` and the goal ``csa_step_spread_pct``;
       ``tests/test_pulses.py``.
   * - 27
     - Health tests at SP 800-90B's false-alarm rate of 2^-20 per sample latch a perfect source
       off: the bit repetition test fires every 25 s at 83 kbit/s.
     - serious
     - A failure latches only at a rate near 2^-40, or when a 2^-20 failure repeats.
     - Not built yet (bit extraction, listed in ``signoff/pending``).
   * - 28
     - Raw-sample health tests need the raw samples' entropy: intervals carry about 6.6 bits
       at 100 kevents/s with 100 ns ticks, and cutoffs set from the bits' entropy never fire.
     - minor
     - Tests on the intervals reduced to 8 bits, with their own cutoffs.
     - Not built yet (bit extraction, listed in ``signoff/pending``).
