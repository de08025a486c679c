# jewref

jewref is a trimmed Class-AB reference buffer pair on IHP SG13G2. It drives both
references of a 10-bit, 250 MS/s pipelined ADC, whose full scale is VREF − VREFN = 0.6 V:
the P-side at VREF = 0.8 V and the N-side at VREFN = 0.2 V. Every 4 ns each MDAC samples
2 pF behind its switch, and must find its reference within 0.59 mV (half an LSB) 2.0 ns
after the switch closes.

On the P-side a replica pair of sg13_lv source followers, fed from the 1.2 V rail, is held
at the set point V_SET = (I_SET - I_TRIM) R_SET by a folded-cascode error amplifier on the
3.3 V rail. Ten copies of the replica pair drive the load open-loop through RC-filtered
copies of the replica's gate voltages, so the loop never sees the load and the output
supplies or sinks currents far above its 1 mA bias. An 8-bit segmented current DAC trims
V_SET in 0.375 mV steps, and a test mux brings VREF, the replica node or a 1/64 copy of
the output current to the analog test pin.

The N-side has the same structure at 0.2 V: a replica unit of an NMOS follower from VDD and
an NMOS sink mirrored from a bias diode, held at V_SETN = (I_SETN + I_TRIMN) R_SETN by its
own amplifier, ten open-loop copies of the unit on the filtered gates, and a sourcing trim
DAC with the same step, so VREFN rises with its code. Both sides share jr_vti, jr_uvlo and
the test mux (TSEL2 selects the side). The N-side's core is not drawn yet and is simulated
from its schematic; the P-side's core is drawn and simulated from its extraction.

## Block diagram

```
 VBG ─► jr_vti ── I_SET ──► V_SET = (I_SET − I_TRIM)·R_SET ∥ C_SET ──(+)
        R_VTI, start-up            ▲                            jr_error_amp ── GN ─┐
          │ 10 uA biases           jr_trim_dac ◄─ TRIM_Q[7:0]   (−)  (VDDH, EN)      │
          └──► amplifiers, replicas, DACs                        ▲       ▲          │
                             VBG, IDAC ─► jr_uvlo ◄─ VDD ── UVOK ───────┘ (both sides)
 jr_core ┌─ jr_replica: replica pair, GP branch, limiter, clamp, filters ─── VR ─┘ ◄─┘
         └─ jr_output: 10 × pair, 1/64 sense copy ── VREF ─► PMOS switch ─► 2 pF MDAC

 jr_vti ── I_SETN ─► V_SETN = (I_SETN + I_TRIMN)·R_SETN ∥ C_SETN ──(+) jr_error_amp_n ── GNN ─┐
                          jr_trim_dac_n (sourcing) ◄─ TRIMN_Q[7:0]    (−)                     │
 jr_core_n ┌─ jr_replica_n: follower and sink, sink bias diode, limiter, clamp, filters ─ VRN ─┘
           └─ jr_output_n: 10 × unit, 1/64 sense copy ── VREFN ─► NMOS switch ─► 2 pF MDAC
 jr_test_mux ◄─ VREF, VR, I_SENSE, VREFN, VRN, I_SENSEN ─► ATEST   (TSEL[2:0])
```

