"""Small DC inputs in the ideal loop: the mean code against the input, from integrators released out of reset.

The loop filter's DC gain is finite (1/NTF(1) = 121.6 with the zero pair off DC), so while every code is 0
the quantizer input settles at u / NTF(1) and rings around it. Below about 0.0041 FS it never reaches the
0.5 LSB threshold and the output stays at 0. Prints deadband_err_pct, the error at 0.002 FS in % FS.
"""

from model.derive import TRIM_AIM, derive
from model.loop import simulate

INPUT_FS = 0.002
SKIP, COUNT = 96, 4096


def mean_error(loop, dc, rc_scale=TRIM_AIM):
    run = simulate(loop, (SKIP + COUNT) // 2 + 1, dc=dc, rc_scale=rc_scale)
    return float(run.codes[SKIP:SKIP + COUNT].mean()) - dc


def main():
    loop = derive()
    print(f"deadband_err_pct = {abs(mean_error(loop, INPUT_FS)) * 100:.4f}")


if __name__ == "__main__":
    main()
