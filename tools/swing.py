#!/usr/bin/env python3
"""Input bound at the trimmed code"""

import sys

from filter_parts import filter_parts, run_limits
from input_limit import InputLimitError, input_bound
from trimmed import ERROR_PREFIX, Runner, TrimError, progress

TOP_HZ = 10e6


def run(runner):
    # Trim at 27 C, then sweep both OTAs at the corner
    code = runner.search()
    progress(f"OTA sweeps at code {code}, {runner.temp:g} C and {runner.vdd:g} V")
    otas = run_limits(runner, code, f"ota_limits_code{code:02d}")
    parts = filter_parts(runner, otas)

    # Bound over the band, with the node capacitance that the sweeps and netlist give
    first, second = otas["xota1"], otas["xota2"]
    c1 = parts["c1"] + parts["cp1"]
    c2 = parts["c2"] + parts["cp2"]
    result = input_bound([first, second], first["gm"], second["gm"], c1, c2, TOP_HZ)

    for place, ota in ((1, first), (2, second)):
        progress(f"OTA{place}: Is {ota['is'] * 1e6:.3f} uA ({ota['is_where']}), "
                 f"Vs {ota['vs']:.3f} V ({ota['vs_where']})"
                 + (", the sweep's span" if ota["vs_at_end"] else ""))
        print(f"gm{place}_uav = {ota['gm'] * 1e6:.6g}")
        print(f"is{place}_ua = {ota['is'] * 1e6:.6g}")
        print(f"vs{place}_v = {ota['vs']:.6g}")
        print(f"gmid{place} = {ota['gmid']:.6g}")
    print(f"c1_pf = {c1 * 1e12:.6g}")
    print(f"c2_pf = {c2 * 1e12:.6g}")
    for name in ("h1", "h2"):
        print(f"{name}_max = {result['maxima'][name][0]:.6g}")
    for name in ("y1", "y2"):
        print(f"{name}_max_uav = {result['maxima'][name][0] * 1e6:.6g}")
    print(f"binding term: {result['binding']}")
    print(f"bound_mv = {result['bound'] * 1e3:.6g}")
    print(f"gmid_pair = {max(first['gmid'], second['gmid']):.6g}")
    print(f"code = {code}")


def main():
    try:
        run(Runner())
    except (TrimError, InputLimitError) as error:
        print(f"{ERROR_PREFIX}{error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
