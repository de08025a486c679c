* jr_error_amp
.subckt jr_error_amp VDD VDDH VSS EN INP INN OUT IAMP ENH ENBH UVOK

* enable buffered on VDD, so nothing enables without VDD
xeb1 enb EN VDD VSS sg13g2_inv_1
xeb2 enl enb VDD VSS sg13g2_inv_1

* level shift to VDDH, gated by the lockout: ENBH goes low only while EN is high and
* jr_uvlo finds VDD above its threshold (UVOK high); the weak load keeps ENBH high
* otherwise, and while VDD or VDDH is absent
xlsn ENBH enl lsx VSS sg13_hv_nmos w=2u l=0.45u
xlsu lsx UVOK VSS VSS sg13_hv_nmos w=2u l=0.45u
xlsp ENBH VSS VDDH VDDH sg13_hv_pmos w=0.3u l=12u
xlin ENH ENBH VSS VSS sg13_hv_nmos w=1u l=0.45u
xlip ENH ENBH VDDH VDDH sg13_hv_pmos w=2u l=0.45u

* bias from the 10 uA of jr_vti
xb0 IAMP IAMP VSS VSS sg13_hv_nmos w=2u l=2u
xboff IAMP ENBH VSS VSS sg13_hv_nmos w=1u l=0.45u
xb1 vbp IAMP VSS VSS sg13_hv_nmos w=4u l=2u
xb2 vbp vbp VDDH VDDH sg13_hv_pmos w=8u l=2u
xbpoff vbp ENH VDDH VDDH sg13_hv_pmos w=1u l=0.45u

* while disabled, small pulls hold every node that the bias no longer sets: tail,
* folding nodes, NMOS cascode gate and OUT low; PMOS cascode gate, mirror gate and
* mirror drains at VDDH. Every device of the amplifier is then off with a defined
* voltage on each terminal, and no node is left to leakage.
xtoff tail ENBH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xf1off fold1 ENBH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xf2off fold2 ENBH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xcnoff vcn ENBH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xooff OUT ENBH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xcpoff vcp ENH VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
xmoff mir ENH VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
xt1off top1 ENH VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
xt2off top2 ENH VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u

* cascode gates, one long diode each for a vdsat of headroom
xcn0 vcn vbp VDDH VDDH sg13_hv_pmos w=4u l=2u
xcn1 vcn vcn VSS VSS sg13_hv_nmos w=1u l=4u
xcp0 vcp IAMP VSS VSS sg13_hv_nmos w=2u l=2u
xcp1 vcp vcp VDDH VDDH sg13_hv_pmos w=1.5u l=2u

* input pair, 60 uA a side, wide for weak inversion; the loop gain at 1 MHz, which
* cancels the followers' supply feedthrough, scales with its gm
xtail tail vbp VDDH VDDH sg13_hv_pmos w=48u l=2u
xinp fold1 INP tail tail sg13_hv_pmos w=240u l=1u ng=24
xinn fold2 INN tail tail sg13_hv_pmos w=240u l=1u ng=24

* folding sinks, 80 uA each, leaving 20 uA in each cascode branch
xs1 fold1 IAMP VSS VSS sg13_hv_nmos w=16u l=2u
xs2 fold2 IAMP VSS VSS sg13_hv_nmos w=16u l=2u
xc1 mir vcn fold1 VSS sg13_hv_nmos w=4u l=0.5u
xc2 OUT vcn fold2 VSS sg13_hv_nmos w=4u l=0.5u

* cascoded mirror load
xm1 top1 mir VDDH VDDH sg13_hv_pmos w=8u l=2u
xm2 top2 mir VDDH VDDH sg13_hv_pmos w=8u l=2u
xm3 mir vcp top1 VDDH sg13_hv_pmos w=8u l=0.5u
xm4 OUT vcp top2 VDDH sg13_hv_pmos w=8u l=0.5u
.ends jr_error_amp
