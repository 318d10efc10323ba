* kabrbl write bench: one row written as the macro writes it, margin on WL by bisection (typed out by benches/gen_benches.py)
.include ../build/netlist/kabrbl_cell.spice
.include ../build/netlist/kabrbl_header.spice
.include ../build/netlist/kabrbl_col.spice
.include ../build/netlist/kabrbl_rowload.spice
.include sg13g2_stdcell.spice
.param trise=10e-9 tfall={trise+105e-9}

* Supplies; the search sets the WL driver's supply to VDD less dv
vsupply vdd 0 {vdd}
vwordline wl_high 0 {vdd}

* Clock through an input buffer, one write cycle with the shortest high phase
vclk clk_src 0 pwl(0 0 {trise} 0 {trise+1n} {vdd} {tfall} {vdd} {tfall+1n} 0)
xin_clk clk clk_src vdd 0 sg13g2_buf_1

* Control logic cells of the write path, as synthesised: clock buffer, WE register, the data
* registers on the data clock (typed at the end), and tile 0's write enable NAND2 and inverter.
* The data changed at the falling edge before.
xclock_buffer clk_buffered clk vdd 0 sg13g2_buf_4
xwrite_gate wlen_n clk vdd vdd 0 sg13g2_nand2_2
xwrite_driver wlen wlen_n vdd 0 sg13g2_inv_4
xreg_we we clk_buffered vdd vdd vdd 0 sg13g2_dfrbpq_1
xreg_d0 d0 data_clock din0 vdd vdd 0 sg13g2_dfrbpq_1
xreg_d1 d1 data_clock din1 vdd vdd 0 sg13g2_dfrbpq_1
vdin0 din0_src 0 {vdd*0}
vdin1 din1_src 0 {vdd*1}
xin_din0 din0 din0_src vdd 0 sg13g2_buf_1
xin_din1 din1 din1_src vdd 0 sg13g2_buf_1

* Gate load of the other 16 NAND2 gates on CLK: seven tiles' write and eight read enables, SCLK
xclk_load_p vdd clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u m=16
xclk_load_n clk_load_d clk clk_load_s 0 sg13_lv_nmos w=0.84u l=0.13u m=16

* The other loads on the data registers' clock, the first two stages of 14 data registers, and
* on clk_buffered, the nine latch gate inverters with their latches' first stage (kit sizes)
xregs_n1 regs_clkneg data_clock 0 0 sg13_lv_nmos w=0.74u l=0.13u m=14
xregs_p1 regs_clkneg data_clock vdd vdd sg13_lv_pmos w=1.12u l=0.13u m=14
xregs_n2 regs_clkpos regs_clkneg 0 0 sg13_lv_nmos w=0.74u l=0.13u m=14
xregs_p2 regs_clkpos regs_clkneg vdd vdd sg13_lv_pmos w=1.12u l=0.13u m=14
xlatches_n1 latches_gate clk_buffered 0 0 sg13_lv_nmos w=0.74u l=0.13u m=9
xlatches_p1 latches_gate clk_buffered vdd vdd sg13_lv_pmos w=1.12u l=0.13u m=9
xlatches_n2 latches_gate_b latches_gate 0 0 sg13_lv_nmos w=0.74u l=0.13u m=9
xlatches_p2 latches_gate_b latches_gate vdd vdd sg13_lv_pmos w=0.84u l=0.13u m=9

* Decoder slice, row 0: NAND3 (WLEN next to the output), a WL driver of the slice's sizes on
* a supply dv below VDD, and the row header on WL. The predecoded lines settled in the low phase.
xnand_p0 wlb wlen vdd vdd sg13_lv_pmos w=0.3u l=0.26u
xnand_p1 wlb vdd vdd vdd sg13_lv_pmos w=0.3u l=0.26u
xnand_p2 wlb vdd vdd vdd sg13_lv_pmos w=0.3u l=0.26u
xnand_n0 wlb wlen wlb_s1 0 sg13_lv_nmos w=0.6u l=0.18u
xnand_n1 wlb_s1 vdd wlb_s2 0 sg13_lv_nmos w=0.6u l=0.18u
xnand_n2 wlb_s2 vdd 0 0 sg13_lv_nmos w=0.6u l=0.18u
xdriver_p wl wlb wl_high wl_high sg13_lv_pmos w=1u l=0.26u
xdriver_n wl wlb 0 0 sg13_lv_nmos w=0.5u l=0.18u
xheader wl vddc vdd 0 kabrbl_header

