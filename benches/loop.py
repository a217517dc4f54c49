"""Loop bench: the whole macro on transistors, with the wake-up sequencer co-simulated in Icarus.

pd is high for the first 0.3 us with clk running (power-down current), then falls; the run stops a fixed
time after valid rises (the 320 samples and two periods), with a 0.25 FS DC input throughout. The mean of
256 pin samples after the first 64 that follow valid is compared with the model's mean for the same input,
from the same release of int_rst, at the corner's R*C (replicas of the kit's resistor and capacitor read
at the corner against typical, times the rc_trim code's share and the op-amps' in-place factor). The code
comes from the rcmon search at
27 C (goava/trim.py), as a system trimmed at test runs (rc_trim_searched = 1). Every comparator decision
is read at its own clock edge, pin samples are mapped to decisions by those edges, and the model's loop
filter is replayed on the run's own codes.

Step control. A comparator latch regenerates with a time constant of 10 to 15 ps, and one implicit step of
60 ps across it can reverse a decision. After int_rst's release a bench-only gate opens for 0.35 ns from
each rise of a comparator clock (B's and T's, read at 10% of vdd wherever they fall at the corner), and two
capacitors outside the macro then follow a sine and a cosine at 12 GHz. Their truncation error holds ngspice
to steps of about 8 ps (0.096 / f at reltol 1e-3 and trtol 7) while a comparator decides. A guide made of
breakpoints cost about twice the steps: ngspice restarts from a tenth of the last step after each. Elsewhere
the step is capped at 1 ns. Edges after the release with a step over 10 ps within 0.3 ns of them are counted
(guide_misses). The power-down current is read over two clock periods just before pd falls, with a second
pair at 6 GHz (pd_step_longest_ps); it is within 0.1% of a 10 ps run at ff_hot. The sequencer runs here as
RTL, so pd_ua adds its routed cells' own power-down current, from a run of their transistors with seqclk
held low as clkgen holds it (benches/seq_leak.py).

Decision checks. Each comparator's decision is read from its hold latch one Ts after its clock edge and
compared with the sign of its own preamplifier input at that edge. Inputs within DECISION_BAND are not
judged: 7.5 mV, 5% of an LSB, holds the nominal comparator's own offset (part of the up to 3.8 mV by
which the nominal quantizer's thresholds miss +-75 mV at any corner, cmp bench) and the input's move during
the preamplifier's delay (about 0.3 ns at up to 15 mV/ns on sB as T's DAC pulse ends: 4.5 mV). In a
mismatch sample the band grows by three sigma of the largest comparator offset that the cmp rows allow
(7.5 mV), to 30 mV.

Replay (goava/replay.py). From the release, the model's loop filter (model.loop.run_from) is driven by the
run's held codes and the source's DC input at the corner's R*C, and its sB and sT at every sample are
compared with the run's summer outputs at the clock edges, in LSB (150 mV, one code unit). Four terms are
fitted and taken out first: the integrators' state error at the release and a constant error at each
integrator's input. Such a constant error drives the loop filter's resonator (its DC gain is 1/g = 122) and
would otherwise swamp the residual (0.1% FS at int1 swings x2 by 0.24 LSB), while it moves the mean code
only by its DC gain; the fitted terms are printed as the mean code error they cause (forcing_mean_pct).
One-block predictions from the integrators' own states give each DAC's weight error into each integrator
(dac_*_err_pct), which tells which block a replay or mean error comes from, and the integrators' DAC charge
as a share of the model's over the first 64 samples after valid and over the last 128
(dac_int*_share_first_pct, _last_pct): units that are still waking at valid show there (D11).

What is left is the loop filter's own error. The budget, worst case at a sample, in LSB:
    summer weights, +-2.7% (0.72-0.76 against 0.75) of |y| up to 1.5 LSB           0.04
    DAC Z, +-3.7% of 2 LSB when B's code is +-1 (sT only)                          0.07
    integrator DAC units, +-1% of the shaped part of the codes' response           0.02
    RZ window width against Ts, 8 ps, and clock-edge skew 100 ps on 1.5 LSB/Ts     0.01
    op-amp and summer lag at B's sample, where T's pulse has just ended (about
    0.8 ns on a slope of 1.5 LSB/Ts)                                               0.10
    preamplifier kickback on the summer outputs at the clock edge                   0.01
    R*C read from replicas, 0.2%                                                     0.01
    sum                                                                              0.25
so replay_max_lsb is held to 0.25 LSB and its RMS (the terms add as independent errors) to 0.1 LSB. A
wrong loop misses by far more: B and T swapped, Z = 0, int2's B and T weights swapped each leave more
than 0.25 LSB, and halved thresholds put codes near a threshold at odds with their own sampled input
(code_disagreements); tests/test_replay.py runs them. Codes are not judged within 0.15 LSB of a threshold:
0.03 LSB of threshold error (3.8 mV at ss_cold, cmp bench) and 0.11 LSB for the threshold network's lag,
30 kohm into the preamplifier's gate (about 0.9 ns), on sB's slope of up to 1.5 LSB/Ts as T's pulse ends.
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from goava.codes import after_valid, first_valid, read_record, sample  # noqa: E402
from goava.records import RecordError, read_columns, rising_time  # noqa: E402
from goava.trim import IN_PLACE  # noqa: E402
from goava.replay import (INTERNAL, block_weights, code_disagreements, dac_shares, decision_errors,  # noqa: E402
                          pin_samples, read_decisions, replay, select_errors)
from model.derive import SUMMER_V, TRIM_FIXED, TRIM_STEP, TS, derive  # noqa: E402
from model.loop import forcing_dc_gains, run_from  # noqa: E402
from run_decks import ngspice  # noqa: E402
from seq_leak import LeakError, pd_current_ua  # noqa: E402

DC_FS = 0.25
FULL_SCALE_V = 0.5
INPUT_CM = 0.35
PD_FALL = 300e-9
CLOCK = 6.25e-9
PD_READ = PD_FALL - 2 * CLOCK - 100e-12   # power-down current read over two clock periods before pd's fall
SKIP, COUNT, FIRST = 64, 256, 64
# samples after valid, then two periods for the launch and the last read
AFTER_VALID = (SKIP + COUNT) / 2 * 25e-9 + 60e-9
LONGEST = 4e-6           # pd release to valid beyond this is a failed wake-up
TRIM_CODE = 14           # R*C nearest 0.984 of nominal at tt, where no rcmon search exists
DECISION_BAND = 7.5e-3
MISMATCH_BAND = 30e-3
CODE_BAND = 0.15
GUIDE_SPAN = 0.35e-9     # gate open this long from a clock edge's start
GUIDE_FREQ = 12e9       # steps of about 8 ps at reltol 1e-3 and trtol 7 (0.096 / f)
PD_FREQ = 6e9           # about 16 ps
CHECKED_SPAN = 0.3e-9
STEP_LIMIT = 10.2e-12
LEVELS = ["int1.sp", "int2.sp", "quant.sp", "core.sp", "goava.sp"]
DRAWN_LEVELS = ["int1.sp", "int2.sp", "goava.sp"]   # core (with its quantizers) comes extracted
DRAWN_CORE = re.compile(r"(?im)^\.subckt\s+core\s")

# bench nets of the macro's pins; the port order is read from blocks/goava.sp
PINS = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "vref": "vref", "clk": "clk", "pd": "pd",
        "dout_b1": "db1", "dout_b0": "db0", "dout_t1": "dt1", "dout_t0": "dt0", "dclk": "dclk",
        "valid": "valid", "tm": "tm", "rcmon": "rcmon"}
TRIM_PIN = re.compile(r"rc_trim(\d)$")

INTERNAL_NODES = {
    "ckb": "xdut.ckb", "ckt": "xdut.ckt", "int_rst": "xdut.int_rst",
    "sb": ("xdut.xcore.sbp", "xdut.xcore.sbn"), "st": ("xdut.xcore.stp", "xdut.xcore.stn"),
    "x1": ("xdut.x1p", "xdut.x1n"), "x2": ("xdut.x2p", "xdut.x2n"),
    "in_b1": ("xdut.xcore.xqb.gp1", "xdut.xcore.xqb.gn1"), "in_b0": ("xdut.xcore.xqb.gp0", "xdut.xcore.xqb.gn0"),
    "in_t1": ("xdut.xcore.xqt.gp1", "xdut.xcore.xqt.gn1"), "in_t0": ("xdut.xcore.xqt.gp0", "xdut.xcore.xqt.gn0"),
    "qb1": "xdut.qb1", "qb0": "xdut.qb0", "qt1": "xdut.qt1", "qt0": "xdut.qt0",
}
DAC_NODES = ["xdut.qb1", "xdut.qb0", "xdut.qt1", "xdut.qt0", "xdut.selab", "xdut.selbb", "xdut.selat", "xdut.selbt"]

DECK = """\
* loop bench, 0.25 FS DC
.include {header}
.include {netlist}
{levels}
.param vdd={vdd}

