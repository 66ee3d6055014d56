"""Model of the receiver's errors and noise, composed from fitted block runs.

Each range's transimpedance is a two-pole low-pass Zt0 / (1 + s/(w0 q) + s^2/w0^2) times the
DC loop's high-pass s / (s + w_hp) (response); the output buffer limits as vlim tanh(v / vlim)
(limiter); noise is the blocks' output densities referred to the input and summed as
uncorrelated sources (noise); offset and supply gain are sigmas, each the root sum of squares of
a sensitivity times a device sigma from the kit's Pelgrom coefficients (mismatch). Every
parameter is fitted from block runs at the same corner, and the long PRBS records built from them
are estimates, not simulations (records).
"""
