# The arcs allowance of 5 % or 2 ps, whichever is larger, and the refinement bound of a quarter of it
ALLOWANCE_SHARE = 0.05
ALLOWANCE_NS = 0.002
QUARTER_SHARE = ALLOWANCE_SHARE / 4
QUARTER_NS = ALLOWANCE_NS / 4


def allowance(direct, time_factor=1.0):
    """5 % of direct or 2 ps, whichever is larger, in time units of which a ns holds time_factor."""
    return max(ALLOWANCE_SHARE * abs(direct), ALLOWANCE_NS * time_factor)
