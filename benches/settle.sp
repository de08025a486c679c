* settle: jr_analog into the switched 2 pF MDAC loads of both sides
.include ../circuits/jr_analog.sp
.include mdac_load.sp
.include mdac_load_n.sp
.include settle_clocks.inc
.param vdd=1.2 vddh=3.3

* supplies and inputs through their source impedances
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vbg vbg0 0 1.2
rbg vbg0 vbg 1k
ven en0 0 {vdd}
ren en0 en 1k
* trim code on the DAC pins: 128 unless a run sets code (--at code=0,255)
.param code=128
vq7 q7s 0 {vdd*(floor(code/128)%2)}
rq7 q7s q7 1k
vq6 q6s 0 {vdd*(floor(code/64)%2)}
rq6 q6s q6 1k
vq5 q5s 0 {vdd*(floor(code/32)%2)}
rq5 q5s q5 1k
vq4 q4s 0 {vdd*(floor(code/16)%2)}
rq4 q4s q4 1k
vq3 q3s 0 {vdd*(floor(code/8)%2)}
rq3 q3s q3 1k
vq2 q2s 0 {vdd*(floor(code/4)%2)}
rq2 q2s q2 1k
vq1 q1s 0 {vdd*(floor(code/2)%2)}
rq1 q1s q1 1k
vq0 q0s 0 {vdd*(floor(code/1)%2)}
rq0 q0s q0 1k
* N-side code 128, TRIMN_Q7 high
vqn7 qn7s 0 {vdd}
rqn7 qn7s qn7 1k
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

* wiring to the MDAC switches, then the loads; the N-side's load is precharged to 0.5 V
* where the P-side's is, and to 0 V where the P-side's is at 1.1 V
xwire vref 0 cparasitic c=0.5p
xload vref ck ckn cknb ckp ckpb low high vdd 0 mdac_load
xwiren vrefn 0 cparasitic c=0.5p
xloadn vrefn ckb ckn cknb ckp ckpb lown vdd 0 mdac_load_n

* The breakpoints of vgrid (settle_clocks.inc) hold the step to 22 ps or less through
* each measured window, and elsewhere it may grow to 100 ps where a truncation error of
* trtol = 50 allows. At slow_hot this reads 3.4 ps (0.2 %) longer than a 20 ps limit over
* the whole run at the default trtol, with the same steady shifts, on 12128 time points
* against 27323 (doc/design_notes.rst).
.options trtol=50
.tran 20p 365n 0 100p

.control
save vref vdd xload.top xload.gate xdut.xcore.gnf q0 q1 q2 q3 q4 q5 q6 q7 vrefn xloadn.top xloadn.gate
run

* reference before the first event
meas tran vref0 find v(vref) at=0.9n
meas tran vsup find v(vdd) at=0.9n
let half = vsup/2
let err = abs(v(xload.top) - vref0)

* the trim code, read back from the DAC pins
let trim_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  meas tran qlevel find v(q$bit) at=0.9n
  if qlevel > half
    let trim_code = trim_code + weight
  end
  let weight = weight*2
end
echo "trim_code = $&trim_code"

* measured events, each with the switch closed 4 ns: alternating rise and fall, then the
* last two of 40 events from 0.5 V, then of 40 events from 1.1 V
compose starts values 17n 23n 185n 191n 353n 359n
compose events values 4 5 45 46 86 87
let times = starts*0
let offsets = starts*0
let ends = starts*0
let onsets = starts*0
let k = 0
while k < length(starts)
  let t0 = starts[k]
  let t1 = t0 + 4n
  let t9 = t1 - 20p
  meas tran vstart find v(xload.top) at=$&t0
  let offsets[k] = (vstart - vref0)*1e3
  let number = events[k]
  let offset = offsets[k]
  echo "start_offset_mv_$&number = $&offset"
  meas tran ton when v(xload.gate)=$&half fall=1 from=$&t0 to=$&t1
  let onsets[k] = ton
  meas tran eend find err at=$&t9
  meas tran vend find v(xload.top) at=$&t9
  let ends[k] = (vend - vref0)*1e3
  * the last crossing is searched only where there is one, since a failed meas voids the run
  if eend > 0.59m
    echo "event $&k not settled when the window closed, error $&eend V"
    let times[k] = t1 - ton
  else
    meas tran tlast when err=0.59m cross=last from=$&ton to=$&t1
    let times[k] = tlast - ton
  end
  let k = k + 1
end
let ns = times*1e9

* the same events on the N-side: 0.5 V precharges fall to VREFN and 0 V ones rise
meas tran vrefn0 find v(vrefn) at=0.9n
let errn = abs(v(xloadn.top) - vrefn0)
let times_n = starts*0
let offsets_n = starts*0
let ends_n = starts*0
let onsets_n = starts*0
let k = 0
while k < length(starts)
  let t0 = starts[k]
  let t1 = t0 + 4n
  let t9 = t1 - 20p
  meas tran vstart find v(xloadn.top) at=$&t0
  let offsets_n[k] = (vstart - vrefn0)*1e3
  let number = events[k]
  let offset = offsets_n[k]
  echo "start_offset_n_mv_$&number = $&offset"
  meas tran ton when v(xloadn.gate)=$&half rise=1 from=$&t0 to=$&t1
  let onsets_n[k] = ton
  meas tran eend find errn at=$&t9
  meas tran vend find v(xloadn.top) at=$&t9
  let ends_n[k] = (vend - vrefn0)*1e3
  if eend > 0.59m
    echo "N-side event $&k not settled when the window closed, error $&eend V"
    let times_n[k] = t1 - ton
  else
    meas tran tlast when errn=0.59m cross=last from=$&ton to=$&t1
    let times_n[k] = tlast - ton
  end
  let k = k + 1
