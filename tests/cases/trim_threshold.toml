# the first positive level of the plan replaced by one at 0.15 V, the upper sub-ADC threshold
# moved from 0.125 V; a shift of 25 mV puts the threshold on the level itself
level_v = 0.15
delta_pct = 0.4
noise_lsb = 0.2
seed = 11
threshold_shifts_mv = [60.0, -60.0, 25.0]
