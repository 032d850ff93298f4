* pufade cell deck: {cell} at {corner}
{header}
{netlist}
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vpb vpb 0 {vdd}
Vnb vnb 0 0
{inputs}
Xdut {nets} {cell}
{loads}
.options reltol={reltol} chgtol={chgtol} trtol={trtol} itl1=100 itl2=50 itl4=10
.end
