* the same top without loads, its lines in another order
.subckt top A B VSS
xb n1 B VSS blk
xa A n1 VSS blk
.ends top