| Block | File | Function |
|---|---|---|
| jr_vti | circuits/jr_vti.sp | hv OTA forces VBG across R_VTI (120 kOhm rppd); cascoded hv mirrors give I_SET into R_SET (8 kOhm, 10 pF across it) and three 10 uA biases, and for the N-side 38 uA of I_SETN into R_SETN (4 kOhm, two R_SET units in parallel, 10 pF), two 10 uA biases and 24 uA of IREPN; start-up branch; runs whenever VDDH is up |
| jr_trim_dac | circuits/jr_trim_dac.sp | 0.5 uA hv unit cells, seven 32-unit segments from a 3-to-7 standard-cell decoder and five binary bits, summed into a 32:3 hv mirror and sunk from V_SET by a cascoded 1:1 sink |
| jr_error_amp | circuits/jr_error_amp.sp | hv folded cascode, PMOS input pair (240/1 um) at 60 uA a side, 20 uA cascode branches; EN buffer on VDD and level shifter to VDDH, gated by jr_uvlo; small pulls that hold every node of the disabled amplifier |
| jr_replica | circuits/jr_replica.sp | replica pair (one unit) on the filtered gates GNF and GPF, GP branch at half a unit and 42 uA, GN-to-VR limiter, GN-to-VDD clamp, 2.5 kOhm and 4.5 pF gate filters (the loop's dominant pole), sense-cascode bias gated on TSEL = 11, default-on pull-downs |
| jr_output | circuits/jr_output.sp | ten units (NMOS 24/0.2 um, PMOS 30/0.13 um with its well on VREF), sense copy with hv cascode and hv mirror |
| jr_core | circuits/jr_core.sp | jr_replica and jr_output, drawn by layout/jr_core.py and simulated from its extraction |
| jr_trim_dac_n | circuits/jr_trim_dac_n.sp | jr_trim_dac's reference, segments, switches and decoder, summed into a cascoded 32:6 hv PMOS mirror that sources I_TRIMN into V_SETN (each cascode in its own n-well); 0.375 mV a code |
| jr_error_amp_n | circuits/jr_error_amp_n.sp | hv folded cascode for a 0.15 to 0.25 V input and GNN of 0.43 to 0.86 V: PMOS input pair at 50 uA a side, wide folding sinks at 70 uA; enable levels from jr_error_amp's level shifter |
| jr_replica_n | circuits/jr_replica_n.sp | replica unit (NMOS follower 48/0.2 um from VDD, NMOS sink 40/1 um) on the filtered gates GNNF and GSF, 8/1 um sink bias diode on IREPN (5:1), GNN-to-VRN limiter, GNN-to-VDD clamp, 2.5 kOhm and 9 pF follower gate filter, 10 kOhm and 3 pF sink gate filter, sense-cascode bias, default-on pull-downs |
| jr_output_n | circuits/jr_output_n.sp | ten units of the replica unit, 1/40 sense copy with hv cascode and 8:5 hv mirror (1/64 at ATEST) |
| jr_core_n | circuits/jr_core_n.sp | jr_replica_n and jr_output_n; not drawn yet, simulated from its schematic |
| jr_uvlo | circuits/jr_uvlo.sp | under-voltage lockout on VDD: hv comparator on VDDH finds whether VDD plus a copy of one DAC reference unit across an rppd string (a copy of VBG) is above VBG; disables the buffer below 0.88 V, enables above 0.98 V (15 mV/us ramps); 3 uA |
| jr_test_mux | circuits/jr_test_mux.sp | hv transmission gates to ATEST for both sides, decoded from TSEL0, TSEL1 and the side select TSEL2; VDD-to-VDDH level shifters, 20 kOhm in series with VR and VRN |
| jr_analog | circuits/jr_analog.sp | all analog blocks of both sides, with the series resistance of the core's drawn straps (circuits/jr_core_r.inc, written by the layout script) at the core's VDDO, VREF and VSS ports and the same resistances at jr_core_n's; every bench instantiates it or wires its blocks the same way |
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
| TRIMN_Q0 to TRIMN_Q7 | input | VDD logic | N-side trim code, binary, TRIMN_Q7 the MSB; code 128 before trim; VREFN rises with the code |
| TSEL0, TSEL1 | input | VDD logic | ATEST source: 00 open, 01 VREF, 10 VR, 11 sense current; with TSEL2 high the N-side's VREFN, VRN and sense current |
| TSEL2 | input | VDD logic | side select of the test mux, low for the P-side |
| VREF | output | 0.8 V | to the P-side MDAC reference switches |
| VREFN | output | 0.2 V | to the N-side MDAC reference switches |
| ATEST | analog | 0 V to VDDH - 0.5 V | test pin |

## Results

Every figure in this section comes from the clean-clone run of .ci/run on commit a24dbde
(8 cores, empty HOME), unless it names another run. signoff/core.toml ended SIGNOFF PASS
and signoff/jewref.toml SIGNOFF OPEN, open only on the row iq_spread, which stands in
signoff/pending (below). jr_core is simulated from the extraction of its layout, with the
strap resistances at its ports; jr_core_n, which is not drawn yet, and the other blocks
from their schematics, with the P-side's strap resistances at jr_core_n's ports. signoff's
own table calls all these rows "met on the schematic", since its configuration is of kind
models. No mismatch samples are in the corner figures.

Corners are typical (tt, 27 C, 1.2 V, 3.3 V), slow_cold (ss, 0 C, 1.08 V, 3.0 V, wcs),
slow_hot (ss, 85 C, 1.08 V, 3.0 V, wcs) and fast_hot (ff, 85 C, 1.32 V, 3.6 V, bcs).

### VREF, the P-side

| Row | Limit | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Settling into 2 pF to 0.59 mV (ns) | at most 2.0 | 1.159 | 1.498 | 1.523 | 0.941 |
| Smallest and largest start offset (mV) | 297 to 303 | 299.70, 299.96 | 299.46, 299.59 | 299.49, 299.58 | 299.94, 300.41 |
| Shift after 40 one-sided events, rise (mV) | within 0.3 | 0.234 | 0.247 | 0.261 | 0.234 |
| Shift after 40 one-sided events, fall (mV) | within 0.3 | -0.181 | -0.205 | -0.218 | -0.163 |
| PSRR, worst of DC to 1 MHz (dB) | at least 40 | 45.49 | 44.46 | 41.48 | 45.97 |
| PSRR at 1 MHz by .ac, held load (dB) |  | 45.82 | 44.75 | 41.71 | 46.32 |
| Replica-loop phase margin (deg) | at least 60 | 74.2 | 75.4 | 75.4 | 72.5 |
| Replica-loop gain at 1 MHz (dB) |  | 25.6 | 24.6 | 22.7 | 26.2 |
| Current of one output unit (uA) |  | 102.3 | 83.4 | 88.4 | 125.1 |
| V-to-I phase margin (deg) | at least 60 | 81.7 | 81.0 | 82.5 | 83.0 |
| V-to-I mirror margin above V_dsat (mV) | at least 100 | 148.5 | 115.9 | 127.3 | 184.1 |
| Start-up from EN (ns) | at most 1000 | 468 | 550 | 560 | 395 |
| Power-up from 0 V (us) | at most 20 | 14.8 | 16.8 | 19.2 | 14.1 |
| Smallest and largest trim step (mV) | 0.30 to 0.45 | 0.374, 0.376 | 0.373, 0.375 | 0.373, 0.375 | 0.375, 0.378 |
| VREF after trim, drift over the ranges (mV) | within 0.6, at most 3 | 0.079, 0.073 | 0.086 | 0.086 | 0.064 |
| Output noise (uV, stretch, .noise estimate) | at most 150 | 123.1 | 119.4 | 126.3 | 128.8 |
| Peak thin-oxide voltage in sequencing, both sides (V) | at most 1.65 | 1.20 | 1.09 | 1.09 | 1.33 |
| Lockout thresholds, falling and rising (V) | at least 0.85, at most 1.03 | 0.881, 0.975 | 0.881, 0.975 | 0.881, 0.975 | 0.881, 0.975 |
| Recovery after supply events (us) | at most 20 | 13.5 | 15.5 | 17.9 | 12.8 |
| Recovery after a 200 ns EN pulse (ns) | at most 1000 | 446 | 522 | 533 | 381 |
| Recovery after VDD lost on jr_top (us) | at most 20 | 3.72 | 4.16 | 4.78 | 3.57 |
| ATEST sense error and span (%) | within 5, at most 5 | -0.13, 3.05 | -2.18, 2.69 | -1.36, 3.00 | 1.67, 3.88 |
| VREF read on ATEST (mV), ATEST leakage (nA) | within 0.1, at most 1 | -0.036, 0.005 | -0.040, 0.003 | -0.056, 0.035 | -0.038, 0.441 |

The power row is judged at typical only: 2.89 mW at code 168 for the P-side (the power
bench runs no other corner). The noise rows are stretch rows and gate nothing. The unit
current follows I_REP, which falls with wcs resistors, and is printed with no row of its
own. Power-up at slow_hot, 19.2 us, is 0.8 us inside its row; it was 17.0 us before the
N-side's branches joined jr_vti (doc/design_notes.rst, Power-up of jr_vti with the N-side's
mirrors). ATEST's leakage at fast_hot, 0.441 nA against 1 nA, counts the N-side's switches
too (0.219 nA on commit 1a24593, before the N-side).

