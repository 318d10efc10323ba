* kabrbl march bench: a word unique by row and by column (typed out by benches/gen_benches.py)
.include ../build/netlist/kabrbl_ctrl.spice
.include ../build/netlist/kabrbl_array.spice
.include ../build/netlist/kabrbl_periph.spice
.include ../build/netlist/kabrbl_rowload.spice
.include ../build/stimulus/march.sp

* Supply the macro apart from the input buffers and output loads
vmacro vdd 0 {vdd}
vddio vddio 0 {vdd}

* Hold the upper address bits at tile 0 until the macro parks, when the address moves to tile 1
xctrl clk men wen addr6 addr5 addr4 addr3 addr2 addr1 addr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 a3 a2 a1 a0 wlen7 wlen6 wlen5 wlen4 wlen3 wlen2 wlen1 wlen0 rwlen7 rwlen6 rwlen5 rwlen4 rwlen3 rwlen2 rwlen1 rwlen0 tsel7 tsel6 tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 we d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 pre_n sclk vdd 0 kabrbl_ctrl

* Place the array at the top level, where initial conditions reach its extracted cells
xarray wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vddc15 vddc14 vddc13 vddc12 vddc11 vddc10 vddc9 vddc8 vddc7 vddc6 vddc5 vddc4 vddc3 vddc2 vddc1 vddc0 bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 blb15 blb14 blb13 blb12 blb11 blb10 blb9 blb8 blb7 blb6 blb5 blb4 blb3 blb2 blb1 blb0 rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5 rbl4 rbl3 rbl2 rbl1 rbl0 vdd 0 kabrbl_array
xperiph a3 a2 a1 a0 wlen0 rwlen0 tsel0 we pre_n sclk d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vddc15 vddc14 vddc13 vddc12 vddc11 vddc10 vddc9 vddc8 vddc7 vddc6 vddc5 vddc4 vddc3 vddc2 vddc1 vddc0 bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 blb15 blb14 blb13 blb12 blb11 blb10 blb9 blb8 blb7 blb6 blb5 blb4 blb3 blb2 blb1 blb0 rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5 rbl4 rbl3 rbl2 rbl1 rbl0 kabrbl_periph

* Load every column with the other 112 rows
xload0 bl0 blb0 rbl0 vdd 0 kabrbl_rowload
xload1 bl1 blb1 rbl1 vdd 0 kabrbl_rowload
xload2 bl2 blb2 rbl2 vdd 0 kabrbl_rowload
xload3 bl3 blb3 rbl3 vdd 0 kabrbl_rowload
xload4 bl4 blb4 rbl4 vdd 0 kabrbl_rowload
xload5 bl5 blb5 rbl5 vdd 0 kabrbl_rowload
xload6 bl6 blb6 rbl6 vdd 0 kabrbl_rowload
xload7 bl7 blb7 rbl7 vdd 0 kabrbl_rowload
xload8 bl8 blb8 rbl8 vdd 0 kabrbl_rowload
xload9 bl9 blb9 rbl9 vdd 0 kabrbl_rowload
xload10 bl10 blb10 rbl10 vdd 0 kabrbl_rowload
xload11 bl11 blb11 rbl11 vdd 0 kabrbl_rowload
xload12 bl12 blb12 rbl12 vdd 0 kabrbl_rowload
xload13 bl13 blb13 rbl13 vdd 0 kabrbl_rowload
xload14 bl14 blb14 rbl14 vdd 0 kabrbl_rowload
xload15 bl15 blb15 rbl15 vdd 0 kabrbl_rowload

* Load every output with a buffer input
xout0 dout0_load dout0 vddio 0 sg13g2_buf_1
xout1 dout1_load dout1 vddio 0 sg13g2_buf_1
xout2 dout2_load dout2 vddio 0 sg13g2_buf_1
xout3 dout3_load dout3 vddio 0 sg13g2_buf_1
xout4 dout4_load dout4 vddio 0 sg13g2_buf_1
xout5 dout5_load dout5 vddio 0 sg13g2_buf_1
xout6 dout6_load dout6 vddio 0 sg13g2_buf_1
xout7 dout7_load dout7 vddio 0 sg13g2_buf_1
xout8 dout8_load dout8 vddio 0 sg13g2_buf_1
xout9 dout9_load dout9 vddio 0 sg13g2_buf_1
xout10 dout10_load dout10 vddio 0 sg13g2_buf_1
xout11 dout11_load dout11 vddio 0 sg13g2_buf_1
xout12 dout12_load dout12 vddio 0 sg13g2_buf_1
xout13 dout13_load dout13 vddio 0 sg13g2_buf_1
xout14 dout14_load dout14 vddio 0 sg13g2_buf_1
xout15 dout15_load dout15 vddio 0 sg13g2_buf_1

