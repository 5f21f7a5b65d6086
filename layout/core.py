#!/usr/bin/env python3
"""Draw badstep_core: the capacitor array, the doubler above it and the clock generator below it."""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import caparray  # noqa: E402
from parts import DNWELL, MET1, MET2, MET3, MET4, NWELL, label, mos, rect, tap, via, wire  # noqa: E402

# CLOCK GENERATOR DEVICES
# name right of the axis, name left of it, kind, w, l, nf, then drain, gate and source right of
# the axis; the left twin takes the other phase's nets. The input buffer is the centre pair.
DEVICES = (
    ("PT", "PI", "pfet", 4, 0.6, 4, "clkt", "clkb", "VIN"),
    ("PBA", "PAA", "pfet", 4, 0.6, 4, "qb", "clkb", "VIN"),
    ("PBB", "PAB", "pfet", 4, 0.6, 4, "qb", "g1a", "VIN"),
    ("PR2B", "PR2A", "pfet", 16, 0.6, 16, "g2b", "qb", "VIN"),
    ("PR1B", "PR1A", "pfet", 12, 0.6, 12, "g1b", "g2b", "VIN"),
    ("PFB", "PFA", "pfet", 50, 0.6, 50, "PH2", "g1b", "VIN"),
    ("NT", "NI", "nfet", 4, 0.5, 1, "clkt", "clkb", "VSS"),
    ("NBA", "NAA", "nfet", 8, 0.5, 1, "qb", "clkb", "sb"),
    ("NBB", "NAB", "nfet", 8, 0.5, 1, "sb", "g1a", "VSS"),
    ("NR2B", "NR2A", "nfet", 16, 0.35, 4, "g2b", "qb", "VSS"),
    ("NR1B", "NR1A", "nfet", 56, 0.35, 8, "g1b", "g2b", "VSS"),
    ("NFB", "NFA", "nfet", 168, 0.35, 24, "PH2", "g1b", "VSS"),
)
TWIN = {"qb": "qa", "sb": "sa", "g2b": "g2a", "g1b": "g1a", "g1a": "g1b", "PH2": "PH1", "clkb": "clkt",
        "clkt": "clkb"}
CENTRE_LEFT = {"PI": ("clkb", "CLK"), "NI": ("clkb", "CLK")}   # input inverter, not a twin of PT and NT

# CHANNEL TRACKS (met3), top to bottom; a pair shares a track, one net each side of the axis
TRACKS = (("PH1", "PH2"), ("g1a",), ("g1b",), ("qa", "qb"), ("sa", "sb"), ("g2a", "g2b"),
          ("clkt",), ("clkb",), ("CLK",))
PLATE_WIDTH = 2.0      # plate nets on wide metal
TRACK_WIDTH = 0.5
TRACK_SPACE = 0.7
STUB = 0.4             # met2 stub width
STUB_SPACE = 0.2
DEVICE_GAP = 1.5
RAIL = 1.2             # VIN and VSS rails on met1
SUPPLIES = ("VIN", "VSS")


def devices_by_side():
    for right, left, kind, w, l, nf, drain, gate, source in DEVICES:
        yield right, 1, kind, w, l, nf, drain, gate, source
        if left in CENTRE_LEFT:
            drain_left, gate_left = CENTRE_LEFT[left]
        else:
            drain_left, gate_left = TWIN.get(drain, drain), TWIN.get(gate, gate)
        yield left, -1, kind, w, l, nf, drain_left, gate_left, TWIN.get(source, source)


def place_row(cell, kind, anchor):
    """One row, devices outward from the axis in table order. anchor(finger, source) gives y."""
    reach = {1: 0.6, -1: 0.6}
    placed = {}
    for name, side, dkind, w, l, nf, drain, gate, source in devices_by_side():
        if dkind != kind:
            continue
        width = nf * round(l + 0.29, 3) + 0.29
        x = side * (reach[side] + 0.7)
        y = anchor(w / nf, source)
        device = mos(cell, x, y, kind, w, l, nf, flip=kind == "pfet", mirror=side < 0)
        reach[side] += 0.7 + width + DEVICE_GAP
        placed[name] = (device, {"drain": drain, "gate": gate, "source": source})
    return placed, max(reach.values())


