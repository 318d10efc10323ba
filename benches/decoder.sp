* kabrbl row decoder testbench
.include ../build/netlist/kabrbl_rowdec.spice

* Gate and wire load of one row of 16 cells
* NMOS source and drain sit at VSS, for the largest gate capacitance once the line is high, and RP
* sits at VDD as in the cell. The 80 um of Metal2 adds about 40 ohm, negligible beside a driver, so
* the load is lumped and the driver output stands for the far cell.
.subckt row_load wl rwl vddc vdd vss
xpg vss wl vss vss sg13_lv_nmos w=0.2u l=0.13u m=32
xra vss rwl vss vss sg13_lv_nmos w=0.5u l=0.5u m=16
xrf vss rwl vss vss sg13_lv_nmos w=0.8u l=0.13u m=16
xrp vdd rwl vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16
xwire_wl wl vss cparasitic c=15f
xwire_rwl rwl vss cparasitic c=15f
xwire_vddc vddc vss cparasitic c=15f
.ends

* Supplies
* The slice has its own source, so its standby current is read apart from the buffers and loads.
vdec vdec 0 {vdd}
vdd vdd 0 {vdd}

* Clock phases and address
* Write cycles rise at 100 ns + 400 ns k, read cycles 200 ns later, with a 105 ns high phase.
* The address counts up at the falling edge of each read, and is back at 0 and held from 6405 ns.
vwlen wlen_src 0 pulse(0 {vdd} 100n 2n 2n 103n 400n 16)
vrwlen rwlen_src 0 pulse(0 {vdd} 300n 2n 2n 103n 400n 16)
va0 a0_src 0 pulse(0 {vdd} 405n 2n 2n 398n 800n 8)
va1 a1_src 0 pulse(0 {vdd} 805n 2n 2n 798n 1600n 4)
va2 a2_src 0 pulse(0 {vdd} 1605n 2n 2n 1598n 3200n 2)
va3 a3_src 0 pulse(0 {vdd} 3205n 2n 2n 3198n 6400n 1)
vtsel tsel_src 0 {vdd}

* Input buffers
xbuf_wlen wlen wlen_src vdd 0 sg13g2_buf_2
xbuf_rwlen rwlen rwlen_src vdd 0 sg13g2_buf_2
xbuf_a0 a0 a0_src vdd 0 sg13g2_buf_2
xbuf_a1 a1 a1_src vdd 0 sg13g2_buf_2
xbuf_a2 a2 a2_src vdd 0 sg13g2_buf_2
xbuf_a3 a3 a3_src vdd 0 sg13g2_buf_2
xbuf_tsel tsel tsel_src vdd 0 sg13g2_buf_2

* Decoder slice of the selected tile
xdut a3 a2 a1 a0 wlen rwlen tsel
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ vddc15 vddc14 vddc13 vddc12 vddc11 vddc10 vddc9 vddc8 vddc7 vddc6 vddc5 vddc4 vddc3 vddc2 vddc1 vddc0
+ vdec 0 kabrbl_rowdec

* Row loads
xload0 wl0 rwl0 vddc0 vdd 0 row_load
xload1 wl1 rwl1 vddc1 vdd 0 row_load
xload2 wl2 rwl2 vddc2 vdd 0 row_load
xload3 wl3 rwl3 vddc3 vdd 0 row_load
xload4 wl4 rwl4 vddc4 vdd 0 row_load
xload5 wl5 rwl5 vddc5 vdd 0 row_load
xload6 wl6 rwl6 vddc6 vdd 0 row_load
xload7 wl7 rwl7 vddc7 vdd 0 row_load
xload8 wl8 rwl8 vddc8 vdd 0 row_load
xload9 wl9 rwl9 vddc9 vdd 0 row_load
xload10 wl10 rwl10 vddc10 vdd 0 row_load
xload11 wl11 rwl11 vddc11 vdd 0 row_load
xload12 wl12 rwl12 vddc12 vdd 0 row_load
xload13 wl13 rwl13 vddc13 vdd 0 row_load
xload14 wl14 rwl14 vddc14 vdd 0 row_load
xload15 wl15 rwl15 vddc15 vdd 0 row_load

.control
set num_threads=1
save v(vdd) v(a0) v(a1) v(a2) v(a3) v(wlen) v(rwlen) i(vdec)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)

* Run the 32 cycles and 395 ns of standby
tran 5n 6800n

* Write the waveforms for kabrbl.decoder
set wr_singlescale
set wr_vecnames
wrdata decoder.txt v(vdd) v(a0) v(a1) v(a2) v(a3) v(wlen) v(rwlen) i(vdec)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
.endc
.end
