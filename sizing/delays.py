"""Delay tables: the kit cells that clkgen uses, and a cross-coupled latch's regeneration time constant.

Writes sizing/delay_cells.csv and sizing/delay_latch.csv. Run from the project root: python3 sizing/delays.py
"""

import csv
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LIB = KIT / "libs.tech/combined/sky130.lib.spice"
CELLS = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

CORNERS = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.62, -40), "ff_hot": ("ff", 1.98, 125)}
PREFIX = "sky130_fd_sc_hd__"

# cell: (pins in order after the data pin, the data pin, the output, extra lines)
COMBINATIONAL = {
    "inv_1": ("A Y", "A", "Y"), "inv_2": ("A Y", "A", "Y"), "inv_4": ("A Y", "A", "Y"),
    "buf_2": ("A X", "A", "X"), "nand2_1": ("A B Y", "A", "Y"), "nor2_1": ("A B Y", "A", "Y"),
    "and2_1": ("A B X", "A", "X"), "clkbuf_2": ("A X", "A", "X"),
}
SEQUENTIAL = {"dfxtp_1": ("CLK D", "CLK", "Q"), "dfrtp_1": ("CLK D RESET_B", "CLK", "Q")}
TIED_HIGH = {"B", "RESET_B", "D"}


def pins_of(cell):
    text = CELLS.read_text()
    return re.search(rf"(?m)^\.subckt {PREFIX}{cell} (.*)$", text)[1].split()


def cell_deck(cell, section, vdd, temp, clocked):
    ports = pins_of(cell)
    _, pin, out = (COMBINATIONAL | SEQUENTIAL)[cell]
    nodes = []
    for port in ports:
        if port in ("VGND", "VNB"):
            nodes.append("0")
        elif port in ("VPWR", "VPB"):
            nodes.append("vdd")
        elif port == pin:
            nodes.append("in")
        elif port == out:
            nodes.append("out")
        elif port in TIED_HIGH and not cell.startswith("nor"):
            nodes.append("vdd")
        else:
            nodes.append("0")
    half = vdd / 2
    load = "\n".join(f"xl{k} out 0 0 vdd vdd l{k} {PREFIX}inv_1" for k in range(4))
    # D is high over the clock edge at 11 ns and low over the one at 21 ns, so that both edges move Q
    data = ""
    if clocked:
        data = "vdata dsrc 0 pwl(0 0 4n 0 4.1n {0} 14n {0} 14.1n 0)".format(vdd)
        nodes = ["dsrc" if port == "D" else node for port, node in zip(ports, nodes)]
    return f"""* delay of {cell}
.lib {LIB} {section}
.include {CELLS}
.temp {temp}
vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
{data}
xdrive src 0 0 vdd vdd in0 {PREFIX}inv_2
xdrive2 in0 0 0 vdd vdd in {PREFIX}inv_2
xdut {' '.join(nodes)} {PREFIX}{cell}
{load}
.control
set num_threads=1
tran 2p 24n
meas tran out_rise when v(out)={half} rise=1 td=10n
meas tran out_fall when v(out)={half} fall=1 td=10n
meas tran in_rise when v(in)={half} rise=1 td=10n
meas tran in_fall when v(in)={half} fall=1 td=10n
meas tran in_rise2 when v(in)={half} rise=2 td=10n
.endc
.end
"""


def latch_deck(width, section, vdd, temp, offset):
    junction = lambda w: f"ad={w * 0.29:.3f} as={w * 0.29:.3f} pd={2 * w + 0.58:.3f} ps={2 * w + 0.58:.3f}"
    return f"""* latch regeneration, nfet {width} um
.lib {LIB} {section}
.temp {temp}
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.02n {vdd})
xn1 a b t 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 {junction(width)}
xn2 b a t 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 {junction(width)}
xp1 a b vdd vdd sky130_fd_pr__pfet_01v8 w={2 * width} l=0.15 {junction(2 * width)}
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w={2 * width} l=0.15 {junction(2 * width)}
xt t en 0 0 sky130_fd_pr__nfet_01v8 w={2 * width} l=0.15 {junction(2 * width)}
.ic v(a)={vdd - 0.05 + offset} v(b)={vdd - 0.05} v(t)={vdd - 0.6}
.control
set num_threads=1
tran 1p 6n uic
meas tran split when v(b)={vdd / 2} fall=1
.endc
.end
"""


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "run.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*([-+.\de]+)", done.stdout))
    if done.returncode or "failed" in done.stdout or "rror" in done.stdout:
        sys.exit(f"ngspice failed:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return {key: float(value) for key, value in found.items()}


def main():
    jobs, latch_jobs = [], []
    for corner, (section, vdd, temp) in CORNERS.items():
        for cell in COMBINATIONAL:
            jobs.append((corner, cell, cell_deck(cell, section, vdd, temp, False)))
        for cell in SEQUENTIAL:
            jobs.append((corner, cell, cell_deck(cell, section, vdd, temp, True)))
        for width in (0.5, 1.0, 2.0, 4.0):
            for offset in (0.001, 0.01):
                latch_jobs.append((corner, width, offset, latch_deck(width, section, vdd, temp, offset)))
    with ThreadPoolExecutor(max_workers=4) as pool:
        cell_results = list(pool.map(lambda job: run(job[2]), jobs))
        latch_results = list(pool.map(lambda job: run(job[3]), latch_jobs))

    with (HERE / "delay_cells.csv").open("w", newline="") as handle:
        handle.write("# Generated by sizing/delays.py (make tables): sky130_fd_sc_hd cells, driven by inv_2, "
                     "loaded by four inv_1 (FO4). Delays in ps at 50% of vdd. Do not edit.\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "cell", "arc", "rise_ps", "fall_ps"])
        for (corner, cell, _), found in zip(jobs, cell_results):
            arc = f"{(COMBINATIONAL | SEQUENTIAL)[cell][1]}->{(COMBINATIONAL | SEQUENTIAL)[cell][2]}"
            edges = [found["in_rise"], found["in_fall"], found["in_rise2"]]
            delays = [found[f"out_{edge}"] - max(t for t in edges if t < found[f"out_{edge}"]) for edge in ("rise", "fall")]
            writer.writerow([corner, cell, arc, *(f"{delay * 1e12:.1f}" for delay in delays)])

    with (HERE / "delay_latch.csv").open("w", newline="") as handle:
        handle.write("# Generated by sizing/delays.py (make tables): cross-coupled inverters (L = 0.15 um, pfet twice the nfet) "
                     "with a tail switch; tau from the split times at 1 mV and 10 mV initial imbalance. Do not edit.\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "nfet_w_um", "t_1mv_ps", "t_10mv_ps", "tau_ps"])
        for index in range(0, len(latch_jobs), 2):
            corner, width = latch_jobs[index][:2]
            slow, fast = latch_results[index]["split"], latch_results[index + 1]["split"]
            tau = (slow - fast) / 2.302585
            writer.writerow([corner, width, f"{(slow - 1e-9) * 1e12:.1f}", f"{(fast - 1e-9) * 1e12:.1f}", f"{tau * 1e12:.1f}"])
    print("wrote sizing/delay_cells.csv and sizing/delay_latch.csv")


if __name__ == "__main__":
    main()
