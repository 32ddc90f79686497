# ----------------------------------------------------------------------
# bench_minutes.py      Minutes of every bench run in a sign-off run
# ----------------------------------------------------------------------
#
# Prints the README's table of bench minutes from the run folders under
# build/signoff/*/spec. A run's minutes are the span from its first file to
# its last, which is its CPU time, since every run is one ngspice thread.

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def span(folder):
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    return max(stamps) - min(stamps) if stamps else 0.0


def main(argv):
    base = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff"
    rows = []
    for config in sorted(base.iterdir()):
        spec = config / "spec"
        if not spec.is_dir():
            continue
        for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
            runs = [span(run) / 60 for run in bench.iterdir() if run.is_dir()]
            if runs:
                rows.append((config.name, bench.name, len(runs), sum(runs), max(runs)))
    print("| Configuration | Bench | Runs | CPU minutes | Longest run, minutes |")
    print("|---|---|---|---|---|")
    for config, bench, count, total, longest in rows:
        print("| %s | %s | %d | %.1f | %.1f |" % (config, bench, count, total, longest))
    print("| all | | %d | %.1f | |" % (sum(r[2] for r in rows), sum(r[3] for r in rows)))


if __name__ == "__main__":
    main(sys.argv)
