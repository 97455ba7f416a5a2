import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

DRAWN = ("cccta", "capbank")
UNDRAWN = ("bias", "vcm", "agc", "buffer")
INSTANCES = {"buffer": 2}

# high_po resistor bodies by model, um wide, plus two heads of 2.2 um each, on a pitch of five widths
RESISTOR_WIDTH = {"sky130_fd_pr__res_high_po_0p35": 0.35, "sky130_fd_pr__res_high_po_1p41": 1.41}
RESISTOR_HEADS = 4.4
RESISTOR_PITCH = 5


def value(words, key):
    for word in words:
        if word.lower().startswith(key + "="):
            return float(word.split("=", 1)[1])
    return None


def device_areas(cell):
    """Gate area of the MOS devices, MIM area and resistor body area of one cell, um2."""
    areas = {"mos": 0.0, "mim": 0.0, "poly": 0.0}
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        width, length = value(words, "w"), value(words, "l")
        count = value(words, "m") or 1
        if "fet" in model:
            areas["mos"] += width * length * count
        elif "cap_mim" in model:
            areas["mim"] += width * length * count
        elif model in RESISTOR_WIDTH:
            areas["poly"] += RESISTOR_WIDTH[model] * (length + RESISTOR_HEADS) * count
        else:
            raise ValueError(f"{cell}: no area rule for {model}")
    return areas


def drawn_box(cell):
    import klayout.db as db

    path = ROOT / "build" / "gds" / f"{cell}.gds"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: run make gds first")
    layout = db.Layout()
    layout.read(str(path))
    frame = layout.cell(cell).dbbox()
    return frame.width(), frame.height()


def main():
    # packing of the drawn cells, each kind of device against its cell's bounding box
    boxes = {cell: drawn_box(cell) for cell in DRAWN}
    areas = {cell: width * height for cell, (width, height) in boxes.items()}
    mos_factor = areas["cccta"] / device_areas("cccta")["mos"]
    mim_factor = areas["capbank"] / device_areas("capbank")["mim"]
    poly_factor = RESISTOR_PITCH
    for cell, (width, height) in boxes.items():
        print(f"{cell}_width_um = {width:.2f}")
        print(f"{cell}_height_um = {height:.2f}")
        print(f"{cell}_um2 = {areas[cell]:.0f}")
    print(f"mos_factor = {mos_factor:.2f}")
    print(f"mim_factor = {mim_factor:.2f}")
    total = 0.0
    for cell in UNDRAWN:
        devices = device_areas(cell)
        estimate = INSTANCES.get(cell, 1) * (devices["mos"] * mos_factor + devices["mim"] * mim_factor
                                              + devices["poly"] * poly_factor)
        total += estimate
        print(f"{cell}_estimate_um2 = {estimate:.0f}")
    print(f"undrawn_estimate_um2 = {total:.0f}")
    print(f"macro_estimate_um2 = {sum(areas.values()) + total:.0f}")


if __name__ == "__main__":
    main()
