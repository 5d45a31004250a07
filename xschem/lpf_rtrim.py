#!/usr/bin/env python3
"""Trim resistor schematic writer"""

import argparse
import sys

UNIT_W = 0.69
FIXED_UNITS = 10
BIT_UNITS = [1, 2, 4, 8]
SWITCH = "L=0.15 W=40 nf=8"
MOS_AREAS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.label = 0

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def pin(self, x, y, flip, net):
        self.label += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label} lab={net}}}")

    def strip(self, name, x, y, top, bottom, length):
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 "
                          f"{{name={name} W={UNIT_W} L={length} model=res_high_po spiceprefix=X mult=1}}")
        self.pin(x, y - 30, 1, top)
        self.pin(x, y + 30, 1, bottom)
        self.pin(x - 20, y, 0, "vss")

    def switch(self, name, x, y, drain, gate, source):
        self.lines.append(f"C {{sky130_fd_pr/nfet_01v8.sym}} {x} {y} 0 0 "
                          f"{{name={name} {SWITCH} mult=1 {MOS_AREAS} model=nfet_01v8 spiceprefix=X}}")
        self.pin(x + 20, y - 30, 1, drain)
        self.pin(x - 20, y, 0, gate)
        self.pin(x + 20, y + 30, 1, source)
        self.pin(x + 20, y, 1, "vss")


def write(length):
    sheet = Sheet()
    sheet.text("Trimmed reference resistor", 0, -560, 0.4)
    sheet.text(f"Written by xschem/lpf_rtrim.py. Every strip is one res_high_po unit, W={UNIT_W} L={length}, "
               "and R_lsb is one unit.", 0, -520)

    # Ports
    for index, port in enumerate(["rs", "vss", "trim0", "trim1", "trim2", "trim3"]):
        sheet.pin(-400, -400 + 40 * index, 0, port)
        sheet.lines[-1] = sheet.lines[-1].replace("devices/lab_pin.sym", "devices/iopin.sym").replace(
            f"name=l{sheet.label}", f"name=p{index + 1}")

    # Fixed part of the string
    sheet.text(f"R_fixed: {FIXED_UNITS} units in series, so code 0 gives "
               f"{(FIXED_UNITS + sum(BIT_UNITS)) / FIXED_UNITS:.2f} times the resistance of code 15", 0, -420)
    nets = ["rs"] + [f"fixed{index}" for index in range(1, FIXED_UNITS)] + ["tap0"]
    for index in range(FIXED_UNITS):
        sheet.strip(f"RF{index + 1}", 150 * index, -300, nets[index], nets[index + 1], length)

    # Binary segments, each a series chain of units from tap(bit) to tap(bit + 1)
    x = 0
    for bit, units in enumerate(BIT_UNITS):
        sheet.text(f"bit {bit}: {units} x R_lsb, bypassed by MS{bit} when trim{bit} is high", x, -120)
        low = "vss" if bit == len(BIT_UNITS) - 1 else f"tap{bit + 1}"
        chain = [f"tap{bit}"] + [f"bit{bit}_{index}" for index in range(1, units)] + [low]
        for index in range(units):
            suffix = "" if units == 1 else chr(ord("A") + index)
            sheet.strip(f"RB{bit}{suffix}", x, 0, chain[index], chain[index + 1], length)
            x += 150
        x += 100

    # Bypass switches
    sheet.text("Bypass switches: W/L = 267 keeps each near 20 Ohm, under 2% of R_lsb", 0, 180)
    for bit in range(len(BIT_UNITS)):
        low = "vss" if bit == len(BIT_UNITS) - 1 else f"tap{bit + 1}"
        sheet.switch(f"MS{bit}", 100 + 400 * bit, 300, f"tap{bit}", f"trim{bit}", low)
    return "\n".join(sheet.lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the lpf_rtrim schematic")
    parser.add_argument("--length", type=float, required=True, help="unit strip length in um")
    parser.add_argument("output", help="schematic to write")
    arguments = parser.parse_args(argv)
    with open(arguments.output, "w") as stream:
        stream.write(write(arguments.length))
    print(f"lpf_rtrim: wrote {arguments.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
