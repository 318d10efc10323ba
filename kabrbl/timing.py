# Input setup and hold times

import argparse
import csv
import os
import resource
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from kabrbl import pattern, stimulus
from kabrbl.decoder import read_waveforms
from xschem.gen_rowdec import ROW_NAND, predecoder_inputs

ROWS = 16
TILES = 8
SLICES = 2
ADDRESS_BITS = 7
WORD_BITS = 16
DRIVEN = ("clk", "men", "wen", "addr0", "addr4", "din0")
TIED = tuple(f"addr{bit}" for bit in (1, 2, 3, 5, 6)) + tuple(f"din{bit}" for bit in range(1, WORD_BITS))
LINES = tuple(f"{kind}{row}_t{tile}" for tile in range(SLICES) for kind in ("wl", "rwl") for row in range(ROWS))
REGISTERS = ("we", "d0")

GLITCH_SHARE = 0.25
PUSHOUT_SHARE = 0.10

# Offset ranges in ns, failing end first. Every level a pin takes lasts 20 ns or more, because the
# input buffer swallows a shorter pulse at ss_cold: a setup change comes 20 ns after the falling edge
# before it at the earliest, and a change after the edge comes 20 ns before CLK falls at the latest.
RANGES = {"setup": (-85.0, 75.0), "hold": (-60.0, 85.0)}
STEPS = 8

# The uic start leaves the pins off their levels for a few ns: the first state is driven at
# LOAD_NS and no crossing before SETTLE_NS is counted
LOAD_NS = 20.0
SETTLE_NS = 10.0

WAVEFORMS = "timing.txt"


class TimingError(ValueError):
    pass


@dataclass(frozen=True)
class State:
    men: int = 1
    wen: int = 1
    addr: int = 0
    din: int = 0


@dataclass(frozen=True)
class Transition:
    name: str
    pin: str
    start: State
    end: State


@dataclass(frozen=True)
class Test:
    kind: str
    transition: Transition

    @property
    def name(self):
        return f"{self.kind}_{self.transition.name}"

    @property
    def pin(self):
        return self.transition.pin

    def driven(self):
        """The state while CLK is low before the timed edge, and the state the pin moves to."""
        return self.transition.start, self.transition.end

    def captured(self):
        """The state whose outcome the timed cycle must show."""
        return self.transition.end if self.kind == "setup" else self.transition.start

    def preset(self):
        """The state the registers must hold before the timed edge: the old data for setup, the late data for hold."""
        return self.transition.start if self.kind == "setup" else self.transition.end


def transitions():
    """Every input change that is timed: a low address bit, a tile bit, MEN, WEN and DIN[0]."""
    found = []
    for op, wen in (("write", 1), ("read", 0)):
        base = State(wen=wen)
        for pin, field, low, high in (("addr0", "addr", 0, 1), ("addr4", "addr", 0, 16), ("men", "men", 0, 1)):
            found.append(Transition(f"{pin}_rise_{op}", pin, replace(base, **{field: low}), replace(base, **{field: high})))
            found.append(Transition(f"{pin}_fall_{op}", pin, replace(base, **{field: high}), replace(base, **{field: low})))
    found.append(Transition("wen_rise", "wen", State(wen=0), State(wen=1)))
    found.append(Transition("wen_fall", "wen", State(wen=1), State(wen=0)))
    found.append(Transition("din0_rise", "din0", State(din=0), State(din=1)))
    found.append(Transition("din0_fall", "din0", State(din=1), State(din=0)))
    return found


def affected(pin):
    """Outputs whose timing a pin sets, and so the outputs held to the push-out limit."""
    if pin.startswith("addr"):
        return set(LINES)
    if pin in ("men", "wen"):
        return set(LINES) | {"sclk", "we"}
    return {"d0"}


def tests(kind):
    """The tests of one kind in run order.

    Each test on MEN, WEN or DIN follows an address test whose constant inputs load the registers
    with the test's preset data, so no cycle is spent on presets. An address test leaves WE and D
    alike whether it passes or fails, and its own result does not depend on them.
    """
    address = [transition for transition in transitions() if transition.pin.startswith("addr")]
    order = []
    for transition in transitions():
        if transition.pin.startswith("addr"):
            continue
        test = Test(kind, transition)
        need = expected(test.preset())
        opener = next((candidate for candidate in address if expected(candidate.start)["we"] == need["we"]), None)
        if opener is None:
            raise TimingError(f"{test.name}: no address test left to preset WE = {need['we']}")
        address.remove(opener)
        if need["d0"] is not None:
            opener = replace(opener, start=replace(opener.start, din=need["d0"]), end=replace(opener.end, din=need["d0"]))
        order += [Test(kind, opener), test]
    return order + [Test(kind, transition) for transition in address]


