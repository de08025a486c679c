* review_n2: N-side units with 5 mV in series with one follower's gate
.include ../circuits/jr_vti.sp
.include ../circuits/jr_trim_dac_n.sp
.include ../circuits/jr_error_amp_n.sp
.include ../circuits/jr_replica_n.sp
.param vdd=1.2 vddh=3.3

vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vddh vddh 0 {vddh}
vbg vbg0 0 1.2
rbg vbg0 vbg 1k
venh enh 0 {vddh}
venbh enbh 0 0
vsns snsen 0 0
vsnsb snsenb 0 {vddh}
vqn7 qn7 0 {vdd}
vqn6 qn6 0 0
vqn5 qn5 0 0
vqn4 qn4 0 0
vqn3 qn3 0 0
vqn2 qn2 0 0
vqn1 qn1 0 0
vqn0 qn0 0 0

* jr_core_n's replica and, by hand, its ten output units, the first with the offset
xvti vddh 0 vbg rv rv vset idac iamp irep vsetn idacn iampn irepn jr_vti
xidac idac idac 0 0 sg13_hv_nmos w=40u l=40u ng=20
xiamp iamp iamp 0 0 sg13_hv_nmos w=2u l=2u
xirep irep irep 0 0 sg13_lv_nmos w=10u l=1u
xdacn vdd vddh 0 idacn vsetn qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 jr_trim_dac_n
xampn vddh 0 vsetn vrn gnn iampn enh enbh jr_error_amp_n
xrep vdd vddh 0 gnn vrn gnnf gsf vcas irepn enh enbh snsen snsenb jr_replica_n
voffset gnnf5 gnnf 5m
xn0 vddo gnnf5 vrefn 0 sg13_lv_nmos w=48u l=0.2u ng=8
xs0 vrefn gsf 0 0 sg13_lv_nmos w=40u l=1u ng=5
xn1 vddo gnnf vrefn 0 sg13_lv_nmos w=48u l=0.2u ng=8
xs1 vrefn gsf 0 0 sg13_lv_nmos w=40u l=1u ng=5
xn2 vddo gnnf vrefn 0 sg13_lv_nmos w=48u l=0.2u ng=8
xs2 vrefn gsf 0 0 sg13_lv_nmos w=40u l=1u ng=5
xn3 vddo gnnf vrefn 0 sg13_lv_nmos w=48u l=0.2u ng=8
xs3 vrefn gsf 0 0 sg13_lv_nmos w=40u l=1u ng=5
xn4 vddo gnnf vrefn 0 sg13_lv_nmos w=48u l=0.2u ng=8
xs4 vrefn gsf 0 0 sg13_lv_nmos w=40u l=1u ng=5
xn5 vddo gnnf vrefn 0 sg13_lv_nmos w=48u l=0.2u ng=8
xs5 vrefn gsf 0 0 sg13_lv_nmos w=40u l=1u ng=5
xn6 vddo gnnf vrefn 0 sg13_lv_nmos w=48u l=0.2u ng=8
xs6 vrefn gsf 0 0 sg13_lv_nmos w=40u l=1u ng=5
xn7 vddo gnnf vrefn 0 sg13_lv_nmos w=48u l=0.2u ng=8
xs7 vrefn gsf 0 0 sg13_lv_nmos w=40u l=1u ng=5
xn8 vddo gnnf vrefn 0 sg13_lv_nmos w=48u l=0.2u ng=8
xs8 vrefn gsf 0 0 sg13_lv_nmos w=40u l=1u ng=5
xn9 vddo gnnf vrefn 0 sg13_lv_nmos w=48u l=0.2u ng=8
xs9 vrefn gsf 0 0 sg13_lv_nmos w=40u l=1u ng=5
xwire vrefn 0 cparasitic c=0.5p

.control
op
let follower_0_ua = @n.xn0.nsg13_lv_nmos[ids]*1e6
let sink_0_ua = @n.xs0.nsg13_lv_nmos[ids]*1e6
echo "unit 0: follower $&follower_0_ua uA, sink $&sink_0_ua uA"
let follower_1_ua = @n.xn1.nsg13_lv_nmos[ids]*1e6
let sink_1_ua = @n.xs1.nsg13_lv_nmos[ids]*1e6
echo "unit 1: follower $&follower_1_ua uA, sink $&sink_1_ua uA"
let follower_2_ua = @n.xn2.nsg13_lv_nmos[ids]*1e6
let sink_2_ua = @n.xs2.nsg13_lv_nmos[ids]*1e6
echo "unit 2: follower $&follower_2_ua uA, sink $&sink_2_ua uA"
let follower_3_ua = @n.xn3.nsg13_lv_nmos[ids]*1e6
let sink_3_ua = @n.xs3.nsg13_lv_nmos[ids]*1e6
echo "unit 3: follower $&follower_3_ua uA, sink $&sink_3_ua uA"
let follower_4_ua = @n.xn4.nsg13_lv_nmos[ids]*1e6
let sink_4_ua = @n.xs4.nsg13_lv_nmos[ids]*1e6
echo "unit 4: follower $&follower_4_ua uA, sink $&sink_4_ua uA"
let follower_5_ua = @n.xn5.nsg13_lv_nmos[ids]*1e6
let sink_5_ua = @n.xs5.nsg13_lv_nmos[ids]*1e6
echo "unit 5: follower $&follower_5_ua uA, sink $&sink_5_ua uA"
let follower_6_ua = @n.xn6.nsg13_lv_nmos[ids]*1e6
let sink_6_ua = @n.xs6.nsg13_lv_nmos[ids]*1e6
echo "unit 6: follower $&follower_6_ua uA, sink $&sink_6_ua uA"
let follower_7_ua = @n.xn7.nsg13_lv_nmos[ids]*1e6
let sink_7_ua = @n.xs7.nsg13_lv_nmos[ids]*1e6
echo "unit 7: follower $&follower_7_ua uA, sink $&sink_7_ua uA"
let follower_8_ua = @n.xn8.nsg13_lv_nmos[ids]*1e6
let sink_8_ua = @n.xs8.nsg13_lv_nmos[ids]*1e6
echo "unit 8: follower $&follower_8_ua uA, sink $&sink_8_ua uA"
let follower_9_ua = @n.xn9.nsg13_lv_nmos[ids]*1e6
let sink_9_ua = @n.xs9.nsg13_lv_nmos[ids]*1e6
echo "unit 9: follower $&follower_9_ua uA, sink $&sink_9_ua uA"
let total_ua = -i(vddo)*1e6
echo "output total $&total_ua uA"
let others_ua = (follower_1_ua + follower_2_ua + follower_3_ua + follower_4_ua + follower_5_ua + follower_6_ua + follower_7_ua + follower_8_ua + follower_9_ua)/9
let excess_pct = 100*(follower_0_ua/others_ua - 1)
echo "n2_follower_0_ua = $&follower_0_ua"
echo "n2_follower_others_ua = $&others_ua"
echo "n2_follower_0_excess_pct = $&excess_pct"
echo "n2_output_total_ua = $&total_ua"
.endc
.end
