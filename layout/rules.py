import math
import os
import sys

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

# KIT LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal5": (67, 0), "topmetal2": (134, 0)}

# KIT RULES
LU_B_LIMIT = 20.0
DISK_POINTS = 64
# name, kit rule, layer, width a line must exceed, run a pair must exceed, space
SPACING = [("metal1_wide_space_min_um", "M1.e", "metal1", 0.3, 1.0, 0.22),
           ("metal1_very_wide_space_min_um", "M1.f", "metal1", 10.0, 10.0, 0.6)]
for level in range(2, 6):
    SPACING += [(f"metal{level}_wide_space_min_um", f"M{level}.e", f"metal{level}", 0.39, 1.0, 0.24),
                (f"metal{level}_very_wide_space_min_um", f"M{level}.f", f"metal{level}", 10.0, 10.0, 0.6)]
# TM2.bR is a recommended rule in the kit, judged here as a hard limit. The kit leaves inductors
# out of the wide lines, and so does this script.
SPACING.append(("topmetal2_wide_space_min_um", "TM2.bR", "topmetal2", 5.0, 50.0, 5.0))


class BadInput(Exception):
    pass


def load(path):
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}")
    if header != GDS_HEADER:
        raise BadInput(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise BadInput(f"cannot parse {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise BadInput(f"{path} has {len(tops)} top cells, expected one")
    needed = [ACTIV] + list(METALS.values())
    if all(layout.find_layer(*layer) is None for layer in needed):
        raise BadInput(f"{path} holds none of Activ, Metal1 to Metal5 and TopMetal2")
    return layout, tops[0]


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def disk(radius):
    angles = [2 * math.pi * k / DISK_POINTS for k in range(DISK_POINTS)]
    return db.Polygon([db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle)))
                       for angle in angles])


# LU.b
# Pwell is the extent outside NWell, PWell.block and the DigiSub edge, as in the kit deck. N+ is
# Activ outside pSD and nSD.block, and a tie is Activ under pSD, both inside pwell.
def latchup(layout, top):
    digisub = shapes(layout, top, DIGISUB)
    pwell = (db.Region(top.bbox()) - shapes(layout, top, PWELL_BLOCK) - shapes(layout, top, NWELL)
             - (digisub - digisub.sized(-1)))
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    n_plus = ((activ - psd - shapes(layout, top, NSD_BLOCK)) & pwell).merged()
    ties = (activ & psd & pwell).merged()
    if n_plus.is_empty() or ties.is_empty():
        return None, n_plus.count()

    # The disk is inscribed in its circle, which keeps the figure at or above the true distance.
    def covered(radius):
        return (n_plus - ties.minkowski_sum(disk(radius))).is_empty()

    box = (n_plus + ties).bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISK_POINTS)) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu, n_plus.count()


# WIDE-LINE SPACING
# Wide parts are found by shrinking and regrowing by half the width, as in the kit. The search
# reaches ten times the space so that the figure is printed even where it passes. Shielding is
# off: a wide part's edge lies on its own line's edge, and with shielding on, that edge hides a
# wide neighbour from the wide part, so two wide lines facing each other would never be judged.
def spacing(layout, top, layer, width, run, space):
    dbu = layout.dbu
    metal = shapes(layout, top, METALS[layer]).merged()
    source = metal - shapes(layout, top, INDUCTOR) if layer == "topmetal2" else metal
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half).merged()
    if wide.is_empty():
        return None, 0
    pairs = metal.separation_check(wide, round(10 * space / dbu), metrics=db.Metrics.Projection,
                                   min_projection=round(run / dbu) + 1, shielded=False)
    distances = [pair.distance() for pair in pairs.each()]
    return (min(distances) * dbu if distances else math.inf), wide.count()


# REPORT
def judge(path):
    layout, top = load(path)
    name = os.path.splitext(os.path.basename(path))[0]
    violated = False

    figure, areas = latchup(layout, top)
    if areas == 0:
        print(f"{name} lu_b_max_um: nothing to judge, 0 N+ areas outside NWell (limit {LU_B_LIMIT:g})")
    elif figure is None:
        print(f"{name} lu_b_max_um: no substrate tie for {areas} N+ areas (limit {LU_B_LIMIT:g}) VIOLATED")
        violated = True
    else:
        verdict = " VIOLATED" if figure > LU_B_LIMIT + 1e-9 else ""
        print(f"{name} lu_b_max_um = {figure:.3f} (limit {LU_B_LIMIT:g}), {areas} N+ areas{verdict}")
        violated |= bool(verdict)

    for key, rule, layer, width, run, space in SPACING:
        figure, lines = spacing(layout, top, layer, width, run, space)
        limit = f"{rule} limit {space:g}"
        if lines == 0:
            print(f"{name} {key}: nothing to judge, 0 wide lines over {width:g} um ({limit})")
        elif math.isinf(figure):
            print(f"{name} {key} > {10 * space:g} ({limit}), {lines} wide lines,"
                  f" no neighbour closer over a run above {run:g} um")
        else:
            verdict = " VIOLATED" if figure < space - 1e-9 else ""
            print(f"{name} {key} = {figure:.3f} ({limit}), {lines} wide lines{verdict}")
            violated |= bool(verdict)
    return violated


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            if judge(path):
                status = max(status, 1)
        except BadInput as error:
            print(f"rules.py: {error}", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
