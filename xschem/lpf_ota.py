#!/usr/bin/env python3
"""OTA schematic writer"""

import argparse
import sys

from lpf_rtrim import BIT_UNITS, FIXED_UNITS, MOS_AREAS
from lpf_rtrim import Sheet as LeafSheet

PORTS = ["vdd", "vss", "ib", "inp", "inn", "out", "trim0", "trim1", "trim2", "trim3"]

# Sizes (W, L, nf) in um
UNIT = (3, 2, 1)
CASCODE = (50, 1.25, 5)
BIAS_DIODE = (0.42, 2, 1)
PAIR = (7.5, 4, 1)
TAIL = (40, 2, 2)
IB_TOP = (40, 2, 4)
IB_BOTTOM = (80, 2, 4)
BIAS_SINK = (13.3, 2, 1)
OUTPUT_MIRROR = (4, 4, 1)
OUTPUT_CASCODE = (16, 1, 4)
LEAD = (13.5, 10, 1)
SWITCH = (20, 0.15, 4)
STRIP = (1.41, 5.1)

# Rs copies the trim ladder strip for strip
FIXED_STRIPS = FIXED_UNITS
BIT_STRIPS = BIT_UNITS

# Estimated loads until the OTA is drawn
WIRE = "10f"
JOINT = "2f"
# Isolated p-wells: the junction capacitance of the kit's p-well to deep
# n-well diode (pw2dn) at the planned well outline, with tap near 0.3 V and ibl
# near 0.45 V under a deep n-well on vdd at 1.62 V
WELLS = {
    "tap": ("82f", "pair and dummies, two fingers each in ABBA, about 18 by 14 um of p-well (250 um2, 64 um of edge)"),
    "ibl": ("67f", "MBC in four fingers, about 14 by 14 um of p-well (196 um2, 56 um of edge)"),
}

REASONS = {
    "MP1": "mirror diode unit under MP1C, carrying I0 = ib/2. L = 2 keeps Vsg 0.19 V above Vdsat at ff and 125 C, "
           "which leaves room for the diode cascode, and W = 3 keeps Vdsat low enough for the output stack with out "
           "at 1.02 V at ss and 125 C. The six units set most of the offset sigma",
    "MP3A": "B = 2, first unit",
    "MP3B": "B = 2, second unit",
    "MP4A": "B = 2, first unit",
    "MP4B": "B = 2, second unit",
    "MP2": "mirror diode unit, same as MP1",
    "MP1C": "low-voltage cascode of the diode unit, gate on vbpc, the unit's gate at its drain. The same device at "
            "the same current as each output cascode, so MP1 and MP3A see the same Vsd and B holds within 0.6% over "
            "the crossings. L = 1.25 holds the ratio within 0.15% over the supply range",
    "MP3C": "output cascode, same as MP1C",
    "MP3D": "output cascode, same as MP1C",
    "MP4C": "cascode, same as MP1C",
    "MP4D": "cascode, same as MP1C",
    "MP2C": "diode cascode, same as MP1C",
    "MPB": "cascode bias diode fed by MC, a narrow unit at about 2.4 times the units' current density. The cascode "
           "sources then sit one Vsg of MPB, less the cascode's own Vsg, below vdd, which holds the units 40 to "
           "111 mV above Vdsat and the cascodes 43 mV or more over the crossings",
    "M1": "input pair, W/L = 1.9 in moderate inversion (gm/Id 15.6 at tt, 21 at ff and -40 C). Vgs stays near 0.6 V "
          "at ss and 125 C, so the tails keep 0.2 V at a 0.78 V input. L = 4 holds the pair's share of the offset "
          "sigma to about 2.6 mV. Both bodies on tap, in one p-well",
    "M2": "input pair, same as M1",
    "MT1": "split tail, half of MB, so it carries I0 = ib/2. Weak inversion, with its Vds 116 mV or more above 4 UT "
           "at every crossing",
    "MT2": "split tail, same as MT1",
    "RFP1": "degeneration, s1 to tap: a copy of the trim ladder (ten fixed strips, then segments of 1, 2, 4 and 8) "
            "in strips of twice the width, so it is half the reference resistor at every code and corner. With "
            "the bodies on tap, x = (gm + gmb) Rs stays near 1 and Gm = B gm/(1 + x) stays a multiple of 1/R, "
            "which an untrimmed Rs would not (the OTA note)",
    "RFN1": "degeneration, s2 to tap, same as the s1 half",
    "MSP0": "bypass switches of bits 0 to 3 on the s1 half, gates on the trim bits. About 65 Ohm at tt, 5% of a "
            "strip",
    "MSN0": "bypass switches of bits 0 to 3 on the s2 half, same as MSP0 to MSP3",
    "MBC": "ib diode, upper half, in its own p-well with the body on ibl. It lifts ib to 0.79 to 1.12 V, which biases "
           "MN1C and MN2C without a branch of their own",
    "MB": "ib diode, lower half. W/L = 40 keeps it in weak inversion, and MT1 and MT2 are each half of it",
    "MC": "cascode bias sink, a sixth of ib. With the width of MPB it sets the units' Vsd",
    "MN1": "output mirror diode, B I0, gate on ym above MN1C. W = 4 and L = 4 cut its flicker noise and offset, "
           "which at 2 by 2 set nearly half of the output noise",
    "MN2": "output sink, 1:1 with MN1, with the same Vds as MN1 under MN2C",
    "MN1C": "low-voltage cascode of the output mirror diode, gate on ib. W = 16 lifts yl, so MN1 keeps 95 mV above "
            "Vdsat at ff and 125 C",
    "MN2C": "output cascode, same as MN1C",
    "MCD1": "lead for the mirror poles: gate capacitance from s1 to vdd beside half of Rs adds a zero that cancels "
            "most of the 2.5 degrees that the mirrors lag at 1 MHz. A MOS capacitor, not MIM, because the lag goes "
            "as gate capacitance over gm and so does this lead once the trim has set Rs, which leaves a lead of 0.64 to a lag of "
            "0.58 degrees over the crossings",
    "MCD2": "lead capacitor on s2, same as MCD1",
}


