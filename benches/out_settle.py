"""The settling time of a step on OUT, shared by the post scripts of the settle and mute
benches."""
import sys

import numpy as np


def settle_time(t, v, edge, stop, final, lsb, bench):
    """Time in ns from EDGE to the last exit of V from +-0.5 LSB of FINAL before STOP; exits
    where the output is still outside at STOP."""
    span = (t > edge) & (t <= stop)
    outside = np.nonzero(np.abs(v[span] - final) > 0.5 * lsb)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    ts = t[span]
    if last + 1 >= len(ts):
        sys.exit(f"{bench}: the output never came within 0.5 LSB before the next edge")
    return (ts[last + 1] - edge) * 1e9
