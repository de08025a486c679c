* jr_uvlo
* Under-voltage lockout on VDD, all hv devices on VDDH. OK is high (VDDH) while VDD is
* above the threshold; it gates the EN level shifter in jr_error_amp.
*
* A comparator finds whether Y = VDD + I R is above VBG. I is a copy of VBG too: one
* 0.5 uA unit of the trim DAC's reference (IDAC, VBG/R_VTI/20) mirrored 1:4, so that
* I R is n VBG/75 for n rppd units of the geometry of R_VTI, 16 mV a unit, and the
* threshold VDD = VBG (1 - n/75) holds over process, temperature and resistor corners.
* 19 units (0.896 V) set the falling threshold while OK is high; with OK low the 4 at the
* VDD end are shorted, and 15 units (0.960 V) set the rising one. A bias current too
* large can only lower the threshold, and with no bias Y is VDD, under VBG: the
* operating point does not flip the lockout while the bias settles, and without VDDH
* or the bias the buffer stays locked out. VBG sees only a gate.
.subckt jr_uvlo VDD VDDH VSS VBG IDAC OK

* bias: one unit of the DAC reference (0.5 uA), into an hv PMOS mirror
xun dp IDAC VSS VSS sg13_hv_nmos w=2u l=40u
xpd dp dp VDDH VDDH sg13_hv_pmos w=2u l=10u
* 2 uA through the string into VDD, 0.5 uA for the comparator's tail and second stage
xpr y dp VDDH VDDH sg13_hv_pmos w=8u l=10u ng=4
xpt tail dp VDDH VDDH sg13_hv_pmos w=2u l=10u
xps z dp VDDH VDDH sg13_hv_pmos w=2u l=10u

* string from Y down to VDD, 19 units of 8 kOhm; the 4 at VDD are shorted while OK is low
xs1 VDD s1 VSS rppd w=1u l=30.87u b=0
xs2 s1 s2 VSS rppd w=1u l=30.87u b=0
xs3 s2 s3 VSS rppd w=1u l=30.87u b=0
xs4 s3 rb VSS rppd w=1u l=30.87u b=0
xs5 rb s5 VSS rppd w=1u l=30.87u b=0
xs6 s5 s6 VSS rppd w=1u l=30.87u b=0
xs7 s6 s7 VSS rppd w=1u l=30.87u b=0
xs8 s7 s8 VSS rppd w=1u l=30.87u b=0
xs9 s8 s9 VSS rppd w=1u l=30.87u b=0
xs10 s9 s10 VSS rppd w=1u l=30.87u b=0
xs11 s10 s11 VSS rppd w=1u l=30.87u b=0
xs12 s11 s12 VSS rppd w=1u l=30.87u b=0
xs13 s12 s13 VSS rppd w=1u l=30.87u b=0
xs14 s13 s14 VSS rppd w=1u l=30.87u b=0
xs15 s14 s15 VSS rppd w=1u l=30.87u b=0
xs16 s15 s16 VSS rppd w=1u l=30.87u b=0
xs17 s16 s17 VSS rppd w=1u l=30.87u b=0
xs18 s17 s18 VSS rppd w=1u l=30.87u b=0
xs19 s18 y VSS rppd w=1u l=30.87u b=0
xhys rb zb VDD VSS sg13_hv_nmos w=1u l=0.45u

* comparator: PMOS pair, Y against VBG
xca o1 y tail VDDH sg13_hv_pmos w=4u l=2u
xcb da VBG tail VDDH sg13_hv_pmos w=4u l=2u
xla da da VSS VSS sg13_hv_nmos w=1u l=4u
xlb o1 da VSS VSS sg13_hv_nmos w=1u l=4u
* second stage: Y below VBG pulls z low
xsn z o1 VSS VSS sg13_hv_nmos w=2u l=4u

* output inverters, minimum hv
xi1p zb z VDDH VDDH sg13_hv_pmos w=1u l=0.45u
xi1n zb z VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xi2p OK zb VDDH VDDH sg13_hv_pmos w=1u l=0.45u
xi2n OK zb VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* wire loads
xwy y VSS cparasitic c=20f
xwz z VSS cparasitic c=10f
.ends jr_uvlo
