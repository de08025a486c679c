* jr_top
.include jr_analog.sp
.include jr_ctrl.sp

.subckt jr_top VDD VDDH VSS VBG EN TCLK STROBE RST_N TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIM6 TRIM7 TSEL_IN0 TSEL_IN1 VREF ATEST

xctrl VDD VSS TCLK STROBE RST_N TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
+ TSEL_IN0 TSEL_IN1 q0 q1 q2 q3 q4 q5 q6 q7 tsel0 tsel1 jr_ctrl

xanalog VDD VDDH VSS VBG EN q0 q1 q2 q3 q4 q5 q6 q7 tsel0 tsel1 VREF ATEST jr_analog
.ends jr_top