* supply, clock (100 ps edges through 50 ohm), power-down pin
vdd vdd 0 {{vdd}}
vclk clks 0 pulse(0 {{vdd}} 0.5n 100p 100p 3.025n 6.25n)
rclk clks clk 50
vpd pds 0 pwl(0 {{vdd}} {pd_fall} {{vdd}} {pd_edge} 0)
rpd pds pd 50

* input through 500 ohm each side, reference through 1 kohm with 10 pF
vinp inps 0 {inp}
rinp inps inp 500
vinn inns 0 {inn}
rinn inns inn 500
vref refs 0 1.0
rref refs vref 1k
cref vref 0 10p

* static pins through 1 kohm: rc_trim code {code}, test mode off; rcmon loaded
{trim}

xdut {ports} goava
cl1 db1 0 1p
cl2 db0 0 1p
cl3 dt1 0 1p
cl4 dt0 0 1p
cl5 dclk 0 1p
cl6 valid 0 1p

* the sequencer's RTL, co-simulated (its transistors come with the flow)
.subckt wake_seq vdd vss clk pd ready int_rst valid
.model seq_in adc_bridge(in_low={half} in_high={half} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model seq_rtl d_cosim simulation="ivlng" sim_args=["wake_seq.vvp"] delay=100p
ain [clk pd ready] [dclk dpd dready] seq_in
artl [dclk dpd dready] [drst dvalid] seq_rtl
aout [drst dvalid] [int_rst valid] seq_out
.ends

* step guide, bench only: from each rise of a comparator clock after int_rst's release (nodes read
* without load) gon is high for {guide_span} s. Two capacitors then follow a sine and a cosine at
* {guide_freq} Hz, and their truncation error holds every step to about 8 ps; no breakpoint is set, so
* ngspice does not restart from a tenth of a step at each. They load nothing in the macro.
.model guide_in adc_bridge(in_low={guide_level} in_high={guide_level} rise_delay=1p fall_delay=1p)
.model guide_late d_buffer(rise_delay={guide_span} fall_delay=1p)
.model guide_and d_and(rise_delay=1p fall_delay=1p)
.model guide_or d_or(rise_delay=1p fall_delay=1p)
.model guide_out dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
agb [xdut.ckb xdut.ckt xdut.int_rst] [gb gt grst] guide_in
alb gb gbl guide_late
alt gt gtl guide_late
awb [gb ~gbl ~grst] gbw guide_and
awt [gt ~gtl ~grst] gtw guide_and
awo [gbw gtw] gw guide_or
ago [gw] [gon] guide_out
rgo gon 0 1meg
bgs gs 0 v = v(gon) * sin({omega} * time)
cgs gs 0 100p
bgc gc 0 v = v(gon) * cos({omega} * time)
cgc gc 0 100p

