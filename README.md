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

All figures below come from one CI run on a clean clone of commit 0edd39a (2026-12-25,
`bash .ci/run`, report in build/signoff/kabrbl/report.json). A second clean-clone run on
commit 5ffdf51, after the post scripts came to share one waveform reader, gave the same
figures. Later commits change only documents. The verdict of both runs was SIGNOFF OPEN.
Every row that has its bench is met, and the open items are listed in signoff/pending.

| Row | Figure | Limit | Value | Corner | Schematic |
|---|---|---|---|---|---|
| function_typical | read-back errors, checkerboard, inverse and one-bit change | 0 | 0 | tt | kabrbl_tile, kabrbl_ctrl |
| function | the same at every corner | 0 | 0 | all five | kabrbl_tile, kabrbl_ctrl |
| read_access | CLK to DOUT | at most 150 ns | 143.7 ns | ss_cold | kabrbl_tile, kabrbl_ctrl |
| rbl_difference | RBL, read 1 against read 0, at the capture | at least 100 mV | 655.3 mV | ff_hot | kabrbl_cell, kabrbl_col, kabrbl_sense, kabrbl_rowload |
| hold_snm | hold SNM, mean minus 3 sigma, 50 samples | at least 40 mV | 174.3 mV | fs_hot, 70 C | kabrbl_cell |
| write_margin | write margin on WL, mean minus 3 sigma, 50 samples | at least 55 mV | 91.0 mV | ss_cold, 0 C | kabrbl_cell, kabrbl_header, kabrbl_col |
| standby_leakage | standby current a bit, worst data state | at most 1.5 nA | 1.423 nA | ff_hot | all blocks |
| read_energy | energy of a 16-bit checkerboard read | at most 1 pJ | 0.944 pJ | tt | kabrbl_tile, kabrbl_ctrl |
| model_agreement | model RBL margin against transistors | at most 15 % | not built | | |
| margin_256 (stretch) | RBL margin, 256 cells (model) | at least 50 mV | not built | | |
| read_access_fast (stretch) | CLK to DOUT | at most 100 ns | 143.7 ns, missed | ss_cold | kabrbl_tile, kabrbl_ctrl |
| logic_bench, logic_reset | control logic bench and reset test | 0 | not built | | |
| flow_* | routing and slack of the control logic | 0 | not built | | |
| decoder_one_hot | decoder cycles that are not one-hot | 0 | 0 | all five | kabrbl_rowdec |
| march_errors | read-back errors, word unique by row and column | 0 | 0 | tt | kabrbl_tile, kabrbl_ctrl |
| write_order | WL falling to the next BL change | at least 0 ns | 96.6 ns | ff_hot | kabrbl_tile, kabrbl_ctrl |
| read_time_mismatch | CLK to sense trip, mean plus 3 sigma, 50 samples | at most 95 ns | 86.6 ns | ss_cold | kabrbl_cell, kabrbl_col, kabrbl_sense, kabrbl_rowload |

The last four rows are the project's own. Value and corner are the worst over the corners
that the row names. At ff_hot the standby current splits into 1.096 nA a bit for the cells,
0.109 for the decoder, 0.043 for the columns, 0.012 for the sense stages and 0.163 for the
logic. With CLK parked high after a read it is 3.72 nA a bit, because the RBLs stay
discharged, so park CLK low.

Every figure above comes from the schematic (transistors with estimated wire loads). Nothing
is drawn yet, so no figure is extracted and none comes from the model. The specification
states read access on the extracted array, so read_access holds the schematic until the
array is drawn. The rows that are not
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

Each figure is the wall time of single-threaded runs in the CI run above, with eight runs
side by side on eight cores, which is close to their CPU time. The whole run took 45
minutes.

| Bench | Runs in CI | Time | Figures |
|---|---|---|---|
| macro | 5 corners | 29 to 31 min each, 152 min in all | errors, access_ns, energy_pj, wl_to_bl_ns, rbl_cap_ff |
| march | tt | 14.3 min | errors |
| write | 5 corners, 0 C and 70 C, 50 samples | 10 s each, 86 min in all | margin_mv |
| leak | ff_hot | 9.4 min | per_bit_na and each block's share |
| rbl | ff_hot, and 50 samples at ss_cold and sf_cold | 5 s each, 8.6 min in all | diff_mv, trip_ns, stack_ua, rbl_cap_ff |
| decoder | 5 corners | 0.5 min each | not_one_hot, wl_delay_ns, rwl_delay_ns |
| hold | 5 corners, 0 C and 70 C, 50 samples | 0.2 s each, 1.7 min in all | snm_mv |
| planted decoder fault | 5 corners | 2.1 min in all | caught by decoder_one_hot |

The macro bench misses its budget of 10 CPU minutes a corner. Every device is a PSP103
instance, and the bench holds about 4,900 of them (doc/design_notes.rst, CPU time).

## Documents

- doc/design_review.rst: the faults found in the plan, their fixes, and what covers them.
- doc/design_notes.rst: each design failure met on the way, with its cause and fix.
