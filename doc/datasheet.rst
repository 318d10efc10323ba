kabrbl datasheet
================

kabrbl is a 128-word by 16-bit static memory for the always-on domain of a
power-management chip, on IHP SG13G2 with sg13_lv devices. It reads and writes from
0.55 V to 0.66 V and from 0 C to 70 C, and it is meant to keep trim words and a fault log
while the main rails are down. You clock it with one CLK and get a word out of DOUT after
the falling edge of each read cycle.

Every figure in this datasheet is tagged with its source:

- *extracted*: transistors, with the 16 x 16 array drawn in Magic and extracted
  (capacitance only), the other blocks as schematics;
- *schematic*: transistors, every block a schematic with estimated wire loads;
- *model*: the RBL model of kabrbl/model.py, with parameters from block simulations at the
  same corner.

No figure is trimmed. Unless a row says otherwise, the figures come from the run of
``bash .ci/run`` on a clean clone of commit 225ddbb on 2026-12-28 (signoff run on
signoff/kabrbl.toml and signoff/kabrbl_array.toml), whose reports are build/signoff/kabrbl
and build/signoff/kabrbl_array. In that run the flow's timing script stopped, because it
still expected 17 enable gates where the data registers' clock gate makes 18. Commits
e39ab5f and 4178c5a mend the script and the flow's constraints on that gate, and the
flow's figures below come from ``make flow`` on 4178c5a.

Organisation
------------

A word is a row, so every access reads or writes all 16 bits and no cell is ever
half-selected. The 128 rows are grouped in eight tiles of 16, each with its own decoder
slice, and only the slice of the addressed tile decodes the row address. Each column has a read bit line (RBL) and a write pair (BL, BLB), each shared by
the 128 cells of the column.

::

   CLK MEN WEN ADDR[6:0] DIN[15:0]
          |
   +--------------+  A[3:0], WLEN[t], RWLEN[t],  +---------------------------+
   | kabrbl_ctrl  |  TSEL[t]                     | kabrbl_rowdec (one a tile)|
   | latches, tile|----------------------------->|                           |
   | select, phase|                              | WL RWL VDDC [15:0]        |
   |              |  WE, D[15:0], PRE_N, SCLK    +------------|--------------+
   +--------------+-------------+                             v
                                v                 +---------------------------+
                      +-------------------+  BL   | kabrbl_array, 16 x 16     |
                      | kabrbl_col  x16   |<----->| cells a tile              |
                      | write driver, RBL |  BLB  |                           |
                      | precharge         |  RBL  |                           |
                      +---------|---------+       +---------------------------+
                                v RBL
                      +-------------------+
                      | kabrbl_sense x16  |----> DOUT[15:0]
                      +-------------------+

The cell has ten transistors: a cross-coupled pair on a row supply (VDDC), two write
access devices on WL, and a four-transistor read buffer on RWL and the RBL. While RWL is
low, the buffer's inner node is held at VDD, so the 127 unaccessed cells of a column feed
the RBL rather than discharge it, whatever they store. During a write the decoder releases
the written row's VDDC, which lets the write access devices flip the cell at 0.55 V.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - clock, one access a cycle
   * - MEN
     - in
     - macro enable, latched while CLK is low; low for idle and standby
   * - WEN
     - in
     - write enable, latched while CLK is low; high to write, low to read
   * - ADDR[6:0]
     - in
     - word address, latched while CLK is low; ADDR[6:4] selects the tile
   * - DIN[15:0]
     - in
     - write data, registered on the rising edge of CLK in a write or an idle cycle, not in a
       read
   * - DOUT[15:0]
     - out
     - read data; changes once a read, after CLK falls, and holds until the next read
   * - VDD, VSS
     - supply
     - 0.55 V to 0.66 V

