"""The time points of a newton_watch.txt whose iterates went beyond the bound, by nanosecond of the cycle."""
import collections
import sys

FCLK = 2.56e6


def summary(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[-1].startswith("# attempts"):
        sys.exit(f"watch_summary: {path} has no closing count: the run did not end")
    attempts = int(lines[-1].split()[-1])
    times = [float(line.split()[0]) for line in lines if not line.startswith("#")]
    nans = sum(int(line.split()[2]) > 0 for line in lines if not line.startswith("#"))
    bins = collections.Counter(round((t * FCLK % 1) / FCLK * 1e9) for t in times)
    print(f"{path}: {len(times)} of {attempts} time points attempted had a wild iterate, {nans} a NaN")
    print("  ns after ck rises: " + ", ".join(f"{ns}: {count}" for ns, count in sorted(bins.items())))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("watch_summary: no newton_watch.txt was written")
    for name in sys.argv[1:]:
        summary(name)
