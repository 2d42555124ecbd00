"""cocotb tests of the self-test sequencer at its full counter width."""

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from huedisc.lfsr import injected_slots

from channel_hits import CORNERS, model_hits
from selftest_bench import (ENTRY_CYCLES, SLOT_PS, WIDTH, begin, check, decode, drive_hits, expected_counts,
                            finish, frame, hits_at, now, read_counts, setup)


# ---------------------------------------------------------------------------------------------
# the LFSR, the level and the entry wait

@cocotb.test()
async def lfsr_sequence(dut):
    """The level over a 3000-slot frame follows lfsr.py slot for slot (checked inside frame())."""
    await setup(dut)
    n, d, latency = 3000, 16, 1
    run, counts, injected = await frame(dut, n, d, latency, [0] * (n + latency + 1 + d))
    assert injected[:16] == [1, 0, 0, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0, 1, 1, 0]
    check(counts, {"events": sum(injected), "true": 0, "missed": sum(injected), "erroneous": 0, "dark": 0})


@cocotb.test()
async def entry_wait(dut):
    """test_en rises on the start edge; the first level rises half a slot before slot 0, 1024 cycles on."""
    await setup(dut)
    run = await begin(dut, 4, 2, 1)
    await finish(run)
    rise = [t for t, v in run.test_en_edges if v == 1]
    fall = [t for t, v in run.test_en_edges if v == 0]
    assert rise and rise[0] == run.t_start, f"test_en rose at {rise}, start edge at {run.t_start}"
    first_level = [t for t, v in run.level_edges if v == 1][0]
    assert first_level - run.t_start == ENTRY_CYCLES * SLOT_PS - SLOT_PS // 2, \
        f"first level {first_level - run.t_start} ps after the start edge"
    assert fall and fall[0] == run.t_slot(run.reads), f"test_en fell at {fall}, run ends at {run.t_slot(run.reads)}"
    assert not run.errors, run.errors


@cocotb.test()
async def level_on_falling_edges(dut):
    """Over a model run the level changes only on falling edges and stays high across adjacent events."""
    await setup(dut)
    n, d, latency = 500, 8, 1
    injected = injected_slots(n)
    run, counts, _ = await frame(dut, n, d, latency, model_hits("tt", injected, latency, d, seed=3))
    rises = sum(1 for t, v in run.level_edges if v == 1)
    runs = sum(1 for k, bit in enumerate(injected) if bit and (k == 0 or not injected[k - 1]))
    assert rises == runs, f"{rises} level rises for {runs} runs of occupied slots"


# ---------------------------------------------------------------------------------------------
# directed counting cases (slot 0 isolated, 13-14 a pair, 47-49 a triple)

@cocotb.test()
async def isolated_event(dut):
    await setup(dut)
    n, d, latency = 4, 2, 1
    run, counts, injected = await frame(dut, n, d, latency, hits_at(n + latency + 1 + d, [1]))
    assert injected == [1, 0, 0, 0]
    check(counts, {"events": 1, "true": 1, "missed": 0, "erroneous": 0, "dark": 0})
    check(counts, expected_counts(injected, hits_at(n + latency + 1 + d, [1]), latency, n, d))


@cocotb.test()
async def detection_at_latency_and_one_more(dut):
    """An isolated event read at L or at L + 1 is true; at L - 1 or L + 2 it is missed and the read erroneous."""
    await setup(dut)
    n, d, latency = 4, 2, 1
    reads = n + latency + 1 + d
    cases = {1: (1, 0, 0), 2: (1, 0, 0), 0: (0, 1, 1), 3: (0, 1, 1)}
    for read, (true, missed, erroneous) in cases.items():
        detected = hits_at(reads, [read])
        run, counts, injected = await frame(dut, n, d, latency, detected)
        check(counts, {"events": 1, "true": true, "missed": missed, "erroneous": erroneous, "dark": 0})
        check(counts, expected_counts(injected, detected, latency, n, d))


@cocotb.test()
async def pair(dut):
    """Slots 13 and 14: two reads in the window match both; one read at 15 matches the older only."""
    await setup(dut)
    n, d, latency = 16, 2, 1
    reads = n + latency + 1 + d
    for slots, want in (([14, 15], (2, 0, 0)), ([15], (1, 1, 0)), ([15, 16], (2, 0, 0)), ([14, 16], (2, 0, 0)),
                        ([16], (1, 1, 0)), ([16, 17], (1, 1, 1))):
        detected = hits_at(reads, [1] + slots)
        run, counts, injected = await frame(dut, n, d, latency, detected)
        assert injected[13:15] == [1, 1] and injected[12] == 0 and injected[15] == 0
        true, missed, erroneous = want
        events = sum(injected)
        other = events - 2
        check(counts, {"events": events, "true": true + 1, "missed": missed + other - 1, "erroneous": erroneous,
                       "dark": 0})
        check(counts, expected_counts(injected, detected, latency, n, d))