* Gate load of the slice's other 15 NAND3 gates on WLEN, whose outputs stay high
xnand_load_p vdd wlen vdd vdd sg13_lv_pmos w=0.3u l=0.26u m=15
xnand_load_n vdd wlen wlen_load_s 0 sg13_lv_nmos w=0.6u l=0.18u m=15

* Row 0: cells 0 and 1 extracted, which carry their wire of WL and VDDC. The other 14 are
* written with the data that they hold, so they stand as one cell of 14-fold devices on
* their columns' bit lines, with their extracted 2.04 fF of WL and 1.29 fF of VDDC wire a cell.
xcell0 wl 0 bl0 blb0 rbl0 vddc vdd 0 kabrbl_cell
xcell1 wl 0 bl1 blb1 rbl1 vddc vdd 0 kabrbl_cell
xheld_pg_high others_high wl held_high 0 sg13_lv_nmos w=0.2u l=0.13u m=14
xheld_pg_low others_low wl held_low 0 sg13_lv_nmos w=0.2u l=0.13u m=14
xheld_pu_high held_high held_low vddc vdd sg13_lv_pmos w=0.15u l=1u m=14
xheld_pu_low held_low held_high vddc vdd sg13_lv_pmos w=0.15u l=1u m=14
xheld_pd_high held_high held_low 0 0 sg13_lv_nmos w=0.2u l=0.13u m=14
xheld_pd_low held_low held_high 0 0 sg13_lv_nmos w=0.2u l=0.13u m=14
xheld_wl wl 0 cparasitic C=28.6f
xheld_vddc vddc 0 cparasitic C=18.1f

* Column slices 0 and 1, with the wire of WE along 16 columns; the precharge is on through a write
xcol0 d0 we pre_n bl0 blb0 rbl0 vdd 0 kabrbl_col
xcol1 d1 we pre_n bl1 blb1 rbl1 vdd 0 kabrbl_col
xwire_we we 0 cparasitic C=23.9f

* The other 14 columns as one of 14-fold devices: the WE inverter and the driver stacks of
* a low and a high bit line, each with 127 rows' PG and the wire of 128 rows
xothers_pweb others_web we vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=14
xothers_nweb others_web we 0 0 sg13_lv_nmos w=0.3u l=0.13u m=14
xothers_low_en others_low we others_low_n 0 sg13_lv_nmos w=1u l=0.26u m=14
xothers_low others_low_n vdd 0 0 sg13_lv_nmos w=1u l=0.26u m=14
xothers_high_en others_high others_web others_high_p vdd sg13_lv_pmos w=1u l=0.13u m=14
xothers_high others_high_p 0 vdd vdd sg13_lv_pmos w=1u l=0.13u m=14
xothers_high_off_en others_high we others_high_n 0 sg13_lv_nmos w=1u l=0.26u m=14
xothers_high_off others_high_n 0 0 0 sg13_lv_nmos w=1u l=0.26u m=14
xothers_low_pg others_low 0 0 0 sg13_lv_nmos w=0.2u l=0.13u m=1778
xothers_high_pg others_high 0 0 0 sg13_lv_nmos w=0.2u l=0.13u m=1778
xothers_low_wire others_low 0 cparasitic C=1111f
xothers_high_wire others_high 0 cparasitic C=967.7f
vprecharge pre_src 0 0
xin_pre pre_n pre_src vdd 0 sg13g2_buf_4

* Columns 0 and 1 whole: the other 112 rows, and the tile's other 15 rows with their wire at
* the drawn array's extracted 0.62 fF (BL) and 0.54 fF (BLB) a row
xload0 bl0 blb0 rbl0 vdd 0 kabrbl_rowload
xtile_pgl0 bl0 0 0 0 sg13_lv_nmos w=0.2u l=0.13u m=15
xtile_pgr0 blb0 0 0 0 sg13_lv_nmos w=0.2u l=0.13u m=15
xtile_bl0 bl0 0 cparasitic C=9.3f
xtile_blb0 blb0 0 cparasitic C=8.1f
xload1 bl1 blb1 rbl1 vdd 0 kabrbl_rowload
xtile_pgl1 bl1 0 0 0 sg13_lv_nmos w=0.2u l=0.13u m=15
xtile_pgr1 blb1 0 0 0 sg13_lv_nmos w=0.2u l=0.13u m=15
xtile_bl1 bl1 0 cparasitic C=9.3f
xtile_blb1 blb1 0 cparasitic C=8.1f

