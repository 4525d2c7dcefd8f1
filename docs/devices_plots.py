"""Draws docs/devices-nmos.png and docs/devices-pmos.png from the tables in build/devices."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import pandas
from matplotlib import pyplot, ticker

from hodac.backend.characterise import FIGURES
from hodac.backend.devices import derived

SIGN_OFF = (("tt", 27.0), ("ss", 85.0), ("ff", -20.0))
LENGTHS = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0)
VDS = 0.6
VSB = 0.0
WIDTH = 5.0


def curves(table, device, temperature, length):
    curve = table[(table["device"] == device) & (table["temperature"] == temperature) & (table["length"] == length)
                  & (table["vds"] == VDS) & (table["vsb"] == VSB) & (table["vgs"] >= 0.1)].sort_values("vgs")
    figures = derived({name: curve[name].to_numpy(dtype=float) for name in FIGURES}, WIDTH)
    return {"id_w": figures["id_w"], "gm_id": figures["gm_id"], "ft": figures["ft"], "gain": figures["gm_gds"]}


def draw(folder, device, out):
    figure, axes = pyplot.subplots(3, 3, figsize=(9.5, 8.2), sharex="row", sharey="row")
    colours = pyplot.cm.viridis([index / (len(LENGTHS) - 1) for index in range(len(LENGTHS))])
    for column, (corner, temperature) in enumerate(SIGN_OFF):
        table = pandas.read_pickle(Path(folder) / f"{corner}.pkl")
        for length, colour in zip(LENGTHS, colours):
            figures = curves(table, device, temperature, length)
            label = f"L = {length:g} um"
            axes[0][column].semilogx(figures["id_w"] * 1e6, figures["gm_id"], color=colour, label=label)
            axes[1][column].semilogy(figures["gm_id"], figures["ft"] / 1e9, color=colour, label=label)
            axes[2][column].semilogy(figures["gm_id"], figures["gain"], color=colour, label=label)
        axes[0][column].set_title(f"{corner}, {temperature:g} C")
        axes[0][column].set_xlabel("ID/W (uA/um)")
        for row in (1, 2):
            axes[row][column].set_xlabel("gm/ID (1/V)")
    axes[0][0].set_ylabel("gm/ID (1/V)")
    axes[1][0].set_ylabel("fT (GHz)")
    axes[2][0].set_ylabel("gm/gds")
    for axis in axes.flat:
        axis.grid(True, which="both", alpha=0.3)
        axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    for axis in axes[1:].flat:
        axis.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(LENGTHS), fontsize=8, frameon=False)
    figure.suptitle(f"sg13_lv_{device}, |VDS| = {VDS:g} V, VSB = {VSB:g} V, one finger of {WIDTH:g} um")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out, dpi=72, metadata={"Software": None})
    pyplot.close(figure)


def main(folder="build/devices", out="docs"):
    for device in ("nmos", "pmos"):
        draw(folder, device, Path(out) / f"devices-{device}.png")


if __name__ == "__main__":
    main(*sys.argv[1:])
