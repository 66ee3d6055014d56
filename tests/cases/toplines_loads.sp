* top with loads
.subckt top A B VSS
xa A n1 VSS blk
xb n1 B VSS blk
xw1 n1 VSS cparasitic c=10f
.ends top
