# kabrbl

kabrbl is a 128-word by 16-bit SRAM macro for the always-on domain of a power-management
chip, on IHP SG13G2 with sg13_lv devices. It keeps trim words and a fault log while the main
rails are down, and it reads and writes from 0.55 V to 0.66 V and from 0 C to 70 C.

The cell has ten transistors: a cross-coupled pair on a row supply (VDDC), two write access
devices, and a four-transistor read buffer on a single read bit line (RBL). While RWL is low,
the buffer's inner node is held at VDD, so the 127 idle cells on an RBL cannot discharge it.
A word is a row, so every write writes a whole row and no cell is ever half-selected. The
rows are grouped in eight tiles of 16, and each tile has its own decoder slice. The row
address A[3:0] runs to all eight slices, and the control logic's tile select TSEL[t] lets
only the addressed tile's slice decode it, so the other seven hold their predecoded lines
low while the address changes.

```
 CLK MEN WEN ADDR[6:0] DIN[15:0]
        |
 +--------------+  A[3:0], WLEN[t], RWLEN[t],  +---------------------------+
 | kabrbl_ctrl  |  TSEL[t]                     | kabrbl_rowdec (1 a tile)  |
 | latches, tile|----------------------------->|                           |
 | select, phase|                              | WL RWL VDDC [15:0]        |
 |              |  WE, D[15:0], PRE_N, SCLK    +------------|--------------+
 +--------------+-------------+                             v
                              v                 +---------------------------+
                    +-------------------+  BL   | kabrbl_array, 16 x 16     |
                    | kabrbl_col  x16   |<----->| cells, drawn in Magic     |
                    | write driver, RBL |  BLB  +---------------------------+
                    | precharge         |  RBL  | kabrbl_rowload x16        |
                    +---------|---------+       | (other 112 rows)          |
                              v RBL             +---------------------------+
                    +-------------------+
                    | kabrbl_sense x16  |----> DOUT[15:0]
                    +-------------------+
```

## Results

All figures below come from one run of both sign-off configurations on 2026-12-28, on a
clean clone of commit 225ddbb (`bash .ci/run` with an empty HOME and Debian's standard
PATH, on all eight cores, reports in build/signoff/kabrbl and build/signoff/kabrbl_array),
except the flow's. The verdicts were SIGNOFF FAIL for signoff/kabrbl.toml and SIGNOFF PASS
for signoff/kabrbl_array.toml. signoff/kabrbl.toml failed on the flow alone, whose
timing script still expected 17 enable gates where the data registers' clock gate makes
18, and on write_margin, which signoff/pending holds. Commits e39ab5f and 4178c5a mend the
script and the flow's constraints on that gate, and the flow's figures come from
`make flow` on 4178c5a. A clean-clone run of 351f54b, made the same way, exited 0 with
SIGNOFF OPEN for signoff/kabrbl.toml (write_margin alone fails, and it is pending), SIGNOFF
PASS for signoff/kabrbl_array.toml and the same flow figures, in 45.4 minutes and 290 CPU
minutes.
signoff/pending holds the write margin, which the write bench takes within the macro's own
write and which misses its limit at two conditions, and three rows of the project's own:
the CPU time of the whole run, above its budget, a limit of the sign-off tool on extracted
capacitors, and the stretch row of read access.

Against the run of commit 8914f18 that the previous figures came from, each macro half
now reads every row in row order, five of its reads right after a write and some with DIN
moved before them, and the data registers take their clock only in cycles that are not
reads, so D and the bit lines hold still through a read. The worst read, one right after
a write, takes 0.911 pJ at tt (0.912 pJ in the inverse half), against 1.243 pJ on the
same sequence before the change and 0.979 pJ for the old sequence. Read access at ss_cold
moved from 144.8 to 145.5 ns, standby at ff_hot from 1.434 to 1.438 nA a bit, and the write
margin at ss_cold and 0 C from 1.9 to 3.5 mV (49.8 to 50.2 mV at sf_cold). The hold, rbl,
array_rbl, decoder and model benches and their netlists are unchanged, and their figures
are those of the run of 8914f18.

