"""Datasheet plots from the last sign-off run (python3 -m csdac.plots)."""

import sys
from pathlib import Path

import numpy as np

from . import measure, spice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/csdac/spec"
OUT = ROOT / "doc"


def spectrum(plt):
    sys.path.insert(0, str(ROOT / "benches"))
    import dynamic

    samples = []
    for segment in dynamic.SEGMENTS["tt"]:
        samples += dynamic.read_segment(RUNS / "dynamic" / "tt" / f"segment{segment}", segment)[1]
    samples = np.asarray(samples) - np.mean(samples)
    power = np.abs(np.fft.rfft(samples)) ** 2
    dbc = 10 * np.log10(np.maximum(power, 1e-30) / power[dynamic.CYCLES])
    frequency = np.arange(dbc.size) * 200 / dynamic.SAMPLES
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(frequency[1:], dbc[1:], marker=".", linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-110, 5)
    axis.set_title(f"dynamic record, tt, extracted array: SFDR {measure.sfdr_dbc(samples, dynamic.CYCLES):.1f} dBc")
    _save(figure, [axis], "spectrum_tt.png")


def linearity(plt):
    folder = RUNS / "linearity" / "tt_sample_1"
    inl, dnl = measure.inl_dnl(np.loadtxt(folder / "levels.txt"))
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    axes[0].plot(inl, linewidth=0.8)
    axes[0].set_ylabel("INL (LSB)")
    axes[1].plot(dnl, linewidth=0.8)
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title("loaded linearity, tt mismatch sample 1, slot 16, extracted array")
    _save(figure, axes, "linearity_tt.png")


def settling(plt):
    folder = RUNS / "settling" / "ss_cold_temp_105"
    data = np.loadtxt(folder / "settling.txt")
    time, output = data[:, 0] * 1e9, data[:, 1] * 1e3
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(time, output, linewidth=0.8)
    axis.set_xlim(17, 25)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("OUTP - OUTN (mV)")
    axis.set_title("full-scale step, ss_cold at 105 C, extracted array")
    _save(figure, [axis], "settling_ss_cold.png")


def _save(figure, axes, name):
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)


def main():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    failed = 0
    for plot in (spectrum, linearity, settling):
        try:
            plot(plt)
        except (OSError, ValueError, spice.SimulationError) as error:
            print(f"{plot.__name__}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
