"""CPU seconds of every ngspice run of a sign-off folder, added up by bench."""

import argparse
import os
import re
import sys

from measure.bitstream import MeasureError

TOTAL = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def run_seconds(path):
    """The last total analysis time that an ngspice log prints, or None where it prints none."""
    with open(path, errors="replace") as stream:
        found = TOTAL.findall(stream.read())
    return float(found[-1]) if found else None


def bench_seconds(folder):
    """{bench: [seconds of each run]} for the logs under folder/spec/BENCH."""
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise MeasureError(f"{folder} holds no spec folder of a sign-off run")
    benches = {}
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        runs = []
        for root, _, files in os.walk(os.path.join(spec, bench)):
            for name in files:
                if name.endswith(".log") and not name.startswith("post"):
                    seconds = run_seconds(os.path.join(root, name))
                    if seconds is not None:
                        runs.append(seconds)
        benches[bench] = runs
    return benches


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="output folder of signoff run or signoff sim")
    options = parser.parse_args(arguments)

    benches = bench_seconds(options.folder)
    total = 0.0
    print(f"{'bench':24s} {'runs':>5s} {'longest_s':>10s} {'all_s':>10s}")
    for bench, runs in benches.items():
        if not runs:
            print(f"{bench:24s} {0:5d} {'-':>10s} {'-':>10s}  (no ngspice run)")
            continue
        total += sum(runs)
        print(f"{bench:24s} {len(runs):5d} {max(runs):10.0f} {sum(runs):10.0f}")
    print(f"{'total':24s} {'':5s} {'':10s} {total:10.0f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
