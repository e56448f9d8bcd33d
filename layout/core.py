#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# DEVICES
# Kind, total width, length and finger count of every drawn device, as in the netlists. For units
# repeated as single devices (REPEATED) it is the unit's width and the number of units. The layout
# follows this table, so a new width, length or finger count is an edit here and in the netlist.
# check_netlists() compares this table with cells/*.spice before anything is drawn.
DEVICES = {
    # opamp
    "xmtail": ("p", 16.0, 4.0, 4),
    "xmtailc": ("p", 16.0, 1.0, 4),
    "xminn": ("p", 120.0, 5.5, 12),
    "xminp": ("p", 120.0, 5.5, 12),
    "xmbias": ("p", 4.0, 4.0, 1),
    "xmbiasd": ("n", 5.6, 30.0, 8),
    "xmsinkx": ("n", 14.0, 30.0, 20),
    "xmsinky": ("n", 14.0, 30.0, 20),
    "xmauxsx": ("p", 2.0, 8.0, 1),
    "xmauxx": ("n", 1.0, 16.0, 1),
    "xmauxsy": ("p", 2.0, 8.0, 1),
    "xmauxy": ("n", 1.0, 16.0, 1),
    "xmcasx": ("n", 4.0, 2.0, 1),
    "xmcasy": ("n", 4.0, 2.0, 1),
    "xmmirx": ("p", 4.0, 6.0, 1),
    "xmmiry": ("p", 4.0, 6.0, 1),
    "xm6": ("n", 0.3, 0.13, 12),           # twelve single devices xm6_1 to xm6_12
    "xm6r": ("n", 0.3, 0.13, 4),           # replica of M6U, four single devices
    "xmr": ("n", 1.0, 1.0, 4),             # replica of MRU, four single devices
    "xm7": ("p", 32.0, 4.0, 8),
    "xmz": ("n", 1.0, 1.0, 1),             # single devices xmz_1 and up
    "xmzs": ("n", 3.0, 0.13, 1),           # ceiling switch
    "xrf": ("r", 0.5, 24.0, 12),           # ceiling, straight rppd segments xrf_1 and up in series
    "xmcalp1": ("p", 0.3, 0.5, 1),
    "xmcaln1": ("n", 0.15, 0.13, 1),
    "xmcalp2": ("p", 0.3, 0.5, 1),
    "xmcaln2": ("n", 0.15, 0.13, 1),
    "xmclamp1": ("n", 0.15, 0.13, 1),
    "xmclamp2": ("n", 0.15, 0.13, 1),
    "xmclampp1": ("p", 0.3, 0.13, 1),
    "xmclampp2": ("p", 0.3, 0.13, 1),
    # trim_dac
    "xmi_p": ("p", 0.3, 0.5, 1),           # gate drive, bits 0 to 5
    "xmi_n": ("n", 0.15, 0.13, 1),
    "xmj_p": ("p", 0.3, 0.5, 1),
    "xmj_n": ("n", 0.15, 0.13, 1),
    "xmsx5": ("p", 0.6, 0.13, 1),
    "xmsx4": ("p", 0.3, 0.13, 1),
    "xmsx": ("p", 0.15, 0.13, 1),          # bits 0 to 3, and every xmsy as its xmsx
    "xmc": ("p", 1.0, 2.0, 1),             # one 1u/2u finger per unit, 2^k per bit
    "xmh": ("p", 1.0, 8.0, 1),             # xmh_top and xmh_bot
    "xmhc": ("p", 1.0, 2.0, 1),
    "xmci": ("p", 0.3, 0.5, 1),            # the DAC's own CAL inverters
    "xmcin": ("n", 0.15, 0.13, 1),
    "xmcj": ("p", 0.3, 0.5, 1),
    "xmcjn": ("n", 0.15, 0.13, 1),
    "xmshx": ("p", 0.15, 0.13, 1),         # half-unit steering
    "xmshy": ("p", 0.15, 0.13, 1),
    "xmu": ("p", 1.0, 8.0, 1),             # one 1u/8u finger per unit, 2^k per bit
}
# Where the matching allows, a device is drawn with fewer, wider fingers than its ng, because every
# drawn finger is one instance in the extracted netlist. LVS merges the parallel fingers. The VBN
# diode keeps the finger width of the sinks, so the 20:8 ratio holds.
FINGERS = {"xmbiasd": 4, "xmsinkx": 10, "xmsinky": 10}
CASCODE_FINGER = 4.0          # widest DAC cascode finger, at the density of the 1u/2u unit cascode
CAPS = {
    "xccx": (12.0, 12.0),
    "xccy": (12.0, 12.0),
    "xcc": (40.3, 40.3),
}
PORTS = ["VDDA", "VSS", "INP", "INN", "OUT", "VBP", "VBPC", "VBD", "VBDC", "VGZ", "VZR", "GZSTACK", "CAL",
         "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]
BITS = [5, 4, 3, 2, 1, 0]
REPEATED = ("xm6", "xm6r", "xmz", "xmr", "xrf")

# SG13G2 RULES (um)
GRID = 0.005
GAT_EXT = 0.18                # Gat.c
CNT = 0.16                    # Cnt.a
CNT_S = 0.18                  # Cnt.b
CNT_ENC = 0.07                # Cnt.c, Cnt.d
CNT_GATE = 0.11               # Cnt.f
PSD_ENC = 0.30                # pSD.i, covers pSD.c
PSD_TAP_ENC = 0.03            # pSD.c1
NW_ENC_N = 0.24               # NW.e
ENDCAP = 0.05                 # M1.c1, V1.c1, Mn.c1
V1 = 0.19                     # V1.a
VN = 0.19                     # Vn.a
MIM_M5_ENC = 0.60             # MIM.c
MIM_VIA_ENC = 0.36            # MIM.d
RPPD_PSD = 0.18               # Rppd.b
RPPD_SAL = 0.20               # Rppd.c, SalBlock to the head contact
RPPD_HEAD = 0.43              # the kit's head, SalBlock edge to poly end
VMIM = 0.42                   # as TV1.a
VMIM_S = 0.84                 # the kit's cmim via pitch less one via
TV1 = 0.42                    # TV1.a
TV1_TM1_ENC = 0.42            # TV1.d
TM1_W = 1.64                  # TM1.a

# own pitches, a little above the rules
SD = CNT_GATE + CNT + CNT_GATE          # contacted diffusion between two gates
TRACK = 0.60                            # pitch of M2 bars over a row and of channel tracks
RISER = 0.60                            # least pitch of M3 risers
WIRE = 0.20
TIE_W = 0.36
TIE_M1 = 0.26

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "mim": (36, 0),
    "vmim": (129, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "salblock": (28, 0), "extblock": (111, 0), "polyres": (128, 0),
}
METAL = ["", "metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIA = ["", "via1", "via2", "via3", "via4", "topvia1"]


def snap(value):
    return round(value / GRID) * GRID


# NETLIST CHECK

def spice_devices(path):
    devices = {}
    for line in Path(path).read_text().splitlines():
        if not line.lower().startswith("x"):
            continue
        words = line.split("$")[0].split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0].lower()] = (nodes[:-1], nodes[-1], params)
    return devices


