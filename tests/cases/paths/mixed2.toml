# mixed2: the cells of mixed1 in another order through other pins, xnor2_1's A in its negative sense

input_slew_ns = 0.05
output_load_pf = 0.005

[[stage]]
cell = "sky130_fd_sc_hd__xnor2_1"
from = "A"
to = "Y"
wire_pf = 0.004
side = { B = 0 }

# A to COUT with B high and CIN low
[[stage]]
cell = "sky130_fd_sc_hd__fa_1"
from = "A"
to = "COUT"
wire_pf = 0.002
side = { B = 1, CIN = 0 }

[[stage]]
cell = "sky130_fd_sc_hd__clkbuf_8"
from = "A"
to = "X"
wire_pf = 0.005

[[stage]]
cell = "sky130_fd_sc_hd__a2bb2oi_1"
from = "B1"
to = "Y"
wire_pf = 0.001
side = { A1_N = 1, A2_N = 0, B2 = 1 }

[[stage]]
cell = "sky130_fd_sc_hd__nor4_2"
from = "C"
to = "Y"
wire_pf = 0.003
side = { A = 0, B = 0, D = 0 }

# S in its negative sense, A0 high and A1 low
[[stage]]
cell = "sky130_fd_sc_hd__mux2_2"
from = "S"
to = "X"
wire_pf = 0.002
side = { A0 = 1, A1 = 0 }
