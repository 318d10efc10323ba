Design notes
============

Each note records a failure met while the first cut of kabrbl was built, with its cause
and the fix. The figures come from single runs of the bench named in the note.

Macro bench
-----------

Metastable array at the operating point
  The first macro runs stopped about 60 ns into the transient with "timestep too small".
  The operating point had put every one of the 256 symmetric cells at its metastable
  point, and they all resolved together. The bench now starts with uic and an initial
  condition on every cell (Q low), so no operating point is solved at all.

Supply ramp at power-up
  A 20 ns ramp of VDD from 0 V, tried before the initial conditions, stopped at about
  0.3 V of supply with the default reltol and passed only with reltol=1e-4. The ramp was
  dropped in favour of uic.

Step size
  ngspice never steps further than the print step of .tran unless a maximum step is
  given, so a 1 ns print step forced 13,600 points on a 13.6 us run. The benches give a
  10 ns maximum step. Every clock edge still needs about 35 points.

Control logic too slow at ss_cold
  The first macro run at ss_cold read every 0 as 1 (273 errors). SCLK rose 62 ns after
  CLK at the pin: a NAND3B took 35 ns, its inverter 17 ns and the SCLK buffer 9 ns, and
  the pin also drove every register and latch. RWL rose 90 ns after CLK, and the sense
  stage had not tripped when SCLK fell. The latched command now arms each enable while
  CLK is low, each of WLEN, RWLEN and SCLK is one NAND2 and one inverter from the pin,
  and the registers and latches take CLK through their own buffer. A short read run at
  ss_cold then gave SCLK 19 ns and RWL 27 ns after CLK, and read every 0. The wider
  gates raised the logic's standby share at ff_hot from 0.105 to 0.163 nA a bit, over
  its 0.15 nA budget, and the total to 1.40 of 1.5 nA a bit.

Power-up state at ss_cold
  The bench starts with every node at 0 V. At ss_cold the kit's registers and latches
  and the sense stages sat near their metastable points for several hundred ns, so the
  first two writes were lost and the first reads glitched. The macro and march benches
  first began with three reads of row 0 whose results were not checked. They now start
  every register and latch of the control logic and every sense latch from an initial
  condition instead (see CPU time of the sign-off run).

One-bit write at ss_cold
  With the new control logic the one-bit change still failed at ss_cold. WE came 44 ns
  after CLK, and the column's NMOS stack (L 0.13 um) took BL low only 98 ns after CLK,
  while WL fell at 144 ns. A lone flipping cell pulls VDDC down slowly, and 45 ns was not
  enough. The stack NMOS are now 0.26 um long, which carries 3.6 times the current at
  ss_cold. In a short run of that write, BL fell at 63 ns and the cell flipped at 81 ns.
  Each off device leaks about 2.5 nA more at ff_hot, about 0.02 nA a bit.

Registers held in reset at ss_cold
  Without the warm-up reads, the first three writes at ss_cold were lost on the extracted
  array: WE and D stayed low until the fourth rising edge. The registers' RESET_B comes from
  the kit's tie cell, whose output rose from 0 V only after about 600 ns at ss_cold,
  because its inner PMOS sees a gate drive of about 0.15 V. The benches now start the tie
  cell's inner nodes and output settled, like the registers and latches.

Data registers loading in every cycle
  The macro sequences changed DIN only in writes and held it through the reads, and their
  one read after a write carried a one-bit address change, so no run read right after a
  write with DIN moved. Each half now reads every row in row order, so that every read after
  the first moves all 16 DOUT bits, and five of its reads follow a write: before one of them
  DIN moves to 0, before another to the inverse of the word just written, and the last one,
  right after the write of row 15, carries the address to row 0 of tile 1. Two reads that
  follow reads move DIN too. The worst read after a write, read_energy_after_write, is held
  to the read energy limit. At tt the checkerboard half took 1.243 pJ in the read of row 7
  right after the write of row 8, with DIN moved to the inverse of the written word
  (signoff sim at tt). The data registers took DIN on every rising edge, and D drives each
  column's DB inverter and the gates of both driver stacks; in a read after a write D
  arrives before WE has fallen, so the drivers pull BL and BLB, each with 128 cells, toward
  the new word. The inverse half stopped at tt with "timestep too small" at the CLK input
  buffer 6.33 us in, and at 3.33 us with 1 aF from each node to ground.

  The data registers now take their clock from CLK through a NAND2 and an inverter of the
  kit, as WLEN, RWLEN and SCLK do, gated by the latched command in every cycle but a read
  (data_gate, data_driver). In a read D holds, so neither the column drivers nor the bit
  lines move, and the 16 registers' clock stages stay still as well. The gate is fed from
  the CLK pin, not from clk_buffered, so that D does not come later than before and the
  datasheet's DIN hold still stands: in a deck of the clock path alone at ss_cold (kit buffer
  on CLK, 16 registers with 10 fF each), D rose 34.1 ns after CLK, against 35.4 ns with the
  registers on clk_buffered, 43.8 to 54.7 ns with a kit sg13g2_lgcp_1 clock gate on
  clk_buffered driving 16, 8 or 4 registers, and 38.1 to 47.0 ns with one to four gates on
  the CLK pin; the pin's extra NAND2 input delays CLK there by 0.5 ns. With the gate closed,
  that deck drew 154 fC less a cycle at tt, about 0.09 pJ. Idle cycles still load D, so the
  power-up cycle of the datasheet defines it.

  At tt the worst read after a write then took 0.911 pJ, the read of row 6 with DIN moved
  to 0 (0.905 pJ for the tile change after the write of row 15, 0.82 to 0.89 pJ for the
  reads after reads), and the inverse half ran through at tt with its settings unchanged,
  0.912 pJ (signoff sim at tt). The write bench types the gate and inverter after every
  other device, so that the other devices keep their mismatch draws: the write margin went
  from 1.90 to 3.54 mV at ss_cold and 0 C and from 49.80 to 50.25 mV at sf_cold and 0 C,
  against the bench before the gate run beside it on the same draws. With the gate typed
  before the registers, which gives every later device another draw, ss_cold and 0 C gave
  -9.0 mV (mean 45.2 mV, sigma 18.1 mV, against 44.5 and 14.2 mV) and sf_cold and 0 C
  35.3 mV, and one probe of one run stopped with "timestep too small" at the CLK input
  buffer. Without mismatch the margin at ss_cold and 0 C is 54.9 mV with the gate and
  53.0 mV without it, so the lower figures come from the other draw, not from the circuit,
  and show how far one set of 50 samples can move the row.

  With the gate, the checkerboard half stopped at ss_cold with "timestep too small" at the
  CLK input buffer 0.88 us in, while A[3:0] moved and the steps had grown to 6 to 9 ns; the
  other three corners and every corner of the inverse half ran through. trtol 18 stopped it
  at 0.86 us. 1 aF from each node to ground let it through, as did vntol 50 uV, with access
  145.48 and 145.46 ns, 0.704 pJ for both, and 3,261 and 3,259 time points. Commit e06085e
  gave the macro decks the 1 aF that the march deck had, and in its clean-clone run the
  inverse half then stopped at ss_cold 0.66 us in, at the same buffer, though it had run
  through without it. In short runs of that corner's first 1.2 us, a 10 ns step cap did not
  help (the checkerboard half stopped at 1.03 us without the 1 aF, the inverse half at
  0.63 us with it), while vntol 50 uV without the 1 aF ran both through. The macro, inverse
  and march decks therefore take vntol 50 uV in place of 0.1 mV, and no 1 aF.

  With a kit sg13g2_dfrbpq_1 D input and 10 fF of wire on each DOUT in place of one
  sg13g2_buf_1 input, the worst read at tt took 0.939 pJ against 0.911 pJ (one run of a
  variant of the macro deck on the circuit of commit e06085e, both with vntol 0.1 mV and no
  1 aF; the variant with the 1 aF stopped at tt with "timestep too small" 2.13 us in). The datasheet asks
  for the buffer that takes DOUT at the pin.

