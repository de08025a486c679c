* power: both rails of jr_analog at 250 MS/s into the switched MDAC load
.include ../circuits/jr_analog.sp
.include mdac_load.sp
.include psrr_clocks.inc
.param vdd=1.2 vddh=3.3

* the MDAC's own clock driver sits on its own source, so only the buffer is counted
vdd vdd 0 {vdd}
vddload vddload 0 {vdd}
vddh vddh 0 {vddh}
vbg vbg0 0 1.2
rbg vbg0 vbg 1k
ven en0 0 {vdd}
ren en0 en 1k
vhi hi 0 {vdd}
* trim code 168: the DAC draws more with code, and a die at +3 sigma of the before-trim
* spread (+12.9 mV over 50 samples) trims to about code 163
rq7 hi q7 1k
rq6 0 q6 1k
rq5 hi q5 1k
rq4 0 q4 1k
rq3 hi q3 1k
rq2 0 q2 1k
rq1 0 q1 1k
rq0 0 q0 1k
rs0 0 ts0 1k
rs1 0 ts1 1k
ratest atest 0 10meg
catest atest 0 20p

xdut vdd vddh 0 vbg en q0 q1 q2 q3 q4 q5 q6 q7 ts0 ts1 vref atest jr_analog

xwire vref 0 cparasitic c=0.5p
xload vref ck ckn cknb ckp ckpb low high vddload 0 mdac_load

* The average needs no 10 ps step limit: with steps of up to 100 ps, which the truncation
* error and the clock edges' breakpoints shorten, it reads 0.04 % higher at slow_hot in
* half the time (doc/design_notes.rst).
.tran 10p 89n 0 100p

.control
run

* sixteen whole cycles after five of warm-up
meas tran i_vdd avg i(vdd) from=21n to=85n
meas tran i_vddh avg i(vddh) from=21n to=85n
meas tran v_vdd avg v(vdd) from=21n to=85n
meas tran v_vddh avg v(vddh) from=21n to=85n
let p_vdd = -i_vdd*v_vdd
let p_vddh = -i_vddh*v_vddh
let power_mw = (p_vdd + p_vddh)*1e3
let power_vdd_mw = p_vdd*1e3
let power_vddh_mw = p_vddh*1e3
echo "power_mw = $&power_mw"
let trim_code = 168
echo "trim_code = $&trim_code"
echo "power_vdd_mw = $&power_vdd_mw"
echo "power_vddh_mw = $&power_vddh_mw"
.endc
.end
