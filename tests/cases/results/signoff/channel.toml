include = "signoff/channel.limits.toml"
name = "channel"

[library]
cells = ["bias", "csa"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "csa"
layout = "build/layout/csa.gds"

[[bench]]
name = "chain"
deck = "benches/chain.sp"

[[bench]]
name = "idle"
deck = "benches/idle.sp"

[[bench]]
name = "threshold"
deck = "benches/threshold.sp"

[[bench]]
name = "model"
command = "python3 benches/model/model.py"
cell = ["bias", "csa"]

[[bench]]
name = "sequencer_sim"
command = "python3 benches/sequencer_sim.py"
no_corners = "logic in Icarus"

[[spec]]
name = "pulse_width_mismatch"
about = "Comparator pulse width for 2 fC, every one of 10 mismatch samples"
figure = "chain.pulse_width_us"
unit = "us"
samples = 10
min = 0.4
max = 1.5
corners = ["tt"]
reason = "a short fixed-seed run at typical"
