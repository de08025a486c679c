* jr_output
.subckt jr_output VDDO VDDH VSS GNF GPF VREF VCAS ISNS

* ten units of the replica pair, 100 uA each at rest; their drains have a supply port
* of their own, the milliamp strap
xn0 VDDO GNF VREF VSS sg13_lv_nmos w=24u l=0.2u ng=4
xp0 VSS GPF VREF VREF sg13_lv_pmos w=30u l=0.13u ng=6
xn1 VDDO GNF VREF VSS sg13_lv_nmos w=24u l=0.2u ng=4
xp1 VSS GPF VREF VREF sg13_lv_pmos w=30u l=0.13u ng=6
xn2 VDDO GNF VREF VSS sg13_lv_nmos w=24u l=0.2u ng=4
xp2 VSS GPF VREF VREF sg13_lv_pmos w=30u l=0.13u ng=6
xn3 VDDO GNF VREF VSS sg13_lv_nmos w=24u l=0.2u ng=4
xp3 VSS GPF VREF VREF sg13_lv_pmos w=30u l=0.13u ng=6
xn4 VDDO GNF VREF VSS sg13_lv_nmos w=24u l=0.2u ng=4
xp4 VSS GPF VREF VREF sg13_lv_pmos w=30u l=0.13u ng=6
xn5 VDDO GNF VREF VSS sg13_lv_nmos w=24u l=0.2u ng=4
xp5 VSS GPF VREF VREF sg13_lv_pmos w=30u l=0.13u ng=6
xn6 VDDO GNF VREF VSS sg13_lv_nmos w=24u l=0.2u ng=4
xp6 VSS GPF VREF VREF sg13_lv_pmos w=30u l=0.13u ng=6
xn7 VDDO GNF VREF VSS sg13_lv_nmos w=24u l=0.2u ng=4
xp7 VSS GPF VREF VREF sg13_lv_pmos w=30u l=0.13u ng=6
xn8 VDDO GNF VREF VSS sg13_lv_nmos w=24u l=0.2u ng=4
xp8 VSS GPF VREF VREF sg13_lv_pmos w=30u l=0.13u ng=6
xn9 VDDO GNF VREF VSS sg13_lv_nmos w=24u l=0.2u ng=4
xp9 VSS GPF VREF VREF sg13_lv_pmos w=30u l=0.13u ng=6

* sense copy, one finger of the forty in the output nmos
xsn sd GNF VREF VSS sg13_lv_nmos w=6u l=0.2u

* hv cascode holds the thin-oxide drain near VDD, whatever ATEST does; 2.5 times the
* width of the VCAS diode for its 2.5 times the current, so the drain sits at VDD
xsc sm VCAS sd VSS sg13_hv_nmos w=5u l=0.45u
* 8:5 mirror, so ATEST sees 1/64 of the output current
xsd sm sm VDDH VDDH sg13_hv_pmos w=8u l=1u ng=8
xso ISNS sm VDDH VDDH sg13_hv_pmos w=5u l=1u ng=5

.ends jr_output
