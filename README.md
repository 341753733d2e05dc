# timeshaped-beta-channel

An analog front end for beta-decay true random number generators on IHP SG13G2. A reverse-biased PIN
diode under a Ni-63 source collects 0.3 to 3 fC for each beta event. The channel turns every event
above 0.3 fC into one pulse on a 1.2 V logic output, at up to 100 kevents/s, from a 3.0 to 3.6 V
analog supply over 0 to 70 C. All analog blocks use the kit's sg13_hv devices, rppd and rhigh
resistors and cap_cmim capacitors.

The chain is a charge-sensitive amplifier (CSA), a PMOS source follower, a CR-RC shaper with an
active integrator, and a continuous-time comparator with hysteresis. What sets the design apart is
the CSA feedback. The feedback PMOS MP2 across Cf takes its gate from MP3, a diode-connected PMOS
returned to VCOM that carries 2 nA, made from a 50 nA leg by a 25:1 NMOS mirror. Once an event
arrives, MP2 discharges Cf at a constant 1 nA, so the gain and the recovery follow that current
rather than a gate bias that drifts with process, supply and temperature.

The count threshold is VTH - VREF_SH = V_BG R_TH / R_SET. A small bandgap of pnpMPA devices in the
bias block makes V_BG (about 1.2 V), and the current V_BG / R_SET runs through R_TH, so the
threshold follows a ratio of rppd and neither the rppd sheet nor IREF. The self-test taps take the
same current, so the test steps follow only cmim, like Cf. Every bench reads V_BG and prints no
figure when it lies outside 1.1 to 1.3 V, because the bandgap's zero-current state is a DC solution
too.

At power-up the bias block holds HIT low until AVDD is above about 2.7 V, the bandgap carries its
current and a timer of about 110 us has run. The bandgap check compares 0.7 V_BG with the Vbe of a
pnp, so it holds over IREF from 0.75 to 1.25 uA. Until 30 to 70 us before READY rises, the bias
block's RST holds IN and CSA_OUT at VCOM through two switches of their own and bypasses the csa's
VCOM filter. No switch sits across Cf, so the reset closes no loop with a feedback factor above
Cf / (C_in + Cf), and RST falls as a 15 us ramp so that the switches' charge leaves by the VCOM side.
RST's driver draws on a capacitor that the supply ramp charges rather than on AVDD, so in every
operating point RST is at VSS, as at rest.
A ramp-timed POR also holds the comparator during fast ramps.

The detector's cathode goes to DET, which follows AVDD through 2.5 MOhm and 40 pF (100 us), so a
20 mV AVDD step puts some 0.03 fC on IN instead of 20 fC. The detector's charge divides between the
csa and that capacitor, which costs 2.5 % of the signal. A PMOS bypass holds DET at AVDD while the
channel is held and opens some 40 us before READY rises. A comparator on AVDD - DET of 30 mV
(V_BG times a ratio of rppd) pulls READY low at once, clears the timer and so closes the bypass
again, for supply ramps or steps that DET cannot follow.

The csa (OTA, Cf, MP2 and the feedback bias cell) is drawn by a klayout.db script, with MP3A, MP2
and MP3B common-centroid in one orientation, the 25:1 mirror as a common-centroid array with MN2 on
its centroid, the input pair cross-coupled in two rows with dummies, the folding sinks in two rows
ending on dummies, and a substrate ring round MP2 and the reset switches on IN. The comparator is
drawn the same way, with its input pair cross-coupled in two rows with dummies, the long loads side
by side on a shared source, the hysteresis devices over the loads, and the level shifter's PMOS in
a well of their own on DVDD. The channel's benches simulate both extracted. signoff does not check
antennas, so `make test` also runs the kit's antenna deck on both drawn blocks (`make antenna`).

```
            TEST_SMALL TEST_LARGE (DVDD logic)
                 |        |
             +---v--------v---+
             |    selftest    |  20 fF cap_cmim, rppd taps, fast rise, slow return
             +-------+--------+
                     | INJ (bottom plate; top plate on IN)
 detector ---- IN ---+--> csa --> follower --> shaper --> comparator --> HIT (DVDD)
 (1 pF, Q pulse,        |  CSA_OUT      SF_OUT     SH_OUT        ^
  leakage,              |                          ^ VREF_SH     | VTH
  cathode on DET)    VCOM, RST <------ bias -------+-------------+
                                        |  ^ IREF 0.75 to 1.25 uA
                           DET <--------+
```

## Results

The channel gained DET, the RST reset and the new power-on check after the run that the first table
names, so its figures are those of the earlier circuit. The rows that this change added, and the
rows it was meant to move, were run at every corner on the present circuit, in single runs of
`signoff sim` and in the clean-clone CI run of revision b00f9da that was stopped after 37 minutes
(csa extracted, other blocks schematic):

