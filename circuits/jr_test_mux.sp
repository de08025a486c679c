* jr_test_mux

.subckt jr_test_mux VDD VDDH VSS TSEL0 TSEL1 VREF VR ISNS ATEST SNSEN SNSENB

* decode on vdd, all selects low without vdd
xit0 t0b TSEL0 VDD VSS sg13g2_inv_1
xit1 t1b TSEL1 VDD VSS sg13g2_inv_1
xdref eref t0b TSEL1 VDD VSS sg13g2_nor2_1
xdvr evr TSEL0 t1b VDD VSS sg13g2_nor2_1
xdsns esns TSEL0 TSEL1 VDD VSS sg13g2_and2_1

* level shifters to vddh, 0.3 V of overdrive at VDD 1.08 V against a 1 uA load
* A weak pull-up is used in place of a cross-coupled latch, so that every select
* rests off while VDD is absent. It draws current only while selected.
xlnref lref eref VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xlpref lref VSS VDDH VDDH sg13_hv_pmos w=0.3u l=30u ng=1
xlnvr lvr evr VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xlpvr lvr VSS VDDH VDDH sg13_hv_pmos w=0.3u l=30u ng=1
xlnsns lsns esns VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xlpsns lsns VSS VDDH VDDH sg13_hv_pmos w=0.3u l=30u ng=1

* gate drivers, minimum hv inverters
xgpref onref lref VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xgnref onref lref VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xhpref offref onref VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xhnref offref onref VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xgpvr onvr lvr VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xgnvr onvr lvr VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xhpvr offvr onvr VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xhnvr offvr onvr VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xgpsns SNSEN lsns VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xgnsns SNSEN lsns VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xhpsns SNSENB SNSEN VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xhnsns SNSENB SNSEN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* vref gate, about 500 ohm so the trim reading into 10 Mohm is 0.04 mV low
xtnref ATEST onref VREF VSS sg13_hv_nmos w=4u l=0.45u ng=1
xtpref ATEST offref VREF VDDH sg13_hv_pmos w=8u l=0.45u ng=1

* vr gate behind 20k so the pin capacitance stays out of the replica loop
xrvr VR vrs VSS rppd w=0.5u l=38.5u b=0
xtnvr ATEST onvr vrs VSS sg13_hv_nmos w=1u l=0.45u ng=1
xtpvr ATEST offvr vrs VDDH sg13_hv_pmos w=2u l=0.45u ng=1

* sense current gate and dump, under 50 mV of drop at 15.6 uA
xtnsns ATEST SNSEN ISNS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xtpsns ATEST SNSENB ISNS VDDH sg13_hv_pmos w=4u l=0.45u ng=1
xdump ISNS SNSENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* wire loads
xwat ATEST VSS cparasitic c=20f
xwsns ISNS VSS cparasitic c=20f
.ends jr_test_mux
