"""Figures of the mux bench from its waveforms."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, average, channels_within, column, figure, gap_spans, load_table,  # noqa: E402
                     lowest_between, settle_errors, worst_magnitude)

# Sampling edges of the select sequence in the deck, with the channel taken and its tap voltage.
TAPS = {0: 4.0, 1: 0.0, 2: 3.5, 3: 0.5}
SETTLED = [(64.5e-6, 0), (67.5e-6, 1), (70.5e-6, 0), (73.5e-6, 2), (76.5e-6, 3), (79.5e-6, 1), (84.5e-6, 0)]
FIRST_SELECT = 64.5e-6
QUIET = (90e-6, 95.5e-6)
SETTLE_TIME = 2e-6
SETTLE_LIMIT = 1e-3


def measure(path):
    table = load_table(path)
    time = column(table, "time")
    out = column(table, "out")

    # Settling of each select that dwells long enough
    errors = settle_errors(time, out, [(edge, channel, TAPS[channel]) for edge, channel in SETTLED], SETTLE_TIME)
    for (edge, channel), (_, error) in zip(SETTLED, errors):
        print(f"select of channel {channel} at {edge * 1e6:.1f} us: error {error * 1e3:+.4f} mV", file=sys.stderr)

    # Gate voltages of all four channels, unselected ones included
    gates = {channel: column(table, f"xmux.xch{channel}.xswitch.g-xmux.xch{channel}.xswitch.s") for channel in TAPS}
    spans = gap_spans(time, gates, start=FIRST_SELECT - 0.5e-6)
    if not spans:
        raise MeasureError("no channel turned on after another")
    gap = min(span[0] for span in spans)

    # Lowest OUT between the two edges of each select's gap
    lowest = []
    for span_gap, first, second, channel in sorted(spans, key=lambda span: span[1]):
        lowest.append(lowest_between(time, out, first, second))
        print(f"gap before channel {channel}, {first * 1e6:.3f} to {second * 1e6:.3f} us: {span_gap * 1e9:.1f} ns, "
              f"lowest OUT {lowest[-1]:+.4f} V", file=sys.stderr)

    # Static current per channel in the quiet window
    shared = abs(average(time, column(table, "i(vih)"), *QUIET))
    own = [abs(average(time, column(table, f"i(vic{channel})"), *QUIET)) for channel in TAPS]
    print("VDDH_CH currents (uA): " + " ".join(f"{value * 1e6:.4f}" for value in own) + f", shared {shared * 1e6:.4f}", file=sys.stderr)

    return [figure("channels_ok", channels_within(errors, SETTLE_LIMIT, list(TAPS))),
            figure("settle_error_mv", abs(worst_magnitude([error for _, error in errors])) * 1e3),
            figure("bbm_gap_ns", gap * 1e9),
            figure("out_gap_min_v", min(lowest)),
            figure("idd_channel_ua", (max(own) + shared / 4) * 1e6)]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = measure(os.path.join(folder, "mux.txt"))
    except MeasureError as error:
        print(f"mux_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
