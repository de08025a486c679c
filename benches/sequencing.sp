* sequencing: supply orders, VDD loss, a sag at the lockout threshold and an EN pulse
.include ../circuits/jr_analog.sp
.param vdd=1.2 vddh=3.3

* Prints the peak |V_GS| and |V_GD| over both runs of each class of thin-oxide devices
* (vgs_CLASS_max_v, vgd_CLASS_max_v) and the largest of them (oxide_max_v, against
* 1.65 V), the lockout's thresholds from a slow sweep (uvlo_fall_v, uvlo_rise_v), and
* VREF's and VREFN's recovery to within 0.59 mV of their enabled values after each event
* that ends with the buffer enabled (recovery_*_ns and recovery_*_n_ns, and their largest
* over the supply events, recovery_max_ns and recovery_max_n_ns).
* Terminal voltages come from node voltages.

* Loads and source impedances as in the startup bench, trim code 128. The logic inputs
* (EN, TRIM_Q7, TRIMN_Q7) come from VDD logic, so they follow VDD; enc switches EN off. The rails
* and enc are rewritten by alter for each run below.
vdd vdd 0 pwl(0 {vdd} 1 {vdd})
vddh vddh 0 pwl(0 {vddh} 1 {vddh})
vbg vbg0 0 1.2
rbg vbg0 vbg 1k
venc enc 0 pwl(0 1 1 1)
ben en0 0 v=v(vdd)*v(enc)
ren en0 en 1k
bq7 q70 0 v=v(vdd)
rq7 q70 q7 1k
rq6 q6 0 1k
rq5 q5 0 1k
rq4 q4 0 1k
rq3 q3 0 1k
rq2 q2 0 1k
rq1 q1 0 1k
rq0 q0 0 1k
bqn7 qn70 0 v=v(vdd)
rqn7 qn70 qn7 1k
rqn6 qn6 0 1k
rqn5 qn5 0 1k
rqn4 qn4 0 1k
rqn3 qn3 0 1k
rqn2 qn2 0 1k
rqn1 qn1 0 1k
rqn0 qn0 0 1k
rs0 0 ts0 1k
rs1 0 ts1 1k
rs2 0 ts2 1k
ratest atest 0 10meg
catest atest 0 20p

xdut vdd vddh 0 vbg en q0 q1 q2 q3 q4 q5 q6 q7 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 ts0 ts1 ts2 vref vrefn
+ atest jr_analog

* MDAC switches closed on the 2 pF loads
xwire vref 0 cparasitic c=0.5p
xsw top 0 vref vdd sg13_lv_pmos w=160u l=0.13u ng=32
xcs top 0 cap_cmim w=36.5u l=36.5u
xwiren vrefn 0 cparasitic c=0.5p
xswn topn vdd vrefn 0 sg13_lv_nmos w=35u l=0.13u ng=7
xcsn topn 0 cap_cmim w=36.5u l=36.5u

* inner nets of jr_core go by their extracted names (xrep_qx for xrep.qx), because every
* bench simulates the drawn core; a --schematic run of this deck cannot find them
.control
save en q0 q1 q2 q3 q4 q5 q6 q7 ts0 ts1 vdd vddh vref xdut.enbh xdut.gn xdut.irep xdut.uvok xdut.vr xdut.xamp.enb xdut.xamp.enl xdut.xcore.gnf xdut.xcore.gp xdut.xcore.gpf xdut.xcore.xout_sd xdut.xcore.xrep_qx xdut.xcore.xrep_vs xdut.xdac.low xdut.xdac.out xdut.xdac.p0 xdut.xdac.p1 xdut.xdac.p2 xdut.xdac.p3 xdut.xdac.p4 xdut.xdac.q1 xdut.xdac.q2 xdut.xdac.q3 xdut.xdac.q4 xdut.xdac.q5 xdut.xdac.q5n xdut.xdac.q6 xdut.xdac.q7 xdut.xmux.eref xdut.xmux.esns xdut.xmux.evr xdut.xmux.t0b xdut.xmux.t1b qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 ts2 vrefn xdut.gnn xdut.vrn xdut.irepn xdut.xcoren.gnnf xdut.xcoren.gsf xdut.xcoren.gsf xdut.xcoren.xrep.vs xdut.xcoren.xout.sd xdut.xdacn.p0 xdut.xdacn.p1 xdut.xdacn.p2 xdut.xdacn.p3 xdut.xdacn.p4 xdut.xdacn.q1 xdut.xdacn.q2 xdut.xdacn.q3 xdut.xdacn.q4 xdut.xdacn.q5 xdut.xdacn.q5n xdut.xdacn.q6 xdut.xdacn.q7 xdut.xmux.t2b xdut.xmux.erefn xdut.xmux.evrn xdut.xmux.esnsn