Decoder slice
-------------

Instance names read as elements
  The schematic script first named the header instances HDR0 to HDR15. xschem writes
  the name as it is, and ngspice would have read an H element (a current-controlled
  voltage source). The instances are now XHDR0 to XHDR15.

Enable pulses into standby
  A PULSE source without a count kept pulsing WLEN and RWLEN into the standby window
  of the decoder bench, and its post script refused the run. The sources now stop after
  the last cycle.

Every slice decoding every address
  The macro decks hung A[3:0] on tile 0's slice alone, with no wire on the bus, while in
  the macro the bus runs to all eight slices and each decoded every address. With the
  other seven slices' address inverters and predecoders on the bus (one slice of 7-fold
  devices, each predecoded line with the gates of its eight row NAND3s) and 77 fF of wire
  a bit, the worst checkerboard read took 1.066 pJ at tt against 1 pJ, and the inverse
  1.066 pJ (signoff sim at tt on commit 8a0fbd8; 0.903 pJ for the deck before it, run
  beside it). The deck also took 4,142 time points in place of 3,476 and a sixth more CPU
  time, because the seven switching slices add edges to every address change.

  The control logic now decodes the tile into TSEL[7:0], and each slice's predecoder
  (kabrbl_predec) is gated by it. TSEL drives the NMOS next to the output of every
  complement NAND2 and every predecoder NAND3, so a slice of another tile holds its
  complements high and its predecoded lines low, and none of its outputs moves while
  A[3:0] toggles. The true address terms go straight to the NAND3s, so the address still
  passes three stages to a predecoded line. The decks hold tile 1's predecoder as
  transistors and the six slices that are never selected as the gates that they put on
  A[3:0], and the address moves to row 0 of tile 1 as the macro parks, so the last read
  of each half crosses a tile change. In the clean-clone run of commit 8914f18 the worst
  checkerboard read took 0.979 pJ at tt, the one that crosses the tile change (0.958 pJ
  within the tile), and the inverse 0.958 pJ. Standby at ff_hot is 1.434 nA a bit with
  the slice selected and 1.414 with it not selected (the same leak deck with TSEL low), read
  access at ss_cold 144.8 ns (144.9 in the inverse half), and the setup of a tile change
  at ss_cold 49.4 ns, against 28.7 before, because TSEL passes the tile decode (Input
  timing, Results). The macro deck takes 8 % more time points at tt (3,768 against 3,476),
  about ten more in every cycle, which points at the address change that every cycle
  makes. The march deck then stopped at tt with "timestep too small" at the CLK input
  buffer 4.73 us in. It ran through with 1 aF from each node to ground, and also with
  vntol 50 uV or trtol 18, so it keeps the first of these, and the macro decks, which ran
  through at every corner, keep their settings.

  A first cut made the complements with NOR2 gates on TSEL inverted. At tt its worst read
  within a tile (A[3:0] 0111 to 1000) took 0.957 pJ and the tile change 0.981 pJ, because
  there tile 1's four complements rose with its TSEL and two predecoded lines, and
  standby at ff_hot rose from 1.424 to 1.437 nA a bit (1.414 nA a bit for a slice that is
  not selected). NAND2 gates on TSEL need no inverter, keep the complements of an idle
  slice high so that a tile change to row 0 raises none of them, and leave one off device
  in a stack of two in standby.

Read path
---------

PMOS-input sense inverter too slow
  The first sense stage was a skewed inverter with a wide PMOS on RBL. Its DC trip point
  sat 0.20 V below VDD at ss_cold, as budgeted, but on a falling RBL its output crossed
  VDD/2 only about 0.41 V below VDD, because an ss PMOS carries tens of nA with 0.2 to
  0.3 V of gate drive. With 50 mismatch samples at ss_cold, 11 never tripped within the
  high phase and 4 read a 0 as 1. The stage now has an NMOS on RBL against a weak PMOS
  pull-up that is on only while SCLK is high. It trips about 0.24 V below VDD at ss_cold,
  draws nothing in standby, and has a clocked pull-up in place of a PMOS on RBL, which
  is the one departure from the plain skewed inverter of the architecture.

Read current set by RF
  RF's mismatch (about 12 mV) gave nearly all the spread of the read current, so wider
  RA and RD did not help a weak cell. RF is 0.9 um wide, and RA was narrowed to 0.3 um
  to unload the RBL.

RBL capacitance from the precharge current
  The first estimate integrated the precharge current and moved from 124 fF to 134 fF
  between a 1 ns and a 2 ns step. The rbl bench now takes the capacitance from the
  slope of the read-0 discharge, which agrees within 1% from 0.1 ns to 5 ns steps. The
  macro bench takes it from the RBL admittance at 10 MHz.

Too few steps on a fast read
  With mismatch at ff_hot, the RBL of 2 samples in 50 fell from the upper to the lower
  level of the capacitance window within one time step, and the rbl post script refused
  the run. The mean current over the window is now interpolated at both ends, and a
  test holds it to a window between two steps.

Coarse steps through the sense trip
  With 50 mismatch samples at ff, 0.55 V and 70 C, sample 47 of the rbl bench stopped
  with "timestep too small" 240 ns into the run, as the read 0 tripped the sense stage.
  The node that ngspice named, sel0, is a quiet select line 16 uV above VSS and is only
  the first node in the matrix that missed its 1 uV tolerance. The deck gave no maximum
  step, so ngspice stepped at the 2 ns print step through the read. Its truncation error
  test compares charge with chgtol (10 fC), far more than any inner node of the sense
  latch holds, so the master latch flipped within two steps. MB fell 0.26 V in the last
  accepted step and pushed the floating stack node MF2 to -33 mV, and Newton failed from
  there at every step down to 2.5e-21 s, even with 100 iterations a step. Each change
  that moved the steps let this sample pass (trap, a 1 ns or 0.5 ns cap, chgtol at
  0.1 fC, 1 fF on sel0), while gmin and maxord=2, which leave the steps alone, did not.
  The bench now caps the step at 0.5 ns, which puts about 30 points on the rise of SO
  at that condition. All 50 samples then converge there and at ss_cold, sf_cold and
  ff_hot. On the schematic cell with typed wire, trip_ns at ss_cold is 0.5 % lower on
  average, sample by sample (0.2 to 0.9 %), which brings it within 0.1 ns of a run with
  chgtol at 0.1 fC, and read_time_mismatch moves from 86.6 to 86.3 ns. diff_mv and
  rbl_cap_ff move by under 0.4 %. A run takes about 7 CPU seconds instead of 5.

