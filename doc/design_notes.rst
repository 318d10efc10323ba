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

CPU time
  One macro corner takes far longer than its 10 CPU-minute budget (see the README for
  the measured time). Every sg13_lv device is a PSP103 instance compiled through OSDI,
  which costs about 6.5 us a device for each Newton iteration, and the macro holds about
  4,900 of them with 16,000 equations. A cycle needs about 80 time points at 6 to 7
  iterations each, about 25 CPU seconds. Options tried without a useful gain: trap
  instead of gear, maxord=2, a larger trtol, looser abstol and vntol. Over the first
  seven cycles at tt, reltol=1e-3 took 150 s against 231 s and stopped with "timestep
  too small" at an input buffer once trtol was raised to 20 as well. KLU in place of the
  default solver took 193 s and gave the same waveforms, so the macro and march benches
  use KLU with reltol=1e-4. The budget stays open in signoff/pending.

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
  now begin with three reads of row 0 whose results are not checked.

One-bit write at ss_cold
  With the new control logic the one-bit change still failed at ss_cold. WE came 44 ns
  after CLK, and the column's NMOS stack (L 0.13 um) took BL low only 98 ns after CLK,
  while WL fell at 144 ns. A lone flipping cell pulls VDDC down slowly, and 45 ns was not
  enough. The stack NMOS are now 0.26 um long, which carries 3.6 times the current at
  ss_cold. In a short run of that write, BL fell at 63 ns and the cell flipped at 81 ns.
  Each off device leaks about 2.5 nA more at ff_hot, about 0.02 nA a bit.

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

Cell and row supply
-------------------

Write bench stops at a flip
  With gear integration the write bench stopped with "timestep too small" in about one
  run in 170, at a cell flip or a WL edge, each time at another sample. Trapezoidal
  integration stopped once in 100 runs at tt, and trapezoidal steps of at most 50 ns with
  1 pS from each node to ground still stopped once in 500 runs, on node VDDC at a WL fall
  at ss_cold. The bench now limits the step to 20 ns, and all 500 runs of the five
  corners pass. The margin moves by under 5 mV between these settings, against 36 mV of
  headroom over the specification's limit at the worst corner (ss_cold, 0 C). A run
  takes about 11 CPU seconds, so the write row costs CI about three CPU hours.