* Tile 1's predecoder, which the address takes at the end, with the gates of its 32 row NAND3s
xpredec1 a3 a2 a1 a0 tsel1 tile1_pl3 tile1_pl2 tile1_pl1 tile1_pl0 tile1_ph3 tile1_ph2 tile1_ph1 tile1_ph0 vdd 0 kabrbl_predec
xtile1_pl0_load_p vdd tile1_pl0 vdd vdd sg13_lv_pmos w=0.3u l=0.26u m=8
xtile1_pl0_load_n 0 tile1_pl0 0 0 sg13_lv_nmos w=0.6u l=0.18u m=8
xtile1_pl1_load_p vdd tile1_pl1 vdd vdd sg13_lv_pmos w=0.3u l=0.26u m=8
xtile1_pl1_load_n 0 tile1_pl1 0 0 sg13_lv_nmos w=0.6u l=0.18u m=8
xtile1_pl2_load_p vdd tile1_pl2 vdd vdd sg13_lv_pmos w=0.3u l=0.26u m=8
xtile1_pl2_load_n 0 tile1_pl2 0 0 sg13_lv_nmos w=0.6u l=0.18u m=8
xtile1_pl3_load_p vdd tile1_pl3 vdd vdd sg13_lv_pmos w=0.3u l=0.26u m=8
xtile1_pl3_load_n 0 tile1_pl3 0 0 sg13_lv_nmos w=0.6u l=0.18u m=8
xtile1_ph0_load_p vdd tile1_ph0 vdd vdd sg13_lv_pmos w=0.3u l=0.26u m=8
xtile1_ph0_load_n 0 tile1_ph0 0 0 sg13_lv_nmos w=0.6u l=0.18u m=8
xtile1_ph1_load_p vdd tile1_ph1 vdd vdd sg13_lv_pmos w=0.3u l=0.26u m=8
xtile1_ph1_load_n 0 tile1_ph1 0 0 sg13_lv_nmos w=0.6u l=0.18u m=8
xtile1_ph2_load_p vdd tile1_ph2 vdd vdd sg13_lv_pmos w=0.3u l=0.26u m=8
xtile1_ph2_load_n 0 tile1_ph2 0 0 sg13_lv_nmos w=0.6u l=0.18u m=8
xtile1_ph3_load_p vdd tile1_ph3 vdd vdd sg13_lv_pmos w=0.3u l=0.26u m=8
xtile1_ph3_load_n 0 tile1_ph3 0 0 sg13_lv_nmos w=0.6u l=0.18u m=8

* Tiles 2 to 7 are never selected, so their TSEL stays low and no node of their predecoders moves,
* as tile 1's shows until the end. They put the gates of their predecoders on A[3:0], 6-fold.
xidle_a0_p0p3 vdd a0 vdd vdd sg13_lv_pmos w=0.3u l=0.26u m=18
xidle_a0_n0p5 0 a0 0 0 sg13_lv_nmos w=0.5u l=0.13u m=6
xidle_a1_p0p3 vdd a1 vdd vdd sg13_lv_pmos w=0.3u l=0.26u m=18
xidle_a1_n0p5 0 a1 0 0 sg13_lv_nmos w=0.5u l=0.13u m=6
xidle_a2_p0p3 vdd a2 vdd vdd sg13_lv_pmos w=0.3u l=0.26u m=18
xidle_a2_n0p5 0 a2 0 0 sg13_lv_nmos w=0.5u l=0.13u m=6
xidle_a3_p0p3 vdd a3 vdd vdd sg13_lv_pmos w=0.3u l=0.26u m=18
xidle_a3_n0p5 0 a3 0 0 sg13_lv_nmos w=0.5u l=0.13u m=6
xidle_a0_n0p6 0 a0 0 0 sg13_lv_nmos w=0.6u l=0.13u m=12
xidle_a1_n0p6 0 a1 0 0 sg13_lv_nmos w=0.6u l=0.13u m=12
xidle_a2_n0p6 0 a2 0 0 sg13_lv_nmos w=0.6u l=0.13u m=12
xidle_a3_n0p6 0 a3 0 0 sg13_lv_nmos w=0.6u l=0.13u m=12

* Wire of A[3:0] along the 8 tiles, and of the two TSEL lines that move
xwire_a0 a0 0 cparasitic C=77f
xwire_a1 a1 0 cparasitic C=77f
xwire_a2 a2 0 cparasitic C=77f
xwire_a3 a3 0 cparasitic C=77f
xwire_tsel0 tsel0 0 cparasitic C=9.6f
xwire_tsel1 tsel1 0 cparasitic C=9.6f

* Integrate the supply charge in the simulator, in step with its own integration of every
* device charge. A trapezoid over the saved current moved by 1.2% with the tolerances.
fqmacro 0 qmacro vmacro 1
cqmacro qmacro 0 1n

.save v(clk) v(sclk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13)
.save v(dout14) v(dout15) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13)
.save v(bl14) v(bl15) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13)
.save v(wl14) v(wl15) v(qmacro)

