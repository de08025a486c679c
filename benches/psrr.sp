* psrr: sampled VDD step response of both sides on their switched MDAC loads, with a held-load tail
.include ../circuits/jr_analog.sp
.include mdac_load.sp
.include mdac_load_n.sp
.include psrr_clocks.inc
.param vdd=1.2 vddh=3.3
* Sparse 1.3 in place of the configuration's KLU: with KLU the first switched run at typical
* took over 400 s against 159 s
.options sparse

* 10 mV step on VDD with a 1 ns edge after two cycles
vdd vdd0 0 {vdd}
vstep vdd vdd0 pulse(0 10m 9n 1n 1n 10u 20u)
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
* N-side code 128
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

xwire vref 0 cparasitic c=0.5p
xload vref ck ckn cknb ckp ckpb low high vdd 0 mdac_load
xwiren vrefn 0 cparasitic c=0.5p
xloadn vrefn ckb ckn cknb ckp ckpb lown vdd 0 mdac_load_n
.csparam vboost={vboost}

* output gate holds, shorted only for the follower's own rejection
rholdn xdut.xcore.gnf holdn 1e12
choldn holdn 0 1
rholdp xdut.xcore.gpf holdp 1e12
choldp holdp 0 1
rholdnn xdut.xcoren.gnnf holdnn 1e12
choldnn holdnn 0 1
rholdns xdut.xcoren.gsf holdns 1e12
choldns holdns 0 1

.control
save vref xload.top vdd q0 q1 q2 q3 q4 q5 q6 q7 vrefn xloadn.top

* the followers alone, gates held
alter vdd ac = 1
alter rholdn = 1m
alter rholdp = 1m
alter rholdnn = 1m
alter rholdns = 1m
ac lin 1 1meg 1meg
let follower_rejection_db = -db(v(vref))
echo "follower_rejection_db = $&follower_rejection_db"
let follower_rejection_n_db = -db(v(vrefn))
echo "follower_rejection_n_db = $&follower_rejection_n_db"
alter rholdn = 1e12
alter rholdp = 1e12
alter rholdnn = 1e12
alter rholdns = 1e12
alter vdd ac = 0

* 50 samples at the end of each settling phase, without and with the step, in microvolts
* from 0.8 V. The samples are taken from a microvolt vector because meas rounds its result
* to seven digits, which is 0.1 uV on the volt scale. psrr_post.py does the rest. Against
* 100 samples at slow_hot the 1 MHz figure moves by -0.001 dB and DC by -0.16 dB, in a
* bench that takes about half the time, and a truncation error of trtol = 20 moves them
* by -0.008 and -0.015 dB more. With both sides, trtol = 50 moves the 1 MHz figures by
* -0.001 dB at typical (45.486 dB, VREFN 47.994 dB) and by -0.008 and +0.020 dB at slow_hot,
* and DC by at most 0.52 dB, with a fifth fewer time points (doc/design_notes.rst).
option trtol=50
alter @vstep[pulse] = [ 0 0 9n 1n 1n 10u 20u ]
tran 50p 0.21u

* the trim code, read back from the DAC pins
meas tran pin_supply find v(vdd) at=0.9n
let trim_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  meas tran qlevel find v(q$bit) at=0.9n
  if qlevel > pin_supply/2
    let trim_code = trim_code + weight
  end
  let weight = weight*2
end
echo "trim_code = $&trim_code"
let deviation = (v(xload.top) - 0.8)*1e6
let deviation_n = (v(xloadn.top) - 0.2)*1e6
let k = 0
while k < 50
  let at = 1n + (k + 2)*4n + 1.98n
  meas tran sample find deviation at=$&at
  let ns = at*1e9
  echo "psrr_sample base $&k $&ns $&sample"
  meas tran sample find deviation_n at=$&at
  echo "psrrn_sample base $&k $&ns $&sample"
  let k = k + 1
end

