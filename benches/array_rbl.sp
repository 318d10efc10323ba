* kabrbl array_rbl bench: the drawn array read 1, 0, 1 on column 0 (typed out by benches/gen_benches.py)
.include ../build/netlist/kabrbl_array.spice
.include ../build/netlist/kabrbl_rowload.spice
.include ../build/netlist/kabrbl_col.spice
.include ../build/netlist/kabrbl_sense.spice
.include sg13g2_stdcell.spice

vsupply vdd 0 {vdd}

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
xsbuf sclk sclk_a vdd 0 sg13g2_buf_4
xpre1 pre_a sclk vdd 0 sg13g2_buf_1
xpre2 pre_n pre_a vdd 0 sg13g2_buf_4
xrand rwlen_a clk rden vdd 0 sg13g2_and2_1
xrbuf rwlen rwlen_a vdd 0 sg13g2_buf_2
xwsclk sclk 0 cparasitic C=23.9f
xwpren pre_n 0 cparasitic C=23.9f

* Decoder stand-in: NAND3 and inverter driver for rows 0 and 1; the other rows stay idle
xdec0 rwlb0 rwlen sel0 vdd vdd 0 sg13g2_nand3_1
xdrv0 rwl0 rwlb0 vdd 0 sg13g2_inv_2
xdec1 rwlb1 rwlen sel1 vdd vdd 0 sg13g2_nand3_1
xdrv1 rwl1 rwlb1 vdd 0 sg13g2_inv_2

* Drawn array: rows 0 and 1 hold the checkerboard and its inverse, so every column reads the
* opposite of its neighbours. Row 0 holds 1 on column 0.
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl1 rwl0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl blb15 blb14 blb13 blb12 blb11 blb10 blb9 blb8 blb7 blb6 blb5 blb4 blb3 blb2 blb1 blb rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5 rbl4 rbl3 rbl2 rbl1 rbl vdd 0 kabrbl_array

* Every column with its periphery, its 112-row load and a buffer on its output
xcol 0 0 pre_n bl blb rbl vdd 0 kabrbl_col
xsense rbl sclk dout vdd 0 kabrbl_sense
xload bl blb rbl vdd 0 kabrbl_rowload
xdout dout_load dout vdd 0 sg13g2_buf_1
xcol1 0 0 pre_n bl1 blb1 rbl1 vdd 0 kabrbl_col
xsense1 rbl1 sclk dout1 vdd 0 kabrbl_sense
xload1 bl1 blb1 rbl1 vdd 0 kabrbl_rowload
xdout1 dout1_load dout1 vdd 0 sg13g2_buf_1
xcol2 0 0 pre_n bl2 blb2 rbl2 vdd 0 kabrbl_col
xsense2 rbl2 sclk dout2 vdd 0 kabrbl_sense
xload2 bl2 blb2 rbl2 vdd 0 kabrbl_rowload
xdout2 dout2_load dout2 vdd 0 sg13g2_buf_1
xcol3 0 0 pre_n bl3 blb3 rbl3 vdd 0 kabrbl_col
xsense3 rbl3 sclk dout3 vdd 0 kabrbl_sense
xload3 bl3 blb3 rbl3 vdd 0 kabrbl_rowload
xdout3 dout3_load dout3 vdd 0 sg13g2_buf_1
xcol4 0 0 pre_n bl4 blb4 rbl4 vdd 0 kabrbl_col
xsense4 rbl4 sclk dout4 vdd 0 kabrbl_sense
xload4 bl4 blb4 rbl4 vdd 0 kabrbl_rowload
xdout4 dout4_load dout4 vdd 0 sg13g2_buf_1
xcol5 0 0 pre_n bl5 blb5 rbl5 vdd 0 kabrbl_col
xsense5 rbl5 sclk dout5 vdd 0 kabrbl_sense
xload5 bl5 blb5 rbl5 vdd 0 kabrbl_rowload
xdout5 dout5_load dout5 vdd 0 sg13g2_buf_1
xcol6 0 0 pre_n bl6 blb6 rbl6 vdd 0 kabrbl_col
xsense6 rbl6 sclk dout6 vdd 0 kabrbl_sense
xload6 bl6 blb6 rbl6 vdd 0 kabrbl_rowload
xdout6 dout6_load dout6 vdd 0 sg13g2_buf_1
xcol7 0 0 pre_n bl7 blb7 rbl7 vdd 0 kabrbl_col
xsense7 rbl7 sclk dout7 vdd 0 kabrbl_sense
xload7 bl7 blb7 rbl7 vdd 0 kabrbl_rowload
xdout7 dout7_load dout7 vdd 0 sg13g2_buf_1
xcol8 0 0 pre_n bl8 blb8 rbl8 vdd 0 kabrbl_col
xsense8 rbl8 sclk dout8 vdd 0 kabrbl_sense
xload8 bl8 blb8 rbl8 vdd 0 kabrbl_rowload
xdout8 dout8_load dout8 vdd 0 sg13g2_buf_1
xcol9 0 0 pre_n bl9 blb9 rbl9 vdd 0 kabrbl_col
xsense9 rbl9 sclk dout9 vdd 0 kabrbl_sense
xload9 bl9 blb9 rbl9 vdd 0 kabrbl_rowload
xdout9 dout9_load dout9 vdd 0 sg13g2_buf_1
xcol10 0 0 pre_n bl10 blb10 rbl10 vdd 0 kabrbl_col
xsense10 rbl10 sclk dout10 vdd 0 kabrbl_sense
xload10 bl10 blb10 rbl10 vdd 0 kabrbl_rowload
xdout10 dout10_load dout10 vdd 0 sg13g2_buf_1
xcol11 0 0 pre_n bl11 blb11 rbl11 vdd 0 kabrbl_col
xsense11 rbl11 sclk dout11 vdd 0 kabrbl_sense
xload11 bl11 blb11 rbl11 vdd 0 kabrbl_rowload
xdout11 dout11_load dout11 vdd 0 sg13g2_buf_1
xcol12 0 0 pre_n bl12 blb12 rbl12 vdd 0 kabrbl_col
xsense12 rbl12 sclk dout12 vdd 0 kabrbl_sense
xload12 bl12 blb12 rbl12 vdd 0 kabrbl_rowload
xdout12 dout12_load dout12 vdd 0 sg13g2_buf_1
xcol13 0 0 pre_n bl13 blb13 rbl13 vdd 0 kabrbl_col
xsense13 rbl13 sclk dout13 vdd 0 kabrbl_sense
xload13 bl13 blb13 rbl13 vdd 0 kabrbl_rowload
xdout13 dout13_load dout13 vdd 0 sg13g2_buf_1
xcol14 0 0 pre_n bl14 blb14 rbl14 vdd 0 kabrbl_col
xsense14 rbl14 sclk dout14 vdd 0 kabrbl_sense
xload14 bl14 blb14 rbl14 vdd 0 kabrbl_rowload
xdout14 dout14_load dout14 vdd 0 sg13g2_buf_1
xcol15 0 0 pre_n bl15 blb15 rbl15 vdd 0 kabrbl_col
xsense15 rbl15 sclk dout15 vdd 0 kabrbl_sense
xload15 bl15 blb15 rbl15 vdd 0 kabrbl_rowload
xdout15 dout15_load dout15 vdd 0 sg13g2_buf_1

