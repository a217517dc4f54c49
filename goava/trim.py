"""rc_trim search from the rcmon readout alone, as a system finds its code at test.

While tm is high, rcmon pulses high for 1.204 of the replica's R*C. The system counts clk (6.25 ns)
during one pulse, so the count follows R*C at the present code; C(code) = C16 (0.648 + 0.022 code),
with code 16 nominal. The search counts at code 16, estimates the code whose R*C is nearest 0.984 of
nominal, steps from there until two neighbouring counts bracket the aim, and keeps the nearer. The
nominal count is the design's: the count at which the integrators' R*C in place, op-amps included, is
nominal (tt, 27 C). Nothing here reads the kit's parameters. As a command it takes the corner's model
header, the cell netlist and a run folder, simulates rcmon at 27 C for every count, and prints the
chosen code.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

CLK_NS = 6.25
FIXED = 0.648
STEP = 0.022
NOMINAL_CODE = 16
AIM = 0.984
CODES = range(32)
# the integrators' R*C in place at code 16 over nominal (tt, 27 C): C1 and C2 are built 1.85% and 0.24%
# above the loop's, and the op-amps' finite bandwidth adds 2.0% and 3.6%; the replica has no op-amp
IN_PLACE = 1.038
# count of clk periods in one pulse at code 16 (tt, 27 C, 1.847 us), over IN_PLACE
NOMINAL_COUNT = 295.52 / IN_PLACE


class TrimError(RuntimeError):
    pass


def share(code):
    """C(code) over C(16)."""
    if code not in CODES:
        raise TrimError(f"rc_trim code {code} is outside 0 to 31")
    return (FIXED + STEP * code) / (FIXED + STEP * NOMINAL_CODE)


def count(width_ns):
    """Whole clk periods inside one pulse, as the system's counter reads it."""
    if not (isinstance(width_ns, (int, float)) and math.isfinite(width_ns)) or width_ns <= 0:
        raise TrimError(f"pulse width {width_ns!r} ns is not a positive number")
    return int(width_ns // CLK_NS)


def aim_count():
    return AIM * NOMINAL_COUNT


def estimate(count16):
    """The code whose C puts the count nearest the aim, from the count at code 16."""
    if count16 <= 0:
        raise TrimError(f"count {count16} at code 16 is not positive")
    code = (aim_count() / count16 * (FIXED + STEP * NOMINAL_CODE) - FIXED) / STEP
    return min(max(round(code), CODES[0]), CODES[-1])


def nearest(counts):
    """Of {code: count}, the code whose count is nearest the aim; on a tie, the lower count."""
    if not counts:
        raise TrimError("no counts to choose from")
    target = aim_count()
    return min(counts, key=lambda code: (abs(counts[code] - target), counts[code]))


def search(measure, limit=8):
    """measure(code) returns the pulse width in ns. Returns (code, {code: count}).

    From the estimate, the search steps one code at a time until the aim lies between two measured
    neighbours (or the array's end is reached), then keeps the nearer one.
    """
    counts = {}

    def at(code):
        if code not in counts:
            if len(counts) >= limit:
                raise TrimError(f"no bracket around the aim after {limit} counts: {counts}")
            counts[code] = count(measure(code))
        return counts[code]

    code = estimate(at(NOMINAL_CODE))
    target = aim_count()
    while True:
        here = at(code)
        if here > target and code > CODES[0]:
            if at(code - 1) <= target:
                break
            code -= 1
        elif here < target and code < CODES[-1]:
            if at(code + 1) >= target:
                break
            code += 1
        else:
            break
    check(counts)
    return nearest(counts), counts


def check(counts, tolerance=0.05):
    """Counts must follow the array's law: a readout that does not is not reading R*C."""
    codes = sorted(counts)
    for low, high in zip(codes, codes[1:]):
        expected = share(high) / share(low)
        slack = 2 / max(counts[low], 1)
        if abs(counts[high] / max(counts[low], 1) / expected - 1) > tolerance + slack:
            raise TrimError(f"counts {counts[low]} at code {low} and {counts[high]} at {high} do not follow C(code)")


DECK = """* rcmon at code {code}, 27 C
.include {header}
.temp 27
.include {netlist}
vdd vdd 0 {{vdd}}
vtm tm 0 pwl(0 0 20n 0 20.1n {{vdd}})
{bits}
xrc vdd 0 tm t4 t3 t2 t1 t0 rcmon rcmon
crc rcmon 0 1p
.control
set num_threads=1
tran 1n 5.6u 0 5n
let half = v(vdd)[0] / 2
meas tran r2 when v(rcmon)=$&half rise=2
meas tran f2 when v(rcmon)=$&half fall=2
let width = (f2 - r2) / 1n
echo "width_ns = $&width"
.endc
.end
"""

ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|failed!")
WIDTH = re.compile(r"(?m)^width_ns = ([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$")


def bits(code):
    return "\n".join(f"vt{bit} t{bit} 0 {{vdd}}" if code >> bit & 1 else f"vt{bit} t{bit} 0 0" for bit in range(5))


def width_from_log(log):
    """The pulse width that a run printed; any error, or a missing or garbled width, raises."""
    found = ERROR.search(log)
    if found:
        raise TrimError(f"ngspice failed: {found.group(0).strip()}")
    widths = WIDTH.findall(log)
    if len(widths) != 1:
        raise TrimError(f"expected one width_ns line, found {len(widths)}")
    return float(widths[0])


def simulate(header, netlist, folder, code):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"rcmon_{code}.sp"
    deck.write_text(DECK.format(code=code, header=header, netlist=netlist, bits=bits(code)))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"rcmon_{code}.log").write_text(log)
    if done.returncode:
        raise TrimError(f"ngspice exit {done.returncode} at code {code}; see {folder / deck.name}")
    try:
        return width_from_log(log)
    except TrimError as error:
        raise TrimError(f"{error} at code {code}; see {folder / f'rcmon_{code}.log'}") from None


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: python3 -m goava.trim HEADER NETLIST FOLDER")
    header, netlist, folder = argv[1:]
    try:
        code, counts = search(lambda c: simulate(header, netlist, folder, c))
    except TrimError as error:
        sys.exit(f"trim: {error}")
    for measured in sorted(counts):
        print(f"trim_count_{measured} = {counts[measured]}")
    print(f"trim_code = {code}")


if __name__ == "__main__":
    main(sys.argv)
