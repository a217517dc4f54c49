"""Makes the datasheet's plots from a sign-off run's folders:

    python3 doc/plots.py SPEC_DIR LABEL [LOOP_DIR LOOP_LABEL]

SPEC_DIR is a run's build/signoff/goava/spec. spectrum.png and sndr_amplitude.png are the loop model on
the block parameters of the sndr run with the lowest SNDR (nominal runs, not mismatch samples);
psrr.png is every psrr run's sweep; wakeup.png is a loop run at tt (SPEC_DIR/loop/tt, or LOOP_DIR, a
folder with the loop deck's decisions.txt and pins.txt). LABEL names the run on each plot. A plot whose
run left no record is not made, and the script then exits non-zero.
"""

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import sndr as bench  # noqa: E402
from goava.records import RecordError, read_columns  # noqa: E402
from goava.replay import INTERNAL  # noqa: E402
from goava.sndr import blackman_harris, coherent_bin, sndr_db  # noqa: E402
from model import errors  # noqa: E402
from model.prototype import ZERO_PAIR  # noqa: E402

RATE, BAND, LENGTH = 80e6, 2e6, 2 ** 16
FIGURE = re.compile(r"(?m)^([a-z_]\w*) = ([-+]?[\d.]+(?:[eE][-+]?\d+)?)$")
OUT = Path(__file__).resolve().parent


def printed(path):
    found = {name: float(value) for name, value in FIGURE.findall(path.read_text())}
    if "sndr_db" not in found:
        raise RecordError(f"{path}: no sndr_db line")
    return found


def worst_sndr_run(spec):
    runs = {path.parent.name: printed(path) for path in sorted((spec / "sndr").glob("*/command.log"))
            if "sample" not in path.parent.name}
    if not runs:
        raise RecordError(f"{spec / 'sndr'}: no sndr run")
    name = min(runs, key=lambda key: runs[key]["sndr_db"])
    return name, runs[name]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)
    print(f"wrote doc/{name}")