class Sheet(LeafSheet):
    def pin(self, x, y, net, flip=1):
        super().pin(x, y, flip, net)

    def port(self, index, net, x, y):
        self.lines.append(f"C {{devices/iopin.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

    def mos(self, name, model, x, y, drain, gate, source, body, size):
        width, length, fingers = size
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length:g} W={width:g} "
                          f"nf={fingers} mult=1 {MOS_AREAS} model={model} spiceprefix=X}}")
        top, bottom = (source, drain) if model.startswith("p") else (drain, source)
        self.pin(x + 20, y - 30, top)
        self.pin(x + 20, y + 30, bottom)
        self.pin(x - 20, y, gate, 0)
        self.pin(x + 20, y, body)
        if name in REASONS:
            self.text(REASONS[name], x + 40, y + 30)

    def strip(self, name, x, y, top, bottom):
        width, length = STRIP
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 "
                          f"{{name={name} W={width:g} L={length:g} model=res_high_po spiceprefix=X mult=1}}")
        self.pin(x, y - 30, top)
        self.pin(x, y + 30, bottom)
        self.pin(x - 20, y, "vss", 0)
        if name in REASONS:
            self.text(REASONS[name], x + 30, y + 30)

    def well(self, name, x, y, net, size):
        value, reason = size
        self.load(name, x, y, net, value, "vdd")
        self.text(reason, x + 30, y + 30)

    def load(self, name, x, y, net, value, other="vss"):
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.pin(x, y - 30, net)
        self.pin(x, y + 30, other)


def ladder(sheet, source, prefix, x0, y0):
    """Place one half of the degeneration: fixed strips, then the switched segments down to the centre tap."""
    letter = prefix.lower()
    fixed = [source] + [f"{letter}f{index}" for index in range(1, FIXED_STRIPS)] + [f"{letter}t0"]
    joints = fixed[1:-1]
    x = x0
    for index in range(FIXED_STRIPS):
        sheet.strip(f"RF{prefix}{index + 1}", x, y0, fixed[index], fixed[index + 1])
        x += 120
    for bit, count in enumerate(BIT_STRIPS):
        start = f"{letter}t{bit}"
        end = "tap" if bit == len(BIT_STRIPS) - 1 else f"{letter}t{bit + 1}"
        chain = [start] + [f"{letter}b{bit}_{index}" for index in range(1, count)] + [end]
        joints += chain[1:-1]
        for index in range(count):
            suffix = "" if count == 1 else chr(ord("A") + index)
            sheet.strip(f"RB{prefix}{bit}{suffix}", x, y0 + 250, chain[index], chain[index + 1])
            x += 120
        sheet.mos(f"MS{prefix}{bit}", "nfet_01v8", x0 + 400 * bit, y0 + 500, start, f"trim{bit}", end, "vss", SWITCH)
    return joints


