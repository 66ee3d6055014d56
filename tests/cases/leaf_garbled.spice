* leaf cut into pieces
.subckt leaf a b vss
X0 a
.ends
