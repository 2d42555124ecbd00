"""Test patterns: one bit a slot, with a declared slot count, event count and CRC-32.

A pattern file holds `key = value` lines (slots, events, crc32, bits) and comments starting with '#'.
Reading fails on an unknown, repeated or missing key, on any other line, on a bit that is not 0 or 1,
on a count or checksum that disagrees with the bits, and on a pattern with no event (R10: an empty or
unread pattern must never pass as 'no mismatch').
"""

import dataclasses
import zlib

KEYS = ("slots", "events", "crc32", "bits")


class PatternError(ValueError):
    """The pattern file can't be trusted."""


@dataclasses.dataclass(frozen=True)
class Pattern:
    bits: tuple  # 0 or 1 for each slot, first slot first

    @property
    def events(self):
        return sum(self.bits)

    @property
    def crc32(self):
        return crc32_of(self.bits)


def crc32_of(bits):
    return zlib.crc32("".join(map(str, bits)).encode("ascii")) & 0xFFFFFFFF


def parse(text, name="pattern"):
    found = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        key, equals, value = (part.strip() for part in line.partition("="))
        if not equals or key not in KEYS or not value:
            raise PatternError(f"{name}:{number}: can't read {raw!r}")
        if key in found:
            raise PatternError(f"{name}:{number}: {key} is given twice")
        found[key] = value
    if missing := [key for key in KEYS if key not in found]:
        raise PatternError(f"{name}: no {', '.join(missing)}")
    text_bits = found["bits"].replace(" ", "")
    if not text_bits or set(text_bits) - {"0", "1"}:
        raise PatternError(f"{name}: bits must be 0 and 1 only, not {found['bits']!r}")
    try:
        slots, events, crc = int(found["slots"]), int(found["events"]), int(found["crc32"], 16)
    except ValueError as error:
        raise PatternError(f"{name}: {error}") from None
    pattern = Pattern(tuple(int(bit) for bit in text_bits))
    if len(pattern.bits) != slots:
        raise PatternError(f"{name}: {len(pattern.bits)} bits, but slots = {slots}")
    if pattern.events != events:
        raise PatternError(f"{name}: {pattern.events} events in the bits, but events = {events}")
    if pattern.events == 0:
        raise PatternError(f"{name}: no event, so nothing would be tested")
    if pattern.crc32 != crc:
        raise PatternError(f"{name}: CRC-32 of the bits is {pattern.crc32:08x}, but crc32 = {crc:08x}")
    return pattern


def read(path):
    with open(path, encoding="ascii") as handle:
        return parse(handle.read(), str(path))
