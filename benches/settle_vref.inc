* settle_vref: the settle benches' measurement of VREF's events, included after each deck's
* transient run (settle.sp with both sides, settle_p.sp with the P-side alone). It defines
* half, starts, events and source, which settle.sp's N-side measurement uses too.
.control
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
.endc
