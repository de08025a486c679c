* loop: replica loop broken at the error amplifier's inverting input
.include ../circuits/jr_analog.sp
.param vdd=1.2 vddh=3.3

vdd vdd 0 {vdd}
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
rs0 0 ts0 1k
vts1 ts10 0 0
rs1 ts10 ts1 1k
ratest atest 0 10meg
catest atest 0 20p
xwire vref 0 cparasitic c=0.5p
xcs vref 0 cap_cmim w=36.5u l=36.5u

* the blocks of jr_analog with its strap resistances, vr reaching the amplifier through the break
xvti vddh 0 vbg rv rv vset idac iamp irep jr_vti
xdac vdd vddh 0 idac vset q0 q1 q2 q3 q4 q5 q6 q7 jr_trim_dac
xuvlo vdd vddh 0 vbg idac uvok jr_uvlo
xamp vdd vddh 0 en vset vrin gn iamp enh enbh uvok jr_error_amp
xcore vdd vddo vddh vssc gn vr vrefc irep enh enbh isns snsen snsenb jr_core
rvddo vdd vddm {r_vddo_ohm}
vunits vddm vddo 0
rvref vrefc vref {r_vref_ohm}
rvss vssc 0 {r_vss_ohm}
xmux vdd vddh 0 ts0 ts1 vref vr isns atest snsen snsenb jr_test_mux

* closed for dc, open above a fraction of a hertz
lbreak vr vrin 1g
cinject vrin inject 1g
vinject inject 0 dc 0 ac 1

.control
save vr vrin vdd xcore.gp vdd#branch vunits#branch
op
let gp_mv = v(xcore.gp)*1e3
echo "gp_mv = $&gp_mv"

* quiescent current from VDD, nearly all of it in the output array and the replica
let iq_ua = -i(vdd)*1e6
echo "iq_ua = $&iq_ua"

* standing current of one output unit: the VDDO strap feeds only the ten units' drains
let unit_ua = i(vunits)*1e6/10
echo "unit_ua = $&unit_ua"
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
