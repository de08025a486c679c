* tester: production trim of jr_top
.include ../circuits/jr_top.sp
.param vdd=1.2 vddh=3.3
.param stored_code=128

* supplies, bandgap and enable
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vbg vbgs 0 1.2
rbg vbgs vbg 1k
ven ens 0 {vdd}
ren ens en 1k

* tester drivers, 1 kOhm and 1 ns edges; the control section writes their waveforms
vtclk tclks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rtclk tclks tclk 1k

* ngspice sets no time points on the corners of a waveform changed during the run, and a
* drive edge stepped over flipped a register's latch, so this pulse puts time points on
* every drive edge (it falls with TCLK)
vedges edges 0 pulse(0 1 75n 1n 1n 24n 100n)
redges edges 0 1meg

vrst rsts 0 pwl(0 0 1 0)
rrst rsts rst_n 1k
vtest tests 0 pwl(0 0 1 0)
rtest tests test 1k
vstrobe strobes 0 pwl(0 0 1 0)
rstrobe strobes strobe 1k
vsel0 sel0s 0 pwl(0 0 1 0)
rsel0 sel0s tsel_in0 1k
vsel1 sel1s 0 pwl(0 0 1 0)
rsel1 sel1s tsel_in1 1k
vtrim0 trim0s 0 pwl(0 {vdd*(floor(stored_code/1)%2)} 1 {vdd*(floor(stored_code/1)%2)})
rtrim0 trim0s trim0 1k
vtrim1 trim1s 0 pwl(0 {vdd*(floor(stored_code/2)%2)} 1 {vdd*(floor(stored_code/2)%2)})
rtrim1 trim1s trim1 1k
vtrim2 trim2s 0 pwl(0 {vdd*(floor(stored_code/4)%2)} 1 {vdd*(floor(stored_code/4)%2)})
rtrim2 trim2s trim2 1k
vtrim3 trim3s 0 pwl(0 {vdd*(floor(stored_code/8)%2)} 1 {vdd*(floor(stored_code/8)%2)})
rtrim3 trim3s trim3 1k
vtrim4 trim4s 0 pwl(0 {vdd*(floor(stored_code/16)%2)} 1 {vdd*(floor(stored_code/16)%2)})
rtrim4 trim4s trim4 1k
vtrim5 trim5s 0 pwl(0 {vdd*(floor(stored_code/32)%2)} 1 {vdd*(floor(stored_code/32)%2)})
rtrim5 trim5s trim5 1k
vtrim6 trim6s 0 pwl(0 {vdd*(floor(stored_code/64)%2)} 1 {vdd*(floor(stored_code/64)%2)})
rtrim6 trim6s trim6 1k
vtrim7 trim7s 0 pwl(0 {vdd*(floor(stored_code/128)%2)} 1 {vdd*(floor(stored_code/128)%2)})
rtrim7 trim7s trim7 1k

* The flip-flops get no initial state. The DAC takes the code from the TRIM pins until the
* first TCLK edge in test mode, and the register has loaded those pins by then.

* N-side code 128 on its pins
btrimn7 trimn70 0 v=v(vdd)
rtrimn7 trimn70 trimn7 1k
rtrimn6 trimn6 0 1k
rtrimn5 trimn5 0 1k
rtrimn4 trimn4 0 1k
rtrimn3 trimn3 0 1k
rtrimn2 trimn2 0 1k
rtrimn1 trimn1 0 1k
rtrimn0 trimn0 0 1k

xdut vdd vddh 0 vbg en tclk strobe rst_n test trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 trimn6 trimn7 tsel_in0 tsel_in1 vref vrefn atest jr_top

* load, pin capacitance, 10 Mohm meter and the force channel, open until the sense reading
xcref vref 0 cap_cmim w=36.5u l=36.5u
xcrefn vrefn 0 cap_cmim w=36.5u l=36.5u
cat atest 0 20p
rmeter atest 0 10meg
vforce force 0 0
rforce force atest 1e12

* Time points are at most 2 ns apart, since steps of up to 10 ns over a drive edge
* flipped a register's latch. A time point may take 100 Newton iterations, against the
* time-step failures met at the DAC's summing node after code steps.
.options itl4=100

