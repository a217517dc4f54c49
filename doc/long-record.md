# Long record: the loop on a tone

`make record` runs the loop bench's deck with its DC input swapped for a -3 dBFS tone at 507.8 kHz (bin 13
of 2,048 samples at 80 MS/s), for 2,048 samples after the 64 that follow valid, and compares the record's
SNDR in the 2 MHz band with the ideal model's on the same record length, tone and R*C
(benches/loop_record.py through benches/record.toml). It takes hours at one thread, so it runs outside CI.
The same checks as the loop bench's judge the run's numerics: every comparator decision against the sign of
its own preamplifier input beyond 7.5 mV, and the step within 0.3 ns of every comparator clock edge after
int_rst's release.

## Run of 2026-12-22, tt

`signoff sim benches/record.toml loop_record --corner tt`, started at 01:07 on the blocks of commit 02485ae
(before the drawn mirrors of 77625d4 and int1's plates of a7bb0c2), beside other runs on the machine: 13,241 s
of ngspice, 415,820 time points (31.8 ms a point).

| figure | value |
|---|---|
| transistor record, SNDR | 44.55 dB |
| ideal model, same record length, tone and R*C (0.978) | 57.72 dB |
| rc_trim code (rcmon search) | 15 |
| decisions against their own input, of 4,164 judged | 29 |
| clock edges after the release with a step over 10.2 ps within 0.3 ns | 2,146 of 2,146 (longest 84 ps) |

The run fails its own numerical checks: the step guide did not hold the steps anywhere in this run (the
longest step near each edge was about 36 ps, median over the record), and 29 decisions went against their own
input. A latch that regenerates with a time constant of 10 to 15 ps can be reversed by such steps, so the
44.55 dB is not a figure of the circuit, and the comparison with the model is still to be made. Why the guide
did not engage here, when the loop bench's CI runs of 2026-12-21 held it at every edge (loop_step_guide 0),
is not traced yet; the deck differs from the loop bench's only in its two input sources and its length.
