# sine on the 12-bit code scale plus white noise, rounded by an ideal quantizer;
# frequency fs / sqrt(101)
cycles_per_sample = 0.09950371902099892
tolerance_db = 0.25

[[case]]
amplitude = 1920.0
noise_rms = 2.0
harmonic3_dbc = -200.0
seed = 3

[[case]]
amplitude = 1920.0
noise_rms = 0.5
harmonic3_dbc = -60.0
seed = 5

[[case]]
amplitude = 600.0
noise_rms = 1.0
harmonic3_dbc = -200.0
seed = 9
