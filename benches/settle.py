"""Post script of the startup bench: settling time of every bias net after a supply ramp.

Reads startup_fast.txt and startup_slow.txt (wrdata, wr_singlescale and wr_vecnames: time, v(vdd), then
the bias nets) from $SIGNOFF_DIR. For each ramp, the ramp ends when v(vdd) first comes within 0.1% of its
final value; a net has settled once it stays within 1% of its final value (the last sample) to the end of
the run. Prints t_settle_fast_us, t_settle_slow_us and t_settle_us, the later of the two.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
from huedisc import wave  # noqa: E402

FILES = {"fast": "startup_fast.txt", "slow": "startup_slow.txt"}
BAND = 0.01
RAMP_BAND = 0.001
# A net still moving by more than a tenth of the band over the last TAIL of the run has no final value yet.
TAIL = 2e-6


def read_table(path):
    """(names, {name: [values]}): time, v(vdd), then the bias nets."""
    names, columns = wave.read_table(path, min_rows=10)
    if len(names) < 3:
        raise ValueError(f"{path}: expected a header of time, v(vdd) and the bias nets, got {names}")
    return names, columns


def ramp_end(times, supply):
    final = supply[-1]
    if final <= 0:
        raise ValueError("the supply never rises")
    for t, v in zip(times, supply):
        if v >= final * (1 - RAMP_BAND):
            return t
    raise ValueError("the supply never reaches its final value")


def settle_time(times, values, t_start):
    """Time after t_start from which values stay within BAND of the last one."""
    final = values[-1]
    if abs(final) < 0.05:
        raise ValueError(f"final value {final:.4g} V is no bias level")
    band = BAND * abs(final)
    t_end = times[-1]
    for i in range(len(times) - 1, -1, -1):
        t, v = times[i], values[i]
        if t >= t_end - TAIL and abs(v - final) > band / 10:
            raise ValueError(f"still moving {abs(v - final) * 1e3:.3g} mV in the run's last {TAIL * 1e6:g} us")
        if abs(v - final) > band:
            return max(times[i + 1] - t_start, 0.0)
        if t <= t_start:
            return 0.0
    return 0.0


def settle(path):
    """(latest settling time in s, its net) over every bias net in one file."""
    names, columns = read_table(path)
    times = columns[names[0]]
    start = ramp_end(times, columns[names[1]])
    worst, worst_net = -1.0, None
    for name in names[2:]:
        try:
            t = settle_time(times, columns[name], start)
        except ValueError as error:
            raise ValueError(f"{path}: {name}: {error}") from None
        if t > worst:
            worst, worst_net = t, name
    return worst, worst_net


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("settle.py: SIGNOFF_DIR must be set (it runs as the startup bench's post)")
    try:
        results = {ramp: settle(os.path.join(folder, name)) for ramp, name in FILES.items()}
    except (OSError, ValueError) as error:
        sys.exit(f"settle.py: {error}")
    for ramp, (t, net) in results.items():
        print(f"{ramp} ramp: slowest net {net}")
        print(f"t_settle_{ramp}_us = {t * 1e6:.4f}")
    print(f"t_settle_us = {max(t for t, _ in results.values()) * 1e6:.4f}")


if __name__ == "__main__":
    main()