| Figure (bench) | Limit | tt | slow_cold | slow_hot | fast_hot | Run |
|---|---|---|---|---|---|---|
| AVDD steps of +-20 mV and a 5 mV 1 MHz sine count nothing, then 2 fC counts once (supply_step) | 1 | 1 | SS_SC | SS_SH | 1 | single runs |
| Largest AVDD - DET during supply_step (mV) | under the 30 mV check | 20.0 | | | 20.3 | single runs |
| Start-up from a 10 us ramp, 2 fC counted, no stray pulse; 0.3 fC after READY counted (startup) | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | CI run of b00f9da |
| CSA_OUT's largest distance from its 1 us moving average until READY, 10 us ramp (mV) (startup) | 50 | 27.2 | 24.8 | 22.8 | 18.8 | CI run of b00f9da |
| The same from a 100 us ramp, counts and swing (mV) (startup_slow) | 1, 1, 50 | 1, 1, 0.63 | 1, 1, 0.57 | 1, 1, 0.56 | 1, 1, 0.51 | single runs |
| Start-up at IREF 0.75 uA, counts and swing (mV) (startup_iref_low) | 1, 1, 50 | 1, 1, 33.7 | 1, 1, 33.6 | 1, 1, 20.5 | 1, 1, 18.2 | single runs |
| Start-up at IREF 1.25 uA, counts and swing (mV) (startup_iref_high) | 1, 1, 50 | 1, 1, 29.1 | 1, 1, 38.9 | 1, 1, 42.9 | 1, 1, 2.9 | single runs |
| Model's count threshold (fC) (model) | 0.3 | 0.23 | | 0.26 | 0.21 | CI run of b00f9da |
| Model pulse width against the transistors, worst (%) (model) | 10 | 4.92 | | 9.71 | 7.65 | CI run of b00f9da |

The single runs of startup_slow and the IREF decks (and the slow_cold and slow_hot cells of the
startup_iref_high row) took RST's slow pull-down from a bandgap sink, which made the operating
point at rest fail and was replaced by a long NMOS on AVDD before b00f9da; the startup deck gave
the same counts and swings within 0.2 mV at tt and slow_hot with both. The model at slow_cold and
the swing rows of the other decks on b00f9da were not reached before the run was stopped.

Every figure below comes from the clean-clone CI run of revision ef21ffe (`bash .ci/run` with an
empty HOME, 18 minutes on 8 cores), which ran `signoff run` on signoff/channel.toml (SIGNOFF PASS,
all 30 rows met) and on signoff/csa.toml (SIGNOFF PASS). The csa is
extracted from its drawn layout and every other block is a schematic with estimated wire loads.
Rows with mismatch use fixed seeds. ENC is a `.noise` estimate, since ngspice transients carry no
device noise. V_BG comes from the event bench of `make datasheet` on revision 0a26f07, whose
circuits and event deck ef21ffe keeps (it changed the model alone). The
threshold sigma is held at tt alone, and its other cells give the sigma that the window row's mean
and 3 sigma imply. An empty cell is a corner at which the specification does not hold that row.
The crossings of process, supply and passives and the slow supply ramps are in doc/crossings.rst.