### VREFN, the N-side

| Row | Limit | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Settling into 2 pF to 0.59 mV (ns) | at most 2.0 | 1.302 | 1.660 | 1.798 | 1.130 |
| Smallest and largest start offset, sinking events (mV) | 297 to 303 | 300.33, 300.33 | 300.65, 300.65 | 300.59, 300.59 | 299.98, 299.98 |
| Start offset of sourcing events below VREFN, smallest and largest (mV) | 197 to 203 | 198.42, 198.42 | 198.66, 198.66 | 198.66, 198.66 | 198.04, 198.04 |
| Shift after 40 one-sided events, sinking (mV) | within 0.3 | 0.035 | 0.043 | 0.017 | 0.019 |
| Shift after 40 one-sided events, sourcing (mV) | within 0.3 | -0.102 | -0.096 | -0.081 | -0.104 |
| PSRR from VDD, worst of DC to 1 MHz (dB) | at least 40 | 47.99 | 47.36 | 44.59 | 48.16 |
| PSRR at 1 MHz by .ac, held load (dB) |  | 48.39 | 47.70 | 44.84 | 48.56 |
| Replica-loop phase margin (deg) | at least 60 | 80.0 | 80.9 | 81.7 | 79.4 |
| Start-up from EN (ns) | at most 1000 | 489 | 588 | 557 | 379 |
| Power-up from 0 V (us) | at most 20 | 14.5 | 16.5 | 18.9 | 13.8 |
| Smallest and largest trim step (mV) | 0.30 to 0.45 | 0.373, 0.374 | 0.372, 0.374 | 0.372, 0.374 | 0.374, 0.375 |
| VREFN after trim (mV), drift over the ranges (mV) | within 0.6, at most 3 | 0.045, 0.098 | 0.113 | 0.113 | 0.089 |
| Drift of VREF − VREFN over the ranges (mV) | at most 3 | 0.148 | 0.172 | 0.172 | 0.127 |
| Output noise at VREFN (uV, stretch, .noise estimate) | at most 150 | 58.7 | 55.1 | 61.5 | 64.9 |
| Recovery after supply events (us) | at most 20 | 13.2 | 15.3 | 17.6 | 12.5 |
| Recovery after a 200 ns EN pulse (ns) | at most 1000 | 466 | 572 | 533 | 361 |
| Recovery after VDD lost on jr_top (us) | at most 20 | 3.51 | 3.94 | 4.52 | 3.34 |
| ATEST sense error and span (%) | within 5, at most 5 | -0.06, 3.12 | -1.78, 2.78 | -1.01, 3.17 | 1.55, 3.86 |
| VREFN read on ATEST (mV), ATEST leakage (nA) | within 0.1, at most 1 | -0.007, 0.005 | -0.008, 0.003 | -0.010, 0.035 | -0.008, 0.441 |
| Current of one output unit (uA) |  | 110.2 | 97.6 | 98.7 | 124.8 |
| GNN (mV) |  | 565 | 638 | 575 | 471 |
| Replica-loop gain at 1 MHz (dB) |  | 21.7 | 20.7 | 18.7 | 22.1 |
| Output impedance at 1 kHz, switch open (ohm) |  | 38.0 | 39.0 | 45.6 | 38.2 |
| Its rise above the 1 kHz value (dB) |  | 0.20 | 0.18 | 0.15 | 0.24 |
| VREFN at code 128 before trim (mV) |  | 200.04 | 199.90 | 199.90 | 200.16 |

