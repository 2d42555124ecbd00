"""cocotb tests of the self-test sequencer built with narrow counters."""

import cocotb

from huedisc.lfsr import injected_slots

from channel_hits import model_hits
from selftest_bench import WIDTH, check, expected_counts, frame, setup


@cocotb.test()
async def counters_saturate(dut):
    """Every count past the top stays at the top, and the others still count."""
    await setup(dut)
    top = (1 << WIDTH) - 1
    n, d, latency = 64, 40, 1
    injected = injected_slots(n)
    detected = [1] * (n + latency + 1 + d)
    run, counts, _ = await frame(dut, n, d, latency, detected)
    assert sum(injected) > top and d > top
    check(counts, {"events": top, "true": top, "missed": 0, "erroneous": top, "dark": top})
    check(counts, expected_counts(injected, detected, latency, n, d, WIDTH))


@cocotb.test()
async def model_run_saturates(dut):
    await setup(dut)
    n, d, latency = 64, 16, 1
    injected = injected_slots(n)
    detected = model_hits("ss_hot", injected, latency, d, seed=41)
    run, counts, _ = await frame(dut, n, d, latency, detected)
    check(counts, expected_counts(injected, detected, latency, n, d, WIDTH))
