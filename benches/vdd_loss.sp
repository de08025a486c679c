* vdd_loss: the stored trim code through a VDD loss, on jr_top with TCLK idle
.include ../circuits/jr_top.sp
.param vdd=1.2 vddh=3.3

* Loads and source impedances as in the sequencing bench. The TRIM pins carry the stored
* code 128 and, with EN and RST_N, come from VDD logic, so they follow VDD; TCLK, STROBE,
* TEST and TSEL_IN are low, as in operation. VDD is rewritten by alter below.
vdd vdd 0 pwl(0 {vdd} 1 {vdd})
vddh vddh 0 {vddh}
vbg vbg0 0 1.2
rbg vbg0 vbg 1k
ben en0 0 v=v(vdd)
ren en0 en 1k
brst rst0 0 v=v(vdd)
rrst rst0 rst_n 1k
btrim7 trim70 0 v=v(vdd)
rtrim7 trim70 trim7 1k
rtrim6 trim6 0 1k
rtrim5 trim5 0 1k
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rtclk tclk 0 1k
rstrobe strobe 0 1k
rtest test 0 1k
rsel0 tsel_in0 0 1k
rsel1 tsel_in1 0 1k
ratest atest 0 10meg
catest atest 0 20p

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

* MDAC switches closed on the 2 pF loads
xwire vref 0 cparasitic c=0.5p
xsw top 0 vref vdd sg13_lv_pmos w=160u l=0.13u ng=32
xcs top 0 cap_cmim w=36.5u l=36.5u
xwiren vrefn 0 cparasitic c=0.5p
xcsn vrefn 0 cap_cmim w=36.5u l=36.5u

.control
save vref vrefn vdd xdut.q0 xdut.q1 xdut.q2 xdut.q3 xdut.q4 xdut.q5 xdut.q6 xdut.q7
let stored_code = 128
let unsettled = 1e6
let half_vdd = 0
let dac_code_op = 0
let dac_code_end = 0
let weight = 0
let target = 0
let recovery_ns = 0
let target_n = 0
let recovery_n_ns = 0
let vdd_min_v = 0

* the enabled VREF at the stored code, the target of the recovery
op
let target = v(vref)
let target_n = v(vrefn)
let vsupply = v(vdd)
set supply = "$&vsupply"
let half_vdd = vsupply/2
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
 if v(xdut.q$bit) > half_vdd
  let dac_code_op = dac_code_op + weight
 end
 let weight = weight*2
end
echo "dac_code_op = $&dac_code_op"

* VDD to 0 V in 3 us from 1 us, held 5 us and back in 3 us, VDDH held; 20 us to recover.
* Steps of up to 10 ns read within 9 ns of 5 ns steps; 20 ns steps stop on the
* controller's reset input while VDD ramps.
alter @vdd[pwl] = [ 0 $supply 1u $supply 4u 0 9u 0 12u $supply 1 $supply ]
tran 10n 32u

* recovery: from the end of the event to the last time VREF is outside 0.59 mV of the
* target. VREF still outside, or another code on the DAC pins, at the end of the window
* reads 1 ms, as does an operating point on another code.
meas tran vdd_min_v min v(vdd) from=1u to=12u
echo "vdd_min_v = $&vdd_min_v"
let err = abs(v(vref) - target)
let t0 = 12u
let t1 = 32u
let outside = (err gt 0.59m) * (time ge t0) * (time le t1)
let tlast = vecmax(outside*time)
let tend = t1 - 10n
meas tran eend find err at=$&tend
if tlast > t0
 let recovery_ns = (tlast - t0)*1e9
end
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
 meas tran qlevel find v(xdut.q$bit) at=$&tend
 if qlevel > half_vdd
  let dac_code_end = dac_code_end + weight
 end
 let weight = weight*2
end
echo "dac_code_end = $&dac_code_end"
if eend > 0.59m
 let recovery_ns = unsettled
end
if dac_code_op <> stored_code
 let recovery_ns = unsettled
end
if dac_code_end <> stored_code
 let recovery_ns = unsettled
end
echo "recovery_ns = $&recovery_ns"

* VREFN, whose code comes from its pins
let errn = abs(v(vrefn) - target_n)
let outside = (errn gt 0.59m) * (time ge t0) * (time le t1)
let tlast = vecmax(outside*time)
meas tran eendn find errn at=$&tend
if tlast > t0
 let recovery_n_ns = (tlast - t0)*1e9
end
if eendn > 0.59m
 let recovery_n_ns = unsettled
end
echo "recovery_n_ns = $&recovery_n_ns"
.endc
.end