The N-side's events run on the P-side's clock: the N load is precharged to 0.5 V where the
P load is, and to 0 V where the P load is at 1.1 V, so its sinking events start 0.3 V above
VREFN and its sourcing events 0.2 V below. The power of both sides, the P-side at code 168
and the N-side at code 140, is 5.44 mW at typical, against 5.5 mW (row power_both). A die
at -3 sigma of VREFN's spread in this run (-6.58 mV) trims to about code 146; with the
N-side at code 148 the power bench at typical reads 5.46 mW (on commit 325a0c2, which
changes only that code and documents). VREFN's output impedance rises 0.24 dB
above its 1 kHz value near 100 kHz at fast_hot with no resonance, which the design review's
N4 asks to be none; it stands in signoff/pending.

### Mismatch

In the same run: settling over 10 samples at typical 1.112 to 1.201 ns at VREF and 1.285
to 1.330 ns at VREFN; VREF after trim over 20 samples -0.189 to 0.139 mV and VREFN -0.182
to 0.085 mV, and before trim -14.33 to 16.64 mV and -6.58 to 6.04 mV (mean and 3 sigma);
trim steps over 20 samples 0.349 to 0.399 mV and 0.342 to 0.397 mV; jr_vti's mirror margin
over 20 samples at slow_cold, mean less 3 sigma, 102.95 mV (row vti_mirror_margin_mismatch,
at least 100 mV). The standing current's sigma over mean, 20 samples at typical (bias
bench), is 1.54 % on the N-side (row iq_spread_n) and 3.54 % on the P-side, over its row's
3.33 %: row iq_spread is open. Over 100 samples (`signoff sim signoff/jewref.toml bias
--samples 100 --seed 7` on commit 196a67c, whose bias bench and circuits are those of
a24dbde) the P-side reads 3.31 % and blocks of 20 of them 2.34 to 3.78 %, so the P-side's
spread sits at its limit; the loop bench's samples, which met the row on earlier commits,
draw the mismatch in another order (doc/design_notes.rst, CI over its CPU budget with both
sides).

