#!/usr/bin/python3
# Datasheet curves from the last signoff run and the records

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, wrdata  # noqa: E402
from measure.loop import loop_gain, margin, read_run  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_lowrc", "sf", "fs")
TEMPCO_CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPCO_LINE = re.compile(r"^\s*(-?\d+) C\s+VREF (\S+) V")
SWEEP_LINE = re.compile(r"^sweep_(\d+) = (\S+)\s*$")
SIZE = (4.8, 3.2)


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=110)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, name):
    path = ROOT / "doc" / f"{name}.png"
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path.relative_to(ROOT)}")


def need(path):
    if not path.is_file():
        raise SystemExit(f"missing {path}: run signoff on signoff/matrim.toml and make records first")
    return path


def vref_temperature(spec):
    # Plot every sample's trimmed curve, one colour per corner
    fig, axes = figure()
    for colour, corner in zip(("C0", "C1", "C3"), TEMPCO_CORNERS):
        folders = sorted(spec.glob(f"tempco/{corner}_sample_*"))
        if not folders:
            raise SystemExit(f"no tempco samples at {corner} in {spec}")
        for number, folder in enumerate(folders):
            points = [(float(m[1]), float(m[2])) for m in map(TEMPCO_LINE.match, need(folder / "command.log")
                                                                .read_text().splitlines()) if m]
            if not points:
                raise SystemExit(f"no temperature sweep in {folder}/command.log")
            temps, vref = zip(*points)
            axes.plot(temps, np.array(vref) * 1e3, colour, lw=0.8, label=corner if number == 0 else None)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF after trim (mV)")
    axes.legend(fontsize=8)
    save(fig, "vref_temperature")


def vref_code(spec):
    # Plot the trim sweep at 27 C at every corner
    fig, axes = figure()
    for corner in CORNERS:
        lines = need(spec / "trimsweep" / f"{corner}_temp_27" / "run.log").read_text().splitlines()
        found = sorted((int(m[1]), float(m[2])) for m in map(SWEEP_LINE.match, lines) if m)
        if len(found) != 32:
            raise SystemExit(f"trim sweep at {corner} holds {len(found)} codes")
        codes, vref = zip(*found)
        axes.plot(codes, vref, ".-", ms=3, lw=0.8, label=corner)
    axes.axhline(1.2, color="k", lw=0.5)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("VREF at 27 C (V)")
    axes.legend(fontsize=7, ncol=2)
    save(fig, "vref_code")


def wake(spec):
    # Plot VREF after the PD falling edge at every corner
    fig, axes = figure()
    for corner in CORNERS:
        try:
            time, (vref, pd) = wrdata.read(need(spec / "wake" / corner / "wake.dat"), 2)
        except MeasureError as error:
            raise SystemExit(f"wake at {corner}: {error}") from None
        release = time[np.argmax(pd < 0.5 * pd.max())]
        chosen = (time >= release - 0.2e-6) & (time <= release + 5e-6)
        axes.plot((time[chosen] - release) * 1e6, vref[chosen], lw=0.8, label=corner)
    axes.set_xlabel("Time after PD release (us)")
    axes.set_ylabel("VREF (V)")
    axes.legend(fontsize=7, ncol=2)
    save(fig, "wake")


def loop(spec):
    # Plot loop gain and phase at the corner and code of the smallest margin
    worst = None
    for corner in CORNERS:
        for code in (0, 16, 31):
            folder = spec / "loop" / corner
            try:
                frequency, voltage_run, current_run = read_run(need(folder / f"code{code}_voltage.dat"),
                                                               need(folder / f"code{code}_current.dat"))
                gain = loop_gain(voltage_run, current_run)
                phase_margin, _ = margin(frequency, gain)
            except MeasureError as error:
                raise SystemExit(f"loop at {corner}, code {code}: {error}") from None
            if worst is None or phase_margin < worst[0]:
                worst = (phase_margin, corner, code, frequency, gain)
    phase_margin, corner, code, frequency, gain = worst
    fig, axes = figure()
    axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), "C0", lw=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Loop gain (dB)", color="C0")
    phase_axes = axes.twinx()
    phase_axes.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), "C1", lw=1)
    phase_axes.set_ylabel("Loop phase (deg)", color="C1")
    axes.set_title(f"{corner}, trim code {code}: margin {phase_margin:.1f} deg", fontsize=9)
    save(fig, "loop")


def psrr(spec):
    # Plot VDD to VREF rejection at every corner
    fig, axes = figure()
    for corner in CORNERS:
        try:
            frequency, (gain,) = wrdata.read(need(spec / "psrr" / corner / "psrr.dat"), 1)
        except MeasureError as error:
            raise SystemExit(f"psrr at {corner}: {error}") from None
        axes.semilogx(frequency, -20 * np.log10(np.abs(gain)), lw=0.8, label=corner)
    axes.axvline(1e4, color="k", lw=0.5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend(fontsize=7, ncol=2)
    save(fig, "psrr")


def noise(records):
    # Plot the noise spectrum at tt with the ladder bodies put back
    data = np.loadtxt(need(records / "tt" / "spectrum" / "spec" / "spectrum" / "tt" / "spectrum.csv"), delimiter=",",
                      skiprows=1)
    fig, axes = figure()
    axes.loglog(data[:, 0], data[:, 3] * 1e6, "C0", lw=1, label="total")
    axes.loglog(data[:, 0], data[:, 1] * 1e6, "C1--", lw=0.8, label=".noise")
    axes.loglog(data[:, 0], data[:, 2] * 1e6, "C2:", lw=0.8, label="ladder bodies")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("VREF noise (uV/rtHz)")
    axes.legend(fontsize=8)
    save(fig, "noise")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet curves")
    parser.add_argument("--spec", default=str(ROOT / "build" / "signoff" / "matrim" / "spec"),
                        help="the spec folder of a signoff run on signoff/matrim.toml")
    parser.add_argument("--records", default=str(ROOT / "build" / "records"), help="the folder that make records wrote")
    arguments = parser.parse_args()
    spec, records = Path(arguments.spec), Path(arguments.records)
    vref_temperature(spec)
    vref_code(spec)
    wake(spec)
    loop(spec)
    psrr(spec)
    noise(records)
    return 0


if __name__ == "__main__":
    sys.exit(main())