* Start the array with every cell at 0, precharged RBLs and row supplies at VDD, to skip a costly operating point
.ic v(xarray.xcell_0_0.q)={vdd*0} v(xarray.xcell_0_0.qb)={vdd*1}
.ic v(xarray.xcell_0_1.q)={vdd*0} v(xarray.xcell_0_1.qb)={vdd*1}
.ic v(xarray.xcell_0_2.q)={vdd*0} v(xarray.xcell_0_2.qb)={vdd*1}
.ic v(xarray.xcell_0_3.q)={vdd*0} v(xarray.xcell_0_3.qb)={vdd*1}
.ic v(xarray.xcell_0_4.q)={vdd*0} v(xarray.xcell_0_4.qb)={vdd*1}
.ic v(xarray.xcell_0_5.q)={vdd*0} v(xarray.xcell_0_5.qb)={vdd*1}
.ic v(xarray.xcell_0_6.q)={vdd*0} v(xarray.xcell_0_6.qb)={vdd*1}
.ic v(xarray.xcell_0_7.q)={vdd*0} v(xarray.xcell_0_7.qb)={vdd*1}
.ic v(xarray.xcell_0_8.q)={vdd*0} v(xarray.xcell_0_8.qb)={vdd*1}
.ic v(xarray.xcell_0_9.q)={vdd*0} v(xarray.xcell_0_9.qb)={vdd*1}
.ic v(xarray.xcell_0_10.q)={vdd*0} v(xarray.xcell_0_10.qb)={vdd*1}
.ic v(xarray.xcell_0_11.q)={vdd*0} v(xarray.xcell_0_11.qb)={vdd*1}
.ic v(xarray.xcell_0_12.q)={vdd*0} v(xarray.xcell_0_12.qb)={vdd*1}
.ic v(xarray.xcell_0_13.q)={vdd*0} v(xarray.xcell_0_13.qb)={vdd*1}
.ic v(xarray.xcell_0_14.q)={vdd*0} v(xarray.xcell_0_14.qb)={vdd*1}
.ic v(xarray.xcell_0_15.q)={vdd*0} v(xarray.xcell_0_15.qb)={vdd*1}
.ic v(xarray.xcell_1_0.q)={vdd*0} v(xarray.xcell_1_0.qb)={vdd*1}
.ic v(xarray.xcell_1_1.q)={vdd*0} v(xarray.xcell_1_1.qb)={vdd*1}
.ic v(xarray.xcell_1_2.q)={vdd*0} v(xarray.xcell_1_2.qb)={vdd*1}
.ic v(xarray.xcell_1_3.q)={vdd*0} v(xarray.xcell_1_3.qb)={vdd*1}
.ic v(xarray.xcell_1_4.q)={vdd*0} v(xarray.xcell_1_4.qb)={vdd*1}
.ic v(xarray.xcell_1_5.q)={vdd*0} v(xarray.xcell_1_5.qb)={vdd*1}
.ic v(xarray.xcell_1_6.q)={vdd*0} v(xarray.xcell_1_6.qb)={vdd*1}
.ic v(xarray.xcell_1_7.q)={vdd*0} v(xarray.xcell_1_7.qb)={vdd*1}
.ic v(xarray.xcell_1_8.q)={vdd*0} v(xarray.xcell_1_8.qb)={vdd*1}
.ic v(xarray.xcell_1_9.q)={vdd*0} v(xarray.xcell_1_9.qb)={vdd*1}
.ic v(xarray.xcell_1_10.q)={vdd*0} v(xarray.xcell_1_10.qb)={vdd*1}
.ic v(xarray.xcell_1_11.q)={vdd*0} v(xarray.xcell_1_11.qb)={vdd*1}
.ic v(xarray.xcell_1_12.q)={vdd*0} v(xarray.xcell_1_12.qb)={vdd*1}
.ic v(xarray.xcell_1_13.q)={vdd*0} v(xarray.xcell_1_13.qb)={vdd*1}
.ic v(xarray.xcell_1_14.q)={vdd*0} v(xarray.xcell_1_14.qb)={vdd*1}
.ic v(xarray.xcell_1_15.q)={vdd*0} v(xarray.xcell_1_15.qb)={vdd*1}
.ic v(xarray.xcell_2_0.q)={vdd*0} v(xarray.xcell_2_0.qb)={vdd*1}
.ic v(xarray.xcell_2_1.q)={vdd*0} v(xarray.xcell_2_1.qb)={vdd*1}
.ic v(xarray.xcell_2_2.q)={vdd*0} v(xarray.xcell_2_2.qb)={vdd*1}
.ic v(xarray.xcell_2_3.q)={vdd*0} v(xarray.xcell_2_3.qb)={vdd*1}
.ic v(xarray.xcell_2_4.q)={vdd*0} v(xarray.xcell_2_4.qb)={vdd*1}
.ic v(xarray.xcell_2_5.q)={vdd*0} v(xarray.xcell_2_5.qb)={vdd*1}
.ic v(xarray.xcell_2_6.q)={vdd*0} v(xarray.xcell_2_6.qb)={vdd*1}
.ic v(xarray.xcell_2_7.q)={vdd*0} v(xarray.xcell_2_7.qb)={vdd*1}
.ic v(xarray.xcell_2_8.q)={vdd*0} v(xarray.xcell_2_8.qb)={vdd*1}
.ic v(xarray.xcell_2_9.q)={vdd*0} v(xarray.xcell_2_9.qb)={vdd*1}
.ic v(xarray.xcell_2_10.q)={vdd*0} v(xarray.xcell_2_10.qb)={vdd*1}
.ic v(xarray.xcell_2_11.q)={vdd*0} v(xarray.xcell_2_11.qb)={vdd*1}
.ic v(xarray.xcell_2_12.q)={vdd*0} v(xarray.xcell_2_12.qb)={vdd*1}
.ic v(xarray.xcell_2_13.q)={vdd*0} v(xarray.xcell_2_13.qb)={vdd*1}
.ic v(xarray.xcell_2_14.q)={vdd*0} v(xarray.xcell_2_14.qb)={vdd*1}
.ic v(xarray.xcell_2_15.q)={vdd*0} v(xarray.xcell_2_15.qb)={vdd*1}
.ic v(xarray.xcell_3_0.q)={vdd*0} v(xarray.xcell_3_0.qb)={vdd*1}
.ic v(xarray.xcell_3_1.q)={vdd*0} v(xarray.xcell_3_1.qb)={vdd*1}
.ic v(xarray.xcell_3_2.q)={vdd*0} v(xarray.xcell_3_2.qb)={vdd*1}
.ic v(xarray.xcell_3_3.q)={vdd*0} v(xarray.xcell_3_3.qb)={vdd*1}
.ic v(xarray.xcell_3_4.q)={vdd*0} v(xarray.xcell_3_4.qb)={vdd*1}
.ic v(xarray.xcell_3_5.q)={vdd*0} v(xarray.xcell_3_5.qb)={vdd*1}
.ic v(xarray.xcell_3_6.q)={vdd*0} v(xarray.xcell_3_6.qb)={vdd*1}
.ic v(xarray.xcell_3_7.q)={vdd*0} v(xarray.xcell_3_7.qb)={vdd*1}
.ic v(xarray.xcell_3_8.q)={vdd*0} v(xarray.xcell_3_8.qb)={vdd*1}
.ic v(xarray.xcell_3_9.q)={vdd*0} v(xarray.xcell_3_9.qb)={vdd*1}
.ic v(xarray.xcell_3_10.q)={vdd*0} v(xarray.xcell_3_10.qb)={vdd*1}
.ic v(xarray.xcell_3_11.q)={vdd*0} v(xarray.xcell_3_11.qb)={vdd*1}
.ic v(xarray.xcell_3_12.q)={vdd*0} v(xarray.xcell_3_12.qb)={vdd*1}
.ic v(xarray.xcell_3_13.q)={vdd*0} v(xarray.xcell_3_13.qb)={vdd*1}
.ic v(xarray.xcell_3_14.q)={vdd*0} v(xarray.xcell_3_14.qb)={vdd*1}
.ic v(xarray.xcell_3_15.q)={vdd*0} v(xarray.xcell_3_15.qb)={vdd*1}
.ic v(xarray.xcell_4_0.q)={vdd*0} v(xarray.xcell_4_0.qb)={vdd*1}
.ic v(xarray.xcell_4_1.q)={vdd*0} v(xarray.xcell_4_1.qb)={vdd*1}
.ic v(xarray.xcell_4_2.q)={vdd*0} v(xarray.xcell_4_2.qb)={vdd*1}
.ic v(xarray.xcell_4_3.q)={vdd*0} v(xarray.xcell_4_3.qb)={vdd*1}
.ic v(xarray.xcell_4_4.q)={vdd*0} v(xarray.xcell_4_4.qb)={vdd*1}
.ic v(xarray.xcell_4_5.q)={vdd*0} v(xarray.xcell_4_5.qb)={vdd*1}
.ic v(xarray.xcell_4_6.q)={vdd*0} v(xarray.xcell_4_6.qb)={vdd*1}
.ic v(xarray.xcell_4_7.q)={vdd*0} v(xarray.xcell_4_7.qb)={vdd*1}
.ic v(xarray.xcell_4_8.q)={vdd*0} v(xarray.xcell_4_8.qb)={vdd*1}
.ic v(xarray.xcell_4_9.q)={vdd*0} v(xarray.xcell_4_9.qb)={vdd*1}
.ic v(xarray.xcell_4_10.q)={vdd*0} v(xarray.xcell_4_10.qb)={vdd*1}
.ic v(xarray.xcell_4_11.q)={vdd*0} v(xarray.xcell_4_11.qb)={vdd*1}
.ic v(xarray.xcell_4_12.q)={vdd*0} v(xarray.xcell_4_12.qb)={vdd*1}
.ic v(xarray.xcell_4_13.q)={vdd*0} v(xarray.xcell_4_13.qb)={vdd*1}
.ic v(xarray.xcell_4_14.q)={vdd*0} v(xarray.xcell_4_14.qb)={vdd*1}
.ic v(xarray.xcell_4_15.q)={vdd*0} v(xarray.xcell_4_15.qb)={vdd*1}
.ic v(xarray.xcell_5_0.q)={vdd*0} v(xarray.xcell_5_0.qb)={vdd*1}
.ic v(xarray.xcell_5_1.q)={vdd*0} v(xarray.xcell_5_1.qb)={vdd*1}
.ic v(xarray.xcell_5_2.q)={vdd*0} v(xarray.xcell_5_2.qb)={vdd*1}
.ic v(xarray.xcell_5_3.q)={vdd*0} v(xarray.xcell_5_3.qb)={vdd*1}
.ic v(xarray.xcell_5_4.q)={vdd*0} v(xarray.xcell_5_4.qb)={vdd*1}
.ic v(xarray.xcell_5_5.q)={vdd*0} v(xarray.xcell_5_5.qb)={vdd*1}
.ic v(xarray.xcell_5_6.q)={vdd*0} v(xarray.xcell_5_6.qb)={vdd*1}
.ic v(xarray.xcell_5_7.q)={vdd*0} v(xarray.xcell_5_7.qb)={vdd*1}
.ic v(xarray.xcell_5_8.q)={vdd*0} v(xarray.xcell_5_8.qb)={vdd*1}
.ic v(xarray.xcell_5_9.q)={vdd*0} v(xarray.xcell_5_9.qb)={vdd*1}
.ic v(xarray.xcell_5_10.q)={vdd*0} v(xarray.xcell_5_10.qb)={vdd*1}
.ic v(xarray.xcell_5_11.q)={vdd*0} v(xarray.xcell_5_11.qb)={vdd*1}
.ic v(xarray.xcell_5_12.q)={vdd*0} v(xarray.xcell_5_12.qb)={vdd*1}
.ic v(xarray.xcell_5_13.q)={vdd*0} v(xarray.xcell_5_13.qb)={vdd*1}
.ic v(xarray.xcell_5_14.q)={vdd*0} v(xarray.xcell_5_14.qb)={vdd*1}
.ic v(xarray.xcell_5_15.q)={vdd*0} v(xarray.xcell_5_15.qb)={vdd*1}
.ic v(xarray.xcell_6_0.q)={vdd*0} v(xarray.xcell_6_0.qb)={vdd*1}
.ic v(xarray.xcell_6_1.q)={vdd*0} v(xarray.xcell_6_1.qb)={vdd*1}
.ic v(xarray.xcell_6_2.q)={vdd*0} v(xarray.xcell_6_2.qb)={vdd*1}
.ic v(xarray.xcell_6_3.q)={vdd*0} v(xarray.xcell_6_3.qb)={vdd*1}
.ic v(xarray.xcell_6_4.q)={vdd*0} v(xarray.xcell_6_4.qb)={vdd*1}
.ic v(xarray.xcell_6_5.q)={vdd*0} v(xarray.xcell_6_5.qb)={vdd*1}
.ic v(xarray.xcell_6_6.q)={vdd*0} v(xarray.xcell_6_6.qb)={vdd*1}
.ic v(xarray.xcell_6_7.q)={vdd*0} v(xarray.xcell_6_7.qb)={vdd*1}
.ic v(xarray.xcell_6_8.q)={vdd*0} v(xarray.xcell_6_8.qb)={vdd*1}
.ic v(xarray.xcell_6_9.q)={vdd*0} v(xarray.xcell_6_9.qb)={vdd*1}
.ic v(xarray.xcell_6_10.q)={vdd*0} v(xarray.xcell_6_10.qb)={vdd*1}
.ic v(xarray.xcell_6_11.q)={vdd*0} v(xarray.xcell_6_11.qb)={vdd*1}
.ic v(xarray.xcell_6_12.q)={vdd*0} v(xarray.xcell_6_12.qb)={vdd*1}
.ic v(xarray.xcell_6_13.q)={vdd*0} v(xarray.xcell_6_13.qb)={vdd*1}
.ic v(xarray.xcell_6_14.q)={vdd*0} v(xarray.xcell_6_14.qb)={vdd*1}
.ic v(xarray.xcell_6_15.q)={vdd*0} v(xarray.xcell_6_15.qb)={vdd*1}
.ic v(xarray.xcell_7_0.q)={vdd*0} v(xarray.xcell_7_0.qb)={vdd*1}
.ic v(xarray.xcell_7_1.q)={vdd*0} v(xarray.xcell_7_1.qb)={vdd*1}
.ic v(xarray.xcell_7_2.q)={vdd*0} v(xarray.xcell_7_2.qb)={vdd*1}
.ic v(xarray.xcell_7_3.q)={vdd*0} v(xarray.xcell_7_3.qb)={vdd*1}
.ic v(xarray.xcell_7_4.q)={vdd*0} v(xarray.xcell_7_4.qb)={vdd*1}
.ic v(xarray.xcell_7_5.q)={vdd*0} v(xarray.xcell_7_5.qb)={vdd*1}
.ic v(xarray.xcell_7_6.q)={vdd*0} v(xarray.xcell_7_6.qb)={vdd*1}
.ic v(xarray.xcell_7_7.q)={vdd*0} v(xarray.xcell_7_7.qb)={vdd*1}
.ic v(xarray.xcell_7_8.q)={vdd*0} v(xarray.xcell_7_8.qb)={vdd*1}
.ic v(xarray.xcell_7_9.q)={vdd*0} v(xarray.xcell_7_9.qb)={vdd*1}
.ic v(xarray.xcell_7_10.q)={vdd*0} v(xarray.xcell_7_10.qb)={vdd*1}
.ic v(xarray.xcell_7_11.q)={vdd*0} v(xarray.xcell_7_11.qb)={vdd*1}
.ic v(xarray.xcell_7_12.q)={vdd*0} v(xarray.xcell_7_12.qb)={vdd*1}
.ic v(xarray.xcell_7_13.q)={vdd*0} v(xarray.xcell_7_13.qb)={vdd*1}
.ic v(xarray.xcell_7_14.q)={vdd*0} v(xarray.xcell_7_14.qb)={vdd*1}
.ic v(xarray.xcell_7_15.q)={vdd*0} v(xarray.xcell_7_15.qb)={vdd*1}
.ic v(xarray.xcell_8_0.q)={vdd*0} v(xarray.xcell_8_0.qb)={vdd*1}
.ic v(xarray.xcell_8_1.q)={vdd*0} v(xarray.xcell_8_1.qb)={vdd*1}
.ic v(xarray.xcell_8_2.q)={vdd*0} v(xarray.xcell_8_2.qb)={vdd*1}
.ic v(xarray.xcell_8_3.q)={vdd*0} v(xarray.xcell_8_3.qb)={vdd*1}
.ic v(xarray.xcell_8_4.q)={vdd*0} v(xarray.xcell_8_4.qb)={vdd*1}
.ic v(xarray.xcell_8_5.q)={vdd*0} v(xarray.xcell_8_5.qb)={vdd*1}
.ic v(xarray.xcell_8_6.q)={vdd*0} v(xarray.xcell_8_6.qb)={vdd*1}
.ic v(xarray.xcell_8_7.q)={vdd*0} v(xarray.xcell_8_7.qb)={vdd*1}
.ic v(xarray.xcell_8_8.q)={vdd*0} v(xarray.xcell_8_8.qb)={vdd*1}
.ic v(xarray.xcell_8_9.q)={vdd*0} v(xarray.xcell_8_9.qb)={vdd*1}
.ic v(xarray.xcell_8_10.q)={vdd*0} v(xarray.xcell_8_10.qb)={vdd*1}
.ic v(xarray.xcell_8_11.q)={vdd*0} v(xarray.xcell_8_11.qb)={vdd*1}
.ic v(xarray.xcell_8_12.q)={vdd*0} v(xarray.xcell_8_12.qb)={vdd*1}
.ic v(xarray.xcell_8_13.q)={vdd*0} v(xarray.xcell_8_13.qb)={vdd*1}
.ic v(xarray.xcell_8_14.q)={vdd*0} v(xarray.xcell_8_14.qb)={vdd*1}
.ic v(xarray.xcell_8_15.q)={vdd*0} v(xarray.xcell_8_15.qb)={vdd*1}
.ic v(xarray.xcell_9_0.q)={vdd*0} v(xarray.xcell_9_0.qb)={vdd*1}
.ic v(xarray.xcell_9_1.q)={vdd*0} v(xarray.xcell_9_1.qb)={vdd*1}
.ic v(xarray.xcell_9_2.q)={vdd*0} v(xarray.xcell_9_2.qb)={vdd*1}
.ic v(xarray.xcell_9_3.q)={vdd*0} v(xarray.xcell_9_3.qb)={vdd*1}
.ic v(xarray.xcell_9_4.q)={vdd*0} v(xarray.xcell_9_4.qb)={vdd*1}
.ic v(xarray.xcell_9_5.q)={vdd*0} v(xarray.xcell_9_5.qb)={vdd*1}
.ic v(xarray.xcell_9_6.q)={vdd*0} v(xarray.xcell_9_6.qb)={vdd*1}
.ic v(xarray.xcell_9_7.q)={vdd*0} v(xarray.xcell_9_7.qb)={vdd*1}
.ic v(xarray.xcell_9_8.q)={vdd*0} v(xarray.xcell_9_8.qb)={vdd*1}
.ic v(xarray.xcell_9_9.q)={vdd*0} v(xarray.xcell_9_9.qb)={vdd*1}
.ic v(xarray.xcell_9_10.q)={vdd*0} v(xarray.xcell_9_10.qb)={vdd*1}
.ic v(xarray.xcell_9_11.q)={vdd*0} v(xarray.xcell_9_11.qb)={vdd*1}
.ic v(xarray.xcell_9_12.q)={vdd*0} v(xarray.xcell_9_12.qb)={vdd*1}
.ic v(xarray.xcell_9_13.q)={vdd*0} v(xarray.xcell_9_13.qb)={vdd*1}
.ic v(xarray.xcell_9_14.q)={vdd*0} v(xarray.xcell_9_14.qb)={vdd*1}
.ic v(xarray.xcell_9_15.q)={vdd*0} v(xarray.xcell_9_15.qb)={vdd*1}
.ic v(xarray.xcell_10_0.q)={vdd*0} v(xarray.xcell_10_0.qb)={vdd*1}
.ic v(xarray.xcell_10_1.q)={vdd*0} v(xarray.xcell_10_1.qb)={vdd*1}
.ic v(xarray.xcell_10_2.q)={vdd*0} v(xarray.xcell_10_2.qb)={vdd*1}
.ic v(xarray.xcell_10_3.q)={vdd*0} v(xarray.xcell_10_3.qb)={vdd*1}
.ic v(xarray.xcell_10_4.q)={vdd*0} v(xarray.xcell_10_4.qb)={vdd*1}
.ic v(xarray.xcell_10_5.q)={vdd*0} v(xarray.xcell_10_5.qb)={vdd*1}
.ic v(xarray.xcell_10_6.q)={vdd*0} v(xarray.xcell_10_6.qb)={vdd*1}
.ic v(xarray.xcell_10_7.q)={vdd*0} v(xarray.xcell_10_7.qb)={vdd*1}
.ic v(xarray.xcell_10_8.q)={vdd*0} v(xarray.xcell_10_8.qb)={vdd*1}
.ic v(xarray.xcell_10_9.q)={vdd*0} v(xarray.xcell_10_9.qb)={vdd*1}
.ic v(xarray.xcell_10_10.q)={vdd*0} v(xarray.xcell_10_10.qb)={vdd*1}
.ic v(xarray.xcell_10_11.q)={vdd*0} v(xarray.xcell_10_11.qb)={vdd*1}
.ic v(xarray.xcell_10_12.q)={vdd*0} v(xarray.xcell_10_12.qb)={vdd*1}
.ic v(xarray.xcell_10_13.q)={vdd*0} v(xarray.xcell_10_13.qb)={vdd*1}
.ic v(xarray.xcell_10_14.q)={vdd*0} v(xarray.xcell_10_14.qb)={vdd*1}
.ic v(xarray.xcell_10_15.q)={vdd*0} v(xarray.xcell_10_15.qb)={vdd*1}
.ic v(xarray.xcell_11_0.q)={vdd*0} v(xarray.xcell_11_0.qb)={vdd*1}
.ic v(xarray.xcell_11_1.q)={vdd*0} v(xarray.xcell_11_1.qb)={vdd*1}
.ic v(xarray.xcell_11_2.q)={vdd*0} v(xarray.xcell_11_2.qb)={vdd*1}
.ic v(xarray.xcell_11_3.q)={vdd*0} v(xarray.xcell_11_3.qb)={vdd*1}
.ic v(xarray.xcell_11_4.q)={vdd*0} v(xarray.xcell_11_4.qb)={vdd*1}
.ic v(xarray.xcell_11_5.q)={vdd*0} v(xarray.xcell_11_5.qb)={vdd*1}
.ic v(xarray.xcell_11_6.q)={vdd*0} v(xarray.xcell_11_6.qb)={vdd*1}
.ic v(xarray.xcell_11_7.q)={vdd*0} v(xarray.xcell_11_7.qb)={vdd*1}
.ic v(xarray.xcell_11_8.q)={vdd*0} v(xarray.xcell_11_8.qb)={vdd*1}
.ic v(xarray.xcell_11_9.q)={vdd*0} v(xarray.xcell_11_9.qb)={vdd*1}
.ic v(xarray.xcell_11_10.q)={vdd*0} v(xarray.xcell_11_10.qb)={vdd*1}
.ic v(xarray.xcell_11_11.q)={vdd*0} v(xarray.xcell_11_11.qb)={vdd*1}
.ic v(xarray.xcell_11_12.q)={vdd*0} v(xarray.xcell_11_12.qb)={vdd*1}
.ic v(xarray.xcell_11_13.q)={vdd*0} v(xarray.xcell_11_13.qb)={vdd*1}
.ic v(xarray.xcell_11_14.q)={vdd*0} v(xarray.xcell_11_14.qb)={vdd*1}
.ic v(xarray.xcell_11_15.q)={vdd*0} v(xarray.xcell_11_15.qb)={vdd*1}
.ic v(xarray.xcell_12_0.q)={vdd*0} v(xarray.xcell_12_0.qb)={vdd*1}
.ic v(xarray.xcell_12_1.q)={vdd*0} v(xarray.xcell_12_1.qb)={vdd*1}
.ic v(xarray.xcell_12_2.q)={vdd*0} v(xarray.xcell_12_2.qb)={vdd*1}
.ic v(xarray.xcell_12_3.q)={vdd*0} v(xarray.xcell_12_3.qb)={vdd*1}
.ic v(xarray.xcell_12_4.q)={vdd*0} v(xarray.xcell_12_4.qb)={vdd*1}
.ic v(xarray.xcell_12_5.q)={vdd*0} v(xarray.xcell_12_5.qb)={vdd*1}
.ic v(xarray.xcell_12_6.q)={vdd*0} v(xarray.xcell_12_6.qb)={vdd*1}
.ic v(xarray.xcell_12_7.q)={vdd*0} v(xarray.xcell_12_7.qb)={vdd*1}
.ic v(xarray.xcell_12_8.q)={vdd*0} v(xarray.xcell_12_8.qb)={vdd*1}
.ic v(xarray.xcell_12_9.q)={vdd*0} v(xarray.xcell_12_9.qb)={vdd*1}
.ic v(xarray.xcell_12_10.q)={vdd*0} v(xarray.xcell_12_10.qb)={vdd*1}
.ic v(xarray.xcell_12_11.q)={vdd*0} v(xarray.xcell_12_11.qb)={vdd*1}
.ic v(xarray.xcell_12_12.q)={vdd*0} v(xarray.xcell_12_12.qb)={vdd*1}
.ic v(xarray.xcell_12_13.q)={vdd*0} v(xarray.xcell_12_13.qb)={vdd*1}
.ic v(xarray.xcell_12_14.q)={vdd*0} v(xarray.xcell_12_14.qb)={vdd*1}
.ic v(xarray.xcell_12_15.q)={vdd*0} v(xarray.xcell_12_15.qb)={vdd*1}
.ic v(xarray.xcell_13_0.q)={vdd*0} v(xarray.xcell_13_0.qb)={vdd*1}
.ic v(xarray.xcell_13_1.q)={vdd*0} v(xarray.xcell_13_1.qb)={vdd*1}
.ic v(xarray.xcell_13_2.q)={vdd*0} v(xarray.xcell_13_2.qb)={vdd*1}
.ic v(xarray.xcell_13_3.q)={vdd*0} v(xarray.xcell_13_3.qb)={vdd*1}
.ic v(xarray.xcell_13_4.q)={vdd*0} v(xarray.xcell_13_4.qb)={vdd*1}
.ic v(xarray.xcell_13_5.q)={vdd*0} v(xarray.xcell_13_5.qb)={vdd*1}
.ic v(xarray.xcell_13_6.q)={vdd*0} v(xarray.xcell_13_6.qb)={vdd*1}
.ic v(xarray.xcell_13_7.q)={vdd*0} v(xarray.xcell_13_7.qb)={vdd*1}
.ic v(xarray.xcell_13_8.q)={vdd*0} v(xarray.xcell_13_8.qb)={vdd*1}
.ic v(xarray.xcell_13_9.q)={vdd*0} v(xarray.xcell_13_9.qb)={vdd*1}
.ic v(xarray.xcell_13_10.q)={vdd*0} v(xarray.xcell_13_10.qb)={vdd*1}
.ic v(xarray.xcell_13_11.q)={vdd*0} v(xarray.xcell_13_11.qb)={vdd*1}
.ic v(xarray.xcell_13_12.q)={vdd*0} v(xarray.xcell_13_12.qb)={vdd*1}
.ic v(xarray.xcell_13_13.q)={vdd*0} v(xarray.xcell_13_13.qb)={vdd*1}
.ic v(xarray.xcell_13_14.q)={vdd*0} v(xarray.xcell_13_14.qb)={vdd*1}
.ic v(xarray.xcell_13_15.q)={vdd*0} v(xarray.xcell_13_15.qb)={vdd*1}
.ic v(xarray.xcell_14_0.q)={vdd*0} v(xarray.xcell_14_0.qb)={vdd*1}
.ic v(xarray.xcell_14_1.q)={vdd*0} v(xarray.xcell_14_1.qb)={vdd*1}
.ic v(xarray.xcell_14_2.q)={vdd*0} v(xarray.xcell_14_2.qb)={vdd*1}
.ic v(xarray.xcell_14_3.q)={vdd*0} v(xarray.xcell_14_3.qb)={vdd*1}
.ic v(xarray.xcell_14_4.q)={vdd*0} v(xarray.xcell_14_4.qb)={vdd*1}
.ic v(xarray.xcell_14_5.q)={vdd*0} v(xarray.xcell_14_5.qb)={vdd*1}
.ic v(xarray.xcell_14_6.q)={vdd*0} v(xarray.xcell_14_6.qb)={vdd*1}
.ic v(xarray.xcell_14_7.q)={vdd*0} v(xarray.xcell_14_7.qb)={vdd*1}
.ic v(xarray.xcell_14_8.q)={vdd*0} v(xarray.xcell_14_8.qb)={vdd*1}
.ic v(xarray.xcell_14_9.q)={vdd*0} v(xarray.xcell_14_9.qb)={vdd*1}
.ic v(xarray.xcell_14_10.q)={vdd*0} v(xarray.xcell_14_10.qb)={vdd*1}
.ic v(xarray.xcell_14_11.q)={vdd*0} v(xarray.xcell_14_11.qb)={vdd*1}
.ic v(xarray.xcell_14_12.q)={vdd*0} v(xarray.xcell_14_12.qb)={vdd*1}
.ic v(xarray.xcell_14_13.q)={vdd*0} v(xarray.xcell_14_13.qb)={vdd*1}
.ic v(xarray.xcell_14_14.q)={vdd*0} v(xarray.xcell_14_14.qb)={vdd*1}
.ic v(xarray.xcell_14_15.q)={vdd*0} v(xarray.xcell_14_15.qb)={vdd*1}
.ic v(xarray.xcell_15_0.q)={vdd*0} v(xarray.xcell_15_0.qb)={vdd*1}
.ic v(xarray.xcell_15_1.q)={vdd*0} v(xarray.xcell_15_1.qb)={vdd*1}
.ic v(xarray.xcell_15_2.q)={vdd*0} v(xarray.xcell_15_2.qb)={vdd*1}
.ic v(xarray.xcell_15_3.q)={vdd*0} v(xarray.xcell_15_3.qb)={vdd*1}
.ic v(xarray.xcell_15_4.q)={vdd*0} v(xarray.xcell_15_4.qb)={vdd*1}
.ic v(xarray.xcell_15_5.q)={vdd*0} v(xarray.xcell_15_5.qb)={vdd*1}
.ic v(xarray.xcell_15_6.q)={vdd*0} v(xarray.xcell_15_6.qb)={vdd*1}
.ic v(xarray.xcell_15_7.q)={vdd*0} v(xarray.xcell_15_7.qb)={vdd*1}
.ic v(xarray.xcell_15_8.q)={vdd*0} v(xarray.xcell_15_8.qb)={vdd*1}
.ic v(xarray.xcell_15_9.q)={vdd*0} v(xarray.xcell_15_9.qb)={vdd*1}
.ic v(xarray.xcell_15_10.q)={vdd*0} v(xarray.xcell_15_10.qb)={vdd*1}
.ic v(xarray.xcell_15_11.q)={vdd*0} v(xarray.xcell_15_11.qb)={vdd*1}
.ic v(xarray.xcell_15_12.q)={vdd*0} v(xarray.xcell_15_12.qb)={vdd*1}
.ic v(xarray.xcell_15_13.q)={vdd*0} v(xarray.xcell_15_13.qb)={vdd*1}
.ic v(xarray.xcell_15_14.q)={vdd*0} v(xarray.xcell_15_14.qb)={vdd*1}
.ic v(xarray.xcell_15_15.q)={vdd*0} v(xarray.xcell_15_15.qb)={vdd*1}
.ic v(qmacro)=0 v(rbl0)={vdd} v(rbl1)={vdd} v(rbl2)={vdd} v(rbl3)={vdd} v(rbl4)={vdd} v(rbl5)={vdd} v(rbl6)={vdd} v(rbl7)={vdd} v(rbl8)={vdd} v(rbl9)={vdd} v(rbl10)={vdd} v(rbl11)={vdd} v(rbl12)={vdd} v(rbl13)={vdd} v(rbl14)={vdd} v(rbl15)={vdd}
.ic v(vddc0)={vdd} v(vddc1)={vdd} v(vddc2)={vdd} v(vddc3)={vdd} v(vddc4)={vdd} v(vddc5)={vdd} v(vddc6)={vdd} v(vddc7)={vdd} v(vddc8)={vdd} v(vddc9)={vdd} v(vddc10)={vdd} v(vddc11)={vdd} v(vddc12)={vdd} v(vddc13)={vdd} v(vddc14)={vdd} v(vddc15)={vdd}

