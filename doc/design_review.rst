Design review
=============

The plan of kabrbl was reviewed before any circuit was drawn. The reviewers had the
specification and the plan only, worked concrete cases by hand, and reported the faults
that they could show. A second reading of the plan and the specification, also without
simulation, added cases 12 to 15. After the first cut, the netlists, waveforms and a
clean-clone CI run were read against the plan of the next steps, which added cases 16 to
20. The plan of the model, the logic's checks and the datasheet was read the same way
before they were built, which added cases 22 to 24. The signed-off macro was then read
against what it does, with a write and the whole macro's address load simulated as the
macro has them, which added cases 25 to 38; the cases of the write step and of the address
load are entered here.
A reading of the write within the macro's timing and of a two-core CI run added cases 39
to 48. The mend that answers cases 39 to 42 and 44 was built and run, but it is reverted
on main (commits bddeae8 and 24c7f91 stay in its history), because the macro decks did not
converge at every corner with it (design notes, Attempt 4). The table keeps every case
that held, with the fix and the bench or run that now covers it.

Severity is *serious* where the macro would misread, miss a binding row, or overrun the
CI budget, and *minor* where a margin or a figure was at risk.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The precharge was driven by the inverse of SCLK, so it pulled the RBL up while a
       read evaluated and left it floating through the low phase. Every stored 0 read as
       1, or a 1 after a 0 read as 0.
     - serious
     - PRE_N is SCLK through a buffer pair in the control logic, so the precharge stops
       only while a read evaluates and restarts after the capture.
     - function rows (macro bench); the rbl bench reads 1, 0, 1, so an RBL that is never
       restored fails. The logic testbench checks SCLK and PRE_N against its reference
       twice in every phase (row logic_bench).
   * - 2
     - The sense latch was transparent while SCLK was high, so DOUT showed the precharged
       1 before RWL rose. Reads of 0 glitched and the access figure timed the glitch.
     - serious
     - Master-slave capture on SCLK falling in kabrbl_sense, so DOUT changes once per
       read. The access time includes the SCLK delay, which puts the 100 ns stretch row
       out of reach by construction.
     - kabrbl/readback.py fails the access figure of a read whose DOUT crosses VDD/2
       between CLK rising and SCLK falling, and counts such a bit as a read error. Its
       tests cover a known crossing, a glitch, an unchanged bit and a changed bit that
       never crosses.
   * - 3
     - At ss_cold the RBL is near 150 fF and a stack of three short devices carries
       about 0.5 uA. A read stack weak by 3.5 sigma missed the fixed sense time, and no
       bench ran mismatch on the read path.
     - serious
     - RBL budget of 150 fF, RA and RD long (the lv threshold falls with L), RF short and
       wider, read time budgeted at 3.5 sigma, 105 ns high phase.
     - rbl bench, and the project row read_time_mismatch (50 samples at ss_cold and
       sf_cold, time from CLK rising to the sense trip).
   * - 4
     - At sf_cold and 0.55 V a PG three times the PU gave 64 to 79 mV of nominal write
       margin, because the PG loses about a decade of current per 100 mV of WL.
     - serious
     - Row write assist: the pair's PMOS sources sit on VDDC, which kabrbl_header
       releases while WL is high. PU long and narrow, PG short.
     - write bench at every corner, 0 C and 70 C, 50 samples; leak bench at ff_hot.
   * - 5
     - With all-0 data at ff_hot, a wide PG, RF with F high, PU and PD leaked 1.19 nA a
       cell, 1.59 nA a bit with the periphery.
     - serious
     - Leakage budget per device in the worse data state. PG, PD and RF short, PU long.
     - leak bench at ff_hot, which prints each block's share.
   * - 6
     - Five 15-minute macro corners, 1,000 mismatch runs and faults that reran the macro
       came to 205 to 245 CPU minutes.
     - serious
     - 200 ns period, a CPU budget per bench, and faults on short benches only.
     - The CPU time of every bench is recorded in the README. The macro bench misses its
       10-minute budget (see the README and signoff/pending).
   * - 7
     - Checkerboard words depend only on row parity, so a NAND3 on the wrong predecode
       line, or two swapped data bits of equal parity, passed the function rows.
     - serious
     - A decoder bench that checks that every address is one-hot, and a march bench with
       a word unique by row and by column.
     - decoder bench (row decoder_one_hot) with the planted fault
       tests/faults/rowdec_wrong_predecode.patch, and the march bench (row march_errors).
   * - 8
     - With CLK stopped high after a read, the RBLs stay discharged and standby leakage
       rises to about 1.7 nA a bit.
     - serious
     - Standby is CLK parked low with MEN low. The parked-high leakage is printed.
     - leak bench (parked_high_per_bit_na).
   * - 9
     - WE was gated by CLK and fell through fewer gates than WL, so the written row sat in
       a read state and new data could reach BL while WL was high.
     - minor
     - DIN and WE are registered on the rising edge, so BL and BLB hold the written word
       until after WL falls.
     - macro bench, figure wl_to_bl_ns (project row write_order, positive at every
       corner).
   * - 10
     - The load was counted twice in the schematic and dropped after extraction.
     - minor
     - kabrbl_rowload always carries 112 rows of wire, the tile 16 until the array is
       drawn.
     - macro bench, figure rbl_cap_ff: 125.7 fF at ss_cold on the extracted array. The
       load now carries the extracted wire of a row, and the tile carries none of its own.
   * - 11
     - With 50 samples the standard error of mean minus 3 sigma is a third of sigma, so a
       5 mV margin fails for about one seed in four.
     - minor
     - Nominal hold SNM of at least 135 mV and write margin of at least 165 mV.
     - hold and write benches, and a run with a second seed outside CI
       (doc/crossings.rst). On the extracted cell with a 10 us WL ramp the nominal write
       margin at ss_cold and 0 C is about 112 mV, below the planned 165 mV, and the row
       is met by 3.8 mV with the seed of CI and 0.7 mV with the second seed.
   * - 12
     - A write of one bit is the worst case for the row assist: only one PG pulls VDDC
       down, where 16 flipping cells share it. A bench that flips the whole row overstates
       the margin by up to a factor of 16 in PG current.
     - serious
     - The write bench holds the written data in the other 15 cells, so that only the
       measured cell flips. The macro bench adds a one-bit change, which at first failed
       at ss_cold because BL fell too late in the cycle. The column's NMOS stack is now
       0.26 um long (design notes).
     - write bench at every corner; the last cycles of the macro bench at every corner,
       which write one bit of row 5, read it back and read row 4.
   * - 13
     - No bench read a weak cell. A stack 40 mV slow in threshold carries about 2.5 times
       less current and reads as 1 at ss_cold, while nominal reads pass.
     - serious
     - Fixed-seed mismatch on the whole read path in the rbl bench.
     - project row read_time_mismatch. The model bench measures the read stack's sigma
       in its own 50-sample loop and gives the model read time at 3 sigma (project row
       model_read_time) and the column failure rate (column_fail_ppm).
   * - 14
     - A skewed inverter cannot trip within 0.15 V of VDD at 0.55 V, so the read budget
       did not close for a weak cell.
     - serious
     - The sense stage has an NMOS on RBL against a weak pull-up that is on only while
       SCLK is high, and trips about 0.24 V below VDD at ss_cold. The read stack carries
       1.04 uA nominal with a sigma of 0.13 uA, so 0.58 uA at 3.5 sigma, short of the
       0.65 uA that the case asks. The RBL is 129 fF on the schematic rather than the
       budgeted 150 fF, and CLK to trip is 70.5 ns with a sigma of 5.3 ns, 89 ns at 3.5
       sigma, within the 95 ns of the row.
     - rbl bench at ss_cold, 50 samples (stack_ua, rbl_cap_ff, trip_ns); project row
       read_time_mismatch, 91.3 ns on the extracted cell, where the RBL is 118 fF and the
       heavier drawn RWL adds 2.7 ns.
   * - 15
     - Written through the port, all-0 and all-1 data leave BL and BLB matching every
       cell, which is the best standby state. After a last write of the inverse word both
       PGs of most cells see full VDS.
     - serious
     - The leak bench holds BL and BLB at the word opposite the stored data and reports
       the worst state. It also runs BL and BLB floating.
     - leak bench at ff_hot (row standby_leakage), which prints each block's share in
       the worst state.
   * - 16
     - CI took 276 CPU minutes and 45 minutes of wall time on 8 cores (macro bench 150,
       write bench 86). A 2-core machine would not finish within CI's 120 minutes.
     - serious
     - Warm-up reads replaced by initial conditions, the macro deck split in two halves
       that run side by side, a looser truncation-error test and Newton voltage
       tolerance in the macro and march decks, the supply charge integrated in the
       simulator for the read energy, a lighter row and a faster WL ramp in the write
       bench, and no operating point in the leak bench (design notes, CPU time of the
       sign-off run).
     - The CPU table in the README and its sum, 191 and 213 CPU minutes in two runs with
       the model, logic and flow, above the budget of 180, so listed in signoff/pending
       (cpu_budget).
   * - 17
     - Thin margins on the schematic: standby leakage 1.423 of 1.5 nA a bit, read energy
       0.944 of 1 pJ, read access 143.7 of 150 ns, read time under mismatch 86.6 of
       95 ns. About 18 fF more RBL (14 %) fails the last two.
     - serious
     - RBL wire budget of 0.8 fF a row, with 0.45 um from the RBL to every other line in
       the drawn cell. The drawn RBL carries 0.60 fF a row.
     - Project row rbl_wire (bench drawn, extracted array), and every row that involves
       the array read on the extracted array (README, results).
   * - 18
     - The rbl bench with 50 mismatch samples at ff, 0.55 V and 70 C stopped once with
       "timestep too small" 240 ns into the run.
     - serious
     - The rbl bench caps its step at 0.5 ns, so the sense latch no longer flips within
       one coarse step (design notes, Coarse steps through the sense trip).
     - The crossings run with 50 samples at ff, 0.55 V and 70 C (doc/crossings.rst), and
       every mismatch row of CI, whose runs must all converge.
   * - 19
     - With the array inside the tile and extracted flat, .ic through xtile.xarray names
       no node, ngspice ignores it, and every macro and march row fails.
     - serious
     - The macro, march and leak decks place kabrbl_array at their top level beside the
       periphery subcircuit kabrbl_periph, so sign-off renames the cells' inner nodes
       (xarray.xcell_0_0.q becomes xarray.xcell_0_0_q).
     - The macro bench at every corner on the extracted array, in CI.
   * - 20
     - Typed 16-row wire in the rbl and write benches beside cells that are extracted on
       their own counts the column's wire twice.
     - minor
     - The rbl bench drops its typed column wire, which its 16 extracted cells carry. The
       write bench keeps the wire of the tile's other 15 rows on its measured column, at
       the extracted capacitance a row, and its 16 extracted cells carry WL and VDDC.
     - rbl bench, rbl_cap_ff, against the macro bench's.
   * - 21
     - With a looser truncation-error test, macro runs stopped with "timestep too small"
       as sense latches switched: with trtol 20 at the crossing ff, 0.55 V, 70 C and in
       CI, and with trtol 12 in the inverse half at ff_hot, so CI failed.
     - serious
     - The macro and march decks loosen the Newton test's absolute voltage tolerance
       to 0.1 mV (vntol) with trtol 20. The cause of the failed steps is not known, so
       any change to these decks can bring it back (design notes, Truncation-error
       tolerance).
     - Every macro, macro_inverse and march run of CI, which must all converge, and the
       checkerboard half at the six crossings (doc/crossings.rst).
   * - 22
     - A planted fault that only model_agreement or a stretch row can catch is never
       caught: the model and the transistors both follow the patched block, and a
       stretch row gates nothing.
     - serious
     - The model's own read time of a 128-cell column at ss_cold, mean plus 3 sigma of
       the read stack, has a project bound of 95 ns. The planted circuit fault (the sense
       stage's pull-up at L 30 um in place of 3 um) aims at it.
     - [[fault]] tests/faults/sense_pullup_length.patch, row model_read_time (about
       260 ns under the fault, while model_agreement stays near 2 %).
   * - 23
     - A 512-cell RBL at the slow corner and low supply does not reach the sense
       inverter's switching level within the high phase, so a transistor read time to
       compare with the model does not exist.
     - serious
     - The transistor columns of the model bench hold RWL high and the precharge off
       until the sense output switches. Their margin is still read at the fixed sense
       time, marked by a second SCLK chain with the standard high phase.
     - project rows model_margin_256, model_margin_512, model_time_256 and
       model_time_512 (model bench, every corner).
   * - 24
     - D and WE are registers with no reset, so they stay unknown from power-up until
       the first rising edge of CLK.
     - minor
     - The datasheet's power-up sequence holds CLK and MEN low, then gives one idle cycle
       with MEN low, which loads D and WE before the first command. The logic is
       unchanged.
     - row logic_reset: the power-up test in Icarus applies exactly that sequence on the
       RTL and on the Yosys netlist and counts every unknown output bit.
   * - 25
     - The write margin was taken on a 10 us WL ramp from an ideal source. The row assist
       is dynamic, so a slow ramp deepens the VDDC collapse and raises the figure. With WL
       below VDD from a driver of the slice's sizes, inside the macro's own write window,
       half of 50 mismatch samples never wrote at ss_cold.
     - serious
     - The write bench writes one row as the macro does: the synthesised netlist's clock
       buffer, WE and data registers and enable gates, the slice's NAND3 and a WL driver
       on a supply dv below VDD, whole columns for the two measured cells. The margin is
       bisected within each run. The honest figure misses the row at ss_cold and sf_cold,
       0 C, and three attempts at a mend are recorded in the design notes (Write within
       the macro's timing); the row stands in signoff/pending.
     - row write_margin, every corner, 0 C and 70 C, 50 samples (1.8 mV at ss_cold, 0 C
       in the clean-clone CI run of commit 81e0038).
   * - 26
     - The write bench's second measure took a crossing of Q and QB during the pulse as a
       write, even where the cell flipped back.
     - serious
     - A probe writes only when, 50 ns after WL has fallen, both measured cells hold the
       new data with Q and QB more than VDD/2 apart on a recovered VDDC.
     - the write bench, every probe of every run.
   * - 27
     - The decks hung A[3:0] on one slice. With seven more and the bus wire, a read took
       1.066 pJ at tt.
     - serious
     - TSEL gates each slice's predecoders. The decks carry the whole address load and a
       tile change.
     - read_energy, read_energy_inverse.
   * - 31
     - With Debian's standard PATH, where python3 is Debian's own, .ci/run stopped at its
       first pip install with "externally-managed-environment".
     - serious
     - .ci/run installs numpy, pytest and klayout into a virtual environment under
       build/venv after the clean step and puts it first on PATH, so the benches' scripts
       run with it too.
     - .ci/run on a clean clone with an empty HOME, with Debian's standard PATH and with
       the machine's own.
   * - 33
     - The write mend can take neither a longer high phase (read access has 5.3 ns of
       room) nor data latched before CLK rises (case 9).
     - serious
     - The attempts kept to the allowed levers: a full-swing VDDC collapse, a stronger PG
       against the standby current, a negative bit line, the WL driver and the rising bit
       line's drivers. A longer high phase was simulated only to size its effect. No
       attempt met the row with the other rows kept, so the circuit is unchanged.
     - design notes (Write within the macro's timing), rows read_access and write_order
       in CI.
   * - 34
     - A bisection of 500 write runs at 3 s a probe would take about 175 CPU minutes.
     - serious
     - Two measured cells in one run give both directions, the WL driver's supply is set
       with alter rather than reset, every probe starts from initial conditions, the other
       14 cells stand as one cell of 14-fold devices, and each transient stops 10 ns after
       its judging time. The row's 500 runs take 39.3 CPU minutes.
     - README (Benches and CPU time) and the CPU time of the clean-clone CI run.
   * - 39
     - At ss_cold the bit lines reached their low level 44 ns after WL rose, so only part
       of the 100 ns with WL high did the write. WE is seven stages from CLK against four
       to WL.
     - serious
     - WE and D stay registered at CLK rising (case 9); buffering the WE fan-out was not
       tried. The mend built is a negative bit line that starts about 10 ns after the low
       line settles (case 40); it is in commits bddeae8 and 24c7f91, reverted on main
       (design notes, Attempt 4).
     - In commits bddeae8 and 24c7f91 the write bench prints WE, the settled BL, the
       boost's start and WL falling from CLK: at ss_cold and 0 C over 50 samples WE at 37
       to 53 ns, the line settled at 69 to 84 ns, the boost at 79 to 96 ns and WL falling
       at 119 to 145 ns (clean-clone run of bddeae8).
   * - 40
     - A negative bit line released by a gate on the falling line releases it while the
       line still holds its charge, and one started from CLK falling comes too late.
     - serious
     - In commits bddeae8 and 24c7f91 each column watches its own low line with an
       inverter whose switching point lies low at every corner (PMOS at L 1 um) and a
       complex gate that adds about 10 ns at ss_cold. Detectors that fired while the line
       still fell left it stalled above VSS (design notes, Detectors tried on the way).
     - The write bench prints BL0's lowest level with WL high (77 to 100 mV below VSS at
       ss_cold and 0 C) and write_margin met at every condition, 62.1 mV at ss_cold and
       0 C, in the clean-clone run of bddeae8. Not on main.
   * - 41
     - A boost re-armed on WE falling is never re-armed between back-to-back writes, since
       WE stays high from write to write.
     - serious
     - In commits bddeae8 and 24c7f91 the window BST follows a replica of the row's WL
       path from a new control output NBLEN, gated with CLK in every write, and its rise
       waits four inverters, so the boost re-arms in each write's own low phase and does
       not fire on the old data.
     - The macro decks print every write's lowest boosted level by column; boost_depth met
       at every corner (86.6 mV or more) in the run of bddeae8. The inverse half did not
       converge at every corner, so boost_depth_inverse is not shown. Not on main.
   * - 42
     - A low line left floating in standby draws a crowbar current in a gate that watches
       it.
     - serious
     - In commits bddeae8 and 24c7f91 NEG is held at VSS outside the boost; the detectors'
       PMOS sit under a header on WEB and their outputs are held low while WE is low.
     - The leak bench's standby state after a checkerboard write: standby_leakage 1.449 nA
       at ff_hot in the run of bddeae8 (detectors footed on WE). Not on main.
   * - 43
     - A read foot line driven row by row saves nothing.
     - serious
     - No foot line and no wider PG: the cell stays as it is, PG 0.2 um.
     - standby_leakage in CI.
   * - 44
     - Re-arming 16 boost capacitors inside a following read adds about 0.1 pJ to that
       read.
     - serious
     - In commits bddeae8 and 24c7f91 the boost closes after the row's WL falls, within
       the write's low phase at tt.
     - The macro decks print the energy of every read; at tt in the run of bddeae8 the
       first read after the writes took 0.896 pJ against 0.880 to 0.905 for the others,
       read_energy 0.905 pJ. Not on main.
   * - 45
     - The write bench's bisection started every corner at 120 mV with a 32 mV step, about
       nine probes at ss_cold, while the nominal margins run from 53 to 243 mV.
     - minor
     - Each corner of the kit starts at its nominal margin, interpolated in temperature,
       with a 15 mV step (design notes, Two-core run). At ss_cold the 100 runs take 6.62
       probes on average in place of 8.14, and the figure moves by less than the search's
       1.5 mV resolution. A first step of 11.8 mV saved one halving more (5.98 probes),
       but one of 500 runs stopped with it in a clean-clone run, so it was dropped (design
       notes, Later tries at the two-core time). The boost of attempt 4 added about 390
       devices and about a quarter to the time of the inverse half at tt (design notes,
       Cost of attempt 4), far above the estimate, and is not on main.
     - write bench at ss_cold with 50 samples at 0 C and 70 C, old and new deck side by
       side, for each change; the inverse half of commit 24c7f91 beside main's at tt;
       README (Benches and CPU time).
   * - 46
     - WL held into the low phase for writes is bounded by the next address and helps
       little on its own.
     - minor
     - Not used: WL still falls with CLK through the slice.
     - Nothing to cover; the setup of ADDR in doc/timing.rst is unchanged.
   * - 47
     - A wider PG typed in one place and not in another leaves a bench's bit line light.
     - minor
     - The PG stays at 0.2 um, as the row load and the bench generator type it.
     - Not needed while the cell is unchanged; a change of the cell's PG must give all
       three one source.
   * - 48
     - A clean-clone run held to two cores took 141.9 minutes against CI's 120, so a
       landing from a two-core machine fails on time alone. The macro decks are more
       than half of it.
     - serious
     - The macro decks were profiled (design notes, Two-core run). Their time sits in the
       device loads at the clock edges, no Newton iteration limit is ever reached, and
       every looser truncation-error test tried stopped a run at some corner, so they keep
       their settings. The savings taken are the write search's start, the macro deck's
       redundant operating point and the array_rbl bench's operating point. The later
       tries (maxord 3, abstol 0.01 pA, the supply integrator's start, the rbl bench's
       step cap, a shorter first write step) gave nothing that could be kept (design
       notes, Later tries at the two-core time).
     - a clean-clone run of 8f7fc5c held to two cores, 120.5 minutes and 232.8 CPU
       minutes, beside one of b76f026 at the same time, 130.8 minutes and 251.7 CPU
       minutes, with the same verdicts (README, Benches and CPU time); runs of eba7581 and
       07a684e side by side on 2026-12-27, with other runs on four more cores for their
       first hour, 143.3 and 142.9 minutes. The goal of 90 minutes is not met, and
       cpu_budget stays in signoff/pending.
   * - 49
     - Data registers took DIN every cycle, so a read after a write moved the bit lines:
       1.243 pJ at tt.
     - serious
     - D clocked through a CLK NAND2 and inverter, closed in reads.
     - read_energy_after_write at tt; logic_bench.