def expected(state):
    """Outcome of a cycle: the row line that fires (or None), SCLK, and the registered WE and D[0].

    D takes DIN in every cycle but a read, and holds through a read (None)."""
    line = None
    if state.men:
        tile, row = state.addr >> 4, state.addr % ROWS
        if tile >= SLICES:
            raise TimingError(f"address {state.addr} lies in a tile that is not simulated")
        line = f"{'wl' if state.wen else 'rwl'}{row}_t{tile}"
    return {"line": line, "sclk": int(state.men and not state.wen),
            "we": int(state.men and state.wen), "d0": None if state.men and not state.wen else state.din}


def pin_levels(state):
    levels = {"men": state.men, "wen": state.wen, "din0": state.din}
    levels |= {f"addr{bit}": state.addr >> bit & 1 for bit in range(ADDRESS_BITS)}
    return levels


# Stimulus

def cycles_of(count):
    """Clock cycles of a run: a first cycle that loads the state, then one cycle a test."""
    return count + 1


def schedule(test_list, offsets):
    """{pin: [(time_ns, level)]} and the index of each test's timed change in its pin's list.

    Cycle 0 loads the first test's state. Test i owns cycle i + 1: every pin takes the test's old
    state at the falling edge before it, and the timed pin moves offset ns before the edge (setup) or
    after it (hold).
    """
    waves = {pin: [(0.0, 0)] for pin in DRIVEN}
    marks = []

    def move(time, state):
        for pin, level in pin_levels(state).items():
            if pin not in waves:
                if level:
                    raise TimingError(f"{pin} is tied low in the bench")
                continue
            points = waves[pin]
            if points[-1][1] != level:
                if time < points[-1][0] + 2 * pattern.EDGE_NS:
                    raise TimingError(f"{pin} changes twice within {2 * pattern.EDGE_NS:g} ns at {time:g} ns")
                points.append((time, level))

    move(LOAD_NS, test_list[0].driven()[0])
    for index, (test, offset) in enumerate(zip(test_list, offsets)):
        timed = index + 1
        low, high = RANGES[test.kind]
        if not low <= offset <= high:
            raise TimingError(f"{test.name}: offset {offset:g} ns outside {low:g} to {high:g} ns")
        old, new = test.driven()
        move(pattern.fall_ns(timed - 1), old)
        moved = len(waves[test.pin])
        move(pattern.rise_ns(timed) + (-offset if test.kind == "setup" else offset), new)
        if len(waves[test.pin]) != moved + 1:
            raise TimingError(f"{test.name}: {test.pin} does not change at the timed edge")
        marks.append(moved)
    for cycle in range(cycles_of(len(test_list))):
        waves["clk"] += [(pattern.rise_ns(cycle), 1), (pattern.fall_ns(cycle), 0)]
    return waves, marks


# Deck

ROW_LOAD = """* Gate and wire load of one row of 16 cells, as in the decoder bench
.subckt row_load wl rwl vddc vdd vss
xpg vss wl vss vss sg13_lv_nmos w=0.2u l=0.13u m=32
xra vss rwl vss vss sg13_lv_nmos w=0.5u l=0.5u m=16
xrf vss rwl vss vss sg13_lv_nmos w=0.8u l=0.13u m=16
xrp vdd rwl vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16
xwire_wl wl vss cparasitic c=15f
xwire_rwl rwl vss cparasitic c=15f
xwire_vddc vddc vss cparasitic c=15f
.ends

* Inputs of the other 15 columns and of all 16 sense stages (kabrbl_col and kabrbl_sense sizes):
* the WE inverter with the enable PMOS gates it drives, the enable NMOS gates, the precharge
* PMOS gates, and the first two SCLK inverters
.subckt column_inputs we pre_n sclk vdd vss
xwebp web we vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=15
xwebn web we vss vss sg13_lv_nmos w=0.3u l=0.13u m=15
xenp vdd web vdd vdd sg13_lv_pmos w=1u l=0.13u m=30
xenn vss we vss vss sg13_lv_nmos w=1u l=0.26u m=30
xprep vdd pre_n vdd vdd sg13_lv_pmos w=1.5u l=0.2u m=15
xckbp ckb sclk vdd vdd sg13_lv_pmos w=0.3u l=0.3u m=16
xckbn ckb sclk vss vss sg13_lv_nmos w=0.3u l=0.13u m=16
xckp ck ckb vdd vdd sg13_lv_pmos w=0.3u l=0.3u m=16
xckn ck ckb vss vss sg13_lv_nmos w=0.3u l=0.13u m=16
xckdp vdd ck vdd vdd sg13_lv_pmos w=0.3u l=0.3u m=16
xckdn vss ck vss vss sg13_lv_nmos w=0.3u l=0.13u m=16
.ends
"""