def number(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def table_name(name):
    if re.fullmatch(r"xm6_\d+", name):
        return "xm6"
    if re.fullmatch(r"xm6r_\d+", name):
        return "xm6r"
    if re.fullmatch(r"xmr_\d+", name):
        return "xmr"
    if re.fullmatch(r"xmz_\d+", name):
        return "xmz"
    if re.fullmatch(r"xrf_\d+", name):
        return "xrf"
    if re.fullmatch(r"xm[ij][0-5][pn]", name):
        return f"{name[:3]}_{name[-1]}"
    if re.fullmatch(r"xms[xy][0-3]", name):
        return "xmsx"
    if re.fullmatch(r"xmsy[45]", name):
        return "xmsx" + name[-1]
    if re.fullmatch(r"xm[cu][0-5]", name):
        return name[:3]
    if name in ("xmh_top", "xmh_bot"):
        return "xmh"
    return name


def check_netlists():
    """Compare DEVICES and CAPS with the schematic; a drawing of old sizes must not pass."""
    problems = []
    found = {}
    for cell in ("opamp", "trim_dac"):
        for name, (nodes, model, params) in spice_devices(ROOT / "cells" / f"{cell}.spice").items():
            if model == "cparasitic":
                continue
            if model == "cap_cmim":
                size = (number(params["w"]), number(params["l"]))
                if CAPS.get(name) != size:
                    problems.append(f"{name}: netlist {size}, table {CAPS.get(name)}")
                found[name] = True
                continue
            key = table_name(name)
            kind = "p" if model.endswith("pmos") else "n"
            if model == "rppd":
                kind = "r"
                if number(params.get("b", "0")) != 0:
                    problems.append(f"{name}: drawn straight, netlist has b={params['b']}")
            fingers = int(params.get("ng", "1"))
            total = number(params["w"])
            if key in ("xmc", "xmu"):
                fingers, total = 1, total / fingers
            entry = DEVICES.get(key)
            if entry is None:
                problems.append(f"{name}: not in the table")
                continue
            if entry != (kind, round(total, 4), number(params["l"]), fingers) and key not in REPEATED:
                problems.append(f"{name}: netlist {kind} {total} {params['l']} ng={fingers}, table {entry}")
            if key in REPEATED and entry[:3] != (kind, round(total, 4), number(params["l"])):
                problems.append(f"{name}: netlist {kind} {total} {params['l']}, table {entry}")
            found[key] = found.get(key, 0) + 1
    for key in REPEATED:
        if found.get(key) != DEVICES[key][3]:
            problems.append(f"{key}: {found.get(key)} devices in the netlist, {DEVICES[key][3]} in the table")
    missing = (set(DEVICES) | set(CAPS)) - set(found)
    problems += [f"{name}: in the table, not in the netlist" for name in sorted(missing)]
    ports = Path(ROOT / "cells" / "core.spice").read_text().split("\n")[0].split()[2:]
    if ports != PORTS:
        problems.append(f"core ports {ports}, table {PORTS}")
    return problems


# CANVAS

class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        layer, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, level, net, x0, y0, x1, y1):
        layer, _ = LAYERS[METAL[level]]
        self.box(METAL[level], x0, y0, x1, y1)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=2))
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer, texttype=2))

    # WIRES AND VIAS

    def hwire(self, level, x0, x1, y, width=WIRE):
        """Wire between two via centres; the ends reach past them by an end cap."""
        x0, x1 = sorted((x0, x1))
        reach = VN / 2 + ENDCAP
        self.box(METAL[level], x0 - reach, y - width / 2, x1 + reach, y + width / 2)

    def vwire(self, level, x, y0, y1, width=WIRE):
        y0, y1 = sorted((y0, y1))
        reach = VN / 2 + ENDCAP
        self.box(METAL[level], x - width / 2, y0 - reach, x + width / 2, y1 + reach)


# DEVICES

class Row:
    """A row of gate fingers on one active strip; strips[i] is the x of diffusion i."""

    def __init__(self, cv, kind, x, y, width, lengths, diffusions, gates, sides):
        assert len(diffusions) == len(lengths) + 1 == len(gates) + 1 == len(sides) + 1
        self.kind, self.x, self.y, self.width = kind, x, y, width
        self.diffusions, self.gates = diffusions, gates
        self.top = y + width
        bone = width < 2 * CNT_ENC + CNT - 1e-6
        assert not bone or len(lengths) == 1, "narrow devices are drawn one finger a row"
        end = CNT_ENC + CNT + (0.14 if bone else CNT_GATE)

        # fingers and diffusion centres
        self.strips, self.fingers = [x + CNT_ENC + CNT / 2], []
        cursor = x + end
        for index, length in enumerate(lengths):
            self.fingers.append((cursor, cursor + length))
            cursor += length
            if index < len(lengths) - 1:
                self.strips.append(cursor + SD / 2)
                cursor += SD
        self.strips.append(cursor + end - CNT_ENC - CNT / 2)
        self.right = cursor + end

        # active, with contact pads for a narrow device
        if bone:
            middle = y + width / 2
            pad = CNT + 2 * CNT_ENC
            self.sd_low, self.sd_high = middle - pad / 2, middle + pad / 2
            cv.box("activ", x, self.sd_low, x + pad, self.sd_high)
            cv.box("activ", self.right - pad, self.sd_low, self.right, self.sd_high)
        else:
            self.sd_low, self.sd_high = y, y + width
        cv.box("activ", x, y, self.right, y + width)
        if kind == "p":
            cv.box("psd", x - PSD_ENC, self.sd_low - PSD_ENC, self.right + PSD_ENC, self.sd_high + PSD_ENC)

        # diffusion contacts and their M1 strips
        count = max(1, int((self.sd_high - self.sd_low - 2 * CNT_ENC + CNT_S) / (CNT + CNT_S) + 1e-6))
        span = count * CNT + (count - 1) * CNT_S
        first = (self.sd_low + self.sd_high) / 2 - span / 2
        if count == 1:
            self.strip_low, self.strip_high = first + CNT / 2 - 0.145, first + CNT / 2 + 0.145
        else:
            self.strip_low, self.strip_high = first - ENDCAP, first + span + ENDCAP
        for index, xc in enumerate(self.strips):
            for k in range(count):
                cv.square("cont", xc, first + CNT / 2 + k * (CNT + CNT_S), CNT)
            x0, x1 = xc - 0.105, xc + 0.105
            if count == 1 and index == 0:
                x0 = xc - 0.245
            if count == 1 and index == len(self.strips) - 1:
                x1 = xc + 0.245
            cv.box("metal1", x0, self.strip_low, x1, self.strip_high)

        # gate heads: a poly bar for each run of equal gates on one side, an M1 bar for each gate net and side
        self.heads = {}
        self.edge = {"t": self.sd_high, "b": self.sd_low}
        for side in ("t", "b"):
            edge, sign = self.edge[side], (1 if side == "t" else -1)
            index = 0
            while index < len(gates):
                if sides[index] != side:
                    index += 1
                    continue
                last = index
                while last + 1 < len(gates) and sides[last + 1] == side and gates[last + 1] == gates[index]:
                    last += 1
                # the head poly must enclose the contact of every short finger, the outer ones too
                x0 = min(self.fingers[index][0], sum(self.fingers[index]) / 2 - CNT / 2 - CNT_ENC)
                x1 = max(self.fingers[last][1], sum(self.fingers[last]) / 2 + CNT / 2 + CNT_ENC)
                cv.box("gatpoly", x0, edge + sign * GAT_EXT, x1, edge + sign * (GAT_EXT + 0.30))
                for finger in range(index, last + 1):
                    xc = sum(self.fingers[finger]) / 2
                    cv.square("cont", xc, edge + sign * (GAT_EXT + 0.15), CNT)
                    self.heads.setdefault((gates[finger], side), []).append(xc)
                index = last + 1
        for index, (x0, x1) in enumerate(self.fingers):
            low = y - GAT_EXT if sides[index] == "t" else self.sd_low - GAT_EXT - 0.30
            high = self.sd_high + GAT_EXT + 0.30 if sides[index] == "t" else self.top + GAT_EXT
            cv.box("gatpoly", x0, low, x1, high)
        self.head_y = {}
        for (net, side), xs in self.heads.items():
            sign = 1 if side == "t" else -1
            yc = self.edge[side] + sign * (GAT_EXT + 0.15)
            others = [xc for (other, other_side), positions in self.heads.items()
                      if other_side == side and other != net for xc in positions]
            assert not any(min(xs) < xc < max(xs) for xc in others), f"{net} gate bar crosses another"
            if len(xs) == 1:
                cv.box("metal1", xs[0] - 0.145, yc - sign * 0.11, xs[0] + 0.145, yc + sign * 0.25)
            else:
                cv.box("metal1", min(xs) - 0.15, yc - 0.11, max(xs) + 0.15, yc + 0.11)
            self.head_y[(net, side)] = yc

        self.low = self.sd_low - (0.58 if "b" in sides else GAT_EXT)
        self.high = self.sd_high + (0.58 if "t" in sides else GAT_EXT)

    def head(self, net, side):
        return self.head_y[(net, side)], self.heads[(net, side)]


