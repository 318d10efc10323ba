kabrbl RBL read bench
.include ../build/netlist/kabrbl_cell.spice
.include ../build/netlist/kabrbl_rowload.spice
.include ../build/netlist/kabrbl_col.spice
.include ../build/netlist/kabrbl_sense.spice
.include sg13g2_stdcell.spice

* Supplies, with the column and the sense stage on their own probes
vsupply vdd 0 {vdd}
vcol vdd vdd_col 0
vsense vdd vdd_sense 0

* Clock: 200 ns period, 105 ns high, three reads
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 104n 200n 3)
xclk1 clk_a clk_src vdd 0 sg13g2_buf_1
xclk2 clk clk_a vdd 0 sg13g2_buf_2

* Read enable and row selects, changed well inside the low phase
vrden rden_src 0 {vdd}
xrden rden rden_src vdd 0 sg13g2_buf_1
vsel0 sel0_src 0 pwl(0 {vdd} 170n {vdd} 171n 0 370n 0 371n {vdd})
vsel1 sel1_src 0 pwl(0 0 170n 0 171n {vdd} 370n {vdd} 371n 0)
xsel0 sel0 sel0_src vdd 0 sg13g2_buf_1
xsel1 sel1 sel1_src vdd 0 sg13g2_buf_1

* Control stand-in: SCLK, PRE_N a buffer pair later, RWLEN
xsand sclk_a clk rden vdd 0 sg13g2_and2_1
xsbuf sclk sclk_a vdd 0 sg13g2_buf_2
xpre1 pre_a sclk vdd 0 sg13g2_buf_1
xpre2 pre_n pre_a vdd 0 sg13g2_buf_2
xrand rwlen_a clk rden vdd 0 sg13g2_and2_1
xrbuf rwlen rwlen_a vdd 0 sg13g2_buf_2

* Load of the other 15 columns on SCLK and PRE_N, and 16 columns of wire at the drawn
* array's 7.85 um pitch
xsclkp vdd sclk vdd vdd sg13_lv_pmos w=0.3u l=0.3u m=15
xsclkn 0 sclk 0 0 sg13_lv_nmos w=0.3u l=0.13u m=15
xwsclk sclk 0 cparasitic C=23.9f
xpren vdd pre_n vdd vdd sg13_lv_pmos w=1.5u l=0.2u m=15
xwpren pre_n 0 cparasitic C=23.9f

* Decoder stand-in: NAND3 and inverter driver for rows 0 and 1
xdec0 rwlb0 rwlen sel0 vdd vdd 0 sg13g2_nand3_1
xdrv0 rwl0 rwlb0 vdd 0 sg13g2_inv_2
xdec1 rwlb1 rwlen sel1 vdd vdd 0 sg13g2_nand3_1
xdrv1 rwl1 rwlb1 vdd 0 sg13g2_inv_2

* Gate load of the other 15 cells of rows 0 and 1 (sizes as in kabrbl_cell), and their
* wire at the drawn array's extracted 2.07 fF a cell
xra0 vdd rwl0 vdd 0 sg13_lv_nmos w=0.3u l=0.5u m=15
xrf0 0 rwl0 0 0 sg13_lv_nmos w=0.9u l=0.13u m=15
xrp0 vdd rwl0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=15
xwrwl0 rwl0 0 cparasitic C=31f
xra1 vdd rwl1 vdd 0 sg13_lv_nmos w=0.3u l=0.5u m=15
xrf1 0 rwl1 0 0 sg13_lv_nmos w=0.9u l=0.13u m=15
xrp1 vdd rwl1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=15
xwrwl1 rwl1 0 cparasitic C=31f

* Column of 16 extracted cells, which carry the wire of the tile's rows: the reads take
* row 0 (1), row 1 (0), row 0 (1)
* The idle rows store 0. With A held at VDD their data does not reach the RBL.
xc0 0 rwl0 bl blb rbl vdd vdd 0 kabrbl_cell
xc1 0 rwl1 bl blb rbl_row1 vdd vdd 0 kabrbl_cell
vstack rbl rbl_row1 0
xc2 0 0 bl blb rbl vdd vdd 0 kabrbl_cell
xc3 0 0 bl blb rbl vdd vdd 0 kabrbl_cell
xc4 0 0 bl blb rbl vdd vdd 0 kabrbl_cell
xc5 0 0 bl blb rbl vdd vdd 0 kabrbl_cell
xc6 0 0 bl blb rbl vdd vdd 0 kabrbl_cell
xc7 0 0 bl blb rbl vdd vdd 0 kabrbl_cell
xc8 0 0 bl blb rbl vdd vdd 0 kabrbl_cell
xc9 0 0 bl blb rbl vdd vdd 0 kabrbl_cell
xc10 0 0 bl blb rbl vdd vdd 0 kabrbl_cell
xc11 0 0 bl blb rbl vdd vdd 0 kabrbl_cell
xc12 0 0 bl blb rbl vdd vdd 0 kabrbl_cell
xc13 0 0 bl blb rbl vdd vdd 0 kabrbl_cell
xc14 0 0 bl blb rbl vdd vdd 0 kabrbl_cell
xc15 0 0 bl blb rbl vdd vdd 0 kabrbl_cell
xload bl blb rbl vdd 0 kabrbl_rowload

* Column periphery, sense stage and its load
xcol 0 0 pre_n bl blb rbl vdd_col 0 kabrbl_col
xsense rbl sclk dout vdd_sense 0 kabrbl_sense
xdout dout_load dout vdd 0 sg13g2_buf_1

* Stored data, and a sense latch that holds 0 before the first read
.ic v(rbl)={vdd} v(bl)=0 v(blb)=0
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd}
.ic v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)=0 v(xc5.qb)={vdd}
.ic v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)=0 v(xc15.qb)={vdd}
.ic v(xsense.m)={vdd} v(xsense.mb)=0 v(xsense.s)=0 v(xsense.sb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(sclk) v(rbl) v(xsense.so) v(dout) i(vstack) i(vcol) i(vsense)

* Cap the step at 0.5 ns. The truncation error test weighs charge against chgtol
* (10 fC), which the sense latch's inner nodes never reach, so without a cap the
* steps stayed at 2 ns while the latch flipped, and a sample at ff, 0.55 V, 70 C
* stopped there.
tran 2n 700n 0 0.5n
wrdata rbl_wave.txt v(vdd) v(clk) v(sclk) v(rbl) v(xsense.so) v(dout) i(vstack) i(vcol) i(vsense)
.endc
.end
