* bias: operating point of jr_analog's blocks, both sides: standing currents and jr_vti's mirror margins
.include ../circuits/jr_analog.sp
.param vdd=1.2 vddh=3.3

* The blocks are wired as in jr_analog, with its strap resistances, and every loop closed.
* The N-side's core and DAC are on a source of their own, so that iq_ua stays the P-side's,
* and each side's ten output units on a source of their own. One operating point and no
* .ac, so that the mismatch rows on these figures cost a few seconds a sample.
vdd vdd 0 {vdd}
vddn vddn 0 {vdd}
vddh vddh 0 {vddh}
vbg vbg0 0 1.2
rbg vbg0 vbg 1k
ven en0 0 {vdd}
ren en0 en 1k
* code 128 on both DACs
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
* test mux open
rs0 0 ts0 1k
rs1 0 ts1 1k
rs2 0 ts2 1k
ratest atest 0 10meg

xvti vddh 0 vbg rv rv vset idac iamp irep vsetn idacn iampn irepn jr_vti
xdac vdd vddh 0 idac vset q0 q1 q2 q3 q4 q5 q6 q7 jr_trim_dac
xdacn vddn vddh 0 idacn vsetn qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 jr_trim_dac_n
xuvlo vdd vddh 0 vbg idac uvok jr_uvlo
xamp vdd vddh 0 en vset vr gn iamp enh enbh uvok jr_error_amp
xcore vdd vddo vddh vssc gn vr vrefc irep enh enbh isns snsen snsenb jr_core
rvddo vdd vddm {r_vddo_ohm}
vunits vddm vddo 0
rvref vrefc vref {r_vref_ohm}
rvss vssc 0 {r_vss_ohm}
xampn vddh 0 vsetn vrn gnn iampn enh enbh jr_error_amp_n
xcoren vddn vddon vddh vssn gnn vrn vrefnc irepn enh enbh isnsn snsenn snsenbn jr_core_n
rvddon vddn vddnm {r_vddo_ohm}
vunitsn vddnm vddon 0
rvrefn vrefnc vrefn {r_vref_ohm}
rvssn vssn 0 {r_vss_ohm}
xmux vdd vddh 0 ts0 ts1 ts2 vref vr isns vrefn vrn isnsn atest snsen snsenb snsenn snsenbn jr_test_mux

.control
op
let vref_mv = v(vref)*1e3
let vrefn_mv = v(vrefn)*1e3
echo "vref_mv = $&vref_mv"
echo "vrefn_mv = $&vrefn_mv"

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

* V_DS - V_DSAT of jr_vti's current mirrors of both sides, their cascodes and the
* amplifier's tail; the smallest is the figure, and the N-side branches' smallest is
* printed apart
let margins = vector(21)
let margins[0] = @n.xvti.xmvti.nsg13_hv_pmos[vds] - @n.xvti.xmvti.nsg13_hv_pmos[vdss]
let margins[1] = @n.xvti.xmset.nsg13_hv_pmos[vds] - @n.xvti.xmset.nsg13_hv_pmos[vdss]
let margins[2] = @n.xvti.xmdac.nsg13_hv_pmos[vds] - @n.xvti.xmdac.nsg13_hv_pmos[vdss]
let margins[3] = @n.xvti.xmamp.nsg13_hv_pmos[vds] - @n.xvti.xmamp.nsg13_hv_pmos[vdss]
let margins[4] = @n.xvti.xmrep.nsg13_hv_pmos[vds] - @n.xvti.xmrep.nsg13_hv_pmos[vdss]
let margins[5] = @n.xvti.xmb.nsg13_hv_pmos[vds] - @n.xvti.xmb.nsg13_hv_pmos[vdss]
let margins[6] = @n.xvti.xcvti.nsg13_hv_pmos[vds] - @n.xvti.xcvti.nsg13_hv_pmos[vdss]
let margins[7] = @n.xvti.xcset.nsg13_hv_pmos[vds] - @n.xvti.xcset.nsg13_hv_pmos[vdss]
let margins[8] = @n.xvti.xcdac.nsg13_hv_pmos[vds] - @n.xvti.xcdac.nsg13_hv_pmos[vdss]
let margins[9] = @n.xvti.xcamp.nsg13_hv_pmos[vds] - @n.xvti.xcamp.nsg13_hv_pmos[vdss]
let margins[10] = @n.xvti.xcrep.nsg13_hv_pmos[vds] - @n.xvti.xcrep.nsg13_hv_pmos[vdss]
let margins[11] = @n.xvti.xtail.nsg13_hv_nmos[vds] - @n.xvti.xtail.nsg13_hv_nmos[vdss]
let margins[12] = @n.xvti.xncas.nsg13_hv_nmos[vds] - @n.xvti.xncas.nsg13_hv_nmos[vdss]
let margins[13] = @n.xvti.xmsetn.nsg13_hv_pmos[vds] - @n.xvti.xmsetn.nsg13_hv_pmos[vdss]
let margins[14] = @n.xvti.xmdacn.nsg13_hv_pmos[vds] - @n.xvti.xmdacn.nsg13_hv_pmos[vdss]
let margins[15] = @n.xvti.xmampn.nsg13_hv_pmos[vds] - @n.xvti.xmampn.nsg13_hv_pmos[vdss]
let margins[16] = @n.xvti.xmrepn.nsg13_hv_pmos[vds] - @n.xvti.xmrepn.nsg13_hv_pmos[vdss]
let margins[17] = @n.xvti.xcsetn.nsg13_hv_pmos[vds] - @n.xvti.xcsetn.nsg13_hv_pmos[vdss]
let margins[18] = @n.xvti.xcdacn.nsg13_hv_pmos[vds] - @n.xvti.xcdacn.nsg13_hv_pmos[vdss]
let margins[19] = @n.xvti.xcampn.nsg13_hv_pmos[vds] - @n.xvti.xcampn.nsg13_hv_pmos[vdss]
let margins[20] = @n.xvti.xcrepn.nsg13_hv_pmos[vds] - @n.xvti.xcrepn.nsg13_hv_pmos[vdss]
print margins
let mirror_margin_mv = vecmin(margins)*1e3
echo "mirror_margin_mv = $&mirror_margin_mv"
let mirror_margin_n_mv = vecmin(margins[13,20])*1e3
echo "mirror_margin_n_mv = $&mirror_margin_n_mv"
.endc
.end