* results, in the const plot so that they outlive each analysis
let vgs_out_n = 0
let vgd_out_n = 0
let vgs_out_p = 0
let vgd_out_p = 0
let vgs_sense = 0
let vgd_sense = 0
let vgs_rep_n = 0
let vgd_rep_n = 0
let vgs_rep_p = 0
let vgd_rep_p = 0
let vgs_gp = 0
let vgd_gp = 0
let vgs_vcas = 0
let vgd_vcas = 0
let vgs_dac = 0
let vgd_dac = 0
let vgs_logic = 0
let vgd_logic = 0
let vgs_out_nn = 0
let vgd_out_nn = 0
let vgs_sink = 0
let vgd_sink = 0
let vgs_sense_n = 0
let vgd_sense_n = 0
let vgs_rep_nn = 0
let vgd_rep_nn = 0
let vgs_rep_sink = 0
let vgd_rep_sink = 0
let vgs_sink_bias = 0
let vgd_sink_bias = 0
let oxide_max = 0
let target_n = 0
let rec_n = 0
let rec_powerup_vddh_first_n = 0
let rec_vdd_loss_n = 0
let rec_en_pulse_n = 0
let rec_sweep_n = 0
let rec_powerup_vdd_first_n = 0
let rec_sag_n = 0
let target = 0
let half = 0
let uvlo_fall_v = 0
let uvlo_rise_v = 0
let rec = 0
let rec_powerup_vddh_first = 0
let rec_vdd_loss = 0
let rec_en_pulse = 0
let rec_sweep = 0
let rec_powerup_vdd_first = 0
let rec_sag = 0
let sag_locked = 0
let unsettled = 1e6
let tend = 0
let eend = 0

* the enabled VREF at code 128, the target of every recovery
op
let target = v(vref)
let target_n = v(vrefn)
let vsupply = v(vdd)
set supply = "$&vsupply"
let vhigh = v(vddh)
set high = "$&vhigh"
let half = vhigh/2

* Run 1, from discharged nodes: VDDH first (0 to 2 us), VDD and EN at 10 to 12 us.
* 32 us: VDD to 0 V in 3 us, held 5 us, back in 3 us, VDDH held. 63 us: EN low for
* 200 ns. 68 us: VDD to 1.0 V, down to 0.85 V and back to 1.0 V at 15 mV/us for the
* lockout's two thresholds, then back to its corner value at 90 us. Each supply event
* has 20 us to recover and the EN pulse 4.8 us. Steps of up to 10 ns read within 6 ns of
* 5 ns steps (doc/design_notes.rst); 20 ns steps stopped at the lockout's trip on jr_top.
alter @vddh[pwl] = [ 0 0 2u $high 1 $high ]
alter @vdd[pwl] = [ 0 0 10u 0 12u $supply 32u $supply 35u 0 40u 0 43u $supply 68u $supply 69u 1.0 79u 0.85 89u 1.0 90u $supply 1 $supply ]
alter @venc[pwl] = [ 0 1 63u 1 63.001u 0 63.2u 0 63.201u 1 1 1 ]
tran 10n 110u uic
set run1 = $curplot
meas tran fall_at find v(vdd) when v(xdut.uvok)=$&half fall=1 from=68u to=90u
meas tran rise_at find v(vdd) when v(xdut.uvok)=$&half rise=1 from=79u to=90u
let uvlo_fall_v = fall_at
let uvlo_rise_v = rise_at

