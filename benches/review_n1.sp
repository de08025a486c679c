* review_n1: both trim DACs' output current over V_SET from 0.15 to 0.85 V, codes 128 and 255
.include ../circuits/jr_trim_dac.sp
.include ../circuits/jr_trim_dac_n.sp
.param vdd=1.2 vddh=3.3 hi=0

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* jr_vti's 10 uA into each DAC's reference diode
iref vddh idac 10u
irefn vddh idacn 10u

* code 128 with hi = 0, 255 with hi = 1
vq7 q7 0 {vdd}
vq6 q6 0 {hi*vdd}
vq5 q5 0 {hi*vdd}
vq4 q4 0 {hi*vdd}
vq3 q3 0 {hi*vdd}
vq2 q2 0 {hi*vdd}
vq1 q1 0 {hi*vdd}
vq0 q0 0 {hi*vdd}

* one swept V_SET for both outputs, each through its own ammeter
vset vs 0 0.5
vmp vs vsetp 0
vmn vs vsetn 0
xdac vdd vddh 0 idac vsetp q0 q1 q2 q3 q4 q5 q6 q7 jr_trim_dac
xdacn vdd vddh 0 idacn vsetn q0 q1 q2 q3 q4 q5 q6 q7 jr_trim_dac_n

.control
save i(vmp) i(vmn)
+ @n.xdac.xnoc.nsg13_hv_nmos[vds] @n.xdac.xnoc.nsg13_hv_nmos[vdss]
+ @n.xdac.xno.nsg13_lv_nmos[vds] @n.xdac.xno.nsg13_lv_nmos[vdss]
+ @n.xdacn.xpoc.nsg13_hv_pmos[vds] @n.xdacn.xpoc.nsg13_hv_pmos[vdss]
+ @n.xdacn.xpout.nsg13_hv_pmos[vds] @n.xdacn.xpout.nsg13_hv_pmos[vdss]
echo "code 128"
  dc vset 0.15 0.85 0.01
  * the P-side's DAC sinks (current into VSET out of vmp is negative), the N-side's sources
  let ip = i(vmp)*1e6
  let in = -i(vmn)*1e6
  let pcas = @n.xdac.xnoc.nsg13_hv_nmos[vds] - @n.xdac.xnoc.nsg13_hv_nmos[vdss]
  let pdev = @n.xdac.xno.nsg13_lv_nmos[vds] - @n.xdac.xno.nsg13_lv_nmos[vdss]
  let ncas = abs(@n.xdacn.xpoc.nsg13_hv_pmos[vds]) - abs(@n.xdacn.xpoc.nsg13_hv_pmos[vdss])
  let ndev = abs(@n.xdacn.xpout.nsg13_hv_pmos[vds]) - abs(@n.xdacn.xpout.nsg13_hv_pmos[vdss])
  meas dc ip_at02 find ip at=0.2
  meas dc ip_at08 find ip at=0.8
  meas dc in_at02 find in at=0.2
  meas dc in_at08 find in at=0.8
  meas dc pcas_at02 find pcas at=0.2
  meas dc pdev_at02 find pdev at=0.2
  meas dc ncas_at02 find ncas at=0.2
  meas dc ndev_at02 find ndev at=0.2
  meas dc ncas_at085 find ncas at=0.85
  * each DAC's current at the other side's set point, against its own
  let p_loss_pct = 100*(1 - ip_at02/ip_at08)
  let n_change_pct = 100*(in_at08/in_at02 - 1)
  let ncas_mv = 1000*ncas_at02
  let ncas085_mv = 1000*ncas_at085
  echo "P-side DAC $&ip_at08 uA at 0.8 V, $&ip_at02 uA at 0.2 V; N-side DAC $&in_at02 uA at 0.2 V, $&in_at08 uA at 0.8 V"
  echo "V_DS - V_dsat at 0.2 V: P cascode $&pcas_at02 V, P copy $&pdev_at02 V, N cascode $&ncas_at02 V, N copy $&ndev_at02 V"
  echo "n1_p_loss_c128_pct = $&p_loss_pct"
  echo "n1_n_change_c128_pct = $&n_change_pct"
  echo "n1_n_cascode_margin_c128_mv = $&ncas_mv"
  echo "n1_n_cascode_margin_085_c128_mv = $&ncas085_mv"
  wrdata review_n1_c128.dat ip in pcas pdev ncas ndev
alterparam hi = 1
reset
save i(vmp) i(vmn)
+ @n.xdac.xnoc.nsg13_hv_nmos[vds] @n.xdac.xnoc.nsg13_hv_nmos[vdss]
+ @n.xdac.xno.nsg13_lv_nmos[vds] @n.xdac.xno.nsg13_lv_nmos[vdss]
+ @n.xdacn.xpoc.nsg13_hv_pmos[vds] @n.xdacn.xpoc.nsg13_hv_pmos[vdss]
+ @n.xdacn.xpout.nsg13_hv_pmos[vds] @n.xdacn.xpout.nsg13_hv_pmos[vdss]
echo "code 255"
  dc vset 0.15 0.85 0.01
  * the P-side's DAC sinks (current into VSET out of vmp is negative), the N-side's sources
  let ip = i(vmp)*1e6
  let in = -i(vmn)*1e6
  let pcas = @n.xdac.xnoc.nsg13_hv_nmos[vds] - @n.xdac.xnoc.nsg13_hv_nmos[vdss]
  let pdev = @n.xdac.xno.nsg13_lv_nmos[vds] - @n.xdac.xno.nsg13_lv_nmos[vdss]
  let ncas = abs(@n.xdacn.xpoc.nsg13_hv_pmos[vds]) - abs(@n.xdacn.xpoc.nsg13_hv_pmos[vdss])
  let ndev = abs(@n.xdacn.xpout.nsg13_hv_pmos[vds]) - abs(@n.xdacn.xpout.nsg13_hv_pmos[vdss])
  meas dc ip_at02 find ip at=0.2
  meas dc ip_at08 find ip at=0.8
  meas dc in_at02 find in at=0.2
  meas dc in_at08 find in at=0.8
  meas dc pcas_at02 find pcas at=0.2
  meas dc pdev_at02 find pdev at=0.2
  meas dc ncas_at02 find ncas at=0.2
  meas dc ndev_at02 find ndev at=0.2
  meas dc ncas_at085 find ncas at=0.85
  * each DAC's current at the other side's set point, against its own
  let p_loss_pct = 100*(1 - ip_at02/ip_at08)
  let n_change_pct = 100*(in_at08/in_at02 - 1)
  let ncas_mv = 1000*ncas_at02
  let ncas085_mv = 1000*ncas_at085
  echo "P-side DAC $&ip_at08 uA at 0.8 V, $&ip_at02 uA at 0.2 V; N-side DAC $&in_at02 uA at 0.2 V, $&in_at08 uA at 0.8 V"
  echo "V_DS - V_dsat at 0.2 V: P cascode $&pcas_at02 V, P copy $&pdev_at02 V, N cascode $&ncas_at02 V, N copy $&ndev_at02 V"
  echo "n1_p_loss_c255_pct = $&p_loss_pct"
  echo "n1_n_change_c255_pct = $&n_change_pct"
  echo "n1_n_cascode_margin_c255_mv = $&ncas_mv"
  echo "n1_n_cascode_margin_085_c255_mv = $&ncas085_mv"
  wrdata review_n1_c255.dat ip in pcas pdev ncas ndev
.endc
.end
