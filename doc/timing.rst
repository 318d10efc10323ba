Input timing
============

The macro samples its inputs at the rising edge of CLK. ADDR[6:0], MEN and WEN pass through
latches that are transparent while CLK is low and close once the buffered clock inside the
control logic has risen. WE (MEN and WEN together) is registered on the same buffered clock.
Every WLEN and RWLEN is gated by CLK itself in one NAND2 and an inverter, so the address must
have settled through its latch and the decoder's predecoders before CLK rises, or the old or
a wrong row sees a pulse. DIN[15:0] is registered on CLK gated the same way by the latched
command, in every cycle but a read, so D holds through a read.

In normal use the inputs change at the falling edge of CLK. They then have 95 ns of setup
and 105 ns of hold, far more than the times below.

Datasheet values
----------------

Times are taken at the macro pins, from the input's crossing of VDD/2 to the crossing of
CLK rising at VDD/2. A setup time is how long the input must be stable before CLK rises,
and a hold time how long after.

.. list-table::
   :header-rows: 1

   * - Input
     - Setup
     - Hold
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

These are schematic figures: the control logic, the decoder slices and the column are
simulated as transistors from their netlists, with estimated wire. ADDR[0] and ADDR[4]
were simulated for the address. ADDR[3:1] pass through the same latch and the same kind of
predecoder as ADDR[0], ADDR[6:5] through the same latch as ADDR[4] and the other gates of
the tile decode to TSEL, and DIN[15:1] through the same register as DIN[0]. Those bits were not
simulated, and the datasheet gives the whole bus the worse of its simulated bits.

Each value is the worse of ss_cold and ff_hot, plus 10 ns, rounded up to a multiple of
5 ns. The 10 ns covers what these runs
leave out: local mismatch (the runs are nominal), the estimated wire of the address bus
and of the enables, and input edges slower than those of the bench's kit buffers. It is
about a third of the delay from CLK to a row line at ss_cold (26 to 28 ns), and it costs
nothing in normal use.

Pass criterion
--------------

An input change passes when the cycle whose edge it is timed against behaves as if the
input had been stable all along. Every one of these must hold:

- The addressed row line (WL in a write, RWL in a read) rises above VDD/2 before CLK
  falls and stays above VDD/2 until CLK falls. In a read, SCLK does the same.
- No other WL or RWL of the two simulated slices, and no SCLK outside a read, rises above
  VDD/4 from CLK rising to the next CLK rising.
- WE and D[0] take the value registered at that edge. A register that keeps its value
  moves less than VDD/4 from its rail, and one that changes crosses VDD/2 exactly once.
- Push-out: each output that the timed input drives (the row lines for ADDR, the row
  lines, SCLK and WE for MEN and WEN, D[0] for DIN) crosses VDD/2 no more than 10 % later,
  counted from CLK rising, than in the settled run of the same sequence.

The settled run changes every setup input 75 ns before the edge and every hold input
85 ns after it, in source times. At the pins, the buffer of CLK, which carries the heavier
load, is about 9 ns slower than an input's at ss_cold and 0.7 ns at ff_hot, which adds to a
setup and takes from a hold. The boundary of each change is found by bisection with a
fixed count of steps (8), and the tables give the smallest offset that passed, so each
figure errs on the safe side by up to the last step: 0.63 ns for setup and 0.57 ns for hold.

Testbench
---------