* recovery: from the end of each event to the last time VREF is outside 0.59 mV of the
* target. An event still outside when its window closes reads 1 ms, which fails every
* recovery row, however long the window.
let err = abs(v(vref) - target)
let errn = abs(v(vrefn) - target_n)
let t0 = 12u
let t1 = 32u
let outside = (err gt 0.59m) * (time ge t0) * (time le t1)
let tlast = vecmax(outside*time)
let tend = t1 - 10n
meas tran eend find err at=$&tend
let rec = 0
if tlast > t0
 let rec = (tlast - t0)*1e9
end
if eend > 0.59m
 let rec = unsettled
end
let rec_powerup_vddh_first = rec
let t0 = 12u
let t1 = 32u
let outside = (errn gt 0.59m) * (time ge t0) * (time le t1)
let tlast = vecmax(outside*time)
let tend = t1 - 10n
meas tran eend find errn at=$&tend
let rec = 0
if tlast > t0
 let rec = (tlast - t0)*1e9
end
if eend > 0.59m
 let rec = unsettled
end
let rec_powerup_vddh_first_n = rec
let t0 = 43u
let t1 = 63u
let outside = (err gt 0.59m) * (time ge t0) * (time le t1)
let tlast = vecmax(outside*time)
let tend = t1 - 10n
meas tran eend find err at=$&tend
let rec = 0
if tlast > t0
 let rec = (tlast - t0)*1e9
end
if eend > 0.59m
 let rec = unsettled
end
let rec_vdd_loss = rec
let t0 = 43u
let t1 = 63u
let outside = (errn gt 0.59m) * (time ge t0) * (time le t1)
let tlast = vecmax(outside*time)
let tend = t1 - 10n
meas tran eend find errn at=$&tend
let rec = 0
if tlast > t0
 let rec = (tlast - t0)*1e9
end
if eend > 0.59m
 let rec = unsettled
end
let rec_vdd_loss_n = rec
let t0 = 63.201u
let t1 = 68u
let outside = (err gt 0.59m) * (time ge t0) * (time le t1)
let tlast = vecmax(outside*time)
let tend = t1 - 10n
meas tran eend find err at=$&tend
let rec = 0
if tlast > t0
 let rec = (tlast - t0)*1e9
end
if eend > 0.59m
 let rec = unsettled
end
let rec_en_pulse = rec
let t0 = 63.201u
let t1 = 68u
let outside = (errn gt 0.59m) * (time ge t0) * (time le t1)
let tlast = vecmax(outside*time)
let tend = t1 - 10n
meas tran eend find errn at=$&tend
let rec = 0
if tlast > t0
 let rec = (tlast - t0)*1e9
end
if eend > 0.59m
 let rec = unsettled
end
let rec_en_pulse_n = rec
let t0 = 90u
let t1 = 110u
let outside = (err gt 0.59m) * (time ge t0) * (time le t1)
let tlast = vecmax(outside*time)
let tend = t1 - 10n
meas tran eend find err at=$&tend
let rec = 0
if tlast > t0
 let rec = (tlast - t0)*1e9
end
if eend > 0.59m
 let rec = unsettled
end
let rec_sweep = rec
let t0 = 90u
let t1 = 110u
let outside = (errn gt 0.59m) * (time ge t0) * (time le t1)
let tlast = vecmax(outside*time)
let tend = t1 - 10n
meas tran eend find errn at=$&tend
let rec = 0
if tlast > t0
 let rec = (tlast - t0)*1e9
end
if eend > 0.59m
 let rec = unsettled
end
let rec_sweep_n = rec

* Run 2, from discharged nodes: VDD and EN first (0 to 2 us), VDDH at 10 to 12 us.
* 32 us: VDD sags in 2 us to the falling threshold that run 1 found, is held there
* 10 us and comes back in 2 us.
let vsag = uvlo_fall_v
set sag = "$&vsag"
alter @vddh[pwl] = [ 0 0 10u 0 12u $high 1 $high ]
alter @vdd[pwl] = [ 0 0 2u $supply 32u $supply 34u $sag 44u $sag 46u $supply 1 $supply ]
alter @venc[pwl] = [ 0 1 1 1 ]
tran 10n 66u uic
set run2 = $curplot
meas tran ok_sag find v(xdut.uvok) at=43.9u
if ok_sag < half
  let sag_locked = 1
