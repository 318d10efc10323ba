"""Type out the macro and march benches."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from kabrbl import pattern  # noqa: E402
from kabrbl.readback import CHARGE_FARADS  # noqa: E402
from xschem.gen_array import COLUMN_PITCH_UM, METAL_FF_PER_UM  # noqa: E402
from kabrbl.timing import ADDRESS_WIRE_FF, ENABLE_WIRE_FF  # noqa: E402
from xschem.gen_rowdec import PREDECODED, ROW_NAND, WL_DRIVER, predecoder_inputs  # noqa: E402

BITS = pattern.WORD_BITS
ROWS = pattern.ROWS
TITLES = {"macro": "checkerboard written and read", "macro_inverse": "the inverse written and read, then a one-bit change",
          "march": "a word unique by row and by column"}
CHARGE = f"{CHARGE_FARADS * 1e9:g}n"
LINE_WIRE_FF = BITS * COLUMN_PITCH_UM * METAL_FF_PER_UM
STARTS = {"macro": "every cell at 0", "macro_inverse": "the checkerboard", "march": "every cell at 0"}
TILES = 8

# Standby states of the leak bench: (name, stored data, BL/BLB driven with the inverse word, CLK parked high)
STATES = [("data0_driven", 0, 1, 0), ("data1_driven", 1, 1, 0), ("data0_floating", 0, 0, 0), ("data1_floating", 1, 0, 0),
          ("parked_high", 0, 1, 1)]
SETTLE = "2u"
LINES = ("bl", "blb", "rbl")
SHARES = ("cells", "rowdec", "columns", "sense", "logic")

# Write bench: CLK rise, end of the first probe, and the bisection's start, first step and most probes
WRITE_RISE_NS = 10
WRITE_STOP_NS = 240
WRITE_START_MV = 120
WRITE_STEP_MV = 32
# Nominal write margin in mV at 0.55 V, 0 C and 70 C (signoff sim write --samples 0), by the kit's
# sg13g2_lv_nmos_dphibo, which tells the process corner. There the search starts at the margin,
# interpolated in temperature, with a shorter first step.
WRITE_NOMINAL_MV = {0.9915: (135, 190), 1.2070: (53, 116), 0.8137: (200, 243), 1.0993: (99, 153), 0.9026: (141, 200)}
WRITE_NEAR_STEP_MV = 15
WRITE_HOT_C = 70
WRITE_PROBES = 16
WRITE_LOWEST_MV = -200
WRITE_STEP_MAX_NS = 5
CELL_PG, CELL_PU, CELL_PD = (0.2, 0.13), (0.15, 1.0), (0.2, 0.13)
# Extracted wire of the drawn array in fF: BL and BLB a row, WL and VDDC a cell
BL_WIRE_FF, BLB_WIRE_FF, WL_WIRE_FF, VDDC_WIRE_FF = 0.62, 0.54, 2.04, 1.29
WRITE_JUDGED = ("xcell0.q", "xcell0.qb", "xcell1.q", "xcell1.qb", "vddc")


def initial_conditions(levels, per_line):
    """.ic lines that start each node at VDD times its level, per_line nodes a line."""
    nodes = [f"v({node})={{vdd*{level}}}" for node, level in levels.items()]
    return [".ic " + " ".join(nodes[start:start + per_line]) for start in range(0, len(nodes), per_line)]


def bus(prefix, width=BITS):
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(width)))


def deck(name):
    cells = [(row, bit) for row in range(ROWS) for bit in range(BITS)]
    stored = pattern.STORED[name]
    lines = [f"* kabrbl {name} bench: {TITLES[name]} (typed out by benches/gen_benches.py)",
             ".include ../build/netlist/kabrbl_ctrl.spice",
             ".include ../build/netlist/kabrbl_array.spice",
             ".include ../build/netlist/kabrbl_periph.spice",
             ".include ../build/netlist/kabrbl_rowload.spice",
             f".include ../build/stimulus/{name}.sp",
             "",
             "* Supply the macro apart from the input buffers and output loads",
             "vmacro vdd 0 {vdd}",
             "vddio vddio 0 {vdd}",
             "",
             "* Hold the upper address bits at tile 0 until the macro parks, when the address moves to tile 1",
             f"xctrl clk men wen {bus('addr', 7)} {bus('din')} a3 a2 a1 a0 {bus('wlen', 8)} {bus('rwlen', 8)} {bus('tsel', 8)} we "
             f"{bus('d')} pre_n sclk vdd 0 kabrbl_ctrl",
             "",
             "* Place the array at the top level, where initial conditions reach its extracted cells",
             f"xarray {bus('wl')} {bus('rwl')} {bus('vddc')} {bus('bl')} {bus('blb')} {bus('rbl')} vdd 0 kabrbl_array",
             f"xperiph a3 a2 a1 a0 wlen0 rwlen0 tsel0 we pre_n sclk {bus('d')} vdd 0 {bus('dout')} {bus('wl')} {bus('rwl')} "
             f"{bus('vddc')} {bus('bl')} {bus('blb')} {bus('rbl')} kabrbl_periph",
             "",
             "* Load every column with the other 112 rows"]
    lines += [f"xload{bit} bl{bit} blb{bit} rbl{bit} vdd 0 kabrbl_rowload" for bit in range(BITS)]
    lines += ["", "* Load every output with a buffer input"]
    lines += [f"xout{bit} dout{bit}_load dout{bit} vddio 0 sg13g2_buf_1" for bit in range(BITS)]
    lines += address_load()
    vectors = ["clk", "sclk"] + [f"dout{bit}" for bit in range(BITS)] + [f"bl{bit}" for bit in range(BITS)]
    vectors += [f"wl{row}" for row in range(ROWS)]
    saves = [f"v({vector})" for vector in vectors + ["qmacro"]]
    lines += ["", "* Integrate the supply charge in the simulator, in step with its own integration of every",
              "* device charge. A trapezoid over the saved current moved by 1.2% with the tolerances.",
              "fqmacro 0 qmacro vmacro 1", f"cqmacro qmacro 0 {CHARGE}"]
    if name == "macro":
        lines += ["", "* Probe the RBL capacitance, open during the transient", "iprobe 0 rbl0 dc 0 ac 1"]
        saves.append("v(rbl0)")
    lines += [""] + [".save " + " ".join(saves[start:start + 16]) for start in range(0, len(saves), 16)]
    lines += ["", f"* Start the array with {STARTS[name]}, precharged RBLs and row supplies at VDD, to skip a costly operating point"]
    lines += [f".ic v(xarray.xcell_{row}_{bit}.q)={{vdd*{stored(row) >> bit & 1}}} "
              f"v(xarray.xcell_{row}_{bit}.qb)={{vdd*{1 - (stored(row) >> bit & 1)}}}" for row, bit in cells]
    lines += [".ic v(qmacro)=0 " + " ".join(f"v(rbl{bit})={{vdd}}" for bit in range(BITS)),
              ".ic " + " ".join(f"v(vddc{row})={{vdd}}" for row in range(ROWS))]
    lines += ["", "* Start every sense latch holding 0"]
    lines += [f".ic v(xperiph.xsense_{bit}.m)={{vdd}} v(xperiph.xsense_{bit}.mb)=0 v(xperiph.xsense_{bit}.s)=0 "
              f"v(xperiph.xsense_{bit}.sb)={{vdd}}" for bit in range(BITS)]
    lines += ["", "* Solve with KLU, a sixth faster than the default solver with the same waveforms. At sf_cold a run",
              "* stopped with \"timestep too small\" at the CLK input buffer, and passed with 1 pS from each node to ground.",
              "* Loosen the truncation-error test (trtol 20 in place of 7) and the absolute voltage tolerance of the",
              "* Newton test (vntol 50 uV in place of 1 uV); with vntol 0.1 mV this saved a quarter to a third of the",
              "* time with access and energy within 0.2%. trtol 20 or 12 with the default vntol, and trtol 20 with",
              "* 10 uV, stopped runs with \"timestep too small\" as sense latches switched. A looser reltol stopped",
              "* runs at ss_cold and sf_cold.",
              "* vntol 0.1 mV stopped runs at the CLK input buffer while A[3:0] moved: the march at tt with the whole",
              "* address load, the checkerboard half at ss_cold once the data registers took their own clock. 1 aF",
              "* from each node to ground let those through but stopped the inverse half at ss_cold.",
              ".option klu rshunt=1e12 trtol=20 vntol=5e-5"]
    lines += [".tran 1n {tstop} 0 25n uic", "", ".control", "set num_threads=1", "run"]
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat {' '.join(vectors)} qmacro"]
    if name == "macro":
        lines += ["", "* Take the RBL capacitance from its admittance at 10 MHz in standby. The AC analysis finds its",
                  "* own operating point, so none is run ahead of it.",
                  "ac lin 1 10meg 10meg", "let rbl_cap_ff = 1e15*imag(1/v(rbl0))/(2*pi*1e7)", "print rbl_cap_ff"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def predecoded_net(prefix, net):
    """A slice's predecoded line PL[v] or PH[v] as a deck net, prefix_plv."""
    return f"{prefix}_{net[:2].lower()}{net[3]}"


