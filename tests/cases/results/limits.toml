# results-table case: the included part
[[spec]]
name = "timing_noise"
about = "Single-shot timing noise, estimate from .noise on the capacitor, sources and comparator"
figure = "noise.jitter_ps"
max = 40
unit = "ps"

[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"
