Test mux readings and leakage on ATEST
.include ../circuits/jr_analog.sp
.param vdd=1.2 vddh=3.3
.param s0=0 s1=0 s2=0 fk=0 fd=0 rf=1e12 rm=1e12

* supplies and inputs
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vbg vbgs 0 1.2
rbg vbgs vbg 1k
ven ens 0 {vdd}
ren ens en 1k
vq7 q7s 0 {vdd}
rq7 q7s q7 1k
rq0 q0 0 1k
rq1 q1 0 1k
rq2 q2 0 1k
rq3 q3 0 1k
rq4 q4 0 1k
rq5 q5 0 1k
rq6 q6 0 1k
vts0 ts0s 0 {s0*vdd}
rts0 ts0s tsel0 1k
vts1 ts1s 0 {s1*vdd}
rts1 ts1s tsel1 1k
vts2 ts2s 0 {s2*vdd}
rts2 ts2s tsel2 1k
vqn7 qn7s 0 {vdd}
rqn7 qn7s qn7 1k
rqn0 qn0 0 1k
rqn1 qn1 0 1k
rqn2 qn2 0 1k
rqn3 qn3 0 1k
rqn4 qn4 0 1k
rqn5 qn5 0 1k
rqn6 qn6 0 1k

* the blocks of jr_analog with its strap resistances, each output array's drains through an ammeter
xvti vddh 0 vbg rv rv vset idac iamp irep vsetn idacn iampn irepn jr_vti
xdac vdd vddh 0 idac vset q0 q1 q2 q3 q4 q5 q6 q7 jr_trim_dac
xdacn vdd vddh 0 idacn vsetn qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 jr_trim_dac_n
xuvlo vdd vddh 0 vbg idac uvok jr_uvlo
xamp vdd vddh 0 en vset vr gn iamp enh enbh uvok jr_error_amp
xcore vdd vddo vddh vssc gn vr vrefc irep enh enbh isns snsen snsenb jr_core
rvddo vddi vddo {r_vddo_ohm}
rvref vrefc vref {r_vref_ohm}
rvss vssc 0 {r_vss_ohm}
xampn vddh 0 vsetn vrn gnn iampn enh enbh jr_error_amp_n
xcoren vdd vddon vddh vssn gnn vrn vrefnc irepn enh enbh isnsn snsenn snsenbn jr_core_n
rvddon vddni vddon {r_vddo_ohm}
rvrefn vrefnc vrefn {r_vref_ohm}
rvssn vssn 0 {r_vss_ohm}
xmux vdd vddh 0 tsel0 tsel1 tsel2 vref vr isns vrefn vrn isnsn atest snsen snsenb snsenn snsenbn
+ jr_test_mux
vio vdd vddi 0
vion vdd vddni 0

* loads, tester force and meter
* The force and meter resistors are switched by value between the runs below.
xcref vref 0 cap_cmim w=36.5u l=36.5u
xcrefn vrefn 0 cap_cmim w=36.5u l=36.5u
cat atest 0 20p
vat atf 0 {fk*vddh - fd}
rat atf atest {rf}
rmeter atest 0 {rm}

.control
* results live in the const plot, so they survive each reset
let vref_all = vector(24)
let vrefn_all = vector(24)
let iat_all = vector(24)
let vref_open = 0
let vrefn_open = 0
let vref_err = 0
let vr_err = 0
let vrefn_err = 0
let vrn_err = 0
let i_output = 0
let i_sense = 0
let i_output_n = 0
let i_sense_n = 0
let k = 0

* reference with the pin open
op
let vref_open = v(vref)
let vrefn_open = v(vrefn)

* force 0 V, VDDH - 0.5 V and VDDH in each state of both sides
foreach s2 0 1
 foreach s1 0 1
  foreach s0 0 1
   foreach f 0 1 2
   alterparam s0 = $s0
   alterparam s1 = $s1
   alterparam s2 = $s2
   alterparam rf = 100
   alterparam rm = 1e12
   if $f = 0
    alterparam fk = 0
    alterparam fd = 0
   end
   if $f = 1
    alterparam fk = 1
    alterparam fd = 0.5
   end
   if $f = 2
    alterparam fk = 1
    alterparam fd = 0
   end
   reset
   op
   let vref_all[k] = v(vref)
   let vrefn_all[k] = v(vrefn)
   let iat_all[k] = i(vat)
   let k = k + 1
   end
  end
 end
end

* read vref and vr into the meter
alterparam rf = 1e12
alterparam rm = 10e6
alterparam s0 = 1
alterparam s1 = 0
alterparam s2 = 0
reset
op
let vref_err = v(atest) - v(vref)
alterparam s0 = 0
alterparam s1 = 1
reset
op
let vr_err = v(atest) - v(vr)
alterparam s2 = 1
alterparam s0 = 1
alterparam s1 = 0
reset
op
let vrefn_err = v(atest) - v(vrefn)
alterparam s0 = 0
alterparam s1 = 1
reset
op
let vrn_err = v(atest) - v(vrn)
alterparam s2 = 0

* sense current against a 64th of the output nmos current, ATEST at 0 V
alterparam rf = 100
alterparam rm = 1e12
alterparam fk = 0
alterparam fd = 0
alterparam s0 = 1
alterparam s1 = 1
reset
op
let i_sense = i(vat)
let i_output = i(vio)
alterparam s2 = 1
reset
op
let i_sense_n = i(vat)
let i_output_n = i(vion)

* figures
let isense_err_pct = (i_sense*64/i_output - 1)*100
let i_output_ua = i_output*1e6
let isense_ua = iat_all[9]*1e6
let isense_span_pct = abs(iat_all[9] - iat_all[10])/iat_all[9]*100
let vref_read_err_mv = vref_err*1e3
let vr_read_err_mv = vr_err*1e3
let leak_na = max(abs(iat_all[0]), abs(iat_all[2]))*1e9
let vref_shift_mv = maximum(abs(vref_all - vref_open))*1e3
print isense_err_pct i_output_ua isense_ua isense_span_pct vref_read_err_mv vr_read_err_mv leak_na vref_shift_mv

* the N-side through TSEL2
let isense_err_n_pct = (i_sense_n*64/i_output_n - 1)*100
let i_output_n_ua = i_output_n*1e6
let isense_n_ua = iat_all[21]*1e6
let isense_span_n_pct = abs(iat_all[21] - iat_all[22])/iat_all[21]*100
let vrefn_read_err_mv = vrefn_err*1e3
let vrn_read_err_mv = vrn_err*1e3
let leak_n_na = max(abs(iat_all[12]), abs(iat_all[14]))*1e9
let vrefn_shift_mv = maximum(abs(vrefn_all - vrefn_open))*1e3
print isense_err_n_pct i_output_n_ua isense_n_ua isense_span_n_pct vrefn_read_err_mv vrn_read_err_mv leak_n_na vrefn_shift_mv
.endc
.end
