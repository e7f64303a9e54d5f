"""Datasheet plots from bench run folders."""

import sys
from pathlib import Path

import numpy as np

from taffeta.benches import CODE_PERIOD, STEP_AT
from taffeta.figures import ramp_transfer
from taffeta.measure import MeasureError, crossing, linearity, pick, read_named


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
    axes[0].set_title(f"Static transfer, LSB {lsb * 1e3:.3f} mV\n{label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def step(folder, output, label):
    """The 0x7F to 0x80 step from the step bench, timed from CLK's falling edge that releases it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vectors = read_named(Path(folder) / "step.txt")
    time = vectors["scale"]
    vout = pick(vectors, "outn") - pick(vectors, "outp")
    clk = pick(vectors, "clk")
    register = crossing(time, clk, float(clk.max()) / 2, STEP_AT, rising=True)
    release = crossing(time, clk, float(clk.max()) / 2, register, rising=False)
    shown = (time >= release - 0.1 * CODE_PERIOD) & (time <= release + 0.45 * CODE_PERIOD)

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot((time[shown] - release) * 1e9, vout[shown] * 1e3)
    axis.set_xlabel("time from CLK falling (ns)")
    axis.set_ylabel("V(OUTN) - V(OUTP) (mV)")
    axis.set_title(f"0x7F to 0x80\n{label}", fontsize=10)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def spectrum(folder, output, label):
    """The model's full-scale tone from the block simulations in a model bench's run folder."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from taffeta import model
    from taffeta.blocks import read_blocks

    converter = read_blocks(Path(folder))
    codes = model.tone_codes()
    volts = model.transfer(converter)[codes]
    volts = volts + np.random.default_rng(1).normal(size=codes.size) * model.noise_sigma(converter, codes)
    magnitude = np.abs(np.fft.rfft(volts))
    magnitude[0] = magnitude[1:].min()
    dbc = 20 * np.log10(magnitude / magnitude[model.TONE_CYCLES])
    frequency = np.arange(dbc.size) * model.SAMPLE_RATE / model.RECORD

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(frequency / 1e3, dbc, linewidth=0.7)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-120, 5)
    axis.set_title(f"Model spectrum, SFDR {model.sfdr_db(volts, model.TONE_CYCLES):.1f} dBc, {label}")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


PLOTS = {"transfer": transfer, "step": step, "spectrum": spectrum}


def main(argv):
    if len(argv) != 4 or argv[0] not in PLOTS:
        print(f"usage: python3 -m taffeta.plots {{{'|'.join(PLOTS)}}} RUN_FOLDER OUTPUT.png LABEL", file=sys.stderr)
        return 2
    try:
        PLOTS[argv[0]](argv[1], argv[2], argv[3])
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