def spectrum(params, where, label):
    index, frequency = coherent_bin(LENGTH, RATE, 500e3)
    run = errors.simulate(params, (LENGTH + errors.SETTLE) // 2, amplitude=10 ** (-3 / 20),
                          cycles_per_sample=index / LENGTH)
    codes = run.codes[errors.SETTLE:errors.SETTLE + LENGTH]
    window = blackman_harris(LENGTH)
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    # a full-scale sine reads 0 dBFS
    level = 10 * np.log10(power / (window.sum() / 2) ** 2 + 1e-30)
    bins = np.arange(len(power)) * RATE / LENGTH
    z = np.exp(-2j * np.pi * bins / RATE)
    ntf = np.abs(ZERO_PAIR[0] + ZERO_PAIR[1] * z + ZERO_PAIR[2] * z ** 2)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.semilogx(bins[1:], level[1:], linewidth=0.5, color="tab:blue", label="output, -3 dBFS at 500 kHz")
    axis.semilogx(bins[1:], 20 * np.log10(ntf[1:]) - 60, color="tab:red", linewidth=1, label="|NTF| - 60 dB")
    axis.axvline(BAND, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlim(1e4, RATE / 2)
    axis.set_ylim(-160, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS (Blackman-Harris, 65536 points)")
    axis.set_title(f"Model on the block runs at {where}: SNDR {sndr_db(codes, RATE, frequency, BAND):.1f} dB "
                   f"in 2 MHz", fontsize=10)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.text(0.01, 0.02, label, transform=axis.transAxes, fontsize=7, color="gray")
    save(figure, "spectrum.png")


def sndr_amplitude(params, where, label):
    # below about -48 dBFS the tone sits inside the loop's dead band near zero (datasheet, known limits)
    levels = np.arange(-45, 1, 3.0)
    measured = [errors.sndr_db(params, level_dbfs=level) for level in levels]
    ideal = [errors.sndr_db(errors.Parameters(), level_dbfs=level) for level in levels]
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(levels, measured, "o-", markersize=3, label=f"block parameters at {where}")
    axis.plot(levels, ideal, "--", color="gray", linewidth=1, label="ideal loop")
    axis.axhline(54, color="tab:red", linewidth=0.8, label="54 dB at -3 dBFS (specification)")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 2 MHz (dB)")
    axis.set_title("SNDR against input level, 500 kHz tone (model, 16384 points)", fontsize=10)
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.text(0.99, 0.02, label, transform=axis.transAxes, fontsize=7, color="gray", ha="right")
    save(figure, "sndr_amplitude.png")


def psrr(spec, label):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    colours = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
    count = 0
    for corner, colour in colours.items():
        for path in sorted((spec / "psrr").glob(f"{corner}_sample_*/psrr.txt")):
            data = read_columns(path, 2, minimum_rows=10)
            axis.semilogx(data[:, 0], data[:, 1], color=colour, linewidth=0.4, alpha=0.6,
                          label=corner if path.parent.name.endswith("_sample_1") else None)
            count += 1
    if not count:
        raise RecordError(f"{spec / 'psrr'}: no mismatch sample's sweep")
    axis.axhline(40, color="tab:red", linewidth=0.8, label="40 dB at 1 MHz (specification)")
    axis.axvline(1e6, color="gray", linestyle="--", linewidth=0.8)
    axis.set_ylim(30, 130)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential PSRR (dB)")
    axis.set_title(f"Op-amp 1 in int1's network, {count} mismatch samples (schematic)", fontsize=10)
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.text(0.01, 0.02, label, transform=axis.transAxes, fontsize=7, color="gray")
    save(figure, "psrr.png")


def wakeup(folder, label):
    data = read_columns(folder / "decisions.txt", len(INTERNAL), minimum_rows=100)
    pins = read_columns(folder / "pins.txt", 7, minimum_rows=100)
    column = {name: index for index, name in enumerate(INTERNAL)}
    time_us = data[:, 0] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time_us, data[:, column["x1"]], linewidth=0.5, label="x1 (int1 output, differential)")
    top.plot(time_us, data[:, column["x2"]], linewidth=0.5, label="x2 (int2 output, differential)")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    top.grid(True, linewidth=0.3)
    top.set_title("Wake-up from pd's fall at 0.3 us, tt (transistors, sequencer RTL)", fontsize=10)
    bottom.plot(time_us, data[:, column["int_rst"]], linewidth=0.8, label="int_rst")
    bottom.plot(pins[:, 0] * 1e6, pins[:, 6], linewidth=0.8, label="valid")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="center right", fontsize=8)
    bottom.grid(True, linewidth=0.3)
    bottom.set_xlim(0, min(time_us[-1], 3.0))
    bottom.text(0.01, 0.05, label, transform=bottom.transAxes, fontsize=7, color="gray")
    save(figure, "wakeup.png")


def main():
    if len(sys.argv) not in (3, 5):
        sys.exit("usage: python3 doc/plots.py SPEC_DIR LABEL [LOOP_DIR LOOP_LABEL]")
    spec, label = Path(sys.argv[1]), sys.argv[2]
    loop, loop_label = (Path(sys.argv[3]), sys.argv[4]) if len(sys.argv) == 5 else (spec / "loop" / "tt", label)
    try:
        where, figures = worst_sndr_run(spec)
        params = bench.parameters(figures)
        spectrum(params, where.replace("_temp_", ", ") + " C", label)
        sndr_amplitude(params, where.replace("_temp_", ", ") + " C", label)
        psrr(spec, label)
    except (RecordError, bench.BenchError, OSError) as error:
        sys.exit(f"plots: {error}")
    try:
        wakeup(loop, loop_label)
    except (RecordError, OSError) as error:
        sys.exit(f"plots: no wake-up plot: {error}")


if __name__ == "__main__":
    main()