def write():
    sheet = Sheet()
    sheet.text("lpf_ota symmetric OTA", -400, -720, 0.4)
    sheet.text("Written by xschem/lpf_ota.py from its size and reason tables.", -400, -680)
    for index, port in enumerate(PORTS, start=1):
        sheet.port(index, port, -400, -600 + 80 * index)

    # PMOS mirror units and their cascodes, diode side included
    row = -500
    units = [("MP1", "ap", "dp"), ("MP3A", "bp", "dp"), ("MP3B", "bp", "dp"),
             ("MP4A", "bn", "dn"), ("MP4B", "bn", "dn"), ("MP2", "an", "dn")]
    for place, (name, drain, gate) in enumerate(units):
        sheet.mos(name, "pfet_01v8_lvt", 300 * place, row, drain, gate, "vdd", "vdd", UNIT)
    cascodes = [("MP1C", "ap", "dp"), ("MP3C", "bp", "out"), ("MP3D", "bp", "out"),
                ("MP4C", "bn", "ym"), ("MP4D", "bn", "ym"), ("MP2C", "an", "dn")]
    for place, (name, source, drain) in enumerate(cascodes):
        sheet.mos(name, "pfet_01v8_lvt", 300 * place, row + 250, drain, "vbpc", source, "vdd", CASCODE)
    sheet.mos("MPB", "pfet_01v8_lvt", 1800, row, "vbpc", "vbpc", "vdd", "vdd", BIAS_DIODE)

    # Input pair and split tails
    sheet.mos("M1", "nfet_01v8_lvt", 0, 0, "dp", "inp", "s1", "tap", PAIR)
    sheet.mos("M2", "nfet_01v8_lvt", 1500, 0, "dn", "inn", "s2", "tap", PAIR)
    sheet.mos("MT1", "nfet_01v8", 0, 250, "s1", "ibl", "vss", "vss", TAIL)
    sheet.mos("MT2", "nfet_01v8", 1500, 250, "s2", "ibl", "vss", "vss", TAIL)

    # Degeneration ladders, one for each half, switched segments next to the centre tap
    joints = ladder(sheet, "s1", "P", 0, 600) + ladder(sheet, "s2", "N", 2400, 600)

    # Bias from ib
    sheet.mos("MBC", "nfet_01v8_lvt", 0, 1400, "ib", "ib", "ibl", "ibl", IB_TOP)
    sheet.mos("MB", "nfet_01v8", 0, 1650, "ibl", "ibl", "vss", "vss", IB_BOTTOM)
    sheet.mos("MC", "nfet_01v8", 300, 1650, "vbpc", "ibl", "vss", "vss", BIAS_SINK)

    # NMOS output mirror
    sheet.mos("MN1", "nfet_01v8", 900, 1650, "yl", "ym", "vss", "vss", OUTPUT_MIRROR)
    sheet.mos("MN2", "nfet_01v8", 1200, 1650, "ol", "ym", "vss", "vss", OUTPUT_MIRROR)
    sheet.mos("MN1C", "nfet_01v8_lvt", 900, 1400, "ym", "ib", "yl", "vss", OUTPUT_CASCODE)
    sheet.mos("MN2C", "nfet_01v8_lvt", 1200, 1400, "out", "ib", "ol", "vss", OUTPUT_CASCODE)

    # Lead capacitors on the pair's sources
    sheet.mos("MCD1", "pfet_01v8_lvt", 1800, 1400, "vdd", "s1", "vdd", "vdd", LEAD)
    sheet.mos("MCD2", "pfet_01v8_lvt", 2100, 1400, "vdd", "s2", "vdd", "vdd", LEAD)

    # Estimated wire loads and well junctions
    sheet.text(f"Estimated loads until the OTA is drawn: {WIRE} of wire on each inner net, {JOINT} on each strap "
               f"between abutting strips, and the p-well to deep n-well junctions under the pair (on tap) and under "
               f"MBC (on ibl) as capacitors worked out from the kit's pw2dn diode at the planned outlines. The diode "
               f"itself is left out, because in the kit's combined model set its series resistance is 900e-12 Ohm "
               f"over the area, a conductance that stops the operating point from converging", 0, 1900)
    nets = ["dp", "dn", "ap", "an", "bp", "bn", "ym", "yl", "ol", "vbpc", "ibl", "s1", "s2", "tap"]
    nets += [f"{half}t{bit}" for half in "pn" for bit in range(len(BIT_STRIPS))]
    x = 0
    for net in nets:
        sheet.load(f"CW_{net.upper()}", x, 2000, net, WIRE)
        x += 100
    for net, size in WELLS.items():
        sheet.well(f"CPW_{net.upper()}", x, 2000, net, size)
        x += 100
    for place, net in enumerate(joints):
        sheet.load(f"CJ_{net.upper()}", 100 * place, 2250, net, JOINT)
    return "\n".join(sheet.lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the lpf_ota schematic")
    parser.add_argument("output", help="schematic to write")
    arguments = parser.parse_args(argv)
    with open(arguments.output, "w") as stream:
        stream.write(write())
    print(f"lpf_ota: wrote {arguments.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