def assign_stubs(terminals, track_y):
    """A met2 stub per terminal, at the first x along its box that keeps clear of other nets.

    Gate pads take their one place first; a bus tries points from its end nearer the axis.
    Returns (x, terminal y, net) for each stub.
    """
    stubs = []
    for net, box, fixed in sorted(terminals, key=lambda item: not item[2]):
        x0, y0, x1, y1 = box
        centre = (x0 + x1) / 2
        y = (y0 + y1) / 2
        if fixed:
            candidates = [centre]
        else:
            steps = int((x1 - x0 - 0.4) / 0.05 + 1e-6) + 1
            if centre < 0:
                candidates = [x1 - 0.2 - step * 0.05 for step in range(steps)]
            else:
                candidates = [x0 + 0.2 + step * 0.05 for step in range(steps)]
        low, high = sorted((y, track_y[net]))
        for x in candidates:
            if all(abs(sx - x) >= STUB + STUB_SPACE or (other == net and abs(sx - x) < 1e-6)
                   or sy1 + STUB_SPACE <= low or high + STUB_SPACE <= sy0
                   for sx, sy0, sy1, other, _ in stubs):
                stubs.append((x, low, high, net, y))
                break
        else:
            raise RuntimeError(f"no clear stub for {net} at {box}")
    return [(x, y, net) for x, _, _, net, y in stubs]