def slice_inputs():
    """Input gates of a decoder slice that is not simulated, from the slice's own gates: the
    predecoder's gates on A[3:0] and TSEL, and 16 row NAND3 inputs on each enable."""
    nets = {f"A[{bit}]": f"a{bit}" for bit in range(4)} | {"TSEL": "tsel"}
    counts = {(nets[net], kind, size): count for (net, kind, size), count in predecoder_inputs().items()}
    for enable in ("wlen", "rwlen"):
        for kind in ("p", "n"):
            counts[(enable, kind, ROW_NAND[kind])] = ROWS
    lines = ["* Input gates of a decoder slice that is not simulated (kabrbl_rowdec and kabrbl_predec sizes)",
             ".subckt slice_inputs a3 a2 a1 a0 wlen rwlen tsel vdd vss"]
    for index, ((net, kind, (width, length)), count) in enumerate(counts.items()):
        rail = "vdd" if kind == "p" else "vss"
        lines.append(f"x{net}_{kind}{index} {rail} {net} {rail} {rail} sg13_lv_{kind}mos w={width:g}u l={length:g}u m={count}")
    return "\n".join(lines + [".ends", ""])


# Address bus wire along 128 rows at the RBL's 0.6 fF a row, enable wire along one slice, and
# the column control wire of kabrbl_periph
ADDRESS_WIRE_FF = 77.0
ENABLE_WIRE_FF = 9.6
COLUMN_WIRE_FF = 23.9

# The settings of the macro bench: KLU, a looser truncation-error test and Newton voltage test
OPTIONS = ".option klu rshunt=1e12 trtol=20 vntol=1e-4"


def bus(name, width):
    return " ".join(name + str(bit) if name + str(bit) not in TIED else "tie" for bit in reversed(range(width)))


