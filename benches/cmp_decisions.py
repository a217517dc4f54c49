"""Every decision of the comparator bench against the sign of its own preamplifier input.

Reads decisions.txt (time, ck, the two comparators' preamplifier inputs, q1, q0) that benches/cmp.sp
writes in $SIGNOFF_DIR, and prints decision_errors and decisions_judged. Inputs within 5 mV are not
judged: that is the nominal comparator's own offset plus margin, and the bench's levels keep every
input at least 10 mV away.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from goava.records import RecordError, read_columns  # noqa: E402
from goava.replay import clocked, count_errors  # noqa: E402

BAND = 5e-3
READ_AFTER = 4e-9    # the hold latch shuts 2.5 ns after ck rises; ck stays high 5 ns
EXPECTED = 25


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        time, ck, in1, in0, q1, q0 = read_columns(folder / "decisions.txt", 6, minimum_rows=100).T
    except RecordError as error:
        sys.exit(f"cmp_decisions: {error}")
    errors, judged = 0, 0
    for inputs, held in ((in1, q1), (in0, q0)):
        edges, sampled, outputs = clocked(time, ck, inputs, held, vdd, READ_AFTER)
        if len(edges) < EXPECTED:
            sys.exit(f"cmp_decisions: {len(edges)} clock edges with a read, expected {EXPECTED}")
        wrong, counted = count_errors(sampled, outputs, vdd, BAND)
        errors, judged = errors + wrong, judged + counted
    print(f"decision_errors = {errors}")
    print(f"decisions_judged = {judged}")


if __name__ == "__main__":
    main()
