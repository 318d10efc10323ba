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
  instead of gear, maxord=2, a larger trtol, looser abstol and vntol. The budget stays
  open in signoff/pending.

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
