import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measurement.spice_output import read_figures

CODES = 32
RUNS = Path("build/signoff/maeboostlna.sim.gain/spec/gain")


def gains(log):
    figures = read_figures(log.read_text(), [f"gain_code{code}" for code in range(CODES)])
    return [figures[f"gain_code{code}"] for code in range(CODES)]


def main():
    parser = argparse.ArgumentParser(description="gain against bank code from the gain bench's run logs")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ss_hot", "ff_hot"])
    parser.add_argument("--out", default="doc/gain_codes.png")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in arguments.corners:
        axes.plot(range(CODES), gains(RUNS / corner / "run.log"), marker=".", label=corner)
    axes.axhline(20, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("bank code")
    axes.set_ylabel("gain, EMF to output (dB)")
    axes.set_title("gain bench, schematic, R_A 20 ohm, 915 MHz")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