end
let err = abs(v(vref) - target)
let errn = abs(v(vrefn) - target_n)
let t0 = 12u
let t1 = 32u
let outside = (err gt 0.59m) * (time ge t0) * (time le t1)
let tlast = vecmax(outside*time)
let tend = t1 - 10n
meas tran eend find err at=$&tend
let rec = 0
if tlast > t0
 let rec = (tlast - t0)*1e9
end
if eend > 0.59m
 let rec = unsettled
end
let rec_powerup_vdd_first = rec
let t0 = 12u
let t1 = 32u
let outside = (errn gt 0.59m) * (time ge t0) * (time le t1)
let tlast = vecmax(outside*time)
let tend = t1 - 10n
meas tran eend find errn at=$&tend
let rec = 0
if tlast > t0
 let rec = (tlast - t0)*1e9
end
if eend > 0.59m
 let rec = unsettled
end
let rec_powerup_vdd_first_n = rec
let t0 = 46u
let t1 = 66u
let outside = (err gt 0.59m) * (time ge t0) * (time le t1)
let tlast = vecmax(outside*time)
let tend = t1 - 10n
meas tran eend find err at=$&tend
let rec = 0
if tlast > t0
 let rec = (tlast - t0)*1e9
end
if eend > 0.59m
 let rec = unsettled
end
let rec_sag = rec
let t0 = 46u
let t1 = 66u
let outside = (errn gt 0.59m) * (time ge t0) * (time le t1)
let tlast = vecmax(outside*time)
let tend = t1 - 10n
meas tran eend find errn at=$&tend
let rec = 0
if tlast > t0
 let rec = (tlast - t0)*1e9
end
if eend > 0.59m
 let rec = unsettled
end
let rec_sag_n = rec

