"""Model of the receiver's errors and noise, composed from fitted block runs.

Each range's transimpedance is a two-pole low-pass Zt0 / (1 + s/(w0 q) + s^2/w0^2) times the
DC loop's return 1 / (1 + L(s)), L(s) = L0 / (1 + s/w_p) crossing unity at w_hp, which leaves
1 / (1 + L0) of DC (response); the output buffer limits as vlim tanh(v / vlim)
(limiter); noise is the blocks' output densities referred to the input and summed as
uncorrelated sources (noise); offset and supply gain are sigmas, each the root sum of squares of
a sensitivity times a device sigma from the kit's Pelgrom coefficients (mismatch). Every
parameter is fitted from block runs at the same corner, and the long PRBS records built from them
are estimates, not simulations (records).
"""
