* Starting guesses for the benches that hold the whole daulux cell as xdut (the model's block
* benches hold no agc and leave this out): the overload mode's fast attack at rest, its
* comparator's output at ground, its mirror's gate at the rail, the pair's tail under it. With
* the high-gain comparator inside the loop through IN, gmin stepping otherwise failed at a few
* corners
.nodeset v(xdut.xagc.fb)=0 v(xdut.xagc.fq)={vdd} v(xdut.xagc.fs)={vdd-0.2}
