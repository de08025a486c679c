* jr_output_n
.subckt jr_output_n VDDO VDDH VSS GNNF GSF VREFN VCAS ISNS

* ten copies of the replica unit, open-loop, so they parallel as the P-side's units do:
* 5 mV on one follower's gate puts 11 % more current in it than in the other nine, at
* typical. The followers' drains have a supply port of their own. No capacitor couples
* VREFN into GSF: its average pumped GSF and shifted VREFN under one-sided events
* (doc/design_notes.rst)
xn0 VDDO GNNF VREFN VSS sg13_lv_nmos w=48u l=0.2u ng=8
xs0 VREFN GSF VSS VSS sg13_lv_nmos w=40u l=1u ng=5
xn1 VDDO GNNF VREFN VSS sg13_lv_nmos w=48u l=0.2u ng=8
xs1 VREFN GSF VSS VSS sg13_lv_nmos w=40u l=1u ng=5
xn2 VDDO GNNF VREFN VSS sg13_lv_nmos w=48u l=0.2u ng=8
xs2 VREFN GSF VSS VSS sg13_lv_nmos w=40u l=1u ng=5
xn3 VDDO GNNF VREFN VSS sg13_lv_nmos w=48u l=0.2u ng=8
xs3 VREFN GSF VSS VSS sg13_lv_nmos w=40u l=1u ng=5
xn4 VDDO GNNF VREFN VSS sg13_lv_nmos w=48u l=0.2u ng=8
xs4 VREFN GSF VSS VSS sg13_lv_nmos w=40u l=1u ng=5
xn5 VDDO GNNF VREFN VSS sg13_lv_nmos w=48u l=0.2u ng=8
xs5 VREFN GSF VSS VSS sg13_lv_nmos w=40u l=1u ng=5
xn6 VDDO GNNF VREFN VSS sg13_lv_nmos w=48u l=0.2u ng=8
xs6 VREFN GSF VSS VSS sg13_lv_nmos w=40u l=1u ng=5
xn7 VDDO GNNF VREFN VSS sg13_lv_nmos w=48u l=0.2u ng=8
xs7 VREFN GSF VSS VSS sg13_lv_nmos w=40u l=1u ng=5
xn8 VDDO GNNF VREFN VSS sg13_lv_nmos w=48u l=0.2u ng=8
xs8 VREFN GSF VSS VSS sg13_lv_nmos w=40u l=1u ng=5
xn9 VDDO GNNF VREFN VSS sg13_lv_nmos w=48u l=0.2u ng=8
xs9 VREFN GSF VSS VSS sg13_lv_nmos w=40u l=1u ng=5

* sense copy, two fingers of the eighty in the output followers (1/40)
xsn sd GNNF VREFN VSS sg13_lv_nmos w=12u l=0.2u ng=2
* hv cascode holds the thin-oxide drain near VDD, whatever ATEST does; 2.5 times the
* width of the VCAS diode for its 2.3 times the current (28 uA against 12 uA)
xsc sm VCAS sd VSS sg13_hv_nmos w=5u l=0.45u
* 8:5 mirror, so ATEST sees 1/64 of the standing current
xsd sm sm VDDH VDDH sg13_hv_pmos w=8u l=1u ng=8
xso ISNS sm VDDH VDDH sg13_hv_pmos w=5u l=1u ng=5
.ends jr_output_n
