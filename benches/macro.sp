* kabrbl macro bench: checkerboard and inverse, then a one-bit change (typed out by benches/gen_benches.py)
.include ../build/netlist/kabrbl_ctrl.spice
.include ../build/netlist/kabrbl_tile.spice
.include ../build/netlist/kabrbl_rowload.spice
.include ../build/stimulus/macro.sp

* Supply the macro apart from the input buffers and output loads
vmacro vdd 0 {vdd}
vddio vddio 0 {vdd}

* Hold the upper address bits at tile 0
xctrl clk men wen addr6 addr5 addr4 addr3 addr2 addr1 addr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 a3 a2 a1 a0 wlen7 wlen6 wlen5 wlen4 wlen3 wlen2 wlen1 wlen0 rwlen7 rwlen6 rwlen5 rwlen4 rwlen3 rwlen2 rwlen1 rwlen0 we d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 pre_n sclk vdd 0 kabrbl_ctrl
xtile a3 a2 a1 a0 wlen0 rwlen0 we pre_n sclk d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 blb15 blb14 blb13 blb12 blb11 blb10 blb9 blb8 blb7 blb6 blb5 blb4 blb3 blb2 blb1 blb0 rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5 rbl4 rbl3 rbl2 rbl1 rbl0 vdd 0 kabrbl_tile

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

* Probe the RBL capacitance, open during the transient
iprobe 0 rbl0 dc 0 ac 1

.save v(clk) v(sclk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13)
.save v(dout14) v(dout15) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13)
.save v(bl14) v(bl15) xtile.wl[0] xtile.wl[1] xtile.wl[2] xtile.wl[3] xtile.wl[4] xtile.wl[5] xtile.wl[6] xtile.wl[7] xtile.wl[8] xtile.wl[9] xtile.wl[10] xtile.wl[11] xtile.wl[12] xtile.wl[13]
.save xtile.wl[14] xtile.wl[15] i(vmacro) v(rbl0)

.tran 2n {tstop}

.control
run

* Name the word lines for the waveform file
let wl0 = "xtile.wl[0]"
let wl1 = "xtile.wl[1]"
let wl2 = "xtile.wl[2]"
let wl3 = "xtile.wl[3]"
let wl4 = "xtile.wl[4]"
let wl5 = "xtile.wl[5]"
let wl6 = "xtile.wl[6]"
let wl7 = "xtile.wl[7]"
let wl8 = "xtile.wl[8]"
let wl9 = "xtile.wl[9]"
let wl10 = "xtile.wl[10]"
let wl11 = "xtile.wl[11]"
let wl12 = "xtile.wl[12]"
let wl13 = "xtile.wl[13]"
let wl14 = "xtile.wl[14]"
let wl15 = "xtile.wl[15]"
set wr_singlescale
set wr_vecnames
wrdata macro.dat clk sclk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 i(vmacro)

* Take the RBL capacitance from its admittance at 10 MHz in standby
op
ac lin 1 10meg 10meg
let rbl_cap_ff = 1e15*imag(1/v(rbl0))/(2*pi*1e7)
print rbl_cap_ff
.endc
.end
