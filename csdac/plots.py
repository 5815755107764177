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


def model_spectra(plt):
    """The model's record beside the transistors', and its record of sixteen refresh periods."""
    sys.path.insert(0, str(ROOT / "benches"))
    import dynamic
    import model

    folder = RUNS / "model" / "tt"
    record = np.loadtxt(folder / "record_out.txt")[:, 1]
    record = record[dynamic.LEAD_IN + dynamic.LATENCY:dynamic.LEAD_IN + dynamic.LATENCY + dynamic.SAMPLES]
    count = model.LONG_PERIODS * model.REFRESH_CLOCKS
    long_record = np.loadtxt(folder / "long_out.txt")[:, 1]
    long_record = long_record[model.WARM_UP + dynamic.LATENCY:model.WARM_UP + dynamic.LATENCY + count]

    figure, axes = plt.subplots(2, 1, figsize=(6, 5.5))
    frequency = np.arange(dynamic.SAMPLES // 2 + 1) * 200 / dynamic.SAMPLES
    axes[0].plot(frequency[1:], _dbc(record, dynamic.CYCLES)[1:], marker=".", linewidth=0.8,
                 label=f"model, {measure.sfdr_dbc(record, dynamic.CYCLES):.1f} dBc")
    transistors = []
    for segment in dynamic.SEGMENTS["tt"]:
        transistors += dynamic.read_segment(RUNS / "dynamic" / "tt" / f"segment{segment}", segment)[1]
    axes[0].plot(frequency[1:], _dbc(np.asarray(transistors), dynamic.CYCLES)[1:], marker=".", linewidth=0.6,
                 label=f"transistors, {measure.sfdr_dbc(transistors, dynamic.CYCLES):.1f} dBc")
    axes[0].set_ylim(-110, 5)
    axes[0].set_ylabel("dBc")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[0].set_title("record of the sfdr row, tt: model and transistors")
    frequency = np.arange(count // 2 + 1) * 200 / count
    axes[1].plot(frequency[1:], _dbc(long_record, model.LONG_CYCLES)[1:], linewidth=0.5)
    axes[1].set_ylim(-140, 5)
    axes[1].set_xlabel("frequency (MHz)")
    axes[1].set_ylabel("dBc")
    axes[1].set_title(f"model, 16 refresh periods, calibration running: "
                      f"{measure.sfdr_dbc(long_record, model.LONG_CYCLES):.1f} dBc")
    _save(figure, axes, "spectrum_model_tt.png")


def _dbc(samples, cycles):
    samples = np.asarray(samples) - np.mean(samples)
    power = np.abs(np.fft.rfft(samples)) ** 2
    return 10 * np.log10(np.maximum(power, 1e-30) / power[cycles])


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
    for plot in (spectrum, model_spectra, linearity, settling):
        try:
            plot(plt)
        except (OSError, ValueError, spice.SimulationError) as error:
            print(f"{plot.__name__}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
