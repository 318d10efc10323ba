Porting note
============

kabrbl reads a stored 0 by discharging a precharged RBL through the accessed cell's read
stack (RA, RD and RF) and senses it with a skewed inverter that switches about 120 mV
below VDD at the slow corner. The supply and the number of cells on an RBL set how far and how
fast the RBL falls within the fixed sense phase, so you must check both again if you move
the macro to another supply or cell count. This note gives the reasons for 0.55 V and for
128 cells per RBL, from the RBL model and from transistor columns of 128, 256 and 512
cells.

Model and checkpoints
---------------------

The model (kabrbl/model.py) integrates the RBL voltage of a read from the RWL edge:

.. math::

   (N\,C_{cell}(V) + C_{col}(V))\,\frac{dV}{dt} = -I_{stack}(V, V_{RWL}(t)) - (N-1)\,I_{idle}(V) - I_{per}(V)

with the read stack current for a read 0, or the off stack for a read 1, the leakage of the
N-1 unaccessed cells in the data state that hurts the read, and the precharge device,
keeper and sense input. The margin is the read 1 level less the read 0 level when SCLK
falls. The read time runs from CLK rising until the RBL reaches the sense inverter's
switching level, plus the inverter's own delay at that RBL slope.

Every term comes from block simulations that the model bench (``model`` in
signoff/kabrbl.toml) makes at the corner: DC sweeps of the extracted cell and of the column
periphery, an AC sweep of their RBL capacitance, the RWL edge and SCLK of the clock and
decoder drivers, and the sense inverter on RBL ramps of 1 to 256 mV/ns. The extracted
cell gives the capacitance per cell. Its wire is scaled by the kit's cap corner factor, as
the kit scales its own wire loads, so the model and the transistor columns see the same
wire at ss_cold and ff_hot. The transistor checkpoints are columns of one extracted cell,
N-1 RA devices of the cell with their node A at VDD, and 0.6 fF of RBL wire a row, driven
by the same drivers. Their read time is taken with RWL held and the precharge off until
the sense output switches, because a 512-cell RBL at 0.50 V does not reach the switching
level within the high phase.

.. image:: img/model_cells.png

Figures below come from ``make model-curves`` (the model bench at ss_cold over supply and
at the other four corners) on commit 2a7aa40, 2026-12-26. Read times run from CLK rising. The
target ends with an error, because the model's rows are missed at 0.50 V, which lies
outside the supply range, but it writes every curve.

.. list-table:: Slow corner, 0 C, against the cells per RBL
   :header-rows: 1

   * - VDD
     - Cells
     - Margin, model
     - Margin, transistors
     - Read time, model
     - Read time, transistors
   * - 0.55 V
     - 128
     - 541.6 mV
     - 535.8 mV
     - 68.2 ns
     - 69.5 ns
   * - 0.55 V
     - 256
     - 347.4 mV
     - 322.7 mV
     - 80.8 ns
     - 83.6 ns
   * - 0.55 V
     - 512
     - 177.1 mV
     - 164.3 mV
     - 108.0 ns
     - 112.4 ns
   * - 0.50 V
     - 128
     - 57.2 mV
     - 38.4 mV
     - 180.6 ns
     - 186.6 ns
   * - 0.60 V
     - 128
     - 600.0 mV
     - 602.9 mV
     - 34.3 ns
     - 35.7 ns
   * - 0.66 V
     - 128
     - 660.0 mV
     - 662.6 mV
     - 20.8 ns
     - 21.1 ns

At ff_hot (0.66 V, 70 C), where leakage is largest, the model gives 652.5 mV of margin at
128 cells and 642.4 mV at 512 (transistors 655.4 and 644.4 mV). The unaccessed cells feed
the RBL rather than drain it, because their node A sits at VDD, so leakage never limits the
cell count here. The read time and the margin at the slow corner do.

Within the specification's range the model agrees with the transistors within 7.8 % on the
margin and 5.9 % on the read time at 128, 256 and 512 cells. At 0.50 V the margin is small
and the model's 57 mV against 38 mV is 49 % off, because both are the difference of two
nearly equal levels. The read time there still agrees within 5 %.

Why 128 cells
-------------

The high phase is 105 ns, and the capture needs 10 ns, so a read 0 must switch the sense
output within 95 ns of CLK rising for a cell weak by 3 sigma. At 0.55 V and ss_cold a
128-cell column switches at 69.5 ns nominal, and the rbl bench's 50 mismatch samples give
91.4 ns for the mean plus 3 sigma (every device of the cell and of the sense stage varies).
The mismatch adds about 22 ns. The read stack's own mismatch accounts for only 5.6 ns of it
in the model (73.8 ns at 3 sigma), so most of the spread comes from the sense stage and
the cell's other devices. At 256
cells the nominal read time is 83.6 ns, so the same spread would end near 106 ns, past the
budget. The margin is not the limit: 256 cells keep 347 mV in the model (the stretch row
margin_256 asks for 50 mV), and 512 cells still keep 177 mV. 128 is therefore the largest
power of two that meets the read time at the slow corner.

Why 0.55 V
----------

The supply falls to 0.55 V in the always-on domain. Below it the read slows steeply at
ss_cold: at 0.50 V a 128-cell read switches the sense output 187 ns after CLK rises, and
the RBL has fallen only about 40 mV when SCLK falls. The high phase would have to grow by
about 100 ns before any mismatch is counted. At 0.60 V a 512-cell column switches at
61.7 ns on transistors, so a design for 0.60 V alone could take four times the cells per
RBL.

What a port must simulate again
-------------------------------

- The model bench at every corner of the new range. Its figures are only as good as the
  block simulations behind them, so keep model_agreement and the 256 and 512 checkpoints.
- The rbl bench with mismatch (read_time_mismatch), because the model counts the read
  stack's mismatch alone and the sense inverter's spread dominates.
- The hold and write benches at the lowest supply, both temperatures and every corner,
  because the write assist and the cross-coupled pair were sized for 0.55 V.
- The leak bench at the fast corner and highest supply.
- The macro bench, with the load of the rows outside the tile (kabrbl_rowload) set to the
  new cell count less 16, and the RBL wire per row taken again from the drawn array.
- The clock: the high phase must cover the read at the slow corner, and SCLK and PRE_N
  must keep their order at the fast corner.
