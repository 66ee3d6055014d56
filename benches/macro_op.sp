daulux macro operating point with wire resistance (the macro's grounds, supply and rail)
* python3 -m daulux.macroreview adds an .op that prints the voltages of the extracted macro's
* net pieces named in its netlist: the DC loop's masters' and the input sinks' grounds, the
* buffer loads' supply heads; it reads the rail's metal from the same netlist's resistors
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
.end
