# jewref

jewref is a trimmed 0.8 V Class-AB reference buffer on IHP SG13G2. It drives the P-side
reference of a 10-bit, 250 MS/s pipelined ADC, whose MDAC samples 2 pF behind a PMOS
switch every 4 ns and must find VREF within 0.59 mV (half an LSB) 2.0 ns after the switch
closes.

A replica pair of sg13_lv source followers, fed from the 1.2 V rail, is held at the set
point V_SET = (I_SET - I_TRIM) R_SET by a folded-cascode error amplifier on the 3.3 V
rail. Ten copies of the replica pair drive the load open-loop through RC-filtered copies
of the replica's gate voltages, so the loop never sees the load and the output supplies
or sinks currents far above its 1 mA bias. An 8-bit segmented current DAC trims V_SET in
0.375 mV steps, and a test mux brings VREF, the replica node or a 1/64 copy of the output
current to the analog test pin.

## Block diagram

```
 VBG ─► jr_vti ── I_SET ──► V_SET = (I_SET − I_TRIM)·R_SET ∥ C_SET ──(+)
        R_VTI, start-up            ▲                            jr_error_amp ── GN ─┐
          │ 10 uA biases           jr_trim_dac ◄─ TRIM_Q[7:0]   (−)  (VDDH, EN)      │
          └──► amplifier, replica, DAC                           ▲       ▲          │
                             VBG, IDAC ─► jr_uvlo ◄─ VDD ── UVOK ───────┘          │
 jr_core ┌─ jr_replica: replica pair, GP branch, limiter, clamp, filters ─── VR ─┘ ◄─┘
         └─ jr_output: 10 × pair, 1/64 sense copy ── VREF ─► PMOS switch ─► 2 pF MDAC
 jr_test_mux ◄─ VREF, VR, I_SENSE ─► ATEST   (TSEL[1:0])
```

