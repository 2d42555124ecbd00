"""The channel around rtl/selftest.sv, played by its cocotb tests."""

import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from huedisc.counting import count
from huedisc.lfsr import injected_slots

SLOT_PS = 5000
ENTRY_CYCLES = 1024
STROBE_PS = 200
HIT_DELAY_PS = 300
WIDTH = int(os.environ.get("SELFTEST_COUNT_WIDTH", "16"))
NAMES = ("events", "true", "missed", "erroneous", "dark")


def now():
    return get_sim_time("ps")


class Run:
    """One run of the sequencer: its start edge, its settings and what the bench saw of it."""

    def __init__(self, dut, n, d, latency):
        self.dut, self.n, self.d, self.latency = dut, n, d, latency
        self.t_start = None
        self.level_edges = []
        self.test_en_edges = []
        self.done_edges = []
        self.errors = []

    # slot k of the frame opens on the rising edge ENTRY_CYCLES + k cycles after the start edge
    def t_slot(self, k):
        return self.t_start + (ENTRY_CYCLES + k) * SLOT_PS

    @property
    def reads(self):
        return self.n + self.latency + 1 + self.d


async def setup(dut):
    cocotb.start_soon(Clock(dut.clk, SLOT_PS, unit="ps").start())
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.hit.value = 0
    dut.shift.value = 0
    dut.n_slots.value = 0
    dut.d_slots.value = 0
    dut.latency.value = 0
    await Timer(12_300, unit="ps")
    dut.rst_n.value = 1
    for _ in range(3):
        await RisingEdge(dut.clk)


async def watch(run, signal, edges, falling_only):
    while True:
        await signal.value_change
        edges.append((now(), int(signal.value)))
        if falling_only and ((now() - run.t_start) % SLOT_PS != SLOT_PS // 2 or int(run.dut.clk.value) != 0):
            run.errors.append(f"{signal._name} changed at {now()} ps, not on a falling clock edge")


async def begin(dut, n, d, latency):
    run = Run(dut, n, d, latency)
    await FallingEdge(dut.clk)
    dut.n_slots.value = n
    dut.d_slots.value = d
    dut.latency.value = latency
    dut.start.value = 1
    await RisingEdge(dut.clk)
    run.t_start = now()
    run.watchers = [cocotb.start_soon(watch(run, dut.inj_level, run.level_edges, True)),
                    cocotb.start_soon(watch(run, dut.test_en, run.test_en_edges, False)),
                    cocotb.start_soon(watch(run, dut.done, run.done_edges, False))]
    await FallingEdge(dut.clk)
    dut.start.value = 0
    dut.n_slots.value = 0
    dut.d_slots.value = 0
    dut.latency.value = 0
    return run


async def drive_hits(run, detected, first=0):
    """hit for reads first, first + 1, ... from `detected`.

    The channel's DFF stores hit on the falling edge, so read k is driven from 2.5 ns (plus the DFF's
    0.3 ns) into slot k until the same point of slot k + 1, and the rising edge that ends slot k takes it.
    """
    dut = run.dut
    level = None
    for k, bit in enumerate(detected, first):
        if bit == level:
            continue
        t = run.t_slot(k) + SLOT_PS // 2 + HIT_DELAY_PS
        if t > now():
            await Timer(t - now(), unit="ps")
        dut.hit.value = level = bit
    t = run.t_slot(first + len(detected)) + SLOT_PS // 2 + HIT_DELAY_PS
    if t > now():
        await Timer(t - now(), unit="ps")
    dut.hit.value = 0


def level_at(edges, t, before=0):
    value = before
    for time, edge_value in edges:
        if time > t:
            break
        value = edge_value
    return value


def injected_seen(run, first, last):
    """The level at each slot's strobe, slots first .. last - 1."""
    return [level_at(run.level_edges, run.t_slot(k) + STROBE_PS) for k in range(first, last)]


async def read_counts(dut, width=WIDTH, rounds=1):
    """Shift the chain out MSB first, `rounds` times over (the chain rotates)."""
    if int(dut.done.value) != 1:
        raise AssertionError("done is low at the read-out")
    words = []
    for _ in range(rounds):
        bits = []
        for _ in range(5 * width):
            await FallingEdge(dut.clk)
            bits.append(int(dut.sout.value))
            dut.shift.value = 1
            await RisingEdge(dut.clk)
            await Timer(1, unit="ps")
            dut.shift.value = 0
        words.append(decode(bits, width))
    return words if rounds > 1 else words[0]


def decode(bits, width=WIDTH):
    """The five counts from 5 * width bits shifted out MSB first."""
    values = [int("".join(map(str, bits[i * width:(i + 1) * width])), 2) for i in range(5)]
    return dict(zip(NAMES, values))


def expected_counts(injected, detected, latency, n, d, width=WIDTH):
    """The counts of counting.count on the same reads, at the counters' width."""
    frame = count(injected + [0] * (latency + 1), detected[:n + latency + 1], latency)
    # count() wants more than L + 1 slots; empty reads past a short dark frame add nothing
    dark_reads = detected[n + latency + 1:]
    dark_reads += [0] * max(0, latency + 2 - len(dark_reads))
    dark = count([0] * len(dark_reads), dark_reads, latency, injection=False).dark
    full = {"events": frame.events, "true": frame.true, "missed": frame.missed,
            "erroneous": frame.erroneous, "dark": dark}
    top = (1 << width) - 1
    return {name: min(value, top) for name, value in full.items()}


async def finish(run):
    dut = run.dut
    end = run.t_slot(run.reads) + 2 * SLOT_PS
    if now() < end:
        await Timer(end - now(), unit="ps")
    if int(dut.done.value) != 1:
        raise AssertionError(f"done is still low {end - run.t_start} ps after the start edge")


async def frame(dut, n, d, latency, detected, entry_hits=(), after_hits=()):
    """A whole run: start, hits, read-out; returns (run, counts, injected as seen)."""
    run = await begin(dut, n, d, latency)
    stream = list(entry_hits) + list(detected) + list(after_hits)
    hits = cocotb.start_soon(drive_hits(run, stream, -len(entry_hits)))
    await finish(run)
    await hits
    for watcher in run.watchers:
        watcher.cancel()
    counts = await read_counts(dut)
    end = run.t_slot(run.reads)
    if run.test_en_edges != [(run.t_start, 1), (end, 0)]:
        run.errors.append(f"test_en edges {run.test_en_edges}, expected a rise at {run.t_start} and a fall at {end}")
    if run.done_edges[-1:] != [(end, 1)] or any(value for _, value in run.done_edges[:-1]):
        run.errors.append(f"done edges {run.done_edges}, expected one rise at {end}")
    seen = injected_seen(run, -ENTRY_CYCLES, run.reads)
    want = [0] * ENTRY_CYCLES + injected_slots(n) + [0] * (latency + 1 + d)
    if seen != want:
        first = next(k for k, (a, b) in enumerate(zip(seen, want)) if a != b) - ENTRY_CYCLES
        run.errors.append(f"level at the strobe differs from lfsr.py from slot {first} on")
    if run.errors:
        raise AssertionError("; ".join(run.errors[:5]))
    return run, counts, injected_slots(n)


def check(counts, want):
    assert counts == want, f"shifted out {counts}, expected {want}"


def hits_at(reads, slots):
    bits = [0] * reads
    for k in slots:
        bits[k] = 1
    return bits
