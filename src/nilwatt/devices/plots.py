# ============================================================================
# plots.py    datasheet figures drawn from the device tables
# ============================================================================

import math
from pathlib import Path

from nilwatt.devices import DEVICES, DeviceError
from nilwatt.devices.tables import FOLDER, file_name, read_table

PLOTS = Path("doc/devices")
STYLE = {"tt": "-", "ss": "--", "ff": ":", "sf": "-.", "fs": (0, (5, 1, 1, 1))}


def _pyplot():
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError as error:
        raise DeviceError(f"the plots need matplotlib ({error})") from None
    return pyplot


def _save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": "nilwatt characterise (src/nilwatt/devices/plots.py)"})
    return path


def draw(tables: Path = FOLDER, out: Path = PLOTS) -> list:
    """The four figures of the datasheet section, from the committed tables."""
    pyplot = _pyplot()
    tables, out = Path(tables), Path(out)
    written = []

    # slope factor against length
    rows = read_table(tables / file_name("slope_factor"), "slope_factor")
    figure, axes = pyplot.subplots(1, len(DEVICES), figsize=(11, 3.4), sharey=True)
    for axis, name in zip(axes, DEVICES):
        for process, style in STYLE.items():
            for temp, colour in ((-20.0, "tab:blue"), (27.0, "black"), (85.0, "tab:red")):
                mine = sorted((row["l_um"], row["n"]) for row in rows
                              if row["device"] == name and row["process"] == process and row["temp_c"] == temp)
                if mine:
                    axis.plot(*zip(*mine), linestyle=style, color=colour, marker=".",
                              label=f"{process} {temp:g} C")
        axis.set_xscale("log")
        axis.set_xticks(DEVICES[name].lengths, [f"{length:g}" for length in DEVICES[name].lengths])
        axis.minorticks_off()
        axis.set_title(name)
        axis.set_xlabel("L (um)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("n at |VDS| 0.2 V")
    axes[-1].legend(fontsize=6, ncol=3)
    written.append(_save(figure, out / "slope_factor.png"))
    pyplot.close(figure)

    # gmb/gm of the pfet against well bias
    rows = read_table(tables / file_name("body", "pfet_01v8_lvt"), "body")
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for axis, gate in zip(axes, (0.1, 0.3)):
        for length in sorted({row["l_um"] for row in rows}):
            for process, style in (("ss", "--"), ("tt", "-"), ("ff", ":")):
                temp = {"ss": -20.0, "tt": 27.0, "ff": 85.0}[process]
                mine = sorted((row["vsb_v"], row["gmb_gm"]) for row in rows if row["process"] == process
                              and row["temp_c"] == temp and row["l_um"] == length and abs(row["vgs_v"] - gate) < 1e-6)
                if mine:
                    axis.plot(*zip(*mine), linestyle=style, marker=".",
                              label=f"L {length:g} um, {process} {temp:g} C" if process == "tt" else None,
                              color=pyplot.cm.viridis(math.log(length / 0.35) / math.log(8 / 0.35)))
        axis.set_title(f"pfet_01v8_lvt, |VGS| {gate:g} V, |VDS| 0.2 V")
        axis.set_xlabel("VSB (V), reverse positive")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("gmb/gm")
    axes[-1].legend(fontsize=6)
    written.append(_save(figure, out / "body_ratio.png"))
    pyplot.close(figure)

    # gm/ID against current density
    figure, axes = pyplot.subplots(1, len(DEVICES), figsize=(11, 3.4), sharey=True)
    for axis, name in zip(axes, DEVICES):
        rows = read_table(tables / file_name("gm_id", name), "gm_id")
        for length in sorted({row["l_um"] for row in rows}):
            mine = sorted((row["id_w_a_um"], row["gm_id_per_v"]) for row in rows if row["process"] == "tt"
                          and row["temp_c"] == 27.0 and row["l_um"] == length and row["vds_v"] == 0.2)
            axis.plot(*zip(*mine), marker=".", label=f"L {length:g} um")
        axis.set_xscale("log")
        axis.set_title(f"{name}, tt 27 C, |VDS| 0.2 V")
        axis.set_xlabel("ID/W (A/um)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=6)
    axes[0].set_ylabel("gm/ID (1/V)")
    written.append(_save(figure, out / "gm_id.png"))
    pyplot.close(figure)

    # Pelgrom fit
    spreads = read_table(tables / file_name("pelgrom"), "pelgrom")
    fits = read_table(tables / file_name("pelgrom_fit"), "pelgrom_fit")
    figure, axis = pyplot.subplots(figsize=(6, 3.8))
    for name, colour in zip(DEVICES, ("tab:blue", "tab:red", "tab:green")):
        mine = [row for row in spreads if row["device"] == name]
        if not mine:
            continue
        axis.plot([1 / math.sqrt(row["w_um"] * row["l_um"]) for row in mine],
                  [row["sigma_vth_mv"] for row in mine], "o", color=colour, markersize=3, alpha=0.5,
                  label=f"{name}, every corner")
        fit = [row for row in fits if row["device"] == name and row["process"] == "tt" and row["temp_c"] == 27.0]
        if fit:
            top = max(1 / math.sqrt(row["w_um"] * row["l_um"]) for row in mine)
            axis.plot([0, top], [0, fit[0]["av_mv_um"] * top], "-", color=colour,
                      label=f"fit at tt 27 C, {fit[0]['av_mv_um']:.2f} mV um")
            axis.plot([0, top], [0, fit[0]["kit_av_mv_um"] * top], ":", color=colour,
                      label=f"kit, {fit[0]['kit_av_mv_um']:.2f} mV um")
    axis.set_xlabel("1/sqrt(WL) (1/um)")
    axis.set_ylabel("sigma of pair VT difference (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6)
    written.append(_save(figure, out / "pelgrom.png"))
    pyplot.close(figure)
    return written
