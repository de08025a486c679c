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

* V_DS - V_DSAT of the current mirrors of both sides, their cascodes and the amplifier's
* tail; the smallest is the figure, and the N-side branches' smallest is printed apart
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
