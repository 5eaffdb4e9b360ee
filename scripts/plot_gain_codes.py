import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measurement.spice_output import read_figures

CODES = 32


def gains(log):
    figures = read_figures(log.read_text(), [f"gain_code{code}" for code in range(CODES)])
    return [figures[f"gain_code{code}"] for code in range(CODES)]


def main():
    parser = argparse.ArgumentParser(description="gain against bank code from the gain bench's run logs")
    parser.add_argument("--extracted", type=Path, required=True, help="gain bench runs with the drawn blocks extracted")
    parser.add_argument("--schematic", type=Path, required=True, help="gain bench runs on the schematic")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ss_hot", "ff_hot"])
    parser.add_argument("--out", default="doc/gain_codes.png")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for index, corner in enumerate(arguments.corners):
        colour = f"C{index}"
        axes.plot(range(CODES), gains(arguments.extracted / corner / "run.log"), marker=".", color=colour, label=f"{corner}, extracted")
        axes.plot(range(CODES), gains(arguments.schematic / corner / "run.log"), linestyle="--", color=colour, label=f"{corner}, schematic")
    axes.axhline(20, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("bank code")
    axes.set_ylabel("gain, EMF to output (dB)")
    axes.set_title("gain bench, R_A 20 ohm, 915 MHz")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
