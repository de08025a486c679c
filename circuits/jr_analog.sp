* jr_analog
.include jr_vti.sp
.include jr_trim_dac.sp
.include jr_trim_dac_n.sp
.include jr_error_amp.sp
.include jr_error_amp_n.sp
.include jr_replica.sp
.include jr_output.sp
.include jr_core.sp
.include jr_replica_n.sp
.include jr_output_n.sp
.include jr_core_n.sp
.include jr_test_mux.sp
.include jr_uvlo.sp
.include jr_core_r.inc

.subckt jr_analog VDD VDDH VSS VBG EN TRIM_Q0 TRIM_Q1 TRIM_Q2 TRIM_Q3 TRIM_Q4 TRIM_Q5 TRIM_Q6 TRIM_Q7
+ TRIMN_Q0 TRIMN_Q1 TRIMN_Q2 TRIMN_Q3 TRIMN_Q4 TRIMN_Q5 TRIMN_Q6 TRIMN_Q7 TSEL0 TSEL1 TSEL2
+ VREF VREFN ATEST

* bias and set points, up whenever VDDH is
xvti VDDH VSS VBG rv rv vset idac iamp irep vsetn idacn iampn irepn jr_vti

xdac VDD VDDH VSS idac vset TRIM_Q0 TRIM_Q1 TRIM_Q2 TRIM_Q3 TRIM_Q4 TRIM_Q5 TRIM_Q6 TRIM_Q7 jr_trim_dac
xdacn VDD VDDH VSS idacn vsetn TRIMN_Q0 TRIMN_Q1 TRIMN_Q2 TRIMN_Q3 TRIMN_Q4 TRIMN_Q5 TRIMN_Q6 TRIMN_Q7
+ jr_trim_dac_n

* under-voltage lockout on VDD, biased from the DAC reference; disables both sides as EN
* low does
xuvlo VDD VDDH VSS VBG idac uvok jr_uvlo

* P-side replica loop
xamp VDD VDDH VSS EN vset vr gn iamp enh enbh uvok jr_error_amp
xcore VDD vddo VDDH vssc gn vr vrefc irep enh enbh isns snsen snsenb jr_core
* series resistance of the core's drawn straps (VDDO, VREF and VSS of the output array),
* which the capacitance-only extraction leaves out; values from the layout script
rvddo VDD vddo {r_vddo_ohm}
rvref vrefc VREF {r_vref_ohm}
rvss vssc VSS {r_vss_ohm}

* N-side replica loop, enabled with the P-side's
xampn VDDH VSS vsetn vrn gnn iampn enh enbh jr_error_amp_n
xcoren VDD vddon VDDH vssn gnn vrn vrefnc irepn enh enbh isnsn snsenn snsenbn jr_core_n
* the N core is not drawn yet; its array has the P-side's size, so it takes the P-side's
* strap resistances
rvddon VDD vddon {r_vddo_ohm}
rvrefn vrefnc VREFN {r_vref_ohm}
rvssn vssn VSS {r_vss_ohm}

xmux VDD VDDH VSS TSEL0 TSEL1 TSEL2 VREF vr isns VREFN vrn isnsn ATEST snsen snsenb snsenn snsenbn
+ jr_test_mux
.ends jr_analog
