# =============================================================================
# loop.py        ideal second-order feedforward loop, by its equations
# =============================================================================

import numpy as np

A1 = 1 / 7
A2 = 1 / 2
C1 = 2 / A1
C2 = 1 / (A1 * A2)
G = 5e-4


def run(u, x1=0.0, x2=0.0, g=0.0):
    """Decisions V and the states X1, X2 for the input sequence U (normalised).

    g is the resonator coefficient, Cg/Ci1, which feeds -g X2 back into X1.
    """
    u = np.asarray(u, dtype=float)
    v = np.empty_like(u)
    s1 = np.empty_like(u)
    s2 = np.empty_like(u)
    for n, un in enumerate(u):
        s1[n], s2[n] = x1, x2
        y = un + C1 * x1 + C2 * x2
        v[n] = 1.0 if y >= 0 else -1.0
        x1, x2 = x1 + A1 * (un - v[n]) - g * x2, x2 + A2 * x1
    return v, s1, s2
