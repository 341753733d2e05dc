Datasheet
=========

timeshaped-beta-channel is one counting channel for a beta-decay true random number generator on
IHP SG13G2. A reverse-biased PIN diode under a Ni-63 source collects 0.3 to 3 fC for each beta
event, and the channel turns every event above its count threshold (about 0.23 fC at tt) into one
pulse on HIT, a 1.2 V logic output, at up to 100 kevents/s. The chain is a charge-sensitive
amplifier (CSA) whose feedback PMOS discharges Cf at a constant 1 nA, a source follower, a CR-RC
shaper with an active integrator and a continuous-time comparator with hysteresis. The count
threshold is set by an on-chip bandgap over a ratio of rppd resistors, and two logic inputs inject
0.5 fC and 2 fC test charges. Every analog block uses the kit's sg13_hv devices from a 3.0 to 3.6 V
supply, and the idle supply current is 166 uA at tt.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 20 54

   * - Port
     - Direction
     - Level
     - Use
   * - AVDD
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - DVDD
     - supply
     - 1.08 to 1.32 V
     - supply of the output stage and the test-line level shifters
   * - VSS
     - ground
     - 0 V
     - common ground of both supplies
   * - IN
     - input
     - VCOM (about 1.2 V)
     - detector anode
   * - DET
     - output
     - AVDD through a low-pass of about 100 us
     - detector cathode bias; the detector sits between IN and DET
   * - IREF
     - input
     - about 0.65 V
     - reference current, 1 uA nominal, 0.75 to 1.25 uA; it biases the blocks but does not set
       the threshold
   * - TEST_SMALL
     - input
     - DVDD logic
     - high injects 0.5 fC into IN
   * - TEST_LARGE
     - input
     - DVDD logic
     - high injects 2 fC into IN
   * - HIT
     - output
     - DVDD logic
     - one pulse for each event above threshold; low while AVDD is off

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Range
   * - AVDD
     - 3.0 to 3.6 V
   * - DVDD
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Reference current into IREF
     - 0.75 to 1.25 uA, 1 uA nominal
   * - Detector capacitance
     - 1 pF
   * - Detector leakage
     - at most 200 pA at 70 C, halving every 8 C
   * - Event charge
     - 0.3 to 3 fC
   * - Event rate
     - up to 100 kevents/s on average
   * - HIT load
     - 20 fF

The range ends at 70 C because the detector leakage flows through the feedback PMOS and eats into
its 1 nA.

At power-up HIT stays low until AVDD has passed about 2.7 V and the bandgap carries its current,
and then for a further 110 to 130 us at IREF = 1 uA (about 90 us at 1.25 uA and 150 us at
0.75 uA, since the IREF master charges the timer). Until 30 to 70 us before that, RST holds IN and
CSA_OUT at VCOM and the DET bypass holds DET at AVDD. If AVDD later moves faster than DET can follow,
by more than about 30 mV, HIT is held again at once and the whole sequence restarts. Events are counted from that point on, which in the
startup, startup_slow and startup_ramp runs came 110 to 131 us after the ramp passed 2.7 V, for
ramps of 10 us to 1 ms. The start-up benches apply DVDD
before the AVDD ramp, and no other order was run. Every figure below is held at four sign-off
corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - AVDD (V)
     - DVDD (V)
     - Temperature (C)
     - Passives and HBT
   * - tt
     - tt
     - 3.3
     - 1.2
     - 27
     - typical
   * - slow_cold
     - ss
     - 3.0
     - 1.08
     - 0
     - wcs
   * - slow_hot
     - ss
     - 3.0
     - 1.08
     - 70
     - wcs
   * - fast_hot
     - ff
     - 3.6
     - 1.32
     - 70
     - bcs

The block benches were also run at four crossings of these ranges (doc/crossings.rst).

Results
-------

