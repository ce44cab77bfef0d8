"""loop_post: loop coefficients and decisions of the loop deck's run, from loopwave.txt."""
import os
import sys

import numpy as np

K1, K2, W1, W2 = 0.25, 0.25, 8.0, 16.0
NAMES = ["time", "u", "x1", "x2", "y", "v(bs)", "v(xdut.cmpclk)", "v(vdd)", "v(nfclk)", "v(ndac)",
         "v(nrst)"]

# Condition number of a fit's column-normalised matrix above which it is refused: the ramp gives 1 to 2,
# a constant input makes u's column and the constant's dependent.
COND_MAX = 10.0

# The comparator bench decides +-1 mV (0.97 mV at the comparator, on the adder) right at every corner
# with nominal devices, so the comparator's offset there lies inside 1 mV: bits on |y| below it are
# counted apart, not judged.
BAND = 1e-3

# Cycles after the reset release before the first one fitted: the integrators restart from reset.
SETTLE_CYCLES = 3


class PostError(Exception):
    pass


def read_wave(path):
    """Columns of the deck's wrdata file by name; refuses a missing, short or garbled file."""
    try:
        with open(path) as f:
            header = f.readline().split()
            rows = [line.split() for line in f if line.strip()]
    except OSError as exc:
        raise PostError(f"cannot read {path}: {exc}")
    if header != NAMES:
        raise PostError(f"{path}: header {header} is not {NAMES}")
    if any(len(r) != len(NAMES) for r in rows):
        raise PostError(f"{path}: a row has not {len(NAMES)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as exc:
        raise PostError(f"{path}: {exc}")
    if data.shape[0] < 100:
        raise PostError(f"{path}: {data.shape[0]} rows, too few for a run")
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PostError(f"{path}: time does not increase")
    return dict(zip(NAMES, data.T))


def constant(wave, name):
    values = wave[name]
    if np.ptp(values) > 1e-9 * max(1.0, abs(values[0])):
        raise PostError(f"{name} is not constant")
    return float(values[0])


def rising_edges(t, v, level):
    """Times at which v rises through level, interpolated."""
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def fit(columns, target, what):
    """Least squares; refuses a fit whose column-normalised matrix is ill-conditioned."""
    a = np.column_stack(columns)
    norms = np.linalg.norm(a, axis=0)
    if np.any(norms == 0):
        raise PostError(f"{what}: a column is zero")
    cond = np.linalg.cond(a / norms)
    if not cond <= COND_MAX:
        raise PostError(f"{what}: condition number {cond:.1f} above {COND_MAX}")
    coef = np.linalg.lstsq(a, target, rcond=None)[0]
    return coef, cond


def analyse(wave):
    t = wave["time"]
    fclk = constant(wave, "v(nfclk)")
    vdac = constant(wave, "v(ndac)")
    ncrst = constant(wave, "v(nrst)")
    half = 0.5 * constant(wave, "v(vdd)")
    if fclk <= 0 or vdac <= 0:
        raise PostError("clock frequency and DAC level must be positive")
    period = 1.0 / fclk

    # cycle n: phase 1 while ck is high from n T, decision after ck falls, bit read at (n + 1) T
    first = int(np.ceil(ncrst)) + SETTLE_CYCLES
    last = int(np.floor(t[-1] / period + 1e-6)) - 1
    if last - first < 20:
        raise PostError(f"the run ends at {t[-1]:.4g} s: cycles {first} to {last} are too few")
    cycles = np.arange(first, last + 1)

    # y at the decision: as the comparator's clock passes 20 % of vdd, before its tail conducts and its
    # kickback reaches the adder
    edges = rising_edges(t, wave["v(xdut.cmpclk)"], 0.4 * half)
    decisions = []
    for n in cycles:
        mine = edges[(edges > (n + 0.5) * period) & (edges < (n + 1) * period)]
        if len(mine) != 1:
            raise PostError(f"cycle {n}: {len(mine)} comparator clock edges after ck falls")
        decisions.append(mine[0])
    decisions = np.array(decisions)

    def at(name, times):
        return np.interp(times, t, wave[name])

    # u, x1, x2 and y held in phase 1, read as ck falls (before p1 opens and its switches kick them)
    held = (cycles + 0.5) * period
    u = at("u", held)
    x1 = at("x1", held)
    x2 = at("x2", held)
    y = at("y", held)
    y_dec = at("y", decisions)
    bs = at("v(bs)", (cycles + 1) * period)
    undecided = np.abs(bs - half) < 0.6 * half
    bit = bs > half
    v = np.where(bit, vdac, -vdac)
    ones = np.ones(len(cycles))
    alternate = (-1.0) ** cycles

    (k1, k1_alt, k1_c), k1_cond = fit([u[:-1] - v[:-1], alternate[:-1], ones[:-1]], np.diff(x1),
                                      "k1 fit")
    (k2, k2_c), k2_cond = fit([x1[:-1], ones[:-1]], np.diff(x2), "k2 fit")
    (wu, w1, w2, wc), w_cond = fit([u, x1, x2, ones], y, "adder fit")
    if wu == 0:
        raise PostError("adder fit: the input's weight is zero")

    judged = np.abs(y_dec) > BAND
    wrong = (judged & ((y_dec > 0) != bit)) | undecided
    return {
        "k1": k1, "k2": k2, "w1_over_wu": w1 / wu, "w2_over_wu": w2 / wu, "wu": wu, "c_mv": 1e3 * wc,
        "x1_fs2_mv": 0.5e3 * abs(k1_alt), "x1_step_offset_mv": 1e3 * k1_c,
        "x2_step_offset_mv": 1e3 * k2_c,
        "k1_cond": k1_cond, "k2_cond": k2_cond, "w_cond": w_cond,
        "k1_err_pct": 100 * abs(k1 / K1 - 1), "k2_err_pct": 100 * abs(k2 / K2 - 1),
        "w1_err_pct": 100 * abs(w1 / wu / W1 - 1), "w2_err_pct": 100 * abs(w2 / wu / W2 - 1),
        "first_cycle": first, "last_cycle": last, "band_mv": 1e3 * BAND,
        "decisions_judged": int(np.sum(judged)), "decisions_in_band": int(np.sum(~judged)),
        "decision_errors": int(np.sum(wrong)),
    }


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loopwave.txt")
    try:
        result = analyse(read_wave(path))
    except PostError as exc:
        sys.exit(f"loop_post: {exc}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
