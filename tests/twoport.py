"""Two-port algebra for the expected S-parameters of the stand-ins."""

import math

Z0 = 50.0
# the stand-ins' DC holds on each port
HOLD = 1e6


def parallel(*resistors):
    return 1 / sum(1 / r for r in resistors)


def inverse(m):
    (a, b), (c, d) = m
    det = a * d - b * c
    return [[d / det, -b / det], [-c / det, a / det]]


def product(m, n):
    return [[sum(m[i][k] * n[k][j] for k in range(2)) for j in range(2)] for i in range(2)]


def s_from_y(y):
    """S = (1 + Z0 Y)^-1 (1 - Z0 Y), both ports referred to 50 ohm."""
    plus = [[(i == j) + Z0 * y[i][j] for j in range(2)] for i in range(2)]
    minus = [[(i == j) - Z0 * y[i][j] for j in range(2)] for i in range(2)]
    return product(inverse(plus), minus)


def with_holds(y):
    return [[y[0][0] + 1 / HOLD, y[0][1]], [y[1][0], y[1][1] + 1 / HOLD]]


def tee_pad(series, shunt):
    z = [[series + shunt, shunt], [shunt, series + shunt]]
    return s_from_y(with_holds(inverse(z)))


def series_element(z):
    return s_from_y(with_holds([[1 / z, -1 / z], [-1 / z, 1 / z]]))


def mu(s):
    (s11, s12), (s21, s22) = s
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))


def db(x):
    return 20 * math.log10(abs(x))


PAD_6DB = (50 / 3, 200 / 3)
PAD_10DB = (50 * (math.sqrt(10) - 1) / (math.sqrt(10) + 1), 100 * math.sqrt(10) / 9)

# 100 ohm behind 0.2*v(rfout) at the input, 25 ohm behind 4*v(rfin) at the output
UNEQUAL = s_from_y(with_holds([[1 / 100, -0.2 / 100], [-4 / 25, 1 / 25]]))
