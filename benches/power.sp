* power: both rails of jr_analog at 250 MS/s into the switched MDAC loads of both sides
.include ../circuits/jr_analog.sp
.include mdac_load.sp
.include mdac_load_n.sp
.include psrr_clocks.inc
.param vdd=1.2 vddh=3.3

* the MDAC's own clock driver sits on its own source, so only the buffer is counted
* The N-side's own blocks (its DAC, amplifier and core) take both rails through sources of
* their own, and its four branches of jr_vti are metered at their outputs, so that the
* P-side's share is the rest
vdd vdd 0 {vdd}
vddn vddn 0 {vdd}
vddload vddload 0 {vdd}
vddh vddh 0 {vddh}
vddhn vddhn 0 {vddh}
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
* N-side code 148: VREFN rises with code, and a die at -3 sigma of its before-trim spread
* (-6.58 mV over 20 samples in the clean-clone CI run of commit a24dbde) trims to about
* code 146
rqn7 hi qn7 1k
rqn6 0 qn6 1k
rqn5 0 qn5 1k
rqn4 hi qn4 1k
rqn3 0 qn3 1k
rqn2 hi qn2 1k
rqn1 0 qn1 1k
rqn0 0 qn0 1k
rs0 0 ts0 1k
rs1 0 ts1 1k
rs2 0 ts2 1k
ratest atest 0 10meg
catest atest 0 20p

* the blocks of jr_analog with its strap resistances
xvti vddh 0 vbg rv rv vset idac iamp irep vsetn idacnm iampnm irepnm jr_vti
vidacn idacnm idacn 0
viampn iampnm iampn 0
virepn irepnm irepn 0
xdac vdd vddh 0 idac vset q0 q1 q2 q3 q4 q5 q6 q7 jr_trim_dac
xdacn vddn vddhn 0 idacn vsetn qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 jr_trim_dac_n
xuvlo vdd vddh 0 vbg idac uvok jr_uvlo
xamp vdd vddh 0 en vset vr gn iamp enh enbh uvok jr_error_amp
xcore vdd vddo vddh vssc gn vr vrefc irep enh enbh isns snsen snsenb jr_core
rvddo vdd vddo {r_vddo_ohm}
rvref vrefc vref {r_vref_ohm}
rvss vssc 0 {r_vss_ohm}
xampn vddhn 0 vsetn vrn gnn iampn enh enbh jr_error_amp_n
xcoren vddn vddon vddhn vssn gnn vrn vrefnc irepn enh enbh isnsn snsenn snsenbn jr_core_n
rvddon vddn vddon {r_vddo_ohm}
rvrefn vrefnc vrefn {r_vref_ohm}
rvssn vssn 0 {r_vss_ohm}
xmux vdd vddh 0 ts0 ts1 ts2 vref vr isns vrefn vrn isnsn atest snsen snsenb snsenn snsenbn jr_test_mux

xwire vref 0 cparasitic c=0.5p
xload vref ck ckn cknb ckp ckpb low high vddload 0 mdac_load
xwiren vrefn 0 cparasitic c=0.5p
xloadn vrefn ckb ckn cknb ckp ckpb lown vddload 0 mdac_load_n

* The average needs no 10 ps step limit: with steps of up to 100 ps, which the truncation
* error and the clock edges' breakpoints shorten, it reads 0.04 % higher at slow_hot in
* half the time (doc/design_notes.rst).
.tran 10p 89n 0 100p

.control
save vdd vddh vdd#branch vddh#branch vddn#branch vddhn#branch vidacn#branch viampn#branch virepn#branch @n.xvti.xmsetn.nsg13_hv_pmos[ids]
run

* sixteen whole cycles after five of warm-up
meas tran i_vdd avg i(vdd) from=21n to=85n
meas tran i_vddh avg i(vddh) from=21n to=85n
meas tran i_vddn avg i(vddn) from=21n to=85n
meas tran i_vddhn avg i(vddhn) from=21n to=85n
* I_SETN stays inside jr_vti, in R_SETN, so it is read from its mirror device
let i_branches_n = i(vidacn) + i(viampn) + i(virepn) + @n.xvti.xmsetn.nsg13_hv_pmos[ids]
meas tran i_vti_n avg i_branches_n from=21n to=85n
let i_vti_n_ua = i_vti_n*1e6
echo "i_vti_n_ua = $&i_vti_n_ua"

meas tran v_vdd avg v(vdd) from=21n to=85n
meas tran v_vddh avg v(vddh) from=21n to=85n
let p_vdd_n = -i_vddn*v_vdd
let p_vddh_n = (-i_vddhn + i_vti_n)*v_vddh
let p_vdd = -i_vdd*v_vdd
let p_vddh = -i_vddh*v_vddh - i_vti_n*v_vddh
let power_mw = (p_vdd + p_vddh)*1e3
let power_vdd_mw = p_vdd*1e3
let power_vddh_mw = p_vddh*1e3
let power_n_mw = (p_vdd_n + p_vddh_n)*1e3
let power_vdd_n_mw = p_vdd_n*1e3
let power_vddh_n_mw = p_vddh_n*1e3
let power_total_mw = power_mw + power_n_mw
echo "power_mw = $&power_mw"
echo "power_n_mw = $&power_n_mw"
echo "power_total_mw = $&power_total_mw"
echo "power_vdd_n_mw = $&power_vdd_n_mw"
echo "power_vddh_n_mw = $&power_vddh_n_mw"
let trim_code = 168
echo "trim_code = $&trim_code"
echo "power_vdd_mw = $&power_vdd_mw"
echo "power_vddh_mw = $&power_vddh_mw"
.endc
.end
