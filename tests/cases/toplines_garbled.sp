* a top cut short
.subckt top A B VSS
xa A n1 VSS blk
