"""dc_post: a check on the dc deck's run, read from the waveform file it writes (dcwave.txt in the run
folder): every cycle of the averaging window, the latched bit must agree with the sign of the adder's
output y at the comparator's decision (p1d falling), wherever |y| exceeds 2 mV. A latch that failed to
regenerate (a real comparator fault, or a solver that stepped over the regeneration) shows here as a
disagreement; the weighted mean alone can look plausible with it. Prints decision_errors."""
import os
import sys

from bisect import bisect_left

FCLK = 2.56e6
T = 1.0 / FCLK
FIRST, LAST = 31, 230          # the dc deck's window: samples at ck rising edges k T
THRESH = 2e-3                  # |y| below this is not judged

path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dcwave.txt")


def interp(x, xs, ys):
    """Linear interpolation of the samples (xs, ys) at x; xs ascending."""
    i = bisect_left(xs, x)
    if i <= 0:
        return ys[0]
    if i >= len(xs):
        return ys[-1]
    x0, x1 = xs[i - 1], xs[i]
    return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - x0) / (x1 - x0) if x1 > x0 else ys[i]


t, y, bs, vdd = [], [], [], []
try:
    with open(path) as f:
        for line in f:
            cols = line.split()
            if not cols:
                continue
            if len(cols) < 6:
                sys.exit(f"dc_post: unparsed line in {path}: {line.strip()}")
            t.append(float(cols[0]))
            y.append(float(cols[1]))
            bs.append(float(cols[3]))
            vdd.append(float(cols[5]))
except (OSError, ValueError) as exc:
    sys.exit(f"dc_post: cannot read {path}: {exc}")
if not t:
    sys.exit(f"dc_post: {path} holds no samples")
if t[-1] < LAST * T:
    sys.exit(f"dc_post: the run ends at {t[-1]:.3e} s, before the window's last sample")
half = 0.5 * vdd[0]
errors = judged = 0
for k in range(FIRST, LAST + 1):
    y_dec = interp((k - 1) * T + 0.5 * T + 1e-9, t, y)   # decision of cycle k-1, 1 ns after p1 falls
    bit = interp(k * T, t, bs) > half                     # latched bit seen at ck's rising edge k T
    if abs(y_dec) > THRESH:
        judged += 1
        if (y_dec > 0) != bit:
            errors += 1
print(f"decisions_judged = {judged}")
print(f"decision_errors = {errors}")
