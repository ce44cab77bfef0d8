"""dc_post: the dc deck's latched bits against the sign of y at each decision, from dcwave.txt."""
import os
import sys

import numpy as np

FIRST, LAST = 11, 210          # the dc deck's window: bits read at ck's rising edges k T
THRESH = 2e-3                  # |y| below this is not judged

# dcwave.txt holds a time column before each of yd, bs, vdd and cmpclk (the dc deck's wrdata line).
# A latch that failed to regenerate shows here as a disagreement, where the weighted mean alone can look
# plausible.


class PostError(Exception):
    pass


def read_wave(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise PostError(f"cannot read {path}: {exc}")
    if data.shape[1] == 6:
        raise PostError(f"{path} has no comparator clock: the dc deck must save v(xdut.cmpclk) and "
                        "write it after v(vdd)")
    if data.shape[1] != 8 or data.shape[0] < 2:
        raise PostError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not 8")
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: a value is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0) or any(np.any(data[:, i] != t) for i in (2, 4, 6)):
        raise PostError(f"{path}: time columns disagree or do not increase")
    return t, data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def rising_edges(t, v, level):
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def check(t, y, bs, vdd, cmpclk, fclk):
    """Wrong decisions in the window: the bit read at k T against y as the comparator clock rises in the
    half period before it (cycle k - 1's decision). A bit left between the levels is wrong."""
    period = 1.0 / fclk
    half = 0.5 * vdd[0]
    if t[-1] < LAST * period:
        raise PostError(f"the run ends at {t[-1]:.4e} s, before the window's last bit")
    # y as the clock passes 20 % of vdd, before the StrongARM's kickback moves it
    edges = rising_edges(t, cmpclk, 0.2 * vdd[0])
    errors = judged = 0
    for k in range(FIRST, LAST + 1):
        mine = edges[(edges > (k - 0.5) * period) & (edges < k * period)]
        if len(mine) != 1:
            raise PostError(f"{len(mine)} comparator clock edges before ck rises at cycle {k}")
        y_dec = np.interp(mine[0], t, y)
        level = np.interp(k * period, t, bs)
        if abs(level - half) < 0.6 * half:
            judged += 1
            errors += 1
        elif abs(y_dec) > THRESH:
            judged += 1
            errors += (y_dec > 0) != (level > half)
    return judged, errors


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dcwave.txt")
    fclk = float(os.environ.get("SIGNOFF_FCLK", "2.56e6"))
    try:
        judged, errors = check(*read_wave(path), fclk)
    except PostError as exc:
        sys.exit(f"dc_post: {exc}")
    print(f"decisions_judged = {judged}")
    print(f"decision_errors = {errors}")


if __name__ == "__main__":
    main()
