* mdac_load_n
.subckt mdac_load_n VREFN CKB CKN CKNB CKP CKPB LOW VDD VSS
* sampling switch, the P-side switch's 39 ohm at ss 0 C 1.08 V
xdrv gate CKB VDD VSS sg13g2_inv_16
xsw top gate VREFN VSS sg13_lv_nmos w=35u l=0.13u ng=7
xcs top VSS cap_cmim w=36.5u l=36.5u

* precharge to 0.5 V, 0.3 V above VREFN, in the phases that take the P-side's load to 0.5 V
xpn top CKN LOW VSS sg13_lv_nmos w=24u l=0.13u ng=4
xdn top CKNB top VSS sg13_lv_nmos w=13u l=0.13u ng=2

* precharge to 0 V in the phases that take the P-side's load to 1.1 V
xpz top CKPB VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4
xdz top CKP top VSS sg13_lv_nmos w=13u l=0.13u ng=2
.ends mdac_load_n