* peak |V_GS| and |V_GD| of every thin-oxide device of jr_analog over both runs, from node
* voltages; all sg13_lv devices are in the classes below
foreach run $run1 $run2
 setplot $run
 * output NMOS, ten units (D VDD, G GNF, S VREF)
 let x = vecmax(abs(v(xdut.xcore.gnf) - v(vref)))
 if x > vgs_out_n
  let vgs_out_n = x
 end
 let x = vecmax(abs(v(xdut.xcore.gnf) - v(vdd)))
 if x > vgd_out_n
  let vgd_out_n = x
 end
 * output PMOS, ten units (D VSS, G GPF, S VREF)
 let x = vecmax(abs(v(xdut.xcore.gpf) - v(vref)))
 if x > vgs_out_p
  let vgs_out_p = x
 end
 let x = vecmax(abs(v(xdut.xcore.gpf)))
 if x > vgd_out_p
  let vgd_out_p = x
 end
 * sense copy xsn (D sd, G GNF, S VREF)
 let x = vecmax(abs(v(xdut.xcore.gnf) - v(vref)))
 if x > vgs_sense
  let vgs_sense = x
 end
 let x = vecmax(abs(v(xdut.xcore.gnf) - v(xdut.xcore.xout_sd)))
 if x > vgd_sense
  let vgd_sense = x
 end
 * replica NMOS xrn (D VDD, G GN, S VR)
 let x = vecmax(abs(v(xdut.gn) - v(xdut.vr)))
 if x > vgs_rep_n
  let vgs_rep_n = x
 end
 let x = vecmax(abs(v(xdut.gn) - v(vdd)))
 if x > vgd_rep_n
  let vgd_rep_n = x
 end
 * replica PMOS xrp (D VSS, G GP, S VR)
 let x = vecmax(abs(v(xdut.xcore.gp) - v(xdut.vr)))
 if x > vgs_rep_p
  let vgs_rep_p = x
 end
 let x = vecmax(abs(v(xdut.xcore.gp)))
 if x > vgd_rep_p
  let vgd_rep_p = x
 end
 * GP branch xqn (D VDD, G GN, S qx), xqp (diode GP, S qx), xqs (D GP, G IREP), xqd (diode IREP)
 let x = vecmax(abs(v(xdut.gn) - v(xdut.xcore.xrep_qx)))
 if x > vgs_gp
  let vgs_gp = x
 end
 let x = vecmax(abs(v(xdut.xcore.gp) - v(xdut.xcore.xrep_qx)))
 if x > vgs_gp
  let vgs_gp = x
 end
 let x = vecmax(abs(v(xdut.irep)))
 if x > vgs_gp
  let vgs_gp = x
 end
 let x = vecmax(abs(v(xdut.gn) - v(vdd)))
 if x > vgd_gp
  let vgd_gp = x
 end
 let x = vecmax(abs(v(xdut.irep) - v(xdut.xcore.gp)))
 if x > vgd_gp
  let vgd_gp = x
 end
 * sense cascode bias xvs (D vs, G IREP, S VSS)
 let x = vecmax(abs(v(xdut.irep)))
 if x > vgs_vcas
  let vgs_vcas = x
 end
 let x = vecmax(abs(v(xdut.irep) - v(xdut.xcore.xrep_vs)))
 if x > vgd_vcas
  let vgd_vcas = x
 end
 * DAC sink xnd (diode low), xno (D out, G low)
 let x = vecmax(abs(v(xdut.xdac.low)))
 if x > vgs_dac
  let vgs_dac = x
 end
 let x = vecmax(abs(v(xdut.xdac.low) - v(xdut.xdac.out)))
 if x > vgd_dac
  let vgd_dac = x
 end
 * standard cells on VDD (EN buffer, DAC decoder, mux decoder): inputs against both rails and against the output
 let x = vecmax(abs(v(en)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(en) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(xdut.xamp.enb)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(xdut.xamp.enb) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(q7)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(q7) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(q6)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(q6) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(q5)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(q5) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(xdut.xdac.q5n)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(xdut.xdac.q5n) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(q4)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(q4) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(q3)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(q3) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(q2)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(q2) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(q1)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(q1) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(q0)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(q0) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(ts0)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(ts0) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(ts1)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(ts1) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(xdut.xmux.t0b)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(xdut.xmux.t0b) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(xdut.xmux.t1b)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(xdut.xmux.t1b) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(en) - v(xdut.xamp.enb)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(xdut.xamp.enb) - v(xdut.xamp.enl)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q7) - v(xdut.xdac.q1)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q6) - v(xdut.xdac.q1)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q5) - v(xdut.xdac.q1)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q7) - v(xdut.xdac.q2)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q6) - v(xdut.xdac.q2)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q6) - v(xdut.xdac.q3)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q5) - v(xdut.xdac.q3)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q7) - v(xdut.xdac.q3)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q7) - v(xdut.xdac.q4)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q6) - v(xdut.xdac.q5n)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q5) - v(xdut.xdac.q5n)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q7) - v(xdut.xdac.q5n)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(xdut.xdac.q5n) - v(xdut.xdac.q5)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q7) - v(xdut.xdac.q6)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q6) - v(xdut.xdac.q6)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q7) - v(xdut.xdac.q7)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q6) - v(xdut.xdac.q7)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q5) - v(xdut.xdac.q7)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q4) - v(xdut.xdac.p4)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q3) - v(xdut.xdac.p3)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q2) - v(xdut.xdac.p2)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q1) - v(xdut.xdac.p1)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(q0) - v(xdut.xdac.p0)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(ts0) - v(xdut.xmux.t0b)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(ts1) - v(xdut.xmux.t1b)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(xdut.xmux.t0b) - v(xdut.xmux.eref)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(ts1) - v(xdut.xmux.eref)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(ts0) - v(xdut.xmux.evr)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(xdut.xmux.t1b) - v(xdut.xmux.evr)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(ts0) - v(xdut.xmux.esns)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(ts1) - v(xdut.xmux.esns)))
 if x > vgd_logic
  let vgd_logic = x
 end
 * N-side output follower, ten units (D VDD, G GNNF, S VREFN)
 let x = vecmax(abs(v(xdut.xcoren.gnnf) - v(vrefn)))
 if x > vgs_out_nn
  let vgs_out_nn = x
 end
 let x = vecmax(abs(v(xdut.xcoren.gnnf) - v(vdd)))
 if x > vgd_out_nn
  let vgd_out_nn = x
 end
 * N-side sink, ten units (D VREFN, G GSF, S VSS)
 let x = vecmax(abs(v(xdut.xcoren.gsf)))
 if x > vgs_sink
  let vgs_sink = x
 end
 let x = vecmax(abs(v(xdut.xcoren.gsf) - v(vrefn)))
 if x > vgd_sink
  let vgd_sink = x
 end
 * N-side sense copy (D sd, G GNNF, S VREFN)
 let x = vecmax(abs(v(xdut.xcoren.gnnf) - v(vrefn)))
 if x > vgs_sense_n
  let vgs_sense_n = x
 end
 let x = vecmax(abs(v(xdut.xcoren.gnnf) - v(xdut.xcoren.xout.sd)))
 if x > vgd_sense_n
  let vgd_sense_n = x
 end
 * N-side replica follower (D VDD, G GNNF, S VRN)
 let x = vecmax(abs(v(xdut.xcoren.gnnf) - v(xdut.vrn)))
 if x > vgs_rep_nn
  let vgs_rep_nn = x
 end
 let x = vecmax(abs(v(xdut.xcoren.gnnf) - v(vdd)))
 if x > vgd_rep_nn
  let vgd_rep_nn = x
 end
 * N-side replica sink (D VRN, G GSF, S VSS)
 let x = vecmax(abs(v(xdut.xcoren.gsf)))
 if x > vgs_rep_sink
  let vgs_rep_sink = x
 end
 let x = vecmax(abs(v(xdut.xcoren.gsf) - v(xdut.vrn)))
 if x > vgd_rep_sink
  let vgd_rep_sink = x
 end
 * sink bias diode and sense cascode bias xvs (G IREPN, D IREPN or vs, S VSS)
 let x = vecmax(abs(v(xdut.irepn)))
 if x > vgs_sink_bias
  let vgs_sink_bias = x
 end
 let x = vecmax(abs(v(xdut.irepn) - v(xdut.xcoren.xrep.vs)))
 if x > vgd_sink_bias
  let vgd_sink_bias = x
 end
 * N-side logic: TRIMN_Q and TSEL2 pins and their decoders
 let x = vecmax(abs(v(qn0)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(qn0) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(qn1)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(qn1) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(qn2)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(qn2) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(qn3)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(qn3) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(qn4)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(qn4) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(qn5)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(qn5) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(qn6)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(qn6) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(qn7)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(qn7) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(ts2)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(ts2) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(xdut.xmux.t2b)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(xdut.xmux.t2b) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(xdut.xdacn.q5n)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(xdut.xdacn.q5n) - v(vdd)))
 if x > vgs_logic
  let vgs_logic = x
 end
 let x = vecmax(abs(v(qn7) - v(xdut.xdacn.q1)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn6) - v(xdut.xdacn.q1)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn5) - v(xdut.xdacn.q1)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn7) - v(xdut.xdacn.q2)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn6) - v(xdut.xdacn.q2)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn6) - v(xdut.xdacn.q3)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn5) - v(xdut.xdacn.q3)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn7) - v(xdut.xdacn.q3)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn7) - v(xdut.xdacn.q4)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn6) - v(xdut.xdacn.q5n)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn5) - v(xdut.xdacn.q5n)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn7) - v(xdut.xdacn.q5n)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(xdut.xdacn.q5n) - v(xdut.xdacn.q5)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn7) - v(xdut.xdacn.q6)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn6) - v(xdut.xdacn.q6)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn7) - v(xdut.xdacn.q7)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn6) - v(xdut.xdacn.q7)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn5) - v(xdut.xdacn.q7)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn4) - v(xdut.xdacn.p4)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn3) - v(xdut.xdacn.p3)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn2) - v(xdut.xdacn.p2)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn1) - v(xdut.xdacn.p1)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(qn0) - v(xdut.xdacn.p0)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(ts2) - v(xdut.xmux.t2b)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(ts0) - v(xdut.xmux.erefn)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(xdut.xmux.t1b) - v(xdut.xmux.erefn)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(ts2) - v(xdut.xmux.erefn)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(xdut.xmux.t0b) - v(xdut.xmux.evrn)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(ts1) - v(xdut.xmux.evrn)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(ts2) - v(xdut.xmux.evrn)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(ts0) - v(xdut.xmux.esnsn)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(ts1) - v(xdut.xmux.esnsn)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(ts2) - v(xdut.xmux.esnsn)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(ts2) - v(xdut.xmux.eref)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(ts2) - v(xdut.xmux.evr)))
 if x > vgd_logic
  let vgd_logic = x
 end
 let x = vecmax(abs(v(xdut.xmux.t2b) - v(xdut.xmux.esns)))
 if x > vgd_logic
  let vgd_logic = x
 end
