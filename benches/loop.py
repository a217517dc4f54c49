"""Loop bench: the whole macro on transistors, with the wake-up sequencer co-simulated in Icarus.

pd is high for the first 0.3 us with clk running (power-down current), then falls; the bench waits for valid
and records the codes at dclk's rises while a 0.25 FS DC input is applied. The mean of 256 samples after the
first 64 that follow valid is compared with the model's mean for the same input and the same start from
reset. Figures: pd_ua, wake_us, mean_err_pct, power_mw, and the project's own checks (D2, D4, D5, D11).
The co-simulated sequencer draws no supply current, so pd_ua must take the routed sequencer's power-down
current as well once its transistor netlist exists.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from goava.codes import after_valid, crossings, first_valid, read_record, sample  # noqa: E402
from goava.records import RecordError, read_columns  # noqa: E402
from model.derive import TRIM_AIM, derive  # noqa: E402
from model.loop import predicted_mean  # noqa: E402
from run_decks import ngspice  # noqa: E402

DC_FS = 0.25
FULL_SCALE_V = 0.5
INPUT_CM = 0.35
PD_FALL = 300e-9
STOP = 6.4e-6
SKIP, COUNT, FIRST = 64, 256, 32
LEVELS = ["int1.sp", "int2.sp", "quant.sp", "core.sp", "goava.sp"]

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

* rc_trim pins: no array yet, held at the middle code
vt4 t4 0 {{vdd}}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xdut vdd 0 inp inn vref clk pd t4 t3 t2 t1 t0 db1 db0 dt1 dt0 dclk valid goava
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

* XSPICE lowers trtol to 1 unless told; bypass skips devices whose terminals did not move
.options method=gear reltol=1e-3 xtrtol=7 bypass=1 klu
.save v(dclk) v(db1) v(db0) v(dt1) v(dt0) v(valid) v(xdut.int_rst) v(xdut.ready)
.save v(xdut.qb1) v(xdut.qb0) v(xdut.qt1) v(xdut.qt0) v(xdut.wb) v(xdut.wt)
.save v(xdut.selab) v(xdut.selbb) v(xdut.selat) v(xdut.selbt) i(vdd) i(vref) i(vclk)

.control
tran 0.1n {stop}
meas tran pd_current avg i(vdd) from=150n to={pd_fall}
meas tran vref_pd avg i(vref) from=150n to={pd_fall}
meas tran valid_at when v(valid)={half} rise=1
meas tran release_at when v(xdut.int_rst)={half} fall=1
let from_valid = valid_at
meas tran run_current avg i(vdd) from=$&from_valid to={stop}
meas tran vref_run avg i(vref) from=$&from_valid to={stop}
set wr_singlescale
linearize v(dclk) v(db1) v(db0) v(dt1) v(dt0) v(valid)
wrdata pins.txt v(dclk) v(db1) v(db0) v(dt1) v(dt0) v(valid)
setplot tran1
linearize v(xdut.wb) v(xdut.wt) v(xdut.qb1) v(xdut.qb0) v(xdut.qt1) v(xdut.qt0) v(xdut.selab) v(xdut.selbb) v(xdut.selat) v(xdut.selbt)
wrdata dacs.txt v(xdut.wb) v(xdut.wt) v(xdut.qb1) v(xdut.qb0) v(xdut.qt1) v(xdut.qt0) v(xdut.selab) v(xdut.selbb) v(xdut.selat) v(xdut.selbt)
.endc
.end
"""

MEASURE = re.compile(r"(?m)^(\w+)\s+=\s+([-+.\deE]+)")


def run_ngspice(folder, vdd):
    levels = "\n".join(f".include {ROOT / 'blocks' / name}" for name in LEVELS)
    half = vdd / 2
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], levels=levels,
                       vdd=vdd, pd_fall=PD_FALL, pd_edge=PD_FALL + 100e-12, stop=STOP, half=half,
                       inp=INPUT_CM + DC_FS * FULL_SCALE_V / 2, inn=INPUT_CM - DC_FS * FULL_SCALE_V / 2)
    (folder / "loop.sp").write_text(deck)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "wake_seq.vvp"), str(ROOT / "rtl" / "wake_seq.sv")],
                          capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"loop: iverilog failed: {done.stderr.strip()[:500]}")
    log = ngspice(folder, "loop", "loop")
    return {name: float(value) for name, value in MEASURE.findall(log)}


