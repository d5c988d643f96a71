#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_plots.py                     datasheet plots from a sign-off run
# ------------------------------------------------------------------------------
"""Writes the PNG plots in doc/img from the tables of the last
`signoff run signoff/vitreg.toml` (build/signoff/vitreg/spec). The PNG files
are generated; rerun this script after a sign-off run to renew them."""

import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import vitreg_measure as measure  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff", "vitreg", "spec")
IMAGES = os.path.join(ROOT, "doc", "img")
CORNERS = ("tt", "ss_cold", "ff_hot")


def table(bench, run):
    return measure.read_table(os.path.join(RUNS, bench, run, f"{bench}.txt"))


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(IMAGES, name), dpi=80)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def startup():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.5), sharey=True)
    runs = (("startup", "{corner}", "1 mA"), ("startup_light", "{corner}_rload_1T", "no load"))
    for axis, (bench, run, load) in zip(axes, runs):
        for corner in CORNERS:
            data = table(bench, run.format(corner=corner))
            axis.plot(data["time"] * 1e6, data["vout"], label=f"vout, {corner}")
        data = table(bench, run.format(corner="tt"))
        axis.plot(data["time"] * 1e6, data["done"], "k:", label="done, tt")
        axis.set_title(load, fontsize=9)
        axis.set_xlabel("time (us)")
        axis.set_xlim(0, 70)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[0].set_ylim(-0.05, 2.05)
    axes[0].legend(fontsize=8)
    save(figure, "startup.png")


def corner_curves(bench, run, values, log_y, ylabel, limit, name):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    plot = axis.loglog if log_y else axis.semilogx
    for corner in CORNERS:
        data = table(bench, run.format(corner=corner))
        plot(np.real(data["frequency"]), values(data), label=corner)
    axis.axhline(limit[0], color="k", linestyle=":", label=limit[1])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, name)


def noise():
    corner_curves("noise", "{corner}_iload_1m", lambda data: np.real(data["onoise_spectrum"]) * 1e9,
                  True, "output noise (nV/rtHz)", (60, "limit at 100 kHz"), "noise.png")


def psrr():
    corner_curves("psrr", "{corner}_iload_5m", lambda data: -20 * np.log10(np.abs(data["vout"] / data["vin"])),
                  False, "PSRR at 5 mA (dB)", (20, "limit at 1 MHz"), "psrr.png")


def loop():
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for load in ("100u", "5m"):
        data = table("loop", f"tt_iload_{load}")
        frequency = np.real(data["frequency"])
        gain = -data["vout"] / data["fb"]
        gain_axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"tt, {load}A")
        phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=f"tt, {load}A")
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    save(figure, "loop.png")


if __name__ == "__main__":
    os.makedirs(IMAGES, exist_ok=True)
    startup()
    noise()
    psrr()
    loop()