| Block | File | Function |
|---|---|---|
| jr_vti | circuits/jr_vti.sp | hv OTA forces VBG across R_VTI (120 kOhm rppd); cascoded hv mirrors give I_SET into R_SET (8 kOhm, 10 pF across it) and three 10 uA biases; start-up branch; runs whenever VDDH is up |
| jr_trim_dac | circuits/jr_trim_dac.sp | 0.5 uA hv unit cells, seven 32-unit segments from a 3-to-7 standard-cell decoder and five binary bits, summed into a 32:3 hv mirror and sunk from V_SET by a cascoded 1:1 sink |
| jr_error_amp | circuits/jr_error_amp.sp | hv folded cascode, PMOS input pair (240/1 um) at 60 uA a side, 20 uA cascode branches; EN buffer on VDD and level shifter to VDDH, gated by jr_uvlo; small pulls that hold every node of the disabled amplifier |
| jr_replica | circuits/jr_replica.sp | replica pair (one unit) on the filtered gates GNF and GPF, GP branch at half a unit and 42 uA, GN-to-VR limiter, GN-to-VDD clamp, 2.5 kOhm and 4.5 pF gate filters (the loop's dominant pole), sense-cascode bias gated on TSEL = 11, default-on pull-downs |
| jr_output | circuits/jr_output.sp | ten units (NMOS 24/0.2 um, PMOS 30/0.13 um with its well on VREF), sense copy with hv cascode and hv mirror |
| jr_core | circuits/jr_core.sp | jr_replica and jr_output, drawn by layout/jr_core.py and simulated from its extraction |
| jr_uvlo | circuits/jr_uvlo.sp | under-voltage lockout on VDD: hv comparator on VDDH finds whether VDD plus a copy of one DAC reference unit across an rppd string (a copy of VBG) is above VBG; disables the buffer below 0.88 V, enables above 0.98 V (15 mV/us ramps); 3 uA |
| jr_test_mux | circuits/jr_test_mux.sp | hv transmission gates to ATEST, VDD-to-VDDH level shifters, 20 kOhm in series with VR |
| jr_analog | circuits/jr_analog.sp | all analog blocks, with the series resistance of the core's drawn straps (circuits/jr_core_r.inc, written by the layout script) at the core's VDDO, VREF and VSS ports; every bench instantiates it or wires its blocks the same way |
| jr_top | circuits/jr_top.sp | jr_analog with the test controller jr_ctrl, whose synthesised standard-cell netlist circuits/jr_ctrl.sp is written by `make jr_top`; the production tester's view of the IP |

## Ports of jr_analog

| Port | Direction | Domain | Description |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | output and replica drains, DAC decoder, EN buffer |
| VDDH | supply | 3.0 to 3.6 V | V-to-I, error amplifier, trim DAC cells, test mux |
| VSS | ground | | |
| VBG | input | 1.200 V | from the ADC's bandgap, 1 kOhm source impedance |
| EN | input | VDD logic | enable, active high |
| TRIM_Q0 to TRIM_Q7 | input | VDD logic | trim code, binary, TRIM_Q7 the MSB; code 128 before trim |
| TSEL0, TSEL1 | input | VDD logic | ATEST source: 00 open, 01 VREF, 10 VR, 11 sense current |
| VREF | output | 0.8 V | to the MDAC reference switches |
| ATEST | analog | 0 V to VDDH - 0.5 V | test pin |

## Results

Each cell gives the schematic figure, then the extracted one: jr_core simulated from the
extraction of its layout, with the strap resistances at its ports, and the other blocks
on their schematics. Both columns come from design runs with no mismatch samples on
commit 5f8cfb9, whose circuits and benches are those of the commit that carries this
table:

```
signoff sim signoff/jewref.toml settle psrr loop vti_loop startup dac trim power noise mux sequencing \
    --corner typical,slow_cold,slow_hot,fast_hot --samples 0 [--schematic]
```

Corners are typical (tt, 27 C, 1.2 V, 3.3 V), slow_cold (ss, 0 C, 1.08 V, 3.0 V, wcs),
slow_hot (ss, 85 C, 1.08 V, 3.0 V, wcs) and fast_hot (ff, 85 C, 1.32 V, 3.6 V, bcs). The
sequencing bench probes inner nets of jr_core by their extracted names, so it has an
extracted figure only.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Settling into 2 pF to 0.59 mV (ns) | at most 2.0 | 1.194 / 1.215 | 1.549 / 1.568 | 1.576 / 1.600 | 0.964 / 0.988 |
| Smallest and largest start offset (mV) | 297 to 303 | 299.74, 300.05 / same | 299.48, 299.59 / 299.49, 299.60 | 299.48, 299.55 / same | 300.06, 300.55 / same |
| Shift after 40 one-sided events, rise (mV) | within 0.3 | 0.269 / 0.250 | 0.283 / 0.263 | 0.297 / 0.279 | 0.269 / 0.249 |
| Shift after 40 one-sided events, fall (mV) | within 0.3 | -0.207 / -0.192 | -0.234 / -0.218 | -0.248 / -0.233 | -0.186 / -0.173 |
| PSRR, worst of DC to 1 MHz (dB) | at least 40 | 45.91 / 45.47 | 44.80 / 44.36 | 41.81 / 41.40 | 46.50 / 46.00 |
| PSRR at 1 MHz by .ac, held load (dB) | | 46.26 / 45.79 | 45.09 / 44.66 | 42.05 / 41.64 | 46.87 / 46.35 |
| Replica-loop phase margin (deg) | at least 60 | 74.3 / 73.6 | 75.6 / 74.9 | 75.3 / 74.7 | 72.5 / 71.8 |
| Replica-loop gain at 1 MHz (dB) | | 25.8 / 25.7 | 24.7 / 24.6 | 22.9 / 22.7 | 26.4 / 26.3 |
| V-to-I phase margin (deg) | at least 60 | 76.0 / 76.0 | 74.8 / 74.8 | 77.1 / 77.1 | 77.9 / 77.9 |
| Start-up from EN (ns) | at most 1000 | 323 / 324 | 377 / 378 | 387 / 388 | 273 / 274 |
| Power-up from 0 V (us) | at most 20 | 13.3 / 13.3 | 15.0 / 15.0 | 17.0 / 17.0 | 12.7 / 12.7 |
| Smallest and largest trim step (mV) | 0.30 to 0.45 | 0.374, 0.376 / same | 0.373, 0.375 / same | 0.373, 0.375 / same | 0.375, 0.378 / same |
| VREF after trim, drift over the ranges (mV) | within 0.6, at most 3 | 0.132, 0.066 / same | | | |
| Power at code 168 (mW) | at most 3.0, typical | 2.72 / 2.72 | 2.13 / 2.13 | 2.19 / 2.19 | 3.47 / 3.47 |
| Output noise (uV, stretch, .noise estimate) | at most 150 | 153.8 / 153.7 | 151.4 / 151.3 | 156.5 / 156.4 | 157.7 / 157.5 |
| Peak thin-oxide voltage in sequencing (V) | at most 1.65 | 1.21 | 1.09 | 1.08 | 1.33 |
| Lockout thresholds, falling and rising (V) | at least 0.85, at most 1.03 | 0.881, 0.975 | 0.881, 0.975 | 0.881, 0.975 | 0.881, 0.975 |
| Recovery after sequencing events (us) | at most 20 | 12.0 | 13.7 | 15.7 | 11.4 |
| ATEST sense error and span (%) | within 5, at most 5 | 1.34, 2.96 / 1.33, 2.96 | -0.69, 2.66 / -0.70, 2.66 | 0.45, 2.85 / 0.44, 2.85 | 3.13, 3.65 / 3.12, 3.64 |
| VREF read on ATEST (mV), ATEST leakage (nA) | within 0.1, at most 1 | -0.036, 0.004 / same | -0.040, 0.003 / same | -0.056, 0.019 / same | -0.038, 0.219 / same |

The psrr bench was cut from 200 to 100 switched cycles after those runs (commit 0455709).
Its extracted figures in the table are from the clean-clone run of .ci/run on that commit
below; the schematic ones are from the 200-cycle bench, and cutting those runs' own logs
to 100 cycles moves them by at most 0.03 dB (doc/design_notes.rst, CI over its CPU
budget).

The power row is judged at typical only; fast_hot reads 3.47 mW. The noise estimate gates
nothing, and in the table it misses its stretch limit at every corner. C_SET went from
5 pF to 10 pF after those runs (commit b91f03d), which narrows the band of the set-point
noise. The noise bench then reads 135.3, 131.0, 139.0 and 141.8 uV on the schematic and
135.2, 130.9, 138.8 and 141.6 uV on the extracted core, at typical, slow_cold, slow_hot
and fast_hot. Start-up from EN on the schematic became 475, 552, 572 and 409 ns, since
V_SET now recovers more slowly from the kick of the amplifier's input pair at enable.
Settling, PSRR, both phase margins and power-up were rerun on the schematic at slow_hot
and fast_hot, and power at typical. None moved by more than 0.001 ns, 0.02 dB, 0.6 degrees
or 0.05 us (doc/design_notes.rst, Output noise). The direct 1 MHz sine of `make psrr_sine`
gave 46.26 dB at typical and 42.04 dB at slow_hot on the schematic of commit 38ddfab,
before the strap resistances (the step method then read 41.79 dB at slow_hot).

The steady shift of the rising events at slow_hot, 0.297 mV on the schematic, is 3 uV
inside its project row; on the extracted core it is 0.279 mV. The schematic reads higher
than the extraction at every corner.

Trim code ends, at slow_hot on the extracted core (`--at code=0,255`, commit 5f8cfb9):
settling 1.457 ns at code 0 and 1.792 ns at code 255, PSRR 41.11 and 41.69 dB; at
slow_cold 1.388 and 1.835 ns, 44.36 and 44.51 dB. With the
load's precharge levels fixed at 0.5 and 1.1 V, those events start 252 and 347 mV from
VREF, so the start and steady-shift rows do not apply there (doc/design_notes.rst).

Mismatch. `make mc_long`, its settle part (`signoff sim signoff/jewref.toml settle
--corner slow_hot --schematic --samples 30 --seed 7`, commit 5f8cfb9): 30 samples at
slow_hot settle in 1.518 to 1.659 ns, mean 1.577 ns and sigma 0.031 ns (mean plus
3 sigma 1.670 ns). The 20-sample quiescent-current run of the loop bench at typical gave
a sigma of 1.96 % of the mean on the extracted core (row iq_spread, in the clean-clone CI
run of commit eb470e9; 2.8 % in an earlier schematic run), and the 50-sample trim and dac run at
typical gave VREF before trim of -13.9 to +12.9 mV (mean and 3 sigma), VREF after trim
within 0.19 mV, and steps of 0.348 to 0.402 mV. That trim and dac run was made before the gate
filters went to 4.5 pF and before the strap resistances: the capacitors carry no DC, and
the straps drop under 1 mV at the quiescent current.

The crossings of the specification's ranges are in doc/crossings.rst.

### Model, controller and tester

The error-and-noise model (model/, `make model`) is fitted at each corner from block runs
on the same netlist and compared with the settle deck run in the same bench. Its figures
come from `make model CORNER=...` at each corner on commit c79d46c (design runs with no
mismatch samples), on the extracted core only.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Model settling / settle deck (ns) | | 1.224 / 1.215 | 1.581 / 1.568 | 1.612 / 1.600 | 0.995 / 0.988 |
| Model against transistors (%) | at most 15 | 0.73 | 0.84 | 0.73 | 0.72 |
| Model settling (ns), own row | at most 2.0, typical | 1.224 | | | |
| SNDR loss, 4096 samples (dB, stretch) | at most 0.5 | 0.178 | 0.171 | 0.174 | 0.188 |
| Model PSRR at 1 MHz, noise (dB, uV) | | 45.8, 154.0 | 44.7, 151.6 | 41.7, 156.7 | 46.4, 157.7 |

Before commit c79d46c the model read 8 to 9 % short of the settle deck. The causes and
their sizes are given in the design notes, section Error-and-noise model.

The controller rows are judged once, outside the analog corners, in the same run:

| Row | Limit | Figure |
|---|---|---|
| Logic bench and reset test failures (Icarus and Verilator) | 0 | 0 of 8643 checks |
| Worst setup slack, slow and fast, 5 % derate (ns) | at least 0 | 49.02 (slow) |
| Worst hold slack, slow and fast, 5 % derate (ns) | at least 0 | 0.286 (fast) |
| Routing violations of the controller | 0 | 0 |

`make tester MODE=trim` plays the production trim on jr_top at typical, with the
controller as its synthesised kit cells (outside CI, 13 to 24 min a run). On the nominal
die it chose code 128 from stored codes 128, 124 and 120 in 1, 2 and 3 steps, with VREF
0.085 to 0.086 mV from 800 mV on ATEST (doc/design_notes.rst, Production trim on jr_top).

The four planted faults were caught in the CI runs of 25969fa and d1b0341: the layout
fault (PMOS well ties on the drains) by LVS in signoff/core.toml, the GP-bias mirror
drawn ten times too wide by settle_typical, the NMOS gate filter capacitor at a tenth of
its area by model_settle (3.597 ns from the model at typical), and the STROBE
synchroniser cleared low at reset by the logic bench (903 failures). With the model of
commit c79d46c, the filter capacitor fault reads 3.929 ns at typical in a design run on a
patched copy, and model_settle still fails on it.

## Drawn core

jr_core is drawn by layout/jr_core.py, a klayout.db script that places the kit's PCells
(library SG13_dev) from one table of devices and wires them over channels of Metal3
tracks. The ten output units and the replica unit form two rows, NMOS above PMOS, with the
replica in the middle of each row and a dummy at both ends, so that the output array and
the replica share one centroid. Every PMOS sits in a well of its own, tied to its source.
The gate filter resistors lie beside the array. To their right the two filter capacitors
stand side by side, with the VCAS capacitor under the GPF one. The sense copy is the last
device of the NMOS row, inside its dummy. The GP branch, the limiter, the GN clamp, the
sense-cascode bias and its enable, the pull-downs and the sense mirror fill two rows below
the array. GNF and GPF run in the channel between the array rows with a VSS track on their
outer side, and no VDD or VDDO wire runs alongside them. VDDO (the output drains), VREF
and VSS each have a strap on Metal3 to TopMetal1 across the array, sized for 6 mA. That is
the largest load current of the settle bench at fast_hot, read from a scratch copy of the
bench that also measures the current into the 2 pF capacitor, on the layout of commit
7ec30db (3.2 mA in a rising event, 6.0 mA in a falling one). VDD feeds only the replica,
the GP branch and the clamp, and runs on ordinary tracks. `make layout` also prints the
lumped series resistance of the three strapped paths and writes them to
build/layout/jr_core_r.inc as .param lines. That file must equal the committed
circuits/jr_core_r.inc (`make straps` copies it), which jr_analog places at the core's
VDDO, VREF and VSS ports, since the extraction holds capacitance only.

signoff/core.toml judges the layout: zero DRC errors in the kit's deck, an LVS match, and
the row core_settle simulated on the extracted netlist at every corner. DRC, LVS and the
planted fault below come from `signoff run signoff/core.toml` in the clean-clone run of
.ci/run on commit 0455709, where it ended SIGNOFF PASS in 221 s on 8 cores. The
capacitances come from the extraction of commit b32a94c, whose drawing is the same (only
the header of the strap file has changed since).
The settling table below is from the extracted design run named under Results (commit
5f8cfb9, with the strap resistances and the settle bench's 20 ps step limit), which runs
the same bench as core_settle.

| Figure | Value |
|---|---|
| DRC, kit's KLayout deck | no violation |
| LVS | 53 devices and 13 ports match |
| Area | 23,432 um2 (250.1 um by 93.7 um) |
| Wiring capacitance | 735.6 fF |
| C(GNF, VDD), C(GNF, VDDO) | 0.57 fF, 4.34 fF |
| C(GPF, VDD), C(GPF, VDDO) | 0.26 fF, none extracted |
| Series resistance of VREF, VDDO and VSS | 0.387, 0.533 and 0.348 ohm |
| Planted fault (well ties joined to the drains) | caught by LVS |

| Settling of the extracted core (ns) | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Worst event, limit 2.0 | 1.215 | 1.568 | 1.600 | 0.988 |
| Rising and falling event, alternating | 1.155, 1.003 | 1.489, 1.239 | 1.508, 1.306 | 0.939, 0.831 |
| After 40 events, rising and falling | 1.215, 1.035 | 1.568, 1.287 | 1.600, 1.375 | 0.988, 0.856 |

## Use

The project needs ngspice 45, KLayout 0.30, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
and `signoff`, the sign-off command installed on the design machines, which runs every bench
at the corners and mismatch samples of the specification and judges each figure. Only a
sign-off run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed stands in signoff/pending.

```
make sim CORNER=ss T=0 VDD=1.08   # settle, psrr and loop benches on the schematic
make mc SEED=7                    # settle, trim, dac and loop with their mismatch samples at typical
make layout                       # jr_core into build/layout; fails if its strap resistances differ from circuits/jr_core_r.inc
make straps                       # copies the drawn strap resistances to circuits/jr_core_r.inc
make mc_long SEED=7               # settle with 30 samples at slow_hot, trim and dac with 50 at typical
make crossings                    # the shortest benches at the crossings, into doc/crossings.rst
make psrr_sine CORNER=slow_hot    # direct 10 mV, 1 MHz sine on VDD
make pex                          # DRC, LVS and extraction of jr_core through signoff
make plot                         # doc/jr_core_layout.png from the drawn core
make flow                         # jr_ctrl through the stock OpenROAD flow: slack at slow and fast with a 5 % derate, route violations
make jr_top                       # circuits/jr_ctrl.sp from the flow's synthesis; fails if it differs from the committed copy
make tester MODE=trim             # production trim sequence on jr_top in ngspice at typical, on the extracted core
make model CORNER=slow_hot        # fits and prints the error-and-noise model at that corner
make logic                        # jr_ctrl's self-checking testbench and reset test in Icarus and Verilator
make datasheet                    # the plots of doc/datasheet.rst from the last make signoff
make test                         # layout, pytest, then signoff run on every configuration
```

`make sim` runs the four corners with no mismatch samples, or one corner given as CORNER
(typical, slow_cold, slow_hot, fast_hot, or tt, ss and ff for typical, slow_cold and
fast_hot), and T and VDD override the temperature and the 1.2 V rail. Settle and psrr
take the trim code as a parameter (128 unless `--at code=N` sets it) and print it.
Logs and decks are left under build/. CI runs `.ci/run`, which installs what it needs,
calls `make test` and prints the CPU time of all it ran. On a clean clone of commit
25969fa with an empty HOME on 8 cores it took 27.5 min of wall time and 151.7 min of CPU
(user and system): signoff/core.toml ended SIGNOFF PASS in 204 s and signoff/jewref.toml
SIGNOFF PASS in 1436 s, with every row met on the extracted core and all four planted
faults caught. A clean clone of commit d1b0341, whose benches and circuits differ only in
the tester deck, which no row runs, gave the same verdicts and the same figures in
28.0 min of wall time but 178.1 min of CPU (core.toml 238 s, jewref.toml 1431 s): the
budget of 180 min held there by 1.9 min only. A clean clone of commit c204a5a (one ngspice
runner for the trim and model benches, and the model's starting offsets printed) gave the
same verdicts and figures in 27.5 min of wall time and 167.6 min of CPU (core.toml 287 s,
jewref.toml 1342 s). Two earlier runs of the circuit without the
model and the controller took 151.8 min (commit 0455709) and 220.0 min (commit eb470e9,
documents only), the second on a host that took 277 s instead of 203 s for the same
settle deck. The CPU time moves by a third with the host, and settle, 24 runs of one deck
over both configurations, is its largest part.

The locked limits are signoff/jewref.limits.toml and signoff/core.limits.toml. The
project's configuration signoff/jewref.toml adds the blocks, the benches, rows of its own
and the planted faults. Every row that is not met, and every part not built yet, stands
in signoff/pending with its reason.

## Benches

| Bench | Figures | What it does |
|---|---|---|
| settle | t_settle_ns, t_rise_ns, t_fall_ns, t_rise_steady_ns, t_fall_steady_ns, start_min_mv, start_max_mv, steady_shift_rise_mv, steady_shift_fall_mv, gate_kick_mv, trim_code | switched MDAC load (benches/mdac_load.sp) at 250 MHz with 30 ps edges; six measured events with the switch closed 4 ns: alternating, and after 40 events from the same side; a breakpoint every 40 ps through each measured window, steps of up to 100 ps elsewhere |
| psrr | psrr_min_db, psrr_dc_db, psrr_10k_db, psrr_100k_db, psrr_1m_db, psrr_ac_1m_db, psrr_tail_mismatch_pct, follower_rejection_db, trim_code | 10 mV, 1 ns VDD step, 50 samples at the end of each settling phase less the same run without the step, joined to a 12 us run of the same step with the load held, then the transform of the step response; .ac on the held load for comparison |
| loop | phase_margin_deg, ugf_mhz, dc_gain_db, gp_mv, iq_ua, unit_ua, phase_margin_pin_deg | replica loop broken at the amplifier's inverting input, again with VR on ATEST and 20 pF; quiescent current from VDD and the current of one output unit from the VDDO strap |
| vti_loop | phase_margin_deg, ugf_mhz, dc_gain_db, mirror_margin_mv | V-to-I loop broken between RV and FB (two-injection method); smallest V_DS - V_dsat of jr_vti's mirrors, cascodes and amplifier tail |
| startup | t_start_ns (code 128 and 255), t_power_up_ns | EN at 100 ns; then both rails from 0 V with every node discharged (no convergence aid) |
| dac | step_min_mv, step_max_mv | all 256 codes by a dc sweep, steps at VREF |
| trim | code, vref_error_mv, vref_pretrim_mv, drift_mv | command bench (benches/trim.py): VREF at code 128, then a sweep of the 17 codes around the one that the design step puts at 800 mV, at 1.2 V, 3.3 V and 27 C; at the corners, not on mismatch samples, the code held over 1.08 to 1.32 V, 3.0 to 3.6 V and 0 to 85 C |
| power | power_mw | average of both rails over 16 cycles at 250 MS/s |
| noise | noise_uvrms | .noise at VREF with the switch closed, 1 kHz to 1 GHz (an estimate, since ngspice has no periodic noise analysis) |
| mux | isense_err_pct, isense_span_pct, vref_read_err_mv, vr_read_err_mv, leak_na | ATEST forced to 0 V, VDDH - 0.5 V and VDDH in each TSEL state |
| model | settle_model_ns, settle_bench_ns, settle_error_pct, start_min_model_mv, start_max_model_mv, sndr_loss_db, and the fitted parameters | command bench (benches/model.py): block runs of model/blocks.sp and of the MDAC load alone (model/load.sp), the model over the settle bench's events, and the settle deck on the same netlist |
| logic | failures and the checks of each simulator | command bench (benches/logic.py): jr_ctrl's testbench in Icarus and Verilator, reset test in Icarus |
| flow | setup_slack_ns, hold_slack_ns, route_violations | command bench (benches/flow.py): jr_ctrl through the stock OpenROAD flow, timed at slow and fast with a 5 % derate |
| sequencing | vgs_CLASS_max_v and vgd_CLASS_max_v for out_n, out_p, sense, rep_n, rep_p, gp, vcas, dac, logic; oxide_max_v, uvlo_fall_v, uvlo_rise_v, uvlo_hyst_mv, dac_code_op, recovery_max_ns over the supply events and one recovery an event | jr_top with TCLK idle, RST_N high and stored code 128; from discharged nodes, VDDH first, then VDD lost and back, a 200 ns EN pulse and a slow VDD sweep through the lockout; again from discharged nodes, VDD first, then a sag held at the lockout threshold; peak V_GS and V_GD of every thin-oxide device against 1.65 V; 20 us recovery windows for the supply events and 4.8 us for the EN pulse, an event not back within 0.59 mV or ending on another DAC code reading 1 ms |

Design failures met on the way are in doc/design_notes.rst, and the review of the plan
with the run that covers each case in doc/design_review.rst.
