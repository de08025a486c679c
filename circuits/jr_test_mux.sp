* jr_test_mux

.subckt jr_test_mux VDD VDDH VSS TSEL0 TSEL1 TSEL2 VREF VR ISNS VREFN VRN ISNSN ATEST SNSEN SNSENB
+ SNSENN SNSENBN

* decode on vdd, all selects low without vdd
xit0 t0b TSEL0 VDD VSS sg13g2_inv_1
xit1 t1b TSEL1 VDD VSS sg13g2_inv_1
xit2 t2b TSEL2 VDD VSS sg13g2_inv_1
xdref eref t0b TSEL1 TSEL2 VDD VSS sg13g2_nor3_1
xdvr evr TSEL0 t1b TSEL2 VDD VSS sg13g2_nor3_1
xdsns esns TSEL0 TSEL1 t2b VDD VSS sg13g2_and3_1
xdrefn erefn TSEL0 t1b TSEL2 VDD VSS sg13g2_and3_1
xdvrn evrn t0b TSEL1 TSEL2 VDD VSS sg13g2_and3_1
xdsnsn esnsn TSEL0 TSEL1 TSEL2 VDD VSS sg13g2_and3_1

* level shifters to vddh, 0.3 V of overdrive at VDD 1.08 V against a 1 uA load
* A weak pull-up is used in place of a cross-coupled latch, so that every select
* rests off while VDD is absent. It draws current only while selected.
xlnref lref eref VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xlpref lref VSS VDDH VDDH sg13_hv_pmos w=0.3u l=30u ng=1
xlnvr lvr evr VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xlpvr lvr VSS VDDH VDDH sg13_hv_pmos w=0.3u l=30u ng=1
xlnsns lsns esns VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xlpsns lsns VSS VDDH VDDH sg13_hv_pmos w=0.3u l=30u ng=1
xlnrefn lrefn erefn VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xlprefn lrefn VSS VDDH VDDH sg13_hv_pmos w=0.3u l=30u ng=1
xlnvrn lvrn evrn VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xlpvrn lvrn VSS VDDH VDDH sg13_hv_pmos w=0.3u l=30u ng=1
xlnsnsn lsnsn esnsn VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xlpsnsn lsnsn VSS VDDH VDDH sg13_hv_pmos w=0.3u l=30u ng=1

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
xgprefn onrefn lrefn VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xgnrefn onrefn lrefn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xhprefn offrefn onrefn VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xhnrefn offrefn onrefn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xgpvrn onvrn lvrn VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xgnvrn onvrn lvrn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xhpvrn offvrn onvrn VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xhnvrn offvrn onvrn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xgpsnsn SNSENN lsnsn VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xgnsnsn SNSENN lsnsn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xhpsnsn SNSENBN SNSENN VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xhnsnsn SNSENBN SNSENN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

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

* vrefn gate
xtnrefn ATEST onrefn VREFN VSS sg13_hv_nmos w=4u l=0.45u ng=1
xtprefn ATEST offrefn VREFN VDDH sg13_hv_pmos w=8u l=0.45u ng=1

* vrn gate behind 20k
xrvrn VRN vrns VSS rppd w=0.5u l=38.5u b=0
xtnvrn ATEST onvrn vrns VSS sg13_hv_nmos w=1u l=0.45u ng=1
xtpvrn ATEST offvrn vrns VDDH sg13_hv_pmos w=2u l=0.45u ng=1

* n-side sense current gate and dump
xtnsnsn ATEST SNSENN ISNSN VSS sg13_hv_nmos w=2u l=0.45u ng=1
xtpsnsn ATEST SNSENBN ISNSN VDDH sg13_hv_pmos w=4u l=0.45u ng=1
xdumpn ISNSN SNSENBN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* wire loads
xwat ATEST VSS cparasitic c=20f
xwsns ISNS VSS cparasitic c=20f
xwsnsn ISNSN VSS cparasitic c=20f
.ends jr_test_mux