| Figure (bench) | Limit | tt | slow_cold | slow_hot | fast_hot | Status |
|---|---|---|---|---|---|---|
| 2 fC events counted once, of ten at 100 kHz (chain) | 10 | 10 | 10 | 10 | 10 | met |
| Pulse width for 2 fC (us) (chain) | 0.4 to 1.5 | 0.61 | 0.70 | 0.74 | 0.55 | met |
| CSA step for 2 fC (mV) (chain) | spread 15 % | 213.3 | 201.4 | 198.1 | 221.5 | met, spread 7.1 % |
| CSA loop phase margin (deg) (csa_loop) | 55 | 65.0 | 62.9 | 62.9 | 66.9 | met |
| Shaper loop phase margin (deg) (shaper_loop) | 55 | 72.8 | 73.4 | 76.4 | 68.3 | met |
| Bandgap loop phase margin (deg) (bandgap_loop) | 55 | 67.6 | 66.0 | 70.2 | 69.9 | met |
| V_BG (V) (event, `make datasheet`) | 1.1 to 1.3 | 1.201 | 1.198 | 1.199 | 1.203 | met |
| Start-up from a 10 us ramp, event counted, no stray pulse (startup) | 1 | 1 | 1 | 1 | 1 | met |
| Start-up from a 100 us ramp, event counted, no stray pulse (startup_slow) | 1 | 1 | 1 | 1 | 1 | met |
| Threshold, mean plus 3 sigma over 30 samples (fC) (threshold) | 0.3 | 0.245 | 0.271 | 0.265 | 0.223 | met |
| Threshold mismatch sigma (fC) (threshold) | 0.05 | 0.0046 | 0.0055 | 0.0050 | 0.0041 | met |
| Threshold over noise, mean less 3 sigma over 30 samples (threshold) | 5.5 | 9.08 | 11.05 | 9.51 | 7.28 | met |
| ENC (e rms) (noise) | 300, stretch 200 | 152.2 | | 156.8 | | met, stretch met |
| rppd thermal noise in `.noise` against 4kTR (noise) | 0.9 to 1.1 | 1.000 | | 1.000 | | met |
| Idle supply current, AVDD and DVDD (uA) (idle) | 200 | 166.0 | | | | met |
| Self-test hits on rising edges, 0.5 fC and 2 fC (selftest_run) | 1 each | 1, 1 | 1, 1 | 1, 1 | 1, 1 | met |
| Self-test hits after falling edges and outside every window (selftest_run) | 0 | 0 | 0 | 0 | 0 | met |
| Self-test charge, small step (fC) (selftest_run) | 0.375 to 0.625 | 0.49 | 0.50 | 0.51 | 0.47 | met |
| Self-test charge, large step (fC) (selftest_run) | 1.5 to 2.5 | 1.76 | 1.86 | 1.89 | 1.68 | met |
| 2 fC, then 0.5 fC 3 us later, both counted once (pair) | 2 | 2 | 2 | 2 | 2 | met |
| Excursion of VREF_SH and of VTH - VREF_SH in the pair (mV) (pair) | | 1.69, 6.88 | 1.52, 6.34 | 1.48, 5.93 | 1.98, 7.14 | printed |
| Pulse width for 2 fC over 10 mismatch samples (us) (chain) | 0.4 to 1.5 | 0.596 to 0.628 | | | | met |
| Model pulse width against the transistors, worst (%) (model) | 10 | 4.64 | 4.33 | 9.53 | 7.41 | met |
| Model count less the transistors' count, 16 events (model) | 0 | 0 | 0 | 0 | 0 | met |
| Model count loss, 2 fC Poisson arrivals at 100 kHz (%) (model) | 8, stretch | 6.34 | 7.175 | 7.65 | 5.695 | met |
| CSA loop phase margin, signoff/csa.toml (deg) (csa_loop) | 55 | 65.0 | 62.9 | 62.9 | 66.9 | met |

| Figure (bench), no analog corner | Limit | Result | Status |
|---|---|---|---|
| Sequencer bench failures, directed channels and 1,500 predicted sequences (sequencer_sim) | 0 | 0 | met |
| Output bits ever X or Z in the reset test, RTL and gates (sequencer_sim) | 0 | 0 | met |
| Routing violations (sequencer_flow) | 0 | 0 | met |
| Setup slack, slow and fast corners, 5 % derate (ns) (sequencer_flow) | at least 0 | 9.645, 9.857 | met |
| Hold slack, slow and fast corners, 5 % derate (ns) (sequencer_flow) | at least 0 | 0.537, 0.096 | met |
| csa DRC errors and LVS (signoff/csa.toml) | 0, match | 0, match | met |

The three planted faults of signoff/channel.toml (a fast return of INJ, a feedback leg copied at
the wrong size, and a sequencer that ignores the idle window) each failed their row in that run,
and the layout fault of signoff/csa.toml failed LVS. signoff/channel.toml now has a fourth,
feedback_length (XMPFB drawn 2 um long), aimed at the row model_threshold (see Channel model).

The drawn csa is 153.1 um by 130.6 um (doc/csa_layout.png, `make layout` on the present revision).

The drawn comparator is 58.8 um by 147.4 um (8,669 um2, doc/comparator_layout.png).
`signoff run signoff/comparator.toml` on revision ff32f73 ended SIGNOFF PASS, with no DRC error, an
LVS match, the planted layout fault pair_drain refused by LVS, and the trip point row below on the
extracted comparator. The kit's antenna deck finds no marker on it (`make antenna`).

| Figure (bench) | Limit | tt | slow_cold | slow_hot | fast_hot | Status |
|---|---|---|---|---|---|---|
| Rising trip point of SH_OUT over VTH (mV) (comparator_trip) | -5 to 5 | 0.248 | 0.170 | 0.943 | 2.267 | met |

