divider deck with a known answer
* 1 V across 3 kohm and 1 kohm: 0.25 V at mid; the cell divider comes from the netlist
xdut top mid divider
vtop top 0 dc 1
.control
op
let mid_v = v(mid)
print mid_v
.endc
.end
