* model: the MDAC load alone, for the error-and-noise model
.include {header}
.include {stdcells}
.include {root}/benches/mdac_load.sp

* the switch between forced nodes: VREF, the voltage across it and, when altered, its gate
vdd vdd 0 {{vdd}}
vref ref 0 dc {vref}
vacross plate ref dc 0
rtop xload.top plate 1m
vgate gate 0 dc 0
rgate xload.gate gate 1e12
vck ck0 0 dc 0 pulse(0 {{vdd}} {edge_start} 30p 30p {edge_high} 20n)
rck ck0 ck 50

* precharge switches off and their dummies on, as while the switch is closed
voff off 0 0
voffb offb 0 1.5
voffp offp 0 {{vdd}}
vlow low 0 0.5
vhigh high 0 1.1
xload ref ck off offb offp off low high vdd 0 mdac_load
itop 0 xload.top dc 0 ac 0

.control
save all
op
let supply = v(vdd)
set supply_level = "$&supply"

* top plate with the switch closed, VREF forced
alter vck dc = $supply_level
alter rtop = 1e12
alter itop ac = 1
ac lin 1 500meg 500meg
let zr = real(v(xload.top))
let zi = imag(v(xload.top))
echo "top 500e6 $&zr $&zi"
alter itop ac = 0
alter rtop = 1m

* switch current against its gate, VREF and the voltage across
alter rgate = 1m
foreach level 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35
  alter vgate dc = $level
  dc vacross -0.45 0.45 10m vref 0.65 0.95 0.05
  let k = 0
  while k < length(v(plate))
    let source = v(ref)[k]
    let across = v(plate)[k] - v(ref)[k]
    let current = i(vacross)[k]
    echo "switch $level $&source $&across $&current"
    let k = k + 1
  end
end
alter rgate = 1e12
alter vck dc = 0

* one closing and opening of the switch with nothing across it: its gate, and the charge
* that the gate edges push into the top plate and into VREF
tran 2p {edge_stop}
linearize v(xload.gate) i(vacross) i(vref)
let k = 0
while k < length(time)
  let t = time[k]
  let gate = v(xload.gate)[k]
  let top = i(vacross)[k]
  let source = i(vref)[k] - i(vacross)[k]
  echo "edge $&t $&gate $&top $&source"
  let k = k + 1
end
.endc
.end
