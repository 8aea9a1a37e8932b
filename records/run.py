"""Records too long for CI: trim yield and tempco over model parts, with transistor samples beside them, and the noise spectrum.

At each corner the model bench builds the nominal model, the spread bench
reads the mismatch of the PNP unit and of every resistor geometry, and the
amplifier's offset bench gives its spread. Model parts drawn from those
spreads go through the production trim. The results, failures included, go
to doc/records.md with the commit.
"""

import argparse
import concurrent.futures
import datetime
import json
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.tempco import TEMPERATURES  # noqa: E402
from model import ModelError  # noqa: E402
from model.population import draw, judge, read_record  # noqa: E402
from benches.model import geometry, instance_lines  # noqa: E402
from trim.netlist import load_network  # noqa: E402

CONFIG = "records/records.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
PARTS = 400
SEED = 2026
TRANSISTOR_SAMPLES = 10
OFFSET_SAMPLES = 30
ERROR_LIMIT_MV = 4.0
TEMPCO_LIMIT_PPM = 80.0
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def simulate(config, bench, corner, folder, samples=0):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder)]
    if samples:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def sample_figures(folder, bench):
    """{figure: [value of each sample run]} from the command logs of a run on samples."""
    found = {}
    logs = sorted(folder.glob(f"spec/{bench}/*sample_*/command.log")) or sorted(folder.glob(f"spec/{bench}/*sample_*/run.log"))
    for log in logs:
        for line in log.read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                found.setdefault(match[1], []).append(float(match[2]))
    return found


def resistor_groups():
    """Each core and ladder resistor's key in the spread bench's record: its model and parameters."""
    names = {name for name, *_ in geometry()}
    return {name: f"{model} {parameters}" for name, (model, parameters) in instance_lines().items() if name in names}


def population(corner, folder, offset_sigma_mv):
    """Statistics of the model parts at one corner, as ngspice sees them and with the silicon body law."""
    record = read_record(folder / "model" / "spec" / "model" / corner / "model.json")
    spreads = [json.loads(path.read_text()) for path in sorted((folder / "spread" / "spec" / "spread").glob("*/spread.json"))]
    if not spreads:
        raise ModelError(f"no spread record at {corner}")
    spread = {"resistors": {key: float(np.mean([s["resistors"][key] for s in spreads])) for key in spreads[0]["resistors"]},
              "pnp_v": {key: float(np.mean([s["pnp_v"][key] for s in spreads])) for key in spreads[0]["pnp_v"]}}
    resistors = geometry()
    trim_network = load_network(ROOT / "build")
    units = trim_network.units
    results = {"spice": [], "silicon": []}
    failures = 0
    for spice, silicon in draw(record, resistors, units, resistor_groups(), spread, offset_sigma_mv * 1e-3, PARTS, SEED):
        try:
            results["spice"].append(judge(spice, trim_network, TEMPERATURES))
            results["silicon"].append(judge(silicon, trim_network, TEMPERATURES))
        except ModelError as error:
            failures += 1
            print(f"  {corner}: part refused: {error}", file=sys.stderr)
    return results, failures, spread


