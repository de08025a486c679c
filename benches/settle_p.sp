* settle_p: the P-side alone into its switched 2 pF MDAC load, for the drawn core's own sign-off and the model's reference
.include ../circuits/jr_analog.sp
.include mdac_load.sp
.include settle_clocks.inc
.param vdd=1.2 vddh=3.3
* Sparse 1.3 in place of the configuration's KLU: in the model's copy of this deck, whose
* netlist comes in another order, KLU's operating point at slow_cold failed and landed VREF
* at 130 mV
.options sparse

* jr_analog's P-side blocks, wired as in jr_analog with its strap resistances. The N-side's
* DAC, amplifier and core are left out, which takes a run at typical to 130 s, against
* 187 s for the settle bench; jr_vti's N-side outputs are separate mirror outputs and are left
* open. The mux's N-side inputs see only its open switches and are held at VREFN's level.
* The P-side's figures agree with the settle bench's (doc/design_notes.rst).
.subckt jr_analog_p VDD VDDH VSS VBG EN TRIM_Q0 TRIM_Q1 TRIM_Q2 TRIM_Q3 TRIM_Q4 TRIM_Q5 TRIM_Q6
+ TRIM_Q7 TSEL0 TSEL1 VREF ATEST
xvti VDDH VSS VBG rv rv vset idac iamp irep vsetn idacn iampn irepn jr_vti
xdac VDD VDDH VSS idac vset TRIM_Q0 TRIM_Q1 TRIM_Q2 TRIM_Q3 TRIM_Q4 TRIM_Q5 TRIM_Q6 TRIM_Q7 jr_trim_dac
xuvlo VDD VDDH VSS VBG idac uvok jr_uvlo
xamp VDD VDDH VSS EN vset vr gn iamp enh enbh uvok jr_error_amp
xcore VDD vddo VDDH vssc gn vr vrefc irep enh enbh isns snsen snsenb jr_core
rvddo VDD vddo {r_vddo_ohm}
rvref vrefc VREF {r_vref_ohm}
rvss vssc VSS {r_vss_ohm}
xmux VDD VDDH VSS TSEL0 TSEL1 VSS VREF vr isns vrefn vrn isnsn ATEST snsen snsenb snsenn snsenbn
+ jr_test_mux
vvrefn vrefn VSS 0.2
vvrn vrn VSS 0.2
risnsn isnsn VSS 1meg
.ends jr_analog_p

* supplies and inputs through their source impedances
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vbg vbg0 0 1.2
rbg vbg0 vbg 1k
ven en0 0 {vdd}
ren en0 en 1k
* trim code on the DAC pins: 128 unless a run sets code (--at code=0,255)
.param code=128
vq7 q7s 0 {vdd*(floor(code/128)%2)}
rq7 q7s q7 1k
vq6 q6s 0 {vdd*(floor(code/64)%2)}
rq6 q6s q6 1k
vq5 q5s 0 {vdd*(floor(code/32)%2)}
rq5 q5s q5 1k
vq4 q4s 0 {vdd*(floor(code/16)%2)}
rq4 q4s q4 1k
vq3 q3s 0 {vdd*(floor(code/8)%2)}
rq3 q3s q3 1k
vq2 q2s 0 {vdd*(floor(code/4)%2)}
rq2 q2s q2 1k
vq1 q1s 0 {vdd*(floor(code/2)%2)}
rq1 q1s q1 1k
vq0 q0s 0 {vdd*(floor(code/1)%2)}
rq0 q0s q0 1k
rs0 0 ts0 1k
rs1 0 ts1 1k
ratest atest 0 10meg
catest atest 0 20p

xdut vdd vddh 0 vbg en q0 q1 q2 q3 q4 q5 q6 q7 ts0 ts1 vref atest jr_analog_p

xwire vref 0 cparasitic c=0.5p
xload vref ck ckn cknb ckp ckpb low high vdd 0 mdac_load

* The breakpoints of vgrid (settle_clocks.inc) hold the step to 22 ps or less through
* each measured window, and elsewhere it may grow to 100 ps where a truncation error of
* trtol = 50 allows. At slow_hot this reads 3.4 ps (0.2 %) longer than a 20 ps limit over
* the whole run at the default trtol, with the same steady shifts, on 12128 time points
* against 27323 (doc/design_notes.rst).
.options trtol=50
.tran 20p 365n 0 100p

.control
save vref vdd xload.top xload.gate xdut.xcore.gnf q0 q1 q2 q3 q4 q5 q6 q7
run
.endc

.include settle_vref.inc
.end
