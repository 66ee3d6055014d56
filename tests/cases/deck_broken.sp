deck whose print names a vector that does not exist
xdut top mid divider
vtop top 0 dc 1
.control
op
print v(nowhere)
.endc
.end