With the drawn comparator in the channel, `signoff sim signoff/channel.toml chain --corner tt
--samples 0` counted all ten 2 fC events with pulses of 0.620 to 0.622 us, and `signoff sim
signoff/channel.toml threshold --corner tt --samples 2` gave thresholds of 0.2375 and 0.2391 fC,
against 0.2297 and 0.2328 fC with the schematic comparator and its estimated wire loads. The other
corners and the whole channel run were not run on the drawn comparator.

The model's width row is met at every corner. Its worst pulse is a 0.5 fC event 3 us after a 2 fC
event at slow_hot, which the transistors count for 295 ns and the model for 267 ns, 9.53 % short
against the 10 % limit (see Channel model, and doc/failures.rst for the five attempts).

## Channel model

model/channel_model.sv is a real-number SystemVerilog model of the channel for Icarus. It has the
channel's TEST_SMALL, TEST_LARGE and HIT as test_small, test_large and hit, and a task
`detector_event(charge_fc)` for a detector event at the current time. The CSA step of Q/Cf returns
through MP2 as I_fb (1 - exp(-V/UT)), which is both the constant-current return of large events and
the resistive tail of small ones. The loss during the rise acts on the new charge alone, so an
event that arrives while the CSA still returns at constant current adds Q/Cf, as on the transistors.
The follower's gain, one extra pole and a CR-RC of equal time constants make SH_OUT, undershoot
included. The comparator has the static trip point and the hysteresis of the transistors, a pole on
rising inputs, because a short pulse must rise well above the static trip point to be counted, a
floor under the rest level, a rise delay and a fall delay that grows as SH_OUT falls more slowly.
A rising test line injects its test charge, and a falling one returns it with a 6 us time constant. The states advance in 10 ns
steps by exact exponential updates. A charge counts from its own time inside its step: MP2 returns
the old level up to it and the new level after it, and the shaper sees the jump for that part of
the step. The model sleeps while the channel is at rest; the count-loss run of 20000 events of
2 fC (0.2 s at 100 kHz) took 62 to 79 s in Icarus at the four corners of the CI run of ef21ffe.
Its defaults are the tt values below.

The bench `model` (benches/model.py, `make model CORNER=tt`) takes every parameter from short block
decks at its corner, with the csa extracted wherever a deck holds it, and each deck refuses a V_BG
outside 1.1 to 1.3 V. The decks of the whole channel also refuse a run whose POR started high,
which is what a failed operating point leaves when ngspice falls back to a transient one.

| Deck | What it gives |
|---|---|
| model_csa | channel with TEST_SMALL raised at 2 us, 2 fC at 5 us and 0.3 fC at 11 us: return slope, tail, Cf and the loss during the rise, the small test charge, SH_OUT of the three events for the shaper fit, comparator delays |
| model_selftest | channel with TEST_LARGE raised: the large test charge |
| model_shaper | follower and shaper from a stepped CSA_OUT: follower gain, and step fits of the shaper as extra figures |
| model_comparator | comparator from a slow triangle on SH_OUT: rising and falling trip points |
| model_rail | comparator from a DC sweep of SH_OUT, 200 mV under VREF_SH up through the trip: node A, for the floor |
| model_pulse | comparator: the least pulse of the small event's shape that it counts, by bisection |
| model_noise | `.noise` at the comparator input, for a noise count rate by Rice's formula |

The return slope is fitted from 300 ns after the 2 fC event until CSA_OUT comes back within
120 mV of rest, and the tail from the 0.3 fC event's drop 300 ns and 900 ns after it. Where the
circuit returns faster, as with a slipped feedback leg, the slope window starts earlier, though
never within 100 ns of the event, and the tail samples come forward to where the drop falls to
5 mV and then to a twentieth of that. The channel keeps the fixed windows at every corner.

The shaper is fitted to SH_OUT of the three events with the model's own CSA as its input, since
the model's step leaves out the first 50 ns of CSA_OUT (its rise and ringing). The least counted
pulse gives the charge that the channel counts from, and the comparator's pole is chosen so that
the model counts from the same charge.

