* psrr_sine: direct 1 MHz sine on VDD into the switched MDAC loads, read on the P-side
.include ../circuits/jr_analog.sp
.include mdac_load.sp
.include mdac_load_n.sp
.include psrr_sine_clocks.inc
.param vdd=1.2 vddh=3.3

* 10 mV at 1 MHz on VDD from 9 ns, then two whole periods after the first
vdd vdd0 0 {vdd}
vsine vdd vdd0 sin(0 10m 1meg 9n)
vddh vddh 0 {vddh}
vbg vbg0 0 1.2
rbg vbg0 vbg 1k
ven en0 0 {vdd}
ren en0 en 1k
vhi hi 0 {vdd}
rq7 hi q7 1k
rq6 0 q6 1k
rq5 0 q5 1k
rq4 0 q4 1k
rq3 0 q3 1k
rq2 0 q2 1k
rq1 0 q1 1k
rq0 0 q0 1k
rqn7 hi qn7 1k
rqn6 0 qn6 1k
rqn5 0 qn5 1k
rqn4 0 qn4 1k
rqn3 0 qn3 1k
rqn2 0 qn2 1k
rqn1 0 qn1 1k
rqn0 0 qn0 1k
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

.control
save vdd xload.top
tran 50p 3.01u

* 500 samples at the end of each settling phase from 1.01 us to 3.01 us, the capacitor and
* VDD in microvolts from 0.8 V and 1 V; psrr_post.py sine takes the 1 MHz component of each
let top = (v(xload.top) - 0.8)*1e6
let supply = (v(vdd) - 1)*1e6
let k = 250
while k < 750
  let at = 1n + (k + 2)*4n + 1.98n
  meas tran sample find top at=$&at
  meas tran rail find supply at=$&at
  let n = k - 250
  let ns = at*1e9
  echo "psrr_sine $&n $&ns $&sample $&rail"
  let k = k + 1
end
.endc
.end