* Stored data, precharged RBLs, sense latches that hold 0 before the first read, and the
* stand-in cells settled in the low phase
.ic v(xarray.xcell_0_0.q)={vdd*1} v(xarray.xcell_0_0.qb)={vdd*0} v(xarray.xcell_0_1.q)={vdd*0} v(xarray.xcell_0_1.qb)={vdd*1} v(xarray.xcell_0_2.q)={vdd*1} v(xarray.xcell_0_2.qb)={vdd*0} v(xarray.xcell_0_3.q)={vdd*0} v(xarray.xcell_0_3.qb)={vdd*1} v(xarray.xcell_0_4.q)={vdd*1} v(xarray.xcell_0_4.qb)={vdd*0} v(xarray.xcell_0_5.q)={vdd*0} v(xarray.xcell_0_5.qb)={vdd*1} v(xarray.xcell_0_6.q)={vdd*1} v(xarray.xcell_0_6.qb)={vdd*0} v(xarray.xcell_0_7.q)={vdd*0} v(xarray.xcell_0_7.qb)={vdd*1} v(xarray.xcell_0_8.q)={vdd*1} v(xarray.xcell_0_8.qb)={vdd*0} v(xarray.xcell_0_9.q)={vdd*0} v(xarray.xcell_0_9.qb)={vdd*1} v(xarray.xcell_0_10.q)={vdd*1} v(xarray.xcell_0_10.qb)={vdd*0} v(xarray.xcell_0_11.q)={vdd*0} v(xarray.xcell_0_11.qb)={vdd*1} v(xarray.xcell_0_12.q)={vdd*1} v(xarray.xcell_0_12.qb)={vdd*0} v(xarray.xcell_0_13.q)={vdd*0} v(xarray.xcell_0_13.qb)={vdd*1} v(xarray.xcell_0_14.q)={vdd*1} v(xarray.xcell_0_14.qb)={vdd*0} v(xarray.xcell_0_15.q)={vdd*0} v(xarray.xcell_0_15.qb)={vdd*1}
.ic v(xarray.xcell_1_0.q)={vdd*0} v(xarray.xcell_1_0.qb)={vdd*1} v(xarray.xcell_1_1.q)={vdd*1} v(xarray.xcell_1_1.qb)={vdd*0} v(xarray.xcell_1_2.q)={vdd*0} v(xarray.xcell_1_2.qb)={vdd*1} v(xarray.xcell_1_3.q)={vdd*1} v(xarray.xcell_1_3.qb)={vdd*0} v(xarray.xcell_1_4.q)={vdd*0} v(xarray.xcell_1_4.qb)={vdd*1} v(xarray.xcell_1_5.q)={vdd*1} v(xarray.xcell_1_5.qb)={vdd*0} v(xarray.xcell_1_6.q)={vdd*0} v(xarray.xcell_1_6.qb)={vdd*1} v(xarray.xcell_1_7.q)={vdd*1} v(xarray.xcell_1_7.qb)={vdd*0} v(xarray.xcell_1_8.q)={vdd*0} v(xarray.xcell_1_8.qb)={vdd*1} v(xarray.xcell_1_9.q)={vdd*1} v(xarray.xcell_1_9.qb)={vdd*0} v(xarray.xcell_1_10.q)={vdd*0} v(xarray.xcell_1_10.qb)={vdd*1} v(xarray.xcell_1_11.q)={vdd*1} v(xarray.xcell_1_11.qb)={vdd*0} v(xarray.xcell_1_12.q)={vdd*0} v(xarray.xcell_1_12.qb)={vdd*1} v(xarray.xcell_1_13.q)={vdd*1} v(xarray.xcell_1_13.qb)={vdd*0} v(xarray.xcell_1_14.q)={vdd*0} v(xarray.xcell_1_14.qb)={vdd*1} v(xarray.xcell_1_15.q)={vdd*1} v(xarray.xcell_1_15.qb)={vdd*0}
.ic v(xarray.xcell_2_0.q)={vdd*0} v(xarray.xcell_2_0.qb)={vdd*1} v(xarray.xcell_2_1.q)={vdd*0} v(xarray.xcell_2_1.qb)={vdd*1} v(xarray.xcell_2_2.q)={vdd*0} v(xarray.xcell_2_2.qb)={vdd*1} v(xarray.xcell_2_3.q)={vdd*0} v(xarray.xcell_2_3.qb)={vdd*1} v(xarray.xcell_2_4.q)={vdd*0} v(xarray.xcell_2_4.qb)={vdd*1} v(xarray.xcell_2_5.q)={vdd*0} v(xarray.xcell_2_5.qb)={vdd*1} v(xarray.xcell_2_6.q)={vdd*0} v(xarray.xcell_2_6.qb)={vdd*1} v(xarray.xcell_2_7.q)={vdd*0} v(xarray.xcell_2_7.qb)={vdd*1} v(xarray.xcell_2_8.q)={vdd*0} v(xarray.xcell_2_8.qb)={vdd*1} v(xarray.xcell_2_9.q)={vdd*0} v(xarray.xcell_2_9.qb)={vdd*1} v(xarray.xcell_2_10.q)={vdd*0} v(xarray.xcell_2_10.qb)={vdd*1} v(xarray.xcell_2_11.q)={vdd*0} v(xarray.xcell_2_11.qb)={vdd*1} v(xarray.xcell_2_12.q)={vdd*0} v(xarray.xcell_2_12.qb)={vdd*1} v(xarray.xcell_2_13.q)={vdd*0} v(xarray.xcell_2_13.qb)={vdd*1} v(xarray.xcell_2_14.q)={vdd*0} v(xarray.xcell_2_14.qb)={vdd*1} v(xarray.xcell_2_15.q)={vdd*0} v(xarray.xcell_2_15.qb)={vdd*1}
.ic v(xarray.xcell_3_0.q)={vdd*0} v(xarray.xcell_3_0.qb)={vdd*1} v(xarray.xcell_3_1.q)={vdd*0} v(xarray.xcell_3_1.qb)={vdd*1} v(xarray.xcell_3_2.q)={vdd*0} v(xarray.xcell_3_2.qb)={vdd*1} v(xarray.xcell_3_3.q)={vdd*0} v(xarray.xcell_3_3.qb)={vdd*1} v(xarray.xcell_3_4.q)={vdd*0} v(xarray.xcell_3_4.qb)={vdd*1} v(xarray.xcell_3_5.q)={vdd*0} v(xarray.xcell_3_5.qb)={vdd*1} v(xarray.xcell_3_6.q)={vdd*0} v(xarray.xcell_3_6.qb)={vdd*1} v(xarray.xcell_3_7.q)={vdd*0} v(xarray.xcell_3_7.qb)={vdd*1} v(xarray.xcell_3_8.q)={vdd*0} v(xarray.xcell_3_8.qb)={vdd*1} v(xarray.xcell_3_9.q)={vdd*0} v(xarray.xcell_3_9.qb)={vdd*1} v(xarray.xcell_3_10.q)={vdd*0} v(xarray.xcell_3_10.qb)={vdd*1} v(xarray.xcell_3_11.q)={vdd*0} v(xarray.xcell_3_11.qb)={vdd*1} v(xarray.xcell_3_12.q)={vdd*0} v(xarray.xcell_3_12.qb)={vdd*1} v(xarray.xcell_3_13.q)={vdd*0} v(xarray.xcell_3_13.qb)={vdd*1} v(xarray.xcell_3_14.q)={vdd*0} v(xarray.xcell_3_14.qb)={vdd*1} v(xarray.xcell_3_15.q)={vdd*0} v(xarray.xcell_3_15.qb)={vdd*1}
.ic v(xarray.xcell_4_0.q)={vdd*0} v(xarray.xcell_4_0.qb)={vdd*1} v(xarray.xcell_4_1.q)={vdd*0} v(xarray.xcell_4_1.qb)={vdd*1} v(xarray.xcell_4_2.q)={vdd*0} v(xarray.xcell_4_2.qb)={vdd*1} v(xarray.xcell_4_3.q)={vdd*0} v(xarray.xcell_4_3.qb)={vdd*1} v(xarray.xcell_4_4.q)={vdd*0} v(xarray.xcell_4_4.qb)={vdd*1} v(xarray.xcell_4_5.q)={vdd*0} v(xarray.xcell_4_5.qb)={vdd*1} v(xarray.xcell_4_6.q)={vdd*0} v(xarray.xcell_4_6.qb)={vdd*1} v(xarray.xcell_4_7.q)={vdd*0} v(xarray.xcell_4_7.qb)={vdd*1} v(xarray.xcell_4_8.q)={vdd*0} v(xarray.xcell_4_8.qb)={vdd*1} v(xarray.xcell_4_9.q)={vdd*0} v(xarray.xcell_4_9.qb)={vdd*1} v(xarray.xcell_4_10.q)={vdd*0} v(xarray.xcell_4_10.qb)={vdd*1} v(xarray.xcell_4_11.q)={vdd*0} v(xarray.xcell_4_11.qb)={vdd*1} v(xarray.xcell_4_12.q)={vdd*0} v(xarray.xcell_4_12.qb)={vdd*1} v(xarray.xcell_4_13.q)={vdd*0} v(xarray.xcell_4_13.qb)={vdd*1} v(xarray.xcell_4_14.q)={vdd*0} v(xarray.xcell_4_14.qb)={vdd*1} v(xarray.xcell_4_15.q)={vdd*0} v(xarray.xcell_4_15.qb)={vdd*1}
.ic v(xarray.xcell_5_0.q)={vdd*0} v(xarray.xcell_5_0.qb)={vdd*1} v(xarray.xcell_5_1.q)={vdd*0} v(xarray.xcell_5_1.qb)={vdd*1} v(xarray.xcell_5_2.q)={vdd*0} v(xarray.xcell_5_2.qb)={vdd*1} v(xarray.xcell_5_3.q)={vdd*0} v(xarray.xcell_5_3.qb)={vdd*1} v(xarray.xcell_5_4.q)={vdd*0} v(xarray.xcell_5_4.qb)={vdd*1} v(xarray.xcell_5_5.q)={vdd*0} v(xarray.xcell_5_5.qb)={vdd*1} v(xarray.xcell_5_6.q)={vdd*0} v(xarray.xcell_5_6.qb)={vdd*1} v(xarray.xcell_5_7.q)={vdd*0} v(xarray.xcell_5_7.qb)={vdd*1} v(xarray.xcell_5_8.q)={vdd*0} v(xarray.xcell_5_8.qb)={vdd*1} v(xarray.xcell_5_9.q)={vdd*0} v(xarray.xcell_5_9.qb)={vdd*1} v(xarray.xcell_5_10.q)={vdd*0} v(xarray.xcell_5_10.qb)={vdd*1} v(xarray.xcell_5_11.q)={vdd*0} v(xarray.xcell_5_11.qb)={vdd*1} v(xarray.xcell_5_12.q)={vdd*0} v(xarray.xcell_5_12.qb)={vdd*1} v(xarray.xcell_5_13.q)={vdd*0} v(xarray.xcell_5_13.qb)={vdd*1} v(xarray.xcell_5_14.q)={vdd*0} v(xarray.xcell_5_14.qb)={vdd*1} v(xarray.xcell_5_15.q)={vdd*0} v(xarray.xcell_5_15.qb)={vdd*1}
.ic v(xarray.xcell_6_0.q)={vdd*0} v(xarray.xcell_6_0.qb)={vdd*1} v(xarray.xcell_6_1.q)={vdd*0} v(xarray.xcell_6_1.qb)={vdd*1} v(xarray.xcell_6_2.q)={vdd*0} v(xarray.xcell_6_2.qb)={vdd*1} v(xarray.xcell_6_3.q)={vdd*0} v(xarray.xcell_6_3.qb)={vdd*1} v(xarray.xcell_6_4.q)={vdd*0} v(xarray.xcell_6_4.qb)={vdd*1} v(xarray.xcell_6_5.q)={vdd*0} v(xarray.xcell_6_5.qb)={vdd*1} v(xarray.xcell_6_6.q)={vdd*0} v(xarray.xcell_6_6.qb)={vdd*1} v(xarray.xcell_6_7.q)={vdd*0} v(xarray.xcell_6_7.qb)={vdd*1} v(xarray.xcell_6_8.q)={vdd*0} v(xarray.xcell_6_8.qb)={vdd*1} v(xarray.xcell_6_9.q)={vdd*0} v(xarray.xcell_6_9.qb)={vdd*1} v(xarray.xcell_6_10.q)={vdd*0} v(xarray.xcell_6_10.qb)={vdd*1} v(xarray.xcell_6_11.q)={vdd*0} v(xarray.xcell_6_11.qb)={vdd*1} v(xarray.xcell_6_12.q)={vdd*0} v(xarray.xcell_6_12.qb)={vdd*1} v(xarray.xcell_6_13.q)={vdd*0} v(xarray.xcell_6_13.qb)={vdd*1} v(xarray.xcell_6_14.q)={vdd*0} v(xarray.xcell_6_14.qb)={vdd*1} v(xarray.xcell_6_15.q)={vdd*0} v(xarray.xcell_6_15.qb)={vdd*1}
.ic v(xarray.xcell_7_0.q)={vdd*0} v(xarray.xcell_7_0.qb)={vdd*1} v(xarray.xcell_7_1.q)={vdd*0} v(xarray.xcell_7_1.qb)={vdd*1} v(xarray.xcell_7_2.q)={vdd*0} v(xarray.xcell_7_2.qb)={vdd*1} v(xarray.xcell_7_3.q)={vdd*0} v(xarray.xcell_7_3.qb)={vdd*1} v(xarray.xcell_7_4.q)={vdd*0} v(xarray.xcell_7_4.qb)={vdd*1} v(xarray.xcell_7_5.q)={vdd*0} v(xarray.xcell_7_5.qb)={vdd*1} v(xarray.xcell_7_6.q)={vdd*0} v(xarray.xcell_7_6.qb)={vdd*1} v(xarray.xcell_7_7.q)={vdd*0} v(xarray.xcell_7_7.qb)={vdd*1} v(xarray.xcell_7_8.q)={vdd*0} v(xarray.xcell_7_8.qb)={vdd*1} v(xarray.xcell_7_9.q)={vdd*0} v(xarray.xcell_7_9.qb)={vdd*1} v(xarray.xcell_7_10.q)={vdd*0} v(xarray.xcell_7_10.qb)={vdd*1} v(xarray.xcell_7_11.q)={vdd*0} v(xarray.xcell_7_11.qb)={vdd*1} v(xarray.xcell_7_12.q)={vdd*0} v(xarray.xcell_7_12.qb)={vdd*1} v(xarray.xcell_7_13.q)={vdd*0} v(xarray.xcell_7_13.qb)={vdd*1} v(xarray.xcell_7_14.q)={vdd*0} v(xarray.xcell_7_14.qb)={vdd*1} v(xarray.xcell_7_15.q)={vdd*0} v(xarray.xcell_7_15.qb)={vdd*1}
.ic v(xarray.xcell_8_0.q)={vdd*0} v(xarray.xcell_8_0.qb)={vdd*1} v(xarray.xcell_8_1.q)={vdd*0} v(xarray.xcell_8_1.qb)={vdd*1} v(xarray.xcell_8_2.q)={vdd*0} v(xarray.xcell_8_2.qb)={vdd*1} v(xarray.xcell_8_3.q)={vdd*0} v(xarray.xcell_8_3.qb)={vdd*1} v(xarray.xcell_8_4.q)={vdd*0} v(xarray.xcell_8_4.qb)={vdd*1} v(xarray.xcell_8_5.q)={vdd*0} v(xarray.xcell_8_5.qb)={vdd*1} v(xarray.xcell_8_6.q)={vdd*0} v(xarray.xcell_8_6.qb)={vdd*1} v(xarray.xcell_8_7.q)={vdd*0} v(xarray.xcell_8_7.qb)={vdd*1} v(xarray.xcell_8_8.q)={vdd*0} v(xarray.xcell_8_8.qb)={vdd*1} v(xarray.xcell_8_9.q)={vdd*0} v(xarray.xcell_8_9.qb)={vdd*1} v(xarray.xcell_8_10.q)={vdd*0} v(xarray.xcell_8_10.qb)={vdd*1} v(xarray.xcell_8_11.q)={vdd*0} v(xarray.xcell_8_11.qb)={vdd*1} v(xarray.xcell_8_12.q)={vdd*0} v(xarray.xcell_8_12.qb)={vdd*1} v(xarray.xcell_8_13.q)={vdd*0} v(xarray.xcell_8_13.qb)={vdd*1} v(xarray.xcell_8_14.q)={vdd*0} v(xarray.xcell_8_14.qb)={vdd*1} v(xarray.xcell_8_15.q)={vdd*0} v(xarray.xcell_8_15.qb)={vdd*1}
.ic v(xarray.xcell_9_0.q)={vdd*0} v(xarray.xcell_9_0.qb)={vdd*1} v(xarray.xcell_9_1.q)={vdd*0} v(xarray.xcell_9_1.qb)={vdd*1} v(xarray.xcell_9_2.q)={vdd*0} v(xarray.xcell_9_2.qb)={vdd*1} v(xarray.xcell_9_3.q)={vdd*0} v(xarray.xcell_9_3.qb)={vdd*1} v(xarray.xcell_9_4.q)={vdd*0} v(xarray.xcell_9_4.qb)={vdd*1} v(xarray.xcell_9_5.q)={vdd*0} v(xarray.xcell_9_5.qb)={vdd*1} v(xarray.xcell_9_6.q)={vdd*0} v(xarray.xcell_9_6.qb)={vdd*1} v(xarray.xcell_9_7.q)={vdd*0} v(xarray.xcell_9_7.qb)={vdd*1} v(xarray.xcell_9_8.q)={vdd*0} v(xarray.xcell_9_8.qb)={vdd*1} v(xarray.xcell_9_9.q)={vdd*0} v(xarray.xcell_9_9.qb)={vdd*1} v(xarray.xcell_9_10.q)={vdd*0} v(xarray.xcell_9_10.qb)={vdd*1} v(xarray.xcell_9_11.q)={vdd*0} v(xarray.xcell_9_11.qb)={vdd*1} v(xarray.xcell_9_12.q)={vdd*0} v(xarray.xcell_9_12.qb)={vdd*1} v(xarray.xcell_9_13.q)={vdd*0} v(xarray.xcell_9_13.qb)={vdd*1} v(xarray.xcell_9_14.q)={vdd*0} v(xarray.xcell_9_14.qb)={vdd*1} v(xarray.xcell_9_15.q)={vdd*0} v(xarray.xcell_9_15.qb)={vdd*1}
.ic v(xarray.xcell_10_0.q)={vdd*0} v(xarray.xcell_10_0.qb)={vdd*1} v(xarray.xcell_10_1.q)={vdd*0} v(xarray.xcell_10_1.qb)={vdd*1} v(xarray.xcell_10_2.q)={vdd*0} v(xarray.xcell_10_2.qb)={vdd*1} v(xarray.xcell_10_3.q)={vdd*0} v(xarray.xcell_10_3.qb)={vdd*1} v(xarray.xcell_10_4.q)={vdd*0} v(xarray.xcell_10_4.qb)={vdd*1} v(xarray.xcell_10_5.q)={vdd*0} v(xarray.xcell_10_5.qb)={vdd*1} v(xarray.xcell_10_6.q)={vdd*0} v(xarray.xcell_10_6.qb)={vdd*1} v(xarray.xcell_10_7.q)={vdd*0} v(xarray.xcell_10_7.qb)={vdd*1} v(xarray.xcell_10_8.q)={vdd*0} v(xarray.xcell_10_8.qb)={vdd*1} v(xarray.xcell_10_9.q)={vdd*0} v(xarray.xcell_10_9.qb)={vdd*1} v(xarray.xcell_10_10.q)={vdd*0} v(xarray.xcell_10_10.qb)={vdd*1} v(xarray.xcell_10_11.q)={vdd*0} v(xarray.xcell_10_11.qb)={vdd*1} v(xarray.xcell_10_12.q)={vdd*0} v(xarray.xcell_10_12.qb)={vdd*1} v(xarray.xcell_10_13.q)={vdd*0} v(xarray.xcell_10_13.qb)={vdd*1} v(xarray.xcell_10_14.q)={vdd*0} v(xarray.xcell_10_14.qb)={vdd*1} v(xarray.xcell_10_15.q)={vdd*0} v(xarray.xcell_10_15.qb)={vdd*1}
.ic v(xarray.xcell_11_0.q)={vdd*0} v(xarray.xcell_11_0.qb)={vdd*1} v(xarray.xcell_11_1.q)={vdd*0} v(xarray.xcell_11_1.qb)={vdd*1} v(xarray.xcell_11_2.q)={vdd*0} v(xarray.xcell_11_2.qb)={vdd*1} v(xarray.xcell_11_3.q)={vdd*0} v(xarray.xcell_11_3.qb)={vdd*1} v(xarray.xcell_11_4.q)={vdd*0} v(xarray.xcell_11_4.qb)={vdd*1} v(xarray.xcell_11_5.q)={vdd*0} v(xarray.xcell_11_5.qb)={vdd*1} v(xarray.xcell_11_6.q)={vdd*0} v(xarray.xcell_11_6.qb)={vdd*1} v(xarray.xcell_11_7.q)={vdd*0} v(xarray.xcell_11_7.qb)={vdd*1} v(xarray.xcell_11_8.q)={vdd*0} v(xarray.xcell_11_8.qb)={vdd*1} v(xarray.xcell_11_9.q)={vdd*0} v(xarray.xcell_11_9.qb)={vdd*1} v(xarray.xcell_11_10.q)={vdd*0} v(xarray.xcell_11_10.qb)={vdd*1} v(xarray.xcell_11_11.q)={vdd*0} v(xarray.xcell_11_11.qb)={vdd*1} v(xarray.xcell_11_12.q)={vdd*0} v(xarray.xcell_11_12.qb)={vdd*1} v(xarray.xcell_11_13.q)={vdd*0} v(xarray.xcell_11_13.qb)={vdd*1} v(xarray.xcell_11_14.q)={vdd*0} v(xarray.xcell_11_14.qb)={vdd*1} v(xarray.xcell_11_15.q)={vdd*0} v(xarray.xcell_11_15.qb)={vdd*1}
.ic v(xarray.xcell_12_0.q)={vdd*0} v(xarray.xcell_12_0.qb)={vdd*1} v(xarray.xcell_12_1.q)={vdd*0} v(xarray.xcell_12_1.qb)={vdd*1} v(xarray.xcell_12_2.q)={vdd*0} v(xarray.xcell_12_2.qb)={vdd*1} v(xarray.xcell_12_3.q)={vdd*0} v(xarray.xcell_12_3.qb)={vdd*1} v(xarray.xcell_12_4.q)={vdd*0} v(xarray.xcell_12_4.qb)={vdd*1} v(xarray.xcell_12_5.q)={vdd*0} v(xarray.xcell_12_5.qb)={vdd*1} v(xarray.xcell_12_6.q)={vdd*0} v(xarray.xcell_12_6.qb)={vdd*1} v(xarray.xcell_12_7.q)={vdd*0} v(xarray.xcell_12_7.qb)={vdd*1} v(xarray.xcell_12_8.q)={vdd*0} v(xarray.xcell_12_8.qb)={vdd*1} v(xarray.xcell_12_9.q)={vdd*0} v(xarray.xcell_12_9.qb)={vdd*1} v(xarray.xcell_12_10.q)={vdd*0} v(xarray.xcell_12_10.qb)={vdd*1} v(xarray.xcell_12_11.q)={vdd*0} v(xarray.xcell_12_11.qb)={vdd*1} v(xarray.xcell_12_12.q)={vdd*0} v(xarray.xcell_12_12.qb)={vdd*1} v(xarray.xcell_12_13.q)={vdd*0} v(xarray.xcell_12_13.qb)={vdd*1} v(xarray.xcell_12_14.q)={vdd*0} v(xarray.xcell_12_14.qb)={vdd*1} v(xarray.xcell_12_15.q)={vdd*0} v(xarray.xcell_12_15.qb)={vdd*1}
.ic v(xarray.xcell_13_0.q)={vdd*0} v(xarray.xcell_13_0.qb)={vdd*1} v(xarray.xcell_13_1.q)={vdd*0} v(xarray.xcell_13_1.qb)={vdd*1} v(xarray.xcell_13_2.q)={vdd*0} v(xarray.xcell_13_2.qb)={vdd*1} v(xarray.xcell_13_3.q)={vdd*0} v(xarray.xcell_13_3.qb)={vdd*1} v(xarray.xcell_13_4.q)={vdd*0} v(xarray.xcell_13_4.qb)={vdd*1} v(xarray.xcell_13_5.q)={vdd*0} v(xarray.xcell_13_5.qb)={vdd*1} v(xarray.xcell_13_6.q)={vdd*0} v(xarray.xcell_13_6.qb)={vdd*1} v(xarray.xcell_13_7.q)={vdd*0} v(xarray.xcell_13_7.qb)={vdd*1} v(xarray.xcell_13_8.q)={vdd*0} v(xarray.xcell_13_8.qb)={vdd*1} v(xarray.xcell_13_9.q)={vdd*0} v(xarray.xcell_13_9.qb)={vdd*1} v(xarray.xcell_13_10.q)={vdd*0} v(xarray.xcell_13_10.qb)={vdd*1} v(xarray.xcell_13_11.q)={vdd*0} v(xarray.xcell_13_11.qb)={vdd*1} v(xarray.xcell_13_12.q)={vdd*0} v(xarray.xcell_13_12.qb)={vdd*1} v(xarray.xcell_13_13.q)={vdd*0} v(xarray.xcell_13_13.qb)={vdd*1} v(xarray.xcell_13_14.q)={vdd*0} v(xarray.xcell_13_14.qb)={vdd*1} v(xarray.xcell_13_15.q)={vdd*0} v(xarray.xcell_13_15.qb)={vdd*1}
.ic v(xarray.xcell_14_0.q)={vdd*0} v(xarray.xcell_14_0.qb)={vdd*1} v(xarray.xcell_14_1.q)={vdd*0} v(xarray.xcell_14_1.qb)={vdd*1} v(xarray.xcell_14_2.q)={vdd*0} v(xarray.xcell_14_2.qb)={vdd*1} v(xarray.xcell_14_3.q)={vdd*0} v(xarray.xcell_14_3.qb)={vdd*1} v(xarray.xcell_14_4.q)={vdd*0} v(xarray.xcell_14_4.qb)={vdd*1} v(xarray.xcell_14_5.q)={vdd*0} v(xarray.xcell_14_5.qb)={vdd*1} v(xarray.xcell_14_6.q)={vdd*0} v(xarray.xcell_14_6.qb)={vdd*1} v(xarray.xcell_14_7.q)={vdd*0} v(xarray.xcell_14_7.qb)={vdd*1} v(xarray.xcell_14_8.q)={vdd*0} v(xarray.xcell_14_8.qb)={vdd*1} v(xarray.xcell_14_9.q)={vdd*0} v(xarray.xcell_14_9.qb)={vdd*1} v(xarray.xcell_14_10.q)={vdd*0} v(xarray.xcell_14_10.qb)={vdd*1} v(xarray.xcell_14_11.q)={vdd*0} v(xarray.xcell_14_11.qb)={vdd*1} v(xarray.xcell_14_12.q)={vdd*0} v(xarray.xcell_14_12.qb)={vdd*1} v(xarray.xcell_14_13.q)={vdd*0} v(xarray.xcell_14_13.qb)={vdd*1} v(xarray.xcell_14_14.q)={vdd*0} v(xarray.xcell_14_14.qb)={vdd*1} v(xarray.xcell_14_15.q)={vdd*0} v(xarray.xcell_14_15.qb)={vdd*1}
.ic v(xarray.xcell_15_0.q)={vdd*0} v(xarray.xcell_15_0.qb)={vdd*1} v(xarray.xcell_15_1.q)={vdd*0} v(xarray.xcell_15_1.qb)={vdd*1} v(xarray.xcell_15_2.q)={vdd*0} v(xarray.xcell_15_2.qb)={vdd*1} v(xarray.xcell_15_3.q)={vdd*0} v(xarray.xcell_15_3.qb)={vdd*1} v(xarray.xcell_15_4.q)={vdd*0} v(xarray.xcell_15_4.qb)={vdd*1} v(xarray.xcell_15_5.q)={vdd*0} v(xarray.xcell_15_5.qb)={vdd*1} v(xarray.xcell_15_6.q)={vdd*0} v(xarray.xcell_15_6.qb)={vdd*1} v(xarray.xcell_15_7.q)={vdd*0} v(xarray.xcell_15_7.qb)={vdd*1} v(xarray.xcell_15_8.q)={vdd*0} v(xarray.xcell_15_8.qb)={vdd*1} v(xarray.xcell_15_9.q)={vdd*0} v(xarray.xcell_15_9.qb)={vdd*1} v(xarray.xcell_15_10.q)={vdd*0} v(xarray.xcell_15_10.qb)={vdd*1} v(xarray.xcell_15_11.q)={vdd*0} v(xarray.xcell_15_11.qb)={vdd*1} v(xarray.xcell_15_12.q)={vdd*0} v(xarray.xcell_15_12.qb)={vdd*1} v(xarray.xcell_15_13.q)={vdd*0} v(xarray.xcell_15_13.qb)={vdd*1} v(xarray.xcell_15_14.q)={vdd*0} v(xarray.xcell_15_14.qb)={vdd*1} v(xarray.xcell_15_15.q)={vdd*0} v(xarray.xcell_15_15.qb)={vdd*1}
.ic v(rbl)={vdd} v(rbl1)={vdd} v(rbl2)={vdd} v(rbl3)={vdd} v(rbl4)={vdd} v(rbl5)={vdd} v(rbl6)={vdd} v(rbl7)={vdd} v(rbl8)={vdd} v(rbl9)={vdd} v(rbl10)={vdd} v(rbl11)={vdd} v(rbl12)={vdd} v(rbl13)={vdd} v(rbl14)={vdd} v(rbl15)={vdd}
.ic v(xsense.m)={vdd} v(xsense.mb)=0 v(xsense.s)=0 v(xsense.sb)={vdd}
.ic v(xsense1.m)={vdd} v(xsense1.mb)=0 v(xsense1.s)=0 v(xsense1.sb)={vdd}
.ic v(xsense2.m)={vdd} v(xsense2.mb)=0 v(xsense2.s)=0 v(xsense2.sb)={vdd}
.ic v(xsense3.m)={vdd} v(xsense3.mb)=0 v(xsense3.s)=0 v(xsense3.sb)={vdd}
.ic v(xsense4.m)={vdd} v(xsense4.mb)=0 v(xsense4.s)=0 v(xsense4.sb)={vdd}
.ic v(xsense5.m)={vdd} v(xsense5.mb)=0 v(xsense5.s)=0 v(xsense5.sb)={vdd}
.ic v(xsense6.m)={vdd} v(xsense6.mb)=0 v(xsense6.s)=0 v(xsense6.sb)={vdd}
.ic v(xsense7.m)={vdd} v(xsense7.mb)=0 v(xsense7.s)=0 v(xsense7.sb)={vdd}
.ic v(xsense8.m)={vdd} v(xsense8.mb)=0 v(xsense8.s)=0 v(xsense8.sb)={vdd}
.ic v(xsense9.m)={vdd} v(xsense9.mb)=0 v(xsense9.s)=0 v(xsense9.sb)={vdd}
.ic v(xsense10.m)={vdd} v(xsense10.mb)=0 v(xsense10.s)=0 v(xsense10.sb)={vdd}
.ic v(xsense11.m)={vdd} v(xsense11.mb)=0 v(xsense11.s)=0 v(xsense11.sb)={vdd}
.ic v(xsense12.m)={vdd} v(xsense12.mb)=0 v(xsense12.s)=0 v(xsense12.sb)={vdd}
.ic v(xsense13.m)={vdd} v(xsense13.mb)=0 v(xsense13.s)=0 v(xsense13.sb)={vdd}
.ic v(xsense14.m)={vdd} v(xsense14.mb)=0 v(xsense14.s)=0 v(xsense14.sb)={vdd}
.ic v(xsense15.m)={vdd} v(xsense15.mb)=0 v(xsense15.s)=0 v(xsense15.sb)={vdd}
.ic v(xclk1.net1)={vdd*1} v(clk_a)={vdd*0} v(xclk2.net1)={vdd*1} v(clk)={vdd*0} v(xrden.net1)={vdd*0} v(rden)={vdd*1} v(xsel0.net1)={vdd*0} v(sel0)={vdd*1}
.ic v(xsel1.net1)={vdd*1} v(sel1)={vdd*0} v(xsand.net4)={vdd*1} v(xsand.net2)={vdd*0} v(sclk_a)={vdd*0} v(xsbuf.net1)={vdd*1} v(sclk)={vdd*0} v(xpre1.net1)={vdd*1}
.ic v(pre_a)={vdd*0} v(xpre2.net1)={vdd*1} v(pre_n)={vdd*0} v(xrand.net4)={vdd*1} v(xrand.net2)={vdd*0} v(rwlen_a)={vdd*0} v(xrbuf.net1)={vdd*1} v(rwlen)={vdd*0}
.ic v(xdec0.net2)={vdd*0} v(xdec0.net3)={vdd*0} v(rwlb0)={vdd*1} v(rwl0)={vdd*0} v(xdec1.net2)={vdd*0} v(xdec1.net3)={vdd*0} v(rwlb1)={vdd*1} v(rwl1)={vdd*0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(sclk) v(rbl) v(xsense.so) v(dout)
* Start from the initial conditions. The operating point, with gmin stepping over the whole
* array, took more than half of the run.
tran 2n 700n 0 2n uic
wrdata array_rbl_wave.txt v(vdd) v(clk) v(sclk) v(rbl) v(xsense.so) v(dout)
.endc
.end