* The data registers' clock: CLK through the gate and inverter of the control logic, which pass it
* in a write. Typed after every other device, so that each of those keeps the mismatch draw that
* it had before this gate was added.
xdata_gate data_clock_n clk vdd vdd 0 sg13g2_nand2_2
xdata_driver data_clock data_clock_n vdd 0 sg13g2_inv_4

* Start from the end of the low phase after a read: the cells hold the old data, the bit lines
* float where the last write left them, and every other node has settled
.ic v(clk)={vdd*0} v(clk_buffered)={vdd*0} v(data_clock_n)={vdd*1} v(data_clock)={vdd*0} v(wlen_n)={vdd*1} v(wlen)={vdd*0}
.ic v(wlb)={vdd*1} v(wl)={vdd*0} v(vddc)={vdd*1} v(pre_n)={vdd*0} v(others_low)={vdd*0} v(others_high)={vdd*1}
.ic v(others_web)={vdd*1} v(others_high_p)={vdd*1} v(held_high)={vdd*1} v(held_low)={vdd*0} v(regs_clkneg)={vdd*1} v(regs_clkpos)={vdd*0}
.ic v(latches_gate)={vdd*1} v(latches_gate_b)={vdd*0} v(xin_clk.net1)={vdd*1} v(xclock_buffer.net1)={vdd*1} v(xin_pre.net1)={vdd*1} v(we)={vdd*0}
.ic v(xreg_we.net5)={vdd*0} v(xreg_we.net3)={vdd*0} v(xreg_we.net12)={vdd*0} v(xreg_we.net2)={vdd*1} v(xreg_we.net1)={vdd*1} v(xreg_we.db)={vdd*0}
.ic v(xreg_we.net6)={vdd*0} v(xreg_we.net7)={vdd*0} v(xreg_we.net4)={vdd*1} v(xreg_we.clkneg)={vdd*1} v(xreg_we.clkpos)={vdd*0} v(d0)={vdd*1}
.ic v(xreg_d0.net5)={vdd*1} v(xreg_d0.net3)={vdd*1} v(xreg_d0.net12)={vdd*1} v(xreg_d0.net2)={vdd*0} v(xreg_d0.net1)={vdd*0} v(xreg_d0.db)={vdd*1}
.ic v(xreg_d0.net6)={vdd*1} v(xreg_d0.net7)={vdd*1} v(xreg_d0.net4)={vdd*0} v(xreg_d0.clkneg)={vdd*1} v(xreg_d0.clkpos)={vdd*0} v(d1)={vdd*0}
.ic v(xreg_d1.net5)={vdd*0} v(xreg_d1.net3)={vdd*0} v(xreg_d1.net12)={vdd*0} v(xreg_d1.net2)={vdd*1} v(xreg_d1.net1)={vdd*1} v(xreg_d1.db)={vdd*0}
.ic v(xreg_d1.net6)={vdd*0} v(xreg_d1.net7)={vdd*0} v(xreg_d1.net4)={vdd*1} v(xreg_d1.clkneg)={vdd*1} v(xreg_d1.clkpos)={vdd*0} v(din0)={vdd*0}
.ic v(xin_din0.net1)={vdd*1} v(rbl0)={vdd*1} v(bl0)={vdd*1} v(blb0)={vdd*0} v(xcell0.q)={vdd*1} v(xcell0.qb)={vdd*0}
.ic v(xcell0.a)={vdd*1} v(xcol0.web)={vdd*1} v(xcol0.db)={vdd*0} v(xcol0.bl_p)={vdd*1} v(xcol0.blb_p)={vdd*0} v(din1)={vdd*1}
.ic v(xin_din1.net1)={vdd*0} v(rbl1)={vdd*1} v(bl1)={vdd*0} v(blb1)={vdd*1} v(xcell1.q)={vdd*0} v(xcell1.qb)={vdd*1}
.ic v(xcell1.a)={vdd*1} v(xcol1.web)={vdd*1} v(xcol1.db)={vdd*1} v(xcol1.bl_p)={vdd*0} v(xcol1.blb_p)={vdd*1}

