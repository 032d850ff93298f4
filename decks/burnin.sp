* pufade burn-in deck: {chains} copies of {path} at {corner} with mismatch, seed {seed}
{header}
{netlist}
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vpb vpb 0 {vdd}
Vnb vnb 0 0
Vin in 0 pwl(0 0 1n 0)
{stages}
{wires}
Bdraw draw 0 V = -i(vpwr)
Boutputs outputs 0 V = {outputs}
.save time v(in) v(draw) v(outputs) {saved}
.options reltol={reltol} chgtol={chgtol} trtol={trtol} gmin={gmin} itl1=100 itl2=50 itl4=10
.end
