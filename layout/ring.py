import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

WP, WN, LR = "1u", "0.15u", "0.68u"
WLS, LLS = 0.15, 0.5

# COLUMNS
# Each column is (pmos, nmos), a device being (name, w, l, gate net, drain net, source net)
# or None. Dummies have every terminal on their own rail.
VRING_COLUMNS = [
    (("Menlatb", "0.15u", "0.5u", "ENR", "ENRB", "VRING"), ("Menpull", "0.5u", "0.13u", "EN", "ENRB", "VSS")),
    (("Menlat", "0.15u", "0.5u", "ENRB", "ENR", "VRING"), ("Menpush", "0.5u", "0.13u", "ENB", "ENR", "VSS")),
    (("Mhead", "1u", "0.5u", "ENRB", "H1", "VRING"), ("Mhold", "0.15u", "0.13u", "ENRB", "N1", "VSS")),
    (("dummy", WP, LR, "VRING", "VRING", "VRING"), ("dummy", WN, LR, "VSS", "VSS", "VSS")),
    (("Mp1", WP, LR, "N3", "N1", "H1"), ("Mn1", WN, LR, "N3", "N1", "VSS")),
    (("Mp2", WP, LR, "N1", "N2", "VRING"), ("Mn2", WN, LR, "N1", "N2", "VSS")),
    (("Mp3", WP, LR, "N2", "N3", "VRING"), ("Mn3", WN, LR, "N2", "N3", "VSS")),
    (("dummy", WP, LR, "VRING", "VRING", "VRING"), ("dummy", WN, LR, "VSS", "VSS", "VSS")),
    (("Mtap1p", "0.45u", "0.5u", "N3", "TAPB", "VRING"), ("Mtap1n", "0.15u", "0.5u", "N3", "TAPB", "VSS")),
    (("Mtap2p", "1u", "0.5u", "TAPB", "TAP", "VRING"), ("Mtap2n", "0.3u", "0.5u", "TAPB", "TAP", "VSS")),
]
VDD_COLUMNS = [
    (("Meninvp", "0.3u", "0.13u", "EN", "ENB", "VDD"), ("Meninvn", "0.15u", "0.13u", "EN", "ENB", "VSS")),
    (("Mlsd", f"{WLS}u", f"{LLS}u", "MIR", "MIR", "VDD"), ("Mlsa", f"{WLS}u", f"{LLS}u", "TAP", "MIR", "VSS")),
    (("Mlsm", f"{WLS}u", f"{LLS}u", "MIR", "LS", "VDD"), ("Mlsb", f"{2 * WLS:g}u", f"{LLS}u", "TAPB", "LS", "VSS")),
    (None, ("Mlsoff", "0.15u", "0.13u", "ENB", "LS", "VSS")),
    (("Mbuf1p", "0.6u", "0.13u", "LS", "LSI", "VDD"), ("Mbuf1n", "0.3u", "0.13u", "LS", "LSI", "VSS")),
    (("Mbuf2p", "1.2u", "0.13u", "LSI", "RING", "VDD"), ("Mbuf2n", "0.6u", "0.13u", "LSI", "RING", "VSS")),
]

# Channel tracks on Metal2, bottom (nmos side) to top. Where a column's two gates are on
# different nets, the nmos gate's track must lie below the pmos gate's track.
TRACKS = {
    "EN": 0, "RING": 0,
    "ENB": 1,
    "N1": 2, "TAP": 2,
    "ENR": 3, "N2": 3, "TAPB": 3,
    "ENRB": 4, "N3": 4, "LS": 4,
    "MIR": 5, "LSI": 5, "H1": 5,
}

# FLOORPLAN (um)
RING_WIDTH = 0.6
NMOS_Y = 1.6
TRACK_Y = 2.75
TRACK_PITCH = 0.5
PMOS_Y = 6.0
COLUMN_GAP = 0.5
EDGE_GAP = 1.0
WELL_MARGIN = 0.35
TAP_GAP = 0.8
GATE_TO_DRAIN = 0.39  # via pad, M1 space and line half width


def track_y(net):
    return TRACK_Y + TRACKS[net] * TRACK_PITCH