* Start every sense latch holding 0
.ic v(xperiph.xsense_0.m)={vdd} v(xperiph.xsense_0.mb)=0 v(xperiph.xsense_0.s)=0 v(xperiph.xsense_0.sb)={vdd}
.ic v(xperiph.xsense_1.m)={vdd} v(xperiph.xsense_1.mb)=0 v(xperiph.xsense_1.s)=0 v(xperiph.xsense_1.sb)={vdd}
.ic v(xperiph.xsense_2.m)={vdd} v(xperiph.xsense_2.mb)=0 v(xperiph.xsense_2.s)=0 v(xperiph.xsense_2.sb)={vdd}
.ic v(xperiph.xsense_3.m)={vdd} v(xperiph.xsense_3.mb)=0 v(xperiph.xsense_3.s)=0 v(xperiph.xsense_3.sb)={vdd}
.ic v(xperiph.xsense_4.m)={vdd} v(xperiph.xsense_4.mb)=0 v(xperiph.xsense_4.s)=0 v(xperiph.xsense_4.sb)={vdd}
.ic v(xperiph.xsense_5.m)={vdd} v(xperiph.xsense_5.mb)=0 v(xperiph.xsense_5.s)=0 v(xperiph.xsense_5.sb)={vdd}
.ic v(xperiph.xsense_6.m)={vdd} v(xperiph.xsense_6.mb)=0 v(xperiph.xsense_6.s)=0 v(xperiph.xsense_6.sb)={vdd}
.ic v(xperiph.xsense_7.m)={vdd} v(xperiph.xsense_7.mb)=0 v(xperiph.xsense_7.s)=0 v(xperiph.xsense_7.sb)={vdd}
.ic v(xperiph.xsense_8.m)={vdd} v(xperiph.xsense_8.mb)=0 v(xperiph.xsense_8.s)=0 v(xperiph.xsense_8.sb)={vdd}
.ic v(xperiph.xsense_9.m)={vdd} v(xperiph.xsense_9.mb)=0 v(xperiph.xsense_9.s)=0 v(xperiph.xsense_9.sb)={vdd}
.ic v(xperiph.xsense_10.m)={vdd} v(xperiph.xsense_10.mb)=0 v(xperiph.xsense_10.s)=0 v(xperiph.xsense_10.sb)={vdd}
.ic v(xperiph.xsense_11.m)={vdd} v(xperiph.xsense_11.mb)=0 v(xperiph.xsense_11.s)=0 v(xperiph.xsense_11.sb)={vdd}
.ic v(xperiph.xsense_12.m)={vdd} v(xperiph.xsense_12.mb)=0 v(xperiph.xsense_12.s)=0 v(xperiph.xsense_12.sb)={vdd}
.ic v(xperiph.xsense_13.m)={vdd} v(xperiph.xsense_13.mb)=0 v(xperiph.xsense_13.s)=0 v(xperiph.xsense_13.sb)={vdd}
.ic v(xperiph.xsense_14.m)={vdd} v(xperiph.xsense_14.mb)=0 v(xperiph.xsense_14.s)=0 v(xperiph.xsense_14.sb)={vdd}
.ic v(xperiph.xsense_15.m)={vdd} v(xperiph.xsense_15.mb)=0 v(xperiph.xsense_15.s)=0 v(xperiph.xsense_15.sb)={vdd}

* Solve with KLU, a sixth faster than the default solver with the same waveforms. At sf_cold a run
* stopped with "timestep too small" at the CLK input buffer, and passed with 1 pS from each node to ground.
* Loosen the truncation-error test (trtol 20 in place of 7) and the absolute voltage tolerance of the
* Newton test (vntol 50 uV in place of 1 uV); with vntol 0.1 mV this saved a quarter to a third of the
* time with access and energy within 0.2%. trtol 20 or 12 with the default vntol, and trtol 20 with
* 10 uV, stopped runs with "timestep too small" as sense latches switched. A looser reltol stopped
* runs at ss_cold and sf_cold.
* vntol 0.1 mV stopped runs at the CLK input buffer while A[3:0] moved: the march at tt with the whole
* address load, the checkerboard half at ss_cold once the data registers took their own clock. 1 aF
* from each node to ground let those through but stopped the inverse half at ss_cold.
.option klu rshunt=1e12 trtol=20 vntol=5e-5
.tran 1n {tstop} 0 25n uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata march.dat clk sclk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 qmacro
.endc
.end
