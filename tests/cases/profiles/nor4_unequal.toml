# Mission profile for the hand calculation of nor4_2: 150 C, duty 0.6 and four unequal signal probabilities

years = 10
temperature_c = 150
duty = 0.6
vdd_v = 1.8
body_bias_v = 0.0

[signal_probability]
default = 0.5

[signal_probability.sky130_fd_sc_hd__nor4_2]
A = 0.1
B = 0.3
C = 0.7
D = 0.9