Cell and row supply
-------------------

Write bench stops at a flip
  With gear integration the first write bench, which ramped WL over 10 us (since
  replaced, see Write within the macro's timing), stopped with "timestep too small" in
  about one run in 170, at a cell flip or a WL edge, each time at another sample.
  Trapezoidal integration stopped once in 100 runs at tt, and trapezoidal steps of at most
  50 ns with 1 pS from each node to ground still stopped once in 500 runs, on node VDDC at
  a WL fall at ss_cold. That bench limited the step to 20 ns, and all 500 runs of the five
  corners passed, with the margin moving by under 5 mV between these settings.

Write within the macro's timing
-------------------------------

Write margin on a slow ramp
  The first write bench ramped WL from an ideal source over 10 us and took the WL level
  at the flip. The row assist is dynamic: while WL is high the header is off and only the
  row's own cells discharge VDDC, so a slow ramp deepens the collapse, and the margin grew
  with the ramp (18 mV from 10 to 20 us). Its second measure also took a crossing during
  the pulse as a write, even where the cell flipped back. The bench now writes one row as
  the macro does: CLK through an input buffer, the synthesised netlist's clock buffer, WE
  and data registers and tile 0's enable NAND2 and inverter, the slice's NAND3 and a WL
  driver of the slice's sizes on a supply dv below VDD, the row header on WL, two
  extracted cells on whole columns (slices, 112-row loads, the tile's other 15 rows), and
  the other 14 cells and columns as 14-fold devices. The previous cycle is a read, so WE
  rises from low and both bit lines of a measured column swing from the old data. A write
  counts only when, 50 ns after WL has fallen, both cells hold the new data with Q and QB
  more than VDD/2 apart on a recovered VDDC. The margin is the largest dv that writes both
  cells, bisected to 1 mV within one run. At ss_cold and 0 C the nominal margin fell from
  about 112 mV to 53 mV. With 50 samples the row reads 1.8 mV at ss_cold and 0 C (mean
  44.5 mV, sigma 14.2 mV) and 49.8 mV at sf_cold and 0 C, against the specification's
  55 mV, and holds at the other eight conditions (clean-clone CI runs of commits 571fd17
  and 81e0038). The row stands in signoff/pending.

Where the write time goes
  At ss_cold and 0 C, from CLK at its input buffer's output, WLEN rises after 12 ns, WL
  after 27 ns, WE after 42 ns (one register drives 16 column slices), and the falling bit
  line crosses VDD/2 after 62 ns and reaches 50 mV after 77 ns. The rising one crosses
  VDD/2 49 ns after the falling one. WL falls 23 ns after CLK falls, so the bit lines have
  about 68 ns with WL high. With WL at VDD - dv the PG works below threshold, and near
  the margin the old high node is still falling when WL falls. Such a write completes only
  after WL has fallen, from a small difference between Q and QB, so the pair's mismatch
  decides it.

Attempt 1: row supply collapsed by a full-swing assist
  An inverter on each row's WLB drove a full-swing copy of WL to the header, which took a
  0.3/0.13 um NMOS from VDDC to VSS, so a lowered WL no longer weakened the assist and
  VDDC fell near VSS within 20 ns. The nominal margin at ss_cold and 0 C rose from 53 to
  80 mV, but with 50 samples the row read 15.4 mV (mean 68.1 mV, sigma 17.5 mV), and
  88.4 mV at sf_cold. With VDDC near VSS the new high node cannot rise while WL is high,
  so both storage nodes end near VSS and the write is again decided after WL falls. The
  cells that the row writes with their own data go through the same race, which puts
  data at risk in a macro write. Not kept.

Attempt 2: a stronger PG
  A wider or longer PG carries more current below threshold. At ss_cold and 0 C the
  nominal margin was 67 mV with W 0.3 um, 80 mV with 0.4 um, 106 mV with L 0.2 um and
  116 mV with L 0.3 um, against 53 mV at 0.2/0.13 um (with the assist of attempt 1, W
  0.4 um gave 98 mV). The lv NMOS threshold falls with L, so the PG's off current at
  ff_hot (0.66 V, 70 C, VDD across it) rises from 0.166 nA to 0.199 nA (W 0.3 um),
  0.254 nA (W 0.4 um), 0.602 nA (L 0.2 um) and 1.428 nA (L 0.3 um). One PG of each cell
  leaks in the worst data state, so every variant but W 0.3 um takes the standby current
  over its 1.5 nA a bit (1.424 nA before the tile select, 1.434 nA with it), and W 0.3 um
  alone gives too little. Not kept.

Attempt 3: negative bit line
  A new control output, CLK gated by the latched write like WLEN, started a line of kit
  delay gates in a block beside the columns. When the line ran out, a footer (NMOS, 8 um)
  between the columns' NMOS stacks and VSS opened and a MIM capacitor pulled the shared
  node and every low bit line below VSS until CLK fell. An ideal source in its place, -60
  mV from 95 ns after CLK (when the bit lines are down) until CLK falls, showed what the
  boost can give: 99 mV nominal at ss_cold and 0 C, and with 50 samples 64.3 mV (mean
  93.2 mV, sigma 9.6 mV). The real block did not come close. With eight delay gates, a
  0.25 pF capacitor, the assist of attempt 1 and a WL driver PMOS of 3 um at L 0.5 um, the
  boost reached -50 mV only 15 ns before CLK fell: 111 mV nominal, 23.5 mV with 50
  samples (mean 95.5 mV, sigma 24.0 mV). Without the assist, with seven gates, 0.3 pF
  and a stronger plate driver, it was 98 mV nominal and 24.0 mV with 50 samples (mean
  85.5 mV, sigma 20.5 mV, 79.0 mV at sf_cold); with six gates 20.9 mV. In the weakest
  samples the line and the register path vary by more than the 30 ns between the bit
  lines settling and CLK falling, so the boost comes too late or too early. Not kept.

Other levers
  A longer high phase helps little and costs read access one for one: 40 and 80 ns more
  gave 69 and 80 mV nominal at ss_cold and 0 C. On the circuit of attempt 3, a PMOS stack
  three times wider brought the rising bit line to VDD within the pulse and moved the
  margin by 1 mV, and neither a slower WL fall nor a deeper or shallower VDDC collapse
  moved it. What limits the write is the PG below threshold within about 68 ns. The next
  designs to try are a negative bit line timed by each column's own low bit line, which
  the ideal source shows would meet the row, an earlier WE and data path, and a WL held
  into the low phase for writes with the row address held.

Attempt 4: negative bit line timed by each column's own line (not landed)
  In this design each column's write stacks end on a node NEG of their own. A 4 um footer holds NEG
  at VSS. Once the line that D drives low has settled, the footer opens, and two stages
  later the plate of a 24 fF MIM capacitor falls, which pulls NEG and the low line about
  80 to 100 mV below VSS. The column watches its own line with an inverter on each bit
  line (PMOS at L 1 um, so that the switching point lies low at every corner) and one
  complex gate, FIRE_N = not (BST and ((DB and BLN) or (D and BLBN))). A new D un-fires it
  at once, because the other line is still high. One block a macro, kabrbl_boost, makes
  the window BST: WE and a replica of a row's WL path (the slice's NAND3 and WL driver on
  24 fF) from a new control output NBLEN, CLK gated by the latched write like WLEN. BST
  falls after the row's WL has fallen, so the footer closes and the plate rises within the
  write's own low phase, and WE keeps it low after a read until the write's WE and data
  have reached the columns. The cell and the PG (0.2 um) are unchanged. Designed at
  ss_cold and 0 C with an ideal BST (50 samples, 71.1 mV mean minus 3 sigma). The design
  is commits bddeae8 and 24c7f91, reverted on main, which holds the circuit without
  it, for the reasons under Not landed.

Detectors tried on the way
  Each was simulated at ss_cold and sf_cold on the write bench, nominal and with 50
  samples. A NAND3 of the selected line's level (through an AOI22 with weak PMOS) and a
  delayed copy fired in some sf_cold samples while the line was still at 0.15 to 0.27 V:
  the half-open footer slowed the line, which held the gate in its middle, and once the
  footer was off the line's charge went into NEG, which stopped near +0.14 V (one sample
  at -77 mV of margin, another at 21 mV). At ss_cold the lv PMOS is so weak that an AOI22
  with equal widths switched only with the line near 40 mV, while one with PMOS four times
  wider held its output in the middle for tens of ns. A transmission-gate mux passed the
  line to a single inverter, but at 0.55 V and ss_cold neither of its devices conducts
  well in the middle of the swing, and it lagged the line by 20 ns. Delay stages with
  long-L NMOS did not delay, since the lv NMOS threshold falls with L. With the line
  inverters' PMOS at L 0.13 um the boost started at ff_hot (0.66 V, 70 C) 0.6 ns before
  the line had settled and reached only -23 mV; at L 0.5 and 1 um it reached -60 and
  -82 mV there, with ss_cold unchanged (signoff sim write, nominal).