All figures come from ngspice with the csa extracted from its drawn layout and every other block
as a schematic with estimated wire loads. They come from the clean-clone CI run of revision
ef21ffe (``bash .ci/run``), whose ``signoff run signoff/channel.toml`` met all 30 of its rows
(SIGNOFF PASS) and whose ``signoff run signoff/csa.toml`` signed off the drawn csa (SIGNOFF
PASS). V_BG comes from the event bench of ``make datasheet`` on revision 0a26f07, whose circuits
and event deck ef21ffe keeps (it changed the model alone). ENC is a ``.noise`` estimate, since ngspice transients
carry no device noise. Rows with mismatch use fixed seeds. The sigma row is held at tt alone, so
the cells marked (b) give the sigma that the window rows' mean and 3 sigma imply. "Not held" marks
a corner at which the specification does not hold that row.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 20

   * - Figure (bench)
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - Status
   * - 2 fC events counted once, of ten at 100 kHz (chain)
     - 10
     - 10
     - 10
     - 10
     - 10
     - met
   * - Pulse width for 2 fC, us (chain)
     - 0.4 to 1.5
     - 0.61
     - 0.70
     - 0.74
     - 0.55
     - met
   * - CSA step for 2 fC, mV (chain)
     - spread 15 %
     - 213.3
     - 201.4
     - 198.1
     - 221.5
     - met, spread 7.1 %
   * - CSA loop phase margin, deg (csa_loop)
     - 55
     - 65.0
     - 62.9
     - 62.9
     - 66.9
     - met
   * - Shaper loop phase margin, deg (shaper_loop)
     - 55
     - 72.8
     - 73.4
     - 76.4
     - 68.3
     - met
   * - Bandgap loop phase margin, deg (bandgap_loop)
     - 55
     - 67.6
     - 66.0
     - 70.2
     - 69.9
     - met
   * - V_BG, V (event, make datasheet)
     - 1.1 to 1.3
     - 1.201
     - 1.198
     - 1.199
     - 1.203
     - met
   * - Start-up from a 10 us ramp, event counted and no stray pulse (startup)
     - 1
     - 1
     - 1
     - 1
     - 1
     - met
   * - Start-up from a 100 us ramp, event counted and no stray pulse (startup_slow)
     - 1
     - 1
     - 1
     - 1
     - 1
     - met
   * - Threshold, mean plus 3 sigma, fC (threshold, 30 samples)
     - 0.3
     - 0.245
     - 0.271
     - 0.265
     - 0.223
     - met
   * - Threshold mismatch sigma, fC (threshold, 30 samples)
     - 0.05
     - 0.0046
     - 0.0055 (b)
     - 0.0050 (b)
     - 0.0041 (b)
     - met
   * - Threshold over noise, mean less 3 sigma (threshold, 30 samples)
     - 5.5
     - 9.08
     - 11.05
     - 9.51
     - 7.28
     - met
   * - ENC, e rms (noise)
     - 300, stretch 200
     - 152.2
     - not held
     - 156.8
     - not held
     - met, stretch met
   * - rppd thermal noise in .noise against 4kTR (noise)
     - 0.9 to 1.1
     - 1.000
     - not held
     - 1.000
     - not held
     - met
   * - Idle supply current, AVDD and DVDD, uA (idle)
     - 200
     - 166.0
     - not held
     - not held
     - not held
     - met
   * - Self-test hits on rising edges, 0.5 fC and 2 fC (selftest_run)
     - 1 each
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - met
   * - Self-test hits after falling edges and outside every window (selftest_run)
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - Self-test charge, small step, fC (selftest_run)
     - 0.375 to 0.625
     - 0.49
     - 0.50
     - 0.51
     - 0.47
     - met
   * - Self-test charge, large step, fC (selftest_run)
     - 1.5 to 2.5
     - 1.76
     - 1.86
     - 1.89
     - 1.68
     - met
   * - 2 fC, then 0.5 fC 3 us later, both counted (pair)
     - 2
     - 2
     - 2
     - 2
     - 2
     - met
   * - Excursion of VREF_SH and of VTH - VREF_SH in the pair, mV (pair)
     - none
     - 1.7, 6.9
     - 1.5, 6.3
     - 1.5, 5.9
     - 2.0, 7.1
     - printed
   * - Pulse width for 2 fC over 10 mismatch samples, us (chain)
     - 0.4 to 1.5
     - 0.596 to 0.628
     - not held
     - not held
     - not held
     - met
   * - Model pulse width against the transistors, worst, % (model)
     - 10
     - 4.64
     - 4.33
     - 9.53
     - 7.41
     - met
   * - Model count less the transistors' count, 16 events (model)
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - Model count loss, 2 fC Poisson arrivals at 100 kHz, % (model)
     - 8, stretch
     - 6.34
     - 7.175
     - 7.65
     - 5.695
     - met

