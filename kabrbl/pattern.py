"""Macro test sequences and the bench clock."""

from dataclasses import dataclass

WORD_BITS = 16
ROWS = 16

# Bench clock: every input changes at the falling edge before its cycle
PERIOD_NS = 200.0
HIGH_NS = 105.0
FIRST_RISE_NS = 200.0
EDGE_NS = 1.0

CHECKERBOARD = 0x5555

# The benches start with every node at 0 V, so the kit's latches and registers and the
# sense stages start at their metastable points, and at ss_cold they take a few clock
# edges to settle. Three reads of row 0 come first, and no figure is taken from them.
WAKE_CYCLES = 3


@dataclass(frozen=True)
class Cycle:
    op: str  # "write", "read", or "wake" (a read that is not checked)
    row: int
    word: int


def rise_ns(index):
    return FIRST_RISE_NS + PERIOD_NS * index


def fall_ns(index):
    return rise_ns(index) + HIGH_NS


def checkerboard(row, inverse=False):
    word = CHECKERBOARD if row % 2 == 0 else CHECKERBOARD ^ 0xFFFF
    return word ^ 0xFFFF if inverse else word


def wake():
    return [Cycle("wake", 0, 0) for _ in range(WAKE_CYCLES)]


def macro():
    """Checkerboard rows 0 to 15 written and read, then the inverse, then a one-bit change."""
    cycles = wake()
    for inverse in (False, True):
        cycles += [Cycle("write", row, checkerboard(row, inverse)) for row in range(ROWS)]
        cycles += [Cycle("read", row, checkerboard(row, inverse)) for row in range(ROWS)]

    # Flip one bit of a row, so that a single cell gets no help from its row's header
    changed = checkerboard(5, True) ^ 0x0001
    cycles += [Cycle("write", 5, changed), Cycle("read", 5, changed), Cycle("read", 4, checkerboard(4, True))]
    return cycles


def march_word(row):
    """A word unique by row and by column: the row number in each nibble, rotated by the row."""
    nibble = row & 0xF
    word = nibble | (nibble ^ 0xF) << 4 | ((row * 5 + 3) & 0xF) << 8 | ((row * 11 + 7) & 0xF) << 12
    shift = row % WORD_BITS
    return ((word << shift) | (word >> (WORD_BITS - shift))) & 0xFFFF


def march():
    cycles = wake() + [Cycle("write", row, march_word(row)) for row in range(ROWS)]
    cycles += [Cycle("read", row, march_word(row)) for row in range(ROWS)]
    return cycles


SEQUENCES = {"macro": macro, "march": march}


def sequence(name):
    if name not in SEQUENCES:
        raise KeyError(f"no sequence {name!r}; known: {', '.join(SEQUENCES)}")
    return SEQUENCES[name]()


def end_ns(cycles):
    return rise_ns(len(cycles)) + 10.0
