# full-scale sine at fs / sqrt(101) on the ideal converter with Delta trimmed
delta_pct = 0.4
amplitude_v = 0.5
cycles_per_sample = 0.09950371902099892
phase = 0.3
margin_db = 1.0
