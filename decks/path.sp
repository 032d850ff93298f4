* pufade path deck: {path} at {corner}
{header}
{netlists}
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vpb vpb 0 {vdd}
Vnb vnb 0 0
Vin in 0 pwl(0 0 1n 0)
{stages}
{wires}
Bdraw draw 0 V = -i(vpwr)
.options reltol={reltol} chgtol={chgtol} trtol={trtol} gmin={gmin} itl1=100 itl2=50 itl4=10
.end
