"""Type out the macro and march benches."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
BITS = 16
ROWS = 16
TITLES = {"macro": "checkerboard and inverse, then a one-bit change", "march": "a word unique by row and by column"}

# Standby states of the leak bench: (name, stored data, BL/BLB driven with the inverse word, CLK parked high)
STATES = [("data0_driven", 0, 1, 0), ("data1_driven", 1, 1, 0), ("data0_floating", 0, 0, 0), ("data1_floating", 1, 0, 0),
          ("parked_high", 0, 1, 1)]
SETTLE = "2u"
LINES = ("bl", "blb", "rbl")
SHARES = ("cells", "rowdec", "columns", "sense", "logic")


def bus(prefix, width=BITS):
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(width)))


def deck(name):
    lines = [f"* kabrbl {name} bench: {TITLES[name]} (typed out by benches/gen_benches.py)",
             ".include ../build/netlist/kabrbl_ctrl.spice",
             ".include ../build/netlist/kabrbl_tile.spice",
             ".include ../build/netlist/kabrbl_rowload.spice",
             f".include ../build/stimulus/{name}.sp",
             "",
             "* Supply the macro apart from the input buffers and output loads",
             "vmacro vdd 0 {vdd}",
             "vddio vddio 0 {vdd}",
             "",
             "* Hold the upper address bits at tile 0",
             f"xctrl clk men wen {bus('addr', 7)} {bus('din')} a3 a2 a1 a0 {bus('wlen', 8)} {bus('rwlen', 8)} we {bus('d')} pre_n sclk vdd 0 kabrbl_ctrl",
             f"xtile a3 a2 a1 a0 wlen0 rwlen0 we pre_n sclk {bus('d')} {bus('dout')} {bus('bl')} {bus('blb')} {bus('rbl')} vdd 0 kabrbl_tile",
             "",
             "* Load every column with the other 112 rows"]
    lines += [f"xload{bit} bl{bit} blb{bit} rbl{bit} vdd 0 kabrbl_rowload" for bit in range(BITS)]
    lines += ["", "* Load every output with a buffer input"]
    lines += [f"xout{bit} dout{bit}_load dout{bit} vddio 0 sg13g2_buf_1" for bit in range(BITS)]
    saves = ["v(clk)", "v(sclk)"] + [f"v(dout{bit})" for bit in range(BITS)] + [f"v(bl{bit})" for bit in range(BITS)]
    saves += [f"xtile.wl[{row}]" for row in range(ROWS)] + ["i(vmacro)"]
    if name == "macro":
        lines += ["", "* Probe the RBL capacitance, open during the transient", "iprobe 0 rbl0 dc 0 ac 1"]
        saves.append("v(rbl0)")
    lines += [""] + [".save " + " ".join(saves[start:start + 16]) for start in range(0, len(saves), 16)]
    lines += ["", "* Start from an all-0 array and every other node at 0 V, as at power-up, to skip a costly operating point"]
    lines += [f".ic v(xtile.xcell_{row}_{bit}.q)=0 v(xtile.xcell_{row}_{bit}.qb)={{vdd}}" for row in range(ROWS) for bit in range(BITS)]
    lines += ["", "* KLU takes a sixth less time than the default solver; over the first seven cycles at tt it gave the same waveforms",
              "* At sf_cold the run stopped with \"timestep too small\" at the CLK input buffer as CLK fell after",
              "* cycle 16. With 1 pS from each node to ground it passed that edge, and the shunts draw under 10 nA in all",
              ".option klu rshunt=1e12", ".tran 1n {tstop} 0 10n uic", "", ".control", "run", "", "* Name the word lines for the waveform file"]
    lines += [f'let wl{row} = "xtile.wl[{row}]"' for row in range(ROWS)]
    vectors = ["clk", "sclk"] + [f"dout{bit}" for bit in range(BITS)] + [f"bl{bit}" for bit in range(BITS)]
    vectors += [f"wl{row}" for row in range(ROWS)] + ["i(vmacro)"]
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat {' '.join(vectors)}"]
    if name == "macro":
        lines += ["", "* Take the RBL capacitance from its admittance at 10 MHz in standby",
                  "op", "ac lin 1 10meg 10meg", "let rbl_cap_ff = 1e15*imag(1/v(rbl0))/(2*pi*1e7)", "print rbl_cap_ff"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leak():
    lines = ["* kabrbl leak bench: standby current of a tile by block, worst data state (typed out by benches/gen_benches.py)",
             ".include ../build/netlist/kabrbl_ctrl.spice",
             ".include ../build/netlist/kabrbl_rowdec.spice",
             ".include ../build/netlist/kabrbl_cell.spice",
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
             f"xctrl clk men 0 {' '.join(['0'] * 23)} {bus('logic_a', 4)} {bus('logic_wlen', 8)} {bus('logic_rwlen', 8)} logic_we "
             f"{bus('logic_d')} logic_pre_n logic_sclk vdd_logic 0 kabrbl_ctrl",
             "",
             "* Hold the tile as after a last write of the inverse word, or after a read with CLK parked high",
             "vlow_src low_src 0 0",
             "vparked_src parked_src 0 {vdd*parked}",
             "vwe_src we_src 0 {vdd*drive}",
             "vd_src d_src 0 {vdd*(1-data)}",
             "xin_low low low_src vddio 0 sg13g2_buf_1",
             "xin_parked parked parked_src vddio 0 sg13g2_buf_1",
             "xin_we we we_src vddio 0 sg13g2_buf_1",
             "xin_d d d_src vddio 0 sg13g2_buf_1",
             f"xrowdec low low low low low parked {bus('wl')} {bus('rwl')} {bus('vddc_dec')} vdd_rowdec 0 kabrbl_rowdec",
             "",
             "* Measure the row supply and bit-line currents into the array"]
    lines += [f"vvddc{row} vddc_dec{row} vddc{row} 0" for row in range(ROWS)]
    lines += [f"v{line}{bit} {line}{bit} {line}_array{bit} 0" for line in LINES for bit in range(BITS)]
    lines += ["", "* Array, columns, sense stages and output loads"]
    lines += [f"xcell_{row}_{bit} wl{row} rwl{row} bl_array{bit} blb_array{bit} rbl_array{bit} vddc{row} vdd_cells 0 kabrbl_cell"
              for row in range(ROWS) for bit in range(BITS)]
    lines += [f"xcol_{bit} d we parked bl{bit} blb{bit} rbl{bit} vdd_columns 0 kabrbl_col" for bit in range(BITS)]
    lines += [f"xsense_{bit} rbl{bit} parked dout{bit} vdd_sense 0 kabrbl_sense" for bit in range(BITS)]
    lines += [f"xout{bit} dout{bit}_load dout{bit} vddio 0 sg13g2_buf_1" for bit in range(BITS)]
    lines += ["", "* Start every cell in the stored state"]
    lines += [f".ic v(xcell_{row}_{bit}.q)={{vdd*data}} v(xcell_{row}_{bit}.qb)={{vdd*(1-data)}}"
              for row in range(ROWS) for bit in range(BITS)]
    saves = ["i(vcells)", "i(vrowdec)", "i(vcolumns)", "i(vsense)", "i(vlogic)"] + [f"i(vvddc{row})" for row in range(ROWS)]
    saves += [f"i(v{line}{bit})" for line in LINES for bit in range(BITS)]
    lines += [""] + [".save " + " ".join(saves[start:start + 16]) for start in range(0, len(saves), 16)]
    lines += ["", f".tran 50n {SETTLE}", "", ".control"]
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


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    decks = {name: deck(name) for name in TITLES} | {"leak": leak()}
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        print(f"gen_benches: wrote {folder / name}.sp")