end
setplot const
if vgs_out_n > oxide_max
 let oxide_max = vgs_out_n
end
if vgd_out_n > oxide_max
 let oxide_max = vgd_out_n
end
if vgs_out_p > oxide_max
 let oxide_max = vgs_out_p
end
if vgd_out_p > oxide_max
 let oxide_max = vgd_out_p
end
if vgs_sense > oxide_max
 let oxide_max = vgs_sense
end
if vgd_sense > oxide_max
 let oxide_max = vgd_sense
end
if vgs_rep_n > oxide_max
 let oxide_max = vgs_rep_n
end
if vgd_rep_n > oxide_max
 let oxide_max = vgd_rep_n
end
if vgs_rep_p > oxide_max
 let oxide_max = vgs_rep_p
end
if vgd_rep_p > oxide_max
 let oxide_max = vgd_rep_p
end
if vgs_gp > oxide_max
 let oxide_max = vgs_gp
end
if vgd_gp > oxide_max
 let oxide_max = vgd_gp
end
if vgs_vcas > oxide_max
 let oxide_max = vgs_vcas
end
if vgd_vcas > oxide_max
 let oxide_max = vgd_vcas
end
if vgs_dac > oxide_max
 let oxide_max = vgs_dac
end
if vgd_dac > oxide_max
 let oxide_max = vgd_dac
