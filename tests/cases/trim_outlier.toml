# TEST_OUT inverted on every level of one side, so that side measures -Delta
delta_pct = 0.4
noise_lsb = 0.2
seed = 13
sides = [1, -1]
