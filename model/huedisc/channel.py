"""Timing of the channel bench, its stimulus, and the slot-by-slot comparison of `hit` with the pattern.

Slot k of the bench starts at the rising edge of the bench's clock source, t_k = t_first + k*slot.
Compared slots are guard_pre empty slots, the pattern, then guard_post empty slots. An event in
slot k starts `phase` after t_k: the detector model sinks 90 nA for 1.8 ns (a trapezoid with `edge`
ramps whose area is 162 aC, i.e. 90 nA x 1.8 ns), and in the DAC pass the self-test level is high
from the falling edge before t_k to the falling edge after it, ANDed on chip with a 1.8 ns strobe that
starts `phase` after every t_k. The comparators sample at t_{k+1}; the DFF stores `hit` on the
falling edge after it; so an event of slot k shows as hit = 1 read at t_{k+L} + read_at, L = latency.
"""

import dataclasses

from . import lfsr, wave
from .pattern import Pattern


@dataclasses.dataclass(frozen=True)
class Timing:
    slot: float = 5e-9
    t_first: float = 800e-9   # start of the first compared slot: the settle time after the supply ramp
    # (basis in benches/channel.sp: the TIA's start-up bypass ends 0.21-0.42 us after the ramp, and
    # outp - outn is within 1 mV of its level by 0.8 us at every corner)
    guard_pre: int = 8        # empty slots compared before the pattern
    guard_post: int = 6       # empty slots compared after it (more than latency + 1)
    phase: float = 0.2e-9     # event start after its slot's rising clock edge
    width: float = 1.8e-9     # charge window: 90 nA x 1.8 ns
    edge: float = 0.1e-9      # rise and fall of the detector current and of the bench's logic sources
    current: float = 90e-9
    latency: int = 1          # slots from an event's slot to the slot whose read shows it
    read_at: float = 4.5e-9   # where in a slot `hit` is read: after the falling edge at slot/2 settles

    def start(self, k):
        return self.t_first + k * self.slot

    def compared(self, pattern):
        return self.guard_pre + len(pattern.bits) + self.guard_post

    def t_stop(self, pattern):
        return self.start(self.compared(pattern)) + self.slot

    def injected(self, pattern):
        """The bit injected in each compared slot."""
        return [0] * self.guard_pre + list(pattern.bits) + [0] * self.guard_post

    def expected(self, pattern):
        """The bit `hit` must show in each compared slot, at the stated latency."""
        bits = self.injected(pattern)
        return [bits[k - self.latency] if k >= self.latency else 0 for k in range(len(bits))]


def _pwl(points):
    words, line = [], []
    for t, value in points:
        line.append(f"{t * 1e9:.4f}n {value}")
        if len(line) == 4:
            words.append(" ".join(line))
            line = []
    if line:
        words.append(" ".join(line))
    return "PWL(\n+ " + "\n+ ".join(words) + ")"


def event_points(starts, timing):
    """The detector model's current for events starting at `starts` (s, rising), scaled by the deck's
    parameter det (1: detector on, 0: removed)."""
    points = [(0, 0)]
    top = timing.width - timing.edge  # trapezoid area = current * (top + edge) = current * width
    high = f"{{{timing.current:g}*det}}"
    for t in starts:
        if t <= points[-1][0]:
            raise ValueError(f"an event at {t * 1e9:.4f} ns starts before the one before it has ended")
        points += [(t, 0), (t + timing.edge, high), (t + timing.edge + top, high), (t + 2 * timing.edge + top, 0)]
    return points


def detector_points(pattern, timing):
    """The detector model's current, every event `phase` after its slot's edge."""
    bits = timing.injected(pattern)
    return event_points([timing.start(k) + timing.phase for k, bit in enumerate(bits) if bit], timing)


def phased_sources(pattern, phases, timing):
    """ngspice lines of the detector model with the pattern's slot k at its own phases[k] (s after the
    rising edge). An event late in its slot runs into the next one, so the even and the odd slots each
    get a current source and the two currents add on det_in."""
    if len(phases) != len(pattern.bits):
        raise ValueError(f"{len(phases)} phases for {len(pattern.bits)} slots")
    for k, phase in enumerate(phases):
        if not 0 <= phase < timing.slot:
            raise ValueError(f"slot {k}: the phase {phase * 1e9:g} ns lies outside the slot")
    starts = ([], [])
    for k, bit in enumerate(timing.injected(pattern)):
        if bit:
            starts[k % 2].append(timing.start(k) + phases[k - timing.guard_pre])
    lines = []
    for parity, name in enumerate(("even", "odd")):
        points = event_points(starts[parity], timing)
        lines.append(f"Idet_{name} det_in 0 " + (_pwl(points) if len(points) > 1 else "0"))
    return lines


