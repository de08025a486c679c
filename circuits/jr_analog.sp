* jr_analog
.include jr_vti.sp
.include jr_trim_dac.sp
.include jr_error_amp.sp
.include jr_replica.sp
.include jr_output.sp
.include jr_core.sp
.include jr_test_mux.sp
.include jr_uvlo.sp
.include jr_core_r.inc

.subckt jr_analog VDD VDDH VSS VBG EN TRIM_Q0 TRIM_Q1 TRIM_Q2 TRIM_Q3 TRIM_Q4 TRIM_Q5 TRIM_Q6 TRIM_Q7
+ TSEL0 TSEL1 VREF ATEST

* bias and set point, up whenever VDDH is
xvti VDDH VSS VBG rv rv vset idac iamp irep jr_vti

xdac VDD VDDH VSS idac vset TRIM_Q0 TRIM_Q1 TRIM_Q2 TRIM_Q3 TRIM_Q4 TRIM_Q5 TRIM_Q6 TRIM_Q7 jr_trim_dac

* under-voltage lockout on VDD, biased from the DAC reference; disables the buffer as EN
* low does
xuvlo VDD VDDH VSS VBG idac uvok jr_uvlo

* replica loop
xamp VDD VDDH VSS EN vset vr gn iamp enh enbh uvok jr_error_amp
xcore VDD vddo VDDH vssc gn vr vrefc irep enh enbh isns snsen snsenb jr_core
* series resistance of the core's drawn straps (VDDO, VREF and VSS of the output array),
* which the capacitance-only extraction leaves out; values from the layout script
rvddo VDD vddo {r_vddo_ohm}
rvref vrefc VREF {r_vref_ohm}
rvss vssc VSS {r_vss_ohm}

xmux VDD VDDH VSS TSEL0 TSEL1 VREF vr isns ATEST snsen snsenb jr_test_mux
.ends jr_analog
