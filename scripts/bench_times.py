"""Minutes of every bench in a signoff run folder, from the file times of each run:
python3 scripts/bench_times.py build/signoff/docfin

Each run is one job on one core, so its minutes are CPU minutes when the pool had no other load."""

import os
import sys


def run_minutes(folder):
    times = [os.stat(os.path.join(folder, name)).st_mtime for name in os.listdir(folder)]
    return (max(times) - min(times)) / 60 if times else 0.0


def main():
    spec = os.path.join(sys.argv[1], "spec")
    rows = []
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        minutes = [run_minutes(os.path.join(path, run)) for run in sorted(os.listdir(path))
                   if os.path.isdir(os.path.join(path, run))]
        if minutes:
            rows.append((bench, len(minutes), sum(minutes), max(minutes)))
    print("| Bench | Runs | Minutes in all | Longest run |")
    print("|---|---|---|---|")
    for bench, count, total, longest in rows:
        print(f"| {bench} | {count} | {total:.1f} | {longest:.1f} |")
    print(f"| all | {sum(r[1] for r in rows)} | {sum(r[2] for r in rows):.1f} | {max(r[3] for r in rows):.1f} |")


if __name__ == "__main__":
    main()
