"""Guard ring check for MOS actives on IHP SG13G2."""

import argparse
import os
import sys

import klayout.db as db

# SG13G2 drawing layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)

# NMOS wants a p+ ring in substrate, PMOS an n+ ring in NWell
RING_FOR = {
    "NMOS": ("p+", "substrate"),
    "PMOS": ("n+", "NWell"),
}


def fail(message):
    print(f"ringcheck: FAIL {message}")
    sys.exit(1)


def load(path, top_name):
    if not os.path.isfile(path):
        fail(f"no such file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            fail(f"no cell named {top_name} in {path}")
        return layout, top

    tops = layout.top_cells()
    if not tops:
        fail(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops[:5])
        if len(tops) > 5:
            names += ", ..."
        fail(f"{len(tops)} top cells ({names}), choose one with --top")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def flavour(piece, psd, nwell):
    # n+ is any Activ without pSD, as in the kit's LVS derivations, so nSD (7/0) is not read.
    if (piece - psd).is_empty():
        implant = "p+"
    elif (piece & psd).is_empty():
        implant = "n+"
    else:
        implant = "mixed"

    if (piece - nwell).is_empty():
        well = "NWell"
    elif (piece & nwell).is_empty():
        well = "substrate"
    else:
        well = "mixed"
    return implant, well


def device_type(implant, well):
    if (implant, well) == ("n+", "substrate"):
        return "NMOS"
    if (implant, well) == ("p+", "NWell"):
        return "PMOS"
    return None


def encloses(ring, device):
    # Grow the device by one dbu so that an active touching the hole edge does not count.
    grown = device.sized(1)
    for h in range(ring.holes()):
        hole = db.Region(db.Polygon(list(ring.each_point_hole(h))))
        if (grown - hole).is_empty():
            return True
    return False


def ring_fault(device, kind, rings, open_taps, psd, nwell):
    around = [ring for ring in rings if encloses(ring, device)]
    wanted = RING_FOR[kind]
    right = [ring for ring in around if flavour(db.Region(ring), psd, nwell) == wanted]

    if kind == "PMOS" and right:
        well = nwell.interacting(device)
        if any((db.Region(ring) - well).is_empty() for ring in right):
            return None
        return "n+ ring not in the device NWell"
    if right:
        return None
    if around:
        implant, well = flavour(db.Region(around[0]), psd, nwell)
        return f"wrong ring type ({implant} in {well})"

    box = device.bbox()
    if any(box.inside(tap.bbox()) for tap in open_taps):
        return "ring not closed"
    return "no ring"


def check(layout, top):
    activ = flat_region(layout, top, ACTIV)
    gatpoly = flat_region(layout, top, GATPOLY)
    psd = flat_region(layout, top, PSD)
    nwell = flat_region(layout, top, NWELL)

    # Activ crossed by GatPoly is a device, the rest are taps and rings
    gate = activ & gatpoly
    devices = activ.interacting(gate)
    taps = activ.not_interacting(gate)
    rings = [tap for tap in taps.each() if tap.holes() > 0]
    open_taps = [tap for tap in taps.each() if tap.holes() == 0]

    failures = 0
    for polygon in devices.each():
        device = db.Region(polygon)
        kind = device_type(*flavour(device, psd, nwell))
        if polygon.holes() > 0:
            kind, reason = kind or "MOS", "active touches ring"
        elif kind is None:
            kind, reason = "MOS", "mixed pSD or NWell over active"
        else:
            reason = ring_fault(device, kind, rings, open_taps, psd, nwell)

        if reason:
            failures += 1
            center = polygon.bbox().center()
            x, y = center.x * layout.dbu, center.y * layout.dbu
            print(f"{kind} active at ({x:.3f}, {y:.3f}) um: {reason}")

    return devices.count(), failures


def main():
    parser = argparse.ArgumentParser(
        description="Check that every MOS active lies in a closed guard ring.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell name, needed when the GDS has several")
    args = parser.parse_args()

    layout, top = load(args.gds, args.top)
    count, failures = check(layout, top)

    if count == 0:
        fail(f"no MOS device in {top.name}")
    if failures:
        fail(f"{failures} of {count} devices")
    print(f"ringcheck: PASS {count} devices")


if __name__ == "__main__":
    main()
