"""Crossings of the specification's ranges, run outside CI.

Each block's shortest bench runs once at each crossing corner of
crossings.toml, and wake and loop run on mismatch samples at ss_cold and
ss_cold_lowrc, with another seed than CI's.
The results, failures included, go to doc/crossings.md with the commit.
"""

import argparse
import concurrent.futures
import datetime
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
CROSSINGS = ("ss_hot_low", "ff_hot_low", "ss_cold_lowrc", "ff_hot_highrc", "sf", "fs")
BENCHES = ("main", "wake", "loop", "psrr", "pd", "ramp", "trimsweep", "pulse")
EXTRA = (("ramp_slow", "ff_hot", 0), ("wake", "ss_cold", 30), ("loop", "ss_cold", 30),
         ("wake", "ss_cold_lowrc", 30), ("loop", "ss_cold_lowrc", 30))
ROW = re.compile(r"^row (\S+), (met|missed|not measured)\b(.*)$")


def runs(benches):
    for corner in CROSSINGS:
        for bench in benches:
            yield bench, corner, 0
    yield from EXTRA


def simulate(bench, corner, samples, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder / f"{bench}-{corner}")]
    if samples:
        command += ["--samples", str(samples), "--seed", "7"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def summary(bench, corner, output):
    """The bench's own figure line and the verdict of each row it feeds."""
    figures = ""
    for line in output.splitlines():
        if line.startswith(f"{bench} {corner}"):
            figures = line.split(":", 1)[1].strip()
    rows = []
    for line in output.splitlines():
        match = ROW.match(line)
        if match:
            rows.append((match[1], match[2], match[3].strip(" :")))
    return figures, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--out", default="doc/crossings.md")
    arguments = parser.parse_args(argv)

    if not (ROOT / CONFIG).is_file():
        print(f"crossings: {CONFIG} is missing", file=sys.stderr)
        return 1
    benches = [bench for bench in BENCHES
               if re.search(rf'name = "{bench}"', (ROOT / "signoff/matrim.toml").read_text())]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)

    # Run every crossing, a few at a time
    results = {}
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {pool.submit(simulate, bench, corner, samples, folder): (bench, corner, samples)
                   for bench, corner, samples in runs(benches)}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            code, output = future.result()
            results[key] = (code, output)
            print(f"done {key[0]} at {key[1]}{' on %d samples' % key[2] if key[2] else ''}", flush=True)

    # Write the record, failures first
    lines = ["# Crossings", "",
             f"Run by `make crossings` on commit {commit}{' with uncommitted changes' if dirty else ''}, "
             f"{datetime.date.today().isoformat()}. Each bench ran once through `signoff sim {CONFIG}` "
             "at each crossing corner; the samples runs use seed 7. A row marked missed or not measured "
             "failed there.", "",
             "| Bench | Corner | Samples | Figures | Rows missed or not measured |", "|---|---|---|---|---|"]
    failures = 0
    for bench, corner, samples in runs(benches):
        code, output = results[(bench, corner, samples)]
        figures, rows = summary(bench, corner, output)
        bad = [f"{name} ({verdict}: {detail})" for name, verdict, detail in rows if verdict != "met"]
        if code != 0 or not figures:
            bad.append(f"the run failed (exit {code})")
        failures += bool(bad)
        cell = "; ".join(bad) or "none"
        lines.append(f"| {bench} | {corner} | {samples or '-'} | {figures.replace('|', '/') or '-'} | {cell} |")
    lines += ["", f"{failures} of {len(results)} runs missed a row or failed.", ""]
    (ROOT / arguments.out).write_text("\n".join(lines))
    print(f"crossings: {failures} of {len(results)} runs missed a row or failed; see {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
