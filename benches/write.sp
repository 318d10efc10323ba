kabrbl write margin on WL, one row of 16 cells with header and drivers
.include ../build/netlist/kabrbl_cell.spice
.include ../build/netlist/kabrbl_header.spice
.include ../build/netlist/kabrbl_col.spice
.include ../build/netlist/kabrbl_rowload.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* WL timing: each write is a fast rise to 40% of VDD and a slow ramp to VDD
* The figure grows with the ramp time (about 18 mV per doubling at ss_cold), because
* one flipping cell discharges VDDC slowly. Keep the ramp and its 250 ns step fixed:
* coarser steps move the flip by several mV and can stop the run at the flip.
.param ramp=20u edge=200n
.param t1=0.3u t2={t1+ramp} t3={t2+0.5u} t4={t3+edge+1u} t5={t4+ramp}
.param tend={t5+0.3u}

* column slice: drivers, cell, 112-row load and the wire of the tile's 16 rows
.subckt slice d wl we pre_n vddc vdd vss
xcol d we pre_n bl blb rbl vdd vss kabrbl_col
xcell wl vss bl blb rbl vddc vdd vss kabrbl_cell
xload bl blb rbl vdd vss kabrbl_rowload
xwbl bl vss cparasitic c=10.6f
xwblb blb vss cparasitic c=10.6f
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* word line; the margin is VDD minus WL at the flip
vwl wl 0 pwl(0 0 {t1-edge} {0.4*vdd} {t2} {vdd} {t3} {vdd} {t3+edge} 0
+ {t4-edge} 0 {t4} {0.4*vdd} {t5} {vdd})
xwwl wl vss cparasitic c=12f

* row supply and its header
xhdr wl vddc vdd vss kabrbl_header
xwvddc vddc vss cparasitic c=12f

* write enable on, and the precharge on as in a write cycle
vwe wein 0 {vdd}
xbwe we wein vdd vss sg13g2_buf_4
vpre pren 0 0
xbpre pre_n pren vdd vss sg13g2_buf_4

* data: column 0 writes 0 over 1, then 1 over 0; the others get the data they hold
vd0 din0 0 pwl(0 0 {t3+edge+0.4u} 0 {t3+edge+0.4u+2n} {vdd})
xbd0 d0 din0 vdd vss sg13g2_buf_1
vdodd dinodd 0 {vdd}
xbdodd dodd dinodd vdd vss sg13g2_buf_4
vdeven dineven 0 0
xbdeven deven dineven vdd vss sg13g2_buf_4

xs0 d0 wl we pre_n vddc vdd vss slice
xs1 dodd wl we pre_n vddc vdd vss slice
xs2 deven wl we pre_n vddc vdd vss slice
xs3 dodd wl we pre_n vddc vdd vss slice
xs4 deven wl we pre_n vddc vdd vss slice
xs5 dodd wl we pre_n vddc vdd vss slice
xs6 deven wl we pre_n vddc vdd vss slice
xs7 dodd wl we pre_n vddc vdd vss slice
xs8 deven wl we pre_n vddc vdd vss slice
xs9 dodd wl we pre_n vddc vdd vss slice
xs10 deven wl we pre_n vddc vdd vss slice
xs11 dodd wl we pre_n vddc vdd vss slice
xs12 deven wl we pre_n vddc vdd vss slice
xs13 dodd wl we pre_n vddc vdd vss slice
xs14 deven wl we pre_n vddc vdd vss slice
xs15 dodd wl we pre_n vddc vdd vss slice

* stored word and bit lines at the start; without the bit lines the operating point needs gmin stepping
.ic v(xs0.xcell.q)={vdd} v(xs0.xcell.qb)=0 v(xs0.bl)=0 v(xs0.blb)={vdd}
.ic v(xs1.xcell.q)={vdd} v(xs1.xcell.qb)=0 v(xs1.bl)={vdd} v(xs1.blb)=0
.ic v(xs2.xcell.q)=0 v(xs2.xcell.qb)={vdd} v(xs2.bl)=0 v(xs2.blb)={vdd}
.ic v(xs3.xcell.q)={vdd} v(xs3.xcell.qb)=0 v(xs3.bl)={vdd} v(xs3.blb)=0
.ic v(xs4.xcell.q)=0 v(xs4.xcell.qb)={vdd} v(xs4.bl)=0 v(xs4.blb)={vdd}
.ic v(xs5.xcell.q)={vdd} v(xs5.xcell.qb)=0 v(xs5.bl)={vdd} v(xs5.blb)=0
.ic v(xs6.xcell.q)=0 v(xs6.xcell.qb)={vdd} v(xs6.bl)=0 v(xs6.blb)={vdd}
.ic v(xs7.xcell.q)={vdd} v(xs7.xcell.qb)=0 v(xs7.bl)={vdd} v(xs7.blb)=0
.ic v(xs8.xcell.q)=0 v(xs8.xcell.qb)={vdd} v(xs8.bl)=0 v(xs8.blb)={vdd}
.ic v(xs9.xcell.q)={vdd} v(xs9.xcell.qb)=0 v(xs9.bl)={vdd} v(xs9.blb)=0
.ic v(xs10.xcell.q)=0 v(xs10.xcell.qb)={vdd} v(xs10.bl)=0 v(xs10.blb)={vdd}
.ic v(xs11.xcell.q)={vdd} v(xs11.xcell.qb)=0 v(xs11.bl)={vdd} v(xs11.blb)=0
.ic v(xs12.xcell.q)=0 v(xs12.xcell.qb)={vdd} v(xs12.bl)=0 v(xs12.blb)={vdd}
.ic v(xs13.xcell.q)={vdd} v(xs13.xcell.qb)=0 v(xs13.bl)={vdd} v(xs13.blb)=0
.ic v(xs14.xcell.q)=0 v(xs14.xcell.qb)={vdd} v(xs14.bl)=0 v(xs14.blb)={vdd}
.ic v(xs15.xcell.q)={vdd} v(xs15.xcell.qb)=0 v(xs15.bl)={vdd} v(xs15.blb)=0

* Gear stopped at a flip or a WL edge in about 1 run in 170, each time at a
* different sample, and trapezoidal steps in 1 run in 100 at tt. Trapezoidal
* steps of at most 50 ns with 1 pS from each node to ground still stopped once in
* 500 runs, on a WL fall at ss_cold; 20 ns steps passed that run. The margin moves
* by under 5 mV between these settings.
.option method=trap rshunt=1e12
.tran 250n {tend} 0 20n
.save v(wl) v(xs0.xcell.q) v(xs0.xcell.qb)

* WL at each flip of column 0
.meas tran wl_flip_zero find v(wl) when v(xs0.xcell.q)=v(xs0.xcell.qb) fall=1 from=0 to={t3}
.meas tran wl_flip_one find v(wl) when v(xs0.xcell.q)=v(xs0.xcell.qb) rise=1 from={t3} to={tend}
.meas tran margin_zero_mv param='1000*vdd-1000*wl_flip_zero'
.meas tran margin_one_mv param='1000*vdd-1000*wl_flip_one'
.meas tran margin_mv param='min(margin_zero_mv,margin_one_mv)'

.control
set num_threads=1
.endc
.end
