* model: block runs for the error-and-noise model
.include {header}
.include {netlist}
.include {stdcells}
.include {root}/circuits/jr_analog.sp
.include {root}/benches/mdac_load.sp
* KLU, which the header chooses, returns no .noise result
.options sparse

* supplies, reference and pins
vdd vdd 0 dc {{vdd}} ac 0
vddh vddh 0 {{vddh}}
vbg vbg0 0 dc 1.2 ac 0
rbg vbg0 vbg 1k
ven en0 0 {{vdd}}
ren en0 en 1k
vhi hi 0 {{vdd}}
vq7 q7s 0 {{vdd}}
rq7 q7s q7 1k
vq6 q6s 0 0
rq6 q6s q6 1k
vq5 q5s 0 0
rq5 q5s q5 1k
vq4 q4s 0 0
rq4 q4s q4 1k
vq3 q3s 0 0
rq3 q3s q3 1k
vq2 q2s 0 0
rq2 q2s q2 1k
vq1 q1s 0 0
rq1 q1s q1 1k
vq0 q0s 0 0
rq0 q0s q0 1k
vqn7 qn7s 0 {{vdd}}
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

* jr_analog wired by hand, as the loop bench does, with the output array's drain current metered
xvti vddh 0 vbg rv rv vset idac iamp irep vsetn idacn iampn irepn jr_vti
xdac vdd vddh 0 idac vset q0 q1 q2 q3 q4 q5 q6 q7 jr_trim_dac
xdacn vdd vddh 0 idacn vsetn qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 jr_trim_dac_n
xuvlo vdd vddh 0 vbg idac uvok jr_uvlo
xamp vdd vddh 0 en vset vrin gn iamp enh enbh uvok jr_error_amp
xcore vdd vddo vddh vssc gn vr vrefc irep enh enbh isns snsen snsenb jr_core
vmeter vdd vddm 0
rvddo vddm vddo {{r_vddo_ohm}}
rvref vrefc vref {{r_vref_ohm}}
rvss vssc 0 {{r_vss_ohm}}
xampn vddh 0 vsetn vrn gnn iampn enh enbh jr_error_amp_n
xcoren vdd vddon vddh vssn gnn vrn vrefnc irepn enh enbh isnsn snsenn snsenbn jr_core_n
rvddon vdd vddon {{r_vddo_ohm}}
rvrefn vrefnc vrefn {{r_vref_ohm}}
rvssn vssn 0 {{r_vss_ohm}}
xmux vdd vddh 0 ts0 ts1 ts2 vref vr isns vrefn vrn isnsn atest snsen snsenb snsenn snsenbn jr_test_mux

* the N-side's MDAC load, held with its switch closed
xwiren vrefn 0 cparasitic c=0.5p
xcsn vrefn 0 cap_cmim w=36.5u l=36.5u

* replica loop, closed for dc and broken above a fraction of a hertz
lbreak vr vrin 1g
cinject vrin inject 1g
vinject inject 0 dc 0 ac 0

* MDAC load, switch open and precharged low unless ck is raised
xwire vref 0 cparasitic c=0.5p
vck ck0 0 0
rck ck0 ck 50
vckn ckn0 0 1.5
rckn ckn0 ckn 50
vcknb cknb0 0 0
rcknb cknb0 cknb 50
vckp ckp0 0 {{vdd}}
rckp ckp0 ckp 50
vckpb ckpb0 0 0
rckpb ckpb0 ckpb 50
vlow low0 0 0.5
rlow low0 low 50
vhigh high0 0 1.1
rhigh high0 high 50
xload vref ck ckn cknb ckp ckpb low high vdd 0 mdac_load
vtopf topf 0 dc 0.8
rtopf xload.top topf 1e12

* holds, open until altered: GN, VREF, and the filtered output gates
vholdg holdg 0 dc 0
rholdg gn holdg 1e12
vforce forcen 0 dc 0.8 ac 0
rforce vref forcen 1e12
rholdn xcore.gnf holdn 1e12
choldn holdn 0 1
rholdp xcore.gpf holdp 1e12
choldp holdp 0 1

.control
save all

