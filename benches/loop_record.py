"""Long record: the loop bench's macro on a -3 dBFS tone near 500 kHz for 2,048 samples after valid, its
SNDR in the 2 MHz band against the model's on the same input, record length and R*C.

Too long for CI (hours of ngspice at one thread); `make record` runs it at tt and doc/long-record.md keeps
the result. The deck is the loop bench's own, with the DC sources swapped for the tone, so the step guide
and the decision checks are the same: a record with decision errors or guide misses gives no figure.
"""

import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import loop as bench  # noqa: E402
from goava.codes import after_valid, read_record, sample  # noqa: E402
from goava.records import RecordError, read_columns, rising_time  # noqa: E402
from goava.replay import INTERNAL, decision_errors, read_decisions  # noqa: E402
from goava.sndr import coherent_bin, sndr_db  # noqa: E402
from goava.trim import IN_PLACE  # noqa: E402
from model.derive import TRIM_FIXED, TRIM_STEP, derive  # noqa: E402
from model.loop import simulate  # noqa: E402

RATE, BAND = 80e6, 2e6
LEVEL_DBFS = -3.0
TONE_HZ = 500e3
SKIP, COUNT = 64, 2048
MODEL_SETTLE = 1024
AFTER_VALID = (SKIP + COUNT) / 2 * 25e-9 + 60e-9
SOURCE = re.compile(r"(?m)^(vinp inps 0|vinn inns 0) \S+$")


def tone():
    """The coherent bin nearest TONE_HZ in COUNT samples, its frequency, and the peak per input side in V."""
    index, frequency = coherent_bin(COUNT, RATE, TONE_HZ)
    return index, frequency, 10 ** (LEVEL_DBFS / 20) * bench.FULL_SCALE_V / 2


def tone_deck(text, frequency, peak):
    """The loop deck with its two DC input sources made antiphase sines about the input common mode."""
    found = SOURCE.findall(text)
    if len(found) != 2:
        raise RecordError(f"the loop deck has {len(found)} input sources where 2 were expected")
    lines = {"vinp inps 0": f"vinp inps 0 dc {bench.INPUT_CM} sin({bench.INPUT_CM} {peak} {frequency} 0 0 0)",
             "vinn inns 0": f"vinn inns 0 dc {bench.INPUT_CM} sin({bench.INPUT_CM} {peak} {frequency} 0 0 180)"}
    return SOURCE.sub(lambda match: lines[match.group(1)], text)


def model_sndr(rc_scale, cycles_per_sample, frequency):
    loop = derive()
    run = simulate(loop, (MODEL_SETTLE + COUNT) // 2, amplitude=10 ** (LEVEL_DBFS / 20),
                   cycles_per_sample=cycles_per_sample, rc_scale=rc_scale)
    return sndr_db(run.codes[MODEL_SETTLE:], RATE, frequency, BAND)


def main():
    started = time.monotonic()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    index, frequency, peak = tone()
    code, searched = bench.trim_code(folder, header, netlist)
    r_ratio, c_ratio = bench.rc_ratios(folder, header)
    rc_scale = r_ratio * c_ratio * (TRIM_FIXED + TRIM_STEP * code) * IN_PLACE
    try:
        text = tone_deck(bench.deck(header, netlist, vdd, code, AFTER_VALID), frequency, peak)
    except RecordError as error:
        sys.exit(f"loop_record: {error}")
    (folder / "loop.sp").write_text(text)
    done = bench.subprocess.run(["iverilog", "-g2012", "-o", str(folder / "wake_seq.vvp"),
                                 str(ROOT / "rtl" / "wake_seq.sv")], capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"loop_record: iverilog failed: {done.stderr.strip()[:500]}")
    simulated = time.monotonic()
    bench.ngspice(folder, "loop", "loop_record")
    simulated = time.monotonic() - simulated
    try:
        pins = read_record(folder / "pins.txt", vdd)
        codes = sample(pins, vdd)
        record = after_valid(codes, SKIP, COUNT)
        decisions = read_decisions(folder / "decisions.txt", vdd)
        points = rising_time(read_columns(folder / "decisions.txt", len(INTERNAL), minimum_rows=16),
                             "decisions.txt")[:, 0]
        errors, judged = decision_errors(decisions, bench.DECISION_BAND, since=decisions.release_at)
        edges = np.sort(np.concatenate([decisions.b_times, decisions.t_times]))
        misses, longest = bench.guide_misses(points, edges[edges > decisions.release_at])
        measured = sndr_db(record, RATE, frequency, BAND)
    except RecordError as error:
        sys.exit(f"loop_record: {error}")
    print(f"sndr_db = {measured:.2f}")
    print(f"model_sndr_db = {model_sndr(rc_scale, index / COUNT, frequency):.2f}")
    print(f"tone_hz = {frequency:.1f}")
    print(f"samples = {len(record)}")
    print(f"rc_trim_code = {code}")
    print(f"rc_trim_searched = {searched}")
    print(f"rc_scale = {rc_scale:.5f}")
    print(f"decision_errors = {errors}")
    print(f"decisions_judged = {judged}")
    print(f"guide_misses = {misses}")
    print(f"guide_longest_ps = {longest * 1e12:.2f}")
    print(f"steps = {len(points)}")
    print(f"ms_per_step = {simulated / len(points) * 1e3:.2f}")
    print(f"sim_s = {simulated:.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    main()