end
if vgs_logic > oxide_max
 let oxide_max = vgs_logic
end
if vgd_logic > oxide_max
 let oxide_max = vgd_logic
end

if vgs_out_nn > oxide_max
 let oxide_max = vgs_out_nn
end
if vgd_out_nn > oxide_max
 let oxide_max = vgd_out_nn
end
if vgs_sink > oxide_max
 let oxide_max = vgs_sink
end
if vgd_sink > oxide_max
 let oxide_max = vgd_sink
end
if vgs_sense_n > oxide_max
 let oxide_max = vgs_sense_n
end
if vgd_sense_n > oxide_max
 let oxide_max = vgd_sense_n
end
if vgs_rep_nn > oxide_max
 let oxide_max = vgs_rep_nn
end
if vgd_rep_nn > oxide_max
 let oxide_max = vgd_rep_nn
end
if vgs_rep_sink > oxide_max
 let oxide_max = vgs_rep_sink
end
if vgd_rep_sink > oxide_max
 let oxide_max = vgd_rep_sink
end
if vgs_sink_bias > oxide_max
 let oxide_max = vgs_sink_bias
end
if vgd_sink_bias > oxide_max
 let oxide_max = vgd_sink_bias
end

echo "vgs_out_n_max_v = $&vgs_out_n"
echo "vgs_out_nn_max_v = $&vgs_out_nn"
echo "vgd_out_nn_max_v = $&vgd_out_nn"
echo "vgs_sink_max_v = $&vgs_sink"
echo "vgd_sink_max_v = $&vgd_sink"
echo "vgs_sense_n_max_v = $&vgs_sense_n"
echo "vgd_sense_n_max_v = $&vgd_sense_n"
echo "vgs_rep_nn_max_v = $&vgs_rep_nn"
echo "vgd_rep_nn_max_v = $&vgd_rep_nn"
echo "vgs_rep_sink_max_v = $&vgs_rep_sink"
echo "vgd_rep_sink_max_v = $&vgd_rep_sink"
echo "vgs_sink_bias_max_v = $&vgs_sink_bias"
echo "vgd_sink_bias_max_v = $&vgd_sink_bias"
echo "vgd_out_n_max_v = $&vgd_out_n"
echo "vgs_out_p_max_v = $&vgs_out_p"
echo "vgd_out_p_max_v = $&vgd_out_p"
echo "vgs_sense_max_v = $&vgs_sense"
echo "vgd_sense_max_v = $&vgd_sense"
echo "vgs_rep_n_max_v = $&vgs_rep_n"
echo "vgd_rep_n_max_v = $&vgd_rep_n"
echo "vgs_rep_p_max_v = $&vgs_rep_p"
echo "vgd_rep_p_max_v = $&vgd_rep_p"
echo "vgs_gp_max_v = $&vgs_gp"
echo "vgd_gp_max_v = $&vgd_gp"
echo "vgs_vcas_max_v = $&vgs_vcas"
echo "vgd_vcas_max_v = $&vgd_vcas"
echo "vgs_dac_max_v = $&vgs_dac"
echo "vgd_dac_max_v = $&vgd_dac"
echo "vgs_logic_max_v = $&vgs_logic"
echo "vgd_logic_max_v = $&vgd_logic"
echo "oxide_max_v = $&oxide_max"
echo "uvlo_fall_v = $&uvlo_fall_v"
echo "uvlo_rise_v = $&uvlo_rise_v"
let hyst = (uvlo_rise_v - uvlo_fall_v)*1e3
echo "uvlo_hyst_mv = $&hyst"
echo "sag_locked = $&sag_locked"
echo "recovery_powerup_vddh_first_ns = $&rec_powerup_vddh_first"
echo "recovery_powerup_vdd_first_ns = $&rec_powerup_vdd_first"
echo "recovery_vdd_loss_ns = $&rec_vdd_loss"
echo "recovery_en_pulse_ns = $&rec_en_pulse"
echo "recovery_sweep_ns = $&rec_sweep"
echo "recovery_sag_ns = $&rec_sag"
let recovery_max = rec_powerup_vddh_first
if rec_powerup_vdd_first > recovery_max
 let recovery_max = rec_powerup_vdd_first