Older runs of the P-side, not repeated on the current circuits (made before the unit
current, the V-to-I cascode bias and C_SET changed, and before the N-side): the settle part of `make mc_long SEED=7`, 30 samples at
slow_hot on the schematic of commit 5f8cfb9, settled in 1.518 to 1.659 ns (mean plus
3 sigma 1.670 ns); the crossings of the specification's ranges in doc/crossings.rst
(commit e00d55a); and the direct 1 MHz sine of `make psrr_sine`, 46.26 dB at typical and
42.04 dB at slow_hot on the schematic of commit 38ddfab.

P-side trim code ends, before the N-side, at slow_hot on the extracted core (`signoff sim signoff/jewref.toml settle
psrr --corner slow_hot,slow_cold --at code=0,255 --samples 0`, commit 1a24593): settling
1.386 ns at code 0 and 1.709 ns at code 255, PSRR 41.12 and 41.77 dB; at slow_cold 1.324
and 1.760 ns, 44.40 and 44.61 dB. With the load's precharge levels fixed at 0.5 and
1.1 V, those events start 252 and 347 mV from VREF, so the start and steady-shift rows do
not apply there (doc/design_notes.rst).

### Model and controller

The error-and-noise model (model/, `make model`) covers the P-side. It is fitted at each
corner from block runs on the same netlist and compared with the P-side's settle deck
(benches/settle_p.sp) run in the same bench.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Model settling / P-side settle deck (ns) |  | 1.164 / 1.159 | 1.507 / 1.498 | 1.531 / 1.523 | 0.944 / 0.941 |
| Model against transistors (%) | at most 15 | 0.49 | 0.62 | 0.49 | 0.26 |
| SNDR loss, 4096 samples (dB, stretch) | at most 0.5 | 0.110 | 0.092 | 0.102 | 0.129 |
| Model PSRR at 1 MHz, noise (dB, uV) |  | 45.8, 123.3 | 44.8, 119.5 | 41.7, 126.5 | 46.3, 129.0 |

The model's own row, model_settle, reads 1.164 ns at typical (at most 2.0 ns). Before
commit c79d46c the model read 8 to 9 % short of the deck, with its load fitted with the
switch open and its turn-on charge clipped; the terms and their sizes are in the design
notes, section Error-and-noise model.

The controller rows are judged once, outside the analog corners:

| Row | Limit | Figure |
|---|---|---|
| Logic bench and reset test failures (Icarus and Verilator) | 0 | 0 of 9130 checks |
| Worst setup slack, slow and fast, 5 % derate (ns) | at least 0 | 47.58 (slow) |
| Worst hold slack, slow and fast, 5 % derate (ns) | at least 0 | 0.211 (fast) |
| Routing violations of the controller | 0 | 0 |