* power-down current, read over two clock periods: with 1 ns steps the clock pin's edges put pd_ua
* 1.3% off a 10 ps run at ff_hot; a second pair at {pd_freq} Hz holds steps to about 16 ps there
vpw pw 0 pwl(0 0 {pd_read} 0 {pd_read_on} 1 {pd_fall} 1 {pd_edge} 0)
rpw pw 0 1meg
bps ps 0 v = v(pw) * sin({pd_omega} * time)
cps ps 0 100p
bpc pc 0 v = v(pw) * cos({pd_omega} * time)
cpc pc 0 100p

* XSPICE lowers trtol to 1 unless told; bypass skips devices whose terminals did not move
.options method=gear reltol=1e-3 xtrtol=7 bypass=1 klu
.save v(dclk) v(db1) v(db0) v(dt1) v(dt0) v(valid) i(vdd) i(vref)
.save {saves}

.control
set num_threads=1
stop when v(valid) > {half}
tran 1n {longest} 0 1n
let last = length(time) - 1
let valid_seen = time[last]
let ending = valid_seen + {after_valid}
delete all
stop when time > $&ending
resume
meas tran pd_current avg i(vdd) from={pd_read_on} to={pd_fall}
meas tran vref_pd avg i(vref) from={pd_read_on} to={pd_fall}
meas tran valid_at when v(valid)={half} rise=1
meas tran release_at when v(xdut.int_rst)={half} fall=1
let from_valid = valid_at
let last = length(time) - 1
let end_time = time[last]
meas tran run_current avg i(vdd) from=$&from_valid to=$&end_time
meas tran vref_run avg i(vref) from=$&from_valid to=$&end_time
print end_time
set wr_singlescale
wrdata pins.txt v(dclk) v(db1) v(db0) v(dt1) v(dt0) v(valid)
wrdata dacs.txt {dac_vectors}
{lets}
wrdata decisions.txt {internal_vectors}
.endc
.end
"""

MEASURE = re.compile(r"(?m)^(\w+)\s+=\s+([-+.\deE]+)")


def goava_ports(path=None):
    """The goava subcircuit's port names in order, from its .subckt line and continuations."""
    lines = Path(path or ROOT / "blocks" / "goava.sp").read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == "goava":
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise RecordError(f"{path}: no .subckt goava line")