def channel(cell, terminals, track_y, widths):
    """Stubs from the terminals to their met3 tracks, and the tracks between their outermost stubs."""
    ends = {}
    for x, y, net in assign_stubs(terminals, track_y):
        ty = track_y[net]
        width = widths.get(net, TRACK_WIDTH)
        wire(cell, "m2", [(x, y), (x, ty)], STUB)
        via(cell, "m1", "m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        via(cell, "m2", "m3", x - STUB / 2, ty - width / 2, x + STUB / 2, ty + width / 2)
        span = ends.setdefault(net, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)
    for net, (x0, x1) in ends.items():
        wire(cell, "m3", [(x0, track_y[net]), (x1, track_y[net])], widths.get(net, TRACK_WIDTH))
    return ends


def clockgen(cell, rail_top):
    """Clock generator hanging below rail_top, axis at x = 0."""
    vss_rail_bottom = rail_top - RAIL

    # NMOS ROW
    def nmos_anchor(finger, source):
        drop = 0 if source == "VSS" else 0.8   # a source that is not VSS keeps clear of the rail
        return vss_rail_bottom - drop - finger - 0.8

    nmos, nmos_reach = place_row(cell, "nfet", nmos_anchor)
    channel_top = min(device.drain[1] for device, _ in nmos.values()) - 1.0

    # CHANNEL
    track_y = {}
    y = channel_top
    for nets in TRACKS:
        width = PLATE_WIDTH if nets[0].startswith("PH") else TRACK_WIDTH
        for net in nets:
            track_y[net] = y - width / 2
        y -= width + TRACK_SPACE
    channel_bottom = y - 0.3

    # PMOS ROW
    pmos, pmos_reach = place_row(cell, "pfet", lambda finger, source: channel_bottom - 1.55)
    vin_rail_top = min(device.source[1] for device, _ in pmos.values())
    reach = max(nmos_reach, pmos_reach)

    # RAILS, TAPS AND WELL
    tap(cell, "ptap", -reach, rail_top - RAIL + 0.2, reach, rail_top - 0.2)
    rect(cell, MET1, -reach, vss_rail_bottom, reach, rail_top)
    tap(cell, "ntap", -reach, vin_rail_top - RAIL + 0.2, reach, vin_rail_top - 0.2)
    rect(cell, MET1, -reach, vin_rail_top - RAIL, reach, vin_rail_top)
    rect(cell, NWELL, -reach - 0.5, vin_rail_top - RAIL - 0.3, reach + 0.5, channel_bottom)

    # STUBS AND TRACKS
    terminals = []
    for device, nets in list(nmos.values()) + list(pmos.values()):
        for terminal in ("drain", "gate", "source"):
            if nets[terminal] not in SUPPLIES:
                terminals.append((nets[terminal], getattr(device, terminal), terminal == "gate"))
    ends = channel(cell, terminals, track_y, {"PH1": PLATE_WIDTH, "PH2": PLATE_WIDTH})

    return {"track_y": track_y, "ends": ends, "reach": reach,
            "vss_rail": (-reach, vss_rail_bottom, reach, rail_top),
            "vin_rail": (-reach, vin_rail_top - RAIL, reach, vin_rail_top)}


# DOUBLER
# name right of the axis, name left of it, kind, w, l, drain, gate, source, body right of the axis
SWITCHES = (
    ("MNB", "MNA", "nfet", 8, 0.5, "FLYB", "FLYA", "VIN", "VIN"),
    ("MPB", "MPA", "pfet", 3, 0.7, "VOUT", "FLYA", "FLYB", "FLYA"),
)
FLY_TWIN = {"FLYA": "FLYB", "FLYB": "FLYA"}
DOUBLER_TRACKS = ("VOUT", "FLYA", "FLYB")   # bottom to top
SWITCH_X = {"nfet": 1.2, "pfet": 12.0}     # diff start right of the axis; the PMOS wells keep 4.5 from the deep n-well


def doubler(cell, base):
    """Switch pairs above base, axis at x = 0: tracks first, then the devices over them."""
    track_y = {net: base + 1.0 + index * (TRACK_WIDTH + TRACK_SPACE) for index, net in enumerate(DOUBLER_TRACKS)}
    row = base + 1.0 + len(DOUBLER_TRACKS) * (TRACK_WIDTH + TRACK_SPACE) + 1.5
    terminals = []
    drawn = {}
    for right, left, kind, w, l, drain, gate, source, body in SWITCHES:
        for name, side in ((right, 1), (left, -1)):
            nets = {"drain": drain, "gate": gate, "source": source, "body": body}
            if side < 0:
                nets = {key: FLY_TWIN.get(net, net) for key, net in nets.items()}
            # drain bus bottom sits on the row line
            device = mos(cell, side * SWITCH_X[kind], row + 1.55, kind, w, l, 1, mirror=side < 0)
            drawn[name] = (device, nets)
            for terminal in ("drain", "gate", "source"):
                if nets[terminal] != "VIN":
                    terminals.append((nets[terminal], getattr(device, terminal), terminal == "gate"))
            if kind == "pfet":
                # Own n-well, tapped to the gate net above the source bus. The tap reaches over the
                # gate pad so that body and gate can share one stub, since a short device leaves no
                # room for a fourth.
                x0, _, x1, _ = device.box
                gx0, _, gx1, _ = device.gate
                left, right = min(x0 + 0.2, gx0 - 0.06), max(x1 - 0.2, gx1 + 0.06)
                top = device.source[3]
                body_tap = tap(cell, "ntap", left, top + 0.4, right, top + 1.0)
                rect(cell, NWELL, min(x0, left) - 0.3, device.diff[1] - 0.9, max(x1, right) + 0.3, top + 1.5)
                terminals.append((nets["body"], body_tap, False))

    # deep n-well around the NMOS pair: p-well and ring both on VIN
    right = drawn["MNB"][0]
    top = right.source[3]
    hole = (-(right.diff[2] + 0.8), right.drain[1] - 0.5, right.diff[2] + 0.8, top + 1.1)
    deep = (hole[0] - 1.1, hole[1] - 1.1, hole[2] + 1.1, hole[3] + 1.1)
    outer = (deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4)
    rect(cell, DNWELL, *deep)
    for box in ((outer[0], outer[1], outer[2], hole[1]), (outer[0], hole[3], outer[2], outer[3]),
                (outer[0], hole[1], hole[0], hole[3]), (hole[2], hole[1], outer[2], hole[3])):
        rect(cell, NWELL, *box)
    tap(cell, "ptap", hole[0] + 0.3, top + 0.3, hole[2] - 0.3, top + 0.9)
    tap(cell, "ntap", outer[0] + 0.6, hole[3] + 0.3, outer[2] - 0.6, hole[3] + 0.9)
    vin_strap = (hole[0] + 0.3, right.source[1], hole[2] - 0.3, hole[3] + 0.9)
    rect(cell, MET1, *vin_strap)

    ends = channel(cell, terminals, track_y, {})
    return {"track_y": track_y, "ends": ends, "vin": vin_strap, "top": outer[3], "deep": deep}


# CORE
GAP = 2.0          # array edge to the clock generator's VSS rail and to the doubler's channel
RISER = 2.0        # VIN riser on met2, outside the array's left spines
RISER_CLEAR = 4.0


def core(cell, units=caparray.UNITS, labels=True):
    """Array centred on x = 0, clock generator below, doubler above, joined by straight wires.

    Without labels the core is drawn for the macro, which labels its own pins.
    """
    half = caparray.draw(gdstk.Cell("probe"), 0.0, 0.0, units)["axis"]
    array = caparray.draw(cell, -half, 0.0, units)
    x0, y0, x1, y1 = array["box"]

    below = clockgen(cell, y0 - GAP)
    above = doubler(cell, y1 + GAP)

    # PLATES: channel track out to the collector, met2 up into it
    for net in ("PH1", "PH2"):
        _, (bx0, by0, bx1, by1) = array[net]
        xc, ty = (bx0 + bx1) / 2, below["track_y"][net]
        far = below["ends"][net][0] if net == "PH1" else below["ends"][net][1]
        wire(cell, "m3", [(far, ty), (xc, ty)], PLATE_WIDTH)
        via(cell, "m2", "m3", bx0, ty - PLATE_WIDTH / 2, bx1, ty + PLATE_WIDTH / 2)
        rect(cell, MET2, bx0, ty, bx1, by1)

    # FLYING NODES: met4 up from the collector onto the doubler's track
    for net in ("FLYA", "FLYB"):
        _, (bx0, by0, bx1, by1) = array[net]
        xc, ty = (bx0 + bx1) / 2, above["track_y"][net]
        far = above["ends"][net][0] if net == "FLYA" else above["ends"][net][1]
        wire(cell, "m3", [(far, ty), (xc, ty)], TRACK_WIDTH)
        via(cell, "m3", "m4", bx0, ty - 0.3, bx1, ty + 0.3)
        rect(cell, MET4, bx0, by0, bx1, ty + 0.3)

    # ARRAY VSS DOWN TO THE RAIL
    _, (bx0, by0, bx1, by1) = array["VSS"]
    rail = below["vss_rail"]
    rect(cell, MET3, bx0, rail[1], bx1, by1)
    via(cell, "m1", "m3", bx0, rail[1], bx1, rail[3])

    # VIN RISER: rail out past the array, up the left side, over the doubler into its well strap
    rx = x0 - RISER_CLEAR - RISER / 2
    vin = below["vin_rail"]
    top = above["top"] + 1.5
    rect(cell, MET1, rx - RISER / 2, vin[1], vin[0], vin[3])
    via(cell, "m1", "m2", rx - RISER / 2, vin[1], rx + RISER / 2, vin[3])
    wire(cell, "m2", [(rx, (vin[1] + vin[3]) / 2), (rx, top), (0.0, top)], RISER)
    strap = above["vin"]
    wire(cell, "m2", [(0.0, top), (0.0, strap[3] - 0.3)], 1.0)
    via(cell, "m1", "m2", -0.5, strap[3] - 0.8, 0.5, strap[3])

    # PORTS
    if not labels:
        return array, below, above
    label(cell, "m1", "VIN", (vin[0] + vin[2]) / 2, (vin[1] + vin[3]) / 2)
    label(cell, "m1", "VSS", (rail[0] + rail[2]) / 2, (rail[1] + rail[3]) / 2)
    lo, hi = above["ends"]["VOUT"]
    label(cell, "m3", "VOUT", (lo + hi) / 2, above["track_y"]["VOUT"])
    for net in ("CLK", "PH1", "PH2"):
        lo, hi = below["ends"][net]
        label(cell, "m3", net, (lo + hi) / 2, below["track_y"][net])
    return array, below, above


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/badstep_core.gds")
    parser.add_argument("--part", choices=("core", "clockgen", "doubler"), default="core")
    parser.add_argument("--units", type=int, default=caparray.UNITS, help="array side, smaller for a quick check")
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    if args.part == "core":
        core(library.new_cell("badstep_core"), args.units)
    if args.part == "clockgen":
        cell = library.new_cell("clockgen")
        drawn = clockgen(cell, 0.0)
        for net in ("PH1", "PH2", "CLK"):
            x0, x1 = drawn["ends"][net]
            label(cell, "m3", net, (x0 + x1) / 2, drawn["track_y"][net])
        for net, box in (("VSS", drawn["vss_rail"]), ("VIN", drawn["vin_rail"])):
            label(cell, "m1", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    if args.part == "doubler":
        cell = library.new_cell("doubler")
        drawn = doubler(cell, 0.0)
        for net in ("VOUT", "FLYA", "FLYB"):
            x0, x1 = drawn["ends"][net]
            label(cell, "m3", net, (x0 + x1) / 2, drawn["track_y"][net])
        box = drawn["vin"]
        label(cell, "m1", "VIN", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))


if __name__ == "__main__":
    main()