def dac_mismatches(path, vdd):
    """Periods in which a DAC's unit selects, read in the middle of its window, disagree with the held code."""
    data = read_columns(path, 11, minimum_rows=16)
    time = data[:, 0]
    wb, wt, qb1, qb0, qt1, qt0, sab, sbb, sat, sbt = data[:, 1:].T
    half = vdd / 2
    wrong, checked = 0, 0
    for window, q1, q0, sela, selb in ((wb, qb1, qb0, sab, sbb), (wt, qt1, qt0, sat, sbt)):
        opens, closes = crossings(time, window, half), crossings(time, window, half, rising=False)
        for start in opens:
            later = closes[closes > start]
            if not len(later):
                break
            middle = (start + later[0]) / 2
            code = int(np.interp(middle, time, q1) > half) + int(np.interp(middle, time, q0) > half) - 1
            units = (int(np.interp(middle, time, sela) > half), int(np.interp(middle, time, selb) > half))
            expected = {1: ((1, 1),), -1: ((0, 0),), 0: ((1, 0), (0, 1))}[code]
            wrong += units not in expected
            checked += 1
    if not checked:
        raise RecordError(f"{path}: no RZ window opened and closed, so no DAC select was checked")
    return wrong, checked


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    measured = run_ngspice(folder, vdd)
    for name in ("pd_current", "valid_at", "release_at", "run_current", "vref_run"):
        if name not in measured:
            sys.exit(f"loop: the measure {name} gave no value; see {folder}/loop.log")
    try:
        codes = sample(read_record(folder / "pins.txt", vdd), vdd)
        chosen = after_valid(codes, SKIP, COUNT)
        first = after_valid(codes, 0, FIRST)
        bad = int(after_valid(codes, 0, SKIP + COUNT, codes.bad_thermometer).sum())
        # a pair of samples per rise: a rise counts once
        unstable = int(after_valid(codes, 0, SKIP + COUNT, np.repeat(codes.unstable, 2))[0::2].sum())
        wrong, checked = dac_mismatches(folder / "dacs.txt", vdd)
    except RecordError as error:
        sys.exit(f"loop: {error}")
    # the model starts from the same release of int_rst: count the samples up to valid's first one
    released = int(np.searchsorted(codes.times, measured["release_at"]))
    lead = first_valid(codes) - 2 * released
    model_skip = lead + SKIP
    loop = derive()
    model_mean = predicted_mean(loop, DC_FS, skip=model_skip, count=COUNT, rc_scale=TRIM_AIM)
    model_first = predicted_mean(loop, DC_FS, skip=model_skip - SKIP, count=FIRST, rc_scale=TRIM_AIM)
    mean = float(chosen.mean())
    print(f"pd_ua = {abs(measured['pd_current']) * 1e6:.4f}")
    print(f"wake_us = {(codes.valid_at - PD_FALL) * 1e6:.4f}")
    print(f"mean_err_pct = {abs(mean - model_mean) * 100:.4f}")
    print(f"power_mw = {abs(measured['run_current']) * vdd * 1e3:.4f}")
    print(f"mean_code = {mean:.5f}")
    print(f"model_mean_code = {model_mean:.5f}")
    print(f"first32_err_pct = {abs(float(first.mean()) - model_first) * 100:.4f}")
    print(f"first32_vs_settled_pct = {abs(float(first.mean()) - mean) * 100:.4f}")
    print(f"dac_select_errors = {wrong}")
    print(f"dac_windows_checked = {checked}")
    print(f"vref_ua = {abs(measured['vref_run']) * 1e6:.4f}")
    print(f"unstable_dclk_edges = {unstable}")
    print(f"thermometer_errors = {bad}")
    print(f"release_to_valid_samples = {lead}")


if __name__ == "__main__":
    main()