Operation
---------

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 60

   * - CLK
     - MEN
     - WEN
     - Operation
   * - rising edge, high phase
     - 1
     - 0
     - read ADDR; DOUT takes the word after CLK falls; DIN is not registered, so the bit
       lines hold still
   * - rising edge, high phase
     - 1
     - 1
     - write DIN to ADDR; WL rises in the high phase and falls with CLK
   * - rising edge, high phase
     - 0
     - x
     - idle: no row is selected and DOUT holds; DIN and WE are still registered
   * - parked low
     - 0
     - x
     - standby: every row line low, every RBL precharged

Park CLK low in standby. With CLK parked high after a read the RBLs stay discharged and
the leakage more than doubles (see Electrical characteristics).

Timing
------

::

                            tsu  th
                         |<---->|<->|
   CLK      ____________________/-------------------------------\_____________/----
                                |<----------- 105 ns ---------->|<--- 95 ns ->|
   ADDR, MEN,  ==X=============== valid ========X====== may change ==X== next =======
   WEN, DIN      at the previous CLK falling                    at CLK falling
   DOUT        ======== previous word ============================X== read word ===
                                |<---------------- tacc --------->|

Inputs change at the falling edge. The sense time is the high phase itself, so the high
phase must be 105 ns at every corner and supply, and you must not stretch or shorten it.
Only the 200 ns cycle is simulated. A longer low phase keeps the RBLs precharged and the
latches open, but no bench has run one.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 26

   * - Parameter
     - Value
     - Source
     - Corner
   * - cycle time
     - 200 ns
     - extracted
     - every corner (the macro bench's clock)
   * - high phase, exactly
     - 105 ns
     - extracted
     - every corner
   * - read access, CLK rising to DOUT at VDD/2, at most, with CLK driven by a kit
       sg13g2_buf_1 at the pin and each DOUT loaded by one sg13g2_buf_1 input
     - 145.5 ns
     - extracted
     - ss_cold (limit 150 ns)
   * - setup and hold of ADDR, MEN, WEN and DIN
     - see below
     - schematic
     - worse of ss_cold and ff_hot

.. list-table:: Setup and hold at the macro pins, VDD/2 crossings (schematic)
   :header-rows: 1

   * - Input
     - Setup before CLK rising
     - Hold after CLK rising
   * - ADDR[6:0]
     - 65 ns
     - 30 ns
   * - MEN
     - 45 ns
     - 30 ns
   * - WEN
     - 45 ns
     - 30 ns
   * - DIN[15:0]
     - 15 ns
     - 35 ns

Each value is the worse of ss_cold and ff_hot plus 10 ns, rounded up to 5 ns. The slow
corner sets every one but the DIN setup: the simulated setup of ADDR, MEN and WEN is 33.3
to 50.7 ns there and the hold 18.1 to 21.1 ns. The setup is set by the delay that a late
address adds to the new row line, and the longest is that of a change of tile, which must
also pass the tile decode and the new tile's TSEL line. The hold is long because the address latch closes only once
the buffered clock inside the control logic has risen, about 19 ns after CLK at ss_cold.
The 10 ns covers mismatch, the address bus's wire and slower input edges, which the runs
leave out. doc/timing.rst gives the criterion, the simulated bits and the run (``make
timing``, 2026-12-28). Inputs that change at the falling edge, as in normal use, have 95 ns
of setup and 105 ns of hold.

Power-up
--------

D and WE inside the control logic are registers whose reset input is held inactive by a
kit tie cell. Until the tie cell's output has risen, the registers are held in reset, so WE
stays low and a write drives no bit line. At ss_cold that output rises slowly after the
supply, about 600 ns from 0 V, because the tie cell's inner PMOS has a gate drive of only
about 0.15 V there. After that WE is unknown until the next rising edge of CLK, and D until
the next rising edge that is not a read. Apply this sequence before the first access:

1. Ramp VDD with CLK and MEN low, and hold WEN, ADDR[6:0] and DIN[15:0] at valid levels.
2. Hold CLK low for at least 600 ns after VDD has settled, so that the tie cell has
   released the registers at every corner. At ss_cold after a fast ramp, a write in the
   first cycle after a wait of 95 ns was seen to be lost.
3. Give one idle cycle: raise CLK for one high phase (105 ns) with MEN still low, then lower
   it.

Every output of the control logic is then defined (no row enable, SCLK low, precharge on,
WE low, D equal to DIN at that rising edge), and you can apply the first command at that
falling edge. DOUT is not defined until the first read. The reset test in Icarus
(row logic_reset) starts the RTL and the synthesised netlist with every register and latch
unknown, holds CLK low for 95 ns and applies step 3, and finds no unknown output after
them. Icarus has no supply and its tie cell is ideal, so neither step 1 nor the length of
the wait in step 2 is simulated.

Electrical characteristics
--------------------------

The binding rows of the specification, each at the corner where it is worst. VDD and
temperature follow the corner (tt 0.60 V and 27 C, ss_cold 0.55 V and 0 C, ff_hot 0.66 V
and 70 C, sf_cold 0.55 V and 0 C, fs_hot 0.55 V and 70 C), except where a row names them.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 16 16

   * - Parameter
     - Limit
     - Value
     - Where
     - Source
   * - Read access, CLK rising to DOUT at VDD/2, CLK driven by a kit sg13g2_buf_1 at the
       pin, each DOUT loaded by one sg13g2_buf_1 input
     - at most 150 ns
     - 145.5 ns
     - ss_cold
     - extracted
   * - RBL difference, read 1 against read 0 at the sense time, 128 cells
     - at least 100 mV
     - 655.4 mV
     - ff_hot
     - extracted (cell)
   * - Hold SNM, mean minus 3 sigma of 50 samples
     - at least 40 mV
     - 173.5 mV
     - fs_hot, 0.55 V, 70 C
     - extracted (cell)
   * - Write margin on WL within a write as the macro makes it, mean minus 3 sigma of 50
       samples
     - at least 55 mV
     - 3.5 mV, missed
     - ss_cold, 0.55 V, 0 C
     - extracted (cell)
   * - Standby leakage a bit, CLK parked low, MEN low
     - at most 1.5 nA
     - 1.438 nA
     - ff_hot
     - extracted
   * - Energy of a 16-bit checkerboard read, each DOUT loaded by one sg13g2_buf_1 input
     - at most 1 pJ
     - 0.912 pJ
     - tt
     - extracted
   * - Model RBL margin against transistors
     - at most 15 %
     - 1.09 %
     - ss_cold
     - model
   * - RBL margin with 256 cells per RBL (stretch)
     - at least 50 mV
     - 347.4 mV
     - ss_cold
     - model
   * - Read access (stretch)
     - at most 100 ns
     - 145.5 ns, missed
     - ss_cold
     - extracted

The access figure holds with CLK driven by a kit sg13g2_buf_1 at the pin and each DOUT
loaded by one sg13g2_buf_1 input, as the macro bench drives and loads them. A slower CLK
edge or a heavier DOUT load lengthens it, and at ss_cold the figure has only 4.5 ns of
room. Simulate your own clock driver, CLK wire and DOUT load at ss_cold against the 150 ns
limit before you rely on it. Wire or a heavier load on DOUT raises the read energy as well
as the access: a kit register's D input with 10 fF of wire on each DOUT was seen to raise
the worst read at tt by 0.027 pJ (design notes), so place the buffer that takes DOUT at the
pin.

The 100 ns stretch row is out of reach with this sense stage: the access time holds the
whole 105 ns high phase, the SCLK delay and the capture.

Read path and power at each corner, on the macro bench (extracted array, the other
blocks schematic), CLK driven by a kit sg13g2_buf_1 and each DOUT loaded by one
sg13g2_buf_1 input. The read energy row binds at tt only, and at ff_hot a checkerboard read
takes 1.47 pJ. D holds through a read, so DIN may move at any falling edge. Each half's
worst read follows a write: at tt the read of row 6 right after the write of row 7, with
DIN moved to 0 before it, 0.911 pJ (0.912 pJ in the inverse half), and the read of row 15
after the write of row 15, whose cycle carries the address to row 0 of tile 1, 0.905 pJ.
No read that follows a read takes more than 0.883 pJ.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 12

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Read access, checkerboard and inverse (ns)
     - 111.7
     - 145.5
     - 107.2
     - 124.8
     - 111.7
   * - Read energy, checkerboard (pJ)
     - 0.911
     - 0.704
     - 1.468
     - 0.764
     - 0.776
   * - Read energy, inverse (pJ)
     - 0.912
     - 0.704
     - 1.468
     - 0.765
     - 0.776
   * - RBL capacitance (fF)
     - 118.7
     - 125.7
     - 111.4
     - 119.2
     - 118.6
   * - WL falling to the next BL change (ns)
     - 98.4
     - 117.1
     - 96.2
     - 98.1
     - 101.2
   * - Read-back errors, both halves and the march
     - 0
     - 0
     - 0
     - 0
     - 0

The march bench (a word unique by row and by column) runs at tt only.

Cell margins at 0.55 V, mean minus 3 sigma of 50 fixed-seed mismatch samples, on the
extracted cell. Every corner is run at 0.55 V, at 0 C and at 70 C.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 12

   * - Parameter
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Hold SNM at 0 C (mV)
     - 217.7
     - 220.5
     - 212.1
     - 194.2
     - 187.8
   * - Hold SNM at 70 C (mV)
     - 202.8
     - 212.8
     - 188.2
     - 197.2
     - 173.5
   * - Write margin at 0 C (mV)
     - 95.2
     - 3.5
     - 161.5
     - 50.2
     - 119.1
   * - Write margin at 70 C (mV)
     - 148.6
     - 71.0
     - 197.6
     - 105.8
     - 175.8

The write margin is the largest drop of WL below VDD that still writes one row as the
macro does: CLK through the control logic's cells, the decoder slice's NAND3 and a WL
driver on a supply that much below VDD, the bit lines from their column slices, and the
cells judged 50 ns after WL has fallen. It misses the specification's 55 mV at ss and
sf, 0 C, where the write access devices work below threshold within the high phase. No
circuit change has met it yet, and the row is open in signoff/pending. With WL at VDD
and no mismatch, the macro bench writes and reads back every word at every corner.

Read time under mismatch, CLK rising to the sense output, mean plus 3 sigma of 50
samples on the extracted cell, every device of the cell and the sense stage varying: 91.4
ns at ss_cold and 37.8 ns at sf_cold, against 95 ns (the high phase less 10 ns of capture
setup).

Standby leakage at ff_hot (extracted array), a bit of a 2,048-bit macro:

.. list-table::
   :header-rows: 1

   * - State
     - Cells
     - Decoder
     - Columns
     - Sense
     - Logic
     - Total
   * - CLK parked low, MEN low (standby)
     - 1.095 nA
     - 0.112 nA
     - 0.043 nA
     - 0.014 nA
     - 0.174 nA
     - 1.438 nA
   * - CLK parked high after a read
     -
     -
     -
     -
     -
     - 3.73 nA

Leakage is given at ff_hot only, where the specification states it. The decoder share is
that of the slice of the tile last accessed, which stays selected in standby. A slice of
another tile leaks 0.092 nA a bit (the leak bench of the same commit, run once outside CI
with the slice's TSEL low).

RBL model and column failure rate
---------------------------------

The model predicts the RBL margin and the read time of a column from its cells per RBL,
supply and temperature (doc/porting.rst gives its equation and curves). Its parameters come
from block simulations that the model bench makes at each corner, and the same bench
simulates transistor columns of 128, 256 and 512 cells to check it.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 12

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Margin, 128 cells, model (mV)
     - 599.8
     - 541.6
     - 652.5
     - 550.0
     - 545.4
   * - Margin, 128 cells, transistors (mV)
     - 602.4
     - 535.8
     - 655.4
     - 552.4
     - 549.3
   * - Margin, 256 cells, model (mV)
     - 599.6
     - 347.4
     - 648.6
     - 541.1
     - 542.7
   * - Margin, 512 cells, model (mV)
     - 594.4
     - 177.1
     - 642.4
     - 361.4
     - 534.6
   * - Read time, 128 cells, model (ns)
     - 18.2
     - 68.2
     - 9.9
     - 28.4
     - 27.3
   * - Read time, 128 cells, transistors (ns)
     - 18.7
     - 69.5
     - 10.4
     - 29.3
     - 28.1
   * - Read stack sigma, ln(I) (%)
     - 5.3
     - 13.0
     - 3.3
     - 9.2
     - 4.8
   * - Read time at 3 sigma of the read stack, model (ns)
     - 19.1
     - 73.8
     - 10.3
     - 31.0
     - 28.4

Over the five corners and 128, 256 and 512 cells the model's margin agrees with the
transistors within 7.8 % and its read time within 5.9 %. The transistor read times hold
RWL high and the precharge off until the sense output switches.

The column failure rate is the probability that a column of 128 cells holds a cell whose
read 0 does not switch the sense output within 95 ns of CLK rising. The model bench takes
the sigma of the read stack current from 50 fixed-seed mismatch samples of the extracted
cell at the corner, takes the stack current as log-normal, and finds the weakest stack that
the model still reads in time. At ss_cold a stack must be 7.9 sigma weak to miss, which
gives 1.3e-13 a column (1.3e-7 ppm). At the other corners no stack within 8 sigma misses,
and the figure printed (8e-14) is that bound. This rate counts the read stack's mismatch
alone. The rbl bench, where every device of the cell and the sense stage varies, gives 91.4
ns for the mean plus 3 sigma at ss_cold against 73.8 ns in the model, so the devices that
this rate leaves out spread the read time more than the read stack does. Do not read the
rate as the yield of the whole read path.

Plots
-----

The RBL of one column during a read of 1 and a read of 0, at ss_cold and ff_hot (rbl bench,
nominal, extracted cell; ``make plots``):

.. image:: img/rbl_reads.png

The butterfly of the extracted cell at fs_hot, 0.55 V and 70 C, the corner with the
smallest hold SNM (hold bench, nominal; ``make plots``):

.. image:: img/butterfly.png

The model's margin and read time against the cells per RBL, with the transistor columns
(``make model-curves``; doc/porting.rst):

.. image:: img/model_cells.png

The drawn 16 x 16 array (layout/plot_array.py):

.. image:: img/kabrbl_array.png

Control logic implementation
----------------------------

The control logic is synthesised by Yosys onto the kit's sg13g2 standard cells, and the
macro bench simulates those cells as transistors at the corner's supply. The kit's
standard-cell Liberty starts at 1.08 V (slow, 125 C) and 1.32 V (fast, -40 C), and there is
none at 0.55 V. The OpenROAD flow (flow/run.py) therefore places, routes and times the
logic at the kit's slow and fast Liberty corners with a 5 % derate, and shows nothing about
its timing at 0.55 V, which the macro bench shows on transistors. Its clock tree also
rebuilds the hand-placed buffers on CLK and PRE_N, so the routed netlist differs from the
simulated one.

.. list-table:: OpenROAD flow of the control logic (kit Liberty corners, 5 % derate)
   :header-rows: 1

   * - Figure
     - Value
   * - Routing violations (router DRC, unrouted nets, antenna)
     - 0
   * - Setup slack, slow corner (1.08 V, 125 C)
     - 0.548 ns
   * - Hold slack, slow corner
     - 0.472 ns
   * - Setup slack, fast corner (1.32 V, -40 C)
     - 0.234 ns
   * - Hold slack, fast corner
     - 0.195 ns

The worst setup paths are MEN and WEN reaching their latches just before the latches open
at the falling edge. A later arrival borrows time through the open latch, so these paths
are not tight. The worst hold paths are the checks that the SDC puts on each enable gate,
which the flow met with delay cells; the gate of the data registers' clock is checked by
OpenSTA as a clock gate of its own, to CLK rising and falling. The self-checking testbench (row logic_bench) runs
directed and random read, write and idle cycles over every tile and row on the RTL and on
the synthesised netlist with no failed check.