end
let ns_n = times_n*1e9

* gate kick on the filtered nmos gate in the first rising event
meas tran gnf0 find v(xdut.xcore.gnf) at=16.95n
let kick = abs(v(xdut.xcore.gnf) - gnf0)
meas tran kickmax max kick from=17n to=19n
meas tran ton0 when v(xload.gate)=$&half fall=1 from=17n to=21n
let tend = ton0 + 2n
meas tran kickend find kick at=$&tend

let t_settle_ns = vecmax(ns)
let t_rise_ns = ns[0]
let t_fall_ns = ns[1]
let t_rise_steady_ns = ns[2]
if ns[5] > t_rise_steady_ns
  let t_rise_steady_ns = ns[5]
end
let t_fall_steady_ns = ns[3]
if ns[4] > t_fall_steady_ns
  let t_fall_steady_ns = ns[4]
end
let start_min_mv = vecmin(abs(offsets))
let start_max_mv = vecmax(abs(offsets))
let steady_shift_rise_mv = ends[2]
let steady_shift_fall_mv = ends[4]
let gate_kick_mv = kickmax*1e3
let gate_residual_mv = kickend*1e3
let vref_mv = vref0*1e3
echo "t_settle_ns = $&t_settle_ns"
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "t_rise_steady_ns = $&t_rise_steady_ns"
echo "t_fall_steady_ns = $&t_fall_steady_ns"
echo "start_min_mv = $&start_min_mv"
echo "start_max_mv = $&start_max_mv"
echo "steady_shift_rise_mv = $&steady_shift_rise_mv"
echo "steady_shift_fall_mv = $&steady_shift_fall_mv"
echo "gate_kick_mv = $&gate_kick_mv"
echo "gate_residual_mv = $&gate_residual_mv"
echo "vref_mv = $&vref_mv"

let t_settle_n_ns = vecmax(ns_n)
let t_fall_n_ns = ns_n[0]
let t_rise_n_ns = ns_n[1]
let t_fall_steady_n_ns = ns_n[2]
if ns_n[5] > t_fall_steady_n_ns
  let t_fall_steady_n_ns = ns_n[5]
end
let t_rise_steady_n_ns = ns_n[4]
if ns_n[3] > t_rise_steady_n_ns
  let t_rise_steady_n_ns = ns_n[3]
end
* magnitudes: the 0.5 V events start 0.3 V above VREFN, the 0 V ones 0.2 V below
compose high_n values 0 2 5
compose low_n values 1 3 4
let start_min_n_mv = offsets_n[0]
let start_max_n_mv = offsets_n[0]
let start_low_min_n_mv = -offsets_n[1]
let start_low_max_n_mv = -offsets_n[1]
let k = 0
while k < 3
  let high = offsets_n[high_n[k]]
  let low = -offsets_n[low_n[k]]
  if high < start_min_n_mv
    let start_min_n_mv = high
  end
  if high > start_max_n_mv
    let start_max_n_mv = high
  end
  if low < start_low_min_n_mv
    let start_low_min_n_mv = low
  end
  if low > start_low_max_n_mv
    let start_low_max_n_mv = low
  end
  let k = k + 1
end
let steady_shift_fall_n_mv = ends_n[2]
let steady_shift_rise_n_mv = ends_n[4]
let vrefn_mv = vrefn0*1e3
echo "t_settle_n_ns = $&t_settle_n_ns"
echo "t_rise_n_ns = $&t_rise_n_ns"
echo "t_fall_n_ns = $&t_fall_n_ns"
echo "t_rise_steady_n_ns = $&t_rise_steady_n_ns"
echo "t_fall_steady_n_ns = $&t_fall_steady_n_ns"
echo "start_min_n_mv = $&start_min_n_mv"
echo "start_max_n_mv = $&start_max_n_mv"
echo "start_low_min_n_mv = $&start_low_min_n_mv"
echo "start_low_max_n_mv = $&start_low_max_n_mv"
echo "steady_shift_rise_n_mv = $&steady_shift_rise_n_mv"
echo "steady_shift_fall_n_mv = $&steady_shift_fall_n_mv"
echo "vrefn_mv = $&vrefn_mv"

* error of the first rising and falling event on a 10 ps grid, for the datasheet
let error = v(xload.top) - vref0
set wr_singlescale
set wr_vecnames
set source = $curplot
let k = 0
foreach file settle_rise.dat settle_fall.dat
  let onset = onsets[k]
  set from = "$&onset"
  setplot new
  let time = $from - 0.2n + vector(401)*10p
  settype time time
  setscale time
  let since = time - $from
  let error = interpolate({$source}.error)
  wrdata $file since error
  setplot $source
  let k = k + 1
end
let errorn = v(xloadn.top) - vrefn0
let k = 0
foreach file settle_n_fall.dat settle_n_rise.dat
  let onset = onsets_n[k]
  set from = "$&onset"
  setplot new
  let time = $from - 0.2n + vector(401)*10p
  settype time time
  setscale time
  let since = time - $from
  let error = interpolate({$source}.errorn)
  wrdata $file since error
  setplot $source
  let k = k + 1
end
.endc
.end
