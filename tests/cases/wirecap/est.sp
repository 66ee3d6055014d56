* the same top with estimated loads
.subckt top IN OUT VSS
xa IN a b VSS blk
xb a b OUT VSS blk
xwa a VSS cparasitic c=5f
xwb b VSS cparasitic c=5f
.ends top
