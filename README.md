# kabrbl

kabrbl is a 128-word by 16-bit SRAM macro for the always-on domain of a power-management
chip, on IHP SG13G2 with sg13_lv devices. It keeps trim words and a fault log while the main
rails are down, and it reads and writes from 0.55 V to 0.66 V and from 0 C to 70 C.

The cell has ten transistors: a cross-coupled pair on a row supply (VDDC), two write access
devices, and a four-transistor read buffer on a single read bit line (RBL). While RWL is low,
the buffer's inner node is held at VDD, so the 127 idle cells on an RBL cannot discharge it.
A word is a row, so every write writes a whole row and no cell is ever half-selected. The
rows are grouped in eight tiles of 16, and each tile has its own decoder slice.

```
 CLK MEN WEN ADDR[6:0] DIN[15:0]
        |
 +--------------+  A[3:0], WLEN[t], RWLEN[t]   +---------------------------+
 | kabrbl_ctrl  |----------------------------->| kabrbl_rowdec (1 a tile)  |
 | latches, tile|                              | WL RWL VDDC [15:0]        |
 | select, phase|  WE, D[15:0], PRE_N, SCLK    +------------|--------------+
 +--------------+-------------+                             v
                              v                 +---------------------------+
                    +-------------------+  BL   | 16 x 16 kabrbl_cell       |
                    | kabrbl_col  x16   |<----->|                           |
                    | write driver, RBL |  BLB  +---------------------------+
                    | precharge         |  RBL  | kabrbl_rowload x16        |
                    +---------|---------+       | (other 112 rows)          |
                              v RBL             +---------------------------+
                    +-------------------+
                    | kabrbl_sense x16  |----> DOUT[15:0]
                    +-------------------+
```

## Results

RESULTS

Every figure above comes from the schematic (transistors with estimated wire loads). Nothing
is drawn yet, so no figure is extracted and none comes from the model. The rows that are not
met, and every part of the specification that is not built yet, are listed in
signoff/pending, which CI prints.

## Running it

You need the tools of the IHP SG13G2 flow on PATH (xschem, ngspice 45, Yosys with read_slang),
the kit under PDK_ROOT (default /opt/pdk), Python 3 with NumPy and pytest, and `signoff`, the
sign-off command that judges the project. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the whole macro at the typical corner (write, read back, access time and energy):

    make macro-tt

Run every test and the whole sign-off, on a fresh machine:

    bash .ci/run

.ci/run installs the Debian and Python packages that are missing, then runs `make test`
(the Python tests and `signoff run signoff/kabrbl.toml`) and prints signoff/pending. It
needs no HOME of its own.

`make netlists` builds every netlist from source: xschem writes the blocks, Yosys maps the
control logic onto sg13g2 standard cells, and kabrbl/netlist.py turns that into a SPICE
netlist of kit cells. `make generated` types out the regular sources again (the decoder and
tile schematics and the macro, march and leak decks), and a test checks that the committed
copies are current.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | clock, 200 ns period, 105 ns high phase; inputs change at the falling edge |
| MEN | in | macro enable, latched while CLK is low |
| WEN | in | write enable, latched while CLK is low |
| ADDR[6:0] | in | word address; ADDR[6:4] picks the tile |
| DIN[15:0] | in | write data, registered on the rising edge |
| DOUT[15:0] | out | read data, changes once per read after CLK falls and holds until the next read |
| VDD, VSS | supply | 0.55 V to 0.66 V |

Standby is CLK parked low with MEN low. Read access time runs from CLK rising to the DOUT
crossing at VDD/2, so it holds the whole high phase, the SCLK delay and the capture.

## Blocks

| Block | Source | Content |
|---|---|---|
| kabrbl_cell | xschem/kabrbl_cell.sch | 10T cell, pair on VDDC, read buffer RA, RD, RF, RP |
| kabrbl_header | xschem/kabrbl_header.sch | row supply header, off while WL is high, with a diode clamp |
| kabrbl_rowdec | xschem/kabrbl_rowdec.sch (typed out by xschem/gen_rowdec.py) | 2-to-4 predecoders, NAND3 and inverter drivers for WL and RWL, one header a row |
| kabrbl_col | xschem/kabrbl_col.sch | three-state BL and BLB drivers, RBL precharge |
| kabrbl_sense | xschem/kabrbl_sense.sch | NMOS-input inverter with a clocked pull-up and keeper, master-slave capture on SCLK falling |
| kabrbl_rowload | xschem/kabrbl_rowload.sch | the other 112 rows on BL, BLB and RBL, worst data, 112 rows of wire |
| kabrbl_tile | xschem/kabrbl_tile.sch (typed out by xschem/gen_tile.py) | decoder slice, 16 x 16 cells, 16 columns and sense stages, wire of 16 rows |
| kabrbl_ctrl | rtl/kabrbl_ctrl.sv | latches, registers, tile decode, WLEN, RWLEN, SCLK, PRE_N |

## Benches and CPU time

Every bench is a plain ngspice deck in benches/. Figures that Python takes from waveforms
(kabrbl/readback.py, rbl.py, decoder.py and butterfly.py) are product code with tests in
tests/.

CPUTIME

## Documents

- doc/design_review.rst: the faults found in the plan, their fixes, and what covers them.
- doc/design_notes.rst: each design failure met on the way, with its cause and fix.
