* mdac_load
.subckt mdac_load VREF CK CKN CKNB CKP CKPB LOW HIGH VDD VSS
* sampling switch, sized for 40 ohm at ss 0 C 1.08 V
xdrv gate CK VDD VSS sg13g2_inv_16
xsw top gate VREF VDD sg13_lv_pmos w=160u l=0.13u ng=32
xcs top VSS cap_cmim w=36.5u l=36.5u

* Each precharge switch has a dummy on the top plate, clocked in antiphase, that takes up
* the channel charge released when the switch opens. The dummies are a little over half
* their switch because the 50 ohm source takes back less than half of that charge.

* precharge to 0.5 V, gate boosted to 1.5 V
xpn top CKN LOW VSS sg13_lv_nmos w=24u l=0.13u ng=4
xdn top CKNB top VSS sg13_lv_nmos w=13u l=0.13u ng=2

* precharge to 1.1 V
xpp top CKP HIGH VDD sg13_lv_pmos w=48u l=0.13u ng=12
xdp top CKPB top VDD sg13_lv_pmos w=28u l=0.13u ng=7
.ends mdac_load