def deck(test_list, offsets, root, header, netlist, pdk_root):
    waves, _ = schedule(test_list, offsets)
    end = pattern.rise_ns(cycles_of(len(test_list))) + 5.0
    label = ", ".join(f"{test.name} {offset:.3f} ns" for test, offset in zip(test_list, offsets))
    lines = [f"* kabrbl input timing: {label}",
             f".include {header}",
             f".include {netlist}",
             f".include {pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             f".include {root}/build/netlist/kabrbl_ctrl.spice",
             f".include {root}/build/netlist/kabrbl_rowdec.spice",
             "", ROW_LOAD, slice_inputs(),
             "* Supply the macro apart from the input buffers",
             "vmacro vdd 0 {vdd}",
             "vddio vddio 0 {vdd}",
             "",
             "* Drive every timed pin through a kit buffer, and the held pins through one more"]
    for pin, points in waves.items():
        lines.append(f"v{pin}_src {pin}_src 0 pwl({stimulus.pwl(points)})")
        lines.append(f"xin_{pin} {pin} {pin}_src vddio 0 sg13g2_buf_1")
    lines.append("vtie_src tie_src 0 0")
    lines.append("xin_tie tie tie_src vddio 0 sg13g2_buf_1")

    lines += ["", "* Control logic",
              f"xctrl clk men wen {bus('addr', ADDRESS_BITS)} {bus('din', WORD_BITS)} {bus('a', 4)} "
              f"{bus('wlen', TILES)} {bus('rwlen', TILES)} {bus('tsel', TILES)} we {bus('d', WORD_BITS)} pre_n sclk vdd 0 "
              "kabrbl_ctrl",
              "", "* Decoder slices of tiles 0 and 1 with their rows"]
    for tile in range(SLICES):
        wl = " ".join(f"wl{row}_t{tile}" for row in reversed(range(ROWS)))
        rwl = " ".join(f"rwl{row}_t{tile}" for row in reversed(range(ROWS)))
        vddc = " ".join(f"vddc{row}_t{tile}" for row in reversed(range(ROWS)))
        lines.append(f"xslice{tile} {bus('a', 4)} wlen{tile} rwlen{tile} tsel{tile} {wl} {rwl} {vddc} vdd 0 kabrbl_rowdec")
        for row in range(ROWS):
            lines.append(f"xrow{row}_t{tile} wl{row}_t{tile} rwl{row}_t{tile} vddc{row}_t{tile} vdd 0 row_load")

    lines += ["", "* Input gates of the other six slices, and the wire of the address bus, the enables and TSEL"]
    for tile in range(SLICES, TILES):
        lines.append(f"xinputs{tile} {bus('a', 4)} wlen{tile} rwlen{tile} tsel{tile} vdd 0 slice_inputs")
    for tile in range(TILES):
        lines.append(f"xwire_wlen{tile} wlen{tile} 0 cparasitic c={ENABLE_WIRE_FF}f")
        lines.append(f"xwire_rwlen{tile} rwlen{tile} 0 cparasitic c={ENABLE_WIRE_FF}f")
        lines.append(f"xwire_tsel{tile} tsel{tile} 0 cparasitic c={ENABLE_WIRE_FF}f")
    for bit in range(4):
        lines.append(f"xwire_a{bit} a{bit} 0 cparasitic c={ADDRESS_WIRE_FF}f")

    lines += ["", "* Column 0 with the load of 112 rows, and the inputs of the other columns and the sense stages",
              "xcol0 d0 we pre_n bl0 blb0 rbl0 vdd 0 kabrbl_col",
              "xload0 bl0 blb0 rbl0 vdd 0 kabrbl_rowload",
              "xcolumns we pre_n sclk vdd 0 column_inputs"]
    for net in ("we", "pre_n", "sclk"):
        lines.append(f"xwire_{net} {net} 0 cparasitic c={COLUMN_WIRE_FF}f")

    lines += ["", "* Start the logic settled, the buffers and pins low, the RBL precharged and the rows at VDD"]
    lines += stimulus.logic_state(Path(root) / "build/netlist/kabrbl_ctrl.spice")
    lines.append(".ic " + " ".join(f"v(xin_{pin}.net1)={{vdd}} v({pin})=0" for pin in (*DRIVEN, "tie")))
    lines.append(".ic v(rbl0)={vdd}")
    for tile in range(SLICES):
        lines.append(".ic " + " ".join(f"v(vddc{row}_t{tile})={{vdd}}" for row in range(ROWS)))

    saved = " ".join(["vdd", "sclk", *REGISTERS, *DRIVEN, *LINES])
    lines += ["", OPTIONS,
              ".control", "set num_threads=1",
              f"save {saved}",
              f"tran 1n {end:g}n 0 5n uic",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {WAVEFORMS} {saved}",
              ".endc", ".end", ""]
    return "\n".join(lines)


# Waveforms

def load(path):
    """{name: column} of a waveform file, v(x) named x; raises TimingError when unreadable or short of a column."""
    try:
        waves = read_waveforms(path)
    except (OSError, ValueError) as error:
        raise TimingError(f"unreadable waveforms: {error}") from None
    needed = ["time", "vdd", "clk", "sclk", *REGISTERS, *LINES]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise TimingError(f"{path}: missing columns {' '.join(missing)}")
    if len(waves["time"]) < 10 or np.any(np.diff(waves["time"]) <= 0):
        raise TimingError(f"{path}: time does not increase over at least 10 points")
    return waves


def crossings(time, value, level, direction=0):
    """Times at which value crosses level (rising +1, falling -1, both 0), interpolated."""
    above = value > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if direction > 0:
        index = index[~above[index]]
    elif direction < 0:
        index = index[above[index]]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def within(time, start, stop):
    return (time >= start) & (time < stop)


# Judgement

