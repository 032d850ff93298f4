# Mission profile for the hand calculation under forward body bias: inv_1 at 150 C with its PMOS body 0.3 V below VPWR

years = 10
temperature_c = 150
duty = 1.0
vdd_v = 1.8
body_bias_v = 0.3

[signal_probability]
default = 0.5
