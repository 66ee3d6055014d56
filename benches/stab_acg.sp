daulux ACG boost loop gain, with the 0.5 pF photodiode
* The loop IN -> Cc -> MB gate -> MB drain (G1) -> M1 gate -> IN is cut at the boost
* device's gate on the signal half (acg:bgp) by python3 -m daulux.loopgain. The loop is
* AC-coupled: |T| is small below the Cc, RG corner, so the margin is read at the falling
* crossing. Fast range, dark input.
* Its other figures come from benches/acg_input.sp, from node voltages and source currents
* only, so that they hold on the extracted acg (design review R10): gin_ms, gm1 (1 + gm_B R_B)
* at 30 MHz; f1_ghz; gmb_rb_30m, gm_B R_B as |v(g1p)/v(bgp)| at 30 MHz; ird_ua, M1's current
* read from the RD drop (less Rf's DC share at X); rd_ohm, RD at the corner from a replica.
* They replace the device probes' gm1_ms and gmb_rb (gm_B x (V(VDD) - V(G1)) / I_B), which
* fail on an extracted acg.
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux
.op
.ac dec 40 1k 50g
.end