def port_nets(ports):
    nets = []
    for port in ports:
        if port in PINS:
            nets.append(PINS[port])
        elif TRIM_PIN.match(port):
            nets.append("t" + TRIM_PIN.match(port).group(1))
        else:
            raise RecordError(f"goava has a port {port} that the loop bench does not know")
    if not any(TRIM_PIN.match(port) for port in ports):
        raise RecordError("goava has no rc_trim port")
    return nets


def trim_sources(ports, code):
    lines = []
    for port in ports:
        match = TRIM_PIN.match(port)
        if match:
            bit = int(match.group(1))
            level = "{vdd}" if code >> bit & 1 else "0"
            lines += [f"vt{bit} t{bit}s 0 {level}", f"rt{bit} t{bit}s t{bit} 1k"]
    if "tm" in ports:
        lines += ["vtm tms 0 0", "rtm tms tm 1k"]
    if "rcmon" in ports:
        lines.append("clm rcmon 0 1p")
    return "\n".join(lines)


def drawn_core(netlist):
    """True when the cells' netlist holds core itself (extracted from its layout)."""
    return bool(DRAWN_CORE.search(Path(netlist).read_text())) if Path(netlist).exists() else False


def flat(node):
    """A node inside core's quantizers as Magic's flat extraction names it: xdut.xcore.xqb_gp1."""
    head, _, rest = node.partition("xdut.xcore.")
    return "xdut.xcore." + rest.replace(".", "_") if rest else node


def internal_vectors(extracted=False):
    """ngspice expressions for the decision record's columns, and the .save list they need."""
    lets, vectors, saved = [], [], []
    for name in INTERNAL[1:]:
        node = INTERNAL_NODES[name]
        if extracted:
            node = tuple(map(flat, node)) if isinstance(node, tuple) else flat(node)
        if isinstance(node, tuple):
            lets.append(f"let {name}_d = v({node[0]}) - v({node[1]})")
            vectors.append(f"{name}_d")
            saved += [f"v({node[0]})", f"v({node[1]})"]
        else:
            vectors.append(f"v({node})")
            saved.append(f"v({node})")
    return "\n".join(lets), " ".join(vectors), " ".join(dict.fromkeys(saved + [f"v({node})" for node in DAC_NODES]))


