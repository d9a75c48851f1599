# Delta beyond DELTA_TRIM's -1.5625 % to +1.5594 %
noise_lsb = 0.2
seed = 17
deltas_pct = [1.6, -1.6]
