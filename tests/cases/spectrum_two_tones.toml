# two tones of unequal size, in both orders of frequency
large = 1500.0
small = 300.0
low_cycles_per_sample = 0.0611
high_cycles_per_sample = 0.1832
