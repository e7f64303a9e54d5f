"""Datasheet plots from bench run folders."""

import sys
from pathlib import Path

import numpy as np

from taffeta.figures import ramp_transfer
from taffeta.measure import MeasureError, linearity


def transfer(folder, output, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vout = np.array(ramp_transfer(Path(folder)))
    codes = np.arange(256)
    dnl, inl, lsb = linearity(codes, vout)

    figure, axes = plt.subplots(3, 1, figsize=(6, 7), sharex=True)
    axes[0].plot(codes, vout * 1e3)
    axes[0].set_ylabel("V(OUTN) - V(OUTP) (mV)")
    axes[1].step(list(dnl), list(dnl.values()), where="mid")
    axes[1].set_ylabel("DNL (LSB)")
    axes[2].plot(list(inl), list(inl.values()))
    axes[2].set_ylabel("INL (LSB)")
    axes[2].set_xlabel("code")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].set_title(f"Static transfer, {label}, LSB {lsb * 1e3:.3f} mV")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(argv):
    if len(argv) not in (3, 4) or argv[0] != "transfer":
        print("usage: python3 -m taffeta.plots transfer RUN_FOLDER OUTPUT.png [LABEL]", file=sys.stderr)
        return 2
    try:
        transfer(argv[1], argv[2], argv[3] if len(argv) == 4 else "tt, nominal devices, extracted array and switches")
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