def phased_stimulus(pattern, phases, timing, source="pattern"):
    """ngspice lines: the stop time, clock and strobe, and the detector model at per-slot phases."""
    t_stop = timing.t_stop(pattern)
    lines = [
        f"* Generated by benches/pileup.py from {source} (crc32 {pattern.crc32:08x}); do not edit.",
        f"* Slot {timing.slot * 1e9:g} ns; compared slots start at {timing.t_first * 1e9:g} ns: {timing.guard_pre} empty,",
        f"* {len(pattern.bits)} of the pattern, {timing.guard_post} empty. Each event starts at its own phase",
        "* after its slot's rising clock edge.",
        f".param t_stop={t_stop * 1e9:.4f}n",
        ".csparam tstop={t_stop}",
        *_clock_and_strobe(timing),
        "* Detector model current (det = 1) out of det_in, even and odd slots; the 0.5 pF is in the deck.",
        *phased_sources(pattern, phases, timing),
    ]
    return "\n".join(lines) + "\n"


def level_points(pattern, timing):
    """The self-test sequencer's level: high, in the DAC pass, over the slot of each event, changing on the
    falling clock edges (t_k - slot/2 and t_k + slot/2); two adjacent events keep it high."""
    points, high = [(0, 0)], False
    bits = timing.injected(pattern) + [0]
    for k, bit in enumerate(bits):
        t = timing.start(k) - timing.slot / 2
        if bool(bit) != high:
            start, end = (0, "{vdd*(1-det)}") if bit else ("{vdd*(1-det)}", 0)
            points += [(t, start), (t + timing.edge, end)]
            high = bool(bit)
    return points


def stimulus(pattern, timing, source="pattern"):
    """ngspice lines: the parameters the deck needs and the three pattern sources."""
    lines = [
        f"* Generated by benches/stimulus.py from {source} (crc32 {pattern.crc32:08x}); do not edit.",
        f"* Slot {timing.slot * 1e9:g} ns; compared slots start at {timing.t_first * 1e9:g} ns: {timing.guard_pre} empty,",
        f"* {len(pattern.bits)} of the pattern, {timing.guard_post} empty. Events start {timing.phase * 1e9:g} ns after",
        f"* their slot's rising clock edge; hit is read {timing.read_at * 1e9:g} ns into a slot, latency {timing.latency} slot.",
        *_parameters(pattern, timing, timing.t_stop(pattern)),
        *_clock_and_strobe(timing),
        "* Detector model current (det = 1) out of the node det_in; the 0.5 pF is in the deck.",
        "Idet det_in 0 " + _pwl(detector_points(pattern, timing)),
        "* Self-test level (det = 0: DAC pass).",
        "Vlevel_src level_src 0 " + _pwl(level_points(pattern, timing)),
    ]
    return "\n".join(lines) + "\n"


def _parameters(pattern, timing, t_stop):
    return [
        f".param t_stop={t_stop * 1e9:.4f}n t_first={timing.t_first * 1e9:.4f}n t_slot={timing.slot * 1e9:g}n",
        f".param t_phase={timing.phase * 1e9:g}n",
        f".param t_window_end={timing.start(timing.compared(pattern)) * 1e9:.4f}n "
        f"t_event1={timing.start(timing.injected(pattern).index(1)) * 1e9 + timing.phase * 1e9:.4f}n",
        ".csparam tstop={t_stop}",
        ".csparam tfirst={t_first}",
        ".csparam twend={t_window_end}",
        ".csparam tev1={t_event1}",
        ".csparam tslot={t_slot}",
        ".csparam tphase={t_phase}",
    ]


def _clock_and_strobe(timing):
    period, half = timing.slot, timing.slot / 2
    first_rise = timing.t_first % period  # every t_k is first_rise + n * period
    return [
        "* Clock at the clk pin (benches/rig.inc): 50% duty, rising edges (half-way up) on every t_k.",
        f"Vclk_src clk_src 0 PULSE(0 {{vdd}} {(first_rise - timing.edge / 2) * 1e9:.4f}n {timing.edge * 1e9:g}n "
        f"{timing.edge * 1e9:g}n {(half - timing.edge) * 1e9:.4f}n {period * 1e9:g}n)",
        "* Tester strobe at its pin: 1.8 ns, starting `phase` after every rising edge (ANDed on chip with the level).",
        f"Vstrobe_src strobe_src 0 PULSE(0 {{vdd}} {(first_rise + timing.phase - timing.edge / 2) * 1e9:.4f}n "
        f"{timing.edge * 1e9:g}n {timing.edge * 1e9:g}n {(timing.width - timing.edge) * 1e9:.4f}n {period * 1e9:g}n)",
    ]


def read_wrdata(path):
    """(times, values) from an ngspice wrdata file of one vector with wr_singlescale and wr_vecnames set."""
    names, columns = wave.read_table(path)
    if len(names) != 2:
        raise ValueError(f"{path}: expected a header of two names, got {names}")
    return columns[names[0]], columns[names[1]]


value_at = wave.value_at


def logic_level(v, vdd):
    """1 above 70% of vdd, 0 below 30%, None (undecided) between."""
    return 1 if v > 0.7 * vdd else 0 if v < 0.3 * vdd else None


