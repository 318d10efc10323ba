"""Test sequences and the sources that play them."""

from kabrbl import pattern, stimulus
from kabrbl.pattern import Cycle


def test_march_words_are_unique_by_row_and_by_column():
    print("march words")
    words = [cycle.word for cycle in pattern.march() if cycle.op == "write"]
    columns = {tuple(word >> bit & 1 for word in words) for bit in range(pattern.WORD_BITS)}
    assert len(set(words)) == pattern.ROWS
    assert len(columns) == pattern.WORD_BITS


def test_macro_sequence_has_both_checkerboards_and_a_one_bit_change():
    print("macro sequence")
    cycles = pattern.macro()
    writes = [cycle for cycle in cycles if cycle.op == "write"]
    assert [cycle.word for cycle in writes[:2]] == [0x5555, 0xAAAA]
    assert [cycle.word for cycle in writes[16:18]] == [0xAAAA, 0x5555]
    assert [cycle.op for cycle in cycles[:pattern.WAKE_CYCLES + 1]] == ["wake"] * pattern.WAKE_CYCLES + ["write"]
    flipped = writes[-1].word ^ pattern.checkerboard(writes[-1].row, inverse=True)
    assert bin(flipped).count("1") == 1


def test_inputs_change_at_the_falling_edge_before_their_cycle():
    print("input timing")
    cycles = [Cycle("write", 3, 0x0001), Cycle("read", 2, 0x0001)]
    waves = stimulus.levels(cycles)
    change = pattern.rise_ns(0) - (pattern.PERIOD_NS - pattern.HIGH_NS)
    assert waves["clk"][1:3] == [(pattern.rise_ns(0), 1), (pattern.fall_ns(0), 0)]
    assert (change, 1) in waves["addr0"] and (change, 1) in waves["addr1"]
    assert (pattern.fall_ns(0), 0) in waves["addr0"]
    assert waves["din0"] == [(0.0, 0), (change, 1)]
    assert waves["wen"][-1] == (pattern.fall_ns(0), 0)
    assert waves["men"][-1] == (pattern.fall_ns(1), 0)


def test_pwl_ramps_from_the_old_level():
    print("PWL text")
    assert stimulus.pwl([(0.0, 0), (100.0, 1)]) == "0 {vdd*0} 100n {vdd*0} 101n {vdd*1}"


def test_wake_cycles_read_without_writing():
    print("wake cycles")
    waves = stimulus.levels(pattern.wake())
    assert waves["men"][1][1] == 1
    assert waves["wen"] == [(0.0, 0)]
