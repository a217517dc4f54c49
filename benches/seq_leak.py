"""The sequencer's power-down current, from rtl/wake_seq_routed.v on the kit's cell transistors.

The routed netlist, fill and tap cells included, becomes a subcircuit of the kit's sky130_fd_sc_hd cell
netlists as they stand; these give no junction areas, so junction leakage is left out, as for every
standard cell of the macro. pd is high and ready low from time zero; clk runs four 40 MHz periods and
then stops low, as clkgen's and2 holds seqclk in power-down, and the supply current is averaged over
the next 16 periods (clock_running keeps clk going: the tree then draws about 13 uA at ff_hot).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "rtl" / "wake_seq_routed.v"
CELL_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")
RUN_SECONDS = 600

PERIOD_NS = 25.0
SETTLE_PERIODS = 4
READ_PERIODS = 16

DECK = """\
* sequencer power-down current: pd high, ready low
.include {header}
.include cells.spice
.include wake_seq.spice

vdd vdd 0 {{vdd}}
vclk clks 0 {clock}
rclk clks clk 50
vpd pds 0 {{vdd}}
rpd pds pd 1k
vready readys 0 0
rready readys ready 1k
xseq {ports} wake_seq
* next stages: the integrators' reset switches and the valid pin
cint int_rst 0 20f
cvalid valid 0 20f

* steps capped at 100 ps with clk running (within 0.2% of 20 ps at ff, 125 C), else at 1 ns
.options method=gear reltol=1e-4
.save i(vdd) v(int_rst) v(valid)
.control
set num_threads=1
tran 1n {stop}n 0 {step}
meas tran ipd avg i(vdd) from={start}n to={stop}n
meas tran rst_low min v(int_rst) from={start}n to={stop}n
meas tran valid_high max v(valid) from={start}n to={stop}n
echo "result ipd $&ipd"
echo "result rst_low $&rst_low"
echo "result valid_high $&valid_high"
.endc
.end
"""


class LeakError(RuntimeError):
    pass


IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
INSTANCE = re.compile(rf"^({IDENT})\s+({IDENT})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"^\.([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*({IDENT})?\s*\)$")
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+({IDENT}(?:\s*,\s*{IDENT})*)$")
HEADER = re.compile(rf"^module\s+({IDENT})\s*\(([^()]*)\)$", re.S)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def split_names(text):
    return [name.strip() for name in text.split(",") if name.strip()]


def parse_verilog(text):
    """Module name, ports and instances (cell, name, {pin: net or None}) of a flat gate netlist."""
    body = strip_comments(text).strip()
    if not body.endswith("endmodule"):
        raise LeakError("netlist does not end with endmodule")
    statements = [s.strip() for s in body[: -len("endmodule")].split(";")]
    if statements[-1]:
        raise LeakError(f"unterminated statement: {statements[-1][:60]!r}")
    statements = statements[:-1]
    if not statements:
        raise LeakError("empty netlist")
    header = HEADER.match(statements[0])
    if not header:
        raise LeakError(f"unparsed module header: {statements[0][:60]!r}")
    module, ports = header.group(1), split_names(header.group(2))
    declared, instances = set(), []
    for statement in statements[1:]:
        statement = " ".join(statement.split())
        declaration = DECLARATION.match(statement)
        if declaration:
            declared.update(split_names(declaration.group(2)))
            continue
        instance = INSTANCE.match(statement)
        if not instance:
            raise LeakError(f"unparsed statement: {statement[:80]!r}")
        cell, name, connections = instance.groups()
        pins = {}
        for item in split_names(connections):
            connection = CONNECTION.match(item)
            if not connection:
                raise LeakError(f"unparsed connection {item!r} of {name}")
            pin, net = connection.groups()
            if pin in pins:
                raise LeakError(f"pin {pin} of {name} connected twice")
            pins[pin] = net
        instances.append((cell, name, pins))
    for port in ports:
        if port not in declared:
            raise LeakError(f"port {port} not declared")
    for cell, name, pins in instances:
        for net in pins.values():
            if net is not None and net not in declared:
                raise LeakError(f"net {net} of {name} not declared")
    return module, ports, instances


def read_cells(text):
    """Subcircuits of a cell library: {name: (pins, text)}."""
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [line])
        elif current is not None:
            cells[current][1].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return {name: (pins, "\n".join(lines)) for name, (pins, lines) in cells.items()}


def spice_name(name):
    """A SPICE node name for a Verilog name (escaped names lose their brackets)."""
    name = name[1:] if name.startswith("\\") else name
    return re.sub(r"[^A-Za-z0-9_]", "_", name).lower()


def convert(verilog, library):
    """The netlist as a SPICE subcircuit, and the library's text of the cells that it uses."""
    module, ports, instances = parse_verilog(verilog)
    cells = read_cells(library)
    names = {}

    def node(net):
        spice = spice_name(net)
        if names.setdefault(spice, net) != net:
            raise LeakError(f"nets {names[spice]} and {net} map to one node {spice}")
        return spice

    lines = [f".subckt {module} " + " ".join(node(port) for port in ports)]
    used, open_pins = [], 0
    for cell, name, pins in instances:
        if cell not in cells:
            raise LeakError(f"cell {cell} of {name} not in the kit's cell netlists")
        order = cells[cell][0]
        for pin in pins:
            if pin not in order:
                raise LeakError(f"{cell} has no pin {pin} ({name})")
        nodes = []
        for pin in order:
            net = pins.get(pin)
            if net is None:
                if pin in POWER_PINS:
                    raise LeakError(f"supply pin {pin} of {name} not connected")
                open_pins += 1
                nodes.append(f"open{open_pins}")
            else:
                nodes.append(node(net))
        lines.append(f"x{spice_name(name)} " + " ".join(nodes) + f" {cell}")
        if cell not in used:
            used.append(cell)
    instance_names = [spice_name(name) for _, name, _ in instances]
    if len(set(instance_names)) != len(instance_names):
        raise LeakError("two instances map to one SPICE name")
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n", "\n\n".join(cells[cell][1] for cell in used) + "\n", ports