def detected(times, values, pattern, timing, vdd):
    """hit in each compared slot: 1, 0, or None where it is between 30% and 70% of vdd (undecided)."""
    bits = []
    for k in range(timing.compared(pattern)):
        v = value_at(times, values, timing.start(k) + timing.read_at)
        bits.append(logic_level(v, vdd))
    return bits


def mismatches(found, expected):
    """Slots whose detected bit differs from the expected one; an undecided bit is a mismatch."""
    if len(found) != len(expected):
        raise ValueError(f"{len(found)} slots detected, {len(expected)} expected")
    return [k for k, (got, want) in enumerate(zip(found, expected)) if got != want]


@dataclasses.dataclass(frozen=True)
class TestPass:
    """The channel's test pass, run by the self-test sequencer (rtl/selftest_cosim.sv's frames).

    The bench releases rst_n, then raises start half a slot before a rising edge; that edge raises
    test_en, and injection slot 0 starts `entry` slots later. The frame's `frame` slots, the latency + 1
    tail slots and the `dark` slots follow one another; done rises at the end of the dark frame, and
    the bench then holds shift high, so the counts leave on sout, one bit a rising edge, MSB first
    (events, true, missed, erroneous, dark, `width` bits each). Bit i is read 2 ns before the i-th
    rising edge after done.
    """
    frame: int = 64
    dark: int = 16
    latency: int = 1
    entry: int = 1024
    width: int = 16
    slot: float = 5e-9
    t_reset: float = 50e-9
    t_start: float = 102.5e-9
    guard_pre: int = 8
    read_before: float = 2e-9

    @property
    def t_edge(self):
        """The rising edge that takes start."""
        return (int(self.t_start / self.slot) + 1) * self.slot

    @property
    def t_frame(self):
        return self.t_edge + self.entry * self.slot

    @property
    def t_done(self):
        return self.t_frame + (self.frame + self.latency + 1 + self.dark) * self.slot

    @property
    def counters(self):
        return ("events", "true", "missed", "erroneous", "dark")

    def read_times(self):
        return [self.t_done + (i + 1) * self.slot - self.read_before
                for i in range(len(self.counters) * self.width)]

    @property
    def t_stop(self):
        return self.read_times()[-1] + self.read_before + 1e-9

    def timing(self):
        return Timing(t_first=self.t_frame - self.guard_pre * self.slot, guard_pre=self.guard_pre,
                      guard_post=self.latency + 1 + self.dark, latency=self.latency, slot=self.slot)

    def pattern(self):
        bits = tuple(lfsr.injected_slots(self.frame))
        return Pattern(bits)


def test_pass_stimulus(test):
    """ngspice lines for the test pass: parameters, clock, strobe, the sequencer's reset, start and shift,
    and a 10 ps time grid over the compared slots."""
    timing, pattern = test.timing(), test.pattern()
    t_end = timing.start(timing.compared(pattern))
    grid = [(timing.t_first - test.slot + k * 10e-12, k % 2)
            for k in range(int(round((t_end - timing.t_first + test.slot) / 10e-12)) + 1)]
    t_shift = test.t_done + test.slot / 2
    lines = [
        f"* Generated by benches/stimulus.py for the test pass (LFSR frame crc32 {pattern.crc32:08x}); do not edit.",
        f"* test_en rises at {test.t_edge * 1e9:g} ns; injection slot 0 starts at {test.t_frame * 1e9:g} ns; compared slots",
        f"* start at {timing.t_first * 1e9:g} ns: {timing.guard_pre} empty, {test.frame} of the frame, "
        f"{test.latency + 1} tail and {test.dark} dark slots.",
        *_parameters(pattern, timing, test.t_stop),
        f".param t_done={test.t_done * 1e9:.4f}n",
        ".csparam tdone={t_done}",
        *_clock_and_strobe(timing),
        "* The sequencer's reset, start and shift.",
        f"Vrst_src rst_src 0 PWL(0 0 {test.t_reset * 1e9:g}n 0 {test.t_reset * 1e9 + 0.1:g}n {{vdd}})",
        f"Vstart_src start_src 0 PWL(0 0 {test.t_start * 1e9:g}n 0 {test.t_start * 1e9 + 0.1:g}n {{vdd}} "
        f"{test.t_start * 1e9 + 20:g}n {{vdd}} {test.t_start * 1e9 + 20.1:g}n 0)",
        f"Vshift_src shift_src 0 PWL(0 0 {t_shift * 1e9:.4f}n 0 {t_shift * 1e9 + 0.1:.4f}n {{vdd}})",
        "* Time grid over the compared slots: steps of at most 10 ps there, as the detector pass's 20 ps and",
        "* the DAC's edges need.",
        "Vgrid grid 0 " + _pwl(grid),
        "Rgrid grid 0 1k",
    ]
    return "\n".join(lines) + "\n"
