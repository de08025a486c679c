* loop: replica loops of both sides, each broken at its error amplifier's inverting input
.include ../circuits/jr_analog.sp
.param vdd=1.2 vddh=3.3
* Sparse 1.3 in place of the configuration's KLU, which took 59 s here against 36 s
.options sparse

vdd vdd 0 {vdd}
* the N-side's core and DAC on a source of their own, so that iq_ua stays the P-side's
vddn vddn 0 {vdd}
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
rs2 0 ts2 1k
vts1 ts10 0 0
rs1 ts10 ts1 1k
ratest atest 0 10meg
catest atest 0 20p
xwire vref 0 cparasitic c=0.5p
xcs vref 0 cap_cmim w=36.5u l=36.5u
* VREFN with its switch open, wiring only
xwiren vrefn 0 cparasitic c=0.5p

* the blocks of jr_analog with its strap resistances, vr reaching the amplifier through the break
xvti vddh 0 vbg rv rv vset idac iamp irep vsetn idacn iampn irepn jr_vti
xdac vdd vddh 0 idac vset q0 q1 q2 q3 q4 q5 q6 q7 jr_trim_dac
xdacn vddn vddh 0 idacn vsetn qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 jr_trim_dac_n
xuvlo vdd vddh 0 vbg idac uvok jr_uvlo
xamp vdd vddh 0 en vset vrin gn iamp enh enbh uvok jr_error_amp
xcore vdd vddo vddh vssc gn vr vrefc irep enh enbh isns snsen snsenb jr_core
rvddo vdd vddm {r_vddo_ohm}
vunits vddm vddo 0
rvref vrefc vref {r_vref_ohm}
rvss vssc 0 {r_vss_ohm}
xampn vddh 0 vsetn vrnin gnn iampn enh enbh jr_error_amp_n
xcoren vddn vddon vddh vssn gnn vrn vrefnc irepn enh enbh isnsn snsenn snsenbn jr_core_n
rvddon vddn vddnm {r_vddo_ohm}
vunitsn vddnm vddon 0
rvrefn vrefnc vrefn {r_vref_ohm}
rvssn vssn 0 {r_vss_ohm}
xmux vdd vddh 0 ts0 ts1 ts2 vref vr isns vrefn vrn isnsn atest snsen snsenb snsenn snsenbn jr_test_mux

* closed for dc, open above a fraction of a hertz
lbreak vr vrin 1g
cinject vrin inject 1g
vinject inject 0 dc 0 ac 1
lbreakn vrn vrnin 1g
cinjectn vrnin injectn 1g
vinjectn injectn 0 dc 0 ac 0

* output impedance of VREFN, switch open
iprobe 0 vrefn dc 0 ac 0

.control
save vr vrin vdd xcore.gp vdd#branch vunits#branch vrn vrnin vrefn gnn vddn#branch vunitsn#branch
op
let gp_mv = v(xcore.gp)*1e3
echo "gp_mv = $&gp_mv"

* quiescent current from VDD, nearly all of it in the output array and the replica
let iq_ua = -i(vdd)*1e6
echo "iq_ua = $&iq_ua"

* standing current of one output unit: the VDDO strap feeds only the ten units' drains
let unit_ua = i(vunits)*1e6/10
echo "unit_ua = $&unit_ua"

* the N-side's standing current from VDD, its replica and ten units, and one unit's
let iq_n_ua = -i(vddn)*1e6
echo "iq_n_ua = $&iq_n_ua"
let unit_n_ua = i(vunitsn)*1e6/10
echo "unit_n_ua = $&unit_n_ua"
let gnn_mv = v(gnn)*1e3
echo "gnn_mv = $&gnn_mv"
let vsupply = v(vdd)
set supply = "$&vsupply"
ac dec 20 10 1g
let loopgain = -v(vr)/v(vrin)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf
meas ac dc_gain_db find gain_db at=10
let phase_margin_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
meas ac gain_1mhz_db find gain_db at=1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "loop_gain_1mhz_db = $&gain_1mhz_db"

* the N-side's loop
alter vinject ac = 0
alter vinjectn ac = 1
ac dec 20 10 1g
let loopgain = -v(vrn)/v(vrnin)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac ugf_n when gain_db=0 fall=1
meas ac phase_ugf_n find phase_deg at=ugf_n
meas ac dc_gain_n_db find gain_db at=10
let phase_margin_n_deg = 180 + phase_ugf_n
let ugf_n_mhz = ugf_n/1e6
meas ac gain_1mhz_n_db find gain_db at=1e6
echo "phase_margin_n_deg = $&phase_margin_n_deg"
echo "ugf_n_mhz = $&ugf_n_mhz"
echo "dc_gain_n_db = $&dc_gain_n_db"
echo "loop_gain_1mhz_n_db = $&gain_1mhz_n_db"

* VREFN's output impedance with the switch open: its largest value from 1 kHz up against
* its value at 1 kHz; the curve is written to loop_zout_n.dat
alter vinjectn ac = 0
alter iprobe ac = 1
ac dec 20 1k 10g
let zout_db = db(v(vrefn))
meas ac zout_lf_db find zout_db at=1e3
meas ac zout_peak_db max zout_db from=1e3 to=10e9
wrdata loop_zout_n.dat zout_db
let zout_n_lf_ohm = 10^(zout_lf_db/20)
let zout_n_peaking_db = zout_peak_db - zout_lf_db
echo "zout_n_lf_ohm = $&zout_n_lf_ohm"
echo "zout_n_peaking_db = $&zout_n_peaking_db"
alter iprobe ac = 0
alter vinject ac = 1

* again with VR on ATEST and 20 pF of pin
alter vts1 dc = $supply
op
ac dec 20 10 1g
let loopgain = -v(vr)/v(vrin)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac ugf_pin when gain_db=0 fall=1
meas ac phase_pin find phase_deg at=ugf_pin
let phase_margin_pin_deg = 180 + phase_pin
echo "phase_margin_pin_deg = $&phase_margin_pin_deg"
.endc
.end
