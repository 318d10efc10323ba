Crossings and second seed
=========================

The CI corners of kabrbl move process, supply and temperature together: slow devices
with 0.55 V and 0 C, fast devices with 0.66 V and 70 C. The specification's ranges also
allow the crossings in between, where a block that passes every CI corner can still fail.
Each block's shortest bench is therefore run once outside CI at six crossings, and the
mismatch rows of the cell and the read path are drawn again with a second seed.

Crossings
---------

The passives (res, cap and hbt) follow the devices, except in the two crossings that set
them against the devices on purpose.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD
     - Temperature
     - Passives
   * - ss_cold_high
     - ss
     - 0.66 V
     - 0 C
     - wcs
   * - ss_hot
     - ss
     - 0.55 V
     - 70 C
     - wcs
   * - ff_hot_low
     - ff
     - 0.55 V
     - 70 C
     - bcs
   * - ff_cold
     - ff
     - 0.66 V
     - 0 C
     - bcs
   * - ff_wcs
     - ff
     - 0.66 V
     - 70 C
     - wcs
   * - ss_bcs
     - ss
     - 0.55 V
     - 0 C
     - bcs

The corners are defined in crossings/kabrbl_crossings.toml, which includes
signoff/kabrbl.toml and adds nothing else, so every bench, row and limit is the one that
CI uses. The file is kept outside signoff/ because CI runs every configuration there.

The shortest bench of each block is:

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
   * - kabrbl_cell
     - hold
   * - kabrbl_header, kabrbl_col (write drivers)
     - write
   * - kabrbl_sense, kabrbl_rowload, kabrbl_col (precharge)
     - rbl
   * - kabrbl_rowdec
     - decoder

The control logic is held by the macro bench alone. Its checkerboard half, which takes
10 to 11 CPU minutes a run, was run once at each crossing too.

Running the checks
------------------

Run both sets from the project's root:

.. code-block:: sh

   make crossings
   make second-seed

``make crossings-macro`` runs the checkerboard half of the macro bench at the six
crossings, about 64 CPU minutes. ``make crossings`` runs the four benches above at the six crossings without mismatch
(``--samples 0``). It then runs the rbl bench with its 50 mismatch samples at
ff_hot_low, and again at ss_cold, sf_cold and ff_hot, to show that every sample
converges. ``make second-seed`` runs the hold_snm, write_margin and read_time_mismatch
rows at all their corners with ``--seed 2``, which draws samples 20001 to 20050 in place
of 1 to 50. Both use 3 cores (``CROSSING_JOBS``), write each run to its own folder under
build/crossings/, and run every step before they exit non-zero on a failed row or a
stopped run.

A nominal figure of a row that the specification states as mean minus 3 sigma (hold SNM,
write margin) is held to the same limit here. It shows that the block works at the
crossing and how much room the mismatch has.

Design state
------------

Every figure below comes from runs on 2026-12-25 of the circuits of commit fe66668:

- kabrbl_cell is simulated as extracted from its Magic layout, with the wire of its own
  row and column. Every other block is a schematic.
- The 112-row load has the drawn array's extracted wire (BL 69.4 fF, BLB 60.5 fF,
  RBL 67.2 fF).
- The rbl bench has no typed wire of 16 rows, 31 fF of wire on each RWL, and a 0.5 ns
  step cap (Design notes, Read path).