.control
save atest vref trim0s trim1s trim2s trim3s trim4s trim5s trim6s trim7s sel0s sel1s
+ xdut.q0 xdut.q1 xdut.q2 xdut.q3 xdut.q4 xdut.q5 xdut.q6 xdut.q7 vforce#branch
let vh = @vdd[dc]
let target = 0.8

* tester cycle: TCLK rises at 50 ns + n 100 ns, drive edges 25 ns after it
let first_edge = 50n
let period = 100n
let skew = 25n
let edge = 1n
let reset_cycles = 3
let strobe_cycles = 2

* A reading is the mean over two cycles, repeated every ten cycles until two readings
* agree within 10 uV (10 nA for the sense current). A one-code step takes about 5 us to
* get there and the carry from 127 to 128 about 9 us, so a fixed wait would have to
* cover the slowest step.
let read_cycles = 2
let read_every = 10
let reads_max = 20
let volt_tol = 10u
let amp_tol = 10n

* The code only steps up and VREF falls as the code rises, so the start code must leave
* VREF above 800 mV. It is taken from the reading at the stored code, with the largest
* DAC step of the specification (0.45 mV) above 800 mV and the smallest (0.30 mV) below,
* so it lies at or below the code nearest 800 mV whenever every step is within limits.
let step_max = 0.45m
let step_min = 0.30m

* release reset into test mode with VREF on ATEST
let cycle = 4
let t_on = first_edge + cycle*period + skew
let t_up = t_on + edge
alter @vrst[pwl] = [ 0 0 $&t_on 0 $&t_up $&vh 1 $&vh ]
alter @vtest[pwl] = [ 0 0 $&t_on 0 $&t_up $&vh 1 $&vh ]
alter @vsel0[pwl] = [ 0 0 $&t_on 0 $&t_up $&vh 1 $&vh ]