def results(log):
    """The 'result NAME VALUE' lines of the deck, each a number."""
    found = {}
    for line in log.splitlines():
        if line.startswith("result "):
            parts = line.split()
            try:
                found[parts[1]] = float(parts[2])
            except (IndexError, ValueError):
                raise LeakError(f"unparsed result line: {line!r}") from None
    for name in ("ipd", "rst_low", "valid_high"):
        if name not in found:
            raise LeakError(f"no result {name} (failed measure)")
    return found


def clock_source(running):
    """clk's source: a 40 MHz pulse, or four periods of it and then low."""
    rise, high = 0.1, PERIOD_NS / 2 - 0.1
    if running:
        return f"pulse(0 {{vdd}} 1n {rise}n {rise}n {high}n {PERIOD_NS}n)"
    points = ["0 0"]
    for period in range(SETTLE_PERIODS):
        edge = 1.0 + period * PERIOD_NS
        points += [f"{edge:g}n 0", f"{edge + rise:g}n {{vdd}}", f"{edge + rise + high:g}n {{vdd}}",
                   f"{edge + 2 * rise + high:g}n 0"]
    return "pwl(" + " ".join(points) + ")"


def pd_current_ua(header, folder, netlist=NETLIST, clock_running=False):
    """Average supply current of the routed sequencer in power-down, in uA."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(os.environ["PDK_ROOT"]) / CELL_SPICE
    subckt, cells, ports = convert(Path(netlist).read_text(), library.read_text())
    (folder / "wake_seq.spice").write_text(subckt)
    (folder / "cells.spice").write_text(cells)
    nets = {"clk": "clk", "pd": "pd", "ready": "ready", "int_rst": "int_rst", "valid": "valid",
            "VDD": "vdd", "VSS": "0"}
    if sorted(ports) != sorted(nets):
        raise LeakError(f"ports {ports} are not the sequencer's")
    start = SETTLE_PERIODS * PERIOD_NS
    deck = DECK.format(header=Path(header).resolve(), ports=" ".join(nets[port] for port in ports),
                       clock=clock_source(clock_running), step="100p" if clock_running else "1n",
                       start=start, stop=start + READ_PERIODS * PERIOD_NS)
    (folder / "seq_leak.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "seq_leak.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise LeakError(f"ngspice stopped after {RUN_SECONDS} s") from None
    log = done.stdout + done.stderr
    (folder / "seq_leak.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise LeakError(f"ngspice failed (log {folder / 'seq_leak.log'})")
    found = results(log)
    vdd = supply(header)
    if found["rst_low"] < 0.9 * vdd or found["valid_high"] > 0.1 * vdd:
        raise LeakError(f"not in power-down: int_rst down to {found['rst_low']:.3f} V, "
                        f"valid up to {found['valid_high']:.3f} V")
    return abs(found["ipd"]) * 1e6


def supply(header):
    """The header's vdd, as the deck's supply."""
    match = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", Path(header).read_text())
    if not match:
        raise LeakError(f"header {header} sets no vdd")
    return float(match.group(1))


def main():
    header, folder = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_DIR"]
    if sys.argv[1:] not in ([], ["--clock-running"]):
        raise LeakError("usage: seq_leak.py [--clock-running]")
    if sys.argv[1:]:
        current = pd_current_ua(header, Path(folder) / "seq_leak_clock", clock_running=True)
        print(f"seq_pd_clock_running_ua = {current:.4f}")
    else:
        print(f"seq_pd_ua = {pd_current_ua(header, Path(folder) / 'seq_leak'):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (LeakError, OSError, KeyError) as error:
        print(f"seq_leak: {error}", file=sys.stderr)
        sys.exit(1)
