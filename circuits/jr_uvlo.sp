* jr_uvlo
* Under-voltage lockout on VDD, all hv devices on VDDH. OK is high (VDDH) while VDD is
* above the threshold; it gates the EN level shifter in jr_error_amp.
*
* The threshold is a copy of VBG: one 0.5 uA unit of the trim DAC's bias (IDAC, which is
* VBG/R_VTI/20) is mirrored 1:4 into a string of the rppd units of R_VTI, so
* VTH = 4 n VBG/300 = 16 mV a unit, whatever the process, temperature or resistor corner.
* 56 units (0.896 V) set the falling threshold while OK is high, and 4 more, shorted
* while OK is high, set the rising one (0.960 V). Without VDDH or VBG there is no bias,
* and OK stays low.
.subckt jr_uvlo VDD VDDH VSS IDAC OK

* bias: one unit of the DAC reference (0.5 uA), into an hv PMOS mirror
xun dp IDAC VSS VSS sg13_hv_nmos w=2u l=40u
xpd dp dp VDDH VDDH sg13_hv_pmos w=2u l=10u
* 2 uA into the string, 0.5 uA for the comparator's tail and for its second stage
xpr vth dp VDDH VDDH sg13_hv_pmos w=8u l=10u ng=4
xpt tail dp VDDH VDDH sg13_hv_pmos w=2u l=10u
xps z dp VDDH VDDH sg13_hv_pmos w=2u l=10u

* threshold string, 60 units of 8 kOhm; the last 4 are shorted while OK is high
xs1 vth s1 VSS rppd w=1u l=30.87u b=0
xs2 s1 s2 VSS rppd w=1u l=30.87u b=0
xs3 s2 s3 VSS rppd w=1u l=30.87u b=0
xs4 s3 s4 VSS rppd w=1u l=30.87u b=0
xs5 s4 s5 VSS rppd w=1u l=30.87u b=0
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
xs19 s18 s19 VSS rppd w=1u l=30.87u b=0
xs20 s19 s20 VSS rppd w=1u l=30.87u b=0
xs21 s20 s21 VSS rppd w=1u l=30.87u b=0
xs22 s21 s22 VSS rppd w=1u l=30.87u b=0
xs23 s22 s23 VSS rppd w=1u l=30.87u b=0
xs24 s23 s24 VSS rppd w=1u l=30.87u b=0
xs25 s24 s25 VSS rppd w=1u l=30.87u b=0
xs26 s25 s26 VSS rppd w=1u l=30.87u b=0
xs27 s26 s27 VSS rppd w=1u l=30.87u b=0
xs28 s27 s28 VSS rppd w=1u l=30.87u b=0
xs29 s28 s29 VSS rppd w=1u l=30.87u b=0
xs30 s29 s30 VSS rppd w=1u l=30.87u b=0
xs31 s30 s31 VSS rppd w=1u l=30.87u b=0
xs32 s31 s32 VSS rppd w=1u l=30.87u b=0
xs33 s32 s33 VSS rppd w=1u l=30.87u b=0
xs34 s33 s34 VSS rppd w=1u l=30.87u b=0
xs35 s34 s35 VSS rppd w=1u l=30.87u b=0
xs36 s35 s36 VSS rppd w=1u l=30.87u b=0
xs37 s36 s37 VSS rppd w=1u l=30.87u b=0
xs38 s37 s38 VSS rppd w=1u l=30.87u b=0
xs39 s38 s39 VSS rppd w=1u l=30.87u b=0
xs40 s39 s40 VSS rppd w=1u l=30.87u b=0
xs41 s40 s41 VSS rppd w=1u l=30.87u b=0
xs42 s41 s42 VSS rppd w=1u l=30.87u b=0
xs43 s42 s43 VSS rppd w=1u l=30.87u b=0
xs44 s43 s44 VSS rppd w=1u l=30.87u b=0
xs45 s44 s45 VSS rppd w=1u l=30.87u b=0
xs46 s45 s46 VSS rppd w=1u l=30.87u b=0
xs47 s46 s47 VSS rppd w=1u l=30.87u b=0
xs48 s47 s48 VSS rppd w=1u l=30.87u b=0
xs49 s48 s49 VSS rppd w=1u l=30.87u b=0
xs50 s49 s50 VSS rppd w=1u l=30.87u b=0
xs51 s50 s51 VSS rppd w=1u l=30.87u b=0
xs52 s51 s52 VSS rppd w=1u l=30.87u b=0
xs53 s52 s53 VSS rppd w=1u l=30.87u b=0
xs54 s53 s54 VSS rppd w=1u l=30.87u b=0
xs55 s54 s55 VSS rppd w=1u l=30.87u b=0
xs56 s55 rb VSS rppd w=1u l=30.87u b=0
xs57 rb s56 VSS rppd w=1u l=30.87u b=0
xs58 s56 s57 VSS rppd w=1u l=30.87u b=0
xs59 s57 s58 VSS rppd w=1u l=30.87u b=0
xs60 s58 VSS VSS rppd w=1u l=30.87u b=0
xhys rb OK VSS VSS sg13_hv_nmos w=1u l=0.45u

* comparator: PMOS pair, VDD against the threshold
xca o1 VDD tail VDDH sg13_hv_pmos w=4u l=2u
xcb da vth tail VDDH sg13_hv_pmos w=4u l=2u
xla da da VSS VSS sg13_hv_nmos w=1u l=4u
xlb o1 da VSS VSS sg13_hv_nmos w=1u l=4u
* second stage: VDD below the threshold pulls z low
xsn z o1 VSS VSS sg13_hv_nmos w=2u l=4u

* output inverters, minimum hv
xi1p zb z VDDH VDDH sg13_hv_pmos w=1u l=0.45u
xi1n zb z VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xi2p OK zb VDDH VDDH sg13_hv_pmos w=1u l=0.45u
xi2n OK zb VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* wire loads
xwvth vth VSS cparasitic c=20f
xwz z VSS cparasitic c=10f
.ends jr_uvlo