def deck(header, netlist, vdd, code, after_valid=AFTER_VALID, options=""):
    ports = goava_ports()
    extracted = drawn_core(netlist)
    lets, vectors, saves = internal_vectors(extracted)
    levels = "\n".join(f".include {ROOT / 'blocks' / name}" for name in (DRAWN_LEVELS if extracted else LEVELS))
    text = DECK.format(header=header, netlist=netlist, levels=levels, vdd=vdd, pd_fall=PD_FALL, pd_read=PD_READ,
                       pd_read_on=PD_READ + 100e-12,
                       pd_edge=PD_FALL + 100e-12, half=vdd / 2, code=code, trim=trim_sources(ports, code),
                       ports=" ".join(port_nets(ports)), guide_span=GUIDE_SPAN, guide_freq=GUIDE_FREQ,
                       omega=2 * math.pi * GUIDE_FREQ,
                       pd_freq=PD_FREQ, pd_omega=2 * math.pi * PD_FREQ,
                       guide_level=0.1 * vdd, saves=saves, longest=PD_FALL + LONGEST + after_valid, after_valid=after_valid,
                       dac_vectors=" ".join(f"v({node})" for node in DAC_NODES), lets=lets,
                       internal_vectors=vectors,
                       inp=INPUT_CM + DC_FS * FULL_SCALE_V / 2, inn=INPUT_CM - DC_FS * FULL_SCALE_V / 2)
    if options:
        text = text.replace(".options method=gear", f".options {options} method=gear")
    return text


RC_DECK = """\
* R*C replicas: int2's coupling resistor and int2's fixed plate (int1's plates share its edge-to-area ratio), read at 1 MHz
.include {header}
vr a 0 dc 0 ac 1
xr a r 0 sky130_fd_pr__res_high_po_0p69 l=83.81
vir r 0 0
xc a c sky130_fd_pr__cap_mim_m3_1 w=11.10 l=11.10
vic c 0 0
.control
ac lin 1 1meg 1meg
let resistance = 1/real(i(vir))
let capacitance = imag(i(vic))/(2*pi*1e6)
print resistance capacitance
.endc
.end
"""

# the kit files that set R and C at a corner, and their typical counterparts; the process corner's
# poly CD (sw_polycd, from the FET parameters) widens res_high_po too
NOMINAL = ((re.compile(r"parameters_fet_(tt|ss|ff|sf|fs)\.spice"), "parameters_fet_tt.spice"),
           (re.compile(r"corners/(tt|ss|ff|sf|fs)\.spice"), "corners/tt.spice"),
           (re.compile(r"corners/(tt|ss|ff|sf|fs)/specialized_cells\.spice"), "corners/tt/specialized_cells.spice"),
           (re.compile(r"parameters_res_(high|low|nom)\.spice"), "parameters_res_nom.spice"),
           (re.compile(r"parameters_cap_(high|low|nom)\.spice"), "parameters_cap_nom.spice"),
           (re.compile(r"res_(high|low|typical)__cap_(high|low|typical)__lin\.spice"),
            "res_typical__cap_typical__lin.spice"),
           (re.compile(r"res_(high|low|typical)__cap_(high|low|typical)\.spice"), "res_typical__cap_typical.spice"))
VALUE = re.compile(r"(?m)^(resistance|capacitance)\s+=\s+([-+.\deE]+)")


MISMATCH = re.compile(r"(?i)^\.param\s+mc_mm_switch\s*=.*$")


def replica_header(text):
    """The corner's header without mismatch: the replicas read the corner's R and C, not a sample's."""
    lines = [MISMATCH.sub(".param MC_MM_SWITCH=0", line) for line in text.splitlines()]
    if not any(MISMATCH.match(line) for line in text.splitlines()):
        raise RecordError("the corner's header sets no MC_MM_SWITCH")
    return "\n".join(lines) + "\n"


