* jr_replica
.subckt jr_replica VDD VDDH VSS GN VR GP GNF GPF VCAS IREP ENH ENBH

* replica pair, one output unit at 100 uA; pmos well on its own source
xrn VDD GN VR VSS sg13_lv_nmos w=24u l=0.2u ng=4
xrp VSS GP VR VR sg13_lv_pmos w=30u l=0.13u ng=6

* gp branch at 10 uA sets GN - GP; sized 1.33 times a tenth of a unit, which
* the differing body effect of xqn needs for 100 uA a unit
xqn VDD GN qx VSS sg13_lv_nmos w=3.2u l=0.2u
xqp GP GP qx qx sg13_lv_pmos w=4u l=0.13u
xqs GP IREP VSS VSS sg13_lv_nmos w=10u l=1u
xqd IREP IREP VSS VSS sg13_lv_nmos w=10u l=1u

* sense cascode gate, one hv vgs above VDD
xvs vq IREP VSS VSS sg13_lv_nmos w=10u l=1u
xvc vp VDD vq VSS sg13_hv_nmos w=2u l=0.45u
xvp vp vp VDDH VDDH sg13_hv_pmos w=4u l=1u
xvm VCAS vp VDDH VDDH sg13_hv_pmos w=4u l=1u
xvd VCAS VCAS VDD VSS sg13_hv_nmos w=2u l=0.45u

* gn to vr limiter, thin-oxide gate held under 1.65 V at start-up
xl1 GN GN lm VSS sg13_hv_nmos w=2u l=0.45u
xl2 lm lm VR VSS sg13_hv_nmos w=2u l=0.45u

* loop compensation; c_fn behind r_fn does most of it below 10 MHz
xcc GN VSS cap_cmim w=15u l=15u

* output gate filters, 7.5 kohm and 2 pF for 15 ns; a larger c_f would load GN and
* cost loop gain at 1 MHz, where the loop cancels the followers' own supply feedthrough
xrfn GN GNF VSS rppd w=1u l=28.8u
xcfn GNF VSS cap_cmim w=36.5u l=36.5u
xrfp GP GPF VSS rppd w=1u l=28.8u
xcfp GPF VSS cap_cmim w=36.5u l=36.5u

* default-on pull-downs while EN is low or VDD is absent
xpd1 GN ENBH VSS VSS sg13_hv_nmos w=1u l=0.45u
xpd2 GP ENBH VSS VSS sg13_hv_nmos w=1u l=0.45u
xpd3 GNF ENBH VSS VSS sg13_hv_nmos w=1u l=0.45u
xpd4 GPF ENBH VSS VSS sg13_hv_nmos w=1u l=0.45u
xpd5 IREP ENBH VSS VSS sg13_hv_nmos w=1u l=0.45u

.ends jr_replica
