* jr_vti

.subckt jr_vti VDDH VSS VBG RV FB VSET IDAC IAMP IREP VSETN IDACN IAMPN IREPN

* error amplifier, 1 uA a side
* FB drives the diode side because the pass device inverts.
xin1 pd FB tail VSS sg13_hv_nmos w=2u l=4u ng=1
xin2 pg VBG tail VSS sg13_hv_nmos w=2u l=4u ng=1
* loads at the mirror's current density, so pd and pg sit together
xld1 pd pd VDDH VDDH sg13_hv_pmos w=1u l=5u ng=1
xld2 pg pd VDDH VDDH sg13_hv_pmos w=1u l=5u ng=1
* tail, 2 uA with 0.1 V of vdsat for the 1.2 V input at ss
xtail tail nb VSS VSS sg13_hv_nmos w=8u l=4u ng=2

* dominant pole, 1 pF on top of the mirror gates
xcappg pg VDDH cap_cmim w=25.8u l=25.8u

* mirror, 2 uA units of 2u/5u for 0.3 % matching at 0.6 V overdrive
xmvti svti pg VDDH VDDH sg13_hv_pmos w=10u l=5u ng=5
xmset sset pg VDDH VDDH sg13_hv_pmos w=106u l=5u ng=53
xmdac sdac pg VDDH VDDH sg13_hv_pmos w=10u l=5u ng=5
xmamp samp pg VDDH VDDH sg13_hv_pmos w=10u l=5u ng=5
xmrep srep pg VDDH VDDH sg13_hv_pmos w=10u l=5u ng=5
* N side, same unit: 38 uA of I_SETN, so that with the N-side DAC's 12 uA at code 128
* V_SETN = 50 uA * 4 kOhm = 0.2 V; 10 uA each to the N-side DAC and amplifier, and 24 uA
* to the sink bias diode of the N-side replica
xmsetn ssetn pg VDDH VDDH sg13_hv_pmos w=38u l=5u ng=19
xmdacn sdacn pg VDDH VDDH sg13_hv_pmos w=10u l=5u ng=5
xmampn sampn pg VDDH VDDH sg13_hv_pmos w=10u l=5u ng=5
xmrepn srepn pg VDDH VDDH sg13_hv_pmos w=24u l=5u ng=12

* cascodes, same density in every branch so all mirror drains match
xcvti RV vcas svti VDDH sg13_hv_pmos w=10u l=1u ng=5
xcset VSET vcas sset VDDH sg13_hv_pmos w=106u l=1u ng=53
xcdac IDAC vcas sdac VDDH sg13_hv_pmos w=10u l=1u ng=5
xcamp IAMP vcas samp VDDH sg13_hv_pmos w=10u l=1u ng=5
xcrep IREP vcas srep VDDH sg13_hv_pmos w=10u l=1u ng=5
xcsetn VSETN vcas ssetn VDDH sg13_hv_pmos w=38u l=1u ng=19
xcdacn IDACN vcas sdacn VDDH sg13_hv_pmos w=10u l=1u ng=5
xcampn IAMPN vcas sampn VDDH sg13_hv_pmos w=10u l=1u ng=5
xcrepn IREPN vcas srepn VDDH sg13_hv_pmos w=24u l=1u ng=12

* bias, 1 uA copy into nb
xmb nb pg VDDH VDDH sg13_hv_pmos w=1u l=5u ng=1
xnb nb nb VSS VSS sg13_hv_nmos w=4u l=4u ng=1
* cascode gate 1.5 V below VDDH, 0.4 V across the mirror
xncas vcas nb VSS VSS sg13_hv_nmos w=4u l=4u ng=1
xpcas vcas vcas VDDH VDDH sg13_hv_pmos w=0.5u l=8u ng=1

* start-up
* The start-up device moves charge from pg into nb, so the current it starts shuts it
* off again and pg is never pulled far below its operating point.
xsup su VSS VDDH VDDH sg13_hv_pmos w=0.3u l=40u ng=1
xsns su nb VSS VSS sg13_hv_nmos w=8u l=2u ng=1
xsdn pg su nb VSS sg13_hv_nmos w=1u l=2u ng=1

* r_vti, 15 units of r_set in series for ratio tracking
xrv1 RV r1 VSS rppd w=1u l=30.87u b=0
xrv2 r1 r2 VSS rppd w=1u l=30.87u b=0
xrv3 r2 r3 VSS rppd w=1u l=30.87u b=0
xrv4 r3 r4 VSS rppd w=1u l=30.87u b=0
xrv5 r4 r5 VSS rppd w=1u l=30.87u b=0
xrv6 r5 r6 VSS rppd w=1u l=30.87u b=0
xrv7 r6 r7 VSS rppd w=1u l=30.87u b=0
xrv8 r7 r8 VSS rppd w=1u l=30.87u b=0
xrv9 r8 r9 VSS rppd w=1u l=30.87u b=0
xrv10 r9 r10 VSS rppd w=1u l=30.87u b=0
xrv11 r10 r11 VSS rppd w=1u l=30.87u b=0
xrv12 r11 r12 VSS rppd w=1u l=30.87u b=0
xrv13 r12 r13 VSS rppd w=1u l=30.87u b=0
xrv14 r13 r14 VSS rppd w=1u l=30.87u b=0
xrv15 r14 VSS VSS rppd w=1u l=30.87u b=0

* r_set 8.0k and c_set 10 pF, 80 ns
* c_set at 10 pF halves the bandwidth of the set-point noise, the largest part of the
* output noise. It is two 5 pF devices because one mim may not exceed 5625 um2
xrset VSET VSS VSS rppd w=1u l=30.87u b=0
xcapset VSET VSS cap_cmim w=57.7u l=57.7u
xcapset2 VSET VSS cap_cmim w=57.7u l=57.7u

* r_setn 4.0k and c_setn 10 pF, 40 ns
* two units of r_set in parallel, so R_SETN tracks R_VTI (R_VTI/30) and the set point
* holds over corners; the same two 5 pF devices as c_set
xrsetn1 VSETN VSS VSS rppd w=1u l=30.87u b=0
xrsetn2 VSETN VSS VSS rppd w=1u l=30.87u b=0
xcapsetn VSETN VSS cap_cmim w=57.7u l=57.7u
xcapsetn2 VSETN VSS cap_cmim w=57.7u l=57.7u

* wire loads
xwpg pg VSS cparasitic c=20f
xwpd pd VSS cparasitic c=20f
xwrv RV VSS cparasitic c=20f
xwnb nb VSS cparasitic c=20f
xwcas vcas VSS cparasitic c=20f
.ends jr_vti
