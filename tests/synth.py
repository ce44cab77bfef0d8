"""Waveform files as the loop and dc decks write them, from an ideal loop with known coefficients."""
import numpy as np

FCLK = 2.56e6
T = 1.0 / FCLK
VDD = 1.2
VDAC = 0.8
DECISION_NS = 10.0      # cmpclk rises this long after ck falls
CMPCLK_HIGH_NS = 180.0  # and falls again before ck rises


def ideal_loop(cycles, u_of_t, k1=0.25, k2=0.25, wu=0.04, w1=0.32, w2=0.64, c=0.0, x1_alt=0.0,
               flips=(), ncrst=2):
    """States, adder output and bits per cycle. x1_alt adds a square wave at fs/2 to x1 (a chopped
    offset); flips lists cycles whose latched bit is the wrong one."""
    x1 = np.zeros(cycles + 1)
    x2 = np.zeros(cycles + 1)
    y = np.zeros(cycles)
    bit = np.zeros(cycles, dtype=bool)
    t_dec = (np.arange(cycles) + 0.5) * T + DECISION_NS * 1e-9
    u = u_of_t(t_dec)
    for n in range(cycles):
        x1n = x1[n] + x1_alt * (-1) ** n
        y[n] = wu * u[n] + w1 * x1n + w2 * x2[n] + c
        bit[n] = (y[n] > 0) != (n in flips)
        v = VDAC if bit[n] else -VDAC
        if n <= ncrst:
            x1[n + 1], x2[n + 1] = x1[n], x2[n]
            continue
        x1[n + 1] = x1[n] + k1 * (u[n] - v)
        x2[n + 1] = x2[n] + k2 * x1n
    x1_seen = x1[:cycles] + x1_alt * (-1) ** np.arange(cycles)
    return {"u": u, "x1": x1_seen, "x2": x2[:cycles], "y": y, "bit": bit, "t_dec": t_dec}


def ramp(d_from=-0.5, d_to=0.5, n0=4, n1=44):
    def u_of_t(t):
        return 0.8 * np.interp(t, [n0 * T, n1 * T], [d_from, d_to])
    return u_of_t


def waveforms(loop, u_of_t, cycles, points_per_cycle=400, y_override=(), bs_level=None, cmpclk_rise_ns=0.0):
    """Sampled waveforms over whole cycles: states held in phase 1 and moving in phase 2, y reset in
    phase 2, cmpclk pulses (rising linearly over cmpclk_rise_ns from each decision), bs switching 1 ns
    after each decision. y_override lists (from, to, value) spans where y is forced; bs_level (cycle:
    volts) holds bs at that level after the cycle's decision."""
    t = np.linspace(0.0, cycles * T, cycles * points_per_cycle + 1)
    n = np.minimum((t / T).astype(int), cycles - 1)
    phase = t / T - n
    t_dec = loop["t_dec"]
    x1 = loop["x1"]
    x2 = loop["x2"]
    nxt = np.minimum(n + 1, cycles - 1)
    move = np.clip((phase - 0.55) / 0.35, 0.0, 1.0)
    x1_t = x1[n] + move * (x1[nxt] - x1[n])
    x2_t = x2[n] + move * (x2[nxt] - x2[n])
    u_t = u_of_t(t)
    wu, w1, w2, c = loop["weights"]
    y_t = wu * u_t + w1 * x1_t + w2 * x2_t + c
    y_t = np.where((phase > 0.5) & (t > t_dec[n] + 3e-9), 0.0, y_t)
    for start, stop, value in y_override:
        y_t = np.where((t > start) & (t < stop), value, y_t)
    rise = np.clip((t - t_dec[n]) / (cmpclk_rise_ns * 1e-9), 0.0, 1.0) if cmpclk_rise_ns > 0 else 1.0
    cmpclk = np.where((t >= t_dec[n]) & (t < t_dec[n] + CMPCLK_HIGH_NS * 1e-9), VDD * rise, 0.0)
    levels = np.where(loop["bit"], VDD, 0.0)
    if bs_level:
        for k, value in bs_level.items():
            levels[k] = value
    last = np.searchsorted(t_dec + 1e-9, t, side="right") - 1
    bs = np.where(last >= 0, levels[np.maximum(last, 0)], 0.0)
    return {"time": t, "u": u_t, "x1": x1_t, "x2": x2_t, "y": y_t, "bs": bs, "cmpclk": cmpclk}


def loop_case(cycles=46, u_of_t=None, ncrst=2, **coefficients):
    u_of_t = u_of_t or ramp()
    weights = tuple(coefficients.get(k, d) for k, d in (("wu", 0.04), ("w1", 0.32), ("w2", 0.64),
                                                          ("c", 0.0)))
    extra = {k: coefficients.pop(k) for k in ("y_override", "bs_level", "points_per_cycle", "cmpclk_rise_ns")
             if k in coefficients}
    loop = ideal_loop(cycles, u_of_t, ncrst=ncrst, **coefficients)
    loop["weights"] = weights
    w = waveforms(loop, u_of_t, cycles, **extra)
    return loop, w


def write_loopwave(path, w, ncrst=2, names=None, drop_rows=0):
    names = names or ["time", "u", "x1", "x2", "y", "v(bs)", "v(xdut.cmpclk)", "v(vdd)", "v(nfclk)",
                      "v(ndac)", "v(nrst)"]
    size = len(w["time"])
    columns = [w["time"], w["u"], w["x1"], w["x2"], w["y"], w["bs"], w["cmpclk"],
               np.full(size, VDD), np.full(size, FCLK), np.full(size, VDAC), np.full(size, float(ncrst))]
    data = np.column_stack(columns)
    if drop_rows:
        data = data[:-drop_rows]
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, data, fmt="%.9e")


def write_dcwave(path, w, with_cmpclk=True):
    """The dc deck's wrdata layout: a time column before each vector (yd, bs, vdd, then cmpclk)."""
    size = len(w["time"])
    vectors = [w["y"], w["bs"], np.full(size, VDD)] + ([w["cmpclk"]] if with_cmpclk else [])
    columns = []
    for v in vectors:
        columns += [w["time"], v]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
