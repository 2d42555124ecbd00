"""The channel's detections for the logic bench, from the error model."""

import functools
import pathlib

from huedisc import errormodel

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
FIGURES = pathlib.Path(__file__).resolve().parents[2] / "model" / "figures.json"


@functools.cache
def figures():
    return errormodel.load_figures(FIGURES)


def model_hits(corner, injected, latency, d, seed):
    """Seeded reads for the LFSR's frame `injected`, its L + 1 tail reads and d dark reads."""
    slots = list(injected) + [0] * (latency + 1 + d)
    stream = errormodel.hit_stream(figures()[corner], slots, seed)
    # The model reads at the channel's own latency. We move its reads by whole slots to the latency
    # under test, as the channel would show them at another sampling phase.
    move = latency - figures()[corner]["latency"]
    if move > 0:
        stream = [0] * move + stream[:-move]
    elif move < 0:
        stream = stream[-move:] + [0] * -move
    return stream