def predecoded_nets(prefix):
    """The predecoder's outputs in its port order, PL[3:0] then PH[3:0]."""
    return " ".join(predecoded_net(prefix, net) for group in (PREDECODED[:4], PREDECODED[4:]) for net in reversed(group))


def line_load(prefix, count):
    """The gates of the row NAND3s on each predecoded line, eight a slice."""
    lines = []
    for net in PREDECODED:
        line = predecoded_net(prefix, net)
        lines += [mos(f"x{line}_load_p", "vdd", line, "vdd", "p", ROW_NAND["p"], count * ROWS // 2),
                  mos(f"x{line}_load_n", "0", line, "0", "n", ROW_NAND["n"], count * ROWS // 2)]
    return lines


def address_load():
    """The rest of the macro on A[3:0] and TSEL: the other seven slices' predecoders, and the wire."""
    idle = TILES - 2
    lines = ["", "* Tile 1's predecoder, which the address takes at the end, with the gates of its 32 row NAND3s",
             f"xpredec1 a3 a2 a1 a0 tsel1 {predecoded_nets('tile1')} vdd 0 kabrbl_predec"]
    lines += line_load("tile1", 1)

    # Load A[3:0] with the gates of the six slices that are never selected
    lines += ["", "* Tiles 2 to 7 are never selected, so their TSEL stays low and no node of their predecoders moves,",
              "* as tile 1's shows until the end. They put the gates of their predecoders on A[3:0], 6-fold."]
    for (net, kind, size), count in predecoder_inputs().items():
        if net.startswith("A["):
            rail = "vdd" if kind == "p" else "0"
            bit = net[2]
            lines.append(mos(f"xidle_a{bit}_{kind}{size[0]:g}".replace(".", "p"), rail, f"a{bit}", rail, kind, size,
                             idle * count))
    lines += ["", f"* Wire of A[3:0] along the {TILES} tiles, and of the two TSEL lines that move"]
    lines += [f"xwire_a{bit} a{bit} 0 cparasitic C={ADDRESS_WIRE_FF:g}f" for bit in range(4)]
    lines += [f"xwire_tsel{tile} tsel{tile} 0 cparasitic C={ENABLE_WIRE_FF:g}f" for tile in (0, 1)]
    return lines


def leak():
    lines = ["* kabrbl leak bench: standby current of a tile by block, worst data state (typed out by benches/gen_benches.py)",
             ".include ../build/netlist/kabrbl_ctrl.spice",
             ".include ../build/netlist/kabrbl_rowdec.spice",
             ".include ../build/netlist/kabrbl_array.spice",
             ".include ../build/netlist/kabrbl_col.spice",
             ".include ../build/netlist/kabrbl_sense.spice",
             ".param data=0 drive=1 parked=0",
             "",
             "* Supply every block on its own",
             "vcells vdd_cells 0 {vdd}",
             "vrowdec vdd_rowdec 0 {vdd}",
             "vcolumns vdd_columns 0 {vdd}",
             "vsense vdd_sense 0 {vdd}",
             "vlogic vdd_logic 0 {vdd}",
             "vddio vddio 0 {vdd}",
             "",
             "* Clock the logic once so that every register holds a level, then park CLK",
             "vclk_src clk_src 0 pwl(0 0 50n 0 51n {vdd} 100n {vdd} 101n {vdd*parked})",
             "vmen_src men_src 0 {vdd*parked}",
             "xin_clk clk clk_src vddio 0 sg13g2_buf_1",
             "xin_men men men_src vddio 0 sg13g2_buf_1",
             f"xctrl clk men 0 {' '.join(['0'] * 23)} {bus('logic_a', 4)} {bus('logic_wlen', 8)} {bus('logic_rwlen', 8)} "
             f"{bus('logic_tsel', 8)} logic_we "
             f"{bus('logic_d')} logic_pre_n logic_sclk vdd_logic 0 kabrbl_ctrl",
             "",
             "* Hold the tile as after a last write of the inverse word, or after a read with CLK parked high.",
             "* It is the tile last accessed, whose slice stays selected.",
             "vlow_src low_src 0 0",
             "vhigh_src high_src 0 {vdd}",
             "vparked_src parked_src 0 {vdd*parked}",
             "vwe_src we_src 0 {vdd*drive}",
             "vd_src d_src 0 {vdd*(1-data)}",
             "xin_low low low_src vddio 0 sg13g2_buf_1",
             "xin_high high high_src vddio 0 sg13g2_buf_1",
             "xin_parked parked parked_src vddio 0 sg13g2_buf_1",
             "xin_we we we_src vddio 0 sg13g2_buf_1",
             "xin_d d d_src vddio 0 sg13g2_buf_1",
             f"xrowdec low low low low low parked high {bus('wl')} {bus('rwl')} {bus('vddc_dec')} vdd_rowdec 0 kabrbl_rowdec",
             "",
             "* Measure the row supply and bit-line currents into the array"]
    lines += [f"vvddc{row} vddc_dec{row} vddc{row} 0" for row in range(ROWS)]
    lines += [f"v{line}{bit} {line}{bit} {line}_array{bit} 0" for line in LINES for bit in range(BITS)]
    lines += ["", "* Array at the top level, where initial conditions reach its extracted cells, then columns,",
              "* sense stages and output loads",
              f"xarray {bus('wl')} {bus('rwl')} {bus('vddc')} {bus('bl_array')} {bus('blb_array')} {bus('rbl_array')} "
              "vdd_cells 0 kabrbl_array"]
    lines += [f"xcol_{bit} d we parked bl{bit} blb{bit} rbl{bit} vdd_columns 0 kabrbl_col" for bit in range(BITS)]
    lines += [f"xsense_{bit} rbl{bit} parked dout{bit} vdd_sense 0 kabrbl_sense" for bit in range(BITS)]
    lines += [f"xout{bit} dout{bit}_load dout{bit} vddio 0 sg13g2_buf_1" for bit in range(BITS)]
    lines += ["", "* Start every cell in the stored state"]
    lines += [f".ic v(xarray.xcell_{row}_{bit}.q)={{vdd*data}} v(xarray.xcell_{row}_{bit}.qb)={{vdd*(1-data)}}"
              for row in range(ROWS) for bit in range(BITS)]
    saves = ["i(vcells)", "i(vrowdec)", "i(vcolumns)", "i(vsense)", "i(vlogic)"] + [f"i(vvddc{row})" for row in range(ROWS)]
    saves += [f"i(v{line}{bit})" for line in LINES for bit in range(BITS)]
    lines += [""] + [".save " + " ".join(saves[start:start + 16]) for start in range(0, len(saves), 16)]
    lines += ["", "* Start each state from the initial conditions, with every other node at 0 V, and skip the operating",
              "* point, which took four fifths of the run. The 2 us transient settles every node: the standby current",
              "* came out 0.13 % above the run from an operating point, most of it in the sense stages' share.",
              ".option trtol=20", f".tran 50n {SETTLE} uic", "", ".control", "set num_threads=1"]
    for index, (name, data, drive, parked) in enumerate(STATES):
        if index:
            lines += ["", f"alterparam data={data}", f"alterparam drive={drive}", f"alterparam parked={parked}", "reset"]
        lines += ["run", f"* Split state {name} by block, giving the array what flows into it on the bit lines",
                  "let last = length(time) - 1", "let into_array = 0"]
        lines += [f"let into_array = into_array + (i(v{line}{bit})[last] + abs(i(v{line}{bit})[last])) / 2"
                  for line in LINES for bit in range(BITS)]
        lines += ["let vddc = 0"] + [f"let vddc = vddc + i(vvddc{row})[last]" for row in range(ROWS)]
        lines += [f"let {name} = vector({len(SHARES)})",
                  f"let {name}[0] = 1e9 * (-i(vcells)[last] + vddc + into_array) / 256",
                  f"let {name}[1] = 1e9 * (-i(vrowdec)[last] - vddc) / 256",
                  f"let {name}[2] = 1e9 * (-i(vcolumns)[last] - into_array) / 2048",
                  f"let {name}[3] = 1e9 * -i(vsense)[last] / 2048",
                  f"let {name}[4] = 1e9 * -i(vlogic)[last] / 2048"]
    # Every run leaves its vectors in its own plot, tran1 for the first state and so on
    plots = {name: f"tran{index + 1}.{name}" for index, (name, _, _, _) in enumerate(STATES)}
    standby = [plots[name] for name, _, _, parked in STATES if not parked]
    lines += ["", "* Report the worst standby state with its shares, and the parked-high case", f"let worst = {standby[0]}"]
    for vector in standby[1:]:
        lines += [f"if mean({vector}) > mean(worst)", f"  let worst = {vector}", "end"]
    lines += [f"let per_bit_na = {len(SHARES)} * mean(worst)"]
    lines += [f"let {share}_per_bit_na = worst[{index}]" for index, share in enumerate(SHARES)]
    lines += [f"let parked_high_per_bit_na = {len(SHARES)} * mean({plots['parked_high']})",
              "print per_bit_na " + " ".join(f"{share}_per_bit_na" for share in SHARES),
              "print parked_high_per_bit_na", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def array_rbl():
    # Column 0 keeps the rbl bench's net names, so that one post script reads both benches
    def net(name, bit):
        return name if bit == 0 else f"{name}{bit}"

    rows = {0: pattern.CHECKERBOARD, 1: pattern.CHECKERBOARD ^ 0xFFFF}
    lines = ["* kabrbl array_rbl bench: the drawn array read 1, 0, 1 on column 0 (typed out by benches/gen_benches.py)",
             ".include ../build/netlist/kabrbl_array.spice",
             ".include ../build/netlist/kabrbl_rowload.spice",
             ".include ../build/netlist/kabrbl_col.spice",
             ".include ../build/netlist/kabrbl_sense.spice",
             ".include sg13g2_stdcell.spice",
             "",
             "vsupply vdd 0 {vdd}",
             "",
             "* Clock: 200 ns period, 105 ns high, three reads",
             "vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 104n 200n 3)",
             "xclk1 clk_a clk_src vdd 0 sg13g2_buf_1",
             "xclk2 clk clk_a vdd 0 sg13g2_buf_2",
             "",
             "* Read enable and row selects, changed well inside the low phase",
             "vrden rden_src 0 {vdd}",
             "xrden rden rden_src vdd 0 sg13g2_buf_1",
             "vsel0 sel0_src 0 pwl(0 {vdd} 170n {vdd} 171n 0 370n 0 371n {vdd})",
             "vsel1 sel1_src 0 pwl(0 0 170n 0 171n {vdd} 370n {vdd} 371n 0)",
             "xsel0 sel0 sel0_src vdd 0 sg13g2_buf_1",
             "xsel1 sel1 sel1_src vdd 0 sg13g2_buf_1",
             "",
             "* Control stand-in: SCLK, PRE_N a buffer pair later, RWLEN",
             "xsand sclk_a clk rden vdd 0 sg13g2_and2_1",
             "xsbuf sclk sclk_a vdd 0 sg13g2_buf_4",
             "xpre1 pre_a sclk vdd 0 sg13g2_buf_1",
             "xpre2 pre_n pre_a vdd 0 sg13g2_buf_4",
             "xrand rwlen_a clk rden vdd 0 sg13g2_and2_1",
             "xrbuf rwlen rwlen_a vdd 0 sg13g2_buf_2",
             f"xwsclk sclk 0 cparasitic C={LINE_WIRE_FF:.3g}f",
             f"xwpren pre_n 0 cparasitic C={LINE_WIRE_FF:.3g}f",
             "",
             "* Decoder stand-in: NAND3 and inverter driver for rows 0 and 1; the other rows stay idle",
             "xdec0 rwlb0 rwlen sel0 vdd vdd 0 sg13g2_nand3_1",
             "xdrv0 rwl0 rwlb0 vdd 0 sg13g2_inv_2",
             "xdec1 rwlb1 rwlen sel1 vdd vdd 0 sg13g2_nand3_1",
             "xdrv1 rwl1 rwlb1 vdd 0 sg13g2_inv_2",
             "",
             "* Drawn array: rows 0 and 1 hold the checkerboard and its inverse, so every column reads the",
             "* opposite of its neighbours. Row 0 holds 1 on column 0.",
             f"xarray {' '.join(['0'] * ROWS)} {' '.join(['0'] * (ROWS - 2))} rwl1 rwl0 {' '.join(['vdd'] * ROWS)} "
             f"{' '.join(net('bl', bit) for bit in reversed(range(BITS)))} "
             f"{' '.join(net('blb', bit) for bit in reversed(range(BITS)))} "
             f"{' '.join(net('rbl', bit) for bit in reversed(range(BITS)))} vdd 0 kabrbl_array",
             "",
             "* Every column with its periphery, its 112-row load and a buffer on its output"]
    for bit in range(BITS):
        bl, blb, rbl, dout = (net(name, bit) for name in ("bl", "blb", "rbl", "dout"))
        lines += [f"xcol{net('', bit)} 0 0 pre_n {bl} {blb} {rbl} vdd 0 kabrbl_col",
                  f"{net('xsense', bit)} {rbl} sclk {dout} vdd 0 kabrbl_sense",
                  f"xload{net('', bit)} {bl} {blb} {rbl} vdd 0 kabrbl_rowload",
                  f"xdout{net('', bit)} {dout}_load {dout} vdd 0 sg13g2_buf_1"]
    lines += ["", "* Stored data, precharged RBLs, sense latches that hold 0 before the first read, and the",
              "* stand-in cells settled in the low phase"]
    lines += [".ic " + " ".join(f"v(xarray.xcell_{row}_{bit}.q)={{vdd*{rows.get(row, 0) >> bit & 1}}} "
                                f"v(xarray.xcell_{row}_{bit}.qb)={{vdd*{1 - (rows.get(row, 0) >> bit & 1)}}}"
                                for bit in range(BITS)) for row in range(ROWS)]
    lines += [".ic " + " ".join(f"v({net('rbl', bit)})={{vdd}}" for bit in range(BITS))]
    lines += [f".ic v({net('xsense', bit)}.m)={{vdd}} v({net('xsense', bit)}.mb)=0 v({net('xsense', bit)}.s)=0 "
              f"v({net('xsense', bit)}.sb)={{vdd}}" for bit in range(BITS)]
    # Clock, enable and decoder stand-ins as in the low phase before the first read, with row 0 selected
    low_phase = {"xclk1.net1": 1, "clk_a": 0, "xclk2.net1": 1, "clk": 0, "xrden.net1": 0, "rden": 1,
                 "xsel0.net1": 0, "sel0": 1, "xsel1.net1": 1, "sel1": 0,
                 "xsand.net4": 1, "xsand.net2": 0, "sclk_a": 0, "xsbuf.net1": 1, "sclk": 0,
                 "xpre1.net1": 1, "pre_a": 0, "xpre2.net1": 1, "pre_n": 0,
                 "xrand.net4": 1, "xrand.net2": 0, "rwlen_a": 0, "xrbuf.net1": 1, "rwlen": 0,
                 "xdec0.net2": 0, "xdec0.net3": 0, "rwlb0": 1, "rwl0": 0, "xdec1.net2": 0, "xdec1.net3": 0, "rwlb1": 1, "rwl1": 0}
    lines += initial_conditions(low_phase, 8)
    vectors = "v(vdd) v(clk) v(sclk) v(rbl) v(xsense.so) v(dout)"
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {vectors}",
              "* Start from the initial conditions. The operating point, with gmin stepping over the whole",
              "* array, took more than half of the run.",
              "tran 2n 700n 0 2n uic", f"wrdata array_rbl_wave.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mos(name, drain, gate, source, kind, size, count=1, bulk=None):
    width, length = size
    bulk = bulk or ("0" if kind == "n" else "vdd")
    multiple = f" m={count}" if count > 1 else ""
    return f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind}mos w={width:g}u l={length:g}u{multiple}"


def inverter(name, out, inp, n_size, p_size, count=1):
    """An inverter of kit devices, NMOS first, named NAME_n and NAME_p or by the two names given."""
    n_name, p_name = (f"{name}_n", f"{name}_p") if isinstance(name, str) else name
    return [mos(n_name, out, inp, "0", "n", n_size, count), mos(p_name, out, inp, "vdd", "p", p_size, count)]


def register_state(q, d):
    """Settled inner nodes of the kit's sg13g2_dfrbpq_1 holding q, with CLK low and d at its input."""
    return {"net5": q, "net3": q, "net12": q, "net2": 1 - q, "net1": 1 - q, "db": 1 - d, "net6": 1 - d, "net7": 1 - d,
            "net4": d, "clkneg": 1, "clkpos": 0}


def write():
    # Measured cells: column 0 holds 1 and is written 0, column 1 holds 0 and is written 1.
    # The other 14 hold alternate data and are written with what they hold.
    held = [1, 0] + [bit % 2 for bit in range(2, BITS)]
    written = [0, 1] + held[2:]
    others = BITS - 2
    lines = ["* kabrbl write bench: one row written as the macro writes it, margin on WL by bisection "
             "(typed out by benches/gen_benches.py)",
             ".include ../build/netlist/kabrbl_cell.spice",
             ".include ../build/netlist/kabrbl_header.spice",
             ".include ../build/netlist/kabrbl_col.spice",
             ".include ../build/netlist/kabrbl_rowload.spice",
             ".include sg13g2_stdcell.spice",
             f".param trise={WRITE_RISE_NS:g}e-9 tfall={{trise+{pattern.HIGH_NS:g}e-9}}",
             "",
             "* Supplies; the search sets the WL driver's supply to VDD less dv",
             "vsupply vdd 0 {vdd}",
             "vwordline wl_high 0 {vdd}",
             "",
             "* Clock through an input buffer, one write cycle with the shortest high phase",
             "vclk clk_src 0 pwl(0 0 {trise} 0 {trise+1n} {vdd} {tfall} {vdd} {tfall+1n} 0)",
             "xin_clk clk clk_src vdd 0 sg13g2_buf_1",
             "",
             "* Control logic cells of the write path, as synthesised: clock buffer, WE register, the data",
             "* registers on the data clock (typed at the end), and tile 0's write enable NAND2 and inverter.",
             "* The data changed at the falling edge before.",
             "xclock_buffer clk_buffered clk vdd 0 sg13g2_buf_4",
             "xwrite_gate wlen_n clk vdd vdd 0 sg13g2_nand2_2",
             "xwrite_driver wlen wlen_n vdd 0 sg13g2_inv_4",
             "xreg_we we clk_buffered vdd vdd vdd 0 sg13g2_dfrbpq_1"]
    lines += [f"xreg_d{bit} d{bit} data_clock din{bit} vdd vdd 0 sg13g2_dfrbpq_1" for bit in (0, 1)]
    lines += [f"vdin{bit} din{bit}_src 0 {{vdd*{written[bit]}}}" for bit in (0, 1)]
    lines += [f"xin_din{bit} din{bit} din{bit}_src vdd 0 sg13g2_buf_1" for bit in (0, 1)]
    lines += ["",
              "* Gate load of the other 16 NAND2 gates on CLK: seven tiles' write and eight read enables, SCLK",
              mos("xclk_load_p", "vdd", "clk", "vdd", "p", (1.12, 0.13), 16),
              mos("xclk_load_n", "clk_load_d", "clk", "clk_load_s", "n", (0.84, 0.13), 16),
              "",
              "* The other loads on the data registers' clock, the first two stages of 14 data registers, and",
              "* on clk_buffered, the nine latch gate inverters with their latches' first stage (kit sizes)",
              *inverter(("xregs_n1", "xregs_p1"), "regs_clkneg", "data_clock", (0.74, 0.13), (1.12, 0.13), others),
              *inverter(("xregs_n2", "xregs_p2"), "regs_clkpos", "regs_clkneg", (0.74, 0.13), (1.12, 0.13), others),
              *inverter(("xlatches_n1", "xlatches_p1"), "latches_gate", "clk_buffered", (0.74, 0.13), (1.12, 0.13), 9),
              *inverter(("xlatches_n2", "xlatches_p2"), "latches_gate_b", "latches_gate", (0.74, 0.13), (0.84, 0.13), 9),
              "",
              "* Decoder slice, row 0: NAND3 (WLEN next to the output), a WL driver of the slice's sizes on",
              "* a supply dv below VDD, and the row header on WL. The predecoded lines settled in the low phase.",
              mos("xnand_p0", "wlb", "wlen", "vdd", "p", ROW_NAND["p"]),
              mos("xnand_p1", "wlb", "vdd", "vdd", "p", ROW_NAND["p"]),
              mos("xnand_p2", "wlb", "vdd", "vdd", "p", ROW_NAND["p"]),
              mos("xnand_n0", "wlb", "wlen", "wlb_s1", "n", ROW_NAND["n"]),
              mos("xnand_n1", "wlb_s1", "vdd", "wlb_s2", "n", ROW_NAND["n"]),
              mos("xnand_n2", "wlb_s2", "vdd", "0", "n", ROW_NAND["n"]),
              mos("xdriver_p", "wl", "wlb", "wl_high", "p", WL_DRIVER["p"], bulk="wl_high"),
              mos("xdriver_n", "wl", "wlb", "0", "n", WL_DRIVER["n"]),
              "xheader wl vddc vdd 0 kabrbl_header",
              "",
              "* Gate load of the slice's other 15 NAND3 gates on WLEN, whose outputs stay high",
              mos("xnand_load_p", "vdd", "wlen", "vdd", "p", ROW_NAND["p"], ROWS - 1),
              mos("xnand_load_n", "vdd", "wlen", "wlen_load_s", "n", ROW_NAND["n"], ROWS - 1),
              "",
              "* Row 0: cells 0 and 1 extracted, which carry their wire of WL and VDDC. The other 14 are",
              "* written with the data that they hold, so they stand as one cell of 14-fold devices on",
              f"* their columns' bit lines, with their extracted {WL_WIRE_FF:g} fF of WL and "
              f"{VDDC_WIRE_FF:g} fF of VDDC wire a cell."]
    lines += [f"xcell{bit} wl 0 bl{bit} blb{bit} rbl{bit} vddc vdd 0 kabrbl_cell" for bit in (0, 1)]
    lines += [mos("xheld_pg_high", "others_high", "wl", "held_high", "n", CELL_PG, others),
              mos("xheld_pg_low", "others_low", "wl", "held_low", "n", CELL_PG, others),
              mos("xheld_pu_high", "held_high", "held_low", "vddc", "p", CELL_PU, others),
              mos("xheld_pu_low", "held_low", "held_high", "vddc", "p", CELL_PU, others),
              mos("xheld_pd_high", "held_high", "held_low", "0", "n", CELL_PD, others),
              mos("xheld_pd_low", "held_low", "held_high", "0", "n", CELL_PD, others),
              f"xheld_wl wl 0 cparasitic C={others * WL_WIRE_FF:.3g}f",
              f"xheld_vddc vddc 0 cparasitic C={others * VDDC_WIRE_FF:.3g}f"]
    lines += ["",
              "* Column slices 0 and 1, with the wire of WE along 16 columns; the precharge is on through a write"]
    lines += [f"xcol{bit} d{bit} we pre_n bl{bit} blb{bit} rbl{bit} vdd 0 kabrbl_col" for bit in (0, 1)]
    lines += [f"xwire_we we 0 cparasitic C={LINE_WIRE_FF:.3g}f",
              "",
              "* The other 14 columns as one of 14-fold devices: the WE inverter and the driver stacks of",
              "* a low and a high bit line, each with 127 rows' PG and the wire of 128 rows",
              mos("xothers_pweb", "others_web", "we", "vdd", "p", (0.3, 0.13), others),
              mos("xothers_nweb", "others_web", "we", "0", "n", (0.3, 0.13), others),
              mos("xothers_low_en", "others_low", "we", "others_low_n", "n", (1.0, 0.26), others),
              mos("xothers_low", "others_low_n", "vdd", "0", "n", (1.0, 0.26), others),
              mos("xothers_high_en", "others_high", "others_web", "others_high_p", "p", (1.0, 0.13), others),
              mos("xothers_high", "others_high_p", "0", "vdd", "p", (1.0, 0.13), others),
              mos("xothers_high_off_en", "others_high", "we", "others_high_n", "n", (1.0, 0.26), others),
              mos("xothers_high_off", "others_high_n", "0", "0", "n", (1.0, 0.26), others),
              mos("xothers_low_pg", "others_low", "0", "0", "n", CELL_PG, others * (ROWS * 8 - 1)),
              mos("xothers_high_pg", "others_high", "0", "0", "n", CELL_PG, others * (ROWS * 8 - 1)),
              f"xothers_low_wire others_low 0 cparasitic C={others * ROWS * 8 * BL_WIRE_FF:.4g}f",
              f"xothers_high_wire others_high 0 cparasitic C={others * ROWS * 8 * BLB_WIRE_FF:.4g}f",
              "vprecharge pre_src 0 0",
              "xin_pre pre_n pre_src vdd 0 sg13g2_buf_4",
              "",
              "* Columns 0 and 1 whole: the other 112 rows, and the tile's other 15 rows with their wire at",
              f"* the drawn array's extracted {BL_WIRE_FF:g} fF (BL) and {BLB_WIRE_FF:g} fF (BLB) a row"]
    for bit in (0, 1):
        lines += [f"xload{bit} bl{bit} blb{bit} rbl{bit} vdd 0 kabrbl_rowload",
                  mos(f"xtile_pgl{bit}", f"bl{bit}", "0", "0", "n", CELL_PG, ROWS - 1),
                  mos(f"xtile_pgr{bit}", f"blb{bit}", "0", "0", "n", CELL_PG, ROWS - 1),
                  f"xtile_bl{bit} bl{bit} 0 cparasitic C={(ROWS - 1) * BL_WIRE_FF:.3g}f",
                  f"xtile_blb{bit} blb{bit} 0 cparasitic C={(ROWS - 1) * BLB_WIRE_FF:.3g}f"]
    lines += ["",
              "* The data registers' clock: CLK through the gate and inverter of the control logic, which pass it",
              "* in a write. Typed after every other device, so that each of those keeps the mismatch draw that",
              "* it had before this gate was added.",
              "xdata_gate data_clock_n clk vdd vdd 0 sg13g2_nand2_2",
              "xdata_driver data_clock data_clock_n vdd 0 sg13g2_inv_4"]
    # Start every node of the write path settled at the end of the low phase, a read cycle
    state = {"clk": 0, "clk_buffered": 0, "data_clock_n": 1, "data_clock": 0, "wlen_n": 1, "wlen": 0, "wlb": 1, "wl": 0, "vddc": 1, "pre_n": 0,
             "others_low": 0, "others_high": 1, "others_web": 1, "others_high_p": 1,
             "held_high": 1, "held_low": 0, "regs_clkneg": 1, "regs_clkpos": 0, "latches_gate": 1, "latches_gate_b": 0,
             "xin_clk.net1": 1, "xclock_buffer.net1": 1, "xin_pre.net1": 1}
    for instance, output, q, d in [("xreg_we", "we", 0, 1)] + [(f"xreg_d{bit}", f"d{bit}", held[bit], written[bit]) for bit in (0, 1)]:
        state |= {output: q} | {f"{instance}.{node}": level for node, level in register_state(q, d).items()}
    for bit in (0, 1):
        state |= {f"din{bit}": written[bit], f"xin_din{bit}.net1": 1 - written[bit], f"rbl{bit}": 1,
                  f"bl{bit}": held[bit], f"blb{bit}": 1 - held[bit], f"xcell{bit}.q": held[bit],
                  f"xcell{bit}.qb": 1 - held[bit], f"xcell{bit}.a": 1, f"xcol{bit}.web": 1, f"xcol{bit}.db": 1 - held[bit],
                  f"xcol{bit}.bl_p": held[bit], f"xcol{bit}.blb_p": 1 - held[bit]}
    lines += ["",
              "* Start from the end of the low phase after a read: the cells hold the old data, the bit lines",
              "* float where the last write left them, and every other node has settled"]
    lines += initial_conditions(state, 6)
    lines += ["",
              "* reltol 1e-3, trtol 20 and vntol 0.1 mV take 40 % off each probe and leave the nominal margin",
              "* within 1 mV at ss_cold. trtol 40 stopped 2 of the 500 runs at a CLK edge.",
              ".option klu reltol=1e-3 trtol=20 vntol=1e-4",
              ".save v(wl) v(vddc) v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb)",
              ".csparam supply={vdd}",
              ".csparam process={sg13g2_lv_nmos_dphibo}",
              "",
              ".control",
              "set num_threads=1",
              "",
              "* Bisect dv to 1 mV: widen the step from the first probe until a write and a failure",
              "* bracket the margin, then halve. A probe writes when, 50 ns after WL has fallen, both",
              "* measured cells hold the new data with Q and QB more than VDD/2 apart, on a recovered VDDC.",
              "* A WL that never reaches half its high level writes nothing. After the first probe each",
              "* run stops 10 ns after the judging time, as long as the judging time fits. At a corner of",
              "* the kit the search starts near the nominal margin.",
              f"let dv = {WRITE_START_MV / 1000:g}",
              f"let step = {WRITE_STEP_MV / 1000:g}",
              "let celsius = $temp"]
    for process, (cold, hot) in WRITE_NOMINAL_MV.items():
        lines += [f"if abs(process - {process:g}) lt 1e-3",
                  f"  let dv = {cold / 1000:g} + {(hot - cold) / 1000:g} * celsius / {WRITE_HOT_C}",
                  f"  let step = {WRITE_NEAR_STEP_MV / 1000:g}",
                  "end"]
    lines += ["let passed = 0",
              "let failed = 0",
              "let highest_pass = 0",
              "let lowest_fail = 0",
              "let probes = 0",
              f"let stop = {WRITE_STOP_NS:g}n",
              f"while probes < {WRITE_PROBES}",
              "  let wl_high = supply - dv",
              "  alter vwordline dc=$&wl_high",
              f"  tran 1n $&stop 0 {WRITE_STEP_MAX_NS:g}n uic",
              "  let level = wl_high / 2",
              "  let wl_fall = -1",
              "  meas tran wl_fall when v(wl)=$&level fall=last > /dev/null",
              "  let writes = 0",
              "  if wl_fall gt 0",
              "    let judge = wl_fall + 50n",
              f"    if judge gt {WRITE_STOP_NS - 1:g}n",
              "      echo write: WL fell too late to judge the write",
              "      quit 1",
              "    end",
              "    if judge gt stop - 1n",
              f"      let stop = {WRITE_STOP_NS:g}n",
              "      continue",
              "    end",
              "    if probes eq 0",
              "      let stop = judge + 10n",
              "    end",
              f"    let judged = vector({len(WRITE_JUDGED)})"]
    for index, node in enumerate(WRITE_JUDGED):
        lines += ["    let state = -10",
                  f"    meas tran state find v({node}) at=$&judge > /dev/null",
                  f"    let judged[{index}] = state"]
    lines += ["    if vecmin(judged) lt -5",
              "      echo write: a node could not be measured at the judging time",
              "      quit 1",
              "    end",
              "    let writes = (judged[0] - judged[1] lt -supply/2) and (judged[2] - judged[3] gt supply/2)",
              "    let writes = writes and (judged[4] gt 0.9*supply)",
              "  end",
              "  let probes = probes + 1",
              "  echo write: probe $&probes dv $&dv V writes $&writes",
              "  if writes",
              "    let highest_pass = dv",
              "    let passed = 1",
              "  else",
              "    let lowest_fail = dv",
              "    let failed = 1",
              "  end",
              "  if passed and failed",
              "    if lowest_fail - highest_pass lt 0.0015",
              "      break",
              "    end",
              "    let dv = (highest_pass + lowest_fail) / 2",
              "  else",
              "    if writes",
              "      let dv = dv + step",
              "    else",
              "      let dv = dv - step",
              "    end",
              "    let step = 2 * step",
              f"    if dv lt {WRITE_LOWEST_MV / 1000:g} or dv gt supply",
              "      break",
              "    end",
              "  end",
              "end",
              "if passed and failed",
              "  if lowest_fail - highest_pass lt 0.0015",
              "    let margin_mv = 1000 * highest_pass",
              "    print margin_mv",
              "  end",
              "else",
              "  echo write: no bracket of the margin within the probes",
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    decks = {name: deck(name) for name in TITLES} | {"leak": leak(), "array_rbl": array_rbl(), "write": write()}
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        print(f"gen_benches: wrote {folder / name}.sp")
