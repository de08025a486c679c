* jr_error_amp_n
* jr_error_amp's folding sinks need 0.34 to 0.40 V of V_dsat, which leaves its output
* cascode in triode with GNN at 0.43 to 0.86 V. Here the sinks are wide (0.12 to 0.15 V)
* and the folding nodes sit 70 to 90 mV above that. The enable levels come from
* jr_error_amp's level shifter.
.subckt jr_error_amp_n VDDH VSS INP INN OUT IAMP ENH ENBH

* bias from the 10 uA of jr_vti
* sink mirror diode: a seventh of a folding sink, same length and finger width
xb0 yb0 IAMP VSS VSS sg13_hv_nmos w=64u l=2u ng=4
* its cascode at half an output cascode's width and current, so that yb0 sits at the
* folding nodes' voltage and the sinks copy the diode at equal V_DS
xb0c IAMP vcn yb0 VSS sg13_hv_nmos w=64u l=1u ng=4
xboff IAMP ENBH VSS VSS sg13_hv_nmos w=1u l=0.45u
* 10 uA into the PMOS bias diode. It is not cascoded, because vcn is made from vbp's
* current: a cascode gated by vcn held the whole bias at zero current in the operating
* point of jr_analog
xb1 vbp IAMP VSS VSS sg13_hv_nmos w=64u l=2u ng=4
xb2 vbp vbp VDDH VDDH sg13_hv_pmos w=4u l=2u
xbpoff vbp ENH VDDH VDDH sg13_hv_pmos w=1u l=0.45u

* while disabled, small pulls hold every node that the bias no longer sets: tail,
* folding nodes, the sink-mirror cascode source, NMOS cascode gate and OUT low; PMOS
* cascode gate, mirror gate and mirror drains at VDDH
xtoff tail ENBH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xf1off fold1 ENBH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xf2off fold2 ENBH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xcnoff vcn ENBH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xy0off yb0 ENBH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xooff OUT ENBH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xcpoff vcp ENH VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
xmoff mir ENH VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
xt1off top1 ENH VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
xt2off top2 ENH VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u

* NMOS cascode gate: one hv diode at 10 uA whose V_GS exceeds a cascode's by the folding
* node voltage; 2.3/1 um puts the folding nodes at 0.20 V (ss, 0 C) to 0.24 V (ss, 85 C),
* which follows the sinks' V_dsat over temperature
xcn0 vcn vbp VDDH VDDH sg13_hv_pmos w=4u l=2u
xcn1 vcn vcn VSS VSS sg13_hv_nmos w=2.3u l=1u
* PMOS cascode gate, as in jr_error_amp: the output high end (0.73 V) is far from VDDH
xcp0 vcp IAMP VSS VSS sg13_hv_nmos w=64u l=2u ng=4
xcp1 vcp vcp VDDH VDDH sg13_hv_pmos w=1.5u l=2u

* input pair, 50 uA a side (tail 10 times the bias diode). The loop gain at 1 MHz, which
* cancels the followers' supply feedthrough, scales with its gm; 0.5 um rather than 1 um
* raises gm/I_D and gives 2 dB more at 1 MHz. Wells on the tail, so no body effect.
xtail tail vbp VDDH VDDH sg13_hv_pmos w=40u l=2u
xinp fold1 INP tail tail sg13_hv_pmos w=240u l=0.5u ng=24
xinn fold2 INN tail tail sg13_hv_pmos w=240u l=0.5u ng=24

* folding sinks, 70 uA each, leaving 20 uA in each cascode branch; wide for a low V_dsat
* (0.12 to 0.15 V) and 2 um long for output resistance at 70 to 90 mV above it
xs1 fold1 IAMP VSS VSS sg13_hv_nmos w=448u l=2u ng=28
xs2 fold2 IAMP VSS VSS sg13_hv_nmos w=448u l=2u ng=28
* output cascodes: wide for a low V_dsat (0.11 to 0.14 V at 20 uA), 1 um for gm r_o
xc1 mir vcn fold1 VSS sg13_hv_nmos w=128u l=1u ng=8
xc2 OUT vcn fold2 VSS sg13_hv_nmos w=128u l=1u ng=8

* cascoded mirror load; the mirror is 4/1 um rather than jr_error_amp's 8/2 um, since its
* pole costs phase margin (5 degrees more at fast_hot)
xm1 top1 mir VDDH VDDH sg13_hv_pmos w=4u l=1u
xm2 top2 mir VDDH VDDH sg13_hv_pmos w=4u l=1u
xm3 mir vcp top1 VDDH sg13_hv_pmos w=8u l=0.5u
xm4 OUT vcp top2 VDDH sg13_hv_pmos w=8u l=0.5u
.ends jr_error_amp_n
