daulux ACG boost loop gain, with the 0.5 pF photodiode
* The loop IN -> Cc -> MB gate -> MB drain (G1) -> M1 gate -> IN is cut at the boost
* device's gate on the signal half (acg:bgp) by python3 -m daulux.loopgain. The loop is
* AC-coupled: |T| is small below the Cc, RG corner, so the margin is read at the falling
* crossing. The operating point gives gm1 and gm_B R_B = gm_B x (V(VDD) - V(G1)) / I_B.
* Fast range, dark input.
.include world.inc
.include ../design/daulux.sp
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux
.op
.ac dec 40 1k 50g
.end