* reltol 1e-3, trtol 20 and vntol 0.1 mV take 40 % off each probe and leave the nominal margin
* within 1 mV at ss_cold. trtol 40 stopped 2 of the 500 runs at a CLK edge.
.option klu reltol=1e-3 trtol=20 vntol=1e-4
.save v(wl) v(vddc) v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb)
.csparam supply={vdd}
.csparam process={sg13g2_lv_nmos_dphibo}

.control
set num_threads=1

* Bisect dv to 1 mV: widen the step from the first probe until a write and a failure
* bracket the margin, then halve. A probe writes when, 50 ns after WL has fallen, both
* measured cells hold the new data with Q and QB more than VDD/2 apart, on a recovered VDDC.
* A WL that never reaches half its high level writes nothing. After the first probe each
* run stops 10 ns after the judging time, as long as the judging time fits. At a corner of
* the kit the search starts near the nominal margin.
let dv = 0.12
let step = 0.032
let celsius = $temp
if abs(process - 0.9915) lt 1e-3
  let dv = 0.135 + 0.055 * celsius / 70
  let step = 0.015
end
if abs(process - 1.207) lt 1e-3
  let dv = 0.053 + 0.063 * celsius / 70
  let step = 0.015
end
if abs(process - 0.8137) lt 1e-3
  let dv = 0.2 + 0.043 * celsius / 70
  let step = 0.015
end
if abs(process - 1.0993) lt 1e-3
  let dv = 0.099 + 0.054 * celsius / 70
  let step = 0.015
end
if abs(process - 0.9026) lt 1e-3
  let dv = 0.141 + 0.059 * celsius / 70
  let step = 0.015
end
let passed = 0
let failed = 0
let highest_pass = 0
let lowest_fail = 0
let probes = 0
let stop = 240n
while probes < 16
  let wl_high = supply - dv
  alter vwordline dc=$&wl_high
  tran 1n $&stop 0 5n uic
  let level = wl_high / 2
  let wl_fall = -1
  meas tran wl_fall when v(wl)=$&level fall=last > /dev/null
  let writes = 0
  if wl_fall gt 0
    let judge = wl_fall + 50n
    if judge gt 239n
      echo write: WL fell too late to judge the write
      quit 1
    end
    if judge gt stop - 1n
      let stop = 240n
      continue
    end
    if probes eq 0
      let stop = judge + 10n
    end
    let judged = vector(5)
    let state = -10
    meas tran state find v(xcell0.q) at=$&judge > /dev/null
    let judged[0] = state
    let state = -10
    meas tran state find v(xcell0.qb) at=$&judge > /dev/null
    let judged[1] = state
    let state = -10
    meas tran state find v(xcell1.q) at=$&judge > /dev/null
    let judged[2] = state
    let state = -10
    meas tran state find v(xcell1.qb) at=$&judge > /dev/null
    let judged[3] = state
    let state = -10
    meas tran state find v(vddc) at=$&judge > /dev/null
    let judged[4] = state
    if vecmin(judged) lt -5
      echo write: a node could not be measured at the judging time
      quit 1
    end
    let writes = (judged[0] - judged[1] lt -supply/2) and (judged[2] - judged[3] gt supply/2)
    let writes = writes and (judged[4] gt 0.9*supply)
  end
  let probes = probes + 1
  echo write: probe $&probes dv $&dv V writes $&writes
  if writes
    let highest_pass = dv
    let passed = 1
  else
    let lowest_fail = dv
    let failed = 1
  end
  if passed and failed
    if lowest_fail - highest_pass lt 0.0015
      break
    end
    let dv = (highest_pass + lowest_fail) / 2
  else
    if writes
      let dv = dv + step
    else
      let dv = dv - step
    end
    let step = 2 * step
    if dv lt -0.2 or dv gt supply
      break
    end
  end
end
if passed and failed
  if lowest_fail - highest_pass lt 0.0015
    let margin_mv = 1000 * highest_pass
    print margin_mv
  end
else
  echo write: no bracket of the margin within the probes
end
.endc
.end
