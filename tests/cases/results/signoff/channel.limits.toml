# Fixture of tests/test_results.py: two corners and a row of each kind that doc/results.py shows

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 3.0
temp = 70

[[spec]]
name = "events_counted"
about = "Ten 2 fC events at 100 kHz, each counted exactly once"
figure = "chain.counted_once"
min = 10
max = 10

[[spec]]
name = "pulse_width"
about = "Comparator pulse width for 2 fC"
figure = "chain.pulse_width_us"
unit = "us"
min = 0.4
max = 1.5

[[spec]]
name = "supply_current"
about = "Idle supply current, AVDD and DVDD, schematic at typical"
figure = "idle.supply_ua"
unit = "uA"
max = 200
corners = ["tt"]
reason = "the specification holds supply current at the typical corner"

[[spec]]
name = "threshold_window_high"
about = "Count threshold, mean plus 3 sigma, below the smallest event of 0.3 fC"
figure = "threshold.threshold_fc"
unit = "fC"
samples = 30
statistic = "3sigma"
max = 0.3
corners = ["tt", "slow_hot"]
reason = "every corner"

[[spec]]
name = "threshold_sigma"
about = "Input-referred count threshold, mismatch sigma, no trim"
figure = "threshold.threshold_fc"
unit = "fC"
samples = 30
statistic = "sigma"
max = 0.05

[[spec]]
name = "model_count_loss"
about = "Model count loss, Poisson arrivals averaging 100 kHz"
figure = "model.count_loss_pct"
unit = "%"
max = 8
stretch = true

[[spec]]
name = "sequencer_bench"
about = "Self-checking sequencer bench around the channel model, Icarus"
figure = "sequencer_sim.failures"
max = 0
corners = ["tt"]
reason = "logic bench in Icarus: no analog corner bears on it"

[[goal]]
figure = "csa_step_spread_pct"
value = "100 * abs(spec.pulse_width / spec.pulse_width - 1)"
max = 15