Detector supply
  Footed by BST, the line inverters floated between writes, and at BST's rise a stale BLN
  opened the footer for a moment: 2 of 500 runs of the write row stopped with "timestep
  too small" just after CLK rose (fs_hot 0 C, ss_cold 70 C). Footed by WE they were fresh
  whenever BST rose, and the foot's load on WE delayed the bit lines: at ss_cold and 0 C
  with 50 samples the row read 50.9 mV with a foot of 0.6 um, 58.5 mV with 0.3 um and
  62.1 mV with 0.15 um. The clean-clone run of commit bddeae8 (foot on WE, 0.15 um) met
  every row it measured, but the inverse half stopped in a read at tt (6.73 us) and at
  fs_hot (6.14 us) with "timestep too small", the same stop that the macro and march decks
  had shown in reads with 1 pS shunts, while the detectors' outputs float in every read.
  Now a PMOS header switched by the column's WEB feeds both inverters, and two 0.15 um
  NMOS on WEB hold BLN and BLBN low while WE is low, so no detector output floats; the
  inverse half then ran through at tt and fs_hot (development runs), and at ss_cold and
  0 C the write row read 59.1 mV with 50 samples. While WE is high the drivers hold both
  lines at the rails, so the detectors draw nothing in standby after a write.

A write that follows a write
  WE stays high from write to write, so without a hold-back BST rose with the replica WL
  while the column still held the old data, and the boost fired on the old low line. The
  new D un-fired it, but the plate had to rise again before the new line fell: in the macro
  at ff_hot the back-to-back writes reached only -15 to -30 mV against about -100 mV in
  the first write after the start. Four inverters now hold BST's rise back until the data
  registers have switched. In a development run of the inverse half at ff_hot, with the
  line inverters' PMOS at L 1 um and a foot on BST, the shallowest column of every write
  then reached 78 mV below VSS.

Decay at hot corners
  While NEG is boosted, the PGs of the 127 unselected cells on the line see their gate
  above their source by the boost and conduct. At 70 C this spends the boost within tens
  of ns: in a development run of the write row at ff_hot, 0.55 V and 70 C (foot 0.6 um),
  BL0 reached 81 to 90 mV below VSS over the 50 samples and was back at +2 to +48 mV when
  WL fell. The write at that corner is done long before, with more than 200 mV of margin.

Numerics
  With trtol 20 the write bench stopped with "timestep too small" in 3 of 100 runs at
  ss_cold and sf_cold, at CLK and WE edges, and one sample's margin moved by 22 mV
  between two plate driver widths and lay 23 to 44 mV below its figure with reltol 1e-4
  and the default trtol; so its truncation-error test is back at the default. With vntol
  0.1 mV, 1 and 2 runs of 50 at sf_cold stopped at the CLK fall with 1 pS and 10 pS from
  each node to ground; with 10 uV none did, and all 500 runs of the row converged. The
  march at tt stopped in a read (4.53 us) with 1 pS, also with a slower plate driver, and
  ran through with 10 pS, which the macro decks of those commits use. Over the macro's
  nodes 10 pS carries about 30 nA, some 3 fJ of a 200 ns read cycle, 0.4 % of
  read_energy.

