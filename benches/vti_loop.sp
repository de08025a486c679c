V-to-I loop gain of jr_vti inside the whole circuit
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
rts0 tsel0 0 1k
rts1 tsel1 0 1k

* blocks, wired as in jr_analog with its strap resistances, except the break between rv and fb
xvti vddh 0 vbg rv fb vset idac iamp irep vsetn idacn iampn irepn jr_vti
xdac vdd vddh 0 idac vset q0 q1 q2 q3 q4 q5 q6 q7 jr_trim_dac
xdacn vdd vddh 0 idacn vsetn q0 q1 q2 q3 q4 q5 q6 q7 jr_trim_dac_n
xuvlo vdd vddh 0 vbg idac uvok jr_uvlo
xamp vdd vddh 0 en vset vr gn iamp enh enbh uvok jr_error_amp
xcore vdd vddo vddh vssc gn vr vrefc irep enh enbh isns snsen snsenb jr_core
rvddo vdd vddo {r_vddo_ohm}
rvref vrefc vref {r_vref_ohm}
rvss vssc 0 {r_vss_ohm}
xampn vddh 0 vsetn vrn gnn iampn enh enbh jr_error_amp_n
xcoren vdd vddon vddh vssn gnn vrn vrefnc irepn enh enbh isnsn snsenn snsenbn jr_core_n
rvddon vdd vddon {r_vddo_ohm}
rvrefn vrefnc vrefn {r_vref_ohm}
rvssn vssn 0 {r_vss_ohm}
xmux vdd vddh 0 tsel0 tsel1 0 vref vr isns vrefn vrn isnsn atest snsen snsenb snsenn snsenbn jr_test_mux

* loads
xcref vref 0 cap_cmim w=36.5u l=36.5u
xcrefn vrefn 0 cap_cmim w=36.5u l=36.5u
cat atest 0 20p

* loop break, closed at dc
* Voltage and current are injected in two runs and combined as in Tian's method,
* so the loading of both sides of the break stays in place.
vinj fb rv dc 0 ac 0
iinj 0 fb dc 0 ac 0

.control
op
print v(rv) v(fb) v(vset)

* jr_vti's mirror margins are printed by the bias bench, from an operating point of the same blocks

alter vinj acmag=1
ac dec 20 1 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 1g

let tv = -ac1.v(rv)/ac1.v(fb)
let ia = -ac2.i(vinj)
let ti = -ia/(1 + ia)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_deg at=f_unity

let phase_margin_deg = 180 + phase_unity
let ugf_mhz = f_unity/1e6
let dc_gain_db = loop_db[0]
print phase_margin_deg ugf_mhz dc_gain_db
.endc
.end