@cocotb.test()
async def triple(dut):
    """Slots 47-49: reads at 49 and 50 leave the youngest missed; reads at 48-50 match all three."""
    await setup(dut)
    n, d, latency = 52, 2, 1
    reads = n + latency + 1 + d
    injected = injected_slots(n)
    assert injected[46:51] == [0, 1, 1, 1, 0]
    for slots, (true, missed, erroneous) in (([48, 49, 50], (3, 0, 0)), ([49, 50], (2, 1, 0)),
                                             ([50, 51], (2, 1, 0)), ([46, 48], (1, 2, 1))):
        detected = hits_at(reads, slots)
        run, counts, _ = await frame(dut, n, d, latency, detected)
        others = sum(injected) - 3
        check(counts, {"events": sum(injected), "true": true, "missed": missed + others,
                       "erroneous": erroneous, "dark": 0})
        check(counts, expected_counts(injected, detected, latency, n, d))


@cocotb.test()
async def runs_at_frame_ends(dut):
    """A frame that starts on an event and ends inside a run: the L + 1 reads after the frame count."""
    await setup(dut)
    for n, latency in ((14, 1), (48, 2), (49, 1), (56, 3)):
        d = 3
        reads = n + latency + 1 + d
        injected = injected_slots(n)
        assert injected[0] == 1 and injected[-1] == 1
        detected = [0] * reads
        for k, bit in enumerate(injected):
            if bit:
                detected[k + latency + (k % 2)] = 1
        run, counts, _ = await frame(dut, n, d, latency, detected)
        check(counts, expected_counts(injected, detected, latency, n, d))
        assert counts["true"] + counts["missed"] == counts["events"]


@cocotb.test()
async def unmatched_detection(dut):
    """Reads with no event in their window are erroneous, also in the first L reads and the tail."""
    await setup(dut)
    n, d, latency = 12, 2, 1
    reads = n + latency + 1 + d
    injected = injected_slots(n)
    detected = [1 if bit else 0 for bit in [0] * latency + injected] + [0] * (reads - n - latency)
    detected[0] = 1
    detected[4] = 1
    detected[n + latency] = 1
    run, counts, _ = await frame(dut, n, d, latency, detected)
    check(counts, {"events": sum(injected), "true": sum(injected), "missed": 0, "erroneous": 3, "dark": 0})
    check(counts, expected_counts(injected, detected, latency, n, d))


@cocotb.test()
async def dark_counts(dut):
    """Hits in the dark frame count as dark; hits during the entry wait and after the run are ignored."""
    await setup(dut)
    n, d, latency = 8, 20, 1
    injected = injected_slots(n)
    detected = [0] * latency + injected + [0] * (1 + d)
    for k in (0, 3, 4, 5, 19):
        detected[n + latency + 1 + k] = 1
    entry = [1, 0, 1, 1, 0, 1, 1, 1]
    run, counts, _ = await frame(dut, n, d, latency, detected, entry_hits=entry, after_hits=[1, 1, 1, 1])
    check(counts, {"events": sum(injected), "true": sum(injected), "missed": 0, "erroneous": 0, "dark": 5})
    check(counts, expected_counts(injected, detected, latency, n, d))


@cocotb.test()
async def zero_length_frames(dut):
    """N = 0 gives a run of L + 1 reads and the dark frame; D = 0 ends after the tail."""
    await setup(dut)
    run, counts, _ = await frame(dut, 0, 5, 1, [1, 0, 1, 1, 0, 1, 1])
    check(counts, {"events": 0, "true": 0, "missed": 0, "erroneous": 1, "dark": 4})
    injected = injected_slots(6)
    detected = [0] + injected + [0]
    run, counts, _ = await frame(dut, 6, 0, 1, detected)
    check(counts, {"events": sum(injected), "true": sum(injected), "missed": 0, "erroneous": 0, "dark": 0})


# ---------------------------------------------------------------------------------------------
# model runs: the error model's hits for the LFSR's pattern, every corner, L = 1 and L = 2

async def model_run(dut, corner, latency, n=4000, d=1000, seed=1):
    injected = injected_slots(n)
    detected = model_hits(corner, injected, latency, d, seed)
    run, counts, _ = await frame(dut, n, d, latency, detected)
    want = expected_counts(injected, detected, latency, n, d)
    dut._log.info("%s, L = %d: %s", corner, latency, counts)
    check(counts, want)


@cocotb.test()
async def model_corners_latency_1(dut):
    await setup(dut)
    for number, corner in enumerate(CORNERS):
        await model_run(dut, corner, 1, seed=11 + number)