The model's width row is met at every corner; its worst case is a 0.5 fC event 3 us after a 2 fC
event at slow_hot, 9.53 % against 10 % (see Channel model below). The self-test sequencer has no analog corner. Its bench and flow gave the
figures below in the same run.

.. list-table::
   :header-rows: 1
   :widths: 50 15 20 15

   * - Figure (bench)
     - Limit
     - Result
     - Status
   * - Bench failures, directed channels and 1,500 predicted sequences (sequencer_sim)
     - 0
     - 0
     - met
   * - Output bits ever X or Z in the reset test, RTL and gates (sequencer_sim)
     - 0
     - 0
     - met
   * - Routing violations (sequencer_flow)
     - 0
     - 0
     - met
   * - Setup slack, slow and fast corners, 5 % derate, ns (sequencer_flow)
     - at least 0
     - 9.645, 9.857
     - met
   * - Hold slack, slow and fast corners, 5 % derate, ns (sequencer_flow)
     - at least 0
     - 0.537, 0.096
     - met

Main curves
-----------

The curves below come from the datasheet's own plot benches. ``make datasheet`` runs them with
``signoff sim datasheet/datasheet.toml event width recovery -j 2 --out build/datasheet/benches``
and then draws them with ``datasheet/plots.py``. The plots in this revision were drawn from a
run of ``make datasheet`` on revision 0a26f07. Like the results, they simulate the csa
extracted and the other blocks as schematics, on the nominal die. The event and width benches
reproduce the chain's CSA step and pulse width for 2 fC at every corner to the digits of the
table above.

.. figure:: event.png

   One 2 fC event at each corner, from the event bench of ``make datasheet`` (extracted csa,
   other blocks schematic). CSA_OUT falls by Q/Cf and returns at the constant feedback current,
   so its ramp takes about 2 us. SH_OUT peaks 0.45 to 0.55 V above VREF_SH and then undershoots
   it by 80 to 120 mV for about 2 us, while VTH sits 40 mV above VREF_SH at every corner.

.. figure:: width.png

   HIT pulse width against event charge at each corner, one run per charge from rest, from the
   width bench of ``make datasheet`` (extracted csa, other blocks schematic). A 0.3 fC event
   gives 0.22 to 0.27 us.

.. figure:: recovery.png

   Count threshold of a second event against its delay after a 2 fC event at tt, bisected to
   2 aC, from the recovery bench of ``make datasheet`` (extracted csa, other blocks schematic,
   nominal die). The dashed line is the same bench with no first event.

.. figure:: threshold_mismatch.png

   Count threshold and its margin over the noise at the comparator input, mean and 3 sigma over
   30 mismatch samples at each corner (extracted csa, other blocks schematic). Drawn by
   ``datasheet/plots.py mismatch`` from the ``spec/values.csv`` of the CI run above, which
   ``make signoff`` leaves in build/signoff/channel.

The undershoot explains the recovery curve. While SH_OUT sits below VREF_SH, a second event must
first lift it back before it can reach VTH. At tt the threshold is 0.64 fC for the first 1.5 us
after a 2 fC event, falls below 0.3 fC near 2.8 us and is back at its value at rest (0.230 fC)
by 4 us. For example, a 0.3 fC event 2.5 us after a 2 fC event is not counted, while the 0.5 fC
event of the pair bench, 3 us after, is. The channel model reproduces this undershoot, so its
count loss under Poisson arrivals includes such losses (see Channel model below).