Node A of the comparator's first stage sits near ground at rest (0.15 to 0.19 V in model_rail)
and must climb to about 0.9 V before HIT rises, so an undershoot can pull it only a fifth of its
way to the trip further down. We map A linearly onto the input, 0 at rest and the threshold at the
trip, and the pole sees an input x below rest as depth (exp(x/knee) - 1). The depth is A's drop
from rest to the bottom of the sweep on that scale, and the knee is A's e-fold voltage over the
100 mV under rest. Above rest the input passes unchanged, so the pole and the rise delay are found
as before. The fall delay is measured on the 2 fC and on the 0.3 fC pulse of model_csa, whose
SH_OUT falls through the falling trip point at 0.5 to 0.7 and at 0.2 to 0.35 mV/ns (on the small
test step's pulse instead where a circuit does not count 0.3 fC), and the model
carries it between them as d0 + k / sqrt(slope), as for a first stage that discharges A with a
current growing with the overdrive. At fast_hot k is negative because a small pulse leaves A less far above
the trip, which outweighs its slower slope.

The same command then runs the channel (model_chain) and the model on one list of 16 events: the ten 2 fC events at 100 kHz, events of 0.85 and 1.2 times the
model's threshold, events of 0.8 and 1.25 times the model's threshold 1.5 us after a 2 fC event, in
its undershoot, 0.5 fC 3 us after one and 1 fC 2 us after one. The model alone then takes 20000
Poisson arrivals of 2 fC at a 100 kHz mean, with a fixed seed.

| Figure | Limit | tt | slow_cold | slow_hot | fast_hot | Status |
|---|---|---|---|---|---|---|
| Model pulse width against the transistors, worst (%) | 10 | 4.64 | 4.33 | 9.53 | 7.41 | met |
| Model count less the transistors' count, 16 events | 0 | 0 (14 and 14) | 0 (14 and 14) | 0 (14 and 14) | 0 (14 and 14) | met |
| Model count loss, 2 fC, Poisson at 100 kHz (%) | 8, stretch | 6.34 | 7.175 | 7.65 | 5.695 | met |
| Model's count threshold (fC) | 0.3 | 0.226 | 0.250 | 0.254 | 0.208 | met |
| Charge counted from by the channel (fC) | | 0.229 | 0.252 | 0.256 | 0.209 | printed |
| Noise at the comparator input (mV rms), `.noise` | | 5.69 | 4.52 | 5.25 | 7.55 | printed |
| Noise counts (1/s), Rice's formula on the static threshold | | 2.4e-6 | 9.7e-14 | 9.5e-10 | 0.29 | printed |

The table comes from the model bench in the CI run of revision ef21ffe (`signoff sim
signoff/channel.toml model --corner C` runs the same command at one corner in about 4 minutes).
The row model_threshold came later and holds a figure that the bench printed then; single runs of
revision dc5d5b1 at the four corners gave the same model figures.
The worst width is that of a small pulse near its threshold or on the tail of a 2 fC event, and
the 2 fC pulses agree within 1.5 % at every corner. At slow_hot the tail of 2 fC lasts longest
(0.82 nA against 11.6 fF), so the 0.5 fC event 3 us later starts deep in the undershoot, and the
transistors count it for 295 ns against the model's 267 ns, 9.53 % short. At fast_hot the worst
is the isolated event of 1.2 times the model's threshold, 174 ns in the model against 162 ns; a
pulse that only just reaches the threshold changes its width fastest with its charge. Short
noise excursions need more than the static threshold, so the noise count rate is an upper
estimate.

A rerun of model_chain at slow_hot with SH_OUT, SF_OUT, VTH and VREF_SH saved (revision 1c43e25,
extracted csa) puts most of what is left in SH_OUT itself: between the rising and the falling
trip points the model's shaper output, run in Python on that run's parameters, is about 24 ns
narrower than the transistors'. The rerun shows the comparator kicking VTH by up to 7 mV at each pulse and, through
C_TH, VREF_SH by up to 1.4 mV, which reaches SH_OUT through the shaper's gain, and the follower
settling in two parts; the model holds neither (doc/failures.rst).

The earlier models were run at every corner in single runs of revision c35f075 and its
predecessors, against 15.0 % at slow_hot for the first model, and the last change in the CI run
of ef21ffe, which gave the same figures as its single runs. The table gives the worst width error
(%); the count difference was 0 in every run.

| Change | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Loss during the rise on the new charge alone, and the floor from node A | 4.98 | 5.50 | 12.20 | 6.71 |
| The same, and the fall delay against the falling slope | 4.75 | 4.78 | 11.72 | 4.43 |
| The same, and each charge taken at its own time inside the 10 ns step (kept) | 4.64 | 4.33 | 9.53 | 7.41 |

The model used to take every charge at the end of a step and hold half of it over that step. The
shared events all fall on the 10 ns grid, so an event counted from 5 ns before or after its time,
whichever of two Icarus processes ran first, and MP2 returned the new charge over the whole step.
In Icarus, on the parameters of the slow_hot model run of 1c43e25, that made the 0.5 fC pulse
262.5 ns on the grid and 265.3 ns one nanosecond off it. The model now returns the old level up to
the charge's time and the new level after it, and tests/test_model.py checks that an event on
the grid and one a picosecond later give the same width within 0.1 ns.

The loss during the rise matters for events on the constant-current return. At fast_hot a 0.59 fC
event 1.5 us after 2 fC adds about 60 mV on the transistors, close to Q/Cf = 59.9 mV, while the
earlier model added 66 mV, and that larger step had hidden part of the comparator's late rise in the
undershoot.

| Parameter (CI runs of 0a26f07 and ef21ffe, the same values) | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Cf (fF) | 10.66 | 11.58 | 11.58 | 9.81 |
| I_fb (nA) | 1.009 | 1.009 | 0.816 | 0.817 |
| UT of the tail (mV) | 21.3 | 19.7 | 25.9 | 24.6 |
| Return lost during the rise (ns) | -72.1 | -69.2 | -73.3 | -79.7 |
| Follower gain | 0.998 | 0.998 | 0.998 | 0.998 |
| Shaper gain, time constant (ns), extra pole (ns) | 7.77, 157.5, 36 | 7.67, 192.5, 33 | 7.66, 195, 40 | 8.14, 122.5, 45 |
| Threshold, hysteresis (mV) | 43.3, 15.9 | 43.4, 16.5 | 45.1, 16.3 | 44.1, 12.4 |
| Comparator pole (ns), rise delay (ns) | 86.1, 17.3 | 87.9, 15.1 | 98.8, 20.3 | 88.6, 22.4 |
| Floor under rest, depth and knee (mV) | 10.4, 52.1 | 7.25, 49.1 | 9.75, 58.7 | 10.2, 56.9 |
| Fall delay d0 (ns) and k (ns times sqrt(mV/ns)) | 57.8, 2.78 | 55.8, 6.86 | 62.6, 2.74 | 68.8, -6.56 |
| Test charges (fC) | 0.517, 2.05 | 0.566, 2.23 | 0.565, 2.23 | 0.460, 1.85 |

The return lost during the rise comes out negative at every corner: taken back to the event time
along MP2's law, CSA_OUT from 100 to 300 ns after a small event is some 15 % larger per femtocoulomb
than after 2 fC, and a negative loss is the one parameter that gives both. The test charges are
those that give the model the measured test steps. They differ from the self-test bench's figures,
which compare the deepest point of each step with that of a 2 fC event, ringing included.

The planted fault feedback_length draws XMPFB, the csa's feedback leg in bias, 2 um long instead
of 8 um, the length of the NMOS sinks above it. The bench fits that circuit too, and the row
model_threshold fails on it. A CSA step is taken back to the event only from samples still 5 mV
above rest, since on that circuit the 0.3 fC step falls under CSA_OUT's overshoot of about 0.6 mV
within 200 ns. The figures come from single runs of `signoff sim signoff/channel.toml model
--corner C` on a copy of revision fa867ee with the patch applied.

| Figure, feedback_length applied | tt | slow_hot | fast_hot |
|---|---|---|---|
| I_fb (nA) | 4.77 | 4.45 | 4.57 |
| Tail time constant (ns) | 10.6 | 30.5 | 10.2 |
| Charge counted from by the channel (fC) | 0.332 | 0.380 | 0.291 |
| Model's count threshold (fC), limit 0.3 | 0.308, missed | 0.360, missed | 0.268, met |
| Model pulse width against the transistors, worst (%), limit 10 | 15.2, missed | 7.04, met | 31.9, missed |

## Self-test sequencer

rtl/sequencer.sv runs the channel's self-test on DVDD from the bench's 10 MHz clock. A rising edge
on start begins a sequence. We first watch HIT for 20 us with both test lines low, then raise
TEST_SMALL for 10 us and keep watching for the 30 us in which the injection node returns, and then
do the same with TEST_LARGE. Each step must give exactly one hit within 2 us of its rising edge. A
step without one sets miss, and every other hit from start to the end of the last quiet window sets
false_count, including a hit in a high window after its first 2 us. done then rises, and pass is set
when neither flag is. The results hold until the next start.

HIT is asynchronous, so it passes a two-flop synchroniser and a rising-edge detector, and a hit is
seen two to three clocks after it arrives. rst_n clears every register at once and is released
through two flops. start is taken as synchronous to clk.

| Port | Direction | Use |
|---|---|---|
| clk | input | 10 MHz clock |
| rst_n | input | asynchronous reset, active low |
| start | input | a rising edge begins a sequence when busy is low |
| hit | input | the channel's HIT, asynchronous |
| test_small, test_large | output | the channel's TEST_SMALL and TEST_LARGE |
| busy | output | high from start to done |
| done | output | high from the end of a sequence to the next start |
| pass | output | with done: neither miss nor false_count |
| miss | output | a test step gave no hit within 2 us |
| false_count | output | a hit outside the two response windows, or a second hit inside one |

| Window | Length | Parameter (clock cycles) |
|---|---|---|
| idle | 20 us | IDLE_CYCLES = 200 |
| response, the start of each high window | 2 us | RESPONSE_CYCLES = 20 |
| high | 10 us | HIGH_CYCLES = 100 |
| quiet | 30 us | QUIET_CYCLES = 300 |

Every hit in the 100 us from start to the end of the last quiet window counts, so a Ni-63 event
anywhere in it fails the sequence. With a source of activity r the chance of a clean pass is about
exp(-r x 100 us): 0.90 at 1 kevents/s, 0.37 at 10 kevents/s and 4.5e-5 at 100 kevents/s.
Self-test is therefore meant for production and for a shielded channel.

The bench sequencer_sim (`make sequencer`) runs two Icarus tops. tb/sequencer_tb.sv drives the
sequencer with the channel model (model/channel_model.sv) and checks the timeline of every
sequence. Directed channels come first: a good one, one whose threshold lies above the small step,
one that follows each hit with a second pulse, one whose hits arrive 3 us late, one with 2.5 us
pulses and one with a 2 fC event in the idle window, each expecting its own flags. Then 300
sequences run at each of 1, 3, 10, 30 and 100 kevents/s of 2 fC events with fixed seeds. The bench
knows every event time and predicts each sequence's flags, accepting either outcome only for an
event near a window edge or a test step, where it can merge with the test pulse or fall into its
undershoot. Every disagreement is a failure. The measured pass probability against rate goes to
pass_probability.csv in the run folder, beside exp(-r T) with T = 100 us at the nominal rate and at
the rate that the seeded draw actually gave. tb/sequencer_reset_tb.sv holds rst_n low with unknown
and then random inputs, releases it between clock edges, runs random starts and hits through
several sequences and a second reset in the middle of one, and counts every output bit that is
ever X or Z. It runs twice, on the RTL and on a gate netlist that the bench synthesises with Yosys
onto sg13g2_stdcell (typical Liberty, the kit's cell models), because RTL if and case statements
turn an unknown condition into a known branch. A state register without reset, for example, shows
no X in RTL but fills the outputs with X in gates. unknown_outputs is the sum of both runs.

flow/run.sh (`make flow`) takes the RTL through the stock OpenROAD flow of `$FLOW_HOME` on
sg13g2_stdcell, with its work folders under build/flow, timing the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty together. flow/sequencer.sdc sets the 10 MHz clock, 5 % early and late
derates and 20 ns of input and output delay, and bounds hit and rst_n by a 10 ns max delay
without a hold check, since both enter synchronisers. The bench sequencer_flow prints the routing
violations and the worst setup and hold slack over both corners, from the flow's own route
metrics and from a per-corner report that the flow's final session writes.

The figures below come from the sequencer_sim and sequencer_flow benches of the CI runs of
revisions 0a26f07 and ef21ffe, which gave the same figures. The worst setup slack is that of the
10 ns bound on the asynchronous inputs; the clocked paths keep 77.7 ns at the slow corner.

| Figure | Limit | Result |
|---|---|---|
| Bench failures, directed channels and 1,500 predicted sequences | 0 | 0 |
| Output bits ever X or Z in the reset test, RTL and gates | 0 | 0 and 0 |
| Routing violations (DRC and antenna) | 0 | 0 |
| Setup slack, slow and fast corners, 5 % derate (ns) | at least 0 | 9.645 and 9.857 |
| Hold slack, slow and fast corners, 5 % derate (ns) | at least 0 | 0.537 and 0.096 |

| Background rate (kevents/s) | 1 | 3 | 10 | 30 | 100 |
|---|---|---|---|---|---|
| Events drawn, per second (thousands) | 0.55 | 2.62 | 9.05 | 29.3 | 99.0 |
| Passes of 300 sequences | 285 | 237 | 127 | 14 | 0 |
| Measured pass probability | 0.950 | 0.790 | 0.423 | 0.047 | 0 |
| exp(-r x 100 us) at the drawn rate | 0.946 | 0.770 | 0.405 | 0.054 | 5.0e-5 |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.08 to 1.32 V | logic supply of the output stage and the up-shifters |
| VSS | ground | 0 V | common ground of both supplies |
| IN | input | VCOM (about 1.2 V) | detector anode |
| DET | output | AVDD through a low-pass of about 100 us | detector cathode bias; the detector sits between IN and DET |
| IREF | input | about 0.65 V | reference current, 1 uA nominal, 0.75 to 1.25 uA; it biases the blocks but does not set the threshold |
| TEST_SMALL | input | DVDD logic | high steps the injection node by 25 mV (0.5 fC) |
| TEST_LARGE | input | DVDD logic | high steps the injection node by 100 mV (2 fC) |
| HIT | output | DVDD logic | one pulse for each event above threshold; low while AVDD is off |

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: bias, csa, follower, shaper, comparator, selftest; channel.spice joins them |
| layout/ | csa.py and comparator.py, the klayout.db scripts that draw the two blocks, and picture.py, which renders doc/csa_layout.png and doc/comparator_layout.png |
| benches/ | ngspice decks, one a bench, the harness that the channel decks include (channel_bench.spice: DVDD, IREF, the detector, the test-line drivers and the HIT load), the V_BG guard and the startup control steps they include, the detector's bench model, the pulse measurement script, and the model bench (model.py with its decks model_*.sp, its measurements modelfit.py and its Icarus testbench model_events.sv) |
| rtl/ | the self-test sequencer in SystemVerilog |
| tb/ | the sequencer's self-checking Icarus bench and its reset test |
| flow/ | the sequencer's OpenROAD flow script, its config.mk and SDC |
| model/ | channel_model.sv, the real-number model of the channel |
| signoff/ | channel.toml and csa.toml with their locked limits, comparator.toml, and the list of open items |
| crossings/ | a configuration of the crossings outside the sign-off corners, run by `make crossings`, not by CI |
| datasheet/ | the configuration of the datasheet's plot benches, run by `make datasheet`, not by CI, and plots.py, which draws the plots |
| tests/ | tests of the pulse and model measurement scripts, their input cases, and the planted faults (faults/) |
| doc/ | the datasheet and its plots, the design review, the notes on design failures, the crossing runs and the layout picture |

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, KLayout, Magic, Netgen, Icarus
Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` and `signoff`, the sign-off tool
of this project's machines. `signoff` is required: it runs every bench at every corner and holds each
figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that fails stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make layout` | draws the csa and the comparator into build/layout/ (`make layout-png` also renders their pictures in doc/) |
| `make antenna` | the kit's antenna deck on the drawn csa and comparator; fails on any marker |
| `make chain` | ten 2 fC events through the whole channel at tt: counts, pulse widths, CSA step |
| `make model CORNER=tt` | the model bench at one corner: block runs, then the model against the channel on the same events |
| `make sim BENCH=noise CORNER=slow_hot` | one bench at one corner |
| `make sequencer` | the sequencer's Icarus bench and reset test |
| `make flow` | the sequencer through the stock OpenROAD flow, on two cores (FLOW_CORES) |
| `make crossings` | each block's shortest bench at the crossings and the slow supply ramps (doc/crossings.rst) |
| `make datasheet` | the plot benches at the sign-off corners, then the datasheet's plots in doc/ (matplotlib in build/venv) |
| `make test` | the CI check: the measurement tests, the open items, the layout and its antenna check, then `signoff run` on each configuration |

`.ci/run` checks for the tools (signoff, ngspice, KLayout, Magic, Netgen, Icarus, Yosys, OpenROAD),
the kit and OpenROAD-flow-scripts, and calls `make test`.

## Open items

signoff/pending lists what is not met, and `make test` prints it. It holds no row of
signoff/channel.toml or signoff/csa.toml, since every row was met wherever it was run, and it lists
the parts not built yet, bit extraction from event intervals and a second channel. A whole CI run
of the present revision had not finished when this was written, so the figures above come from the
runs they name. Known weaknesses that no row holds:

- Each operating point of the channel now takes some 1,900 Newton iterations, against 862 before
  DET, RST and the redrawn csa (tt, ngspice on the decks' own netlists), and the threshold bench
  solves eight of them for each of its 120 samples, so CI may run past its 30-minute aim. Neither
  nodesets, the shunt, KLU nor a looser tolerance brought the count down.

- The model's width row is met with little to spare at slow_hot (9.53 % against 10 %).
- The planted fault feedback_leg, a return current some 20 times too large, is caught by the pair
  row. Its 2 fC step is back within 120 mV of rest before CSA_OUT has rung out, so the model bench
  finds no constant-current return to fit there; the smaller slip feedback_length moves the model's
  threshold instead.
- The startup decks' operating point at AVDD = 0 V needs the 100 GOhm shunt and IREF at zero, and
  other sizes of the csa's reset switches or other shunt values made it fail at a slow corner
  (doc/failures.rst). A change near the power-on circuits can break it again.
- V_BG moves between 1.18 and 1.23 V during the supply_step disturbances. The count is not
  affected, but the bandgap's supply rejection has not been studied.
- `make crossings` and `make datasheet` were not run on this revision, so doc/crossings.rst and the
  datasheet's curves come from the earlier revisions they name, before DET and the new reset.
