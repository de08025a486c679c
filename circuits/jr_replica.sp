* jr_replica
.subckt jr_replica VDD VDDH VSS GN VR GP GNF GPF VCAS IREP ENH ENBH SNSEN SNSENB

* replica pair, one output unit at 100 uA; pmos well on its own source
* its gates are the filtered ones, so the filter lag and the supply coupling into the
* output gates sit inside the loop
xrn VDD GNF VR VSS sg13_lv_nmos w=24u l=0.2u ng=4
xrp VSS GPF VR VR sg13_lv_pmos w=30u l=0.13u ng=6

* gp branch sets GN - GP; half a unit, finger for finger, so its qx sits within 10 mV
* of VR. Its diode-connected PMOS has V_SD = V_SG (0.39 to 0.55 V) where a unit's has
* VR (0.8 V), and at the same gate drive the unit's short channel then carries 1.22 times
* the density at typical, so 42 uA (4.2 I_REP) gives about 100 uA a unit. The unit
* current follows I_REP, which falls with wcs resistors (83 to 125 uA over the corners)
xqn VDD GN qx VSS sg13_lv_nmos w=12u l=0.2u ng=2
xqp GP GP qx qx sg13_lv_pmos w=15u l=0.13u ng=3
xqs GP IREP VSS VSS sg13_lv_nmos w=42u l=1u ng=4
xqd IREP IREP VSS VSS sg13_lv_nmos w=10u l=1u

* sense cascode gate, one hv vgs above VDD, and off with VCAS grounded unless TSEL
* selects the sense current; the sense copy and this bias draw 60 uA from VDDH
xvs vs IREP VSS VSS sg13_lv_nmos w=10u l=1u
xvg vq SNSEN vs VSS sg13_hv_nmos w=2u l=0.45u
xvc vp VDD vq VSS sg13_hv_nmos w=2u l=0.45u
xvo VCAS SNSENB VSS VSS sg13_hv_nmos w=1u l=0.45u
xvp vp vp VDDH VDDH sg13_hv_pmos w=4u l=1u
xvm VCAS vp VDDH VDDH sg13_hv_pmos w=4u l=1u
xvd VCAS VCAS VDD VSS sg13_hv_nmos w=2u l=0.45u

* gn to vr limiter, a backstop only: it conducts 1 nA at GN - VR of 0.9 to 1.4 V and holds
* 2.2 to 2.6 V at 40 uA, so it cannot keep the replica nmos under 1.65 V; jr_uvlo and
* the gn to vdd clamp below do (doc/design_notes.rst)
xl1 GN GN lm VSS sg13_hv_nmos w=2u l=0.45u
xl2 lm lm VR VSS sg13_hv_nmos w=2u l=0.45u

* gn to vdd clamp: one hv diode, so GN stays within a threshold of VDD however low VDD is
* (VDD + 1.3 to 1.4 V at 40 uA); 4/1 um leaks under 2 nA with GN 0.6 V above VDD
xlc GN GN VDD VSS sg13_hv_nmos w=4u l=1u

* output gate filters, 2.5 kohm and 4.5 pF; c_f is also the loop's dominant pole, so no
* other compensation is needed. c_f sets the gate kick from VREF, and so the shift of
* VREF under a one-sided load
xrfn GN GNF VSS rppd w=1u l=9.6u
xcfn GNF VSS cap_cmim w=54.7u l=54.7u
xrfp GP GPF VSS rppd w=1u l=9.6u
xcfp GPF VSS cap_cmim w=54.7u l=54.7u

* default-on pull-downs while EN is low, VDD is absent or jr_uvlo locks the buffer out
xpd1 GN ENBH VSS VSS sg13_hv_nmos w=1u l=0.45u
xpd2 GP ENBH VSS VSS sg13_hv_nmos w=1u l=0.45u
xpd3 GNF ENBH VSS VSS sg13_hv_nmos w=1u l=0.45u
xpd4 GPF ENBH VSS VSS sg13_hv_nmos w=1u l=0.45u
xpd5 IREP ENBH VSS VSS sg13_hv_nmos w=1u l=0.45u
* the limiter's middle node and VR, which only leakage defines while GN and GP are low
xpd6 lm ENBH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xpd7 VR ENBH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* sense cascode gate to VDD, so that the sense copy's drain, which its cascode would
* otherwise lift to VCAS less a subthreshold vgs with no current in it, stays under VDD
xpd8 VCAS ENBH VDD VSS sg13_hv_nmos w=2u l=0.45u
* and 1 pF from VCAS to VDD, so that VCAS, released, rises over about 50 ns, while GNF
* comes up and the sense copy takes its current
xcvcas VCAS VDD cap_cmim w=25.8u l=25.8u

.ends jr_replica