def tie(cv, kind, x0, y0, x1, y1, metal=(0.0, 0.0), inset=0.0):
    """A substrate (p) or well (n) tie with contacts along its length and M1 over it.

    metal stretches the M1 past both ends, where it meets the M1 of a crossing tie."""
    cv.box("activ", x0, y0, x1, y1)
    if kind == "p":
        cv.box("psd", x0 - PSD_TAP_ENC, y0 - PSD_TAP_ENC, x1 + PSD_TAP_ENC, y1 + PSD_TAP_ENC)
    horizontal = x1 - x0 > y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    usable = length - 2 * CNT_ENC - CNT - 2 * inset
    count = max(1, int(usable / 0.72) + 1)
    step = usable / max(1, count - 1)
    for k in range(count):
        offset = CNT_ENC + inset + CNT / 2 + k * step if count > 1 else length / 2
        if horizontal:
            cv.square("cont", x0 + snap(offset), (y0 + y1) / 2, CNT)
        else:
            cv.square("cont", (x0 + x1) / 2, y0 + snap(offset), CNT)
    if horizontal:
        middle = (y0 + y1) / 2
        cv.box("metal1", x0 - metal[0], middle - TIE_M1 / 2, x1 + metal[1], middle + TIE_M1 / 2)
    else:
        middle = (x0 + x1) / 2
        cv.box("metal1", middle - TIE_M1 / 2, y0 - metal[0], middle + TIE_M1 / 2, y1 + metal[1])


def tie_ring(cv, kind, x0, y0, x1, y1):
    """A closed ring of ties whose outer edge is the given box."""
    inset = (TIE_W - TIE_M1) / 2
    tie(cv, kind, x0 + inset, y0, x1 - inset, y0 + TIE_W, metal=(-inset, -inset))
    tie(cv, kind, x0 + inset, y1 - TIE_W, x1 - inset, y1, metal=(-inset, -inset))
    for xa in (x0, x1 - TIE_W):
        tie(cv, kind, xa, y0 + TIE_W, xa + TIE_W, y1 - TIE_W, metal=(TIE_W, TIE_W), inset=0.1)


def cap_cmim(cv, x, y, width, length):
    """MIM capacitor with its lower left MIM corner at x, y; returns the top plate box."""
    cv.box("mim", x, y, x + width, y + length)
    cv.box("metal5", x - MIM_M5_ENC, y - MIM_M5_ENC, x + width + MIM_M5_ENC, y + length + MIM_M5_ENC)
    pitch = VMIM + VMIM_S
    across = int((width - 2 * MIM_VIA_ENC + VMIM_S) / pitch + 1e-6)
    along = int((length - 2 * MIM_VIA_ENC + VMIM_S) / pitch + 1e-6)
    x_first = x + snap((width - (across * pitch - VMIM_S)) / 2)
    y_first = y + snap((length - (along * pitch - VMIM_S)) / 2)
    for i in range(across):
        for j in range(along):
            xv, yv = x_first + i * pitch, y_first + j * pitch
            cv.box("vmim", xv, yv, xv + VMIM, yv + VMIM)
    plate = (x_first - TV1_TM1_ENC, y_first - TV1_TM1_ENC,
             x_first + across * pitch - VMIM_S + TV1_TM1_ENC, y_first + along * pitch - VMIM_S + TV1_TM1_ENC)
    cv.box("topmetal1", *plate)
    return plate


# BLOCKS
# A block is a stack of lines of device segments inside its own tie ring, with a tie strip between
# lines. Every net that leaves the block rides an M3 riser down to the block's lower edge.

PAD = 1.2                     # ring to device lines
SEG_GAP = 1.0                 # between segments of one line
TIE_GAP = 0.8                 # line extent to a tie strip
LEVEL = 0.6                   # pitch of gate stub levels beside a line
CHANNEL_GAP = 1.5             # block edge to the first channel track
BLOCK_GAP = 3.0


class Seg:
    def __init__(self, width, lengths, diffusions, gates, sides=None):
        if not isinstance(lengths, list):
            lengths = [lengths] * len(gates)
        self.width, self.lengths = width, lengths
        self.diffusions, self.gates = diffusions, gates
        self.sides = sides or ["b"] * len(gates)

    @property
    def bone(self):
        return self.width < 2 * CNT_ENC + CNT - 1e-6

    @property
    def length(self):
        end = CNT_ENC + CNT + (0.14 if self.bone else CNT_GATE)
        return 2 * end + sum(self.lengths) + SD * (len(self.lengths) - 1)