The five planted faults were caught in that run: the layout fault (PMOS well ties on the
drains) by LVS in signoff/core.toml, the GP-bias mirror drawn ten times too wide by
settle_typical (3.9506 ns), the NMOS gate filter capacitor at a tenth of its area by
model_settle (3.929 ns), the STROBE synchroniser cleared low at reset by the logic bench
(191 failures), and the N-side's sink bias diode drawn at half a sink finger, so that
every sink copies it 10:1, by power_both (7.294 mW against 5.5 mW).

`make tester MODE=trim` plays the production trim on jr_top at typical, with the
controller as its synthesised kit cells (outside CI). On commit 1a24593, with the
controller that passes TRIM through outside test mode and no initial condition on any
register, the nominal die with code 128 stored chose code 128 in one step, with VREF
0.033 mV from 800 mV on ATEST and 0.070 mV at the pin, VR 798.37 mV and 15.75 uA of sense
current into ATEST, every reading settled; it took 14.8 min for 22.6 us of simulated time
(doc/design_notes.rst, Production trim on jr_top).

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
the row core_settle simulated on the extracted netlist at every corner. Every figure below
comes from `signoff run signoff/core.toml` in the clean-clone run of .ci/run on commit
1a24593, where it ended SIGNOFF PASS in 122 s on 8 cores. The capacitances are read from
the extracted netlist of that run.

| Figure | Value |
|---|---|
| DRC, kit's KLayout deck | no violation |
| LVS | 53 devices and 13 ports match |
| Area | 23,557 um2 (250.1 um by 94.2 um) |
| Wiring capacitance | 736.9 fF |
| C(GNF, VDD), C(GNF, VDDO) | 0.57 fF, 4.34 fF |
| C(GPF, VDD), C(GPF, VDDO) | 0.26 fF, none extracted |
| Series resistance of VREF, VDDO and VSS | 0.387, 0.533 and 0.348 ohm |
| Planted fault (well ties joined to the drains) | caught by LVS |

| Settling of the extracted core (ns) | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Worst event, limit 2.0 | 1.159 | 1.499 | 1.524 | 0.942 |
| Rising and falling event, alternating | 1.106, 0.953 | 1.429, 1.179 | 1.443, 1.239 | 0.898, 0.791 |
| After 40 events, rising and falling | 1.159, 0.981 | 1.499, 1.220 | 1.524, 1.298 | 0.942, 0.811 |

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
make review                       # the design review's N1 (slow_cold) and N2 (typical) cases of the N-side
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
calls `make test` and prints the CPU time of all it ran and of each bench, sampled from
/proc every half second (benches/cpu_monitor.py). On a clean clone of commit a24dbde, with
both sides, with an empty HOME on 8 cores, it took 25.5 min of wall
time and 169.0 min of CPU (167.7 user, 1.3 system): signoff/core.toml ended SIGNOFF PASS in
157 s and signoff/jewref.toml SIGNOFF OPEN in 1362 s, open only on iq_spread. By bench, in
CPU minutes: settle 46.7 (14 runs of both sides) and 8.4 in core.toml (4 runs of the
P-side alone), psrr 20.2, dac 16.7, model 15.0 and its fault 3.3, sequencing 14.3, trim
9.8, vdd_loss 8.1, bias 5.0 (44 runs), startup 4.5, the settle fault 3.2, loop 2.6, mux
2.4, power 1.3, vti_loop 1.1, the power fault 1.0, and under 1 each for the rest. The first
clean-clone run with both sides (commit 9793b68) took 251.8 min; the cuts that brought it
under the 180-minute budget are in doc/design_notes.rst (CI over its CPU budget with both
sides). A clean clone of commit f6dc9d6, whose power bench sets the N-side's code to 148,
gave the same verdicts in 24.3 min of wall time and 159.6 min of CPU on the same host, with
power_both at 5.456 mW. On that host the 180-minute budget was met with 11 to 20 min to
spare. A clean clone of commit 7270b73, whose circuits and benches are those of f6dc9d6,
gave the same verdicts on another 8-core host in 43.2 min of wall time and 290.3 min of
CPU (288.6 user, 1.8 system), settle 78.0, psrr 38.8 and dac 31.9 of it, over
the 200-minute CPU budget and the 30 minutes of wall time. On that host the settle deck at
typical, run alone with ngspice, took 350 s of CPU, where 180 s are recorded for it under
KLU in doc/design_notes.rst (CI over its CPU budget with both sides), so the host ran
about 1.9 times slower; the CPU time had moved by up to a third with the host before
(doc/design_notes.rst, CI cut for the N-side). The miss stands in signoff/pending as
ci_cpu_time, and no bench has been cut for it yet.

