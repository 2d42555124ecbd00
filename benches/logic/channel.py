"""The channel's detections for the logic bench, by a seeded stand-in rule."""

import random

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# stand-in figures per corner: a detection at L + 1 instead of L, a missed event, a doubled one,
# and a dark hit per empty slot
STAND_IN = {
    "tt": (0.05, 0.02, 0.02, 0.005),
    "ss_hot": (0.10, 0.05, 0.03, 0.01),
    "ss_cold": (0.08, 0.03, 0.05, 0.01),
    "ff_cold": (0.04, 0.02, 0.06, 0.02),
}


def model_hits(corner, injected, latency, d, seed):
    """Seeded hits for the LFSR's pattern `injected`, then d dark reads."""
    late, missed, doubled, dark = STAND_IN[corner]
    draw = random.Random(seed)
    n = len(injected)
    reads = [0] * (n + latency + 1 + d)
    for k, bit in enumerate(injected):
        if bit and draw.random() >= missed:
            at = k + latency + (draw.random() < late)
            reads[at] = 1
            if draw.random() < doubled and at + 1 < len(reads):
                reads[at + 1] = 1
    for k in range(len(reads)):
        if draw.random() < dark:
            reads[k] = 1
    return reads