@cocotb.test()
async def model_corners_latency_2(dut):
    await setup(dut)
    for number, corner in enumerate(CORNERS):
        await model_run(dut, corner, 2, seed=21 + number)


@cocotb.test()
async def model_latency_0_and_3(dut):
    await setup(dut)
    await model_run(dut, "tt", 0, n=1500, d=200, seed=31)
    await model_run(dut, "tt", 3, n=1500, d=200, seed=32)


@cocotb.test()
async def full_length_frames(dut):
    """N = D = 65535 with hit high in every read: every event matched, the rest erroneous, D dark."""
    await setup(dut)
    n = d = 65535
    latency = 1
    detected = [1] * (n + latency + 1 + d)
    run, counts, injected = await frame(dut, n, d, latency, detected)
    assert sum(injected) == 32768
    check(counts, {"events": 32768, "true": 32768, "missed": 0, "erroneous": n + latency + 1 - 32768,
                   "dark": 65535})
    check(counts, expected_counts(injected, detected, latency, n, d))


# ---------------------------------------------------------------------------------------------
# read-out, reset

@cocotb.test()
async def readout_rotates(dut):
    """The chain reads the same twice over, and sout holds while shift is low."""
    await setup(dut)
    n, d, latency = 64, 16, 1
    injected = injected_slots(n)
    detected = model_hits("tt", injected, latency, d, seed=5)
    run, counts, _ = await frame(dut, n, d, latency, detected)
    again = await read_counts(dut, rounds=2)
    assert again == [counts, counts], f"{again} after {counts}"
    held = int(dut.sout.value)
    for _ in range(10):
        await RisingEdge(dut.clk)
        assert int(dut.sout.value) == held and int(dut.done.value) == 1


@cocotb.test()
async def shift_held_through_done(dut):
    """With shift high from the start edge on, the counts leave from the first edge after done.

    The last read of a run is counted on that edge, so each case puts a hit in it (a dark hit, and
    with D = 0 the late match of the frame's last event).
    """
    await setup(dut)
    for n, d, latency in ((12, 3, 1), (14, 0, 1), (48, 2, 2)):
        reads = n + latency + 1 + d
        injected = injected_slots(n)
        detected = [0] * reads
        for k, bit in enumerate(injected):
            if bit:
                detected[k + latency + (k % 2)] = 1
        detected[-1] = 1
        run = await begin(dut, n, d, latency)
        dut.shift.value = 1
        hits = cocotb.start_soon(drive_hits(run, detected))
        await RisingEdge(dut.done)
        assert now() == run.t_slot(reads), f"done rose {now() - run.t_start} ps after the start edge"
        bits = []
        for _ in range(5 * WIDTH):
            await FallingEdge(dut.clk)
            bits.append(int(dut.sout.value))
        dut.shift.value = 0
        await hits
        for watcher in run.watchers:
            watcher.cancel()
        assert not run.errors, run.errors
        check(decode(bits), expected_counts(injected, detected, latency, n, d))


@cocotb.test()
async def reset_mid_frame(dut):
    """rst_n clears every output at once, mid-frame; the release is taken on the second rising edge."""
    await setup(dut)
    run = await begin(dut, 200, 20, 1)
    await Timer(run.t_slot(37) - now() + 1300, unit="ps")
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    for name in ("test_en", "inj_level", "sout", "done"):
        assert getattr(dut, name).value == 0, f"{name} = {getattr(dut, name).value} just after rst_n fell"
    await Timer(7_100, unit="ps")
    dut.rst_n.value = 1
    dut.start.value = 1
    await RisingEdge(dut.clk)
    await Timer(1, unit="ps")
    assert dut.test_en.value == 0, "a start taken on the first edge after release"
    await FallingEdge(dut.clk)
    dut.start.value = 0
    for _ in range(20):
        await RisingEdge(dut.clk)
        assert dut.test_en.value == 0 and dut.done.value == 0, "a run without a start after reset"

    n, d, latency = 64, 16, 1
    injected = injected_slots(n)
    detected = model_hits("tt", injected, latency, d, seed=7)
    run, counts, _ = await frame(dut, n, d, latency, detected)
    check(counts, expected_counts(injected, detected, latency, n, d))


@cocotb.test()
async def restart_from_done(dut):
    """A second start after done clears the counts and runs again."""
    await setup(dut)
    n, d, latency = 64, 16, 2
    injected = injected_slots(n)
    first = model_hits("ss_hot", injected, latency, d, seed=8)
    second = model_hits("ff_cold", injected, latency, d, seed=9)
    _, counts, _ = await frame(dut, n, d, latency, first)
    check(counts, expected_counts(injected, first, latency, n, d))
    _, counts, _ = await frame(dut, n, d, latency, second)
    check(counts, expected_counts(injected, second, latency, n, d))