* phases: 1 reading at the stored code, 2 at each code while stepping, 3 after the reset
* with the chosen code, 4 VR, 5 sense current
let phase = 1
let started = 0
let steps = 0
let unsettled = 0
let previous = 0
let reading = 0
while phase < 6

  let settled = 0
  let reads = 0
  while settled = 0
    let cycle = cycle + read_every
    let t_end = first_edge + cycle*period + skew
    let t_begin = t_end - read_cycles*period
    delete all
    stop when time > $&t_end
    * the run pauses at every reading, and 1 ms only bounds it
    if started = 0
      tran 1n 1m 0 2n
      let started = 1
    else
      resume
    end
    let last_read = reading
    if phase = 5
      meas tran reading avg i(vforce) from=$&t_begin to=$&t_end
      let tol = amp_tol
    else
      meas tran reading avg v(atest) from=$&t_begin to=$&t_end
      let tol = volt_tol
    end
    let reads = reads + 1
    if reads > 1
      if abs(reading - last_read) < tol
        let settled = 1
      end
    end
    if reads >= reads_max
      let settled = 1
      let unsettled = unsettled + 1
    end
  end

  let next = phase
  let do_reset = 0
  let do_strobe = 0
  let do_select = 0
  let t_on = first_edge + (cycle + 1)*period + skew

  if phase = 1
    let vref_stored = reading
    let stored_code = 0
    let weight = 1
    foreach pin trim0s trim1s trim2s trim3s trim4s trim5s trim6s trim7s
      let stored_code = stored_code + weight*(v($pin)[0] gt vh/2)
      let weight = 2*weight
    end
    if reading > target
      let start = stored_code + floor((reading - target)/step_max)
    else
      let start = stored_code + floor((reading - target)/step_min)
    end
    let start = max(0, min(255, start))
    let new_code = start
    let do_reset = 1
    let next = 2
  end

  if phase = 2
    let stop_here = (reading lt target) + (code eq 255)
    if stop_here > 0
      let new_code = code
      if steps > 0
        if abs(previous - target) < abs(reading - target)
          let new_code = code - 1
        end
      end
      let do_reset = 1
      let next = 3
    else
      let previous = reading
      let do_strobe = 1
    end
  end

  if phase = 3
    let vref_read = reading
    meas tran vref_pin avg v(vref) from=$&t_begin to=$&t_end
    let code_read = 0
    let weight = 1
    foreach node xdut.q0 xdut.q1 xdut.q2 xdut.q3 xdut.q4 xdut.q5 xdut.q6 xdut.q7
      let code_read = code_read + weight*(v($node)[length(time) - 1] gt vh/2)
      let weight = 2*weight
    end
    let sel0 = 0
    let sel1 = 1
    let do_select = 1
    let next = 4
  end

  if phase = 4
    let vr_read = reading
    let sel0 = 1
    let sel1 = 1
    let do_select = 1
    alter rforce = 100
    let next = 5
  end

  if phase = 5
    let isense = reading
    let next = 6
  end

  * reset with a new code on the TRIM pins
  if do_reset = 1
    let t_up = t_on + edge
    let t_off = t_on + reset_cycles*period
    let t_high = t_off + edge
    let level = vector(8)
    let rest = new_code
    let bit = 0
    while bit < 8
      let level[bit] = vh*(rest - 2*floor(rest/2))
      let rest = floor(rest/2)
      let bit = bit + 1
    end
    let last = length(time) - 1
    let old = v(trim0s)[last]
    let new = level[0]
    alter @vtrim0[pwl] = [ 0 $&old $&t_on $&old $&t_up $&new 1 $&new ]
    let old = v(trim1s)[last]
    let new = level[1]
    alter @vtrim1[pwl] = [ 0 $&old $&t_on $&old $&t_up $&new 1 $&new ]
    let old = v(trim2s)[last]
    let new = level[2]
    alter @vtrim2[pwl] = [ 0 $&old $&t_on $&old $&t_up $&new 1 $&new ]
    let old = v(trim3s)[last]
    let new = level[3]
    alter @vtrim3[pwl] = [ 0 $&old $&t_on $&old $&t_up $&new 1 $&new ]
    let old = v(trim4s)[last]
    let new = level[4]
    alter @vtrim4[pwl] = [ 0 $&old $&t_on $&old $&t_up $&new 1 $&new ]
    let old = v(trim5s)[last]
    let new = level[5]
    alter @vtrim5[pwl] = [ 0 $&old $&t_on $&old $&t_up $&new 1 $&new ]
    let old = v(trim6s)[last]
    let new = level[6]
    alter @vtrim6[pwl] = [ 0 $&old $&t_on $&old $&t_up $&new 1 $&new ]
    let old = v(trim7s)[last]
    let new = level[7]
    alter @vtrim7[pwl] = [ 0 $&old $&t_on $&old $&t_up $&new 1 $&new ]
    alter @vrst[pwl] = [ 0 $&vh $&t_on $&vh $&t_up 0 $&t_off 0 $&t_high $&vh 1 $&vh ]
    let code = new_code
    let cycle = cycle + 1 + reset_cycles
  end

  * one STROBE pulse, one code up
  if do_strobe = 1
    let t_up = t_on + edge
    let t_off = t_on + strobe_cycles*period
    let t_down = t_off + edge
    alter @vstrobe[pwl] = [ 0 0 $&t_on 0 $&t_up $&vh $&t_off $&vh $&t_down 0 1 0 ]
    let code = code + 1
    let steps = steps + 1
    let cycle = cycle + 1
  end

  * ATEST source
  if do_select = 1
    let t_up = t_on + edge
    let last = length(time) - 1
    let old = v(sel0s)[last]
    let new = vh*sel0
    alter @vsel0[pwl] = [ 0 $&old $&t_on $&old $&t_up $&new 1 $&new ]
    let old = v(sel1s)[last]
    let new = vh*sel1
    alter @vsel1[pwl] = [ 0 $&old $&t_on $&old $&t_up $&new 1 $&new ]
    let cycle = cycle + 1
  end

  let phase = next
end

let start_code = start
let vref_error_mv = (vref_read - target)*1e3
let vref_pin_error_mv = (vref_pin - target)*1e3
let vref_stored_mv = vref_stored*1e3
let vr_mv = vr_read*1e3
let isense_ua = isense*1e6
let sim_time_us = t_end*1e6
print stored_code start_code code code_read steps vref_error_mv vref_pin_error_mv vref_stored_mv vr_mv isense_ua unsettled sim_time_us
.endc
.end
