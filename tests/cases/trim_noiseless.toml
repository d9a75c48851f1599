# ideal converter without noise or offsets
tolerance_pct = 0.005

[[case]]
delta_pct = 0.4
word = 131
word_bits = 131

[[case]]
delta_pct = -0.4
word = -131
word_bits = 893
