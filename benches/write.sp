kabrbl write margin on WL, one row of 16 cells with header and drivers
.include ../build/netlist/kabrbl_cell.spice
.include ../build/netlist/kabrbl_header.spice
.include ../build/netlist/kabrbl_col.spice
.include ../build/netlist/kabrbl_rowload.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* WL timing: each write is a fast rise to 40% of VDD and a slow ramp to VDD
* The figure grows with the ramp time (18 mV from 10 us to 20 us at ss_cold and 0 C),
* because one flipping cell discharges VDDC slowly, so a shorter ramp is the stricter
* figure. Never lengthen the ramp, and keep its 250 ns step: coarser steps move the
* flip by several mV and can stop the run at the flip.
.param ramp=10u edge=200n
.param t1=0.3u t2={t1+ramp} t3={t2+0.5u} t4={t3+edge+1u} t5={t4+ramp}
.param tend={t5+0.3u}

* measured column: drivers, cell, 112-row load, and the wire of the tile's other 15 rows
* at the drawn array's extracted 0.62 fF (BL) and 0.54 fF (BLB) a row
xcol d0 we pre_n bl blb rbl vdd vss kabrbl_col
xcell wl vss bl blb rbl vddc vdd vss kabrbl_cell
xload bl blb rbl vdd vss kabrbl_rowload
xwbl bl vss cparasitic c=9.3f
xwblb blb vss cparasitic c=8.1f

vdd vdd 0 {vdd}
vss vss 0 0

* word line; the margin is VDD minus WL at the flip. The 16 extracted cells carry the
* wire of WL and VDDC.
vwl wl 0 pwl(0 0 {t1-edge} {0.4*vdd} {t2} {vdd} {t3} {vdd} {t3+edge} 0
+ {t4-edge} 0 {t4} {0.4*vdd} {t5} {vdd})

* row supply and its header
xhdr wl vddc vdd vss kabrbl_header

* write enable on, and the precharge on as in a write cycle
vwe wein 0 {vdd}
xbwe we wein vdd vss sg13g2_buf_4
vpre pren 0 0
xbpre pre_n pren vdd vss sg13g2_buf_4

* data: the measured cell writes 0 over 1, then 1 over 0
vd0 din0 0 pwl(0 0 {t3+edge+0.4u} 0 {t3+edge+0.4u+2n} {vdd})
xbd0 d0 din0 vdd vss sg13g2_buf_1

* The other 15 cells of the row hold the data that their columns write, odd columns 1 and
* even columns 0, so they load VDDC as in a checkerboard write. Two buffers hold their bit
* lines in place of 15 column slices, which halves the devices of the bench.
vhigh highin 0 {vdd}
xbhigh high highin vdd vss sg13g2_buf_4
vlow lowin 0 0
xblow low lowin vdd vss sg13g2_buf_4
xc1 wl vss high low vdd vddc vdd vss kabrbl_cell
xc2 wl vss low high vdd vddc vdd vss kabrbl_cell
xc3 wl vss high low vdd vddc vdd vss kabrbl_cell
xc4 wl vss low high vdd vddc vdd vss kabrbl_cell
xc5 wl vss high low vdd vddc vdd vss kabrbl_cell
xc6 wl vss low high vdd vddc vdd vss kabrbl_cell
xc7 wl vss high low vdd vddc vdd vss kabrbl_cell
xc8 wl vss low high vdd vddc vdd vss kabrbl_cell
xc9 wl vss high low vdd vddc vdd vss kabrbl_cell
xc10 wl vss low high vdd vddc vdd vss kabrbl_cell
xc11 wl vss high low vdd vddc vdd vss kabrbl_cell
xc12 wl vss low high vdd vddc vdd vss kabrbl_cell
xc13 wl vss high low vdd vddc vdd vss kabrbl_cell
xc14 wl vss low high vdd vddc vdd vss kabrbl_cell
xc15 wl vss high low vdd vddc vdd vss kabrbl_cell

* stored word and bit lines at the start; without the bit lines the operating point needs gmin stepping
.ic v(xcell.q)={vdd} v(xcell.qb)=0 v(bl)=0 v(blb)={vdd} v(high)={vdd} v(low)=0
.ic v(xc1.q)={vdd} v(xc1.qb)=0 v(xc3.q)={vdd} v(xc3.qb)=0 v(xc5.q)={vdd} v(xc5.qb)=0 v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc9.q)={vdd} v(xc9.qb)=0 v(xc11.q)={vdd} v(xc11.qb)=0 v(xc13.q)={vdd} v(xc13.qb)=0 v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xc2.q)=0 v(xc2.qb)={vdd} v(xc4.q)=0 v(xc4.qb)={vdd} v(xc6.q)=0 v(xc6.qb)={vdd} v(xc8.q)=0 v(xc8.qb)={vdd}
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc12.q)=0 v(xc12.qb)={vdd} v(xc14.q)=0 v(xc14.qb)={vdd}

* Gear stopped at a flip or a WL edge in about 1 run in 170, each time at a
* different sample, and trapezoidal steps in 1 run in 100 at tt. Trapezoidal
* steps of at most 50 ns with 1 pS from each node to ground still stopped once in
* 500 runs, on a WL fall at ss_cold; 20 ns steps passed that run. The margin moves
* by under 5 mV between these settings.
.option method=trap rshunt=1e12
.tran 250n {tend} 0 20n
.save v(wl) v(xcell.q) v(xcell.qb)

* WL at each flip of the measured cell
.meas tran wl_flip_zero find v(wl) when v(xcell.q)=v(xcell.qb) fall=1 from=0 to={t3}
.meas tran wl_flip_one find v(wl) when v(xcell.q)=v(xcell.qb) rise=1 from={t3} to={tend}
.meas tran margin_zero_mv param='1000*vdd-1000*wl_flip_zero'
.meas tran margin_one_mv param='1000*vdd-1000*wl_flip_one'
.meas tran margin_mv param='min(margin_zero_mv,margin_one_mv)'

.control
set num_threads=1
.endc
.end
