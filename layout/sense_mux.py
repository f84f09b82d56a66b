import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

layout, top = kit.start("sense_mux")

MID = 8.4  # mirror axis of the two paths, under the VRING wire


def hline(metal, x1, x2, y, width=0.2):
    kit.box(top, metal, min(x1, x2) - 0.145, y - width / 2, max(x1, x2) + 0.145, y + width / 2)


def vline(metal, x, y1, y2, width=0.2):
    kit.box(top, metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def via12(x, y):
    kit.via(top, x, y, "Metal1", "Metal2", vertical=False)


def mos(kind, gate_x, y, w, ng=1, l="0.13u"):
    """Device placed by the centre of its first gate. Returns its Metal1 strips, gates and Activ."""
    # The 0.15 um nmos has wider contact heads, so its gate sits 30 nm further right
    offset = 0.435 if (kind == "nmos" and w == "0.15u") else 0.405
    instance = kit.device(top, kind, gate_x - offset, y, w=w, l=l, ng=str(ng))
    return kit.terminals(instance)


def strip_to(strip, y, via=True):
    """Extend a source/drain strip vertically to y, with a Metal1-Metal2 via there."""
    kit.box(top, "Metal1", strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))
    if via:
        via12(strip.center().x, y)


def gate_pad(x, y):
    """Contact and Metal1 on a poly pad. The Metal1 is taller than the via pad to meet M1.d."""
    kit.box(top, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    kit.box(top, "Metal1", x - 0.145, y - 0.17, x + 0.145, y + 0.17)


def stack(x, y, lower, upper):
    """Via stack with a Metal2 patch where Metal2 only passes through, for its minimum area."""
    kit.via(top, x, y, lower, upper)
    if lower == "Metal1":
        kit.box(top, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# LOGIC ROWS
# One column per gate input, nmos below and pmos above on one poly line. The gap between
# them carries the Metal2 tracks of the non-overlap nets.
PITCH = 2.0
Y_NMOS = 1.4
Y_PMOS = 5.6
TRACK = {"REFON": 2.4, "OUTON": 2.4, "REFONB": 2.9, "OUTONB": 2.9,
         "SEL": 3.4, "SELB": 3.9, "OUTD": 4.4, "REFD": 4.9}
Y_JUMP = 6.7
RAIL = (7.2, 8.2)

# gate, pmos w, pmos left, pmos right, nmos right
COLUMNS = [
    ("SEL", "0.3u", "VDD", "SELB", "SELB"),        # XMselp, XMseln
    ("SELB", "0.6u", "VDD", "RNOR", "REFON"),      # XMrnorp1, XMrnorn1
    ("OUTD", "0.6u", "RNOR", "REFON", "REFON"),    # XMrnorp2, XMrnorn2
    ("REFON", "0.3u", "VDD", "REFONB", "REFONB"),  # XMrinv1p, XMrinv1n
    ("REFONB", "0.3u", "VDD", "REFD", "REFD"),     # XMrinv2p, XMrinv2n
    ("SEL", "0.6u", "VDD", "ONOR", "OUTON"),       # XMonorp1, XMonorn1
    ("REFD", "0.6u", "ONOR", "OUTON", "OUTON"),    # XMonorp2, XMonorn2
    ("OUTON", "0.3u", "VDD", "OUTONB", "OUTONB"),  # XMoinv1p, XMoinv1n
    ("OUTONB", "0.3u", "VDD", "OUTD", "OUTD"),     # XMoinv2p, XMoinv2n
]

X_REFON, X_REFONB = MID - 10.4, MID - 9.7
X_OUTON, X_OUTONB = MID + 10.4, MID + 9.7
reach = {net: [] for net in TRACK}
reach["REFON"].append(X_REFON)
reach["REFONB"].append(X_REFONB)
reach["OUTON"].append(X_OUTON)
reach["OUTONB"].append(X_OUTONB)
jumper = {}

for index, (gate, wp, p_left, p_right, n_right) in enumerate(COLUMNS):
    x = PITCH * index + 0.405
    n_strips, n_gates, _ = mos("nmos", x, Y_NMOS, "0.15u")
    p_strips, p_gates, _ = mos("pmos", x, Y_PMOS, wp)

    kit.box(top, "GatPoly", x - 0.065, n_gates[0].top - 0.01, x + 0.065, p_gates[0].bottom + 0.01)
    pad_x = x - 0.705
    kit.box(top, "GatPoly", pad_x - 0.15, TRACK[gate] - 0.15, x + 0.065, TRACK[gate] + 0.15)
    gate_pad(pad_x, TRACK[gate])
    via12(pad_x, TRACK[gate])
    reach[gate].append(pad_x)

    strip_to(n_strips[0], 0.6, False)
    if p_left == "VDD":
        strip_to(p_strips[0], RAIL[0] + 0.1, False)
    else:
        strip_to(p_strips[0], Y_JUMP, False)
        jumper[p_left] = jumper.get(p_left, []) + [p_strips[0]]
    if p_right == n_right:
        out = n_strips[-1].center().x
        kit.box(top, "Metal1", p_strips[-1].left, n_strips[-1].bottom, n_strips[-1].right, p_strips[-1].bottom + 0.1)
        via12(out, TRACK[n_right])
        reach[n_right].append(out)
    else:
        strip_to(n_strips[-1], TRACK[n_right])
        reach[n_right].append(n_strips[-1].center().x)
        strip_to(p_strips[-1], Y_JUMP, False)
        jumper[p_right] = jumper.get(p_right, []) + [p_strips[-1]]

for pieces in jumper.values():
    left = min(piece.left for piece in pieces)
    right = max(piece.right for piece in pieces)
    kit.box(top, "Metal1", left, Y_JUMP - 0.1, right, Y_JUMP + 0.1)

for net, xs in reach.items():
    hline("Metal2", min(xs), max(xs), TRACK[net])

# VDD RAIL AND WELL
kit.box(top, "Metal1", -0.6, RAIL[0], 17.4, RAIL[1])
for x in (0.0, 7.9, 15.8):
    kit.device(top, "ntap1", x, RAIL[0], w="1u", l="1u")
kit.nwell(top, -0.75, Y_PMOS - 0.4, 17.45, 11.4)

# TRANSMISSION GATE PMOS
# D A B B A D, one finger of XMrefp (A) or XMoutp (B) each, sources on the left so that
# every finger carries its current the same way.
Y_TG = 10.0
BUS = {"REFONB": 8.8, "OUTONB": 9.3, "VRING": 11.6, "REFS": 12.1, "OUTS": 12.6,
       "VREF": 13.1, "VOUT": 13.1, "REFON": 15.1, "OUTON": 15.6, "VDD": 16.1, "VSS": 16.6,
       "NOVDD": 17.1}
bus = {net: [] for net in BUS}
bus["REFONB"].append(X_REFONB)
bus["OUTONB"].append(X_OUTONB)
bus["REFON"].append(X_REFON)
bus["OUTON"].append(X_OUTON)
bus["VRING"].append(MID)
bus["VREF"].append(X_REFONB)
bus["VOUT"].append(X_OUTONB)

tg_row = [(-5, None), (-3, ("REFONB", "REFS")), (-1, ("OUTONB", "OUTS")),
          (1, ("OUTONB", "OUTS")), (3, ("REFONB", "REFS")), (5, None)]
for offset, nets in tg_row:
    x = MID + offset
    strips, gates, activ = mos("pmos", x, Y_TG, "1u")
    pad = kit.gate_contact(top, gates[0], activ, -1, x)
    if nets is None:
        kit.box(top, "Metal1", strips[0].left, RAIL[1] - 0.1, strips[-1].right, activ.bottom + 0.3)
        continue
    gate, source = nets
    kit.box(top, "Metal1", pad.left, BUS[gate], pad.right, pad.top)
    via12(x, BUS[gate])
    bus[gate].append(x)
    strip_to(strips[0], BUS[source])
    strip_to(strips[-1], BUS["VRING"])
    bus[source].append(strips[0].center().x)
    bus["VRING"].append(strips[-1].center().x)

# TRANSMISSION GATE AND START-UP NMOS
# XMrefsn XMoutsn XMoutn XMrefn between dummies, ABBA about the axis
Y_NROW = 13.8
n_row = [(-6, None), (-4, ("VDD", "VREF", "REFS")), (-2, ("VDD", "VOUT", "OUTS")),
         (2, ("OUTON", "OUTS", "VRING")), (4, ("REFON", "REFS", "VRING")), (6, None)]
for offset, nets in n_row:
    x = MID + offset
    strips, gates, activ = mos("nmos", x, Y_NROW, "0.5u")
    pad = kit.gate_contact(top, gates[0], activ, 1, x)
    if nets is None:
        kit.box(top, "Metal1", strips[0].left, activ.top - 0.3, strips[-1].right, BUS["VSS"] + 0.145)
        via12(x, BUS["VSS"])
        bus["VSS"].append(x)
        continue
    gate, left, right = nets
    kit.box(top, "Metal1", pad.left, pad.bottom, pad.right, BUS[gate])
    via12(x, BUS[gate])
    bus[gate].append(x)
    strip_to(strips[0], BUS[left])
    strip_to(strips[-1], BUS[right])
    bus[left].append(strips[0].center().x)
    bus[right].append(strips[-1].center().x)

# VDD-ABSENT INVERTER
# XMnvn in the substrate under XMnvp in the VREF well, on one poly line
X_NV = 0.4
Y_NVN, Y_WELLS = 17.6, 19.2
n_strips, n_gates, _ = mos("nmos", X_NV, Y_NVN, "0.15u")
p_strips, p_gates, _ = mos("pmos", X_NV, Y_WELLS, "0.3u")
kit.box(top, "GatPoly", X_NV - 0.065, n_gates[0].top - 0.01, X_NV + 0.065, p_gates[0].bottom + 0.01)
X_VDD, Y_NVPAD = X_NV - 0.3, 18.45
kit.box(top, "GatPoly", X_VDD - 0.15, Y_NVPAD - 0.15, X_NV + 0.065, Y_NVPAD + 0.15)
gate_pad(X_VDD, Y_NVPAD)
stack(X_VDD, Y_NVPAD, "Metal1", "Metal3")
strip_to(n_strips[0], BUS["VSS"])
bus["VSS"].append(n_strips[0].center().x)
out = n_strips[-1].center().x
kit.box(top, "Metal1", p_strips[-1].left, BUS["NOVDD"], n_strips[-1].right, p_strips[-1].top)
via12(out, BUS["NOVDD"])
bus["NOVDD"].append(out)

# VDD reaches the start-up gates by Metal3 from the rail
vline("Metal3", X_VDD, (RAIL[0] + RAIL[1]) / 2, Y_NVPAD)
stack(X_VDD, (RAIL[0] + RAIL[1]) / 2, "Metal1", "Metal3")
kit.via(top, X_VDD, BUS["VDD"], "Metal2", "Metal3")
bus["VDD"].append(X_VDD)

# VREF AND VOUT SERIES PMOS
# XMrefs and XMouts mirrored about the axis, each in the well of its own source
Y_PINS = 21.8
ntaps = {"VREF": X_NV - 0.5, "VOUT": 2 * MID - (X_NV - 0.5) - 1.0}
for net, centre, tap_x in (("VREF", MID - 4.0, ntaps["VREF"]), ("VOUT", MID + 4.0, ntaps["VOUT"])):
    strips, gates, activ = mos("pmos", centre - 0.255, Y_WELLS, "4u", ng=2)
    left, right = gates[0].left, gates[-1].right
    kit.box(top, "GatPoly", left, activ.bottom - 0.67, right, gates[0].bottom + 0.01)
    kit.box(top, "GatPoly", gates[0].left, activ.bottom - 0.67, gates[0].right, activ.bottom)
    kit.box(top, "GatPoly", gates[-1].left, activ.bottom - 0.67, gates[-1].right, activ.bottom)
    kit.box(top, "Cont", centre - 0.08, activ.bottom - 0.6, centre + 0.08, activ.bottom - 0.44)
    kit.box(top, "Metal1", centre - 0.13, BUS["NOVDD"], centre + 0.13, activ.bottom - 0.39)
    via12(centre, BUS["NOVDD"])
    bus["NOVDD"].append(centre)
    strip_to(strips[0], Y_PINS)
    strip_to(strips[-1], Y_PINS)
    drain = strips[1].center().x
    stack(drain, activ.top - 0.2, "Metal1", "Metal3")
    inner = "REFS" if net == "VREF" else "OUTS"
    vline("Metal3", drain, BUS[inner], activ.top - 0.2)
    kit.via(top, drain, BUS[inner], "Metal2", "Metal3")
    bus[inner].append(drain)

    kit.device(top, "ntap1", tap_x, Y_WELLS + 1.1, w="1u", l="1u")
    tap_centre = tap_x + 0.5
    kit.box(top, "Metal1", tap_centre - 0.42, Y_WELLS + 1.13, tap_centre + 0.42, Y_PINS)
    via12(tap_centre, Y_PINS)
    if net == "VREF":
        kit.box(top, "Metal1", p_strips[0].left, p_strips[0].bottom, p_strips[0].right, Y_WELLS + 1.2)
        well = (tap_x - 0.45, 18.85, activ.right + 0.45, Y_PINS - 0.2)
        hline("Metal2", -3.8 + 0.145, strips[-1].center().x, Y_PINS)
    else:
        well = (activ.left - 0.45, 18.85, tap_x + 1.45, Y_PINS - 0.2)
        hline("Metal2", strips[0].center().x, 20.6 - 0.145, Y_PINS)
    kit.nwell(top, *well)

# VREF and VOUT wires under the nmos row climb to the pin wires on Metal3
for net, x in (("VREF", X_REFONB), ("VOUT", X_OUTONB)):
    vline("Metal3", x, BUS[net], Y_PINS)
    kit.via(top, x, BUS[net], "Metal2", "Metal3")
    kit.via(top, x, Y_PINS, "Metal2", "Metal3")

# VRING DECAP
Y_DECAP = 23.2
strips, gates, activ = mos("nmos", MID - 4.935, Y_DECAP, "10u", l="10u")
kit.box(top, "GatPoly", gates[0].left, activ.bottom - 0.65, gates[0].right, activ.bottom)
kit.contact_row(top, gates[0].left + 0.1, gates[0].right - 0.1, activ.bottom - 0.5)
kit.box(top, "Metal1", gates[0].left, activ.bottom - 0.63, gates[0].right, activ.bottom - 0.37)
stack(MID, activ.bottom - 0.5, "Metal1", "Metal3")
for strip in strips:
    kit.box(top, "Metal1", strip.left, strip.bottom, strip.right, 34.1)

# LONG VERTICALS
for net, x, y1, y2 in (("REFON", X_REFON, TRACK["REFON"], BUS["REFON"]),
                       ("REFONB", X_REFONB, TRACK["REFONB"], BUS["REFONB"]),
                       ("OUTON", X_OUTON, TRACK["OUTON"], BUS["OUTON"]),
                       ("OUTONB", X_OUTONB, TRACK["OUTONB"], BUS["OUTONB"])):
    vline("Metal3", x, y1, y2)
    kit.via(top, x, y1, "Metal2", "Metal3")
    kit.via(top, x, y2, "Metal2", "Metal3")
vline("Metal3", MID, BUS["VRING"], 34.6)
kit.via(top, MID, BUS["VRING"], "Metal2", "Metal3")

# BUSES
bus["VSS"] += [-3.5, 20.3]
for net, xs in bus.items():
    hline("Metal2", min(xs), max(xs), BUS[net])
for x in (-3.5, 20.3):
    via12(x, BUS["VSS"])

# GUARD RING
kit.ptap_ring(top, -3.8, 0.0, 20.6, 34.6)

# PORTS
kit.label(top, "Metal1", MID, (RAIL[0] + RAIL[1]) / 2 + 0.3, "VDD")
kit.label(top, "Metal1", -3.5, 5.0, "VSS")
kit.label(top, "Metal2", -3.5, Y_PINS, "VREF")
kit.label(top, "Metal2", 20.3, Y_PINS, "VOUT")
kit.label(top, "Metal2", 5.0, TRACK["SEL"], "SEL")
kit.label(top, "Metal3", MID, 34.3, "VRING")

print(kit.write(layout, "sense_mux"))
