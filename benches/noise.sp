* noise: output noise at VREF and VREFN from 1 kHz to 1 GHz, estimated from .noise
.include ../circuits/jr_analog.sp
.include mdac_load.sp
.include mdac_load_n.sp
.param vdd=1.2 vddh=3.3
* KLU, which the configuration chooses for every other bench, returns no .noise result
.options sparse

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vbg vbg0 0 dc 1.2 ac 0
rbg vbg0 vbg 1k
ven en0 0 {vdd}
ren en0 en 1k
vhi hi 0 {vdd}
rq7 hi q7 1k
rq6 0 q6 1k
rq5 0 q5 1k
rq4 0 q4 1k
rq3 0 q3 1k
rq2 0 q2 1k
rq1 0 q1 1k
rq0 0 q0 1k
vqn7 qn7s 0 {vdd}
rqn7 qn7s qn7 1k
rqn6 qn6 0 1k
rqn5 qn5 0 1k
rqn4 qn4 0 1k
rqn3 qn3 0 1k
rqn2 qn2 0 1k
rqn1 qn1 0 1k
rqn0 qn0 0 1k
rs0 0 ts0 1k
rs1 0 ts1 1k
rs2 0 ts2 1k
ratest atest 0 10meg
catest atest 0 20p

xdut vdd vddh 0 vbg en q0 q1 q2 q3 q4 q5 q6 q7 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 ts0 ts1 ts2 vref vrefn
+ atest jr_analog

* MDAC load held with the switch closed and the precharge off
xwire vref 0 cparasitic c=0.5p
vck ck0 0 {vdd}
vckn ckn0 0 0
vcknb cknb0 0 1.5
vckp ckp0 0 {vdd}
vckpb ckpb0 0 0
vlow low0 0 0.5
vhigh high0 0 1.1
rck ck0 ck 50
rckn ckn0 ckn 50
rcknb cknb0 cknb 50
rckp ckp0 ckp 50
rckpb ckpb0 ckpb 50
rlow low0 low 50
rhigh high0 high 50
xload vref ck ckn cknb ckp ckpb low high vdd 0 mdac_load
xwiren vrefn 0 cparasitic c=0.5p
xloadn vrefn 0 ckn cknb ckp ckpb low vdd 0 mdac_load_n

.control
noise v(vref) vbg dec 20 1k 1g
setplot noise2
let noise_uvrms = onoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
setplot const
noise v(vrefn) vbg dec 20 1k 1g
setplot noise4
let noise_n_uvrms = onoise_total*1e6
echo "noise_n_uvrms = $&noise_n_uvrms"
.endc
.end
