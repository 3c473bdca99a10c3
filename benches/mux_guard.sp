* mux_guard: cell bench of mux16's guard of a stopped output (make bare BENCH=mux_guard CORNER=...)
*
* The select starts on a tap with no edges (in0 held low, as a cell turned
* off) and the logic moves it, after a rise of clk_log, to a running tap
* (in1, 5 GHz, 40% high) with a new fine code (0 to 5).  The landing clock
* is a copy of the multiplexer's output, which does not move: without the
* guard neither code would ever land.  The guard (circuits/mux16.sp) sees a
* low phase of clk_log with no landing pulse (no rise of out) and forces the
* landing of both codes in the next low phase.  clk_log is the divider's period for 5 GHz (1.6 ns, eight
* input cycles), rising at 0.4 ns; the codes change at 0.45 ns; the low
* phase from 1.2 to 2.0 ns has no edge of out, so the landing is forced
* from 2.8 ns on.
* Printed: out_edges_before (rises of out before 2.8 ns: 0, the output
* stopped), t_first_rise_ns (out's first rise), out_rises_after (rises of
* out from 2.8 to 4.6 ns: about 9 at 5 GHz), fine_code_landed (the landed
* fine bits at 3.6 ns for n1's loads: 5), fine_landed (1 when the codes
* for both loaded nodes read 5), frc_after_ns
* (the last time after 2.8 ns that frc is high: the end of the forced low
* phase, about 3.6 ns; from the next low phase on the landing is its own
* edge's again), frc_late (frc high in 4.4 .. 4.6 ns: 0).
* A run that does not reach its end prints no figure.

* parameters
.param fin=5e9 tin={1/fin} hi=0.4 tedge=12p rsrc={100*rscale} tlog={8/fin}

* sources
Vdd vdd 0 {vdd}
Vdd_drv vdd_drv 0 {vdd}
Vss vss 0 0
* the running tap, from a source behind a real impedance through an
* inverter pair like a kit buffer (as a tap's edge); the stopped tap in0 and
* the unused inputs from a driver of a low level
Vtap tap_src 0 pulse(0 {vdd} 100p {tedge} {tedge} {hi*tin-tedge} {tin})
Rtap tap_src tap_in {rsrc}
* the logic's outputs, 10 ps edges, each through a driver: rst_n high from
* 5 ps; clk_log from 0.4 ns, period tlog; s0 and the fine bits f0, f2 rise
* at 0.45 ns (tap 0 to tap 1: Gray 0000 to 0001; fine code 0 to 5)
Vrst rst_src 0 pulse(0 {vdd} 5p 10p 10p 1 2)
Vclog clog_src 0 pulse(0 {vdd} 400p 10p 10p {tlog/2-10p} {tlog})
Vcode code_src 0 pulse(0 {vdd} 450p 10p 10p 1 2)
.subckt bench_drv in out vdd vss
Ni_p mid in vdd vdd pmos_lvt l=20n nfin=1
Ni_n mid in vss vss nmos_lvt l=20n nfin=1
No_p out mid vdd vdd pmos_lvt l=20n nfin=2
No_n out mid vss vss nmos_lvt l=20n nfin=2
Cw_mid mid vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends bench_drv
Xd_tap tap_in tap1 vdd_drv vss bench_drv
Xd_lo vss code_lo vdd_drv vss bench_drv
Xd_rst rst_src rst_n vdd_drv vss bench_drv
Xd_clog clog_src clk_log vdd_drv vss bench_drv
Xd_code code_src code_new vdd_drv vss bench_drv

* device under test
* mux16 is a level (mux16_land and mux16_path, with the leaf cells mux_sec and
* land_lat from the header): included here
.include circuits/mux16.sp
.include circuits/mux16_land.sp
.include circuits/mux16_path.sp
Xmux code_lo tap1 code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_new code_lo code_lo code_lo clk_log vss rst_n mo fen frc vdd vss mux16
Xfl code_new code_lo code_new code_lo fo_n1 fo_n2 fen frc vss fl0 fl1 fl2 fl3 flb0 flb1 flb2 flb3 vdd vss fine_land
Xfine mo fo fl0 fl1 fl2 fl3 flb0 flb1 flb2 flb3 fo_n1 fo_n2 vdd vss fine_line

* loads
* the fine output into an inverter 2/2 and a pulse generator, as fine line 1
* drives in the dll (set pulse generator and reset inverter)
Nld_p fo_b fo vdd vdd pmos_lvt l=20n nfin=2
Nld_n fo_b fo vss vss nmos_lvt l=20n nfin=2
Cw_fo_b fo_b vss {0.15f*wire_scale*cscale}
Xpg fo set_p vdd vss pulse_gen

* analysis
.option method=trap klu
.tran 2p 4.6n

* measures
.control
optran 1 1 1 2p 400p 200p
run
let vh = 0.5*@vdd[dc]
let tend = time[length(time)-1]
if tend < 4.59e-9
  echo mux_guard: the run did not reach its end
  quit 1
end
* rises of out before and after 2.8 ns, from the crossings of vdd/2
let n_before = 0
let n_after = 0
let t_first = -1
let v = v(mo)
let i = 1
while i < length(time)
  if v[i-1] < vh and v[i] >= vh
    if time[i] < 2.8e-9
      let n_before = n_before + 1
    else
      let n_after = n_after + 1
    end
    if t_first < 0
      let t_first = time[i]
    end
  end
  let i = i + 1
end
* the landed fine code at 3.6 ns and frc's level from 3.6 ns on
let fcode = 0
let i36 = 0
let ifrc = -1
let frc_late = 0
let vf = v(frc)
let i = 0
while i < length(time)
  if time[i] <= 3.6e-9
    let i36 = i
  end
  if time[i] > 2.8e-9 and vf[i] >= vh
    let ifrc = i
  end
  if time[i] >= 4.4e-9 and vf[i] >= vh
    let frc_late = 1
  end
  let i = i + 1
end
let q0 = v(fl0)
let q1 = v(fl1)
let q2 = v(fl2)
let q3 = v(fl3)
let qb0 = v(flb0)
let qb1 = v(flb1)
let qb2 = v(flb2)
let qb3 = v(flb3)
let fcode = 0
let fcode_b = 0
if q0[i36] > vh
  let fcode = fcode + 1
end
if q1[i36] > vh
  let fcode = fcode + 2
end
if q2[i36] > vh
  let fcode = fcode + 4
end
if q3[i36] > vh
  let fcode = fcode + 8
end
* the code for n2's loads, landed by the same decision
if qb0[i36] > vh
  let fcode_b = fcode_b + 1
end
if qb1[i36] > vh
  let fcode_b = fcode_b + 2
end
if qb2[i36] > vh
  let fcode_b = fcode_b + 4
end
if qb3[i36] > vh
  let fcode_b = fcode_b + 8
end
let fine_landed = 0
if fcode = 5 and fcode_b = 5
  let fine_landed = 1
end
let frc_after = -1
if ifrc >= 0
  let frc_after = time[ifrc]*1e9
end
let tfn = t_first*1e9
echo out_edges_before = $&n_before
echo t_first_rise_ns = $&tfn
echo out_rises_after = $&n_after
echo fine_code_landed = $&fcode
echo fine_landed = $&fine_landed
echo frc_after_ns = $&frc_after
echo frc_late = $&frc_late
echo mux_guard end
.endc
.end
