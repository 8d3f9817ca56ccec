"""The lock point: the f_o at which bp, sampled by the latch's clock after the square wave's rising
edges, changes sign, from square-wave runs of the core at the codes around it."""

import concurrent.futures
import math

import numpy as np

import measure
import search
import spice

# the net whose rise clocks the latch
SAMPLE_CLOCK = "cmp_clk"
SAVES = ("bpp", "bpn", "sq", SAMPLE_CLOCK)
# the margins' square waves take the same run and window, so that the run at the searched code serves both
STOP_US = 16.0
FROM_US = 8.0
# the lock lies within a few codes of the AC search's code at every corner
MAX_CODES = 8
NEIGHBOUR_STOP_US = 12.0
TABLE = "edges.txt"

CONTROL = f"""let bp_diff = v(bpp) - v(bpn)
let sq_level = v(sq)
let clock_level = v({SAMPLE_CLOCK})
set wr_singlescale
set wr_vecnames
wrdata {TABLE} bp_diff sq_level clock_level"""


def read_sample(corner, folder):
    """Mean of bp at the latch clock's rises after the square wave's rising edges in the window."""
    table = measure.read_table(folder / TABLE, ["time", "bp_diff", "sq_level", "clock_level"])
    samples = measure.edge_samples(table["time"], table["bp_diff"], table["sq_level"], table["clock_level"],
                                   corner.vdd / 2, FROM_US * 1e-6)
    return float(np.mean(samples))


def edge_sample(corner, code):
    """bp's mean edge sample at a code, from a run shorter than the margins' square waves, which
    settles within about 0.5 mV, a fiftieth of a code."""
    name = f"lock_{code:02d}"
    deck = search.square_deck(corner, code, NEIGHBOUR_STOP_US, before="save " + " ".join(SAVES), after=CONTROL,
                              extra=spice.KLU)
    _, folder = spice.run(corner, name, deck)
    return read_sample(corner, folder)


def next_codes(samples, ahead=3):
    """The codes to run next: none once a negative sample has a zero or positive one at the next code,
    the gap between the highest negative sample and the next sample above it, or otherwise the codes
    beyond the samples up to where the last two predict the sign change, at most ahead of them."""
    codes = sorted(samples)
    negative = [c for c in codes if samples[c] < 0]
    if negative and negative[-1] != codes[-1]:
        low = negative[-1]
        high = min(c for c in codes if c > low)
        return list(range(low + 1, high))
    rising = not negative
    edge = codes[0] if rising else codes[-1]
    sign = -1 if rising else 1
    inner = edge - sign
    reach = 1
    if inner in samples:
        slope = (samples[edge] - samples[inner]) * sign
        if slope > 0:
            reach = max(1, min(ahead, math.ceil(-samples[edge] * sign / slope)))
    return [edge + sign * step for step in range(1, reach + 1)]


def find(corner, samples, fo_by_code):
    """Run codes outward from the given samples until the lock is bracketed, then return the lock's
    f_o and the f_o step between its codes; the dictionaries gain every code run."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.share()) as pool:
        while codes := next_codes(samples):
            if not all(0 <= c <= 63 for c in codes) or len(samples) + len(codes) > MAX_CODES:
                raise measure.MeasureError(f"no lock point within {MAX_CODES} codes: samples {samples}")
            for code, value in zip(codes, pool.map(lambda c: edge_sample(corner, c), codes)):
                samples[code] = value
        missing = [c for c in samples if c not in fo_by_code]
        for code, result in zip(missing, pool.map(
                lambda c: search.bandpass_at(corner, c, f"lock_ac_{c:02d}"), missing)):
            fo_by_code[code] = result["fo_hz"]
    return measure.lock_point(samples, fo_by_code)


def report(samples, fo_by_code, lock_hz, step_hz):
    for code in sorted(samples):
        print(f"lock_code{code}_sample_mv = {1e3 * samples[code]:.2f}")
        print(f"lock_code{code}_fo_mhz = {fo_by_code[code] / 1e6:.5f}")
    print(f"lock_point_mhz = {lock_hz / 1e6:.5f}")
    print(f"lock_step_pct = {100 * step_hz / 1e6:.3f}")
    print(f"lock_point_pct = {100 * (lock_hz / 1e6 - 1):.3f}")
    print(f"lock_low_pct = {100 * ((lock_hz - step_hz) / 1e6 - 1):.3f}")
