* jr_core_n
* the N-side's replica and its ten output units, on shared filtered gates
.subckt jr_core_n VDD VDDO VDDH VSS GNN VRN VREFN IREPN ENH ENBH ISNS SNSEN SNSENB
xrep VDD VDDH VSS GNN VRN gnnf gsf vcas IREPN ENH ENBH SNSEN SNSENB jr_replica_n
xout VDDO VDDH VSS gnnf gsf VREFN vcas ISNS jr_output_n
.ends jr_core_n
