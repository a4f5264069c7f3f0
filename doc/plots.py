#!/usr/bin/env python3
"""Datasheet plots from the run folders of a sign-off run.

usage: python3 doc/plots.py RUN_FOLDER LABEL
RUN_FOLDER is the spec folder of the run (build/signoff/gosmix/spec) and LABEL names
the run in each plot's title. The plots are written to doc/ and committed with this script.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from gosmeas.files import read_dat, read_par  # noqa: E402
from gosmeas.waves import tones as tone_amplitudes  # noqa: E402

CORNERS = ["typ", "slow_cold", "slow_hot", "fast_hot", "fast_cold"]


def if_response(spec, label):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        folder = spec / "ifbw" / corner
        if not (folder / "ifbw.dat").exists():
            continue
        par = read_par(folder / "ifbw.par")
        data = read_dat(folder / "ifbw.dat")
        count = int(par.number("f_count"))
        tones = par.number("f_start_hz") + par.number("f_step_hz") * np.arange(count)
        start, stop = par.number("t_start_ns") * 1e-9, par.number("t_stop_ns") * 1e-9
        amplitude = np.abs(tone_amplitudes(data.scale("time"), data.real("outp"), start, stop, tones))
        gain = 20 * np.log10(amplitude / amplitude[0])
        axis.plot(tones / 1e9, gain, label=corner)
    axis.axhline(-3, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("IF (GHz)")
    axis.set_ylabel("gain against 100 MHz (dB)")
    axis.set_title(f"IF response, quad and TIA extracted, {label}", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "if_response.png", dpi=110)


def wake(spec, label):
    figure, axes = plt.subplots(4, 1, figsize=(6, 7), sharex=True)
    for corner in CORNERS:
        folder = spec / "wake" / corner
        if not (folder / "wake.dat").exists():
            continue
        par = read_par(folder / "wake.par")
        data = read_dat(folder / "wake.dat")
        time = data.scale("time") * 1e9 - par.number("t_release_ns")
        # supply current averaged over one clock period, as the settle figures read it
        grid = np.arange(time[0], time[-1], 0.05)
        window = int(round(par.number("t_clk_ns") / 0.05))
        supply = np.convolve(np.interp(grid, time, data.real("idd")), np.ones(window) / window, mode="same")
        axes[0].plot(grid, (supply - par.number("idd_ref_a")) * 1e3, linewidth=0.8, label=corner)
        axes[1].plot(time, (data.real("cmv") - par.number("cmv_ref_v")) * 1e3, linewidth=0.8)
        axes[2].plot(time, (data.real("fcm") - par.number("fcm_ref_v")) * 1e3, linewidth=0.8)
        axes[3].plot(time, data.real("ready") / par.number("vdd"), linewidth=0.8)
    axes[0].set_ylabel("idd - settled (mA),\n one-period mean")
    axes[0].set_ylim(-1, 1)
    axes[1].set_ylabel("IF cm - settled (mV)")
    axes[1].set_ylim(-30, 30)
    axes[2].set_ylabel("bias net - settled (mV)")
    axes[2].set_ylim(-60, 60)
    axes[3].set_ylabel("READY / vdd")
    axes[3].set_xlabel("time after PD release (ns)")
    axes[3].set_xlim(-20, 600)
    axes[0].set_title(f"wake-up, schematic core, {label}", fontsize=9)
    axes[0].legend(fontsize=7, ncol=5)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "wake.png", dpi=110)


def main():
    spec, label = Path(sys.argv[1]), sys.argv[2]
    if (spec / "ifbw").exists():
        if_response(spec, label)
    wake(spec, label)


if __name__ == "__main__":
    main()