class Block:
    def __init__(self, box, risers):
        self.box = box
        self.risers = risers      # net -> x of the riser that reaches the lower edge


def pad_via(cv, level, x, y):
    """Via from level to level + 1 with square pads on both metals."""
    cv.square(VIA[level], x, y, VN if level > 1 else V1)
    cv.square(METAL[level], x, y, 0.38 if level > 1 else 0.29)
    cv.square(METAL[level + 1], x, y, 0.38)


def finger_centres(seg, x):
    end = CNT_ENC + CNT + (0.14 if seg.bone else CNT_GATE)
    cursor, centres = x + end, []
    for length in seg.lengths:
        centres.append(cursor + length / 2)
        cursor += length + SD
    return centres


def lands(xs, xr):
    """True where a riser at xr can take a head group straight through its M1 bar."""
    return min(xs) - 0.01 <= xr <= max(xs) + 0.01 and (len(xs) > 1 or abs(xs[0] - xr) < 0.01)


def plan_block(x0, lines, supply, outside, forbidden):
    """Place the segments of every line and choose one riser x for each net that needs one."""
    widths = [sum(seg.length for seg in line) + SEG_GAP * (len(line) - 1) for line in lines]
    inner = max(widths)
    inner_x0 = x0 + TIE_W + PAD
    x1 = inner_x0 + inner + PAD + TIE_W
    low_x, high_x = x0 + TIE_W + 0.4, x1 - TIE_W - 0.4

    # horizontal placement and gate heads of every segment
    placed = []
    dummy_count = 0
    for index, line in enumerate(lines):
        x = inner_x0 + (inner - widths[index]) / 2
        segs = []
        for seg in line:
            gates = []
            for gate in seg.gates:
                gates.append(f"~{dummy_count}" if gate == "-" else gate)
                dummy_count += gate == "-"
            segs.append((seg, x, gates))
            x += seg.length + SEG_GAP
        placed.append(segs)

    # head and strip positions per net
    gate_spans, strip_xs = {}, {}
    for segs in placed:
        for seg, x, gates in segs:
            for centre, gate, side in zip(finger_centres(seg, x), gates, seg.sides):
                if not gate.startswith("~"):
                    gate_spans.setdefault(gate, []).append(centre)
            step = seg.length / len(seg.lengths)
            positions = [x + 0.15 + k * step for k in range(len(seg.diffusions))]
            for net, xs in zip(seg.diffusions, positions):
                strip_xs.setdefault(net, []).append(xs)

    # risers: gate nets first, on one of their own heads
    terminal_count = {}
    for segs in placed:
        for net in {n for seg, _, gates in segs for n in list(seg.diffusions) + gates if not n.startswith("~")}:
            terminal_count[net] = terminal_count.get(net, 0) + 1
    needs = [net for net in terminal_count if net in outside or terminal_count[net] > 1]
    if supply not in needs:
        needs.append(supply)
    risers = {}

    def free(x):
        taken = list(risers.values()) + forbidden
        return low_x <= x <= high_x and all(abs(x - other) >= RISER for other in taken)

    def nearest_free(target):
        for step in range(4000):
            for x in (target + step * GRID, target - step * GRID):
                if free(snap(x)):
                    return snap(x)
        raise RuntimeError("no room for a riser")

    for net in sorted(needs, key=lambda n: (n not in gate_spans, n)):
        if net in gate_spans:
            xs = sorted(gate_spans[net])
            middle = sum(xs) / len(xs)
            choice = next((x for x in sorted(xs, key=lambda x: abs(x - middle)) if free(snap(x))), None)
            risers[net] = choice if choice is not None else nearest_free(middle)
        else:
            xs = strip_xs.get(net, [(low_x + high_x) / 2])
            risers[net] = nearest_free(sum(xs) / len(xs))
    return placed, risers, x1


