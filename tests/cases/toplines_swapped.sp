* the same top with two nets of one instance swapped
.subckt top A B VSS
xa n1 A VSS blk
xb n1 B VSS blk
.ends top