- The write bench had one measured column, with the other 15 cells of the row on two
  buffered bit lines, and a 10 us WL ramp. The write figures below are the exception:
  they come from the write bench that replaced it, which writes one row as the macro
  does, run on 2026-12-27 on the circuits of main (commit 08e6a48's).
- The decoder figures are also an exception: they come from the slice gated by its tile
  select, run on 2026-12-27 on the circuits of commit aa0da0e. The control logic's rows
  (macro bench at the crossings) were run before the tile select was added to it.

The seed 1 figures below were run on the same circuits, by the rbl runs of ``make
crossings`` and by ``signoff sim crossings/kabrbl_crossings.toml hold`` (and ``write``)
with the same options and no seed. They equal the CI figures in the README.

Results at the crossings
------------------------

Every block met its rows at every crossing but the write, which misses at ss_bcs as at
ss_cold in CI. Every run converged but one run of the macro bench, described with its
table, and three runs of the write bench with the second and third seeds.

Cell, hold bench (SNM, nominal):

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold SNM
     - Limit
     - Met
   * - ss_cold_high
     - 297.8 mV
     - at least 40 mV
     - yes
   * - ss_hot
     - 236.2 mV
     - at least 40 mV
     - yes
   * - ff_hot_low
     - 220.0 mV
     - at least 40 mV
     - yes
   * - ff_cold
     - 283.3 mV
     - at least 40 mV
     - yes
   * - ff_wcs
     - 259.8 mV
     - at least 40 mV
     - yes
   * - ss_bcs
     - 243.9 mV
     - at least 40 mV
     - yes

For comparison, the nominal SNM at the CI corners (each at its own supply and
temperature) is 261.1 mV at tt, 243.9 at ss_cold, 259.8 at ff_hot, 227.8 at sf_cold and
208.6 at fs_hot.

Header and write drivers, write bench (margin on WL, nominal):

.. list-table::
   :header-rows: 1

   * - Corner
     - Write margin
     - Limit
     - Met
   * - ss_cold_high
     - 162.7 mV
     - at least 55 mV
     - yes
   * - ss_hot
     - 116.0 mV
     - at least 55 mV
     - yes
   * - ff_hot_low
     - 243.0 mV
     - at least 55 mV
     - yes
   * - ff_cold
     - 294.7 mV
     - at least 55 mV
     - yes
   * - ff_wcs
     - 311.4 mV
     - at least 55 mV
     - yes
   * - ss_bcs
     - 54.9 mV
     - at least 55 mV
     - no

These come from the write bench that writes one row as the macro does, run by
``signoff sim crossings/kabrbl_crossings.toml write`` without mismatch on 2026-12-27 on
the circuits of main (those of commit 08e6a48). The slow devices at 0.55 V and 0 C miss
even without mismatch, as in CI, where write_margin is open at ss_cold and sf_cold. With
each column's negative bit line (commit 24c7f91, reverted on main), the same
command gave 221.7, 169.9, 243.9, 310.4, 311.4 and 112.9 mV.

Read path, rbl bench (nominal). Every crossing read 1, 0, 1 without an error.

.. list-table::
   :header-rows: 1

   * - Corner
     - RBL difference
     - Trip time
     - RBL capacitance
     - Met
   * - ss_cold_high
     - 662.7 mV
     - 21.06 ns
     - 118.6 fF
     - yes
   * - ss_hot
     - 552.7 mV
     - 46.09 ns
     - 119.5 fF
     - yes
   * - ff_hot_low
     - 544.1 mV
     - 15.40 ns
     - 105.3 fF
     - yes
   * - ff_cold
     - 661.3 mV
     - 9.08 ns
     - 104.8 fF
     - yes
   * - ff_wcs
     - 655.5 mV
     - 11.03 ns
     - 118.1 fF
     - yes
   * - ss_bcs
     - 547.7 mV
     - 66.81 ns
     - 105.2 fF
     - yes

The limits are at least 100 mV of RBL difference and at most 95 ns from CLK rising to the
sense trip.

Decoder, decoder bench:

.. list-table::
   :header-rows: 1

   * - Corner
     - Cycles not one-hot
     - WL delay
     - RWL delay
     - Met
   * - ss_cold_high
     - 0
     - 2.36 ns
     - 2.79 ns
     - yes
   * - ss_hot
     - 0
     - 4.59 ns
     - 5.48 ns
     - yes
   * - ff_hot_low
     - 0
     - 1.46 ns
     - 1.93 ns
     - yes
   * - ff_cold
     - 0
     - 0.93 ns
     - 1.22 ns
     - yes
   * - ff_wcs
     - 0
     - 0.91 ns
     - 1.19 ns
     - yes
   * - ss_bcs
     - 0
     - 7.49 ns
     - 9.13 ns
     - yes

Control logic, macro bench (checkerboard half):

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Access
     - Read energy
     - WL to next BL
   * - ss_cold_high
     - 0
     - 113.3 ns
     - 1.081 pJ
     - 100.7 ns
   * - ss_hot
     - 0
     - 123.7 ns
     - 0.712 pJ
     - 106.5 ns
   * - ff_hot_low
     - 0
     - 109.3 ns
     - 0.937 pJ
     - 97.4 ns
   * - ff_cold
     - 0
     - 107.7 ns
     - 1.251 pJ
     - 96.5 ns
   * - ff_wcs
     - 0
     - 107.2 ns
     - 1.486 pJ
     - 96.5 ns
   * - ss_bcs
     - 0
     - 144.3 ns
     - 0.659 pJ
     - 119.0 ns

Every crossing read back every bit, and the access stayed within 150 ns. The read
energy is above 1 pJ at 0.66 V, where the specification does not state it, so the make
target ends with an error for that row. These runs used the deck of commit 7ac7eb8,
which loosened the Newton test to vntol 0.1 mV with trtol 20 (``make crossings-macro``, six
runs side by side, 64 CPU minutes), and all six converged. The inverse half, run
with ``signoff sim`` at ff_hot_low and ss_bcs with the same deck, also converged and
read back every bit (access 109.3 and 144.4 ns, energy 0.949 and 0.670 pJ). An earlier run of the
checkerboard half with trtol 20 alone had stopped with "timestep too small" at
ff_hot_low, 6.32 us into the run, in the last read (design notes, Truncation-error
tolerance).

Read path with mismatch
-----------------------

All 50 samples converged at ff_hot_low, and all 150 at ss_cold, sf_cold and ff_hot. The
table gives the read time to trip under mismatch (seed 1) and the nominal RBL difference.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip mean
     - Sigma
     - Mean plus 3 sigma
     - RBL difference
     - Met
   * - ff_hot_low
     - 15.51 ns
     - 0.64 ns
     - 17.41 ns
     - 544.1 mV
     - yes
   * - ss_cold
     - 72.21 ns
     - 6.37 ns
     - 91.31 ns
     - 537.4 mV
     - yes
   * - sf_cold
     - 30.23 ns
     - 2.52 ns
     - 37.80 ns
     - 552.4 mV
     - yes
   * - ff_hot
     - 10.50 ns
     - 0.36 ns
     - 11.57 ns
     - 655.4 mV
     - yes

Under mismatch the RBL difference at ff_hot_low stayed between 542.9 and 545.1 mV.

Second seed
-----------

Each condition has 50 samples. The CI figure is the worst one that the README gives,
from seed 1 on the same circuits.

Hold SNM at 0.55 V (limit at least 40 mV, mean minus 3 sigma):

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Seed 1 mean, sigma
     - Seed 1 mean minus 3 sigma
     - Seed 2 mean, sigma
     - Seed 2 mean minus 3 sigma
   * - tt
     - 0 C
     - 234.1, 5.4 mV
     - 217.8 mV
     - 234.4, 5.6 mV
     - 217.6 mV
   * - tt
     - 70 C
     - 222.5, 6.6 mV
     - 202.8 mV
     - 222.5, 6.5 mV
     - 203.0 mV
   * - ss_cold
     - 0 C
     - 235.7, 5.1 mV
     - 220.5 mV
     - 236.4, 5.2 mV
     - 220.9 mV
   * - ss_cold
     - 70 C
     - 228.6, 5.3 mV
     - 212.8 mV
     - 228.9, 5.5 mV
     - 212.3 mV
   * - ff_hot
     - 0 C
     - 229.4, 5.8 mV
     - 212.1 mV
     - 230.0, 6.0 mV
     - 212.2 mV
   * - ff_hot
     - 70 C
     - 211.8, 7.9 mV
     - 188.2 mV
     - 211.9, 7.6 mV
     - 189.2 mV
   * - sf_cold
     - 0 C
     - 218.6, 8.1 mV
     - 194.2 mV
     - 220.0, 6.5 mV
     - 200.4 mV
   * - sf_cold
     - 70 C
     - 216.6, 6.5 mV
     - 197.2 mV
     - 217.8, 5.9 mV
     - 200.1 mV
   * - fs_hot
     - 0 C
     - 215.9, 9.4 mV
     - 187.8 mV
     - 215.0, 8.2 mV
     - 190.5 mV
   * - fs_hot
     - 70 C
     - 203.2, 9.9 mV
     - 173.5 mV
     - 202.3, 8.6 mV
     - 176.4 mV

The worst case is fs_hot at 70 C with both seeds (CI figure 174.3 mV), and the row is met.

Write margin at 0.55 V (limit at least 55 mV, mean minus 3 sigma), the write bench that
writes one row as the macro does, on the circuits of main (commit 08e6a48's). Seed 1 is
the CI figure of the clean-clone run of 8f7fc5c; seeds 2 and 3 were run on 2026-12-27 by
``signoff sim signoff/kabrbl.toml write --samples 50 --at vdd=0.55 --at temp=0,70`` with
``--seed 2`` and ``--seed 3``. A run that stopped is left out of its condition:

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Seed 1 mean minus 3 sigma
     - Seed 2 mean, sigma
     - Seed 2 mean minus 3 sigma
     - Seed 3 mean, sigma
     - Seed 3 mean minus 3 sigma
   * - tt
     - 0 C
     - 94.9 mV
     - 129.9, 13.9 mV
     - 88.2 mV
     - 127.8, 14.0 mV
     - 85.7 mV
   * - tt
     - 70 C
     - 148.5 mV
     - 184.9, 14.2 mV
     - 142.2 mV
     - 183.0, 14.2 mV
     - 140.2 mV
   * - ss_cold
     - 0 C
     - 1.9 mV
     - 46.7, 18.0 mV
     - -7.4 mV
     - 43.4, 17.5 mV
     - -9.1 mV
   * - ss_cold
     - 70 C
     - 70.0 mV
     - 110.6, 15.9 mV
     - 62.8 mV
     - 107.8, 16.0 mV
     - 59.7 mV
   * - ff_hot
     - 0 C
     - 160.8 mV
     - 195.3, 13.4 mV
     - 155.0 mV
     - 193.7, 13.4 mV
     - 153.4 mV
   * - ff_hot
     - 70 C
     - 197.6 mV
     - 235.7, 14.3 mV
     - 192.9 mV
     - 233.7, 15.1 mV
     - 188.5 mV
   * - sf_cold
     - 0 C
     - 49.8 mV
     - 93.5, 17.9 mV
     - 39.7 mV
     - 91.2, 18.0 mV
     - 37.1 mV
   * - sf_cold
     - 70 C
     - 104.9 mV
     - 147.9, 17.3 mV
     - 96.1 mV
     - 145.9, 17.5 mV
     - 93.4 mV
   * - fs_hot
     - 0 C
     - 119.1 mV
     - 138.4, 6.9 mV
     - 117.7 mV
     - 137.6, 6.4 mV
     - 118.2 mV
   * - fs_hot
     - 70 C
     - 175.7 mV
     - 197.4, 8.0 mV
     - 173.4 mV
     - 196.3, 7.6 mV
     - 173.6 mV

The row misses at ss_cold and sf_cold, 0 C, with every seed, as in CI. Of the 1,000 runs
of seeds 2 and 3, three stopped with "timestep too small" (tt 0 C with both seeds, fs_hot
70 C with seed 2), at a CLK edge or at WLEN, so the write bench as it stands on main
stops about once in 330 runs with other draws; CI's 500 runs of seed 1 converged. With
each column's negative bit line (commit 24c7f91, reverted on main) the row at ss_cold
and 0 C read 61.7 mV with seed 1 (in a clean-clone run stopped before its end), 53.4 mV
with seed 2 and 58.8 mV with seed 3, and one run of 100 with seed 3 stopped at sf_cold
(design notes, Attempt 4).

Read time to trip (limit at most 95 ns, mean plus 3 sigma):

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed 1 mean, sigma
     - Seed 1 mean plus 3 sigma
     - Seed 2 mean, sigma
     - Seed 2 mean plus 3 sigma
   * - ss_cold
     - 72.21, 6.37 ns
     - 91.31 ns
     - 73.14, 3.87 ns
     - 84.75 ns
   * - sf_cold
     - 30.23, 2.52 ns
     - 37.80 ns
     - 30.67, 1.62 ns
     - 35.54 ns

The worst case is ss_cold with both seeds (CI figure 86.6 ns), and the row is met. Every
one of the 100 samples of the second seed converged.

Cases for the design
--------------------

No block stopped working at a crossing; the write misses at ss_bcs, as at ss_cold in CI.
Four cases need attention.

Write margin at ss_cold, 0 C
  On the earlier ramp bench the write_margin row was met by 3.8 mV (seed 1) and 0.7 mV
  (seed 2), against 36 mV in the first cut's CI run, which had the schematic cell and a
  20 us WL ramp. Of the nominal margin at ss_cold and 0 C, the 10 us ramp takes 18 mV and the extracted cell
  about 16 mV. Another draw can miss the row, so the write path needs more margin
  before the row can be relied on.
  Those figures came from that ramp bench. The write bench that replaced it writes one
  row as the macro does; it misses the row at ss_cold and sf_cold, 0 C, with every seed,
  and at ss_bcs without mismatch (tables above).

Read time at ss_cold
  The read_time_mismatch row is met with 3.7 ns to spare with seed 1 and 10.3 ns with
  seed 2. The sigma of the two draws is 6.37 and 3.87 ns, so 50 samples fix the 3 sigma
  bound only to within several ns. The nominal trip time at ss_cold rose from 67.65 ns
  on the schematic cell (with the same step cap) to 69.20 ns, although the RBL
  capacitance fell from 129.2 to 118.2 fF. The same run with 15 fF on each RWL, as
  before, trips at 66.48 ns, so the heavier RWL costs 2.7 ns at ss_cold.

Convergence of the macro bench
  With trtol 20 the run at ff, 0.55 V and 70 C stopped, and later runs in CI stopped the
  same way, with trtol 12 too. With vntol 0.1 mV and trtol 20 the checkerboard half
  converged at all six crossings and the inverse half at the two run. The cause of the
  stopped steps is not known, so a change to the decks can bring it back.

Passives against the extracted cell
  The cap corner scales the kit's cparasitic capacitors (0.9 at bcs, 1.1 at wcs) but not
  the plain capacitors of the extracted kabrbl_cell. The RBL capacitance therefore moves
  only with the 112-row load between ss_cold and ss_bcs (118.2 and 105.2 fF). The write
  margin at ss_bcs equals that at ss_cold to 0.01 mV, because the wire that moves it
  (WL and VDDC) now lies entirely in the cells. The passives crossings test the typed
  wire alone until the cell is extracted with corner capacitances.

CPU time
--------

Each time is the user and system time of one ``signoff sim`` command with 3 cores, but
for the macro runs, which had 6 and 2.

.. list-table::
   :header-rows: 1

   * - Run
     - Runs of ngspice
     - CPU time
   * - hold at the crossings
     - 6
     - 5 s
   * - write at the crossings (ramp bench)
     - 6
     - 23 s
   * - rbl at the crossings
     - 6
     - 48 s
   * - decoder at the crossings
     - 6
     - 2.9 min
   * - rbl with mismatch at ff_hot_low
     - 51
     - 6.5 min
   * - rbl with mismatch at ss_cold, sf_cold and ff_hot
     - 153
     - 20.0 min
   * - hold, seed 2
     - 500
     - 4.2 min
   * - write, seed 2 (ramp bench)
     - 500
     - 24.8 min
   * - write, seeds 2 and 3 (write bench of main, 8 cores, 2026-12-27)
     - 1,000
     - 78.9 min
   * - rbl, seed 2
     - 101
     - 11.8 min
   * - hold, seed 1
     - 500
     - 3.7 min
   * - write, seed 1 (ramp bench)
     - 500
     - 25.9 min
   * - macro (checkerboard half) at the crossings
     - 6
     - 63.9 min
   * - macro_inverse at ff_hot_low and ss_bcs
     - 2
     - 21.3 min

``make crossings`` takes about 31 CPU minutes (10.5 minutes on 3 cores) and
``make second-seed`` about 41 CPU minutes (14 minutes on 3 cores). ``make
crossings-macro`` takes about 64 CPU minutes (12 minutes on 6 cores).