def nominal_header(text):
    """The corner's header with R and C at typical, 27 C and no mismatch."""
    lines = []
    for line in replica_header(text).splitlines():
        if line.lower().startswith(".temp"):
            continue
        for pattern, typical in NOMINAL:
            line = pattern.sub(typical, line)
        lines.append(line)
    for pattern, typical in NOMINAL:
        if sum(typical in line for line in lines) != 1:
            raise RecordError(f"the corner's header has no single line that {typical} replaces")
    return "\n".join(lines) + "\n.temp 27\n"


def rc_ratios(folder, header):
    """R and C of the replicas at the corner over their values at typical, 27 C."""
    values = {}
    text = Path(header).read_text()
    for label, text in (("corner", replica_header(text)), ("nominal", nominal_header(text))):
        (folder / f"rc_{label}.inc").write_text(text)
        (folder / f"rc_{label}.sp").write_text(RC_DECK.format(header=f"rc_{label}.inc"))
        log = ngspice(folder, f"rc_{label}", "loop")
        found = dict(VALUE.findall(log))
        if set(found) != {"resistance", "capacitance"}:
            sys.exit(f"loop: the R*C replica run at {label} printed no R or C; see {folder}/rc_{label}.log")
        values[label] = {key: float(value) for key, value in found.items()}
    return (values["corner"]["resistance"] / values["nominal"]["resistance"],
            values["corner"]["capacitance"] / values["nominal"]["capacitance"])


def trim_code(folder, header, netlist):
    """rc_trim code in use, and 1 if the rcmon search (goava/trim.py, at 27 C) chose it."""
    if not (ROOT / "goava" / "trim.py").exists():
        return TRIM_CODE, 0
    from goava import trim
    try:
        code, _ = trim.search(lambda value: trim.simulate(header, netlist, folder / "trim", value))
    except trim.TrimError as error:
        sys.exit(f"loop: the rc_trim search failed: {error}")
    return code, 1


def run_ngspice(folder, vdd, code, after_valid=AFTER_VALID, options=""):
    (folder / "loop.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, code,
                                         after_valid, options))
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "wake_seq.vvp"), str(ROOT / "rtl" / "wake_seq.sv")],
                          capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"loop: iverilog failed: {done.stderr.strip()[:500]}")
    started = time.monotonic()
    log = ngspice(folder, "loop", "loop")
    measured = {name: float(value) for name, value in MEASURE.findall(log)}
    measured["sim_s"] = time.monotonic() - started
    return measured


def steps_in(time, spans):
    """Time points within each (start, end) span, as a list of counts."""
    return [int(np.searchsorted(time, end) - np.searchsorted(time, start)) for start, end in spans]


def guide_misses(time, edges, span=CHECKED_SPAN, limit=STEP_LIMIT):
    """Clock edges after which some step within span is longer than limit, and the longest such step."""
    misses, longest = 0, 0.0
    steps = np.diff(time)
    for edge in edges:
        first = max(int(np.searchsorted(time, edge)) - 1, 0)
        last = int(np.searchsorted(time, edge + span))
        worst = float(steps[first:last].max()) if last > first else float("inf")
        longest = max(longest, worst)
        misses += worst > limit
    return misses, longest


def longest_step(time, start, end):
    """The longest step that overlaps the span from start to end."""
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, end))
    if last <= first or last >= len(time):
        raise RecordError(f"the record holds no steps from {start:.4g} to {end:.4g} s")
    return float(np.diff(time[first:last + 1]).max())


