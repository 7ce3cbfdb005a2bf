"""Record bench: on-resistance at fine steps of the input"""

import os
import sys
import time

import numpy as np

from . import ron, spice
from .bench import HOLD_CODE, BenchError, Corner, on_resistance, say

STEP = 0.02


def main():
    started = time.time()
    try:
        corner = Corner(os.environ)
        say(f"corner {corner.name} at {corner.temp:g} C, hold code {HOLD_CODE}, input step {STEP} V")
        on = on_resistance(corner, HOLD_CODE, STEP)
        figures = {"vgs_hold_v": on["vgs_hold"],
                   "vgs_min_v": float(on["vgs"].min()), "vgs_max_v": float(on["vgs"].max()),
                   "ron_max_ohm": float(on["model"].max()), "ron_ratio": ron.flatness(on["model"]),
                   "transistor_ron_max_ohm": float(on["channel"].max()),
                   "transistor_ron_ratio": ron.flatness(on["channel"]),
                   "ron_error_pct": float(np.max(np.abs(on["model"] / on["channel"] - 1)) * 100)}
    except (BenchError, spice.SimulationError, ron.FitError, ValueError) as error:
        say(str(error))
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    say(f"finished in {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
