* top: two blocks joined by a and b
.subckt top IN OUT VSS
xa IN a b VSS blk
xb a b OUT VSS blk
.ends top