@dataclass
class Outcome:
    passed: bool
    offset_ns: float
    events: dict
    reasons: list


def judge(waves, test_list, offsets, references=None):
    """Outcome of every test of one run.

    references holds each test's event delays (ns after CLK rising at the pin) from the run at the
    safe end of the ranges; without it only the logic is judged and the delays are returned.
    """
    time = waves["time"]
    vdd = float(np.median(waves["vdd"]))
    if vdd <= 0:
        raise TimingError("supply is not positive")
    half, glitch = vdd / 2, GLITCH_SHARE * vdd
    settled = time >= SETTLE_NS * 1e-9
    time = time[settled]
    waves = {name: value[settled] for name, value in waves.items()}
    rise = crossings(time, waves["clk"], half, +1)
    fall = crossings(time, waves["clk"], half, -1)
    cycles = cycles_of(len(test_list))
    if len(rise) != cycles or len(fall) != cycles:
        raise TimingError(f"expected {cycles} CLK cycles, found {len(rise)} rising and {len(fall)} falling edges")

    sources, marks = schedule(test_list, offsets)
    edges = {}
    for pin in sorted({test.pin for test in test_list}):
        if pin not in waves:
            raise TimingError(f"missing column {pin}")
        edges[pin] = crossings(time, waves[pin], half)
        if len(edges[pin]) != len(sources[pin]) - 1:
            raise TimingError(f"{pin}: {len(sources[pin]) - 1} changes driven, {len(edges[pin])} seen at the pin")

    outcomes = []
    for index, test in enumerate(test_list):
        timed = index + 1
        start, stop = rise[timed], fall[timed]
        end = rise[timed + 1] if timed + 1 < cycles else time[-1]
        window = within(time, start, end)
        change = edges[test.pin][marks[index] - 1]
        offset = (start - change if test.kind == "setup" else change - start) * 1e9
        after = expected(test.captured())
        preset = expected(test.preset())
        events, reasons = {}, []

        # Addressed line and SCLK: rise within the high phase and stay up to CLK falling
        pulses = {name: after["line"] == name for name in LINES}
        pulses["sclk"] = bool(after["sclk"])
        for name, fires in pulses.items():
            value = waves[name]
            if fires:
                up = crossings(time, value, half, +1)
                up = up[(up >= start) & (up <= stop)]
                if len(up) == 0:
                    reasons.append(f"{name} does not rise above VDD/2 in the high phase")
                    continue
                held = within(time, up[0], stop) & (time > up[0])
                if np.any(value[held] < half):
                    reasons.append(f"{name} falls below VDD/2 before CLK falls")
                events[name] = (up[0] - start) * 1e9
            elif np.max(value[window], initial=0.0) > glitch:
                reasons.append(f"{name} reaches {np.max(value[window]) / vdd:.2f} VDD")

        # Registers: one clean change to the new value, or none
        for name in REGISTERS:
            value = waves[name]
            old = int(np.interp(start, time, value) > half)
            new = old if after[name] is None else after[name]
            if name in affected(test.pin) and preset[name] is not None and old != preset[name]:
                raise TimingError(f"{test.name}: {name} is {old} before the timed edge, {preset[name]} expected")
            if old == new:
                swing = np.max(value[window], initial=0.0) if new == 0 else vdd - np.min(value[window], initial=vdd)
                if swing > glitch:
                    reasons.append(f"{name} moves {swing / vdd:.2f} VDD from its level")
                continue
            moves = crossings(time[window], value[window], half)
            if len(moves) != 1:
                reasons.append(f"{name} crosses VDD/2 {len(moves)} times, once expected")
                continue
            events[name] = (moves[0] - start) * 1e9

        # Push-out of what the timed pin drives, against the settled reference
        if references is not None:
            for name in sorted(affected(test.pin) & set(events)):
                if name not in references[index]:
                    raise TimingError(f"{test.name}: {name} has no delay in the reference run")
                limit = references[index][name] * (1 + PUSHOUT_SHARE)
                if events[name] > limit:
                    reasons.append(f"{name} at {events[name]:.2f} ns, later than {limit:.2f} ns")

        outcomes.append(Outcome(not reasons, offset, events, reasons))
    return outcomes


# Search

