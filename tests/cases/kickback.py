# ------------------------------------------------------------------
# kickback.py    kickback traces with set glitches
# ------------------------------------------------------------------

import numpy as np

HEADER = "time v(clk) v(src) v(vin_r) v(vin_c)"


def trace(glitches=(), floating=(), step=None, stop=120e-9, spacing=0.05e-9, level=0.9):
    """A trace at level with (time, height, width) glitches on vin_r and vin_c,
    and a (time, height) step on vin_c."""
    time = np.arange(0.0, stop + spacing / 2, spacing)
    clk = np.where(((time - 5e-9) % 10e-9 < 5e-9) & (time >= 5e-9), 1.8, 0.0)
    resistive = np.full_like(time, level)
    capacitive = np.full_like(time, level)
    for at, height, width in glitches:
        resistive += height * np.exp(-((time - at) / width) ** 2)
    for at, height, width in floating:
        capacitive += height * np.exp(-((time - at) / width) ** 2)
    if step is not None:
        capacitive += np.where(time >= step[0], step[1], 0.0)
    lines = [HEADER] + [f"{t:.6e} {c:.6f} {level:.6f} {r:.9f} {v:.9f}"
                        for t, c, r, v in zip(time, clk, resistive, capacitive)]
    return "\n".join(lines) + "\n"