def main():
    started = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    code, searched = trim_code(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    r_ratio, c_ratio = rc_ratios(folder, os.environ["SIGNOFF_HEADER"])
    # in place, the op-amps' finite bandwidth adds to each integrator's R*C (goava.trim.IN_PLACE)
    rc_scale = r_ratio * c_ratio * (TRIM_FIXED + TRIM_STEP * code) * IN_PLACE
    measured = run_ngspice(folder, vdd, code)
    for name in ("pd_current", "valid_at", "release_at", "run_current", "vref_run", "end_time"):
        if name not in measured:
            sys.exit(f"loop: the measure {name} gave no value; see {folder}/loop.log")
    # the sequencer runs as RTL here: its routed cells' power-down current comes from their own run
    try:
        sequencer_pd = pd_current_ua(os.environ["SIGNOFF_HEADER"], folder / "seq_leak")
    except (LeakError, OSError) as error:
        sys.exit(f"loop: the sequencer's power-down run failed: {error}")
    loop = derive()
    try:
        pins = read_record(folder / "pins.txt", vdd)
        codes = sample(pins, vdd)
        pd_step = longest_step(pins[:, 0], PD_READ + 100e-12, PD_FALL)
        decisions = read_decisions(folder / "decisions.txt", vdd)
        points = rising_time(read_columns(folder / "decisions.txt", len(INTERNAL), minimum_rows=16), "decisions.txt")[:, 0]
        chosen = after_valid(codes, SKIP, COUNT)
        start = first_valid(codes)
        bad = int(after_valid(codes, 0, SKIP + COUNT, codes.bad_thermometer).sum())
        # a pair of samples per rise: a rise counts once
        unstable = int(after_valid(codes, 0, SKIP + COUNT, np.repeat(codes.unstable, 2))[0::2].sum())

        # pins to decisions by the clock edges, and the pins against the held codes
        index = pin_samples(decisions, codes.times)[start:start + SKIP + COUNT]
        if index.min() < 0 or index.max() >= len(decisions.codes):
            raise RecordError("a pin sample after valid maps to no decision in the record")
        pin_errors = int((codes.codes[start:start + SKIP + COUNT] != decisions.codes[index]).sum())

        # release, the model's own loop from it, and the replay
        block, release = decisions.release()
        local = index - 2 * block
        if local.min() < 0:
            raise RecordError("a sample after valid lies before int_rst's release")
        blocks = len(decisions.b_times) - block
        held = decisions.codes[2 * block:]
        model_codes, _ = run_from(loop, blocks, release, dc=DC_FS, rc_scale=rc_scale)
        model_mean = float(model_codes[local[SKIP:]].mean())
        measured_y = decisions.summer[block:].ravel() / SUMMER_V
        result = replay(loop, release, held, measured_y, DC_FS, rc_scale, local)
        first = result.residual[:FIRST]
        after_release = decisions.b_times >= decisions.release_at
        illegal = int(decisions.illegal[np.repeat(after_release, 2)].sum())
        band = MISMATCH_BAND if os.environ.get("SIGNOFF_SEED") else DECISION_BAND
        errors, judged = decision_errors(decisions, band, since=decisions.release_at)
        disagree = code_disagreements(held, measured_y, CODE_BAND)
        gains = forcing_dc_gains(loop, rc_scale)
        wrong, checked = select_errors(folder / "dacs.txt", decisions, vdd)
        weights, constants, weight_fit_left = block_weights(decisions, folder / "decisions.txt", loop, DC_FS, rc_scale)
        # the integrators' DAC charge over the first 64 samples after valid and over the last 128
        block_span = 2 * TS
        first_shares = dac_shares(decisions, folder / "decisions.txt", loop, DC_FS, rc_scale, codes.valid_at,
                                  codes.valid_at + FIRST / 2 * block_span)
        last_shares = dac_shares(decisions, folder / "decisions.txt", loop, DC_FS, rc_scale,
                                 decisions.b_times[-1] - 64 * block_span, decisions.b_times[-1] + 1e-12)
        edges = np.sort(np.concatenate([decisions.b_times, decisions.t_times]))
        converting = edges[edges > decisions.release_at]
        misses, longest = guide_misses(points, converting)
        windows = steps_in(points, [(edge - 0.05e-9, edge + GUIDE_SPAN) for edge in converting])
        phases = steps_in(points, [(0.0, PD_FALL), (PD_FALL, decisions.release_at),
                                   (decisions.release_at, points[-1] + 1e-12)])
    except RecordError as error:
        sys.exit(f"loop: {error}")
    mean = float(chosen.mean())
    print(f"pd_ua = {abs(measured['pd_current']) * 1e6 + sequencer_pd:.4f}")
    print(f"pd_analog_ua = {abs(measured['pd_current']) * 1e6:.4f}")
    print(f"pd_sequencer_ua = {sequencer_pd:.4f}")
    print(f"pd_step_longest_ps = {pd_step * 1e12:.2f}")
    print(f"wake_us = {(codes.valid_at - PD_FALL) * 1e6:.4f}")
    print(f"mean_err_pct = {abs(mean - model_mean) * 100:.4f}")
    print(f"power_mw = {abs(measured['run_current']) * vdd * 1e3:.4f}")
    print(f"mean_code = {mean:.5f}")
    print(f"model_mean_code = {model_mean:.5f}")
    print(f"rc_trim_code = {code}")
    print(f"rc_trim_searched = {searched}")
    print(f"rc_scale = {rc_scale:.5f}")
    print(f"r_ratio = {r_ratio:.5f}")
    print(f"c_ratio = {c_ratio:.5f}")
    print(f"release_us = {decisions.release_at * 1e6:.5f}")
    print(f"release_phase_ts = {release.phase:.4f}")
    print(f"replay_rms_lsb = {float(np.sqrt(np.mean(result.residual ** 2))):.4f}")
    print(f"replay_max_lsb = {float(np.abs(result.residual).max()):.4f}")
    print(f"replay_first64_max_lsb = {float(np.abs(first).max()):.4f}")
    print(f"replay_raw_max_lsb = {float(np.abs(result.raw).max()):.4f}")
    print(f"forcing_x1_per_ts = {abs(result.forcing[0]):.6f}")
    print(f"forcing_x2_per_ts = {abs(result.forcing[1]):.6f}")
    print(f"forcing_mean_pct = {abs(gains[0] * result.forcing[0] + gains[1] * result.forcing[1]) * 100:.4f}")
    print(f"release_state_error_lsb = {float(np.hypot(*result.start)):.4f}")
    for name, share in weights.items():
        print(f"dac_{name}_err_pct = {share * 100:.3f}")
    for label, shares in (("first", first_shares), ("last", last_shares)):
        print(f"dac_int1_share_{label}_pct = {shares[0] * 100:.2f}")
        print(f"dac_int2_share_{label}_pct = {shares[1] * 100:.2f}")
    print(f"int1_input_err_per_ts = {constants[0]:.5f}")
    print(f"int2_input_err_per_ts = {constants[1]:.5f}")
    print(f"block_fit_left_lsb = {weight_fit_left:.4f}")
    print(f"code_disagreements = {disagree}")
    print(f"decision_errors = {errors}")
    print(f"decisions_judged = {judged}")
    print(f"decision_band_mv = {band * 1e3:.1f}")
    print(f"held_thermometer_errors = {illegal}")
    print(f"guide_misses = {misses}")
    print(f"guide_longest_ps = {longest * 1e12:.2f}")
    print(f"pin_code_errors = {pin_errors}")
    print(f"dac_select_errors = {wrong}")
    print(f"dac_windows_checked = {checked}")
    print(f"vref_ua = {abs(measured['vref_run']) * 1e6:.4f}")
    print(f"unstable_dclk_edges = {unstable}")
    print(f"thermometer_errors = {bad}")
    print(f"run_after_valid_us = {(measured['end_time'] - codes.valid_at) * 1e6:.4f}")
    print(f"steps_power_down = {phases[0]}")
    print(f"steps_wake = {phases[1]}")
    print(f"steps_converting = {phases[2]}")
    print(f"steps_per_block = {phases[2] / max(len(converting) / 2, 1):.1f}")
    print(f"steps_per_guide_window = {float(np.mean(windows)):.1f}")
    print(f"ms_per_step = {measured['sim_s'] / len(points) * 1e3:.2f}")
    print(f"sim_s = {measured['sim_s']:.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    main()
