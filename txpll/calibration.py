# Band search and pump trim arithmetic
import math

MODULUS = 509
REFERENCE_HZ = 100e6
PRESCALE = 16
SEARCH_CYCLES = 64
TRIM_CYCLES = 256
TRIM_GAIN = 182
CODE_BITS = 7
CODE_RANGE = (1, 2**CODE_BITS - 1)
CODE_PINS = " ".join("icp%d" % bit for bit in range(CODE_BITS))
BANDS = 8


def target_count(n, k):
    """Both-edge count of pre_clk over one search window at the exact ratio, times 509."""
    return 8 * (MODULUS * n + k)


def edge_count(frequency, cycles, phase=0.0):
    """Edges of both polarities of ring / 16 over CYCLES reference cycles.

    PHASE (0 to 1) is where the first pre_clk half-period starts against the
    window, so the count is the whole number of half-periods that end inside it.
    """
    if not 0.0 <= phase < 1.0:
        raise ValueError("phase %r lies outside 0..1" % phase)
    if not frequency > 0:
        raise ValueError("frequency %r must be positive" % frequency)
    return math.floor(2.0 * frequency / PRESCALE * cycles / REFERENCE_HZ + phase)


def nearer(count_a, count_b, n, k):
    """True when COUNT_B lies strictly nearer the target than COUNT_A, compared as 509 count."""
    target = target_count(n, k)
    return abs(MODULUS * count_b - target) < abs(MODULUS * count_a - target)


def band_search(count, n, k):
    """Band chosen by three binary steps from band 4 and one neighbour count.

    COUNT(band) returns the both-edge count of that band at 0.80 V over one
    search window. Returns (band, [(band, count), ...] in the order counted).
    """
    target = target_count(n, k)
    counted = []
    band = 0
    for bit in (4, 2, 1):
        trial = band | bit
        value = count(trial)
        counted.append((trial, value))
        if MODULUS * value <= target:
            band = trial

    # count whichever of band and band + 1 the last step did not, and keep the nearer
    if band == BANDS - 1:
        return band, counted
    last_band, last_count = counted[-1]
    other = band + 1 if last_band == band else band
    other_count = count(other)
    counted.append((other, other_count))
    known = {last_band: last_count, other: other_count}
    if nearer(known[band], known[band + 1], n, k):
        band += 1
    return band, counted


def trim_code(delta, n, k):
    """Pump code round(182 (509 N + k) / (509 delta)) in integer arithmetic, or None for a failed trim.

    DELTA is the both-edge count at 1.00 V less that at 0.60 V over one trim window.
    """
    if delta <= 0:
        return None
    numerator = 2 * TRIM_GAIN * (MODULUS * n + k) + MODULUS * delta
    code = numerator // (2 * MODULUS * delta)
    if not CODE_RANGE[0] <= code <= CODE_RANGE[1]:
        return None
    return code