Figures of attempt 4
  Clean-clone runs of ``bash .ci/run`` (empty HOME, Debian's standard PATH, six cores)
  on 2026-12-27. Commit bddeae8 (detectors footed on WE) ran to its end in 56.7 minutes
  and 306 CPU minutes: write_margin 62.1 mV at ss_cold and 0 C (mean 103.5, sigma
  13.8 mV) and 105.5 mV at sf_cold and 0 C, met at every condition; standby 1.449 nA a bit
  at ff_hot (1.424 without the boost; columns 0.063 against 0.043 nA, logic 0.167
  against 0.163); read access 145.36 ns at ss_cold (144.69); write_order 96.5 ns at ff_hot;
  read_energy 0.905 pJ at tt (0.903); boost_depth 86.6 mV or more at every corner in the
  checkerboard half; hold SNM unchanged (the cell is unchanged); every read-back correct. The energy of a row
  write at tt, from the same run's supply charge, is 1.36 to 1.38 pJ for the back-to-back
  writes of the checkerboard; it was not measured without the boost. The inverse half
  stopped with "timestep too small" at tt and fs_hot, so that run failed. Commit 24c7f91
  (header on WEB) was stopped before its end: the write row had converged in all 500 runs
  (61.7 mV at ss_cold and 0 C, 110.2 mV at sf_cold), the checkerboard half had met every
  row at every corner (read_energy 0.912 pJ at tt, boost_depth 88.4 mV or more), and the
  inverse half had stopped at ff_hot (1.81 us, during a write). With a second and a third
  seed the write row at ss_cold and 0 C read 53.4 and 58.8 mV (sigma 15.5 and 14.2 mV),
  so a draw can miss the limit, and one run of 100 with the third seed stopped at
  sf_cold.

Not landed
  Three settings were tried against the stops in the macro decks, and each run at the
  corners where the stop had been seen: 10 pS shunts in place of 1 pS (the march at tt
  ran through), a slower plate driver (the march stopped at the same time point), and the
  detectors' outputs driven in reads (the inverse half ran through at tt and fs_hot). The
  next clean-clone run still stopped, at another corner and phase. A run with the
  default truncation-error test in the macro decks was started and not finished. The
  macro decks' stop with trtol 20 is a property of the decks that the earlier notes had
  seen (CPU time of the sign-off run), and with the boost it comes back at random points
  of the sequence, so the circuit is not landed until those decks converge at every
  corner. The write bench with the boost took 8.8 s a run in the run of bddeae8, against
  4.1 to 4.9 s in earlier runs, mostly for the default truncation-error test; that whole
  run took 306 CPU minutes, within the 199 to 317 of earlier runs on more than two cores,
  and no two-core run of it was made.

Cost of attempt 4
  On 2026-12-27 the inverse half of commit 24c7f91 (its ``signoff sim`` deck, run with
  seven other runs on this eight-core machine) took 24.0 minutes at tt, against 19.1
  minutes for the same half of main's circuit (commit eba7581) started a minute later
  beside it: about a quarter more, while the boost adds about 8 % to the 4,768 devices (22
  transistors and a capacitor a column, and the boost block's 23 devices). A quarter of
  the 155 CPU minutes of the macro, macro_inverse and march decks is about 39 minutes, for
  which the two-core time has no room (Two-core run). At ff_hot the inverse half stopped
  again at 1.806 us, 1 ns after CLK fell in its ninth write, at the same time point as in
  the clean-clone run of that commit, so the stop is repeatable. From that deck, with
  ngspice alone: vntol 1 uV in place of 0.1 mV stopped at 5.006 us, again 1 ns after a
  falling CLK; trtol 12 ran through in 1,533 s of transient (5,503 points; errors 0,
  access 107.17 ns, read energy 1.474 pJ, shallowest boosted level 81.5 mV), and trtol 7
  in 1,867 s (6,814 points).

Next design
  A design that fits the time would share one NEG among the 16 columns: one footer, one
  coupling capacitor of 16 times the size and one plate driver, fired by a replica bit
  line that every write discharges from its precharge through a driver and a load like a
  column's, so that a write that follows a write starts from the same level. That is about
  20 devices in place of about 390.

Attempt 5: one negative bit line for the 16 columns (prototype, not built)
  The next design above was tried on the write bench alone, by editing the decks that
  ``signoff sim`` wrote for the write bench of commit 24c7f91 (a script in place of the
  schematics; nothing of it is in the repository). The columns are main's kabrbl_col with
  the sources of their two write stacks on a shared node NEG; the other 14 columns' stacks
  end on NEG too. The block that drives NEG: a replica bit line, precharged through a 1 um
  PMOS while NBLEN is low and discharged through a column's write stack (two 1/0.26 um
  NMOS, gates WE and NBLEN), loaded with 64 PG of the cell and 40 fF, half a column's
  line; a detector inverter on it (PMOS 0.3/1 um, NMOS 0.3/0.13 um); a NAND2 of BST and
  the detector's output and two inverters (2 and 8 um, then 8 and 16 um) to FIRE_N; a
  footer of 16 x 4 um on FIRE_N; two inverters from FIRE_N to the plate, the second of 16
  um, and a 16 x 16 um MIM capacitor (384 fF) from the plate to NEG. BST is attempt 4's,
  from kabrbl_boost. That is about 20 devices besides BST's block, in place of about 390.
  A replica that every write discharges from its own precharge starts from the same level
  in every write, and a column whose line settles later than the replica shares its charge
  with all 16 lines on NEG, which moves NEG by a few millivolts, where a column of its own
  would lose most of its boost.

  Nominal at ss_cold and 0 C, one probe at dv 52 mV: BL0 reached 50 mV 72 to 74 ns after
  CLK, a replica of half a line's load 65 ns and one of a whole line's 72 ns after CLK,
  and FIRE_N fell 82 ns after CLK with the half-load replica (89 ns with a full column's
  load); NEG reached -97 mV and stood at -67 to -83 mV when WL fell. Each of the three
  gates from the detector to FIRE_N takes about 5 ns there, which is why the replica
  carries half a line's load. The bisection found 114 mV nominal (113 mV with the full
  load; attempt 4 112 mV, main 53 mV).

  With mismatch, 50 runs a condition, seeds 1 to 50 of the deck's seed option, attempt 4's
  bisection: mean minus 3 sigma at 0.55 V was 79.1 mV at ss, 0 C (mean 108.7, sigma 9.9),
  137.8 at ss, 70 C, 108.1 at sf, 0 C, 151.2 at sf, 70 C, 147.9 and 195.0 at tt, 198.7 and
  207.6 at ff, 135.9 and 193.3 at fs (0 C and 70 C), every run with a figure, the
  unselected cell on BL0 judged in every probe as the bench does. At ss, 0 C seeds 51 to
  100 gave 89.1 mV and seeds 101 to 150 gave 67.1 mV (lowest sample 62.3 mV); with seeds
  101 to 150 a replica of a quarter line gave 67.4 mV and one of a whole line 62.5 mV.
  BL0's lowest level in the first probe lay 91 to 103 mV below VSS: 96 to 103 mV at ss, 0
  C, 100 to 102 mV at ss, 70 C, 97 to 99 mV at fs, 70 C and 91 to 94 mV at ff, 70 C.

  Not yet run: the macro decks with it (16 writes back to back, a write after a write, and
  whether they converge at every corner), their CPU time, the standby current of the
  footer, the plate driver and the buffers at ff_hot, and the leak bench after a
  checkerboard write. Building it means kabrbl_col with a NEG pin and its stacks on it,
  the shared block in kabrbl_boost, NBLEN from the control, and the benches of commits
  bddeae8 and 24c7f91 carried over.

RBL model
---------

Wire corner between the model and the transistor columns
  The first model read the capacitance per cell from the extracted cell alone, and at
  ss_cold its margin came out 15 % above the transistor columns at 256 and 512 cells, with
  an RBL slope 12 % too steep. The columns carry their wire as the kit's cparasitic, which
  the wcs corner scales by 1.1, while the extracted cell's capacitors stay nominal. The
  model now scales the extracted RBL wire of the cell (0.584 fF) by the kit's cap_cpara of
  the corner, and the error at 512 cells fell to 7.8 %.

