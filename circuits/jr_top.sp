* jr_top
.include jr_analog.sp
.include jr_ctrl.sp

.subckt jr_top VDD VDDH VSS VBG EN TCLK STROBE RST_N TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIM6 TRIM7 TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4 TRIMN5 TRIMN6 TRIMN7 TSEL_IN0 TSEL_IN1 VREF VREFN
+ ATEST

xctrl VDD VSS TCLK STROBE RST_N TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
+ TSEL_IN0 TSEL_IN1 q0 q1 q2 q3 q4 q5 q6 q7 tsel0 tsel1 jr_ctrl

* the N-side's code comes straight from its pins and ATEST stays on the P-side, until the
* controller has the N-side's register and side select
xanalog VDD VDDH VSS VBG EN q0 q1 q2 q3 q4 q5 q6 q7 TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4 TRIMN5 TRIMN6
+ TRIMN7 tsel0 tsel1 VSS VREF VREFN ATEST jr_analog
.ends jr_top