* operating point
op
let vref0 = v(vref)
let gn0 = v(gn)
let gnf0 = v(xcore.gnf)
let gpf0 = v(xcore.gpf)
let vr0 = v(vr)
let supply = v(vdd)
echo "op vref $&vref0"
echo "op gn $&gn0"
echo "op gnf $&gnf0"
echo "op gpf $&gpf0"
echo "op vr $&vr0"
echo "op vdd $&supply"
set supply_level = "$&supply"
set vref_level = "$&vref0"

* output array current against VREF, gates held
alter vholdg dc = $&gn0
alter rholdg = 1m
alter vforce dc = $&vref0
alter rforce = 1m
let low_end = vref0 - 0.36
let high_end = vref0 + 0.36
dc vforce $&low_end $&high_end 4m
let k = 0
while k < length(v(vref))
  let volts = v(vref)[k]
  let drain = i(vmeter)[k]
  let net = i(vforce)[k]
  echo "iv $&volts $&drain $&net"
  let k = k + 1
end

* VREF admittance and its transfer to GNF and GPF as in a load event: loop closed, GN
* free, switch closed onto a top plate held at VREF
alter rholdg = 1e12
alter lbreak = 1p
alter cinject = 1e-18
alter vck dc = $supply_level
alter vckn dc = 0
alter vcknb dc = 1.5
alter vtopf dc = $vref_level
alter rtopf = 1m
alter vforce ac = 1
ac dec 20 1k 3g
let k = 0
while k < length(frequency)
  let f = real(frequency[k])
  let yr = real(i(vforce)[k])
  let yi = imag(i(vforce)[k])
  let hnr = real(v(xcore.gnf)[k])
  let hni = imag(v(xcore.gnf)[k])
  let hpr = real(v(xcore.gpf)[k])
  let hpi = imag(v(xcore.gpf)[k])
  echo "ac $&f $&yr $&yi $&hnr $&hni $&hpr $&hpi"
  let k = k + 1
end
alter vforce ac = 0
alter rtopf = 1e12
alter vck dc = 0
alter vckn dc = 1.5
alter vcknb dc = 0
alter lbreak = 1g
alter cinject = 1g
alter rforce = 1e12

* supply paths at 1 MHz, loop open
alter vdd ac = 1
ac lin 1 1meg 1meg
let ar = real(v(vref))
let ai = imag(v(vref))
let br = real(v(vr))
let bi = imag(v(vr))
echo "supply open $&ar $&ai $&br $&bi"
alter rholdn = 1m
alter rholdp = 1m
ac lin 1 1meg 1meg
let ar = real(v(vref))
let ai = imag(v(vref))
echo "supply held $&ar $&ai"
alter rholdn = 1e12
alter rholdp = 1e12
alter vdd ac = 0

* loop gain, and VREF's share of the amplifier's input
alter vinject ac = 1
ac dec 20 10 1g
let k = 0
while k < length(frequency)
  let f = real(frequency[k])
  let lr = real(-v(vr)[k]/v(vrin)[k])
  let li = imag(-v(vr)[k]/v(vrin)[k])
  let tr = real(v(vref)[k]/v(vrin)[k])
  let ti = imag(v(vref)[k]/v(vrin)[k])
  echo "loop $&f $&lr $&li $&tr $&ti"
  let k = k + 1
end
alter vinject ac = 0

* output noise, loop closed and switch closed as the noise bench holds them
alter lbreak = 1p
alter cinject = 1e-18
alter vck dc = $supply_level
alter vckn dc = 0
alter vcknb dc = 1.5
noise v(vref) vbg dec 20 1k 1g
let total = onoise_total
echo "noise total $&total"
setplot previous
let k = 0
while k < length(frequency)
  let f = real(frequency[k])
  let density = onoise_spectrum[k]
  echo "noise $&f $&density"
  let k = k + 1
end
alter vck dc = 0
alter vckn dc = 1.5
alter vcknb dc = 0
alter lbreak = 1g
alter cinject = 1g

* trim DAC ends
alter vq7 dc = 0
op
let v_low = v(vref)
echo "dac 0 $&v_low"
alter vq7 dc = $supply_level
alter vq6 dc = $supply_level
alter vq5 dc = $supply_level
alter vq4 dc = $supply_level
alter vq3 dc = $supply_level
alter vq2 dc = $supply_level
alter vq1 dc = $supply_level
alter vq0 dc = $supply_level
op
let v_high = v(vref)
echo "dac 255 $&v_high"
.endc
.end
