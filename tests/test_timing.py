"""Input setup and hold search"""

from pathlib import Path

import numpy as np
import pytest

from kabrbl import pattern, timing

CASES = Path(__file__).parent / "cases"
VDD = 0.55
STEP_NS = 0.1
CLK_DELAY_NS = 5.0
PIN_DELAY_NS = 3.0
LINE_NS = 20.0
SCLK_NS = 15.0
REGISTER_NS = 30.0


def ramp(time_ns, points, delay):
    """Pin voltage of a source's (time, level) points, each edge 1 ns long and delay ns late."""
    at, level = [0.0], [points[0][1] * VDD]
    for (when, new), (_, old) in zip(points[1:], points):
        at += [when + delay, when + delay + pattern.EDGE_NS]
        level += [old * VDD, new * VDD]
    return np.interp(time_ns, at, level)


def pulse(time_ns, start, stop):
    return VDD * np.clip(np.minimum(time_ns - start, stop - time_ns) + 0.5, 0, 1)


def model(test_list, offsets, setup=12.3, hold=-4.1, late=None):
    """Waveforms of a macro that samples each pin over [edge - setup, edge + hold].

    A pin that changes inside that window makes the cycle capture the wrong state: the old one for
    a setup test, the late one for a hold test. late(test, offset) may stretch the cycle's output
    delays by a share.
    """
    sources, _ = timing.schedule(test_list, offsets)
    cycles = timing.cycles_of(len(test_list))
    end = pattern.rise_ns(cycles) + 5.0
    time_ns = np.arange(0.0, end, STEP_NS)
    waves = {"time": time_ns * 1e-9, "vdd": np.full_like(time_ns, VDD)}
    waves["clk"] = ramp(time_ns, sources["clk"], CLK_DELAY_NS)
    for pin in timing.DRIVEN[1:]:
        waves[pin] = ramp(time_ns, sources[pin], PIN_DELAY_NS)
    for name in timing.LINES + ("sclk",):
        waves[name] = np.zeros_like(time_ns)
    registers = {name: [] for name in timing.REGISTERS}

    states = [(test_list[0].driven()[0], 0.0)]
    for test, offset in zip(test_list, offsets):
        edge = pattern.rise_ns(len(states)) + CLK_DELAY_NS + 0.5
        level = {when: ramp(np.array([when]), sources[test.pin], PIN_DELAY_NS)[0] > VDD / 2
                 for when in (edge - setup, edge + hold)}
        early, later = level.values()
        start, end_state = test.driven()
        if early == later:
            state = start if timing.pin_levels(start)[test.pin] == early else end_state
        else:
            state = start if test.kind == "setup" else end_state
        states.append((state, late(test, offset) if late else 0.0))

    for cycle, (state, stretch) in enumerate(states):
        rise = pattern.rise_ns(cycle) + CLK_DELAY_NS + 0.5
        fall = pattern.fall_ns(cycle) + CLK_DELAY_NS + 0.5
        outcome = timing.expected(state)
        if outcome["line"]:
            waves[outcome["line"]] += pulse(time_ns, rise + LINE_NS * (1 + stretch), fall + LINE_NS)
        if outcome["sclk"]:
            waves["sclk"] += pulse(time_ns, rise + SCLK_NS * (1 + stretch), fall + SCLK_NS)
        for name in timing.REGISTERS:
            registers[name].append((rise + REGISTER_NS * (1 + stretch), outcome[name]))
    for name, steps in registers.items():
        at, level = [0.0], [0.0]
        for when, value in steps:
            at += [when - 0.5, when + 0.5]
            level += [level[-1], level[-1] if value is None else value * VDD]
        waves[name] = np.interp(time_ns, at, level)
    return waves


def search(kind, steps=8, **options):
    test_list = timing.tests(kind)

    def run(offsets, references):
        return timing.judge(model(test_list, offsets, **options), test_list, offsets, references)

    return test_list, timing.bisect(run, test_list, steps, log=lambda text: None)


def test_setup_and_hold_of_a_known_window_are_found():
    print("a macro with a setup of 12.3 ns and a hold of -4.1 ns at its pins")
    resolution = max(high - low for low, high in timing.RANGES.values()) / 2 ** 8
    for kind, answer in (("setup", 12.3), ("hold", -4.1)):
        test_list, results = search(kind)
        assert len(results) == len(test_list) == 16
        for test, (offset, source, fail, _) in zip(test_list, results):
            print(f"  {test.name}: {offset:.3f} ns at the pins, {source:.3f} ns at the source")
            assert answer <= offset < answer + resolution + 0.05
            assert source - fail == pytest.approx((timing.RANGES[kind][1] - timing.RANGES[kind][0]) / 2 ** 8)
            skew = CLK_DELAY_NS - PIN_DELAY_NS
            assert offset == pytest.approx(source + (skew if kind == "setup" else -skew), abs=0.02)