``make datasheet`` runs the recovery bench at tt alone, because each corner takes 18 to 30
minutes, and the tt column below is that run. The slow_cold and fast_hot columns come from
``signoff sim datasheet/datasheet.toml recovery --corner slow_cold,fast_hot -j 2 --out
build/datasheet/recovery_extremes``, with the same view and revision. At every corner a 0.3 fC
event is lost if it comes within about 3 us of a 2 fC event.

.. list-table:: Count threshold (fC) against the delay after a 2 fC event
   :header-rows: 1

   * - Delay (us)
     - tt
     - slow_cold
     - fast_hot
   * - no first event
     - 0.230
     - 0.254
     - 0.209
   * - 1
     - 0.645
     - 0.699
     - 0.508
   * - 1.5
     - 0.639
     - 0.736
     - 0.500
   * - 2
     - 0.535
     - 0.629
     - 0.471
   * - 2.5
     - 0.350
     - 0.420
     - 0.389
   * - 3
     - 0.250
     - 0.291
     - 0.283
   * - 4
     - 0.227
     - 0.250
     - 0.211
   * - 5
     - 0.227
     - 0.248
     - 0.207
   * - 6
     - 0.227
     - 0.248
     - 0.207
   * - 8
     - 0.227
     - 0.248
     - 0.207

Channel model
-------------

model/channel_model.sv is a real-number SystemVerilog model of the channel for Icarus, with the
ports TEST_SMALL, TEST_LARGE and HIT and a task for a detector event. The CSA step of Q/Cf returns
through MP2 as I_fb (1 - exp(-V/UT)), which gives both the constant-current return of a large
event and the resistive tail of a small one. A follower gain, one extra pole and a CR-RC of equal
time constants make SH_OUT with its undershoot, and the comparator has the transistors' threshold,
hysteresis and delays. The model bench (``signoff sim signoff/channel.toml model --corner C``)
takes every parameter from short block runs at its corner, then runs the channel (extracted csa)
and the model on the same 16 events: ten 2 fC events at 100 kHz, events just below and above the
threshold, two near-threshold events in the undershoot 1.5 us after a 2 fC event, a 0.5 fC event
3 us after one and a 1 fC event 2 us after one. Each charge counts from its own time inside the
model's 10 ns step. The worst pulse is the 0.5 fC event 3 us after 2 fC at slow_hot (267 ns in the
model against 295 ns) and, at fast_hot, the isolated event of 1.2 times the threshold (174 ns
against 162 ns). README.md gives the parameters at each corner.

