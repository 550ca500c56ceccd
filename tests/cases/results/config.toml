# results-table case: a configuration of two rows, one of them from an included file
include = "results/limits.toml"

[[spec]]
name = "timing_noise_stretch"
about = "Single-shot timing noise, stretch goal"
figure = "noise.jitter_ps"
max = 20
unit = "ps"
