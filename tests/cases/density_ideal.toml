# sine on the 10-bit code scale, ideal quantizer
samples = 1048576
amplitude = 478.0
offset = 0.37
cycles_per_sample = 0.09950371902099892
dnl_limit = 0.1