def summarise(parts):
    untrimmed = np.array([part["untrimmed_mv"] for part in parts])
    error = np.abs([part["error_mv"] for part in parts])
    tempco = np.array([part["tc_ppm"] for part in parts])
    good = (error <= ERROR_LIMIT_MV) & (tempco <= TEMPCO_LIMIT_PPM)
    return {"untrimmed_sigma": np.std(untrimmed, ddof=1), "untrimmed_span": (untrimmed.min(), untrimmed.max()),
            "error_max": error.max(), "error_999": np.percentile(error, 99.9), "tempco_max": tempco.max(),
            "tempco_mean": tempco.mean(), "yield": good.mean() * 100, "count": len(parts)}


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description="Matrim records outside CI")
    parser.add_argument("--out", default=str(ROOT / "build" / "records"))
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--reuse", action="store_true", help="report on the runs already in --out, simulating nothing")
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)

    # block simulations and transistor samples at every corner
    jobs = []
    for corner in CORNERS:
        folder = out / corner
        jobs += [(CONFIG, "model", corner, folder / "model", 0), (CONFIG, "spread", corner, folder / "spread", 2),
                 ("signoff/erramp.toml", "offset", corner, folder / "offset", OFFSET_SAMPLES),
                 (CONFIG, "trim", corner, folder / "trim", TRANSISTOR_SAMPLES),
                 (CONFIG, "tempco", corner, folder / "tempco", TRANSISTOR_SAMPLES)]
    jobs.append((CONFIG, "spectrum", "tt", out / "tt" / "spectrum", 0))
    outputs = {}
    if arguments.reuse:
        jobs = []
        for corner in CORNERS:
            for bench in ("model", "spread", "offset", "trim", "tempco"):
                outputs[(bench, corner)] = (0, "")
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(simulate, *job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            _, bench, corner, _, _ = futures[future]
            code, output = future.result()
            outputs[(bench, corner)] = (code, output)
            print(f"{bench} at {corner}: exit {code}", file=sys.stderr)

    # model parts at every corner
    made = (f"Reported again by `records/run.py --reuse` on commit {commit()}, {datetime.date.today().isoformat()}, "
            "from the runs that the last `make records` left in build/records." if arguments.reuse else
            f"Made by `make records` on commit {commit()}, {datetime.date.today().isoformat()}.")
    lines = ["# Records", "",
             f"{made} "
             f"Each corner draws {PARTS} model parts (seed {SEED}) from the nominal model that the model bench builds "
             "there, with the mismatch spread that the spread bench reads from 40 copies of the PNP unit and of every "
             "resistor geometry (two samples), and the amplifier's offset spread from "
             f"{OFFSET_SAMPLES} samples of its own offset bench. Each part is trimmed by the production trim at 27 C and "
             "judged at its corner's supply, with its box tempco over -40 to 105 C at the chosen code. The silicon "
             "columns put back the res_xhigh_po body's temperature law that ngspice drops. The transistor columns are "
             f"{TRANSISTOR_SAMPLES} mismatch samples of the trim and tempco benches at the same corner.", ""]
    table = ["| Corner | Source | Parts | Untrimmed sigma (mV) | Error after trim, worst (mV) | Tempco worst (ppm/C) | "
             "Tempco mean (ppm/C) | Yield |", "|---|---|---|---|---|---|---|---|"]
    failures = []
    for corner in CORNERS:
        folder = out / corner
        for bench in ("model", "spread", "offset", "trim", "tempco"):
            code, output = outputs[(bench, corner)]
            if code != 0:
                failures.append(f"{bench} at {corner} exited {code}: {output.strip().splitlines()[-1:]}")
        offsets = sample_figures(folder / "offset", "offset").get("vos_mv", [])
        if len(offsets) != OFFSET_SAMPLES:
            failures.append(f"{len(offsets)} of {OFFSET_SAMPLES} offset samples read at {corner}")
            continue
        offset_sigma = float(np.std(offsets, ddof=1))
        try:
            results, refused, _ = population(corner, folder, offset_sigma)
        except (ModelError, OSError) as error:
            failures.append(f"model parts at {corner}: {error}")
            continue
        if refused:
            failures.append(f"{refused} model parts at {corner} could not be trimmed")
        for source in ("spice", "silicon"):
            figures = summarise(results[source])
            missed = round((100 - figures["yield"]) * figures["count"] / 100)
            if missed:
                failures.append(f"{missed} of {figures['count']} model parts at {corner} ({source} law) miss "
                                f"{ERROR_LIMIT_MV:g} mV after trim or {TEMPCO_LIMIT_PPM:g} ppm/C "
                                f"(worst tempco {figures['tempco_max']:.1f} ppm/C)")
            label = "model, ngspice law" if source == "spice" else "model, silicon law"
            table.append(f"| {corner} | {label} | {figures['count']} | {figures['untrimmed_sigma']:.2f} | "
                         f"{figures['error_max']:.2f} | {figures['tempco_max']:.1f} | {figures['tempco_mean']:.1f} | "
                         f"{figures['yield']:.1f} % |")
        trim = sample_figures(folder / "trim", "trim")
        tempco = sample_figures(folder / "tempco", "tempco")
        errors, tempcos = trim.get("vref_error_mv", []), tempco.get("tc_ppm", [])
        if len(errors) == 3 * TRANSISTOR_SAMPLES and len(tempcos) == TRANSISTOR_SAMPLES:
            untrimmed = np.std(trim["untrimmed_mv"][:TRANSISTOR_SAMPLES], ddof=1)
            good = np.mean([max(errors[sample::TRANSISTOR_SAMPLES]) <= ERROR_LIMIT_MV and value <= TEMPCO_LIMIT_PPM
                            for sample, value in enumerate(tempcos)]) * 100
            table.append(f"| {corner} | transistors, three supplies | {TRANSISTOR_SAMPLES} | {untrimmed:.2f} | "
                         f"{max(errors):.2f} | {max(tempcos):.1f} | {np.mean(tempcos):.1f} | {good:.0f} % |")
        else:
            failures.append(f"transistor samples at {corner}: {len(errors)} trim and {len(tempcos)} tempco figures read")
        table.append(f"| {corner} | amplifier offset, {OFFSET_SAMPLES} samples | | sigma {offset_sigma:.3f} mV (input) | | | | |")
    lines += table + [""]

    # noise spectrum
    spectrum_file = out / "tt" / "spectrum" / "spec" / "spectrum" / "tt" / "spectrum.csv"
    lines += ["## Noise spectrum at tt", "",
              "VREF noise density at code 16 from .noise of the whole macro (extracted amplifier), with the ladder's "
              "res_xhigh_po bodies added in power through their AC transimpedance to VREF.", ""]
    if spectrum_file.is_file():
        data = np.loadtxt(spectrum_file, delimiter=",", skiprows=1)
        lines += ["| Frequency | .noise (uV/rtHz) | Ladder bodies (uV/rtHz) | Total (uV/rtHz) |", "|---|---|---|---|"]
        for hz in (1, 10, 100, 1e3, 1e4, 1e5, 1e6):
            row = data[np.argmin(np.abs(np.log10(data[:, 0] / hz)))]
            lines.append(f"| {row[0]:g} Hz | {row[1] * 1e6:.3f} | {row[2] * 1e6:.3f} | {row[3] * 1e6:.3f} |")
    else:
        failures.append("no noise spectrum written")
    lines += [""]
    lines += ["## Failures", ""] + ([f"- {failure}" for failure in failures] or ["None in this run."]) + [""]
    (ROOT / "doc" / "records.md").write_text("\n".join(lines))
    print("wrote doc/records.md", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
