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
.endc

.include settle_vref.inc

* the same events on the N-side, with half, starts, events and source from settle_vref.inc
.control
* 0.5 V precharges fall to VREFN and 0 V ones rise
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

* error of the first falling and rising event on a 10 ps grid, for the datasheet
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
