# chain11: eleven inv_1 in series, as in case study 2 of the burn-in slides

input_slew_ns = 0.05
output_load_pf = 0.005

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
from = "A"
to = "Y"
wire_pf = 0.002

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
from = "A"
to = "Y"
wire_pf = 0.002

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
from = "A"
to = "Y"
wire_pf = 0.002

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
from = "A"
to = "Y"
wire_pf = 0.002

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
from = "A"
to = "Y"
wire_pf = 0.002

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
from = "A"
to = "Y"
wire_pf = 0.002

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
from = "A"
to = "Y"
wire_pf = 0.002

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
from = "A"
to = "Y"
wire_pf = 0.002

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
from = "A"
to = "Y"
wire_pf = 0.002

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
from = "A"
to = "Y"
wire_pf = 0.002

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
from = "A"
to = "Y"
wire_pf = 0.002
