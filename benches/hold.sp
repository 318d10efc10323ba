kabrbl hold SNM, butterfly of one cell
.include ../build/netlist/kabrbl_cell.spice

* cell in hold: word lines low, bit lines and VDDC at VDD
vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 0
vrwl rwl 0 0
vrbl rbl 0 {vdd}
xcell wl rwl vdd vdd rbl vdd vdd vss kabrbl_cell

* One source forces Q or QB through 1 mOhm while the other node is parked behind
* 1 POhm (under 1 fA), so that both sweeps run on the same mismatch draw.
vforce force 0 0
rq force xcell.q 1e-3
rqb force xcell.qb 1e15
.dc vforce 0 {vdd} 0.0025

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcell.q) v(xcell.qb) v(vdd)

* sweep Q, read QB
run
wrdata hold_q.dat v(xcell.q) v(xcell.qb) v(vdd)

* sweep QB, read Q
alter rq 1e15
alter rqb 1e-3
run
wrdata hold_qb.dat v(xcell.qb) v(xcell.q) v(vdd)
.endc
.end
