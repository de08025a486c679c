* jr_replica_n
.subckt jr_replica_n VDD VDDH VSS GNN VRN GNNF GSF VCAS IREPN ENH ENBH SNSEN SNSENB

* replica unit, one output unit on the filtered gates, so the filter lag and the supply
* coupling into the output gates sit inside the loop. The sink sets the standing current
* and the follower carries it: 98 uA (ss, 0 C) to 125 uA (ff, 85 C) a unit, with GNN at
* 0.64 to 0.47 V. The follower is twice the P-side's nmos: its gm at the end of a sinking
* event, when it comes back from off, sets the last of the settling (2.0 to 1.8 ns at
* ss, 85 C for 24u to 48u)
xrn VDD GNNF VRN VSS sg13_lv_nmos w=48u l=0.2u ng=8
* sink 1 um long, for a standing current within 2.1 % sigma over the units and for its
* output resistance; at 8u/1u a finger it copies the bias diode 5:1
xrs VRN GSF VSS VSS sg13_lv_nmos w=40u l=1u ng=5

* sink bias diode, one finger of a sink at IREPN (24 uA from jr_vti), so each sink
* carries 5 IREPN; one finger of 8u/1u rather than 2u/0.5u, since its own mismatch moves
* every sink together (5.4 % sigma/mean of the standing current at 2u/0.5u, 2.1 % at 8u/1u)
xsd IREPN IREPN VSS VSS sg13_lv_nmos w=8u l=1u

* sense cascode gate, as on the P-side: one hv vgs above VDD, and off with VCAS grounded
* unless TSEL2 and TSEL select the sense current; half the diode's width for 12 uA
xvs vs IREPN VSS VSS sg13_lv_nmos w=4u l=1u
xvg vq SNSEN vs VSS sg13_hv_nmos w=2u l=0.45u
xvc vp VDD vq VSS sg13_hv_nmos w=2u l=0.45u
xvo VCAS SNSENB VSS VSS sg13_hv_nmos w=1u l=0.45u
xvp vp vp VDDH VDDH sg13_hv_pmos w=4u l=1u
xvm VCAS vp VDDH VDDH sg13_hv_pmos w=4u l=1u
xvd VCAS VCAS VDD VSS sg13_hv_nmos w=2u l=0.45u

* gnn to vrn limiter, a backstop only, as on the P-side
xl1 GNN GNN lm VSS sg13_hv_nmos w=2u l=0.45u
xl2 lm lm VRN VSS sg13_hv_nmos w=2u l=0.45u
* gnn to vdd clamp: GNN comes from VDDH, so one hv diode holds it within a threshold of
* VDD however low VDD is, and the replica follower's oxide under 1.65 V
xlc GNN GNN VDD VSS sg13_hv_nmos w=4u l=1u

* follower gate filter, 2.5 kohm and 9 pF, also the loop's dominant pole. The followers'
* gate-source capacitance kicks GNNF at each event; at 4.5 pF, as on the P-side, that
* kick left -0.43 mV of steady shift under sourcing events at ss, 85 C, and 9 pF leaves
* under 0.1 mV (doc/design_notes.rst)
xrfn GNN GNNF VSS rppd w=1u l=9.6u
xcfn GNNF VSS cap_cmim w=54.7u l=54.7u
xcfn2 GNNF VSS cap_cmim w=54.7u l=54.7u
* sink gate filter, 10 kohm and 3 pF: it holds the eleven sinks' gate against the
* drain kick of each event and filters the bias diode's noise; no capacitor couples it to
* VREFN (doc/design_notes.rst)
xrfs IREPN GSF VSS rppd w=1u l=38.5u
xcfs GSF VSS cap_cmim w=44.7u l=44.7u

* default-on pull-downs while EN is low, VDD is absent or jr_uvlo locks both sides out;
* with both gates low both devices of every unit are off
xpd1 GNN ENBH VSS VSS sg13_hv_nmos w=1u l=0.45u
xpd2 GNNF ENBH VSS VSS sg13_hv_nmos w=1u l=0.45u
xpd3 GSF ENBH VSS VSS sg13_hv_nmos w=1u l=0.45u
xpd4 IREPN ENBH VSS VSS sg13_hv_nmos w=1u l=0.45u
* the limiter's middle node and VRN, which only leakage defines while the gates are low
xpd6 lm ENBH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xpd7 VRN ENBH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* sense cascode gate to VDD and 1 pF to VDD, as on the P-side
xpd8 VCAS ENBH VDD VSS sg13_hv_nmos w=2u l=0.45u
xcvcas VCAS VDD cap_cmim w=25.8u l=25.8u
.ends jr_replica_n