The locked limits are signoff/jewref.limits.toml and signoff/core.limits.toml. The
project's configuration signoff/jewref.toml adds the blocks, the benches, rows of its own
and the planted faults. Every row that is not met, and every part not built yet, stands
in signoff/pending with its reason.

## Benches

| Bench | Figures | What it does |
|---|---|---|
| settle | t_settle_ns, t_rise_ns, t_fall_ns, t_rise_steady_ns, t_fall_steady_ns, start_min_mv, start_max_mv, steady_shift_rise_mv, steady_shift_fall_mv, gate_kick_mv, trim_code; for VREFN t_settle_n_ns, t_rise_n_ns, t_fall_n_ns, t_rise_steady_n_ns, t_fall_steady_n_ns, start_min_n_mv, start_max_n_mv (events from 0.5 V), start_low_min_n_mv, start_low_max_n_mv (events from 0 V, magnitude), steady_shift_rise_n_mv, steady_shift_fall_n_mv, vrefn_mv | both loads on one clock: the P-side's switched MDAC load (benches/mdac_load.sp) and the N-side's behind an sg13_lv_nmos switch (benches/mdac_load_n.sp), precharged to 0.5 V and 0 V, at 250 MHz with 30 ps edges; six measured events with the switch closed 4 ns: alternating, and after 40 events from the same side; a breakpoint every 40 ps through each measured window, steps of up to 100 ps elsewhere |
| settle of signoff/core.toml (benches/settle_p.sp) | t_settle_ns and the P-side's other settle figures | the settle bench's P-side alone, its blocks wired as in jr_analog without the N-side's DAC, amplifier and core; also the model's reference |
| psrr | psrr_min_db, psrr_dc_db, psrr_10k_db, psrr_100k_db, psrr_1m_db, psrr_ac_1m_db, psrr_tail_mismatch_pct, follower_rejection_db, trim_code, and the same with n after the quantity for VREFN (psrr_min_n_db and on) | 10 mV, 1 ns VDD step, 50 samples at the end of each settling phase less the same run without the step, joined to a 12 us run of the same step with the load held, then the transform of the step response; .ac on the held load for comparison |
| loop | phase_margin_deg, ugf_mhz, dc_gain_db, gp_mv, iq_ua, unit_ua, phase_margin_pin_deg; phase_margin_n_deg, ugf_n_mhz, dc_gain_n_db, loop_gain_1mhz_n_db, gnn_mv, iq_n_ua, unit_n_ua, zout_n_lf_ohm, zout_n_peaking_db | each side's replica loop broken at its amplifier's inverting input, the P-side's again with VR on ATEST and 20 pF; quiescent current from VDD and the current of one output unit from the VDDO strap, the N-side's from a VDD source of its own; VREFN's output impedance by .ac with its switch open, 1 kHz to 10 GHz (loop_zout_n.dat) |
| vti_loop | phase_margin_deg, ugf_mhz, dc_gain_db | V-to-I loop broken between RV and FB (two-injection method) |
| bias | iq_ua, unit_ua, iq_n_ua, unit_n_ua, mirror_margin_mv, mirror_margin_n_mv, vref_mv, vrefn_mv | one operating point of jr_analog's blocks with every loop closed, each side's blocks and output units on sources of their own: the standing currents and the smallest V_DS - V_dsat of jr_vti's mirrors, cascodes and amplifier tail, the figures of the mismatch rows that need no .ac |
| startup | t_start_ns (code 128 and 255), t_power_up_ns, t_start_n_ns, t_power_up_n_ns | EN at 100 ns; then both rails from 0 V with every node discharged (no convergence aid); steps of up to 5 and 20 ns |
| dac | step_min_mv, step_max_mv, step_min_n_mv, step_max_n_mv, vrefn_code128_mv | all 256 codes on both DACs by one dc sweep, from code 255 down, steps at VREF and VREFN |
| trim | code, vref_error_mv, vref_pretrim_mv, drift_mv, code_n, vrefn_error_mv, vrefn_pretrim_mv, drift_n_mv, span_drift_mv | command bench (benches/trim.py): VREF and VREFN at code 128, then a sweep of the 17 codes around the one that the design step puts at 800 mV (falling) and at 200 mV (rising), on both DACs at once, at 1.2 V, 3.3 V and 27 C; at the corners, not on mismatch samples, the code held over 1.08 to 1.32 V, 3.0 to 3.6 V and 0 to 85 C |
| power | power_mw, power_n_mw, power_total_mw | average of both rails over 16 cycles at 250 MS/s with both loads, steps of up to 100 ps; each side's blocks on rails of their own, jr_vti's N-side branches counted to the N-side |
| noise | noise_uvrms, noise_n_uvrms | .noise at VREF and at VREFN with each switch closed, 1 kHz to 1 GHz (an estimate, since ngspice has no periodic noise analysis) |
| mux | isense_err_pct, isense_span_pct, vref_read_err_mv, vr_read_err_mv, leak_na, and isense_err_n_pct, isense_span_n_pct, vrefn_read_err_mv, vrn_read_err_mv, leak_n_na | ATEST forced to 0 V, VDDH - 0.5 V and VDDH in each of the 8 TSEL states of both sides, then read through a 10 Mohm meter; each state a point of a .dc sweep |
| model | settle_model_ns, settle_bench_ns, settle_error_pct, start_min_model_mv, start_max_model_mv, sndr_loss_db, and the fitted parameters | command bench (benches/model.py): block runs of model/blocks.sp and of the MDAC load alone (model/load.sp), the model over the settle bench's events, and the P-side's settle deck (benches/settle_p.sp) on the same netlist |
| logic | failures and the checks of each simulator | command bench (benches/logic.py): jr_ctrl's testbench in Icarus and Verilator, reset test in Icarus |
| flow | setup_slack_ns, hold_slack_ns, route_violations | command bench (benches/flow.py): jr_ctrl through the stock OpenROAD flow, timed at slow and fast with a 5 % derate |
| sequencing | vgs_CLASS_max_v and vgd_CLASS_max_v for out_n, out_p, sense, rep_n, rep_p, gp, vcas, dac, logic, and for the N-side out_nn, sink, sense_n, rep_nn, rep_sink and sink_bias; oxide_max_v, uvlo_fall_v, uvlo_rise_v, uvlo_hyst_mv, recovery_max_ns and recovery_max_n_ns over the supply events and one recovery an event | from discharged nodes, VDDH first, then VDD lost and back, a 200 ns EN pulse and a slow VDD sweep through the lockout; again from discharged nodes, VDD first, then a sag held at the lockout threshold; peak V_GS and V_GD of every thin-oxide device against 1.65 V; 20 us recovery windows for the supply events and 4.8 us for the EN pulse, an event not back within 0.59 mV or ending on another DAC code reading 1 ms |
| review_n1 | n1_p_loss_c128_pct, n1_p_loss_c255_pct, n1_n_change_c128_pct, n1_n_change_c255_pct, n1_n_cascode_margin_*_mv | `make review`, no row: both trim DACs' output currents over V_SET from 0.15 to 0.85 V at codes 128 and 255, with their output devices' V_DS - V_dsat (design review N1) |
| review_n2 | n2_follower_0_ua, n2_follower_others_ua, n2_follower_0_excess_pct, n2_output_total_ua | `make review`, no row: the N-side's units by hand with 5 mV in series with one follower's gate, every unit's currents (design review N2) |
| vdd_loss | recovery_ns, recovery_n_ns, dac_code_op, dac_code_end, vdd_min_v | jr_top from its operating point with TCLK idle, RST_N high and stored code 128 on TRIM: VDD to 0 V for 5 us and back, then VREF's and VREFN's recovery over 20 us; 1 ms if an output or the code on the DAC pins has not come back |

Design failures met on the way are in doc/design_notes.rst, and the review of the plan
with the run that covers each case in doc/design_review.rst.