The 16 x 16 array is drawn in Magic and every bench that holds it simulates its
extraction (capacitance only): the macro, march and leak benches hold kabrbl_array, and
the rbl, hold and write benches hold the lone cell kabrbl_cell, extracted with its tie.
Every other block is a schematic with estimated wire loads, and the 112-row load carries
the extracted wire of a row. Figures tagged model come from the RBL model, whose
parameters the model bench takes from block simulations at the same corner.

| Row | Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|---|
| function_typical | read-back errors, checkerboard written and read | 0 | 0 | tt | extracted array |
| function | the same at every corner | 0 | 0 | all five | extracted array |
| read_access | CLK to DOUT | at most 150 ns | 145.5 ns | ss_cold | extracted array |
| rbl_difference | RBL, read 1 against read 0, at the capture | at least 100 mV | 655.4 mV | ff_hot | extracted cell |
| hold_snm | hold SNM, mean minus 3 sigma, 50 samples | at least 40 mV | 173.5 mV | fs_hot, 70 C | extracted cell |
| write_margin | write margin on WL within the macro's write, mean minus 3 sigma, 50 samples | at least 55 mV | 3.5 mV, missed (50.2 mV at sf_cold, 0 C) | ss_cold, 0 C | extracted cell |
| standby_leakage | standby current a bit, worst data state | at most 1.5 nA | 1.438 nA | ff_hot | extracted array |
| read_energy | energy of a 16-bit checkerboard read | at most 1 pJ | 0.911 pJ | tt | extracted array |
| model_agreement | model RBL margin against a 128-cell transistor column | at most 15 % | 1.09 % | ss_cold | model against extracted cell |
| margin_256 (stretch) | RBL margin, 256 cells | at least 50 mV | 347.4 mV | ss_cold | model |
| read_access_fast (stretch) | CLK to DOUT | at most 100 ns | 145.5 ns, missed | ss_cold | extracted array |
| logic_bench | failed checks of the control logic's testbench, RTL and netlist | 0 | 0 | | RTL and Yosys netlist in Icarus |
| logic_reset | outputs unknown after the power-up sequence | 0 | 0 | | RTL and Yosys netlist in Icarus |
| flow_routing | routing violations of the control logic | 0 | 0 | | OpenROAD flow |
| flow_setup_slow, flow_hold_slow | setup and hold slack, kit slow Liberty, 5 % derate | at least 0 ns | 0.548, 0.472 ns | 1.08 V, 125 C | OpenROAD flow |
| flow_setup_fast, flow_hold_fast | setup and hold slack, kit fast Liberty, 5 % derate | at least 0 ns | 0.234, 0.195 ns | 1.32 V, -40 C | OpenROAD flow |
| rbl_difference_drawn | RBL difference, one column of the drawn array read 1, 0, 1 | at least 100 mV | 536.2 mV | ss_cold | extracted array |
| decoder_one_hot | decoder cycles that are not one-hot | 0 | 0 | all five | schematic |
| function_inverse | read-back errors, inverse written and read, one-bit change | 0 | 0 | all five | extracted array |
| read_access_inverse | CLK to DOUT, second half | at most 150 ns | 145.5 ns | ss_cold | extracted array |
| read_energy_inverse | energy of a checkerboard read, second half | at most 1 pJ | 0.912 pJ | tt | extracted array |
| read_energy_after_write | energy of a checkerboard read right after a write | at most 1 pJ | 0.911 pJ | tt | extracted array |
| march_errors | read-back errors, word unique by row and column | 0 | 0 | tt | extracted array |
| write_order, write_order_inverse | WL falling to the next BL change | at least 0 ns | 96.2 ns | ff_hot | extracted array |
| read_time_mismatch | CLK to sense trip, mean plus 3 sigma, 50 samples | at most 95 ns | 91.4 ns | ss_cold | extracted cell |
| rbl_wire | extracted RBL wire a row, worst column | at most 0.8 fF | 0.602 fF | | extracted array |
| latchup_tie_distance | N+ outside an NWell to a substrate tie (LU.b) | at most 20 um | 14.9 um | | drawn array |
| wide_line_spacing | spaces below the wide-line rules | 0 | 0 | | drawn array |
| model_read_time | model read time of a 128-cell column, read stack at mean plus 3 sigma | at most 95 ns | 73.8 ns | ss_cold | model |
| model_margin_256, model_margin_512 | model margin against transistor columns of 256 and 512 cells | at most 15 % | 7.7 %, 7.8 % | ss_cold | model against extracted cell |
| model_time_256, model_time_512 | model read time against transistor columns, RWL held until the trip | at most 15 % | 5.0 %, 5.9 % | ff_hot | model against extracted cell |