def build_block(cv, kind, x0, y0, lines, supply, outside, forbidden=(), tracks=()):
    """tracks holds the least number of bar tracks for each line, which evens out the line pitch."""
    placed, risers, x1 = plan_block(x0, lines, supply, outside, list(forbidden))
    tie_kind = "n" if kind == "p" else "p"
    spans = {net: [] for net in risers}       # y of every terminal on each riser
    tie_x0, tie_x1 = x0 + TIE_W, x1 - TIE_W
    ties = [y0 + TIE_W / 2]
    bottom = y0 + TIE_W + PAD
    pending_up = []

    for index, segs in enumerate(placed):
        line = [seg for seg, _, _ in segs]
        # one bar for each net, though a net on a single strip with no riser needs none
        nets = []
        for net in (net for seg in line for net in seg.diffusions):
            if net not in nets and (net in risers or sum(seg.diffusions.count(net) for seg in line) > 1):
                nets.append(net)
        narrow = min(seg.width for seg in line)
        over = narrow >= 1.2 and (len(nets) - 1) * TRACK <= narrow - 1.0
        assert over or all(side == "b" for seg in line for side in seg.sides), f"line {index}: strips up need gates down"

        # stub levels for heads whose riser does not land on the head bar
        def stubbed(side):
            found = []
            for seg, x, gates in segs:
                groups = {}
                for centre, gate, gate_side in zip(finger_centres(seg, x), gates, seg.sides):
                    if gate_side == side and gate in risers:
                        groups.setdefault(gate, []).append(centre)
                for gate, xs in groups.items():
                    if not lands(xs, risers[gate]) and gate not in found:
                        found.append(gate)
            return found

        below, above = stubbed("b"), stubbed("t")
        active = bottom + 0.7 + LEVEL * len(below)
        rows = []
        for seg, x, gates in segs:
            rows.append(Row(cv, kind, x, active, seg.width, seg.lengths, seg.diffusions, gates, seg.sides))
        top_active = max(row.sd_high for row in rows)

        # diffusion bars, over a wide line or above a narrow one, whose strips are then carried up past
        # the active and whose gate heads must all sit below it
        if over:
            centre = active + narrow / 2
            bar_y = {net: centre + (k - (len(nets) - 1) / 2) * TRACK for k, net in enumerate(nets)}
        else:
            bar_y = {net: top_active + 0.6 + k * TRACK for k, net in enumerate(nets)}
        for net in nets:
            xs = [xc for row in rows for xc, name in zip(row.strips, row.diffusions) if name == net]
            yb = bar_y[net]
            for row in rows:
                for xc, name in zip(row.strips, row.diffusions):
                    if name == net and not over:
                        cv.box("metal1", xc - 0.105, row.strip_high - 0.05, xc + 0.105, yb + 0.145)
            for xc in xs:
                cv.square("via1", xc, yb, V1)
            reach = xs + ([risers[net]] if net in risers else [])
            low, high = min(reach), max(reach)
            if high - low < 0.72:
                middle = (low + high) / 2
                low, high = middle - 0.36, middle + 0.36
            cv.hwire(2, low, high, yb)
            if net in risers:
                cv.square("via2", risers[net], yb, VN)
                spans[net].append(yb)

        # gate heads
        for side, stubs in (("b", below), ("t", above)):
            sign = -1 if side == "b" else 1
            for net in sorted({gate for row in rows for gate, gate_side in row.heads if gate_side == side and gate in risers}):
                groups = [(row, row.head(net, side)) for row in rows if (net, side) in row.heads]
                xr = risers[net]
                level_y = None
                for row, (yh, xs) in groups:
                    if lands(xs, xr):
                        pad_via(cv, 1, xr, yh)
                        cv.square("via2", xr, yh, VN)
                        spans[net].append(yh)
                        continue
                    if level_y is None:
                        level_y = yh + sign * (0.55 + LEVEL * stubs.index(net))
                    xh = min(xs, key=lambda x: abs(x - xr))
                    cv.vwire(1, xh, yh, level_y, width=0.21)
                    cv.square("via1", xh, level_y, V1)
                    cv.square("metal2", xh, level_y, 0.38)
                    cv.hwire(2, xh, xr, level_y)
                    cv.square("via2", xr, level_y, VN)
                    spans[net].append(level_y)

        # dummies to the tie below or above
        for row in rows:
            for (net, side), xs in row.heads.items():
                if not net.startswith("~"):
                    continue
                yh = row.head_y[(net, side)]
                if side == "b":
                    cv.box("metal1", xs[0] - 0.1, ties[-1], xs[0] + 0.1, yh)
                else:
                    pending_up.append((xs[0], yh))

        if over:
            has_top = any(side == "t" for seg in line for side in seg.sides)
            top = top_active + (0.58 if has_top else 0.3) + LEVEL * len(above)
        else:
            least = tracks[index] if index < len(tracks) else 0
            top = top_active + 0.6 + (max(len(nets), least) - 1) * TRACK + 0.3
        if index == len(placed) - 1:
            y1 = top + PAD + TIE_W
            tie_y = y1 - TIE_W
        else:
            tie_y = top + TIE_GAP
            tie(cv, tie_kind, tie_x0, tie_y, tie_x1, tie_y + TIE_W, metal=(TIE_W / 2 + 0.13, TIE_W / 2 + 0.13), inset=0.25)
            ties.append(tie_y + TIE_W / 2)
        for x, yh in pending_up:
            cv.box("metal1", x - 0.1, yh, x + 0.1, tie_y + TIE_W / 2)
        pending_up = []
        bottom = tie_y + TIE_W + TIE_GAP

    # ring, well and supply tap
    tie_ring(cv, tie_kind, x0, y0, x1, y1)
    if kind == "p":
        cv.box("nwell", x0 - NW_ENC_N, y0 - NW_ENC_N, x1 + NW_ENC_N, y1 + NW_ENC_N)
    xs = risers[supply]
    pad_via(cv, 1, xs, y0 + TIE_W / 2)
    cv.square("via2", xs, y0 + TIE_W / 2, VN)
    spans[supply].append(y0 + TIE_W / 2)

    # risers
    for net, x in risers.items():
        ys = spans[net]
        assert ys, net
        low = y0 if net in outside or net == supply else min(ys)
        cv.vwire(3, x, low, max(ys))
    return Block((x0, y0, x1, y1), {net: x for net, x in risers.items() if net in outside or net == supply})


# CAPACITORS

def cap_stack(cv, x, y):
    """Via4 and via3 from a Metal5 pad down to the start of an M3 riser."""
    cv.square("via4", x, y, VN)
    cv.square("metal4", x, y, 0.38)
    cv.square("via3", x, y, VN)
    cv.square("metal3", x, y, 0.38)


def build_caps(cv, x0, y0, caps):
    """MIM capacitors side by side; each brings its plates down as two risers."""
    risers, spans = {}, {}
    x = x0
    cy = y0 + 5.0
    for top_net, bottom_net, width, length in caps:
        cx = x + MIM_M5_ENC
        plate = cap_cmim(cv, cx, cy, width, length)

        # bottom plate: a Metal5 tab straight down
        xb = snap(cx + 0.75 * width)
        cv.box("metal5", xb - 0.5, cy - MIM_M5_ENC - 2.0, xb + 0.5, cy - MIM_M5_ENC + 0.1)
        cap_stack(cv, xb, cy - MIM_M5_ENC - 1.6)

        # top plate: a TopMetal1 tab down to its own Metal5 island
        xt = snap(cx + 0.25 * width)
        y_island = cy - MIM_M5_ENC - 1.6
        cv.box("topmetal1", xt - TM1_W / 2 - 0.1, y_island - 0.9, xt + TM1_W / 2 + 0.1, plate[1] + 1.0)
        cv.box("metal5", xt - 0.6, y_island - 1.4, xt + 0.6, y_island + 0.6)
        cv.square("topvia1", xt, y_island, TV1)
        cap_stack(cv, xt, y_island - 0.95)
        for net, xr, yr in ((top_net, xt, y_island - 0.95), (bottom_net, xb, cy - MIM_M5_ENC - 1.6)):
            key = net if net not in risers else f"{net}@{xr}"
            risers[key] = xr
            spans[key] = yr
        x = cx + width + MIM_M5_ENC + BLOCK_GAP
    for key, xr in risers.items():
        cv.vwire(3, xr, y0, spans[key])
    x1 = x - BLOCK_GAP
    return Block((x0, y0, x1, cy + max(c[3] for c in caps) + MIM_M5_ENC), risers)


# CEILING RESISTOR

CEILING_SPACE = 0.5           # poly space between segments


def rppd_segment(cv, x, y, width, length):
    """Body and heads of one straight rppd from x, y; the block draws pSD, SalBlock and EXTBlock over all."""
    cv.box("polyres", x, y, x + width, y + length)
    for low, high in ((y - RPPD_HEAD, y), (y + length, y + length + RPPD_HEAD)):
        cv.box("gatpoly", x, low, x + width, high)
    for yc in (y - RPPD_SAL - CNT / 2, y + length + RPPD_SAL + CNT / 2):
        cv.square("cont", x + width / 2, yc, CNT)
        cv.box("metal1", x + 0.02, yc - 0.15, x + width - 0.02, yc + 0.15)


