* jr_trim_dac_n
* jr_trim_dac's reference, segments, switches and decoder; the hv PMOS sum mirror sources
* I_TRIMN into V_SETN (0.15 to 0.25 V), where a sinking cascode would leave saturation
.subckt jr_trim_dac_n VDD VDDH VSS IDAC VSET T0 T1 T2 T3 T4 T5 T6 T7

* reference, 20 units take the 10 uA so a unit carries 0.5 uA
* unit finger 2u/40u, 80 um2 in strong inversion for 0.4 % sigma
xref IDAC IDAC VSS VSS sg13_hv_nmos w=40u l=40u ng=20

* thermometer segments, 32 units each
xs1 sum IDAC a1 VSS sg13_hv_nmos w=64u l=40u ng=32
xs2 sum IDAC a2 VSS sg13_hv_nmos w=64u l=40u ng=32
xs3 sum IDAC a3 VSS sg13_hv_nmos w=64u l=40u ng=32
xs4 sum IDAC a4 VSS sg13_hv_nmos w=64u l=40u ng=32
xs5 sum IDAC a5 VSS sg13_hv_nmos w=64u l=40u ng=32
xs6 sum IDAC a6 VSS sg13_hv_nmos w=64u l=40u ng=32
xs7 sum IDAC a7 VSS sg13_hv_nmos w=64u l=40u ng=32

* binary bits
xb4 sum IDAC b4 VSS sg13_hv_nmos w=32u l=40u ng=16
xb3 sum IDAC b3 VSS sg13_hv_nmos w=16u l=40u ng=8
xb2 sum IDAC b2 VSS sg13_hv_nmos w=8u l=40u ng=4
xb1 sum IDAC b1 VSS sg13_hv_nmos w=4u l=40u ng=2
xb0 sum IDAC b0 VSS sg13_hv_nmos w=2u l=40u ng=1

* source switches, one 4u/0.45u finger a unit, under 1 mV drop
* The switches are hv devices because lv ones leak microamps at ff and 85 C, and that
* leakage flows through the off cells into the sum.
xw1 a1 q1 VSS VSS sg13_hv_nmos w=128u l=0.45u ng=32
xw2 a2 q2 VSS VSS sg13_hv_nmos w=128u l=0.45u ng=32
xw3 a3 q3 VSS VSS sg13_hv_nmos w=128u l=0.45u ng=32
xw4 a4 q4 VSS VSS sg13_hv_nmos w=128u l=0.45u ng=32
xw5 a5 q5 VSS VSS sg13_hv_nmos w=128u l=0.45u ng=32
xw6 a6 q6 VSS VSS sg13_hv_nmos w=128u l=0.45u ng=32
xw7 a7 q7 VSS VSS sg13_hv_nmos w=128u l=0.45u ng=32
xv4 b4 p4 VSS VSS sg13_hv_nmos w=64u l=0.45u ng=16
xv3 b3 p3 VSS VSS sg13_hv_nmos w=32u l=0.45u ng=8
xv2 b2 p2 VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4
xv1 b1 p1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xv0 b0 p0 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1

* 32:6 cascoded mirror, 0.5 uA * 6/32 = 93.75 nA a code, 0.375 mV into 4 kOhm, 12 uA at
* code 128 and 23.9 uA at 255. The main pair keeps the P side's 5u/8u finger, so the ratio
* matches as the P side's 32:3 does; its V_SG is 1.4 V at 128 uA full scale at ss and 0 C.
xpsum psg psg VDDH VDDH sg13_hv_pmos w=160u l=8u ng=32
xpout pd psg VDDH VDDH sg13_hv_pmos w=30u l=8u ng=6
* Cascodes at the same density on both sides: the diode-connected one holds the sum at its
* gate, so xpout's drain sits within 2 mV of xpsum's (1.1 to 1.4 V below VDDH) and the
* output cascode takes the rest of the 3 V down to VSET. Each cascode sits in its own n-well
* tied to its source: with the well on VDDH the body effect raised the diode's threshold
* from 0.75 to 1.26 V, and the sum fell to 0.2 V at full scale at ss, 0 C and 3.0 V, which
* took the segments out of saturation. 5u/1u fingers keep their V_SG low too, and the sum
* stays 0.7 V above ground there.
xpcd sum sum psg psg sg13_hv_pmos w=160u l=1u ng=32
xpoc VSET sum pd pd sg13_hv_pmos w=30u l=1u ng=6

* thermometer decoder
xg1 q1 T7 T6 T5 VDD VSS sg13g2_or3_1
xg2 q2 T7 T6 VDD VSS sg13g2_or2_1
xg3 q3 T6 T5 T7 VDD VSS sg13g2_a21o_1
xg4 q4 T7 VDD VSS sg13g2_buf_1
xg5 q5n T6 T5 T7 VDD VSS sg13g2_o21ai_1
xg5b q5 q5n VDD VSS sg13g2_inv_1
xg6 q6 T7 T6 VDD VSS sg13g2_and2_1
xg7 q7 T7 T6 T5 VDD VSS sg13g2_and3_1

* binary drivers
xd4 p4 T4 VDD VSS sg13g2_buf_1
xd3 p3 T3 VDD VSS sg13g2_buf_1
xd2 p2 T2 VDD VSS sg13g2_buf_1
xd1 p1 T1 VDD VSS sg13g2_buf_1
xd0 p0 T0 VDD VSS sg13g2_buf_1

* wire loads
xwidac IDAC VSS cparasitic c=100f
xwsum sum VSS cparasitic c=100f
xwpsg psg VSS cparasitic c=100f
xwpd pd VSS cparasitic c=20f
.ends jr_trim_dac_n
