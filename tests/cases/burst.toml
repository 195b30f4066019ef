# Three-tone burst for the waveform, model and spectrum runs
record = 4096
sample_rate_hz = 200e6
bins = [211, 307, 461]
amplitude_v = 0.080
# Phases drawn once from numpy's default_rng(1), then fixed
phases_rad = [3.21587, 5.97194, 0.90578]

[dither]
seed = 7
first_bin = 560
last_bin = 800
peak_slope_units = 2.0