def main():
    layout, top = kit.start("ring")
    vias = {}  # net -> [(x, y)] on Metal2, joined per net below
    rails = {"VSS": [], "VRING": [], "VDD": []}  # Metal1 verticals down or up to a rail

    def add_via(net, x, y):
        # A via that would overlap one of the same net is replaced by a Metal1 bridge
        for other_x, other_y in vias.get(net, []):
            if other_y == y and abs(other_x - x) < kit.VIA + kit.VIA_SPACE:
                half = kit.VIA / 2 + 0.01
                kit.box(top, "Metal1", min(x, other_x) - half, y - half - kit.ENDCAP,
                        max(x, other_x) + half, y + half + kit.ENDCAP)
                return
        kit.via(top, x, y)
        vias.setdefault(net, []).append((x, y))

    def place_column(x, column):
        pmos, nmos = column
        placed = []
        for spec, kind, y in ((pmos, "pmos", PMOS_Y), (nmos, "nmos", NMOS_Y)):
            if spec is None:
                continue
            name, w, l, gate, drain, source = spec
            instance = kit.device(top, kind, x, y, w=w, l=l, ng="1")
            placed.append((spec, kind, instance, kit.terminals(instance)))

        gate_x = min(min(gates[0].center().x, strips[-1].center().x - GATE_TO_DRAIN)
                     for _, _, _, (strips, gates, _) in placed)
        right = max(activ.right for _, _, _, (_, _, activ) in placed)

        for (name, w, l, gate, drain, source), kind, instance, (strips, gates, activ) in placed:
            toward_channel = 1 if kind == "nmos" else -1
            rail_edge = activ.bottom if kind == "nmos" else activ.top
            rail = "VSS" if kind == "nmos" else source

            if name == "dummy":
                kit.gate_contact(top, gates[0], activ, -toward_channel, gates[0].center().x)
                rails[rail].append((strips[0].left, strips[-1].right, rail_edge + toward_channel * 0.1))
                continue

            pad = kit.gate_contact(top, gates[0], activ, toward_channel, gate_x)
            y = track_y(gate)
            kit.wire(top, "Metal1", [(gate_x, pad.center().y), (gate_x, y)], kit.M1_WIDTH)
            add_via(gate, gate_x, y)

            drain_x = strips[-1].center().x
            y = track_y(drain)
            kit.wire(top, "Metal1", [(drain_x, strips[-1].center().y), (drain_x, y)], kit.M1_WIDTH)
            add_via(drain, drain_x, y)

            # The head switch node H1 joins XMhead and XMp1 through the channel
            source_strip = strips[0]
            if source == "H1":
                source_x = source_strip.center().x
                kit.wire(top, "Metal1", [(source_x, source_strip.center().y), (source_x, track_y(source))],
                         kit.M1_WIDTH)
                add_via(source, source_x, track_y(source))
            else:
                rails[rail].append((source_strip.left, source_strip.right, source_strip.center().y))
        return right, max(activ.top for _, kind, _, (_, _, activ) in placed if kind == "pmos") if pmos else 0

    # Each well has an ntap at both ends of its row. The wells stay under 3 um tall, so the
    # deck's generated nBuLay (NWell less 1 um all round) is empty and cannot form an NBL.a
    # notch with the ntap's own nBuLay.
    def place_well(x, columns):
        left = x
        kit.device(top, "ntap1", x + WELL_MARGIN, PMOS_Y, w="1u", l="1u")
        taps = [x + WELL_MARGIN]
        x += WELL_MARGIN + 1.0 + TAP_GAP
        row_left = x
        pmos_top = PMOS_Y
        for column in columns:
            right, column_top = place_column(x, column)
            pmos_top = max(pmos_top, column_top)
            x = right + COLUMN_GAP
        row_right = x - COLUMN_GAP
        x = row_right + TAP_GAP
        kit.device(top, "ntap1", x, PMOS_Y, w="1u", l="1u")
        taps.append(x)
        right = x + 1.0 + WELL_MARGIN
        kit.nwell(top, left, PMOS_Y - WELL_MARGIN, right, pmos_top + WELL_MARGIN)
        kit.box(top, "pSD", row_left - 0.3, PMOS_Y - 0.3, row_right + 0.3, pmos_top + 0.3)
        return left, right, taps, pmos_top

    # DEVICES
    vring_left, vring_right, vring_taps, vring_top = place_well(RING_WIDTH + EDGE_GAP, VRING_COLUMNS)
    vdd_left, vdd_right, vdd_taps, vdd_top = place_well(vring_right + kit.NWELL_SPACE_OTHER_NET + 0.1, VDD_COLUMNS)
    width = vdd_right + EDGE_GAP + RING_WIDTH

    # RAILS
    rail_bottom = max(vring_top, vdd_top) + 0.25
    rail_top = rail_bottom + 0.84
    height = rail_top + 0.5 + RING_WIDTH
    for net, left, right, taps in (("VRING", vring_left, vring_right, vring_taps), ("VDD", vdd_left, vdd_right, vdd_taps)):
        kit.box(top, "Metal1", left, rail_bottom, right, rail_top)
        kit.box(top, "Metal2", left, rail_bottom, right, rail_top)
        for via_x in frange(left + 0.3, right - 0.3, 0.8):
            kit.via(top, via_x, (rail_bottom + rail_top) / 2)
        for tap_x in taps:
            kit.box(top, "Metal1", tap_x + 0.08, PMOS_Y + 0.5, tap_x + 0.92, rail_bottom + 0.1)
        for x1, x2, y in rails[net]:
            kit.box(top, "Metal1", x1, y, x2, rail_bottom + 0.1)

    inner = kit.ptap_ring(top, 0, 0, width, height, RING_WIDTH)
    for x1, x2, y in rails["VSS"]:
        kit.box(top, "Metal1", x1, inner.bottom - 0.1, x2, y)
    kit.box(top, "Metal2", 0.05, 0.05, width - 0.05, RING_WIDTH - 0.05)
    for via_x in frange(0.6, width - 0.6, 0.8):
        kit.via(top, via_x, RING_WIDTH / 2)

    # SIGNAL TRACKS
    ports = {"EN": inner.left + 0.4, "RING": inner.right - 0.4}
    for net, points in vias.items():
        xs = [px for px, _ in points] + ([ports[net]] if net in ports else [])
        y = points[0][1]
        kit.wire(top, "Metal2", [(min(xs), y), (max(xs), y)], kit.MX_WIDTH)

    # PORTS
    kit.label(top, "Metal2", (vdd_left + vdd_right) / 2, (rail_bottom + rail_top) / 2, "VDD")
    kit.label(top, "Metal2", width / 2, RING_WIDTH / 2, "VSS")
    kit.label(top, "Metal2", vring_left + 1.0, (rail_bottom + rail_top) / 2, "VRING")
    kit.label(top, "Metal2", ports["EN"], track_y("EN"), "EN")
    kit.label(top, "Metal2", ports["RING"], track_y("RING"), "RING")

    path = kit.write(layout, "ring")
    print(f"{path}: {width:.2f} um x {height:.2f} um")


def frange(start, stop, step):
    values = []
    value = start
    while value <= stop + 1e-9:
        values.append(value)
        value += step
    return values


if __name__ == "__main__":
    main()
