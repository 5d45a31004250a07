#!/usr/bin/env python3
"""Stand-in for ngspice in the trimmed.py tests"""

import math
import os
import re
import sys

deck = open(sys.argv[-1]).read()
code = int(re.search(r"^\.param code=(\d+)$", deck, re.MULTILINE).group(1))
temps = re.findall(r"^\.temp\s+(\S+)", deck, re.MULTILINE)
supplies = re.findall(r"^\.param vdd=(\S+)", deck, re.MULTILINE)

# Take the temperature and supply from the last lines, as ngspice does
header = re.search(r"^\.include\s+(\S*header\S*)$", deck, re.MULTILINE).group(1)
header_text = open(header).read()
temp = float((re.findall(r"^\.temp\s+(\S+)", header_text, re.MULTILINE) + temps)[-1])
vdd = float((re.findall(r"^\.param vdd=(\S+)", header_text, re.MULTILINE) + supplies)[-1])

# Fail on request of the test
mode = os.environ.get("FAKE_NGSPICE", "")
if mode == "exit":
    sys.exit(1)
print(f"Circuit: {deck.splitlines()[0]}")
print(f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000")
if mode == "error":
    print("Error: no such vector vout")

# Write a Butterworth response whose cutoff rises 4% a code and falls 0.1% a kelvin
cutoff = 0.75e6 * 1.04**code * (1 - 1e-3 * (temp - 27))
wrdata = re.search(r"^wrdata\s+(\S+)\s+vdb\(vout\)$", deck, re.MULTILINE)
if wrdata:
    print(f"v(vdd) = {vdd:.10e}")
    with open(wrdata.group(1), "w") as stream:
        for index in range(121):
            frequency = 10e3 * 10 ** (index / 40)
            gain = -10 * math.log10(1 + (frequency / cutoff) ** 4)
            stream.write(f" {frequency:.10e} {gain:.10e} \n")
else:
    if mode == "note":
        # Break the echoed line with a note on stderr, as ngspice's gmin stepping does
        print("peaking_db = ", end="", flush=True)
        print("Note: Starting dynamic gmin stepping", file=sys.stderr, flush=True)
        print(f"{0.01 * code:.4f}")
    else:
        print(f"peaking_db = {0.01 * code:.4f}")
    print(f"v_peak              =  9.2e-01 at=  3.1e-06")
