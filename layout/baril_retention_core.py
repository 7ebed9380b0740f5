#!/usr/bin/env python3
"""Draw the retention core's leaf cells (footer, ladder with its selector, follower) into build/layout/."""

import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

# layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
VMIM = (129, 0)

GRID = 0.005
TRACK_PITCH = 0.5
DEVICE_GAP = 0.4
SEGMENT_GAP = 2.0
RESISTOR_PITCH = 1.5
WELL_GAP = 0.5


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    """One cell: devices placed left to right on a row, and one Metal3 track a net above the row."""

    def __init__(self, name, ports, track_pitch=TRACK_PITCH, low_tracks=()):
        self.cell = gdstk.Cell(name)
        self.track_pitch = track_pitch
        self.ports = list(ports)
        self.nets = list(low_tracks) + [port for port in ports if port not in low_tracks]
        self.risers = []
        self.stacks = []
        self.x = 0.0
        self.top = 0.0

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def net(self, name):
        if name not in self.nets:
            self.nets.append(name)
        return name

    def contact_row(self, x0, y0, x1, y1, size=0.16, space=0.18, layer=CONT):
        """Fill a box with contacts, centred, at the minimum pitch."""
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = snap(x0 + (x1 - x0 - (columns - 1) * pitch - size) / 2)
        bottom = snap(y0 + (y1 - y0 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def rise(self, x, y, net):
        """Via1 at (x, y), then Metal2 up to the net's track."""
        self.via1(x, y)
        self.risers.append((x, y, self.net(net)))

    def rise_m4(self, x, y, net):
        """Via4 onto Metal5 at (x, y), then Metal4 up to the net's track."""
        self.box(VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.stacks.append((x, y, self.net(net)))

    # devices

    def mos(self, drain, gate, source, w, l):
        """One finger. Source and drain contacts sit 0.29 um from the gate so that the gate's riser fits between."""
        x = self.x
        height = max(w, 0.3)
        left_contact, gate_left = x + 0.07, x + 0.52
        right_contact = gate_left + l + 0.29
        right = right_contact + 0.23
        if w < 0.3:
            self.box(ACTIV, x, 0, x + 0.3, 0.3)
            self.box(ACTIV, right - 0.3, 0, right, 0.3)
            self.box(ACTIV, x, 0.15 - w / 2, right, 0.15 + w / 2)
            channel_bottom = 0.15 - w / 2
        else:
            self.box(ACTIV, x, 0, right, w)
            channel_bottom = 0
        self.contacts = []
        for contact_x, net in ((left_contact, source), (right_contact, drain)):
            center = contact_x + 0.08
            self.contact_row(contact_x, 0.07, contact_x + 0.16, height - 0.07)
            self.box(METAL1, center - 0.105, min(0, height - 0.45), center + 0.105, height)
            if not net.startswith("_"):
                self.rise(center, height - 0.145, net)
            self.contacts.append(center)

        # gate, with its contact above the channel
        gate_x = gate_left + l / 2
        pad_y = height + 0.38
        self.box(GATPOLY, gate_left, channel_bottom - 0.18, gate_left + l, pad_y)
        self.box(GATPOLY, gate_x - 0.15, pad_y - 0.15, gate_x + 0.15, pad_y + 0.15)
        self.box(CONT, gate_x - 0.08, pad_y - 0.08, gate_x + 0.08, pad_y + 0.08)
        self.box(METAL1, gate_x - 0.155, pad_y - 0.155, gate_x + 0.155, pad_y + 0.155)
        self.rise(gate_x, pad_y, gate)

        self.top = max(self.top, pad_y + 0.155)
        self.x = right + DEVICE_GAP
        return height

    def fingers(self, drain, gate, source, w, l, count):
        """Shared diffusions, source at both ends; the gates join on a poly bar above the active area."""
        x = self.x
        pitch = 0.16 + 2 * 0.11 + l
        columns = [x + 0.07 + index * pitch for index in range(count + 1)]
        right = columns[-1] + 0.23
        self.box(ACTIV, x, 0, right, w)
        for index, contact_x in enumerate(columns):
            center = contact_x + 0.08
            self.contact_row(contact_x, 0.07, contact_x + 0.16, w - 0.07)
            self.box(METAL1, center - 0.105, 0, center + 0.105, w)
            self.rise(center, w - 0.145, source if index % 2 == 0 else drain)
        for index in range(count):
            gate_left = columns[index] + 0.16 + 0.11
            self.box(GATPOLY, gate_left, -0.18, gate_left + l, w + 0.38)

        # poly bar and its contact past the last column
        pad_x, pad_y = columns[-1] + 0.08 + 0.6, w + 0.38
        self.box(GATPOLY, columns[0] + 0.27, w + 0.18, pad_x, w + 0.38)
        self.box(GATPOLY, pad_x - 0.15, pad_y - 0.15, pad_x + 0.15, pad_y + 0.15)
        self.box(CONT, pad_x - 0.08, pad_y - 0.08, pad_x + 0.08, pad_y + 0.08)
        self.box(METAL1, pad_x - 0.155, pad_y - 0.155, pad_x + 0.155, pad_y + 0.155)
        self.rise(pad_x, pad_y, gate)
        self.top = max(self.top, pad_y + 0.155)
        self.x = pad_x + 0.155 + DEVICE_GAP
        return w

    def tap_strip(self, x0, x1, net, well):
        """Substrate tie (ptap) or well tie (ntap) below the devices, with its riser at the left end."""
        self.box(ACTIV, x0, -1.0, x1, -0.7)
        self.contact_row(x0 + 0.07, -0.93, x1 - 0.07, -0.77)
        self.box(METAL1, x0, -0.97, x1, -0.73)
        if not well:
            self.box(PSD, x0 - 0.1, -1.1, x1 + 0.1, -0.6)
        self.rise(x0 + 0.3, -0.85, net)

    def nmos_group(self, devices):
        """devices: (drain, gate, source, w, l) or ('fingers', drain, gate, source, w, l, count)."""
        start = self.x
        self.x += 0.8
        for device in devices:
            self.device(device)
        self.tap_strip(start, self.x - DEVICE_GAP, "VSS", well=False)
        self.x += SEGMENT_GAP - DEVICE_GAP

    def device(self, device):
        if device[0] == "fingers":
            return self.fingers(*device[1:])
        return self.mos(*device)

    def series_row(self, stacks, order, w, l):
        """Series stacks drawn segment by segment in the given order, one VSS-tied dummy at each end.
        stacks holds two (gate, nodes) pairs, nodes from drain to source; inner nodes start with an underscore.
        Segment k of a stack spans nodes[k] (left contact) to nodes[k + 1] (right contact). The inner nodes join
        below the row, on Metal1 for the first stack and on Metal2 for the second, so the two never cross."""
        start = self.x
        self.x += 0.8
        self.mos("VSS", "VSS", "VSS", w, l)
        ends = {}
        for stack in order:
            gate, nodes = stacks[stack]
            k = sum(1 for name in ends if name[0] == stack)
            self.mos(nodes[k + 1], gate, nodes[k], w, l)
            ends[(stack, k)] = self.contacts
        self.mos("VSS", "VSS", "VSS", w, l)
        self.tap_strip(start, self.x - DEVICE_GAP, "VSS", well=False)
        self.x += SEGMENT_GAP - DEVICE_GAP

        low, high = -0.5, -0.3
        for stack, (gate, nodes) in enumerate(stacks):
            for k in range(len(nodes) - 2):
                x0, x1 = ends[(stack, k)][1], ends[(stack, k + 1)][0]
                if stack == 0:
                    for x in (x0, x1):
                        self.box(METAL1, x - 0.105, low, x + 0.105, 0)
                    self.box(METAL1, x0 - 0.105, low, x1 + 0.105, high)
                else:
                    for x in (x0, x1):
                        self.via1(x, 0.145)
                        self.box(METAL2, x - 0.1, low, x + 0.1, 0.29)
                    self.box(METAL2, x0 - 0.1, low, x1 + 0.1, high)

    def pmos_group(self, bulk, devices):
        start = self.x
        self.x += 0.8
        height = max(self.device(device) for device in devices)
        end = self.x - DEVICE_GAP
        self.tap_strip(start, end, bulk, well=True)
        self.box(PSD, start + 0.5, -0.3, end + 0.3, height + 0.3)
        self.box(NWELL, start - 0.31, -1.31, end + 0.31, height + 0.31)
        self.x += SEGMENT_GAP - DEVICE_GAP

    def resistor(self, x, y, l):
        """rhigh, w = 0.5 um, body from y to y + l; heads as the kit's cell draws them."""
        self.box(POLYRES, x, y, x + 0.5, y + l)
        self.box(SALBLOCK, x - 0.2, y, x + 0.7, y + l)
        self.box(EXTBLOCK, x - 0.2, y, x + 0.7, y + l)
        for layer in (PSD, NSD):
            self.box(layer, x - 0.18, y, x + 0.68, y + l)
        for head in (y - 0.43, y + l):
            self.box(GATPOLY, x, head, x + 0.5, head + 0.43)
        for bottom, top in ((y - 0.61, y + 0.18), (y + l - 0.18, y + l + 0.61)):
            for layer in (PSD, NSD, EXTBLOCK):
                self.box(layer, x - 0.18, bottom, x + 0.68, top)
        for contact in (y - 0.36, y + l + 0.2):
            self.box(CONT, x + 0.07, contact, x + 0.43, contact + 0.16)
            self.box(METAL1, x + 0.02, contact - 0.05, x + 0.48, contact + 0.21)

    def resistor_chain(self, nodes, l):
        """Segments in one row, joined head to head, with a dummy at each end. The left dummy is shorted
        on nodes[0] and the right one on VSS. Nodes named with a leading underscore get no riser."""
        y = snap(-1.5 - 0.61 - l)
        count = len(nodes) - 1
        x0 = self.x + 0.2
        xs = [x0 + (index + 1) * RESISTOR_PITCH for index in range(count)]
        head_low, head_high = y - 0.28, y + l + 0.28

        for dummy_x, net in ((x0, nodes[0]), (x0 + (count + 1) * RESISTOR_PITCH, "VSS")):
            self.resistor(dummy_x, y, l)
            self.via1(dummy_x + 0.25, head_high)
            self.rise(dummy_x + 0.25, head_low, net)
        self.box(METAL1, x0 + 0.02, head_low - 0.13, xs[0] + 0.48, head_low + 0.13)

        for index, x in enumerate(xs):
            self.resistor(x, y, l)
            joint = head_high if index % 2 == 0 else head_low
            if index + 1 < count:
                self.box(METAL1, x + 0.02, joint - 0.13, xs[index + 1] + 0.48, joint + 0.13)
            if not nodes[index + 1].startswith("_"):
                self.rise(x + 0.25, joint, nodes[index + 1])
        self.x = x0 + (count + 1) * RESISTOR_PITCH + 0.5 + SEGMENT_GAP

    def mim(self, top_net, bottom_net, size):
        """cap_cmim as the kit's cell draws it; the plates reach the tracks on Metal4."""
        x = self.x + 0.6
        y = snap(-4.5 - size)
        self.box(MIM, x, y, x + size, y + size)
        self.box(METAL5, x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6)
        self.box(TOPMETAL1, x + 0.32, y + 0.32, x + size - 0.32, y + size - 0.32)
        self.contact_row(x + 0.74, y + 0.74, x + size - 0.74, y + size - 0.74, size=0.42, space=0.84, layer=VMIM)

        # bottom plate tab on Metal5
        tab_x = x + 0.5
        self.box(METAL5, tab_x - 0.3, y + size, tab_x + 0.3, y + size + 1.4)
        self.rise_m4(tab_x, y + size + 1.1, bottom_net)

        # top plate up on TopMetal1, down through TopVia1 to a Metal5 island
        lead_x = x + size - 1.8
        self.box(TOPMETAL1, lead_x - 0.9, y + size - 1.5, lead_x + 0.9, y + size + 3.6)
        self.box(METAL5, lead_x - 0.6, y + size + 2.2, lead_x + 0.6, y + size + 3.4)
        self.box(TOPVIA1, lead_x - 0.21, y + size + 2.59, lead_x + 0.21, y + size + 3.01)
        self.rise_m4(lead_x - 0.35, y + size + 2.45, top_net)
        self.x = x + size + 0.6 + SEGMENT_GAP

    # tracks and ports

    def finish(self):
        channel = snap(self.top + 0.8)
        track_y = {net: channel + index * self.track_pitch for index, net in enumerate(self.nets)}
        left = -1.5
        spans = {net: [] for net in self.nets}
        for x, y, net in self.risers:
            target = track_y[net]
            self.box(METAL2, x - 0.1, y - 0.145, x + 0.1, target + 0.145)
            self.box(VIA2, x - 0.095, target - 0.095, x + 0.095, target + 0.095)
            spans[net].append(x)
        for x, y, net in self.stacks:
            target = track_y[net]
            self.box(METAL4, x - 0.1, y - 0.145, x + 0.1, target + 0.145)
            self.box(VIA3, x - 0.095, target - 0.095, x + 0.095, target + 0.095)
            spans[net].append(x)
        for net in self.nets:
            xs = spans[net]
            if not xs:
                raise ValueError(f"{self.cell.name}: net {net} has no connection")
            start = left if net in self.ports else min(xs) - 0.2
            y = track_y[net]
            self.box(METAL3, start, y - 0.1, max(xs) + 0.2, y + 0.1)
            if len(xs) < 2 and net not in self.ports:
                raise ValueError(f"{self.cell.name}: net {net} reaches one terminal only")

        # port labels in the schematic's order
        for net in self.ports:
            y = track_y[net]
            self.box(METAL3_PIN, left, y - 0.1, left + 1.0, y + 0.1)
            self.cell.add(gdstk.Label(net, (left + 0.5, y), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))
        return self.cell


def footer():
    sheet = Sheet("baril_footer", ["VVSS", "FOOT_EN", "VDDARRAY", "VSS"])
    sheet.nmos_group([
        ("fingers", "VVSS", "gate", "VSS", 2.0, 0.13, 10),
        ("foot_b", "FOOT_EN", "VSS", 0.3, 0.13),
        ("gate", "foot_b", "VSS", 1.0, 0.13),
    ])
    sheet.pmos_group("VDDARRAY", [
        ("foot_b", "FOOT_EN", "VDDARRAY", 0.6, 0.13),
        ("gate", "foot_b", "VDDARRAY", 2.0, 0.13),
    ])
    return sheet.finish()


def ladder():
    sheet = Sheet("baril_ladder", ["VLADDER", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "FOOT_EN", "VREF", "VDDARRAY",
                                   "VSS"])
    taps = ["VSS"] + [f"tap{index}" for index in range(1, 16)]
    sheet.resistor_chain(taps, 30.6)

    # selector: level k picks between pairs of level k - 1 with TRIMk
    nmos, pmos = [], []
    for bit in range(4):
        nmos.append((f"trim{bit}_b", f"TRIM{bit}", "VSS", 0.15, 0.13))
        pmos.append((f"trim{bit}_b", f"TRIM{bit}", "VDDARRAY", 0.3, 0.13))
    inputs = taps
    for bit in range(4):
        outputs = [f"sel{bit}_{index}" for index in range(len(inputs) // 2)] if bit < 3 else ["VREF"]
        for index, output in enumerate(outputs):
            low, high = inputs[2 * index], inputs[2 * index + 1]
            nmos.append((low, f"trim{bit}_b", output, 0.3, 0.13))
            pmos.append((low, f"TRIM{bit}", output, 0.3, 0.13))
            nmos.append((high, f"TRIM{bit}", output, 0.3, 0.13))
            pmos.append((high, f"trim{bit}_b", output, 0.3, 0.13))
        inputs = outputs
    sheet.nmos_group(nmos)
    sheet.pmos_group("VDDARRAY", pmos)

    # feed switch in its own well on VLADDER, 1.8 um of p-well from the selector's (NW.b1)
    sheet.x += WELL_GAP
    sheet.pmos_group("VLADDER", [("fingers", "tap15", "FOOT_EN", "VLADDER", 2.5, 0.13, 4)])
    return sheet.finish()


def vreg():
    # The follower runs on tens of nA, so its high-impedance nets get a wide track pitch, short tracks and
    # the lowest tracks (short risers). At 0.5 um pitch the coupling to the next track added 50 to 90 fF to
    # GP, GN and the bias nets, and VVSS settled about 1 us later than in the schematic. VREF lies between
    # the supplies, away from FB and the tail, because at the hand-over VVSS and TP lift it.
    sensitive = ["VSS", "VREF", "VDDARRAY", "gp", "gn", "a1", "b1", "nb1", "nb2", "vfp", "vfn", "tp", "tn", "bn",
                 "bd", "FB"]
    sheet = Sheet("baril_vreg", ["VREF", "FB", "VVSS", "REG_EN", "HOLD", "VDDARRAY", "VSS"], track_pitch=1.2,
                  low_tracks=sensitive)
    sheet.mim("tb", "VSS", 11.5)

    sheet.pmos_group("VDDARRAY", [
        ("tb", "en", "VDDARRAY", 0.3, 0.13),
        ("enb", "REG_EN", "VDDARRAY", 0.3, 0.13),
        ("en", "enb", "VDDARRAY", 0.3, 0.13),
        ("bd", "en", "VDDARRAY", 0.3, 0.13),
        ("nk", "enb", "VDDARRAY", 0.3, 0.13),
        ("bn", "s", "nk", 0.3, 0.5),
        ("s", "bd", "VDDARRAY", 0.5, 2.0),
        ("bd", "bd", "VDDARRAY", 2.5, 2.0),
        ("bn", "bd", "VDDARRAY", 2.5, 2.0),
        ("vsw", "bd", "VDDARRAY", 1.25, 2.0),
        ("vcn", "bd", "VDDARRAY", 1.25, 2.0),
        ("tp", "bd", "VDDARRAY", 4.5, 2.0),
        ("vfn", "bd", "VDDARRAY", 1.25, 2.0),
        ("m2", "m2", "VDDARRAY", 0.15, 0.13),
        ("vfp", "vfp", "m2", 0.3, 0.13),
        ("vfp", "en", "VDDARRAY", 0.15, 0.26),
        ("b1", "vfp", "a1", 0.3, 0.13),
        ("a1", "bd", "VDDARRAY", 8.0, 4.0),
        ("gp", "bd", "VDDARRAY", 8.0, 4.0),
        ("gn", "vfp", "gp", 0.15, 0.13),
        ("gp", "en", "VDDARRAY", 0.3, 0.13),
        ("VVSS", "gp", "VDDARRAY", 1.2, 0.13),
        ("holdb", "HOLD", "VDDARRAY", 0.3, 0.13),
        ("hc", "holdb", "VDDARRAY", 0.3, 0.5),
        ("gp", "gp", "hc", 4.8, 0.13),
    ])
    sheet.mim("VVSS", "gp", 8.8)
    sheet.mim("VVSS", "gn", 8.8)

    # input pairs and tail switch, 1/4 um halves, the PMOS ones in their own well in S A B B A S order
    tail = ("nt", "vsw", "tp", 1.0, 4.0)
    plus = ("nb2", "VREF", "tp", 1.0, 4.0)
    minus = ("nb1", "FB", "tp", 1.0, 4.0)
    sheet.pmos_group("tp", [tail, plus, minus, minus, plus, tail])

    plus = ("gp", "VREF", "tn", 1.0, 4.0)
    minus = ("a1", "FB", "tn", 1.0, 4.0)
    sheet.nmos_group([
        plus, minus, minus, plus,
        ("VVSS", "gn", "VSS", 1.2, 0.13),
        ("VVSS", "gn", "VSS", 1.2, 0.13),
        ("gn", "enb", "VSS", 0.3, 0.13),
        ("gp", "vfn", "gn", 0.15, 0.13),
        ("gn", "vcn", "nb2", 4.0, 1.0),
        ("b1", "vcn", "nb1", 4.0, 1.0),
        ("vfn", "enb", "VSS", 0.15, 0.13),
        ("vfn", "vfn", "m1", 0.3, 0.13),
        ("m1", "m1", "VSS", 0.15, 0.13),
        ("m1", "m1", "VSS", 0.15, 0.13),
        ("vcn", "vcn", "VSS", 0.15, 8.0),
        ("vsw", "vsw", "VSS", 0.15, 0.13),
        ("nt", "nt", "VSS", 0.5, 4.0),
        ("tn", "nt", "VSS", 0.5, 4.0),
        ("nt", "nt", "VSS", 0.5, 4.0),
        ("vfp", "bn", "VSS", 0.5, 16.0),
        ("bn", "enb", "VSS", 0.15, 0.13),
        ("bn", "bn", "VSS", 0.5, 8.0),
        ("bd", "bn", "ba", 4.0, 8.0),
        ("tx", "bn", "VSS", 0.5, 16.0),
        ("tb", "s", "tx", 0.15, 0.13),
        ("s", "enb", "VSS", 0.15, 0.13),
        ("enb", "REG_EN", "VSS", 0.15, 0.13),
        ("en", "enb", "VSS", 0.15, 0.13),
        ("bx", "tb", "VSS", 0.15, 0.5),
        ("holdb", "HOLD", "VSS", 0.15, 0.13),
    ])

    # summing mirror, twelve segments a side interleaved in A B B A order
    stacks = [("b1", [side] + [f"_xnc{index}_{k}" for k in range(1, 12)] + ["VSS"])
              for index, side in ((1, "nb1"), (2, "nb2"))]
    sheet.series_row(stacks, [0, 1, 1, 0] * 6, 3.6, 0.13)

    # bias resistor, 1.3 MOhm and 2.6 MOhm in 30 um segments
    sheet.resistor_chain(["bx"] + [f"_rb1_{index}" for index in range(1, 13)] + ["ba"], 30.77)
    sheet.resistor_chain(["VSS"] + [f"_rb2_{index}" for index in range(1, 27)] + ["bx"], 30.0)
    return sheet.finish()


CELLS = {"baril_footer": footer, "baril_ladder": ladder, "baril_vreg": vreg}


def write(names, folder=OUT):
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in names:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(CELLS[name]())
        path = folder / f"{name}.gds"
        library.write_gds(path)
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="cells to draw (default: all)")
    parser.add_argument("--out", type=Path, default=OUT, help="output folder")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}")
    for path in write(args.cells, args.out):
        print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
