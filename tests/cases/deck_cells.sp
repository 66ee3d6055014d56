* cells for the deck runner's test: a divider, and a two-level tree of ideal MOS
.subckt divider top mid
rup top mid 3k
rdown mid 0 1k
.ends
.subckt leaf d g s
xm1 d g s 0 ideal_nmos gm=1m
xm2 d g s 0 other_part gm=1m
.ends
.subckt tree a b
xl1 a b 0 leaf
xl2 b a 0 leaf
xm3 a a 0 0 ideal_nmos gm=1m
.ends
