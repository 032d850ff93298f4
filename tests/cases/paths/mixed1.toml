# mixed1: six cells, a2bb2oi_1 and fa_1 held at fast side states, xnor2_1's A in its positive sense

input_slew_ns = 0.05
output_load_pf = 0.005

# A1_N with B1 and B2 low: 114 ps rising against 163 ps with B2 high
[[stage]]
cell = "sky130_fd_sc_hd__a2bb2oi_1"
from = "A1_N"
to = "Y"
wire_pf = 0.001
side = { A2_N = 0, B1 = 0, B2 = 0 }

[[stage]]
cell = "sky130_fd_sc_hd__mux2_2"
from = "A0"
to = "X"
wire_pf = 0.002
side = { A1 = 0, S = 0 }

# CIN with A and B high, the faster of the two positive states
[[stage]]
cell = "sky130_fd_sc_hd__fa_1"
from = "CIN"
to = "SUM"
wire_pf = 0.003
side = { A = 1, B = 1 }

[[stage]]
cell = "sky130_fd_sc_hd__nor4_2"
from = "A"
to = "Y"
wire_pf = 0.004
side = { B = 0, C = 0, D = 0 }

[[stage]]
cell = "sky130_fd_sc_hd__clkbuf_8"
from = "A"
to = "X"
wire_pf = 0.005

[[stage]]
cell = "sky130_fd_sc_hd__xnor2_1"
from = "A"
to = "Y"
wire_pf = 0.002
side = { B = 1 }
