"""The trimmed transfer function that every part is trimmed to and read by."""

VOUT_AT_PIVOT_V = 0.710
PIVOT_C = 25.0
SLOPE_V_PER_C = 6.00e-3
LOW_C = -20.0
HIGH_C = 100.0


def vout(temp_c):
    return VOUT_AT_PIVOT_V + SLOPE_V_PER_C * (temp_c - PIVOT_C)


def reading(vout_v):
    return PIVOT_C + (vout_v - VOUT_AT_PIVOT_V) / SLOPE_V_PER_C
