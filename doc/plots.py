#!/usr/bin/env python3
"""Writes the datasheet's curves of the last sign-off run (drawn core extracted) into doc/."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
import pgmeasure  # noqa: E402

RUNS = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/polar_gauge/spec"
CORNERS = (("tt", "-"), ("slow", "--"), ("fast", ":"))


def read(path):
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run 'make signoff' first")
    return np.genfromtxt(path, names=True)


def tempco():
    figure, (currents, ratio) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=100)
    for corner, style in CORNERS:
        table = read(RUNS / "tempco" / corner / "tempco.dat")
        currents.plot(table["temp"], table["iref"] * 1e6, "C0" + style, label=f"IREF {corner}")
        currents.plot(table["temp"], table["iptat"] * 1e6, "C1" + style, label=f"IPTAT {corner}")
        ratio.plot(table["temp"], table["iref"] / table["iptat"], "C2" + style, label=corner)
    currents.set_ylabel("output current (uA)")
    ratio.set_ylabel("IREF / IPTAT")
    for axis in (currents, ratio):
        axis.set_xlabel("temperature (C)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("Outputs against temperature, extracted core, tempco bench at each corner's supply", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/output_currents.png")


def temperature_error():
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner, style in CORNERS:
        for vdd, color in (("1.62", "C0"), ("1.98", "C3")):
            raw = read(RUNS / "tempco" / f"{corner}_vdd_{vdd}" / "tempco.dat")
            table = pgmeasure.sorted_by_temperature({name: raw[name] for name in ("temp", "iptat", "iref")})
            kelvin = table["temp"] + pgmeasure.KELVIN_OFFSET
            rho = table["iref"] / table["iptat"]
            slope, offset = pgmeasure.two_point_line(rho, 1.0 / kelvin)
            error = 1.0 / (slope * rho + offset) - kelvin
            axis.plot(table["temp"], error, color + style, label=f"{corner} {vdd} V")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("error after the two-point fit (C)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title("Temperature read from IREF / IPTAT, fit at -40 and 125 C, extracted core", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/temperature_error.png")


def startup():
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=100)
    for axis, ramp, span in ((axes[0], "10u", 10e-6), (axes[1], "1m", 1e-3)):
        for temp in ("-40", "125"):
            table = read(RUNS / "startup" / f"slow_ramp_{ramp}_temp_{temp}_sample_1" / "startup.dat")
            time = (table["time"] - span) * 1e6
            axis.plot(time, table["iref"] * 1e6, label=f"IREF {temp} C")
            axis.plot(time, table["iptat"] * 1e6, label=f"IPTAT {temp} C")
        axis.set_xlim(-span * 1e6, 120)
        axis.set_ylim(-1, 13)
        axis.set_xlabel("time from the end of the supply ramp (us)")
        axis.set_title(f"{ramp.replace('u', ' us').replace('m', ' ms')} ramp to 1.62 V", fontsize=8)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("output current (uA)")
    figure.suptitle("Power-up from zero, extracted core, slow corner, sample 1", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/startup_slow.png")


def chopped():
    # the slow samples with the least, the median and the largest PTAT ripple
    folders = sorted((RUNS / "chop").glob("slow_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) < 3:
        sys.exit(f"plots: {RUNS / 'chop'} holds {len(folders)} slow samples, at least 3 needed")
    swings = []
    for folder in folders:
        table = read(folder / "chop_wave.dat")
        inside = (table["time"] >= 90e-6) & (table["time"] <= 110e-6)
        current = table["iptat"][inside]
        swings.append((np.ptp(current) / np.mean(current), folder))
    swings.sort(key=lambda item: item[0])
    chosen = [swings[0], swings[len(swings) // 2], swings[-1]]

    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=100)
    for axis, column, name in ((axes[0], "iptat", "IPTAT"), (axes[1], "iref", "IREF")):
        for _, folder in chosen:
            table = read(folder / "chop_wave.dat")
            inside = (table["time"] >= 70e-6) & (table["time"] <= 110e-6)
            current = table[column][inside]
            axis.plot((table["time"][inside] - 70e-6) * 1e6, 100 * (current / np.mean(current) - 1),
                      label=folder.name.replace("slow_", "").replace("_", " "))
        axis.set_xlabel("time from a rising CHOP edge (us)")
        axis.set_ylabel(f"{name} against its two-period mean (%)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"CHOP at 50 kHz, extracted core, slow corner, least, median and largest ripple of {len(folders)} "
                    "samples", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/chopped_ripple.png")


if __name__ == "__main__":
    tempco()
    temperature_error()
    startup()
    chopped()
