# Benches

Each bench is an ngspice deck or a script that a configuration lists under `[[bench]]`. The channel
decks include channel_bench.spice, which places the whole channel with DVDD, IREF, the detector,
the test-line drivers and the HIT load, and set AVDD and the events themselves. A deck prints its
figures as `name = number`, and `post` scripts such as pulses.py print more from the waves that the
deck wrote. Most decks refuse to print a figure when V_BG left 1.1 to 1.3 V (bandgap_guard.ctl).

## Running one bench

```
signoff sim signoff/channel.toml chain --corner tt
```

runs one bench at one corner and prints everything it prints. `--samples 0` leaves out the
mismatch samples, and `--out build/NAME` puts the run under a folder of your own. Each run has its
own folder with the filled deck (run.sp), the ngspice log (run.log), the waves and the post
script's log (post.log):

| Command | Folder of one run |
|---|---|
| `signoff sim signoff/CONFIG.toml BENCH --corner CORNER` | build/signoff/CONFIG.sim.BENCH/spec/BENCH/CORNER/ |
| the same with `--out build/NAME` | build/NAME/spec/BENCH/CORNER/ |
| `make test` (`signoff run` on each configuration) | build/signoff/CONFIG/spec/BENCH/CORNER/ |

CONFIG is the name of a configuration in signoff/, such as channel or csa.

A mismatch sample runs in CORNER_sample_N beside the nominal folder. Each command also leaves
spec/values.csv and spec/table.md beside the bench folders, and `make results` writes the tables
of README.md and doc/datasheet.rst from those of `make test`.

## Decks and scripts

| Bench | Configuration | Drives | Prints |
|---|---|---|---|
| chain | channel | ten 2 fC events at 100 kHz through the channel | counts, pulse widths and CSA step (pulses.py events) |
| pair | channel, crossings | 2 fC, then 0.5 fC 3 us later | counts, pulse widths, excursions of VREF_SH and VTH |
| threshold | channel, crossings | one event, bisected to the least charge that HIT counts | threshold_fc, vth_mv, threshold_over_enc |
| noise | channel, crossings | `.noise` at the comparator input, a 0.2 fC event for the gain, and an rppd resistor alone | enc_e, rppd_noise_ratio |
| idle | channel | the settled channel with no events | supply_ua, avdd_ua, dvdd_ua |
| selftest_run | channel, crossings | a 2 fC reference event, then both edges of TEST_SMALL and TEST_LARGE | hits in each window, injected charges (pulses.py selftest) |
| supply_step | channel | AVDD steps of +-20 mV and a 5 mV 1 MHz sine at rest, then 2 fC | counts, largest and least AVDD - DET, least READY |
| startup | channel | DVDD first, AVDD and IREF ramped over 10 us, 0.3 fC after READY, 2 fC at 200 us | counts, READY's time and CSA_OUT's swing (pulses.py startup) |
| startup_slow | channel | the same over 100 us, 2 fC at 260 us | as startup |
| startup_iref_low, startup_iref_high | channel | startup at IREF 0.75 uA and 1.25 uA | as startup |
| startup_ramp | crossings | the same over the corner's `ramp`, 2 fC at 1.2 ms | as startup |
| csa_loop | channel, csa, crossings | csa loop gain, opened between INN and IN, with the detector and the follower | pm_deg, ugf_hz, dc_gain_db |
| shaper_loop | channel, crossings | shaper loop gain, opened inside the shaper, with the comparator load | pm_deg, ugf_hz, dc_gain_db, baseline_mv |
| bandgap_loop | channel, crossings | bandgap loop gain, opened between the error amplifier and the core | pm_deg, ugf_hz, dc_loop_db, v_bg |
| event | datasheet | one 2 fC event | waves of CSA_OUT, SH_OUT, VREF_SH, VTH and HIT (event.dat) |
| width | datasheet | one event of each charge from 0.3 to 3 fC | waves of HIT and SH_OUT (width_*.dat) |
| recovery | datasheet | a 2 fC event, then a second event bisected at each delay | recovery.dat, threshold against delay |
| model | channel | model/model.py: the decks in model/ at the corner, then the channel model in Icarus | the model's parameters (channel_parameters.svh) and its figures against the channel |
| sequencer_sim | channel | sequencer_sim.py: the sequencer's Icarus bench and reset test | failures, unknown_outputs, pass_probability.csv |
| sequencer_flow | channel | sequencer_flow.py: flow/run.sh, then flow_figures.py | route_violations, setup_slack_ns, hold_slack_ns |

The configurations are signoff/channel.toml, signoff/csa.toml, datasheet/datasheet.toml (`make
datasheet`) and crossings/crossings.toml (`make crossings`).

## Model bench

model/ holds the model bench: model.py runs its decks in ngspice, fits the parameters with
modelfit.py and drives model/channel_model.sv with model_events.sv in Icarus. Its decks hold
`@name@` fields that model.py fills in, so they do not run on their own.

| Deck | Drives |
|---|---|
| model_csa | the channel with TEST_SMALL raised, 2 fC and 0.3 fC |
| model_selftest | the channel with TEST_LARGE raised |
| model_shaper | follower and shaper from a stepped CSA_OUT |
| model_comparator | the comparator from a slow triangle on SH_OUT |
| model_rail | the comparator from a DC sweep of SH_OUT from 200 mV under VREF_SH |
| model_pulse | the comparator, bisected to the least pulse of the small event's shape that it counts |
| model_noise | `.noise` at the comparator input |
| model_chain | the channel on the bench's list of 16 events, shared with the model |

## Included files

| File | Use |
|---|---|
| channel_bench.spice | the channel on its bench, included by every channel deck |
| detector.spice | the PIN diode's bench model: 1 pF, charge pulses, leakage and its shot noise |
| bandgap_guard.ctl | the V_BG and power-on guard after a transient |
| startup.ctl, startup_events.spice | the run and the 0.3 fC event after READY of the startup decks |
| pulses.py | counts, widths and steps from the waves of a post step |