Cells that flip during the DC sweeps
  The first characterisation set each cell's data with .nodeset. With one sense stage
  changed for a trial, the operating point of the sweep found the other state in one
  accessed cell, and its stack current vanished. The sweeps now hold WL high with BL and
  BLB at the stored data. Only RA, RD and RF reach the RBL, and RD's gate sits at VDD
  either way, so the read currents are those of a read. The bench stops if a stored level
  moves during a sweep.

Sense output delay
  At ss_cold the sense output crossed half supply about 16 ns after the RBL passed the
  inverter's DC switching level, because the clocked pull-up is weak and long. A read time
  that stopped at the switching level was about a quarter short. The model adds the inverter's delay,
  taken on RBL ramps of 1 to 256 mV/ns, at the RBL slope where the read passes the
  switching level.

Control logic flow
------------------

Clock gates that the flow did not check
  The stock flow's clock tree put five delay buffers on CLK ahead of the 17 enable NAND2
  gates, to balance them against the latches, and OpenSTA inferred no clock-gating checks
  on those gates. The routed logic had 0.13 ns of negative hold at the slow corner on a
  latched command against CLK falling, which would glitch a row enable at the end of the
  high phase. The SDC now gives each enable gate a setup check to CLK rising and a hold
  check to CLK falling, and the flow's hold repair adds delay cells to meet them.

High phase lost after global routing
  The flow writes its own copy of the constraints after global routing, and that copy
  defines CLK again without its 105 ns high phase. flow/restore_clock.tcl reads the
  project's SDC back in at that step.

The data registers' clock gate
  The flow's timing script counts the enable gates and stopped at 18 once data_gate was
  added; it now expects 18. Then hold at both corners was -199.3 and -199.7 ns: data_gate
  drives register clocks, so OpenSTA checks it as a clock gate itself, to CLK rising and
  to CLK falling, and the SDC's multicycle settings for the enable gates moved its hold
  check a whole period. The SDC now leaves data_gate to OpenSTA's own check, whose hold
  slack is 1.27 ns at the slow corner, and make flow gives 0.548 and 0.472 ns (slow) and
  0.234 and 0.195 ns (fast).

Hand-placed cells rebuilt
  The clock tree removes the buffer on CLK that feeds the latches and registers, and
  repair replaces the buffer pair on PRE_N by a tree on the SCLK gate's output. The
  routed logic is therefore not the netlist that the macro bench simulates, and PRE_N's
  delay after SCLK is shown only by the transistor runs. The flow proves routing and
  timing at the kit's 1.08 V and 1.32 V Liberty corners, nothing more.

CPU time of the sign-off run
----------------------------

The first CI run took 276 CPU minutes, of which the macro bench took 150 and the write
bench 86. Every sg13_lv device is a PSP103 instance compiled through OSDI, about 6.5 us
a device for each Newton iteration, and the macro holds about 4,900 of them. The CPU time
of a run follows its number of time points, about 160 a cycle at the kit's tolerances,
most of them within 20 ns of a clock edge. Each try below was run on the checkerboard
half of the macro bench, single-threaded, and its figures were compared with the same
deck at the kit's tolerances.

Warm-up reads and the first edge
  The three unchecked reads at the start are gone: every register, latch and tie cell of
  the logic and every sense latch starts from an initial condition, and the first rising
  edge comes 100 ns after the start instead of 200 ns. This saves 4 % of a macro corner.

Split macro deck
  The macro deck is split in two: the checkerboard written and read (bench macro), then,
  from the checkerboard as initial condition, the inverse written and read and the
  one-bit change (bench macro_inverse). The halves run side by side, and each stays
  under 15 minutes. The project rows function_inverse, read_access_inverse,
  read_energy_inverse and write_order_inverse hold the second half to the limits of the
  first. The split saves no CPU time.

Maximum step
  A 25 ns maximum step in place of 10 ns took 884 s against 914 s at tt on the
  schematic array, with access and energy within 0.01 %.

Read energy from the supply charge
  With tolerances loosened, the read energy from a trapezoid over the saved supply
  current moved between 0.889 and 0.900 pJ at tt on the extracted array, 1.2 %, because
  the sum no longer matched the simulator's own integration of the device charges. The
  bench now integrates the supply current into a capacitor in the simulator itself, and
  across the same six runs the energy moves by 0.25 %.

Newton tolerance
  A reltol of 1e-3 took 47 % less time than 1e-4 at tt, with the trapezoid energy 1.3 %
  low. 5e-4 took 41 % less. On the extracted array both stopped with "timestep too
  small" at ss_cold or sf_cold, 0.04 to 5.9 us into the run, always at the CLK input
  buffer: with 25 ns and 10 ns maximum steps, with or without the 1 pS shunts, with
  the default solver, with a stronger CLK buffer, with itl4 up to 100 and with a tighter
  vntol and abstol. Trapezoidal integration stopped at ss_cold and ff_hot. A chgtol of
  1 fC made 1e-3 converge at ss_cold and sf_cold, but saved only 16 %. The macro and
  march benches keep the kit's reltol.

Truncation-error tolerance
  A trtol of 20 in place of 7, with reltol at 1e-4, took 23 % less time at tt and
  ss_cold, 31 % at ff_hot, 33 % at sf_cold and 35 % at fs_hot, with the same
  read-back, access within 0.1 % and energy within 0.2 % at every corner, and
  converged at every corner. A trtol of 50 stopped at ss_cold and sf_cold. At 20, the
  checkerboard half then stopped at the crossing ff, 0.55 V and 70 C outside CI, and
  once the wire of SCLK and PRE_N had grown by 9 fF, at tt and sf_cold in CI too, each
  time at the CLK input buffer. The rbl bench stopped the same way until its steps
  were capped (Coarse steps through the sense trip), so these failures most likely
  start where a sense latch flips within one coarse step. A trtol of 12 converged in
  all three stopped runs and saved 8.5 % at tt, 5.5 % at ff, 0.55 V, 70 C and 21 % at
  sf_cold against 7. With 12, the inverse half then stopped at ff_hot in both the CI
  run and a clean-clone run of the same commit, 6.915 us into the run, 15 ns after CLK
  rose for the last read. The waveforms up to that point show the master of every
  sense latch that reads 0 switching: MB fell 0.36 V in the last accepted step of
  1.7 ns, and the floating nodes of the clocked feedback stacks stood 140 mV above VDD and
  24 mV below VSS. The same run stopped at the same time point with 30 Newton
  iterations a step and with the default solver in place of KLU. It converged with
  trtol 7 (991 s) and with chgtol at 1 fC (1523 s with trtol 12, 1327 s with trtol
  20). A vntol of 0.1 mV in place of 1 uV, the absolute voltage tolerance of the
  Newton test, let it converge with trtol 12 (775 s) and with 20 (673 s), while 10 uV
  with trtol 20 stopped 0.6 ns after a falling CLK edge. In every stopped run ngspice
  named a quiet node on the CLK path, which moved by microvolts, so the cause of the
  failed steps is not known. The macro and march benches now use trtol 20 with vntol
  0.1 mV: the eleven decks of CI, run with ngspice alone, converged, in 599 to 710 s
  each with eight runs side by side against 735 to 874 s with trtol 12, with the same
  read-back, and access and energy within 0.15 % and the WL-to-BL time within 0.6 % of
  the trtol 12 runs (of the trtol 7 run where 12 stopped). The clean-clone CI run of
  commit 7ac7eb8 gave the same figures to the last digit printed. A tenth of a
  millivolt is about the reltol share of a node at VDD (60 uV at 0.6 V). The leak
  bench, which has no clocked activity, uses trtol 20 and the default vntol, and also
  starts from its initial conditions in place of an operating point, which took it
  from 15.7 to 2.7 CPU minutes with the standby current 0.13 % higher.

