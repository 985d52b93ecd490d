# Spread-spectrum profile reference model
from dataclasses import dataclass

import numpy as np

from txpll.model import mash

MODULUS = mash.MODULUS
HALF_PERIOD = 1587
SCALE = 51
FRACTION_BITS = 24
MIDDLE = 2 ** (FRACTION_BITS - 1)
RESET_N, RESET_K = 9, 0

# Edges from the profile's k to its N, so both reach the modulator's output together
N_DELAY = mash.PIPELINE


@dataclass
class Profile:
    """Profile registers after each falling edge, from reset."""

    position: np.ndarray
    offset: np.ndarray
    n_out: np.ndarray
    k_out: np.ndarray
    active: np.ndarray

    @property
    def word(self):
        """509 N + k at the modulator's input, with N taken N_DELAY edges after k."""
        n_aligned = np.append(self.n_out[N_DELAY:], np.full(N_DELAY, self.n_out[-1]))
        return MODULUS * n_aligned + self.k_out


def word(n_int, k_frac):
    return MODULUS * np.asarray(n_int, dtype=np.int64) + np.asarray(k_frac, dtype=np.int64)


def spread_ppm():
    """Depth of the triangle's apex below W in ppm of W, before rounding to a unit, the same at every W."""
    return 1e6 * SCALE * HALF_PERIOD / 2**FRACTION_BITS


def rate_hz(f_ref):
    return f_ref / (2 * HALF_PERIOD)


def offset(position, word_value):
    """Units of 1/509 below W at POSITION cycles down the triangle: the nearest unit to P x 51 W / 2^24.

    The RTL adds 51 W to a 24-bit fraction that starts at one half and moves
    the offset by each carry, which is this sum rounded, so the word's mean
    follows the triangle.
    """
    return (MIDDLE + np.asarray(position, dtype=np.int64) * SCALE * word_value) >> FRACTION_BITS


def positions(clear, run):
    """Position along the triangle after each falling edge.

    The position counts up by one a cycle from the top (0) to the apex
    (HALF_PERIOD) and back while run is high. With run low it heads back to
    the top at once and holds there. A clear puts it at the top and holds it
    one more cycle, while the step takes the new word. Run is registered, so
    each edge acts on the run of the edge before.
    """
    position, falling, running, settling = 0, True, False, False
    result = np.empty(len(clear), dtype=np.int64)
    for edge, (clearing, request) in enumerate(zip(clear, run)):
        if clearing:
            position, falling = 0, True
        elif not settling and (running or position):
            if running and falling:
                position += 1
                falling = position != HALF_PERIOD
            else:
                position -= 1
                falling = falling or position == 0
        running, settling = bool(request), bool(clearing)
        result[edge] = position
    return result


def profile(clear, run, n_int, k_frac):
    """Run the profile over one value of each input per reference cycle, from reset.

    N and k may change only on a cycle with clear set, as a write does, and
    start from their reset values 9 and 0.
    """
    clear = np.asarray(clear, dtype=bool)
    run = np.asarray(run, dtype=bool)
    n_int = np.asarray(n_int, dtype=np.int64)
    k_frac = np.asarray(k_frac, dtype=np.int64)
    count = clear.size
    if count == 0 or any(values.shape != (count,) for values in (run, n_int, k_frac)):
        raise ValueError("inputs must be 1-D arrays of one equal, non-zero length")
    legal = (n_int >= 8) & (n_int <= 10) & (k_frac >= 0) & (k_frac < MODULUS) & ((n_int < 10) | (k_frac == 0))
    if not np.all(legal):
        raise ValueError("N = %d, k = %d is not a legal ratio" % (n_int[~legal][0], k_frac[~legal][0]))
    moved = (np.diff(n_int, prepend=RESET_N) != 0) | (np.diff(k_frac, prepend=RESET_K) != 0)
    if np.any(moved & ~clear):
        raise ValueError("N or k changes without clear at edge %d" % np.nonzero(moved & ~clear)[0][0])

    # Offset below W after each edge
    position = positions(clear, run)
    depth = offset(position, word(n_int, k_frac))

    n_out = np.empty(count, dtype=np.int64)
    k_out = np.empty(count, dtype=np.int64)
    active = np.empty(count, dtype=bool)
    n_before, k_before, depth_before = RESET_N, RESET_K, 0
    borrows = [False] * N_DELAY
    k_moved = n_moved = False
    for edge in range(count):
        if clear[edge]:
            # Write N and k through at once
            n_out[edge], k_out[edge] = n_int[edge], k_frac[edge]
            borrows = [False] * N_DELAY
            k_moved = n_moved = False
        else:
            # Take the offset of the edge before from k, borrowing from N N_DELAY edges later
            borrow = k_before < depth_before
            k_out[edge] = k_before - depth_before + MODULUS * borrow
            n_moved = borrows[-1]
            n_out[edge] = n_before - n_moved
            k_moved = depth_before != 0
            borrows = [borrow] + borrows[:-1]
        n_before, k_before, depth_before = n_int[edge], k_frac[edge], depth[edge]
        active[edge] = run[edge] or position[edge] or depth[edge] or k_moved or n_moved or any(borrows)
    return Profile(position, depth, n_out, k_out, active)


def late(values, edges, before=0):
    """VALUES EDGES edges later, with BEFORE ahead of the first."""
    values = np.asarray(values, dtype=np.int64)
    return np.concatenate((np.full(edges, before, dtype=np.int64), values[:len(values) - edges]))


def ratio(n_out, k_out):
    """Modulator ratio after each falling edge for the profile's N and k, from reset.

    Each stage takes its input of the edge before, and the ratio adds N of the
    edge before to c1 three edges late, (1 - z^-1) c2 two edges late and
    (1 - z^-1)^2 c3 one edge late.
    """
    first = mash.stage(late(k_out, 1, RESET_K))
    second = mash.stage(late(first.error, 1))
    third = mash.stage(late(second.error, 1))
    c1, c2, c3 = (part.carry.astype(np.int64) for part in (first, second, third))
    return (late(n_out, 1, RESET_N) + late(c1, 3) + late(c2, 2) - late(c2, 3)
            + late(c3, 1) - 2 * late(c3, 2) + late(c3, 3))