The testbench holds the control logic (kabrbl_ctrl, the Yosys netlist as the kit's
transistor cells) and the decoder slices of tiles 0 and 1, each with the gate and wire
load of its 16 rows as in the decoder bench. The input gates of the other six slices load
the address bits, their enables and their TSEL lines. The address bus carries 77 fF of
wire (128 rows at the RBL's 0.6 fF a row), and each enable and TSEL line 9.6 fF. D[0]
drives column 0 (kabrbl_col) with the load of 112 rows, and WE, PRE_N and SCLK also drive
the input gates of the other 15 columns and of the 16 sense stages. Every timed pin (CLK,
MEN, WEN, ADDR[0], ADDR[4], DIN[0]) is driven through its own sg13g2_buf_1 with 1 ns
source edges, and the held pins through one more.

Each run has 16 changes of one kind, each timed against its own CLK cycle of 200 ns with a
105 ns high phase:

.. list-table::
   :header-rows: 1

   * - Input
     - Changes
   * - ADDR[0]
     - row 0 to row 1 and back, in a write and in a read
   * - ADDR[4]
     - tile 0 to tile 1 and back, row 0, in a write and in a read
   * - MEN
     - idle to active and back, in a write and in a read
   * - WEN
     - read to write and back
   * - DIN[0]
     - 0 to 1 and back, in a write

A setup change takes the pin from its old to its new level before the edge, and the cycle
must show the new state. A hold change moves the pin away from the captured level after
the edge, and the cycle must show the captured state. Each change on MEN, WEN or DIN
follows a cycle whose other inputs load WE and D with the data that the change must
overwrite (the old data for setup, the late data for hold), so no cycle is spent on a
preset.

The testbench is a command bench. ``python3 -m kabrbl.timing setup`` (or ``hold``)
writes each deck into the run folder, runs ngspice, judges the waveforms and bisects.
It writes setup.csv (or hold.csv) with the boundary of every change and the reference
delays, and prints the worst of each input as a figure (setup_addr0_ns and so on).

Results
-------

Every change met the criterion in the settled run and failed at the far end of its range
at both corners. The figures are the worst change of each input, in ns at the pins.

ADDR[0], rows 0 and 1 of tile 0:

.. list-table::
   :header-rows: 1

   * - Time
     - ss_cold
     - ff_hot
     - Worst change at ss_cold
   * - Setup
     - 41.1 ns
     - 3.2 ns
     - row 0 to row 1, read
   * - Hold
     - 18.9 ns
     - 1.1 ns
     - row 1 captured, row 0 late, write

ADDR[4], row 0 of tiles 0 and 1:

.. list-table::
   :header-rows: 1

   * - Time
     - ss_cold
     - ff_hot
     - Worst change at ss_cold
   * - Setup
     - 50.7 ns
     - 3.3 ns
     - tile 1 to tile 0, read
   * - Hold
     - 18.9 ns
     - 1.1 ns
     - tile 1 captured, tile 0 late, write

MEN:

.. list-table::
   :header-rows: 1

   * - Time
     - ss_cold
     - ff_hot
     - Worst change at ss_cold
   * - Setup
     - 33.3 ns
     - 2.0 ns
     - idle to write
   * - Hold
     - 18.5 ns
     - 1.1 ns
     - read captured, idle late

WEN:

.. list-table::
   :header-rows: 1

   * - Time
     - ss_cold
     - ff_hot
     - Worst change at ss_cold
   * - Setup
     - 33.5 ns
     - 2.0 ns
     - read to write
   * - Hold
     - 18.1 ns
     - 1.2 ns
     - write captured, read late

DIN[0]:

.. list-table::
   :header-rows: 1

   * - Time
     - ss_cold
     - ff_hot
     - Worst change at ss_cold
   * - Setup
     - -4.5 ns
     - 0.1 ns
     - 0 to 1
   * - Hold
     - 21.1 ns
     - 1.1 ns
     - 1 captured, 0 late

At ss_cold the setup of ADDR, MEN and WEN is set by the push-out of the new row line,
which must wait for the address or the command to pass the latch and the predecoders. The
longest is that of ADDR[4], because a change of tile must pass the latch, the tile decode
and the new tile's TSEL line before its predecoder can raise a line. Their
hold is set by the latch, which passes a late change through to the row lines for about
19 ns after CLK rises at ss_cold. A late change of MEN from idle to write, for example,
writes the addressed row in a cycle that should be idle. DIN is registered on CLK through
the data registers' own NAND2 and inverter, whose edge comes about as early as that of the
buffered clock, so its setup is negative at ss_cold and its hold is a little longer than
that of the latches. Both DIN figures at ss_cold are set by the push-out of D. At ff_hot
every hold lies between 0.5 and 1.2 ns, within one step of the search, so the worst change
there is not told apart.

Running the benches
-------------------

Run both benches from the project's root with

.. code-block:: sh

   make timing

which runs, for each of input_setup and input_hold,

.. code-block:: sh

   signoff sim crossings/kabrbl_timing.toml input_setup --corner ss_cold,ff_hot -j 2 --out build/timing/input_setup

crossings/kabrbl_timing.toml includes signoff/kabrbl.toml and adds only the two benches,
so the corners and the cell netlists are those of CI. It lies outside signoff/ because
CI runs every configuration there.

Record
------

Both benches were run on 2026-12-28 on the circuits of commit e06085e, with the two
corners side by side, by the commands above, while up to fourteen other simulations shared
the machine's eight cores. input_setup took 69.7 CPU minutes and input_hold 66.0, and each
of the 40 ngspice runs took 2.6 to 4.0 CPU minutes: the testbench holds about 1,900 PSP103
instances, and a run of 17 cycles takes about 2,000 time points. On the circuits of
commit aa0da0e, before the data registers took their own clock, the setup of ADDR[4] at
ss_cold was 49.4 ns and the holds of ADDR, MEN and WEN 20.7 to 21.6 ns. The buffered
clock now drives 16 registers fewer, the latches close earlier, and those holds fell by 2.2
to 2.7 ns while the tile change's setup rose by 1.3 ns, so the datasheet's ADDR setup rose
from 60 to 65 ns and those holds fell from 35 to 30 ns. Every run folder under build/timing/ keeps its decks, logs and
waveforms.