Write bench
  The ramp bench took about 3 CPU seconds a run. The bench within the macro's timing
  bisects dv in each run, about eight probes of a 230 ns transient, and its first cut took
  23 CPU seconds a run: each probe ran "reset", which reads the kit's models again
  (0.4 s), and an operating point with gmin stepping (1 s). Each probe now sets the WL
  driver's supply with "alter" and starts from initial conditions on every node of the
  write path, the 14 cells that hold their data stand as one cell of 14-fold devices,
  reltol 1e-3, trtol 20 and vntol 0.1 mV take 40 % off each probe with the nominal margin
  within 1 mV, the bisection starts at 120 mV with a first step of 32 mV (8.4 probes a run
  on average), and after the first probe each transient stops 10 ns after its judging
  time. The row's 500 runs take 39.3 CPU minutes with eight runs side by side. Tried and
  dropped: trapezoidal integration (35 minutes, but 4 of the 500 runs stopped at a CLK
  edge with "timestep too small"), trtol 40 (33 minutes, 2 runs stopped the same way),
  the first probe stopped at 215 ns (no saving), and a start chosen by temperature (4 %
  fewer probes, but a .csparam of the temperature stopped ngspice 45).

Low phase
  The low phase was not shortened. Of the 160 time points of a cycle, about 70 fall in
  the 15 ns after CLK falls (capture, DOUT, precharge, WL fall) and about 10 in the
  80 ns after that, so a shorter low phase would save under a tenth of a cycle, while
  DOUT changes up to 39 ns after CLK falls at ss_cold.

With these levers the clean-clone CI run of commit 7ac7eb8 took 178 CPU minutes, the
macro, macro_inverse and march benches about 118 of them. With the model, logic and flow
benches and their faults added, the clean-clone run of commit e0a4b44 took 191, of which
the new benches took about 4 and the same macro benches 125. A second run of the same
benches took 213, the transistor benches 5 to 17 % slower, so the figure moves by about a
tenth from run to run (README, Benches and CPU time).


Two-core run
------------

A clean-clone run of commit b76f026 held to two cores took 141.9 minutes, against CI's
120, because the whole run is close to its CPU time divided by two. The macro decks are
more than half of it, so they were profiled first.

Where the macro decks spend their time
  The checkerboard half at tt, run alone with ``rusage all`` on commit b76f026, took
  920 s of transient: 3,477 accepted time points (108 a cycle), 1,080 points rejected by
  the truncation-error test (24 % of the 4,557 tried), and 21,531 Newton iterations, 4.7
  a point tried. Loading the devices took 87 % of it (801 s, about 37 ms an iteration for
  4,768 PSP103 instances, 2,560 of them in the array and 992 in the control logic), the
  LU factorisation 9 % and the truncation-error test 2 %. A profile of the running
  process put 60 % of its samples in the kit's compiled PSP103 and 8 % in the maths
  library's pow and log. The time points crowd at the clock edges: 46 of the 108 fall in
  the 15 ns after CLK rises (clock buffer, WLEN and RWLEN, the slice, WL, the registers
  and the bit lines) and 43 in the 15 ns after CLK falls (capture, DOUT, PRE_N, WL falling
  and every input changing). Each corner of an input's PWL restarts the integration at
  order one, which costs about eight points an edge. The rest of the cycle takes about 19
  points.

No Newton failure
  itl4 20 and 40 in place of 10 gave the same 21,531 iterations and the same figures, so
  no time point ever ran out of Newton iterations, and every rejected point was rejected
  by the truncation-error test. The Newton tolerances hardly change the count. On the
  write bench at ss_cold, one run of nine probes took 4,111 iterations at vntol 0.1 mV,
  3,985 at 1 mV and 3,948 at 10 mV, about five a point, while an inverter of kit devices
  on short forced steps needs two. The iterations most likely follow how far the nodes
  move in a step, which leaves the truncation-error test as the only setting that moves
  the count of iterations.

Inverse half
  The inverse half does the same work a cycle as the checkerboard half. At tt it took
  23,798 Newton iterations for its 35 cycles, 680 a cycle against 673, with 24 % of its
  points rejected as in the checkerboard half, and it accepted 97.1 points a cycle
  against 96.8 at ss_cold and 106.7 against 106.1 at ff_hot (commit b76f026). It runs 35
  cycles against 32, so it takes about 9 % longer, less the AC analysis of the
  checkerboard half. Its larger share in the two-core run (16 to 17 minutes against 13)
  is not explained by its own work. On this machine the same deck at ss_cold and ff_hot
  took 870 and 941 s while the checkerboard half took 1,075 and 1,072 s with more runs
  beside it, so the time of a run follows the load on the machine by a fifth or more. In
  the two-core runs of 8f7fc5c and b76f026 made side by side, the inverse half took 69.4
  and 71.1 minutes over its five corners, and the checkerboard half 71.4 and 71.7.

Looser truncation-error tests
  Every try was run on the extracted array at the corners where earlier tries had
  stopped, and none is kept. reltol 1e-3 (trtol 20, vntol 0.1 mV) stopped with "timestep
  too small" at ss_cold (27 ns into the run) and sf_cold (228 ns), and at ff_hot the
  inverse half ran in half the time but read 4 errors, because DOUT[3] crossed VDD/2
  before the capture. trtol 50 stopped at ss_cold (953 ns), sf_cold (1.82 us) and tt
  (3.73 us); before it stopped at tt it needed 13.1 iterations a point, so a looser test
  also costs iterations. trtol 35 converged at ss_cold (18 % fewer accepted points,
  access 145.13 against 144.69 ns) and stopped at sf_cold (1.22 us). abstol 1 nA stopped
  at ss_cold with trtol 20 (146 ns) and with trtol 50 (132 ns). With itl4 40, trtol 50
  stopped at exactly the same time point with the same iteration count as with 10: the
  step was cut to 3e-20 s by the truncation-error test, not by Newton. The node that
  ngspice names changes with the netlist: CLK or the inner node of the CLK input buffer,
  and the latched address bit A[3] once that buffer was replaced by a resistor in a
  trial deck, so the failure is most likely not local to the CLK path. Without the 1 pS
  shunts, and with the default solver in place of KLU, the trtol 50 run stopped sooner
  (553 ns). The macro and march decks keep trtol 20 with vntol 0.1 mV.

