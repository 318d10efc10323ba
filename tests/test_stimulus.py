"""Test sequences and the sources that play them."""

import pytest

from kabrbl import pattern, stimulus
from kabrbl.pattern import Cycle


def test_march_words_are_unique_by_row_and_by_column():
    print("march words")
    words = [cycle.word for cycle in pattern.march() if cycle.op == "write"]
    columns = {tuple(word >> bit & 1 for word in words) for bit in range(pattern.WORD_BITS)}
    assert len(set(words)) == pattern.ROWS
    assert len(columns) == pattern.WORD_BITS


def test_macro_halves_write_both_checkerboards_and_a_one_bit_change():
    print("macro sequences")
    first, second = pattern.macro(), pattern.macro_inverse()
    writes = [cycle for cycle in first + second if cycle.op == "write"]
    assert [cycle.word for cycle in writes[:2]] == [0x5555, 0xAAAA]
    assert [cycle.word for cycle in writes[16:18]] == [0xAAAA, 0x5555]
    assert sorted(cycle.row for cycle in first if cycle.op == "write") == list(range(pattern.ROWS))
    assert [cycle.row for cycle in first if cycle.op == "read"] == list(range(pattern.ROWS))
    flipped = writes[-1].word ^ pattern.checkerboard(writes[-1].row, inverse=True)
    assert bin(flipped).count("1") == 1


def test_reads_after_writes_move_din_and_the_last_changes_tile():
    print("reads right after a write")
    for inverse, cycles in ((False, pattern.macro()), (True, pattern.macro_inverse())):
        after = [(before, cycle) for before, cycle in zip(cycles, cycles[1:]) if (before.op, cycle.op) == ("write", "read")]
        moved = {cycle.din for before, cycle in after if cycle.din is not None}
        assert 0x0000 in moved
        assert any(cycle.din == before.word ^ 0xFFFF for before, cycle in after)
        last = pattern.write_and_read(inverse)[-2:]
        assert [cycle.op for cycle in last] == ["write", "read"] and last[1].row == pattern.ROWS - 1
        assert any(cycle.din is not None for before, cycle in zip(cycles, cycles[1:]) if before.op == cycle.op == "read")
        # Every read after the first moves all 16 DOUT bits
        reads = [cycle.word for cycle in cycles if cycle.op == "read"][:pattern.ROWS]
        assert all(first ^ second == 0xFFFF for first, second in zip(reads, reads[1:]))


def test_din_moves_in_a_read_only_where_the_sequence_says():
    print("DIN in reads")
    cycles = [Cycle("write", 3, 0x0001), Cycle("read", 3, 0x0001), Cycle("read", 3, 0x0001, din=0x0002)]
    waves = stimulus.levels(cycles)
    change = pattern.rise_ns(2) - (pattern.PERIOD_NS - pattern.HIGH_NS)
    assert waves["din0"][-1] == (change, 0) and waves["din1"][-1] == (change, 1)
    assert len(waves["din0"]) == 3


def test_second_half_starts_from_what_the_first_leaves():
    print("stored words at the start of each sequence")
    left = {}
    for cycle in pattern.macro():
        if cycle.op == "write":
            left[cycle.row] = cycle.word
    assert [pattern.STORED["macro_inverse"](row) for row in range(pattern.ROWS)] == [left[row] for row in range(pattern.ROWS)]
    assert all(pattern.STORED["macro"](row) == 0 for row in range(pattern.ROWS))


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
    assert waves["addr4"][-1] == (pattern.fall_ns(1), 1) and waves["addr1"][-1] == (pattern.fall_ns(1), 0)


def test_pwl_ramps_from_the_old_level():
    print("PWL text")
    assert stimulus.pwl([(0.0, 0), (100.0, 1)]) == "0 {vdd*0} 100n {vdd*0} 101n {vdd*1}"



def test_logic_state_sets_every_register_and_latch(tmp_path):
    print("initial state of the control logic")
    netlist = tmp_path / "ctrl.spice"
    netlist.write_text(".subckt kabrbl_ctrl CLK D Q VDD VSS\n"
                       "XD_reg Q CLK D VDD VDD VSS sg13g2_dfrbpq_1\n"
                       "XA_latch Q D CLK VDD VSS sg13g2_dlhq_1\n"
                       "Xtie Reset_tie VDD VSS sg13g2_tiehi\n"
                       "Xgate Q D VDD VSS sg13g2_inv_1\n.ends\n")
    lines = stimulus.logic_state(netlist)
    assert len(lines) == 3
    assert "v(xctrl.xd_reg.net5)={vdd*0}" in lines[0] and "v(xctrl.xd_reg.net2)={vdd*1}" in lines[0]
    assert "v(xctrl.xa_latch.qint)={vdd*0}" in lines[1]
    assert "v(xctrl.reset_tie)={vdd*1}" in lines[2] and "v(xctrl.xtie.net3)={vdd*0}" in lines[2]
    netlist.write_text(".subckt kabrbl_ctrl A Y VDD VSS\nXgate Y A VDD VSS sg13g2_inv_1\n.ends\n")
    with pytest.raises(ValueError):
        stimulus.logic_state(netlist)
