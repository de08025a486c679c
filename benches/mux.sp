Test mux readings and leakage on ATEST
.include ../circuits/jr_analog.sp
.param vdd=1.2 vddh=3.3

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
* select lines from the swept state sel = TSEL0 + 2 TSEL1 + 4 TSEL2
vsel sel 0 0
bts0 ts0s 0 v={vdd}*(floor(floor(v(sel)+0.5)/1) - 2*floor(floor(v(sel)+0.5)/2))
rts0 ts0s tsel0 1k
bts1 ts1s 0 v={vdd}*(floor(floor(v(sel)+0.5)/2) - 2*floor(floor(v(sel)+0.5)/4))
rts1 ts1s tsel1 1k
bts2 ts2s 0 v={vdd}*(floor(floor(v(sel)+0.5)/4) - 2*floor(floor(v(sel)+0.5)/8))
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
* The force level is swept as frc = 0, 1, 2 for 0 V, VDDH - 0.5 V and VDDH; the force and
* meter resistors are altered between the sweeps below.
xcref vref 0 cap_cmim w=36.5u l=36.5u
xcrefn vrefn 0 cap_cmim w=36.5u l=36.5u
cat atest 0 20p
vfrc frc 0 0
bat atfs 0 v=(v(frc) < 0.5) ? 0 : ((v(frc) < 1.5) ? {vddh} - 0.5 : {vddh})
vat atfs atf 0
rat atf atest 100
rmeter atest 0 1e12

.control
* Each state is a point of a .dc sweep, which starts from the last solution; separate
* operating points each went through gmin stepping, and took ten times as long.
* results live in the const plot, so that they survive each new analysis's plot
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

* reference with the pin open
alter rat = 1e12
op
let vref_open = v(vref)
let vrefn_open = v(vrefn)

* force 0 V, VDDH - 0.5 V and VDDH in each state of both sides: index 3 sel + frc
alter rat = 100
dc vfrc 0 2 1 vsel 0 7 1
let vref_all = v(vref)
let vrefn_all = v(vrefn)
let iat_all = -i(vat)
if length(iat_all) <> 24
  echo "force sweep stopped early"
  quit 1
end
* sense current against a 64th of the output nmos current: ATEST at 0 V with TSEL0 and
* TSEL1 high, sel 3 and 7
let i_sense = iat_all[9]
let i_output = i(vio)[9]
let i_sense_n = iat_all[21]
let i_output_n = i(vion)[21]

* read VREF, VR, VREFN and VRN into the meter: sel 1, 2, 5 and 6, index sel - 1
alter rat = 1e12
alter rmeter = 10e6
dc vsel 1 6 1
if length(v(atest)) <> 6
  echo "meter sweep stopped early"
  quit 1
end
let vref_err = v(atest)[0] - v(vref)[0]
let vr_err = v(atest)[1] - v(vr)[1]
let vrefn_err = v(atest)[4] - v(vrefn)[4]
let vrn_err = v(atest)[5] - v(vrn)[5]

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
