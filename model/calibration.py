"""Start-up calibration: two chopped searches of the DAC code."""

BITS = 6


def search(keep):
    """SAR from code 32, MSB first: a trial bit stays where keep(trial code) is true."""
    code = 0
    for k in reversed(range(BITS)):
        trial = code | (1 << k)
        if keep(trial):
            code = trial
    return code


def calibrate(g_rep, target, offset=0.0):
    """(code_a, code_b, code) of the two searches and the rounded mean the logic keeps.

    g_rep(code): the replica's G at the test voltage; target: f_ref C_ref. offset: the
    comparator's and replica's input offset as a share of the test voltage. The
    comparator sees g_rep/target - 1 + offset with chop low and -(g_rep/target - 1) +
    offset with chop high, where the logic inverts its answer: a trial bit stays while the
    replica reads weaker.
    """
    code_a = search(lambda c: g_rep(c) / target - 1 + offset <= 0)
    code_b = search(lambda c: g_rep(c) / target - 1 - offset < 0)
    return code_a, code_b, (code_a + code_b + 1) // 2
