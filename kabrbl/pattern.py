"""Macro test sequences and the bench clock."""

from dataclasses import dataclass

WORD_BITS = 16
ROWS = 16

# Bench clock: every input changes at the falling edge before its cycle
PERIOD_NS = 200.0
HIGH_NS = 105.0
FIRST_RISE_NS = 100.0
EDGE_NS = 1.0

CHECKERBOARD = 0x5555

# Address that the inputs take as the macro parks: row 0 of tile 1, so that the last read
# of each sequence pays for a tile change
PARK_ADDRESS = ROWS


@dataclass(frozen=True)
class Cycle:
    op: str  # "write" or "read"
    row: int
    word: int
    din: int | None = None  # DIN from the falling edge before the cycle; a write's word, None to hold

    @property
    def data_in(self):
        return self.word if self.op == "write" else self.din


def rise_ns(index):
    return FIRST_RISE_NS + PERIOD_NS * index


def fall_ns(index):
    return rise_ns(index) + HIGH_NS


def checkerboard(row, inverse=False):
    word = CHECKERBOARD if row % 2 == 0 else CHECKERBOARD ^ 0xFFFF
    return word ^ 0xFFFF if inverse else word


def is_checkerboard(word):
    return word in (CHECKERBOARD, CHECKERBOARD ^ 0xFFFF)


def write_and_read(inverse):
    """Every row written and read once, the reads in row order, so each read moves all 16 DOUT bits.

    Five reads follow a write: before two of them DIN moves, to 0 and to the inverse of the word
    just written, and the last one moves the address to row 0 of tile 1 as the macro parks. Two
    reads that follow reads move DIN as well. A write takes DIN at its own word.
    """
    def write(row):
        return Cycle("write", row, checkerboard(row, inverse))

    def read(row, din=None):
        return Cycle("read", row, checkerboard(row, inverse), din)

    cycles = [write(row) for row in range(7)]
    cycles += [read(0), read(1), read(2, din=0x0000), read(3, din=checkerboard(0, inverse)), read(4), read(5)]
    cycles += [write(7), read(6, din=0x0000)]
    cycles += [write(8), read(7, din=checkerboard(8, inverse) ^ 0xFFFF)]
    cycles += [write(row) for row in range(9, 15)] + [read(row) for row in range(8, 15)]
    return cycles + [write(15), read(15)]


def macro():
    """Checkerboard rows 0 to 15 written, then read."""
    return write_and_read(inverse=False)


def macro_inverse():
    """From a stored checkerboard: the inverse written and read, then a one-bit change."""
    cycles = write_and_read(inverse=True)

    # Flip one bit of a row, so that a single cell gets no help from its row's header
    changed = checkerboard(5, True) ^ 0x0001
    return cycles + [Cycle("write", 5, changed), Cycle("read", 5, changed), Cycle("read", 4, checkerboard(4, True))]


def march_word(row):
    """A word unique by row and by column: the row number in each nibble, rotated by the row."""
    nibble = row & 0xF
    word = nibble | (nibble ^ 0xF) << 4 | ((row * 5 + 3) & 0xF) << 8 | ((row * 11 + 7) & 0xF) << 12
    shift = row % WORD_BITS
    return ((word << shift) | (word >> (WORD_BITS - shift))) & 0xFFFF


def march():
    cycles = [Cycle("write", row, march_word(row)) for row in range(ROWS)]
    return cycles + [Cycle("read", row, march_word(row)) for row in range(ROWS)]


SEQUENCES = {"macro": macro, "macro_inverse": macro_inverse, "march": march}

# Words the array holds when each sequence starts
STORED = {"macro": lambda row: 0, "macro_inverse": checkerboard, "march": lambda row: 0}


def sequence(name):
    if name not in SEQUENCES:
        raise KeyError(f"no sequence {name!r}; known: {', '.join(SEQUENCES)}")
    return SEQUENCES[name]()


def end_ns(cycles):
    return rise_ns(len(cycles)) + 10.0
