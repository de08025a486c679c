* startup: enable to VREF and VREFN within 0.59 mV, and power-up from discharged nodes
.include ../circuits/jr_analog.sp
.param vdd=1.2 vddh=3.3
* Sparse 1.3 in place of the configuration's KLU, whose operating point at slow_cold failed
* (gmin and source stepping, then the transient fallback)
.options sparse

vdd vdd 0 pwl(0 {vdd} 1 {vdd})
vddh vddh 0 pwl(0 {vddh} 1 {vddh})
vbg vbg0 0 1.2
rbg vbg0 vbg 1k
ven en0 0 pwl(0 0 100n 0 101n {vdd})
ren en0 en 1k
vq7 q70 0 {vdd}
rq7 q70 q7 1k
vq6 q60 0 0
rq6 q60 q6 1k
vq5 q50 0 0
rq5 q50 q5 1k
vq4 q40 0 0
rq4 q40 q4 1k
vq3 q30 0 0
rq3 q30 q3 1k
vq2 q20 0 0
rq2 q20 q2 1k
vq1 q10 0 0
rq1 q10 q1 1k
vq0 q00 0 0
rq0 q00 q0 1k
vqn7 qn70 0 {vdd}
rqn7 qn70 qn7 1k
vqn6 qn60 0 0
rqn6 qn60 qn6 1k
vqn5 qn50 0 0
rqn5 qn50 qn5 1k
vqn4 qn40 0 0
rqn4 qn40 qn4 1k
vqn3 qn30 0 0
rqn3 qn30 qn3 1k
vqn2 qn20 0 0
rqn2 qn20 qn2 1k
vqn1 qn10 0 0
rqn1 qn10 qn1 1k
vqn0 qn00 0 0
rqn0 qn00 qn0 1k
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

.control
save vref vrefn vdd vddh
op
set wr_singlescale
set wr_vecnames
let vsupply = v(vdd)
set supply = "$&vsupply"
let vhigh = v(vddh)
set high = "$&vhigh"

* enable at 100 ns, code 128. Steps of up to 5 ns here and 20 ns over the power-up read
* 0.9 ns shorter and 0.6 ns longer at slow_hot than 1 and 2 ns, in a third of the time
* (doc/design_notes.rst).
tran 1n 3u 0 5n
meas tran final128 find v(vref) at=2.99u
let err = abs(v(vref) - final128)
meas tran last128 when err=0.59m cross=last from=101n to=3u
let t128 = (last128 - 100.5n)*1e9
set start128 = "$&t128"
set target = "$&final128"
meas tran final128n find v(vrefn) at=2.99u
let errn = abs(v(vrefn) - final128n)
meas tran last128n when errn=0.59m cross=last from=101n to=3u
let t128n = (last128n - 100.5n)*1e9
set start128n = "$&t128n"
set targetn = "$&final128n"

* VREF from EN on a 2 ns grid, for the datasheet
let error = v(vref) - final128
set source = $curplot
setplot new
let time = vector(551)*2n
settype time time
setscale time
let since = time - 100.5n
let vref = interpolate({$source}.vref)
let error = interpolate({$source}.error)
wrdata startup_128.dat since vref error
setplot $source

* code 255 on both sides
alter vq6 dc = $supply
alter vq5 dc = $supply
alter vq4 dc = $supply
alter vq3 dc = $supply
alter vq2 dc = $supply
alter vq1 dc = $supply
alter vq0 dc = $supply
alter vqn6 dc = $supply
alter vqn5 dc = $supply
alter vqn4 dc = $supply
alter vqn3 dc = $supply
alter vqn2 dc = $supply
alter vqn1 dc = $supply
alter vqn0 dc = $supply
tran 1n 3u 0 5n
meas tran final255 find v(vref) at=2.99u
let err = abs(v(vref) - final255)
meas tran last255 when err=0.59m cross=last from=101n to=3u
let t255 = (last255 - 100.5n)*1e9
meas tran final255n find v(vrefn) at=2.99u
let errn = abs(v(vrefn) - final255n)
meas tran last255n when errn=0.59m cross=last from=101n to=3u
let t255n = (last255n - 100.5n)*1e9
let error = v(vref) - final255
set source = $curplot
setplot new
let time = vector(551)*2n
settype time time
setscale time
let since = time - 100.5n
let vref = interpolate({$source}.vref)
let error = interpolate({$source}.error)
wrdata startup_255.dat since vref error
setplot $source
let t_start_ns = t255
if $start128 > t255
  let t_start_ns = $start128
end
echo "t_start_ns = $&t_start_ns"
echo "t_start_128_ns = $start128"
echo "t_start_255_ns = $&t255"
let t_start_n_ns = t255n
if $start128n > t255n
  let t_start_n_ns = $start128n
end
echo "t_start_n_ns = $&t_start_n_ns"
echo "t_start_128_n_ns = $start128n"
echo "t_start_255_n_ns = $&t255n"

* power-up at code 128: both rails ramp from 0 V in 1 us with every node discharged and EN
* following VDD, so the bias has to start from the zero-current state
alter vq6 dc = 0
alter vq5 dc = 0
alter vq4 dc = 0
alter vq3 dc = 0
alter vq2 dc = 0
alter vq1 dc = 0
alter vq0 dc = 0
alter vqn6 dc = 0
alter vqn5 dc = 0
alter vqn4 dc = 0
alter vqn3 dc = 0
alter vqn2 dc = 0
alter vqn1 dc = 0
alter vqn0 dc = 0
alter @vdd[pwl] = [ 0 0 1u $supply 10 $supply ]
alter @vddh[pwl] = [ 0 0 1u $high 10 $high ]
alter @ven[pwl] = [ 0 0 1u $supply 10 $supply ]
tran 2n 30u 0 20n uic
let err = abs(v(vref) - $target)
meas tran lastup when err=0.59m cross=last from=1u to=30u
meas tran errend find err at=29.99u
let t_power_up_ns = lastup*1e9
if errend > 0.59m
  echo "VREF not within 0.59 mV of its enabled value 29 us after the rails"
  let t_power_up_ns = 30000
end
echo "t_power_up_ns = $&t_power_up_ns"
let errn = abs(v(vrefn) - $targetn)
meas tran lastupn when errn=0.59m cross=last from=1u to=30u
meas tran errendn find errn at=29.99u
let t_power_up_n_ns = lastupn*1e9
if errendn > 0.59m
  echo "VREFN not within 0.59 mV of its enabled value 29 us after the rails"
  let t_power_up_n_ns = 30000
end
echo "t_power_up_n_ns = $&t_power_up_n_ns"

* both rails and VREF on a 25 ns grid
let error = v(vref) - $target
let errorn = v(vrefn) - $targetn
set source = $curplot
setplot new
let time = vector(1001)*25n
settype time time
setscale time
let vdd = interpolate({$source}.vdd)
let vddh = interpolate({$source}.vddh)
let vref = interpolate({$source}.vref)
let error = interpolate({$source}.error)
let vrefn = interpolate({$source}.vrefn)
let errorn = interpolate({$source}.errorn)
wrdata startup_power.dat vdd vddh vref error vrefn errorn
setplot $source
.endc
.end
