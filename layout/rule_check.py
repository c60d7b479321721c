#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# layers of the PDK's layer table (drawing purpose unless named)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

TIE_REACH = 20.0
REACH_STEP = 0.5

# rule, layer name, layer, wider than, run above, space (um)
WIDE_SPACE_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

SHOWN = 5
GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def load(path, cell_name):
    if not path.is_file():
        raise InputError(f"{path}: no such GDS file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError(f"{path}: not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable GDS: {error}") from None

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise InputError(f"{path}: no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise InputError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        top = tops[0]
    if top.bbox().empty():
        raise InputError(f"{path}: top cell {top.name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def box_text(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})"


def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def violations(count):
    return plural(count, "violation")


def tie_text(distance):
    return f"{distance:.2f} um from a tie" if math.isfinite(distance) else "with no tie drawn"


def tie_distance(point, ties):
    nearest = math.inf
    for tie in ties:
        if tie.inside(point):
            return 0.0
        nearest = min(nearest, min(edge.euclidian_distance(point) for edge in tie.each_edge()))
    return nearest


def check_latchup(layout, top):
    dbu = layout.dbu

    def shapes(layer):
        return region(layout, top, layer)

    # N+ area and substrate tie as the PDK's KLayout DRC deck derives them. PWell is the cell's extent
    # less PWell.block, NWell and the 1 nm rim of DigiSub. N+ is Activ without pSD or nSD.block, and
    # gates stay part of it. A tie is Activ with pSD in PWell, as the ptap1 cell draws it.
    activ = shapes(ACTIV)
    digisub = shapes(DIGISUB)
    rim = digisub - digisub.sized(-round(0.001 / dbu))
    pwell = db.Region(top.bbox()) - shapes(PWELL_BLOCK) - shapes(NWELL) - rim
    nplus = ((activ - (shapes(PSD) | shapes(NSD_BLOCK))) & pwell).merged()
    ties = (activ & shapes(PSD) & pwell).merged()
    print(f"LU.b: {plural(nplus.count(), 'N+ area')} outside NWell, {plural(ties.count(), 'substrate tie')}")
    if nplus.is_empty():
        print("LU.b: no N+ area (Activ without pSD) outside NWell, so the rule cannot be judged")
        return None

    # tie reach grown in octagon steps (sizing mode 1), as the PDK's deck grows it
    reach = ties
    for _ in range(round(TIE_REACH / REACH_STEP)):
        reach = reach.sized(round(REACH_STEP / dbu), 1)

    # every part of an N+ area must lie in reach, as the rule text says. The PDK's deck flags only
    # areas that no reach touches, so it passes a long strip that is in reach at one end.
    far = nplus - reach
    tie_polygons = list(ties.each())
    offenders = []
    farthest = 0.0
    for area in nplus.each():
        corner = max(tie_distance(point, tie_polygons) for point in area.each_point_hull()) * dbu
        farthest = max(farthest, corner)
        if not (db.Region(area) & far).is_empty():
            offenders.append((corner, area.bbox()))

    offenders.sort(key=lambda offender: -offender[0])
    for corner, box in offenders[:SHOWN]:
        print(f"LU.b: N+ area at {box_text(box, dbu)} um, farthest corner {tie_text(corner)}")
    print(f"LU.b: {violations(len(offenders))}, farthest N+ corner {tie_text(farthest)}")
    return len(offenders)


def check_wide_space(layout, top):
    dbu = layout.dbu
    judged = 0
    total = 0
    for rule, name, layer, width, run, space in WIDE_SPACE_RULES:
        metal = region(layout, top, layer).merged()
        judged += metal.count()
        candidates = metal
        if name == "TopMetal2":
            # TM2.bR is not judged inside IND, as in the PDK's rule table
            candidates = metal - region(layout, top, IND)
        half = round(width / 2 / dbu)
        wide = candidates.sized(-half).sized(half)

        # Shielding is off because the coincident edges of two wide lines hide the gap between them.
        # The PDK's deck shields, and passes two 0.5 um Metal1 lines at 0.20 um.
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Region.Projection, None, round(run / dbu) + 1, None, False
        )
        markers = pairs.polygons().merged()

        findings = []
        for marker in markers.each():
            box = marker.bbox()
            inside = [pair for pair in pairs.each() if box + pair.bbox() == box]
            worst = min(inside, key=lambda pair: pair.distance())
            parallel = min(worst.first.length(), worst.second.length())
            findings.append((worst.distance() * dbu, parallel * dbu, box))
        findings.sort(key=lambda finding: finding[0])
        total += len(findings)

        print(
            f"wide_space: {rule} {name}, {plural(metal.count(), 'shape')}, {wide.count()} wider than {width:g} um, "
            f"space {space:g} um over a run above {run:g} um: {violations(len(findings))}"
        )
        for gap, parallel, box in findings[:SHOWN]:
            print(f"wide_space: {rule} space {gap:.3f} um over a {parallel:.3f} um run at {box_text(box, dbu)} um")

    if judged == 0:
        print("wide_space: nothing drawn on Metal1 to Metal5 or TopMetal2, so the rule cannot be judged")
        return None
    print(f"wide_space: {violations(total)}")
    return total


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing of IHP SG13G2 in a GDS file.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="top cell (default: the one top cell of the file)")
    args = parser.parse_args()

    try:
        layout, top = load(args.gds, args.cell)
    except InputError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2
    print(f"rule_check: {args.gds}, top cell {top.name}")

    results = {"LU.b": check_latchup(layout, top), "wide_space": check_wide_space(layout, top)}
    failed = [
        f"{rule} {'not judged' if count is None else violations(count)}"
        for rule, count in results.items()
        if count != 0
    ]
    if failed:
        print(f"rule_check: FAIL, {', '.join(failed)}")
        return 1
    print("rule_check: LU.b and wide_space hold")
    return 0


if __name__ == "__main__":
    sys.exit(main())