Operating points
  The macro deck ran an operating point before its AC analysis, which finds its own, so
  the RBL capacitance was solved twice with gmin stepping (51 s at tt for both). Only the
  AC analysis is left, and rbl_cap_ff is the same to every digit printed (118.73 fF at tt,
  125.74 at ss_cold, 119.21 at sf_cold). The array_rbl bench solved an operating point of
  the whole array with gmin stepping before its transient, 175 of its 300 s at tt. It now
  starts from initial conditions, with the clock, enable and decoder stand-ins set as in
  the low phase, because from 0 V their buffers' inner nodes made a CLK edge at the
  start. Measured on this machine with three runs side by side, a run takes 113 to 128 s
  in place of 236 to 256 s. diff_mv moves from 535.6 to 536.2 mV and trip_ns from 69.84 to
  69.49 ns at ss_cold, trip_ns from 18.79 to 18.74 ns at tt, and ff_hot is unchanged
  (655.5 mV, 10.46 ns).

Write bisection start
  The search started every corner at 120 mV with a 32 mV step, while the nominal margins
  run from 53 mV (ss, 0 C) to 243 mV (ff, 70 C). It now starts at the nominal margin of
  its corner, interpolated in temperature between 0 C and 70 C, with a 15 mV step. The
  corner is told by the kit's sg13g2_lv_nmos_dphibo, which differs at every process
  corner, and a corner that is not in the table starts as before. At ss_cold with 50
  samples at each temperature the 100 runs took 6.62 probes on average against 8.14, and
  8.8 CPU minutes against 10.5 with six runs side by side. The figure moves by less than
  the 1.5 mV at which the search stops, because the probes now fall on another grid:
  mean minus 3 sigma at ss_cold and 0 C is 1.90 mV against 1.85 mV, sigma 14.2 mV in both.
  The nominal margins of the table come from ``signoff sim signoff/kabrbl.toml write
  --samples 0 --at vdd=0.55 --at temp=0,70`` and must be taken again when the write path
  changes, or the search only takes longer.

With these savings a clean-clone run of commit 8f7fc5c held to two cores took 120.5
minutes and 232.8 CPU minutes, against 130.8 minutes and 251.7 CPU minutes for commit
b76f026 run beside it at the same time on two other cores, with the same verdicts and
every row's figure the same but the write margin's (README, Benches and CPU time). The
write bench went from 40.7 to 34.5 minutes and the array_rbl bench from 16.9 to 7.9
minutes; the macro, macro_inverse and march decks took 155 minutes in both runs. The
two-core goal of 90 minutes is not met. It cannot be met while the macro decks keep their
settings, because they alone take about 78 minutes of wall time on two cores.

Later tries at the two-core time
  Each try below was run on this machine on the decks that ``signoff sim`` writes, with
  ngspice alone or through ``signoff sim``, on the circuit of commit eba7581 (that of
  8f7fc5c), and compared with the same deck run at the same time.

Write search step
  A search bracketed by a first step of width W ends after the smallest number of halvings
  that takes W below the 1.5 mV at which it stops: four for 15 mV, three for anything
  under 12 mV. First steps of 11.8 mV near the nominal margin and 23.6 mV elsewhere (just
  under 8 and 16 times 1.5 mV, in place of 15 and 32) were tried. At ss_cold with 50
  samples at 0 C and 70 C, the old and the new deck side by side with three runs each at a
  time, the 100 runs took 5.98 probes on average against 6.62, and 8.75 CPU minutes
  against 9.53; mean minus 3 sigma at ss_cold and 0 C was 1.75 mV against 1.90 mV, sigma
  14.2 mV in both, since the probes fall on another grid. In the clean-clone run of commit
  07a684e held to two cores, one of the row's 500 runs (fs, 0.55 V, 0 C, sample 19)
  stopped with "timestep too small" 7.9 ns after the CLK source rose, at the inner node of
  the CLK input buffer, where the old grid, run beside it, gave every figure. The step is back at
  15 and 32 mV. With sigma near 14 mV a search needs at least about 5.3 probes of one bit
  each (the entropy of the margin at 1.5 mV steps), so little is left to take. About 1.2 s
  of each 5.5 s run loads the kit's models and expands its device wrappers; every run is
  one sample, so this is paid 500 times.

Integration order, tolerances and the supply integrator
  On the checkerboard half at tt (939 s of transient, 3,477 accepted points and 21,531
  Newton iterations): maxord 3 gave the same points and iterations to the last digit:
  ngspice's transient loop only ever raises the order from one to two. The supply
  integrator started at 1 V in place of 0, so that its large charge could never tighten
  the truncation-error test, also gave the same 3,477 points: it does not set the step.
  abstol 0.01 pA in place of 1 pA stopped with "timestep too small" at 4.13 us, at node
  WE. The AC analysis at the end and its operating point take about 30 s a corner, with
  574 Newton iterations and gmin stepping; nodesets from every .ic line left the gmin
  stepping and its iterations as they were.

A quick case of "timestep too small"
  With every input made by a behavioural source (``B`` with ``pwl`` of time, which sets no
  breakpoints) in place of its PWL voltage source, the checkerboard half at tt stopped at
  94 ns, before the first clock edge, at node CLK, with 1,313 Newton iterations spent on
  the last point: Newton failed at every step that ngspice tried, down to 3e-20 s, where
  the capacitances hold every node, so the failure most likely lies in the solution and
  not in the step. It stops within 80 s, so settings were tried on it: the default vntol
  of 1 uV, a reltol of 1e-3, abstol 0.01 pA, backward Euler (maxord 1) and the CLK source
  alone back as a PWL voltage source each ran through to 200 ns; vntol 10 uV and 30 uV,
  abstol 100 pA, gmin 1e-15, itl4 100, chgtol 1 fC, pivtol 1e-20, pivrel 0.1 (with KLU and
  with the default solver), the default solver and the decks without their 1 pS shunts
  each stopped at the same or a nearby point. No setting helps in one direction only,
  which fits a failure that comes and goes with small changes of the path rather than one
  setting that is too loose. Its cause is not known.

rbl bench steps
  A run at ss_cold takes 7.9 s: 0.6 s of operating point and 1,460 time points at the 0.5
  ns cap, 3 Newton iterations a point. A 1 ns cap took 846 points in the same time,
  because each point then took more iterations, and a 2 ns cap with chgtol at 1 fC, 0.1 fC
  or 0.01 fC took 1,251 to 2,958 points and two to three and a half times as long; diff_mv
  and trip_ns moved by under 0.4 mV and 0.2 ns in all of them. The 0.5 ns cap stays.

None of these is kept. The macro, macro_inverse and march decks are held by the number of
Newton iterations their cycles take at the kit's reltol, and every looser test tried stops
some run. The clean-clone runs of commits 07a684e (with the write search step) and
eba7581, held to two cores side by side on 2026-12-27 while other runs of these notes used
four of the machine's other cores for the first hour, took 142.9 and 143.3 minutes of wall
time and 277.7 and 279.1 CPU minutes, with the same verdicts; in the first, the write row
lost the one run above.