def build_ceiling(cv, x0, y0, first, last):
    """Straight rppd segments side by side in series from first to last, in a substrate tie ring."""
    _, width, length, count = DEVICES["xrf"]
    pitch = width + CEILING_SPACE
    margin = RPPD_HEAD + 0.5
    bx0 = x0 + TIE_W + PAD + RPPD_SAL
    by0 = y0 + TIE_W + PAD + margin
    bx1 = bx0 + (count - 1) * pitch + width
    by1 = by0 + length
    xs = [bx0 + k * pitch for k in range(count)]
    for x in xs:
        rppd_segment(cv, x, by0, width, length)
    cv.box("psd", bx0 - RPPD_PSD, by0 - RPPD_HEAD - RPPD_PSD, bx1 + RPPD_PSD, by1 + RPPD_HEAD + RPPD_PSD)
    cv.box("salblock", bx0 - RPPD_SAL, by0, bx1 + RPPD_SAL, by1)
    cv.box("extblock", bx0 - RPPD_SAL, by0 - RPPD_HEAD - RPPD_PSD, bx1 + RPPD_SAL, by1 + RPPD_HEAD + RPPD_PSD)

    # series joins, alternately at the top and the bottom
    low, high = by0 - RPPD_SAL - CNT / 2, by1 + RPPD_SAL + CNT / 2
    for k in range(count - 1):
        yc = high if k % 2 == 0 else low
        cv.box("metal1", xs[k] + 0.02, yc - 0.15, xs[k + 1] + width - 0.02, yc + 0.15)

    # ends and ring
    x1 = bx1 + RPPD_SAL + PAD + TIE_W
    y1 = by1 + margin + PAD + TIE_W
    tie_ring(cv, "p", x0, y0, x1, y1)
    ends = {first: (xs[0] + width / 2, low), last: (xs[-1] + width / 2, low if count % 2 == 0 else high)}
    ends["VSS"] = (snap((ends[first][0] + ends[last][0]) / 2), y0 + TIE_W / 2)
    for net, (xc, yc) in ends.items():
        pad_via(cv, 1, xc, yc)
        cv.square("via2", xc, yc, VN)
        cv.vwire(3, xc, y0, yc)
    return Block((x0, y0, x1, y1), {net: xc for net, (xc, _) in ends.items()})


# THE CORE

def width_of(name):
    kind, width, length, count = DEVICES[name]
    return width if name in REPEATED else width / count_of(name)


def length_of(name):
    return DEVICES[name][2]


def count_of(name):
    return FINGERS.get(name, DEVICES[name][3])


def dummy(width, length, supply):
    """A dummy finger on its own island, every terminal on the supply, so LVS drops it."""
    return Seg(width, [length], [supply, supply], ["-"])


def guarded(seg, supply):
    return [dummy(seg.width, seg.lengths[0], supply), seg, dummy(seg.width, seg.lengths[-1], supply)]


def alternate(first, second, fingers):
    return [first if k % 2 == 0 else second for k in range(fingers + 1)]


def device(name, first, gate, second, fingers=None, sides=None):
    """Fingers of one device on one strip, diffusions alternating from first."""
    fingers = fingers or count_of(name)
    return Seg(width_of(name), length_of(name), alternate(first, second, fingers), [gate] * fingers,
               sides and [sides] * fingers)


def strips(parts):
    """Join segments of one width end to end where they meet on the same net."""
    joined = [parts[0]]
    for part in parts[1:]:
        last = joined[-1]
        if last.width == part.width and last.diffusions[-1] == part.diffusions[0]:
            joined[-1] = Seg(last.width, last.lengths + part.lengths, last.diffusions + part.diffusions[1:],
                             last.gates + part.gates, last.sides + part.sides)
        else:
            joined.append(part)
    return joined


def paired(first, second, each):
    """Fingers of two devices in the order A BB AA BB .., so that neighbours share a drain."""
    order, letter = [first], second
    while len(order) < 2 * each:
        order += [letter] * min(2, 2 * each - len(order))
        letter = first if letter == second else second
    return order


def matched(width, length, order, drains, gates, source, top=None):
    """A strip of fingers of two matched devices in the given order, drains on even diffusions."""
    diffusions = [drains[order[0]]]
    for k in range(1, len(order) + 1):
        diffusions.append(source if k % 2 else drains[order[k - 1]])
    sides = ["t" if letter == top else "b" for letter in order] if top else None
    return Seg(width, length, diffusions, [gates[letter] for letter in order], sides)


