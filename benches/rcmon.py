"""rcmon bench: the rc_trim readout's pulse against the kit's R*C, and the trim search's choice.

At the corner's temperature: the pulse at code 16 against nominal (pulse_ratio) and the kit's R*C
against nominal (rc_ratio, from one input-resistor unit and one copy of int1's plates at code 16,
simulated here), their difference (pulse_rc_err_pct), and the supply current and rcmon level with tm
low. At 27 C: the same difference (pulse_rc_err_27_pct), the code that goava.trim picks from rcmon
alone, and where that code puts the integrators' R*C in place against the aim (trim_err_pct): the
kit's R*C with int1's plates at that code, times the design's in-place factor (goava.trim.IN_PLACE).
"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from goava import trim  # noqa: E402
from run_decks import ngspice  # noqa: E402

# tt, 27 C, code 16: the second pulse, and one 82.62 um res_high_po_0p69 unit times int1's plates
NOMINAL_WIDTH_NS = 1846.97
NOMINAL_RC_NS = 25.087

REFERENCE = """* kit R*C reference
.include {header}
{temp}
vr a 0 1
xr a 0 0 sky130_fd_pr__res_high_po_0p69 l=82.62
vc b 0 dc 0 ac 1
xc b 0 sky130_fd_pr__cap_mim_m3_1 w=6.795 l=29.455
{array}
.control
set num_threads=1
op
let res = 1 / abs(i(vr))
echo "res_ohm = $&res"
ac lin 1 1meg 1meg
let cap = abs(i(vc)) / (2 * pi * 1e6) / 1f
echo "cap_ff = $&cap"
.endc
.end
"""

OFF = """* rcmon with tm low
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vtm tm 0 0
vt4 t4 0 {{vdd}}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xrc vdd 0 tm t4 t3 t2 t1 t0 rcmon rcmon
crc rcmon 0 1p
.control
set num_threads=1
tran 1n 200n
meas tran ioff avg i(vdd) from=100n to=200n
meas tran vout max v(rcmon) from=100n to=200n
let off_na = abs(ioff) / 1n
echo "off_na = $&off_na"
echo "out_v = $&vout"
.endc
.end
"""


def reference(header, temp, code):
    """The kit R*C deck: one resistor unit, and int1's fixed plate and unit plates at the code."""
    array = f"xu b 0 sky130_fd_pr__cap_mim_m3_1 w=1.135 l=5.32 m={code}" if code else ""
    return REFERENCE.format(header=header, temp=temp, array=array)


def value(log, name):
    found = re.findall(rf"(?m)^{name} = ([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$", log)
    if len(found) != 1:
        sys.exit(f"rcmon bench: expected one {name} line, found {len(found)}")
    return float(found[0])


def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    return ngspice(folder, name, f"rcmon bench {name}")


def main():
    header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    folder = Path(folder)

    try:
        code, counts = trim.search(lambda c: trim.simulate(header, netlist, folder / "trim", c))
    except trim.TrimError as error:
        sys.exit(f"rcmon bench: {error}")

    # the pulse at the corner's own temperature: the trim deck without its .temp line
    corner = folder / "corner"
    corner.mkdir(parents=True, exist_ok=True)
    deck = trim.DECK.replace(".temp 27\n", "").format(code=16, header=header, netlist=netlist, bits=trim.bits(16))
    (corner / "pulse.sp").write_text(deck)
    try:
        width = trim.width_from_log(ngspice(corner, "pulse", "rcmon bench pulse"))
    except trim.TrimError as error:
        sys.exit(f"rcmon bench: {error}")

    ref = run(folder / "ref", "rc", reference(header, "", 16))
    rc = value(ref, "res_ohm") * value(ref, "cap_ff") * 1e-6
    ref27 = run(folder / "ref27", "rc", reference(header, ".temp 27", 16))
    rc27 = value(ref27, "res_ohm") * value(ref27, "cap_ff") * 1e-6
    trim27 = run(folder / "trim27", "rc", reference(header, ".temp 27", code))
    rc27_code = value(trim27, "res_ohm") * value(trim27, "cap_ff") * 1e-6
    off = run(folder / "off", "off", OFF.format(header=header, netlist=netlist))

    pulse_ratio = width / NOMINAL_WIDTH_NS
    rc_ratio = rc / NOMINAL_RC_NS
    error = abs(pulse_ratio / rc_ratio - 1) * 100
    # at 27 C, where the search runs: its own pulse at code 16
    try:
        width27 = trim.width_from_log((folder / "trim" / "rcmon_16.log").read_text())
    except (OSError, trim.TrimError) as problem:
        sys.exit(f"rcmon bench: {problem}")
    error27 = abs(width27 / NOMINAL_WIDTH_NS / (rc27 / NOMINAL_RC_NS) - 1) * 100
    trim_rc = rc27_code / NOMINAL_RC_NS * trim.IN_PLACE
    trim_error = abs(trim_rc / trim.AIM - 1) * 100
    for measured in sorted(counts):
        print(f"trim_count_{measured} = {counts[measured]}")
    print(f"pulse_ns = {width:.2f}")
    print(f"pulse_ratio = {pulse_ratio:.5f}")
    print(f"rc_ratio = {rc_ratio:.5f}")
    print(f"pulse_rc_err_pct = {error:.4f}")
    print(f"pulse_rc_err_27_pct = {error27:.4f}")
    print(f"trim_code = {code}")
    print(f"trim_rc_ratio = {trim_rc:.5f}")
    print(f"trim_err_pct = {trim_error:.4f}")
    print(f"off_na = {value(off, 'off_na'):.4g}")
    print(f"off_rcmon_v = {value(off, 'out_v'):.4g}")
    if not all(math.isfinite(x) for x in (pulse_ratio, rc_ratio, error, trim_rc)):
        sys.exit("rcmon bench: a figure is not finite")


if __name__ == "__main__":
    main()
