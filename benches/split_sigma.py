"""Sigma of each figure of a mismatch run, from the runs' logs under SPEC/BENCH."""
import argparse
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def read_samples(folder):
    samples = {}
    for log in sorted(folder.glob("*_sample_*/run.log")):
        number = int(log.parent.name.rsplit("_", 1)[1])
        figures = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            figures.setdefault(match.group(1), []).append(value)
        samples[number] = figures
    return samples


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the run's spec folder (signoff sim --out X: X/spec)")
    parser.add_argument("--bench", default="split")
    parser.add_argument("names", nargs="*", help="figures to list; default all")
    args = parser.parse_args()

    samples = read_samples(args.spec / args.bench)
    if len(samples) < 2:
        sys.exit(f"fewer than two samples under {args.spec / args.bench}")

    names = args.names or sorted({name for figures in samples.values() for name in figures})
    print(f"{len(samples)} samples from {args.spec / args.bench}")
    print(f"{'figure':<28}{'sigma':>10}{'mean':>10}{'least':>10}{'greatest':>10}")
    for name in names:
        values = [value for figures in samples.values() for value in figures.get(name, [])]
        missing = [number for number, figures in samples.items() if name not in figures]
        if missing:
            sys.exit(f"{name} missing in samples {missing}")
        print(f"{name:<28}{statistics.stdev(values):>10.3f}{statistics.mean(values):>10.3f}"
              f"{min(values):>10.3f}{max(values):>10.3f}")


if __name__ == "__main__":
    main()
