"""Spectrum bench: VREF noise density from 1 Hz to 1 MHz at code 16, ladder bodies included."""

import sys

import numpy as np

from benches import deck
from benches.noise import ladder_units
from model.noise import thermal_current

POINTS_PER_DECADE = 10


def measure():
    units = ladder_units()
    sources = "\n".join(f"IB{index} {top} {bottom} dc 0 ac 0" for index, (_, top, bottom, _) in enumerate(units))
    sweep = f"dec {POINTS_PER_DECADE} 1 1e6"
    lines = [f"noise v(vref) VDD {sweep}", "setplot noise1", "wrdata spectrum_spice.dat onoise_spectrum",
             "setplot const", "alter VDD acmag=0"]
    for index in range(len(units)):
        lines += [f"alter @ib{index}[acmag]=1", f"ac {sweep}", f"wrdata body{index}.dat mag(v(vref))",
                  f"alter @ib{index}[acmag]=0"]
    deck.linear_run("spectrum", "Matrim noise spectrum at code 16", deck.MID_CODE, deck.corner_vdd(),
                    "\n".join(lines), extra=sources, ac_supply=True)

    # add each body's current noise through its transimpedance, in power
    folder = deck.run_folder()
    spice = np.loadtxt(folder / "spectrum_spice.dat")
    frequency, density = spice[:, 0], spice[:, 1]
    temp = float(deck.environment("SIGNOFF_TEMP"))
    bodies = np.zeros_like(frequency)
    for index, (name, _, _, ohms) in enumerate(units):
        impedance = np.loadtxt(folder / f"body{index}.dat")
        if impedance.shape[0] != len(frequency) or not np.allclose(impedance[:, 0], frequency, rtol=1e-6):
            raise deck.BenchError(f"transimpedance of {name} is not on the noise run's frequencies")
        bodies += thermal_current(ohms, temp) * impedance[:, 1] ** 2
    total = np.sqrt(density ** 2 + bodies)
    np.savetxt(folder / "spectrum.csv", np.column_stack([frequency, density, np.sqrt(bodies), total]), delimiter=",",
               header="frequency_hz,spice_v_rthz,bodies_v_rthz,total_v_rthz", comments="")
    at = lambda hz: float(np.interp(np.log10(hz), np.log10(frequency), total)) * 1e6
    return {"vn_1_uv": at(1), "vn_1k_uv": at(1e3), "vn_100k_uv": at(1e5)}


if __name__ == "__main__":
    sys.exit(deck.main(measure))
