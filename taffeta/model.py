"""Behavioural model of the taffeta converter."""

from taffeta.measure import ELEMENTS

# unit sources in each element, B0..B3 U1..U15
WEIGHTS = [1, 2, 4, 8] + [16] * 15


def elements_on(code, onehot=False):
    """State of each element at a code: B_j = code[j], U_k = (m >= k), or (m == k) with onehot."""
    major = code >> 4
    states = [bool((code >> bit) & 1) for bit in range(4)]
    states += [(major == k) if onehot else (major >= k) for k in range(1, 16)]
    return states


def walk_codes():
    """The test walk as (T, onehot) steps: all off, each element alone in list order, then the ramp."""
    steps = [(0, False)]
    steps += [(1 << bit, False) for bit in range(4)]
    steps += [(k << 4, True) for k in range(1, 16)]
    steps += [(code, False) for code in range(256)]
    return steps
