* jr_core
.subckt jr_core VDD VDDO VDDH VSS GN VR VREF IREP ENH ENBH ISNS SNSEN SNSENB
xrep VDD VDDH VSS GN VR gp gnf gpf vcas IREP ENH ENBH SNSEN SNSENB jr_replica
xout VDDO VDDH VSS gnf gpf VREF vcas ISNS jr_output
.ends jr_core
