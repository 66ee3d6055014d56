import numpy as np

PERIOD = 127
LEAD_BITS = 16
EXTRA_BITS = 8
FIRST_COUNTED = LEAD_BITS
LEAD_TIME = 2e-9
EDGE = 80e-12
LOW = 0.0
HIGH = 200e-6


# x^7 + x^6 + 1, seed all ones
def prbs7():
    state = 0x7F
    bits = []
    for _ in range(PERIOD):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, dtype=np.int8)


# end of a period, a period, its start
def pattern():
    period = prbs7()
    return np.concatenate([period[-LEAD_BITS:], period, period[:EXTRA_BITS]])


# edge of bit k starts at lead + k * bit_time
def pwl(bits, bit_time, edge=EDGE, lead=LEAD_TIME, low=LOW, high=HIGH):
    if not 0 < edge < bit_time:
        raise ValueError("edge must be shorter than a bit")
    levels = np.where(np.asarray(bits) > 0, high, low)
    middle = (low + high) / 2
    points = [(0.0, middle)]
    previous = middle
    for k, level in enumerate(levels):
        if level != previous:
            start = lead + k * bit_time
            points += [(start, previous), (start + edge, level)]
            previous = level
    points.append((lead + len(levels) * bit_time, previous))
    time, current = np.array(points).T
    return time, current