def stage_one_lines():
    # tail fingers at both ends of the strip, its cascode in the middle
    tail = count_of("xmtail")
    left, right = tail - tail // 2, tail // 2
    outer = "VDDA" if left % 2 else "TAIL"
    parts = [device("xmtail", outer, "VBP", "TAIL" if outer == "VDDA" else "VDDA", left),
             device("xmtailc", "TAIL", "VBPC", "COMMON", sides="t")]
    if right:
        parts.append(device("xmtail", "TAIL", "VBP", "VDDA", right))
    lines = [strips(parts)]

    # input pair, common-centroid in two rows, XYYX over YXXY by drain
    fingers, width, length = count_of("xminn"), width_of("xminn"), length_of("xminn")
    drains, gates = {"n": "X", "p": "Y"}, {"n": "INN", "p": "INP"}
    for first, second, each in (("n", "p", fingers - fingers // 2), ("p", "n", fingers // 2)):
        if each:
            strip = matched(width, length, paired(first, second, each), drains, gates, "COMMON", top=first)
            lines.append(guarded(strip, "VDDA"))
    return lines


SINK_FINGERS_PER_LINE = 2     # of each folding sink


def sink_lines():
    fingers, width, length = count_of("xmsinkx"), width_of("xmsinkx"), length_of("xmsinkx")
    drains, gates = {"x": "X", "y": "Y"}, {"x": "VBN", "y": "VBN"}

    # lines of both sinks, alternating which sink is outside
    full, rest = divmod(fingers, SINK_FINGERS_PER_LINE)
    lines = []
    for index in range(full):
        first, second = ("x", "y") if index % 2 == 0 else ("y", "x")
        lines.append(matched(width, length, paired(first, second, SINK_FINGERS_PER_LINE), drains, gates, "VSS"))
    if rest:
        # the one line that moves the centroids, kept in the middle
        lines.insert(full // 2, matched(width, length, paired("x", "y", rest), drains, gates, "VSS"))

    # the VBN diode split over the top and bottom lines
    diode = count_of("xmbiasd")
    ends = [device("xmbiasd", "VBN", "VBN", "VSS", diode - diode // 2)]
    if diode // 2:
        ends.append(device("xmbiasd", "VBN", "VBN", "VSS", diode // 2))
    lines = [ends[0]] + lines + ends[1:]
    return [guarded(seg, "VSS") for seg in lines]


def mirror_line():
    """The output mirror ABBA, each device split in two fingers when the netlist has one."""
    fingers = max(2, count_of("xmmirx"))
    width = DEVICES["xmmirx"][1] / fingers
    order = paired("x", "y", fingers)
    return guarded(matched(width, length_of("xmmirx"), order, {"x": "MIRROR", "y": "OUT1"},
                           {"x": "MIRROR", "y": "MIRROR"}, "VDDA"), "VDDA")


def twins(name_a, drain_a, name_b, drain_b, gate, source):
    """Two matched devices on one strip, around one shared source when each has a single finger."""
    each = count_of(name_a)
    if each == 1:
        return [Seg(width_of(name_a), length_of(name_a), [drain_a, source, drain_b], [gate, gate])]
    order = paired("a", "b", each)
    return [matched(width_of(name_a), length_of(name_a), order, {"a": drain_a, "b": drain_b},
                    {"a": gate, "b": gate}, source)]


def pmos_lines():
    return [
        guarded(device("xm7", "VDDA", "VBP", "OUT"), "VDDA"),
        mirror_line(),
        twins("xmauxsx", "VCX", "xmauxsy", "VCY", "VBP", "VDDA") + [device("xmbias", "VBN", "VBP", "VDDA")],
        [device("xmcalp1", "CALB", "CAL", "VDDA"),
         device("xmcalp2", "VDDA", "CALB", "CALD"),
         device("xmclampp1", "Z", "CALB", "CLAMPP"),
         device("xmclampp2", "CLAMPP", "CALB", "VZR")],
    ]


def pair_island(width, length, drain, gate, source="VSS"):
    """Two fingers that share a drain, the island that every M6 and M6R unit pair uses."""
    return Seg(width, length, [source, drain, source], [gate, gate])


SECOND_STAGE = "MMRMMRMM"     # M6 and M6R unit pairs, centroids on the line's axis


def nmos_lines():
    w6, l6 = width_of("xm6"), length_of("xm6")
    w6r, l6r = width_of("xm6r"), length_of("xm6r")
    wz, lz = width_of("xmz"), length_of("xmz")
    wr, lr = width_of("xmr"), length_of("xmr")
    assert 2 * SECOND_STAGE.count("M") == count_of("xm6") and 2 * SECOND_STAGE.count("R") == count_of("xm6r"), \
        "SECOND_STAGE does not hold the M6 and M6R units of the table"

    # M6R pairs sit among the M6 pairs on islands of one shape
    second_stage = [Seg(w6, l6, ["VSS"] * 3, ["-", "-"])]
    for unit in SECOND_STAGE:
        second_stage.append(pair_island(w6, l6, "OUT", "OUT1") if unit == "M" else pair_island(w6r, l6r, "VZR", "VZR"))
    second_stage.append(Seg(w6, l6, ["VSS"] * 3, ["-", "-"]))

    # MZ among the MR units, every unit on a single-finger island of one shape, at the end that faces Cc
    replicas = [Seg(wr, lr, ["GZSTACK", "VZR"], ["GZSTACK"]) for _ in range(count_of("xmr"))]
    half = len(replicas) // 2
    nulling = replicas[:half] + [Seg(wz, lz, ["Z", "OUT1"], ["VGZ"]) for _ in range(count_of("xmz"))] + replicas[half:]
    nulling = [dummy(wr, lr, "VSS")] + nulling + [dummy(wr, lr, "VSS")]

    inverters = []
    for bit in BITS:
        inverters += [device("xmi_n", f"TRIMB{bit}", f"TRIM{bit}", "VSS"),
                      device("xmj_n", "VSS", f"TRIMB{bit}", f"TRIMD{bit}")]
    # the DAC keeps its own CAL inverters, named DCALB and DCALD here
    inverters += [device("xmcin", "DCALB", "CAL", "VSS"),
                  device("xmcjn", "VSS", "DCALB", "DCALD")]
    return [
        second_stage,
        [device("xmauxx", "VCX", "X", "VSS"),
         device("xmcasx", "MIRROR", "VCX", "X"),
         device("xmcasy", "Y", "VCY", "OUT1"),
         device("xmauxy", "VSS", "Y", "VCY")],
        [device("xmcaln1", "CALB", "CAL", "VSS"),
         device("xmcaln2", "VSS", "CALB", "CALD"),
         device("xmclamp2", "VZR", "CALD", "CLAMP"),
         device("xmclamp1", "CLAMP", "CALD", "Z"),
         device("xmzs", "ZF", "CALB", "OUT1")] + nulling,
        inverters,
    ]


# Common-centroid plan of the unit sources, every place an island of two fingers of one shape,
# line 0 at the bottom. The plan is point-symmetric for bits 5 to 2. Bit 1, bit 0 and the half
# unit (H) take three of the four places around the centre, and None is a dummy island.
UNIT_PLAN = [
    [None, 5, 4, 5, 4, 5],
    [4, 5, 2, 5, 3, 5],
    [5, 3, 1, "H", 4, 5],
    [5, 4, None, 0, 3, 5],
    [5, 3, 5, 2, 5, 4],
    [5, 4, 5, 4, 5, None],
]


def check_unit_plan():
    """Every bit has its units, and bits 5 to 2 are point-symmetric about the array centre."""
    rows, columns = len(UNIT_PLAN), len(UNIT_PLAN[0])
    places = {}
    for row, plan in enumerate(UNIT_PLAN):
        assert len(plan) == columns, "UNIT_PLAN lines differ in length"
        for column, entry in enumerate(plan):
            places.setdefault(entry, []).append((column, row))
    for bit in BITS:
        assert len(places.get(bit, [])) == max(1, 2 ** bit // 2), f"bit {bit} has the wrong number of places"
    assert len(places.get("H", [])) == 1
    for bit in (5, 4, 3, 2):
        mirrored_places = sorted((columns - 1 - c, rows - 1 - r) for c, r in places[bit])
        assert mirrored_places == sorted(places[bit]), f"bit {bit} is not common-centroid"


def dac_array_lines():
    check_unit_plan()
    w_unit, l_unit = width_of("xmu"), length_of("xmu")
    w_casc, l_casc = width_of("xmc"), length_of("xmc")
    lines = []
    for plan in UNIT_PLAN:
        line = [dummy(w_unit, l_unit, "VDDA")]
        for entry in plan:
            if entry is None:
                line.append(Seg(w_unit, l_unit, ["VDDA"] * 3, ["-", "-"]))
            elif entry == "H":
                line.append(Seg(w_unit, l_unit, ["HALF", "HALFMID", "VDDA"], ["VBD", "VBD"]))
            elif entry == 0:
                # one finger and a dummy, which keeps the island's shape
                line.append(Seg(w_unit, l_unit, ["UNIT0", "VDDA", "VDDA"], ["VBD", "-"]))
            else:
                line.append(Seg(w_unit, l_unit, ["VDDA", f"UNIT{entry}", "VDDA"], ["VBD", "VBD"]))
        line.append(dummy(w_unit, l_unit, "VDDA"))
        lines.append(line)

    def cascode(bit, units):
        count = max(1, int(units * w_casc / CASCODE_FINGER))
        width = units * w_casc / count
        diffusions = [f"STEER{bit}", f"UNIT{bit}"] * (count // 2) + [f"STEER{bit}"] if count > 1 \
            else [f"STEER{bit}", f"UNIT{bit}"]
        return Seg(width, l_casc, diffusions, ["VBDC"] * count)

    lines.append([cascode(5, 32)])
    lines.append([cascode(4, 16), cascode(3, 8), cascode(2, 4), cascode(1, 2), cascode(0, 1),
                  Seg(width_of("xmhc"), length_of("xmhc"), ["HALF", "STEERH"], ["VBDC"])])
    return lines


def dac_tracks():
    """The unit lines all get as many bar tracks as the fullest, so that they sit at one pitch."""
    counts = []
    for line in dac_array_lines()[:len(UNIT_PLAN)]:
        nets = {net for seg in line for net in seg.diffusions if net != "HALFMID"}
        counts.append(len(nets))
    return [max(counts)] * len(UNIT_PLAN)


def dac_switch_lines():
    switches = []
    for bit in BITS:
        width = width_of("xmsx5" if bit == 5 else "xmsx4" if bit == 4 else "xmsx")
        switches += [Seg(width, 0.13, ["X", f"STEER{bit}"], [f"TRIMB{bit}"]),
                     Seg(width, 0.13, [f"STEER{bit}", "Y"], [f"TRIMD{bit}"])]
    switches += [Seg(width_of("xmshx"), length_of("xmshx"), ["X", "STEERH"], ["DCALD"]),
                 Seg(width_of("xmshy"), length_of("xmshy"), ["STEERH", "Y"], ["DCALB"])]
    lines = [switches]
    inverters = []
    for bit in BITS:
        inverters += [Seg(width_of("xmi_p"), length_of("xmi_p"), [f"TRIMB{bit}", "VDDA"], [f"TRIM{bit}"]),
                      Seg(width_of("xmj_p"), length_of("xmj_p"), ["VDDA", f"TRIMD{bit}"], [f"TRIMB{bit}"])]
    inverters += [Seg(width_of("xmci"), length_of("xmci"), ["DCALB", "VDDA"], ["CAL"]),
                  Seg(width_of("xmcj"), length_of("xmcj"), ["VDDA", "DCALD"], ["DCALB"])]
    lines.append(inverters)
    return lines


def mirrored(build, cv, *args):
    """Draw a block upside down below the channel, so that its risers leave from its upper edge."""
    scratch = Canvas("scratch")
    block = build(scratch, *args)
    for polygon in scratch.cell.polygons:
        cv.cell.add(polygon.mirror((0, 0), (1, 0)))
    x0, y0, x1, y1 = block.box
    return Block((x0, -y1, x1, -y0), block.risers)


def clear_of(risers, forbidden):
    return all(abs(x - other) >= RISER for x in risers.values() for other in forbidden)


def draw_core():
    cv = Canvas("core")
    shared = {"X", "Y", "VBN", "VCX", "VCY", "MIRROR", "OUT1", "Z", "ZF", "CALB", "CALD", "DCALB", "DCALD",
              "STEERH"}
    shared |= {f"{name}{bit}" for name in ("TRIMB", "TRIMD", "STEER") for bit in BITS}
    outside = set(PORTS) | shared
    caps = [("Z", "OUT", *CAPS["xcc"]), ("VCX", "VSS", *CAPS["xccx"]), ("VCY", "VSS", *CAPS["xccy"])]
    nets = set()
    for lines in (dac_array_lines(), dac_switch_lines(), stage_one_lines(), sink_lines(), nmos_lines(), pmos_lines()):
        nets |= {net for line in lines for seg in line for net in seg.diffusions + seg.gates if net in outside}
    nets |= {net for cap in caps for net in cap[:2]} | {"VDDA", "VSS", "Z", "ZF"}
    order = PORTS + sorted(nets - set(PORTS))
    height = 2 * CHANNEL_GAP + (len(order) - 1) * TRACK

    # ABOVE THE CHANNEL: the DAC array, the input stage and the folding sinks
    blocks, x = [], 0.0
    for kind, lines, supply, tracks in (("p", dac_array_lines(), "VDDA", dac_tracks()),
                                        ("p", stage_one_lines(), "VDDA", ()), ("n", sink_lines(), "VSS", ())):
        block = build_block(cv, kind, x, height, lines, supply, outside, tracks=tracks)
        blocks.append(block)
        x = block.box[2] + BLOCK_GAP + NW_ENC_N
    above = [xr for block in blocks for xr in block.risers.values()]

    # BELOW IT: DAC switches, pMOS and nMOS of the op-amp, the capacitors with Cc next to MZ, the ceiling
    x = 0.0
    for kind, lines, supply in (("p", dac_switch_lines(), "VDDA"), ("p", pmos_lines(), "VDDA"),
                                ("n", nmos_lines(), "VSS")):
        # a block too crowded by the risers from above slides along until its own fit
        for step in range(200):
            try:
                plan_block(x, lines, supply, outside, above)
                break
            except RuntimeError:
                x += 1.0
        block = mirrored(build_block, cv, kind, x, 0.0, lines, supply, outside, above)
        blocks.append(block)
        x = block.box[2] + BLOCK_GAP + NW_ENC_N
    # the capacitors' risers are fixed to their plates, so the whole group slides clear of the others
    scratch = Canvas("trial")
    while not clear_of(build_caps(scratch, x, 0.0, caps).risers, above):
        x += 0.1
    caps_block = mirrored(build_caps, cv, x, 0.0, caps)
    blocks.append(caps_block)
    x = caps_block.box[2] + BLOCK_GAP
    while not clear_of(build_ceiling(scratch, x, 0.0, "Z", "ZF").risers, above):
        x += 0.1
    blocks.append(mirrored(build_ceiling, cv, x, 0.0, "Z", "ZF"))

    # CHANNEL
    taps = {}
    for block in blocks:
        for key, xr in block.risers.items():
            taps.setdefault(key.split("@")[0], []).append((xr, block.box[1] >= 0))
    left = -2.0
    for index, net in enumerate(order):
        assert net in taps, f"{net} reaches no block"
        y = height - CHANNEL_GAP - index * TRACK
        xs = [xr for xr, _ in taps[net]]
        for xr, from_above in taps[net]:
            cv.vwire(3, xr, y, height if from_above else 0.0)
            cv.square("via3", xr, y, VN)
        if net in PORTS:
            cv.hwire(4, left, max(xs), y)
            cv.label(4, net, left - 0.145, y - 0.1, left + 1.0, y + 0.1)
        else:
            cv.hwire(4, min(xs), max(xs), y)
    return cv


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    args = parser.parse_args()
    problems = check_netlists()
    if problems:
        sys.exit("layout/core.py is out of date with the netlists:\n  " + "\n  ".join(problems))
    cv = draw_core()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cv.cell)
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)
    x0, y0 = cv.cell.bounding_box()[0]
    x1, y1 = cv.cell.bounding_box()[1]
    print(f"core: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
