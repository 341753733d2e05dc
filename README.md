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

The csa (OTA, Cf, MP2 and the feedback bias cell) is drawn by a klayout.db script, with MP3A, MP2
and MP3B common-centroid, the 25:1 mirror as a common-centroid array around MN2 and the input pair
cross-coupled. The channel's benches simulate it extracted.

```
            TEST_SMALL TEST_LARGE (DVDD logic)
                 |        |
             +---v--------v---+
             |    selftest    |  20 fF cap_cmim, rppd taps, fast rise, slow return
             +-------+--------+
                     | INJ (bottom plate; top plate on IN)
 detector ---- IN ---+--> csa --> follower --> shaper --> comparator --> HIT (DVDD)
 (1 pF, Q pulse,        |  CSA_OUT      SF_OUT     SH_OUT        ^
  leakage)              |                          ^ VREF_SH     | VTH
                     VCOM, VFB <------ bias -------+-------------+
                                        ^ IREF 1 uA
```

## Results

The figures come from the clean-clone CI run of this revision (`bash .ci/run`, which runs
`signoff run` on signoff/channel.toml and signoff/csa.toml), with the csa extracted from its drawn
layout and every other block as a schematic with estimated wire loads. Rows with mismatch use fixed
seeds. ENC is a `.noise` estimate, since ngspice transients carry no device noise. That run was
stopped before it reached the threshold rows at slow_hot and fast_hot, the pair, the chain's
mismatch samples, the fault and signoff/csa.toml. `signoff run signoff/csa.toml` and the fault
check were run apart on a clean clone, and the other cells say "not in that run" or give a
single-corner `signoff sim` run of this revision instead (extracted csa unless the cell says
schematic). The start-up row comes from single runs of
the present startup deck (`signoff sim signoff/channel.toml startup --corner C`), whose solver
shunt changed after that run. The crossings of process, supply and passives are in
doc/crossings.rst.

| Figure | Limit | tt | slow_cold | slow_hot | fast_hot | Status |
|---|---|---|---|---|---|---|
| 2 fC events counted once, of ten at 100 kHz | 10 | 10 | 10 | 10 | 10 | met |
| Pulse width for 2 fC (us) | 0.4 to 1.5 | 0.62 | 0.70 | 0.75 | 0.55 | met |
| CSA step for 2 fC (mV) | spread 15 % | 213.2 | 201.3 | 198.1 | 221.5 | met, spread 7.1 % |
| CSA loop phase margin (deg), extracted csa | 55 | 65.0 | 62.9 | 62.9 | 66.9 | met |
| Shaper loop phase margin (deg) | 55 | 72.8 | 73.4 | 76.4 | 68.3 | met |
| Start-up from a 10 us ramp: event counted, no stray pulse | 1 | 1 | 1 | 1 | 1 | met |
| Threshold, mean plus 3 sigma (fC) | 0.3 | 0.242 | 0.267 (30 samples, single run) | not in that run | 0.220 (8 samples, single run) | met where run |
| Threshold mismatch sigma (fC) | 0.05 | 0.0039 | 0.0046 (30 samples, single run) | not in that run | 0.0034 (8 samples, single run) | met where run |
| Threshold over noise, mean less 3 sigma | 5.5 | 9.08 | 11.02 (30 samples, single run) | not in that run | 7.32 (8 samples, single run) | met where run |
| ENC (e rms) | 300 (stretch 200) | 152.8 | | 157.4 | | met, stretch met |
| Idle supply current, AVDD and DVDD (uA) | 200 | 163.6 | | | | met |
| Self-test hits, rising edges (0.5 fC, 2 fC) | 1 each | 1, 1 | 1, 1 | 1, 1 | 1, 1 | met |
| Self-test hits after falling edges | 0 | 0 | 0 | 0 | 0 | met |
| Self-test charge, small step (fC) | 0.375 to 0.625 | 0.49 | 0.50 | 0.51 | 0.47 | met |
| Self-test charge, large step (fC) | 1.5 to 2.5 | 1.76 | 1.86 | 1.89 | 1.68 | met |
| 2 fC then 0.5 fC 3 us later, both counted once | 2 | 2 (single run) | 2 (single run) | 2 (single run) | 2 (single run) | met |
| VREF_SH and VTH - VREF_SH excursion in the pair (mV) | | 1.7, 6.9 | 1.5, 6.4 | 1.5, 6.0 | 2.0, 7.2 | printed |
| Bandgap loop phase margin (deg) | 55 | 68.5 (single run) | 66.8 (single run) | 70.9 (single run) | 70.7 (single run) | met |
| V_BG (V) | 1.1 to 1.3 | 1.201 | 1.198 | 1.199 | 1.203 | met |
| Pulse width for 2 fC over 10 mismatch samples (us) | 0.4 to 1.5 | 0.604 to 0.637 (single run) | | | | met |

The drawn csa is 152.1 um by 130.6 um (doc/csa_layout.png), with no DRC error and an LVS match in
`signoff run signoff/csa.toml`. The model, the sequencer and its flow and their planted faults
are not built yet. Their rows stand in `signoff/pending`, so the channel's run ends in
`SIGNOFF OPEN`. doc/datasheet.rst describes the channel as a product. Its plot of the self-test
pass probability waits for the sequencer bench.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.08 to 1.32 V | logic supply of the output stage and the up-shifters |
| VSS | ground | 0 V | common ground of both supplies |
| IN | input | VCOM (about 1.2 V) | detector anode; the cathode is biased at AVDD |
| IREF | input | about 0.65 V | 1 uA reference current; it biases the blocks but does not set the threshold |
| TEST_SMALL | input | DVDD logic | high steps the injection node by 25 mV (0.5 fC) |
| TEST_LARGE | input | DVDD logic | high steps the injection node by 100 mV (2 fC) |
| HIT | output | DVDD logic | one pulse for each event above threshold; low while AVDD is off |

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: bias, csa, follower, shaper, comparator, selftest; channel.spice joins them |
| layout/ | csa.py, the klayout.db script that draws the csa, and csa_png.py, which renders doc/csa_layout.png |
| benches/ | ngspice decks, one a bench, the detector's bench model and the pulse measurement script |
| signoff/ | channel.toml and csa.toml with their locked limits, and the list of open items |
| crossings/ | a configuration of the crossings outside the sign-off corners, run by `make crossings`, not by CI |
| datasheet/ | the configuration of the datasheet's plot benches, run by `make datasheet`, not by CI, and plots.py, which draws the plots |
| tests/ | tests of the pulse measurement script, their input cases, and the planted faults (faults/) |
| doc/ | the datasheet and its plots, the design review, the notes on design failures, the crossing runs and the layout picture |

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, KLayout, Magic, Netgen and `signoff`, the sign-off tool
of this project's machines. `signoff` is required: it runs every bench at every corner and holds each
figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that fails stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make layout` | draws the csa into build/layout/csa.gds (`make layout-png` also renders doc/csa_layout.png) |
| `make chain` | ten 2 fC events through the whole channel at tt: counts, pulse widths, CSA step |
| `make sim BENCH=noise CORNER=slow_hot` | one bench at one corner |
| `make crossings` | each block's shortest bench at the crossings and the slow supply ramps (doc/crossings.rst) |
| `make datasheet` | the plot benches at the sign-off corners, then the datasheet's plots in doc/ (matplotlib in build/venv) |
| `make test` | the CI check: the measurement tests, the open items, the layout, then `signoff run` on each configuration |

`.ci/run` checks for the tools (signoff, ngspice, KLayout, Magic, Netgen) and the kit, and calls
`make test`.