The rows from decoder_one_hot down are the project's own. Value and corner are the worst
over the corners that the row names. The layout rows are measured by kabrbl/kitrules.py
and kabrbl/wirecap.py, and the kit's KLayout deck finds no DRC error in the array or the
lone cell, whose LVS matches (2,560 and 10 devices).

At ff_hot the standby current splits into 1.095 nA a bit for the cells, 0.112 for the
decoder slice of the tile last accessed, 0.043 for the columns, 0.014 for the sense stages
and 0.174 for the logic. With CLK parked high after a read it is 3.73 nA a bit, because
the RBLs stay discharged, so park CLK low. One RBL of the macro is 118.7 fF at tt and
125.7 fF at ss_cold.

The write margin misses its limit. The write bench writes one row as the macro does,
from the real control cells and the slice's NAND3 to a WL driver on a supply dv below
VDD, and judges the cells 50 ns after WL has fallen. At ss_cold and 0 C the bit lines
have about 68 ns with WL high, the PG works below threshold, and the nominal margin is
54.9 mV, so mean minus 3 sigma is 3.5 mV (50.2 mV at sf_cold and 0 C). The ramp bench
that it replaces gave 58.8 mV. Three attempts at a mend, a full-swing collapse of the row
supply, a stronger PG and a negative bit line from a delay line, reached 24.0 mV at best
or broke the standby limit (doc/design_notes.rst, Write within the macro's timing). A
fourth, a negative bit line timed by each column's own bit line, met the row at every
condition in a clean-clone run of its own (62.1 mV at ss_cold and 0 C, commit bddeae8),
but the inverse half of the macro bench stopped with "timestep too small" at some corner
in both clean-clone runs of it and ran about a quarter longer, so it was reverted on main
(its commits bddeae8 and 24c7f91 stay in the history) and main's write path is unchanged. A
fifth, one negative bit line shared by the 16 columns and fired by a replica bit line,
about 20 devices in place of about 390, was tried only as a prototype on hand-edited
write decks: 79.1 mV at ss_cold and 0 C and at least 108.1 mV at the other nine
conditions (doc/design_notes.rst, Attempt 5). It is not built, and the macro decks have
not run it. The row stands in signoff/pending with that record. Three
other rows have little room: the read time under mismatch is 91.4 ns of 95, and the
heavier RWL of the drawn row costs 2.7 ns of it, read access is 145.5 ns of 150, and the
read energy is 0.912 pJ of 1. The worst read at tt follows a write, with DIN moved before
it; the tile-change read after a write takes 0.905 pJ, and no read after a read more than
0.883 pJ.

The five planted faults are each caught by their row in the same run: a decoder NAND3 on
the wrong predecoded line (decoder_one_hot), a missing tie column in the drawn array
(latchup_tie_distance), the sense stage's pull-up drawn at L 30 um in place of 3 um
(model_read_time, while model_agreement stays met because the model follows the
transistors), WE registered from WEN without MEN (logic_bench), and the data registers
clocked in every cycle, reads included (logic_bench).

The control logic is timed by the OpenROAD flow at the kit's Liberty corners only, which
start at 1.08 V. Its timing at 0.55 V is shown by the macro bench on transistors. The
flow's clock tree rebuilds the hand-placed buffers on CLK and PRE_N, so the routed
netlist is not the one that the macro bench simulates (doc/design_notes.rst).

## Running it

You need the tools of the IHP SG13G2 flow on PATH (xschem, ngspice 45, Yosys with
read_slang, Magic, Icarus Verilog, OpenROAD), OpenROAD-flow-scripts under FLOW_HOME
(default /opt/orfs/flow), the kit under PDK_ROOT (default /opt/pdk), Python 3 with NumPy,
pytest and the klayout module, and `signoff`, the sign-off command that judges the
project. Only
a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

Run the checkerboard half of the macro at the typical corner (write, read back, access
time and energy), on the extracted array:

    make macro-tt

Run every test and the whole sign-off, on a fresh machine:

    bash .ci/run

.ci/run installs the Debian packages that are missing, cleans the tree and runs `make test`
(the Python tests, then `signoff run` on signoff/kabrbl.toml and on
signoff/kabrbl_array.toml), prints the CPU time of the whole run and prints
signoff/pending. It needs no HOME of its own. `make test` and `make macro-tt` first
install NumPy, pytest and klayout into a virtual environment, build/venv, which the
Makefile puts first on PATH, because Debian's own python3 refuses pip outside one. Both
commands pass with Debian's standard PATH, where python3 is Debian's own, as well as with
a PATH that leads to another Python 3.

`make netlists` builds every netlist from source: xschem writes the blocks, Yosys maps the
control logic onto sg13g2 standard cells, and kabrbl/netlist.py turns that into a SPICE
netlist of kit cells. `make layout` runs layout/kabrbl_array.tcl in Magic, which draws
the cell, its tie and the array into build/layout (never committed). `make generated`
types out the regular sources again (the decoder, array and periphery schematics and the
macro, march, leak and array_rbl decks), and a test checks that the committed copies are
current. `make crossings` and `make second-seed` run the checks outside CI that
doc/crossings.rst records. `make model-curves` runs the model bench over supply at
ss_cold and at the other corners and plots the curves of doc/porting.rst. `make logic`
and `make flow` run the control logic's testbenches and its OpenROAD flow outside the
sign-off. `make timing` runs the setup and hold benches of doc/timing.rst, and
`make plots` the runs behind the datasheet's plots (with matplotlib).

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | clock, 200 ns period, 105 ns high phase; inputs change at the falling edge |
| MEN | in | macro enable, latched while CLK is low |
| WEN | in | write enable, latched while CLK is low |
| ADDR[6:0] | in | word address; ADDR[6:4] picks the tile |
| DIN[15:0] | in | write data, registered on the rising edge of a write or an idle cycle |
| DOUT[15:0] | out | read data, changes once per read after CLK falls and holds until the next read |
| VDD, VSS | supply | 0.55 V to 0.66 V |

Standby is CLK parked low with MEN low. Read access time runs from CLK rising to the DOUT
crossing at VDD/2, so it holds the whole high phase, the SCLK delay and the capture. The
access and the read energy hold for the clock drive and DOUT load that the datasheet names
beside them (Timing, Electrical characteristics).

## Blocks

| Block | Source | Content |
|---|---|---|
| kabrbl_cell | xschem/kabrbl_cell.sch | 10T cell, pair on VDDC, read buffer RA, RD, RF, RP |
| kabrbl_header | xschem/kabrbl_header.sch | row supply header, off while WL is high, with a diode clamp |
| kabrbl_predec | xschem/kabrbl_predec.sch (typed out by xschem/gen_rowdec.py) | address complements (NAND2 on TSEL and the bit), 2-to-4 predecoders (NAND3 on TSEL and two address terms), wire of the predecoded lines |
| kabrbl_rowdec | xschem/kabrbl_rowdec.sch (typed out by xschem/gen_rowdec.py) | the predecoder, NAND3 and inverter drivers for WL and RWL, one header a row |
| kabrbl_col | xschem/kabrbl_col.sch | three-state BL and BLB drivers, RBL precharge |
| kabrbl_sense | xschem/kabrbl_sense.sch | NMOS-input inverter with a clocked pull-up and keeper, master-slave capture on SCLK falling |
| kabrbl_rowload | xschem/kabrbl_rowload.sch | the other 112 rows on BL, BLB and RBL, worst data, 112 rows of the drawn array's extracted wire |
| kabrbl_array | xschem/kabrbl_array.sch (typed out by xschem/gen_array.py), layout/kabrbl_array.tcl | 16 x 16 cells, drawn in Magic |
| kabrbl_periph | xschem/kabrbl_periph.sch (typed out by xschem/gen_array.py) | decoder slice, 16 columns and sense stages, wire of WE, PRE_N and SCLK |
| kabrbl_ctrl | rtl/kabrbl_ctrl.sv | latches, registers, tile decode, WLEN, RWLEN, TSEL, SCLK, PRE_N |

The macro, march and leak decks place kabrbl_array at their top level beside
kabrbl_periph, so that their initial conditions reach the extracted cells.

## Layout

![The drawn 16 x 16 array](doc/img/kabrbl_array.png)

The bit cell is 7.40 um wide and 2.90 um high. Its cross-coupled pair is drawn mirror
symmetric about the cell's centre, and the read buffer sits beside it on the RBL side.
BL, BLB and RBL run vertically on Metal2, with the RBL at least 0.45 um from every other
line, and WL, RWL and VDDC run horizontally on Metal3. Rows are mirrored, so neighbouring
rows share their VDD and VSS rails. The bit cell holds no tie. A tie column 1.45 um wide
(substrate and NWell ties) stands at both edges of the array and after every group of four
columns, so no N+ lies further than 14.9 um from a substrate tie. The array is 125.65 um
by 46.40 um. The lone cell kabrbl_cell, which the rbl, hold and write benches simulate,
is the bit cell with a tie cell beside it. layout/plot_array.py writes the picture above
from the GDS that Magic writes.

Extracted wire a cell, from the array (inner row and column):

| Net | Wire a cell | Largest parts |
|---|---|---|
| RBL | 0.60 fF | next column's BL 0.29 fF |
| BL | 0.62 fF | previous column's RBL 0.29 fF |
| BLB | 0.54 fF | QB 0.13 fF, VSS 0.13 fF |
| WL | 2.04 fF | VSS 0.74 fF, RWL 0.48 fF, next row's WL 0.45 fF |
| RWL | 2.07 fF | VDDC 0.49 fF, WL 0.48 fF, VDD 0.33 fF |
| VDDC | 1.29 fF | RWL 0.49 fF, next row's VDDC 0.39 fF |

## Benches and CPU time

Every bench is a plain ngspice deck in benches/. Figures that Python takes from waveforms
(kabrbl/readback.py, rbl.py, decoder.py and butterfly.py) and from the layout
(kabrbl/kitrules.py and wirecap.py) are product code with tests in tests/.

Each time below is the wall time of single-threaded runs in the clean-clone run of
8f7fc5c of 2026-12-26, held to two cores (`taskset -c 0,1 bash .ci/run`), from the times of
each run's files, before the tile select and the whole address load. The
same run of commit b76f026, the state before these savings, was made at the same time on
two other cores of the same machine, and its times stand in brackets. The whole run of
8f7fc5c took 120.5 minutes of wall time and 232.8 CPU minutes (user and system time of
`make test`, the virtual environment, builds and Python tests included), against 130.8
minutes and 251.7 CPU minutes for b76f026. A clean-clone run of b76f026 held to two cores
on an earlier day took 141.9 minutes and 273.5 CPU minutes, and runs of the same benches
on eight cores took 199 to 247 CPU minutes on different days, so the load on the shared
machine moves these figures by a fifth or more. The same commit's documents-only successor
5c4d58d, run on a clean clone on all eight cores right after, took 47.5 minutes and 317.3
CPU minutes with the same verdicts and the same figures, most likely because eight runs
side by side slow each run by about a third against two. Compare a change only with a run
of the old version made at the same time.

| Bench | Runs in CI | Time | Figures |
|---|---|---|---|
| macro | 5 corners | 14.0 to 14.9 min each, 71.4 min in all (71.7) | errors, access_ns, energy_pj, wl_to_bl_ns, rbl_cap_ff |
| macro_inverse | 5 corners | 13.0 to 14.8 min each, 69.4 min in all (71.1) | errors, access_ns, energy_pj, wl_to_bl_ns |
| march | tt | 14.1 min (14.2) | errors |
| write | 5 corners, 0 C and 70 C, 50 samples | 4.1 s each, 34.5 min in all (4.9 s, 40.7) | margin_mv |
| rbl | ff_hot, and 50 samples at ss_cold and sf_cold | 9.7 s each, 16.4 min in all (18.2) | diff_mv, trip_ns, stack_ua, rbl_cap_ff |
| array_rbl | tt, ss_cold, ff_hot | 2.5 to 2.7 min each, 7.9 min in all (5.0 to 6.1 min each, 16.9) | diff_mv, trip_ns |
| hold | 5 corners, 0 C and 70 C, 50 samples | 0.5 s each, 4.3 min in all (4.2) | snm_mv |
| leak | ff_hot | 2.9 min (3.0) | per_bit_na and each block's share |
| decoder | 5 corners | 0.5 to 0.6 min each, 2.7 min in all (3.2) | not_one_hot, wl_delay_ns, rwl_delay_ns |
| model | 5 corners | about 0.3 min each | error_pct, margin and read time at 128, 256 and 512 cells, read_time_3sigma_ns, column_fail_ppm |
| logic | once | 1 s | failures, unknown_outputs |
| flow | once, two threads | about 1 min of wall time | route_violations, setup and hold slack at the slow and fast corners |
| drawn | once | 1 s | lub_distance_um, wide_spacing_violations, rbl_wire_ff |
| planted faults, kabrbl | decoder 5 corners, model ss_cold, logic once | 261 s of wall time | caught by decoder_one_hot, model_read_time, logic_bench |
| planted layout fault | once | 8 s | caught by latchup_tie_distance |
| DRC, LVS, extraction | both cells | 0.3 min | |

The model, logic, flow and drawn benches write no deck, so the file times give no sum for
them; their times are those of earlier runs. Three changes save time without moving a
row's corner, sample or load (doc/design_notes.rst, Two-core run): the write search
starts at each corner's nominal margin with a 15 mV step (6.6 probes a run in place of
8.1), the macro deck no longer solves an operating point ahead of its AC analysis, and
the array_rbl bench starts from initial conditions in place of an operating point of the
whole array. The macro, macro_inverse and march decks are 155 of the 233 CPU minutes,
and they stay as they were: their time sits in loading 4,768 PSP103 devices about five
times a time point at the clock edges, and every looser truncation-error test tried
stopped a run at some corner with "timestep too small".

