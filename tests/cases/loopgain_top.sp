.include loopgain_cells.sp
.subckt looptop out
xtwo out twopole
xloaded loaded_in loaded
xdiff diff_p diff_n diffloop
.ends