def test_reference_delays_are_measured_from_the_clock_pin():
    print("line, SCLK and register delays of the settled run")
    test_list = timing.tests("setup")
    offsets = [timing.RANGES["setup"][1]] * len(test_list)
    outcomes = timing.judge(model(test_list, offsets), test_list, offsets)
    assert all(outcome.passed for outcome in outcomes)
    read = outcomes[[test.name for test in test_list].index("setup_addr0_rise_read")]
    assert read.events["rwl1_t0"] == pytest.approx(LINE_NS, abs=0.05)
    assert read.events["sclk"] == pytest.approx(SCLK_NS, abs=0.05)
    data = outcomes[[test.name for test in test_list].index("setup_din0_rise")]
    assert data.events["d0"] == pytest.approx(REGISTER_NS, abs=0.05)


def test_pushout_beyond_a_tenth_fails():
    print("outputs 12.5% late within 5 ns of the window fail, 7.5% late pass")
    for stretch, answer in ((0.125, 12.3 + 5.0), (0.075, 12.3)):
        def late(test, offset):
            measured = offset + CLK_DELAY_NS - PIN_DELAY_NS
            return stretch if measured < 12.3 + 5.0 else 0.0
        test_list, results = search("setup", late=late)
        for test, (offset, _, _, events) in zip(test_list, results):
            # An idle cycle after an idle WE has no output to push out
            bound = answer if timing.affected(test.pin) & set(events) else 12.3
            assert bound <= offset < bound + 0.7, test.name


def test_glitch_above_a_quarter_of_the_supply_fails():
    print("an unaddressed line at 0.3 VDD fails, at 0.2 VDD passes")
    test_list = timing.tests("hold")
    offsets = [timing.RANGES["hold"][1]] * len(test_list)
    time_ns = None
    for peak, passed in ((0.3, False), (0.2, True)):
        waves = model(test_list, offsets)
        time_ns = waves["time"] * 1e9
        bump = pattern.rise_ns(3) + 40.0
        waves["wl7_t1"] = waves["wl7_t1"] + peak * VDD * np.exp(-((time_ns - bump) / 2.0) ** 2)
        outcomes = timing.judge(waves, test_list, offsets)
        assert outcomes[2].passed is passed
        assert all(outcome.passed for index, outcome in enumerate(outcomes) if index != 2)


def test_register_tests_follow_a_preset_of_their_data():
    print("each MEN, WEN and DIN test follows an address test that loads the old WE or D that it judges")
    for kind in ("setup", "hold"):
        test_list = timing.tests(kind)
        assert sorted(test.transition.name for test in test_list) == sorted(t.name for t in timing.transitions())
        for before, test in zip(test_list, test_list[1:]):
            if not test.pin.startswith("addr"):
                assert before.pin.startswith("addr")
                for name in set(timing.REGISTERS) & timing.affected(test.pin):
                    assert timing.expected(test.preset())[name] is not None
                    assert timing.expected(before.captured())[name] == timing.expected(test.preset())[name]


def test_d_holds_through_a_read():
    print("D takes DIN in writes and idle cycles, and holds in a read")
    assert timing.expected(timing.State(men=1, wen=0, din=1))["d0"] is None
    assert timing.expected(timing.State(men=1, wen=1, din=1))["d0"] == 1
    assert timing.expected(timing.State(men=0, wen=0, din=1))["d0"] == 1


def test_every_level_lasts_long_enough_at_both_ends():
    print("pin levels last 20 ns or more at both ends of the ranges")
    for kind, (low, high) in timing.RANGES.items():
        test_list = timing.tests(kind)
        for offset in (low, high):
            sources, _ = timing.schedule(test_list, [offset] * len(test_list))
            for pin, points in sources.items():
                times = [when for when, _ in points[1:]]
                assert min(np.diff(times)) >= 20.0 - 1e-9, pin


def test_offset_outside_the_range_fails():
    test_list = timing.tests("setup")
    with pytest.raises(timing.TimingError, match="outside"):
        timing.schedule(test_list, [95.0] * len(test_list))


def test_truncated_run_fails():
    print("waveforms that stop before the last cycle")
    test_list = timing.tests("setup")
    offsets = [0.0] * len(test_list)
    waves = model(test_list, offsets)
    cut = waves["time"] < pattern.rise_ns(10) * 1e-9
    with pytest.raises(timing.TimingError, match="CLK cycles"):
        timing.judge({name: value[cut] for name, value in waves.items()}, test_list, offsets)


def test_swallowed_pin_edge_fails():
    print("a timed change that never reaches the pin")
    test_list = timing.tests("hold")
    offsets = [0.0] * len(test_list)
    waves = model(test_list, offsets)
    waves["din0"] = np.zeros_like(waves["din0"])
    with pytest.raises(timing.TimingError, match="din0"):
        timing.judge(waves, test_list, offsets)


def test_passing_at_the_failing_end_is_an_error():
    print("a window that lies outside the searched range")
    with pytest.raises(timing.TimingError, match="failing end"):
        search("setup", setup=-90.0, hold=91.0)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    print("missing file, garbled file, missing column")
    with pytest.raises(timing.TimingError, match="unreadable"):
        timing.load(tmp_path / "absent.txt")
    with pytest.raises(timing.TimingError, match="unreadable"):
        timing.load(CASES / "timing_garbled.txt")
    with pytest.raises(timing.TimingError, match="missing columns.*we"):
        timing.load(CASES / "timing_missing_we.txt")


def test_command_needs_a_signoff_run(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert timing.main(["setup"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
