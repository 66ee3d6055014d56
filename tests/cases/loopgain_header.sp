.option reltol=1e-6
.temp 27
.subckt ideal_nmos d g s b params: gm=1m
gdrain d s g s {gm}
.ends
.subckt loaded_nmos d g s b params: gm=1m rgate=10k cgate=1p
gdrain d s g s {gm}
rgate g s {rgate}
cgate g s {cgate}
.ends