The run is above the budget of 180 CPU minutes and above 220, and on two cores it is at
CI's limit of 120 minutes, so cpu_budget stays in signoff/pending with every try. On
2026-12-27 clean-clone runs of eba7581 and 07a684e held to two cores side by side, with
other runs on four more cores of the machine for their first hour, took 143.3 and 142.9
minutes and 279.1 and 277.7 CPU minutes, a fifth more than the two-core run of 8f7fc5c
with the same circuits, most likely from that load. 07a684e's shorter first step of the
write search (8 % less CPU time for that bench at ss_cold) stopped one of the row's 500
runs and was reverted (doc/design_notes.rst, Later tries at the two-core time).
The tile select, the whole address load and the tile change add 158 devices to each macro
deck (24 in tile 0's predecoder, 26 in the control logic, 96 for tile 1's predecoder and
the gates of its row NAND3s, 12 for the gates of the six idle slices) and 8 % to its time
points at tt (3,768 against 3,476), and no saving was found to pay for them. The
clean-clone run of 8914f18 named under Results, on all eight cores with no other run of
this project on the machine, took 61.5 minutes and 404 CPU minutes: each macro run took 21
to 24 minutes, each macro_inverse run 25 to 28 and the march 26, and the write runs, whose
deck did not change, 7.1 s each against 4.1 s in the two-core run, so most of that rise is
the machine's load. No two-core run of the tile select was made. The data registers'
clock gate adds a NAND2 and an inverter to the control logic; the clean-clone run of 225ddbb on eight
cores took 63.2 minutes and 324 CPU minutes, with the macro deck at 3,807 time points at tt.
No two-core run of it was made.
Every device is a PSP103 instance, the macro holds 4,926 of them, and the levers tried
are in doc/design_notes.rst (CPU time of the sign-off run, Two-core run). The macro and
march decks converge with trtol 20 only with the Newton test's voltage tolerance at
50 uV, for a cause not yet known, so a change to those decks should be run at every
corner before it lands.

## Documents

- doc/datasheet.rst: the user guide, with ports, operation, timing, the power-up sequence
  and every figure by corner, tagged model, schematic or extracted.
- doc/porting.rst: the reasons for 0.55 V and 128 cells per RBL, from the model and the
  transistor columns, and what a port must simulate again.
- doc/timing.rst: setup and hold of the inputs on transistors at ss_cold and ff_hot.
- doc/design_review.rst: the faults found in the plan, their fixes, and what covers them.
- doc/design_notes.rst: each design failure met on the way, with its cause and fix, and
  each try at the CPU time of the sign-off run.
- doc/crossings.rst: the benches run outside CI at the crossings of the ranges, and the
  second seed.