.. list-table:: Model against the transistors (CI run of ef21ffe)
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Worst pulse width error, % (limit 10)
     - 4.64
     - 4.33
     - 9.53
     - 7.41
   * - Counts of the 16 events, transistors and model
     - 14, 14
     - 14, 14
     - 14, 14
     - 14, 14
   * - Count loss, 2 fC Poisson arrivals at 100 kHz, %
     - 6.34
     - 7.175
     - 7.65
     - 5.695
   * - Charge counted from, channel and model, fC
     - 0.229, 0.226
     - 0.252, 0.250
     - 0.256, 0.254
     - 0.209, 0.208
   * - Noise at the comparator input, mV rms (.noise)
     - 5.69
     - 4.52
     - 5.25
     - 7.55
   * - Noise counts, 1/s (Rice's formula)
     - 2.4e-6
     - 9.7e-14
     - 9.5e-10
     - 0.29

The model's count loss is that of the channel under Poisson arrivals of 2 fC events, and comes
mostly from events that fall into the undershoot of the one before (see the recovery curve above).
The noise count rate uses Rice's formula with the `.noise` figure at the comparator input and the
static threshold. A short noise excursion needs more than the static threshold, so it is an upper
estimate. It comes to about one count in five days at tt, far fewer at the slow corners, and 0.29
counts a second at fast_hot, where the threshold is lowest against the noise.

Layout
------

The csa (OTA, Cf, MP2 and the feedback bias cell) is drawn by layout/csa.py and measures 153.1 um
by 130.6 um. MP3A, MP2 and MP3B are common-centroid in one orientation, the 25:1 mirror is a
common-centroid array with MN2 on its centroid, the input pair is cross-coupled in two rows with
dummies, the folding sinks end on dummies, and a substrate ring surrounds MP2 and the reset switches
on IN. ``signoff run signoff/csa.toml`` finds no DRC error and an LVS match (revision 2ee7b92),
and the kit's antenna deck (``make antenna``) finds no marker (revision 9f84c0d and later).

.. figure:: csa_layout.png

   The drawn csa, rendered by ``make layout-png`` from the GDS that ``make layout`` writes.

The comparator is drawn by layout/comparator.py and measures 58.8 um by 147.4 um. Its input pair
is cross-coupled in two rows with dummies at the row ends, the long loads lie side by side on a
shared source, the hysteresis devices sit over the loads, and the level shifter's PMOS have a well
of their own on DVDD. The first stage's output A has the shortest wiring that the drawing allows,
since its capacitance raises the count threshold. ``signoff run signoff/comparator.toml`` finds no
DRC error, an LVS match and a trip point within 2.3 mV of VTH at every corner (revision ff32f73),
and the kit's antenna deck finds no marker. The bias block, follower, shaper and self-test exist as
schematics only.

.. figure:: comparator_layout.png

   The drawn comparator, rendered by ``make layout-png``.

Self-test
---------

A 20 fF cap_cmim has its top plate on IN. Raising TEST_SMALL or TEST_LARGE steps its bottom plate
(INJ) up by 25 mV or 100 mV through a transmission gate from taps of an rppd divider, which
injects 0.5 fC or 2 fC. The divider carries V_BG / R_SET from the bias block, so the step is a
ratio of rppd times V_BG and the charge follows the cmim capacitance alone, like Cf. When the line
falls, INJ returns to its rest level through a slow path with a time constant of about 6 us, so
the charge leaves IN as a current of about 0.1 nA and no pulse follows. Each rising edge must give
exactly one hit and each falling edge none.

The self-test sequencer (rtl/sequencer.sv, on DVDD from a 10 MHz clock) runs the test. After
start it watches HIT for 20 us with both lines low, raises TEST_SMALL for 10 us and keeps watching
for the 30 us in which INJ returns, and then does the same with TEST_LARGE. Each step must give
exactly one hit within 2 us of its rising edge. A step without one sets miss, and every other hit
from start to the end of the last quiet window sets false_count. done then rises with pass when
neither flag is set.

The Ni-63 source cannot be switched off, so a real event anywhere in those 100 us is a false
count. With counted events arriving at random at a rate R, a good channel passes one sequence with
probability exp(-R x 100 us). The sequencer bench runs 300 sequences at each of five rates of 2 fC
background events with the channel model, and its measured pass probability follows that law:

.. figure:: pass_probability.png

   Self-test pass probability against the background rate that the seeded draw gave, from the
   sequencer bench (``signoff sim signoff/channel.toml sequencer_sim``, the channel model at its
   tt parameters in Icarus), against exp(-R x 100 us). Drawn by ``datasheet/plots.py
   pass_probability`` from the pass_probability.csv of the CI run of revision 0a26f07.

.. list-table::
   :header-rows: 1

   * - Background rate drawn (kevents/s)
     - 0.55
     - 2.62
     - 9.05
     - 29.3
     - 99.0
   * - Passes of 300 sequences
     - 285
     - 237
     - 127
     - 14
     - 0
   * - exp(-R x 100 us)
     - 0.946
     - 0.770
     - 0.405
     - 0.054
     - 5.0e-5

At 100 kevents/s a clean pass is therefore about 5e-5, and self-test is meant for production and
for a shielded channel. Note that the 100 us counts every window. A sequencer that ignored hits in
the 8 us after each response window would watch 84 us, which changes the figure little.

Changes from the 0.18 um, 5 V original
--------------------------------------

The channel ports the beta ray sensor of "A Study on the Design of a Beta Ray Sensor for True
Random Number Generators" (J. Korea Academia-Industrial cooperation Society, 2019). That design
replaced the gate-biased PMOS feedback of a CSA by a current-biased one, and we keep that idea.
Its figures below come from the paper's Section 2 and Tables 1 to 4, and ours from this project's
circuits and the results above.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Item
     - Original
     - This design
     - Why
   * - Process and supply
     - 0.18 um CMOS, 5 V, simulated at 4.5 to 5.5 V and -40 to 85 C (Tables 1 to 4); the
       detector cathode at 5 V (Section 2)
     - IHP SG13G2 sg13_hv devices, AVDD 3.0 to 3.6 V, 0 to 70 C; HIT on a 1.2 V DVDD; the
       cathode on DET, AVDD through a 100 us low-pass
     - sg13_hv are the kit's 3.3 V devices. Above 70 C the detector leakage becomes a large
       share of the 1 nA feedback current.
   * - Feedback capacitor
     - not given in the paper
     - Cf = 10 fF cap_cmim, so 2 fC gives a CSA step of about 200 mV
     - cap_cmim moves by +-10 % with its corner, and the step spread is 7.1 % over the sign-off
       corners.
   * - Feedback current
     - 125 nA through a 25:1 mirror gives 5 nA in the diode MP3; MP2 has the same width and five
       times the length, for a discharge of about 1 nA (Section 2, Fig. 5 and 6)
     - a 50 nA leg through a 25:1 mirror gives 2 nA in MP3, made of two units equal to MP2
       (MP2:MP3 1:2), so I_fb is 1 nA
     - The same 1 nA keeps a 2 fC event to 2 us of recovery. Equal units match by
       construction, and MP3A, MP2 and MP3B are drawn common-centroid. The pulse width moves by
       0.604 to 0.637 us over 10 mismatch samples.
   * - Shaping
     - differentiator and integrator after a voltage follower (Section 2, Fig. 1)
     - source follower, then CR-RC with an active integrator, tau1 = tau2 = 150 ns, mid-band
       gain 8
     - The same structure. The time constants come from ratios of one rppd unit and cmim, so
       the 2 fC pulse lasts 0.55 to 0.75 us.
   * - Count threshold
     - a threshold voltage VTHR at the comparator, whose source the paper does not describe
     - VTH - VREF_SH = V_BG R_TH / R_SET, about 40 mV, from a bandgap of pnpMPA devices in the
       bias block
     - A threshold of I R moved with the rppd sheet while the gain moved with Cf, and the
       first cut missed the window of 0.3 fC and 5.5 times the noise at fast_hot. Now only the
       chain's gain moves the threshold (doc/failures.rst and row 12 of doc/design_review.rst).
   * - Reference current
     - constant currents from an on-chip bandgap reference, 2.5 uA for the gate bias
       (abstract, Section 2)
     - 1 uA into IREF from outside
     - The threshold and the test steps do not depend on IREF, so it need not be precise.
   * - Self-test
     - a test capacitor on the CSA input, pulsed from VTEST (Section 2, Fig. 2)
     - 20 fF cap_cmim stepped by 25 mV or 100 mV from bandgap-referenced taps, on two DVDD
       logic inputs, with a slow return
     - A sequencer can run it on chip, and a fast falling step would count as a second event
       (doc/design_review.rst, row 1).
   * - CSA step (signal voltage)
     - 205 to 303 mV over 45 corners; 66 to 320 mV with gate-biased feedback (Tables 3 and 1)
     - 198.1 to 221.5 mV for 2 fC over the four sign-off corners
     - The original's input charge is not given, so only the spread compares.
   * - Comparator pulse width
     - 0.579 to 1.247 us; with gate-biased feedback 0.161 to 2.29 us, and no pulse at 5.5 V
       and 85 C (Tables 4 and 2)
     - 0.55 to 0.75 us for 2 fC; 0.22 to 0.84 us over 0.3 to 3 fC
     - The constant feedback current and the ratio-set shaper hold the width across corners.

Note that the original was simulated at 45 combinations of process, supply and temperature and
this design at four sign-off corners and four crossings, so the ranges are not a like-for-like
comparison.