alter @vstep[pulse] = [ 0 10m 9n 1n 1n 10u 20u ]
tran 50p 0.21u
let deviation = (v(xload.top) - 0.8)*1e6
let deviation_n = (v(xloadn.top) - 0.2)*1e6
let k = 0
while k < 50
  let at = 1n + (k + 2)*4n + 1.98n
  meas tran sample find deviation at=$&at
  let ns = at*1e9
  echo "psrr_sample step $&k $&ns $&sample"
  meas tran sample find deviation_n at=$&at
  echo "psrrn_sample step $&k $&ns $&sample"
  let k = k + 1
end

* held load, switch closed and precharge off
let supply_level = @vdd[dc]
let boost_level = vboost
set supply = "$&supply_level"
set boost = "$&boost_level"
alter @vck[pwl] = [ 0 $supply 1 $supply ]
alter @vckb[pwl] = [ 0 0 1 0 ]
alter @vckn[pwl] = [ 0 0 1 0 ]
alter @vcknb[pwl] = [ 0 $boost 1 $boost ]
alter @vckp[pwl] = [ 0 $supply 1 $supply ]
alter @vckpb[pwl] = [ 0 0 1 0 ]

* The switched record ends before the slowest supply path (near 1 us) has settled, so the
* same step is run with the load held for 12 us. psrr_post.py joins this tail to the end
* of the switched record and compares the two over the second half of that record.
alter @vstep[pulse] = [ 0 10m 9n 1n 1n 1 2 ]
tran 10n 12u
meas tran supply_before find v(vdd) at=5n
meas tran supply_after find v(vdd) at=100n
let psrr_step_mv = (supply_after - supply_before)*1e3
echo "psrr_step_mv = $&psrr_step_mv"
let deviation = (v(xload.top) - 0.8)*1e6
let deviation_n = (v(xloadn.top) - 0.2)*1e6
meas tran sample find deviation at=5n
echo "psrr_held 0 5 $&sample"
meas tran sample find deviation_n at=5n
echo "psrrn_held 0 5 $&sample"
let k = 1
while k <= 595
  let at = 106.98n + (k - 1)*20n
  meas tran sample find deviation at=$&at
  let ns = at*1e9
  echo "psrr_held $&k $&ns $&sample"
  meas tran sample find deviation_n at=$&at
  echo "psrrn_held $&k $&ns $&sample"
  let k = k + 1
end

* small-signal rejection of the held load, to check the transform at DC and 10 kHz
alter vdd ac = 1
ac lin 1 1 1
let psrr_ac_dc_db = -db(v(xload.top))
echo "psrr_ac_dc_db = $&psrr_ac_dc_db"
let psrrn_ac_dc_db = -db(v(xloadn.top))
echo "psrrn_ac_dc_db = $&psrrn_ac_dc_db"
ac lin 1 10k 10k
let psrr_ac_10k_db = -db(v(xload.top))
echo "psrr_ac_10k_db = $&psrr_ac_10k_db"
let psrrn_ac_10k_db = -db(v(xloadn.top))
echo "psrrn_ac_10k_db = $&psrrn_ac_10k_db"
ac lin 1 100k 100k
let psrr_ac_100k_db = -db(v(xload.top))
echo "psrr_ac_100k_db = $&psrr_ac_100k_db"
let psrrn_ac_100k_db = -db(v(xloadn.top))
echo "psrrn_ac_100k_db = $&psrrn_ac_100k_db"
ac lin 1 1meg 1meg
let psrr_ac_1m_db = -db(v(xload.top))
echo "psrr_ac_1m_db = $&psrr_ac_1m_db"
let psrrn_ac_1m_db = -db(v(xloadn.top))
echo "psrrn_ac_1m_db = $&psrrn_ac_1m_db"

* the same rejection over frequency, for the datasheet
ac dec 10 1 100meg
let rejection_db = -db(v(xload.top))
let rejection_n_db = -db(v(xloadn.top))
set wr_singlescale
set wr_vecnames
wrdata psrr_ac.dat rejection_db rejection_n_db
.endc
.end
