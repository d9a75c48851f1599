# a full set at 0.2 LSB' rms of input noise, offsets well inside the over-range
tolerance_pct = 0.005
noise_lsb = 0.2
mdac_offset_mv = 5.0
sar_offset_mv = -3.0
seed = 7

[[case]]
delta_pct = 0.4
word = 131

[[case]]
delta_pct = -0.4
word = -131
