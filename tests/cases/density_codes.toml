# code widths in LSB that differ from one; expected DNL at those codes
samples = 1048576
amplitude = 470.0
offset = 0.0
cycles_per_sample = 0.09950371902099892
tolerance = 0.05

[[case]]
widths = { 300 = 1.5 }
worst_code = 300
worst_dnl = 0.5

[[case]]
widths = { 300 = 1.5, 700 = 0.3 }
worst_code = 700
worst_dnl = 0.7

[[case]]
widths = { 300 = 0.3, 700 = 1.5 }
worst_code = 300
worst_dnl = 0.7