def bisect(run, test_list, steps=STEPS, log=print):
    """Smallest passing offset of every test: a run at each end of its range, then steps halvings.

    run(offsets, references) returns the outcomes of one simulation. Returns, in test order, the
    offset at the pins of the last pass, the source offsets that last passed and last failed, and
    the reference delays.
    """
    fail = [RANGES[test.kind][0] for test in test_list]
    good = [RANGES[test.kind][1] for test in test_list]

    log("timing: reference run, offsets at the safe end")
    reference = run(good, None)
    broken = [f"{test.name}: {', '.join(outcome.reasons)}" for test, outcome in zip(test_list, reference) if not outcome.passed]
    if broken:
        raise TimingError("the settled inputs fail: " + "; ".join(broken))
    references = [outcome.events for outcome in reference]
    best = list(reference)

    log("timing: run at the failing end of the ranges")
    outcomes = run(fail, references)
    beyond = [test.name for test, outcome in zip(test_list, outcomes) if outcome.passed]
    if beyond:
        raise TimingError(f"passes at the failing end of its range: {', '.join(beyond)}")

    for step in range(steps):
        middle = [(low + high) / 2 for low, high in zip(fail, good)]
        log(f"timing: step {step + 1} of {steps}")
        outcomes = run(middle, references)
        for index, outcome in enumerate(outcomes):
            if outcome.passed:
                good[index] = middle[index]
                best[index] = outcome
            else:
                fail[index] = middle[index]
    return list(zip([outcome.offset_ns for outcome in best], good, fail, references))


# Runs

def simulate(directory, name, text):
    """Run one deck in directory and return its waveforms."""
    path = directory / f"{name}.sp"
    path.write_text(text)
    waveforms = directory / WAVEFORMS
    waveforms.unlink(missing_ok=True)
    log = directory / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(result.stdout + result.stderr)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"timing: {path.name} took {cpu / 60:.2f} CPU minutes")
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if "error" in line.lower() or "aborted" in line.lower() or "too small" in line.lower()]
    if result.returncode != 0 or failed:
        raise TimingError(f"ngspice failed on {path} (exit {result.returncode}): {'; '.join(failed[:3])}")
    waves = load(waveforms)
    waveforms.rename(directory / f"{name}.txt")
    return waves


def figures(test_list, results):
    """Worst setup or hold of each pin, with the test that sets it."""
    worst = {}
    for test, (offset, *_) in zip(test_list, results):
        key = f"{test.kind}_{test.transition.pin}_ns"
        if key not in worst or offset > worst[key][0]:
            worst[key] = (offset, test.name)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Setup or hold times of the macro inputs on transistors")
    parser.add_argument("kind", choices=sorted(RANGES))
    parser.add_argument("--steps", type=int, default=STEPS)
    args = parser.parse_args(argv)

    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"timing: {', '.join(missing)} not set; run as a signoff command bench", file=sys.stderr)
        return 2
    directory = Path(os.environ["SIGNOFF_DIR"])
    root = Path.cwd()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    test_list = tests(args.kind)
    runs = iter(range(args.steps + 2))

    def run(offsets, references):
        number = next(runs)
        text = deck(test_list, offsets, root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], pdk_root)
        waves = simulate(directory, f"{args.kind}_{number:02d}", text)
        outcomes = judge(waves, test_list, offsets, references)
        for test, offset, outcome in zip(test_list, offsets, outcomes):
            verdict = "pass" if outcome.passed else "fail: " + "; ".join(outcome.reasons)
            print(f"timing:   {test.name} at {offset:8.3f} ns ({outcome.offset_ns:8.3f} ns at the pins) {verdict}")
        return outcomes

    try:
        results = bisect(run, test_list, args.steps)
    except (OSError, TimingError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1

    # Record every test and print the worst of each pin
    with open(directory / f"{args.kind}.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["test", "pin", "offset_ns", "source_pass_ns", "source_fail_ns", "reference_delays_ns"])
        for test, (offset, good, fail, events) in zip(test_list, results):
            delays = " ".join(f"{name}={delay:.3f}" for name, delay in events.items())
            writer.writerow([test.name, test.pin, f"{offset:.3f}", f"{good:.3f}", f"{fail:.3f}", delays])
            print(f"timing: {test.name} {offset:.3f} ns")
    for key, (offset, name) in figures(test_list, results).items():
        print(f"timing: {key} set by {name}")
        print(f"{key} = {offset:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
