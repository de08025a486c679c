* dac: VREF and VREFN over all 256 trim codes, both sides on the same code
.include ../circuits/jr_analog.sp
.param vdd=1.2 vddh=3.3

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vbg vbg0 0 1.2
rbg vbg0 vbg 1k
ven en0 0 {vdd}
ren en0 en 1k

* trim code, bit j of the swept value on TRIM_Q[j]
vcode code 0 0
bq0 q00 0 v={vdd}*(floor((floor(v(code)+0.5))/1) - 2*floor((floor(v(code)+0.5))/2))
rq0 q00 q0 1k
bq1 q10 0 v={vdd}*(floor((floor(v(code)+0.5))/2) - 2*floor((floor(v(code)+0.5))/4))
rq1 q10 q1 1k
bq2 q20 0 v={vdd}*(floor((floor(v(code)+0.5))/4) - 2*floor((floor(v(code)+0.5))/8))
rq2 q20 q2 1k
bq3 q30 0 v={vdd}*(floor((floor(v(code)+0.5))/8) - 2*floor((floor(v(code)+0.5))/16))
rq3 q30 q3 1k
bq4 q40 0 v={vdd}*(floor((floor(v(code)+0.5))/16) - 2*floor((floor(v(code)+0.5))/32))
rq4 q40 q4 1k
bq5 q50 0 v={vdd}*(floor((floor(v(code)+0.5))/32) - 2*floor((floor(v(code)+0.5))/64))
rq5 q50 q5 1k
bq6 q60 0 v={vdd}*(floor((floor(v(code)+0.5))/64) - 2*floor((floor(v(code)+0.5))/128))
rq6 q60 q6 1k
bq7 q70 0 v={vdd}*(floor((floor(v(code)+0.5))/128) - 2*floor((floor(v(code)+0.5))/256))
rq7 q70 q7 1k

* test mux open
rs0 0 ts0 1k
rs1 0 ts1 1k
rs2 0 ts2 1k
ratest atest 0 10meg
catest atest 0 20p

xdut vdd vddh 0 vbg en q0 q1 q2 q3 q4 q5 q6 q7 q0 q1 q2 q3 q4 q5 q6 q7 ts0 ts1 ts2 vref vrefn
+ atest jr_analog
xcl vref 0 cap_cmim w=36.5u l=36.5u
xcln vrefn 0 cap_cmim w=36.5u l=36.5u

.control
save vref vrefn

* A dc sweep starts each code from the last solution, about twenty times faster than separate
* operating points, which all go through gmin stepping. A sweep that stops early leaves fewer
* than 256 points and prints no figure. It runs down from code 255: with both DACs at code 0
* their sum mirrors carry no current, and that first operating point did not converge at
* slow_cold. Index j of the vectors is code 255 - j.
dc vcode 255 0 -1
let vref_mv = v(vref)*1e3
let vrefn_mv = v(vrefn)*1e3
if length(vref_mv) = 256
  * VREF falls and VREFN rises with code
  let step_mv = vref_mv[1,255] - vref_mv[0,254]
  let step_min_mv = vecmin(step_mv)
  let step_max_mv = vecmax(step_mv)
  let trim_span_mv = vref_mv[255] - vref_mv[0]
  let vref_code128_mv = vref_mv[127]
  echo "step_min_mv = $&step_min_mv"
  echo "step_max_mv = $&step_max_mv"
  echo "trim_span_mv = $&trim_span_mv"
  echo "vref_code128_mv = $&vref_code128_mv"
  let step_n_mv = vrefn_mv[0,254] - vrefn_mv[1,255]
  let step_min_n_mv = vecmin(step_n_mv)
  let step_max_n_mv = vecmax(step_n_mv)
  let trim_span_n_mv = vrefn_mv[0] - vrefn_mv[255]
  let vrefn_code128_mv = vrefn_mv[127]
  echo "step_min_n_mv = $&step_min_n_mv"
  echo "step_max_n_mv = $&step_max_n_mv"
  echo "trim_span_n_mv = $&trim_span_n_mv"
  echo "vrefn_code128_mv = $&vrefn_code128_mv"
  set wr_singlescale
  set wr_vecnames
  wrdata dac.dat vref_mv vrefn_mv
else
  echo "dc sweep stopped early"
end
.endc
.end
