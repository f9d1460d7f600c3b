#!/usr/bin/env python3
"""Writes the curves of the last sign-off run (drawn core extracted) into doc/."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/polar_gauge/spec"


def read(path):
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run 'make signoff' first")
    return np.genfromtxt(path, names=True)


def tempco():
    figure, left = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner, style in (("tt", "-"), ("slow", "--"), ("fast", ":")):
        table = read(RUNS / "tempco" / corner / "tempco.dat")
        left.plot(table["temp"], table["iref"] * 1e6, "C0" + style, label=f"IREF {corner}")
        left.plot(table["temp"], table["iptat"] * 1e6, "C1" + style, label=f"IPTAT {corner}")
    left.set_xlabel("temperature (C)")
    left.set_ylabel("output current (uA)")
    left.grid(True, alpha=0.3)
    left.legend(fontsize=7, ncol=2)
    left.set_title("Output currents, extracted core, tempco bench at each corner's supply", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/output_currents.png")


def startup():
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for folder, label in (("slow_ramp_10u_temp_-40_sample_1", "-40 C"), ("slow_ramp_10u_temp_125_sample_1", "125 C")):
        table = read(RUNS / "startup" / folder / "startup.dat")
        axis.plot(table["time"] * 1e6, table["iref"] * 1e6, label=f"IREF {label}")
        axis.plot(table["time"] * 1e6, table["iptat"] * 1e6, label=f"IPTAT {label}")
    axis.set_xlim(0, 40)
    axis.set_ylim(-1, 10)
    axis.set_xlabel("time from the start of the supply ramp (us)")
    axis.set_ylabel("output current (uA)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Power-up from zero, extracted core, slow corner, 10 us ramp, sample 1", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/startup_slow.png")


if __name__ == "__main__":
    tempco()
    startup()
