"""Makes the datasheet's plots from the model: doc/spectrum.png (python3 doc/plots.py)."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from goava.sndr import blackman_harris, coherent_bin, sndr_db  # noqa: E402
from model.derive import TRIM_AIM, derive  # noqa: E402
from model.loop import simulate  # noqa: E402
from model.prototype import ZERO_PAIR  # noqa: E402

RATE, BAND, LENGTH, SETTLE = 80e6, 2e6, 2 ** 16, 1024


def main():
    loop = derive()
    index, frequency = coherent_bin(LENGTH, RATE, 500e3)
    run = simulate(loop, (LENGTH + SETTLE) // 2, amplitude=10 ** (-3 / 20), cycles_per_sample=index / LENGTH,
                   rc_scale=TRIM_AIM)
    codes = run.codes[SETTLE:]
    window = blackman_harris(LENGTH)
    spectrum = np.abs(np.fft.rfft(codes * window)) ** 2
    # full-scale sine reads 0 dBFS
    spectrum_db = 10 * np.log10(spectrum / (window.sum() / 2) ** 2 + 1e-30)
    bins = np.arange(len(spectrum)) * RATE / LENGTH
    z = np.exp(-2j * np.pi * bins / RATE)
    ntf = np.abs(ZERO_PAIR[0] + ZERO_PAIR[1] * z + ZERO_PAIR[2] * z ** 2)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.semilogx(bins[1:], spectrum_db[1:], linewidth=0.5, color="tab:blue", label="output, -3 dBFS at 500 kHz")
    axis.semilogx(bins[1:], 20 * np.log10(ntf[1:]) - 60, color="tab:red", linewidth=1, label="|NTF| - 60 dB")
    axis.axvline(BAND, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlim(1e4, RATE / 2)
    axis.set_ylim(-160, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS (Blackman-Harris, 65536 points)")
    axis.set_title(f"Ideal loop (model): SQNR {sndr_db(codes, RATE, frequency, BAND):.1f} dB in 2 MHz")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    out = Path(__file__).resolve().parent / "spectrum.png"
    figure.savefig(out)
    print(f"wrote {out.relative_to(out.parent.parent)}")


if __name__ == "__main__":
    main()