end
if rec_vdd_loss > recovery_max
 let recovery_max = rec_vdd_loss
end
if rec_sweep > recovery_max
 let recovery_max = rec_sweep
end
if rec_sag > recovery_max
 let recovery_max = rec_sag
end
echo "recovery_max_ns = $&recovery_max"
echo "recovery_powerup_vddh_first_n_ns = $&rec_powerup_vddh_first_n"
echo "recovery_powerup_vdd_first_n_ns = $&rec_powerup_vdd_first_n"
echo "recovery_vdd_loss_n_ns = $&rec_vdd_loss_n"
echo "recovery_en_pulse_n_ns = $&rec_en_pulse_n"
echo "recovery_sweep_n_ns = $&rec_sweep_n"
echo "recovery_sag_n_ns = $&rec_sag_n"
let recovery_max_n = rec_powerup_vddh_first_n
if rec_powerup_vdd_first_n > recovery_max_n
 let recovery_max_n = rec_powerup_vdd_first_n
end
if rec_vdd_loss_n > recovery_max_n
 let recovery_max_n = rec_vdd_loss_n
end
if rec_sweep_n > recovery_max_n
 let recovery_max_n = rec_sweep_n
end
if rec_sag_n > recovery_max_n
 let recovery_max_n = rec_sag_n
end
echo "recovery_max_n_ns = $&recovery_max_n"
.endc
.end
