jewref datasheet
================

jewref is a trimmed 0.8 V Class-AB reference buffer on IHP SG13G2. It drives the P-side
reference of a 10-bit, 250 MS/s pipelined ADC. Every 4 ns the MDAC connects its 2 pF
sampling capacitor, which starts up to 0.3 V away, to VREF through a PMOS switch. The
capacitor must be within 0.59 mV (half an LSB) of VREF 2.0 ns after the switch closes.

A replica pair of sg13_lv source followers on the 1.2 V rail is held at the set point
V_SET = (I_SET - I_TRIM) R_SET by a folded-cascode error amplifier on the 3.3 V rail. Ten
copies of the pair drive VREF open-loop through RC-filtered copies of the replica's gate
voltages. The loop never sees the load, and the output sources or sinks currents far
above its 1 mA bias. An 8-bit segmented current DAC trims V_SET in steps of 0.375 mV. A
test mux brings VREF, the replica node VR or a 1/64 copy of the output current to the
test pin ATEST. jr_top is the analog part, jr_analog, with the test controller jr_ctrl,
which holds the trim code and selects the mux input.

The N-side drives VREFN = 0.2 V for the ADC's other reference, so that VREF − VREFN is the
0.6 V full scale. Its replica unit is an NMOS follower from VDD over an NMOS sink mirrored
from a bias diode, held at V_SETN = (I_SETN + I_TRIMN) R_SETN by its own error amplifier;
ten open-loop copies drive VREFN through the filtered gates, behind an NMOS MDAC switch.
A sourcing DAC with the same 0.375 mV step trims V_SETN, so VREFN rises with its code. Both
sides share jr_vti, jr_uvlo and the test mux, and EN and the lockout disable both. The
N-side's core, jr_core_n, is not drawn yet: its figures are from its schematic.

Block diagram
-------------

::

    VBG ─► jr_vti ── I_SET ──► V_SET = (I_SET − I_TRIM)·R_SET ∥ C_SET ──(+)
           R_VTI, start-up            ▲                            jr_error_amp ── GN ─┐
             │ 10 uA biases           jr_trim_dac ◄─ TRIM_Q[7:0]   (−)  (VDDH, EN)      │
             └──► amplifier, replica, DAC                           ▲       ▲          │
                                VBG, IDAC ─► jr_uvlo ◄─ VDD ── UVOK ───────┘          │
    jr_core ┌─ jr_replica: replica pair, GP branch, limiter, clamp, filters ─── VR ─┘ ◄─┘
            └─ jr_output: 10 × pair, 1/64 sense copy ── VREF ─► PMOS switch ─► 2 pF MDAC
    jr_vti ── I_SETN ─► V_SETN = (I_SETN + I_TRIMN)·R_SETN ∥ C_SETN ──(+) jr_error_amp_n ── GNN ─┐
                             jr_trim_dac_n (sourcing) ◄─ TRIMN_Q[7:0]    (−)                     │
    jr_core_n ┌─ jr_replica_n: follower and sink, sink bias diode, limiter, clamp, filters ─ VRN ─┘
              └─ jr_output_n: 10 × unit, 1/64 sense copy ── VREFN ─► NMOS switch ─► 2 pF MDAC
    jr_test_mux ◄─ VREF, VR, I_SENSE, VREFN, VRN, I_SENSEN ─► ATEST   (TSEL[2:0])
    jr_ctrl ◄─ TCLK, STROBE, RST_N, TEST, TRIM[7:0], TSEL_IN[1:0] ─► TRIM_Q[7:0], TSEL[1:0]

jr_vti forces VBG across R_VTI and mirrors the resulting current into R_SET and the bias
of the other blocks. It runs whenever VDDH is up, so EN only wakes the amplifier and the
output stage. The under-voltage lockout jr_uvlo disables the buffer while VDD is too low
for the loop to hold VR. jr_core (jr_replica and jr_output) is the drawn cell.

Pins
----

.. list-table:: Pins of jr_top
   :header-rows: 1
   :widths: 14 10 18 58

   * - Pin
     - Direction
     - Domain
     - Description
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - Output and replica drains, DAC decoder, EN buffer, jr_ctrl
   * - VDDH
     - supply
     - 3.0 to 3.6 V
     - V-to-I converter, error amplifier, trim DAC cells, lockout, test mux
   * - VSS
     - ground
     -
     -
   * - VBG
     - input
     - 1.200 V
     - From the ADC's bandgap, 1 kOhm source impedance
   * - EN
     - input
     - VDD logic
     - Enable, active high
   * - VREF
     - output
     - 0.8 V
     - To the MDAC reference switches
   * - VREFN
     - output
     - 0.2 V
     - To the N-side MDAC reference switches
   * - ATEST
     - analog
     - 0 V to VDDH - 0.5 V
     - Test pin, open unless test mode selects a source
   * - TCLK
     - input
     - VDD logic
     - Controller clock. RST_N, TEST and STROBE are sampled on its rising edge.
   * - RST_N
     - input
     - VDD logic
     - Reset, active low, synchronous to TCLK. Loads the test register from TRIM.
   * - TEST
     - input
     - VDD logic
     - Test mode, active high. Outside test mode the trim code is TRIM.
   * - STROBE
     - input
     - VDD logic
     - Asynchronous. In test mode each rising edge steps the trim code by one.
   * - TRIM[7:0]
     - input
     - VDD logic
     - Stored trim code, binary, TRIM[7] the MSB. Code 128 before trim.
   * - TRIMN[7:0]
     - input
     - VDD logic
     - N-side trim code, binary, TRIMN[7] the MSB, straight to the DAC (the controller does
       not step it yet). Code 128 before trim; VREFN rises with the code.
   * - TSEL_IN[1:0]
     - input
     - VDD logic
     - ATEST source in test mode

Inside jr_top, jr_ctrl drives the trim code TRIM_Q[7:0] and the mux select TSEL[1:0] of
jr_analog, and TSEL2, the mux's side select, is tied low, so on jr_top ATEST reads the
P-side only. Where jr_analog is used without the controller, these are its pins (VDD
logic, code 128 before trim), with TRIMN_Q[7:0] and TSEL2.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - VDDH
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - 0
     - 27
     - 85
     - C
   * - VBG, from 1 kOhm
     -
     - 1.200
     -
     - V
   * - Sampling capacitor (cap_cmim)
     -
     - 2
     -
     - pF
   * - Capacitor before the switch closes, from VREF
     - -0.3
     -
     - 0.3
     - V
   * - Wiring capacitance at VREF
     -
     - 0.5
     -
     - pF
   * - Switch closings (one every 4 ns)
     -
     - 250
     -
     - MHz

The switch is an sg13_lv_pmos of W = 160 um (32 fingers) and L = 0.13 um with its n-well on
VDD, driven by an sg13g2_inv_16 on VDD with 30 ps edges. The settle, psrr, power and
noise benches drive this load, and between closings the MDAC precharges the capacitor to
0.5 V or 1.1 V. The N-side's switch is an sg13_lv_nmos of W = 35 um (7 fingers) and
L = 0.13 um with its body on VSS, driven by an sg13g2_inv_16 on VDD, and the VREFN rows
are for it.

The corners are typical (tt, 27 C, VDD 1.2 V, VDDH 3.3 V), slow_cold (ss, 0 C, 1.08 V,
3.0 V, wcs passives), slow_hot (ss, 85 C, 1.08 V, 3.0 V, wcs) and fast_hot (ff, 85 C,
1.32 V, 3.6 V, bcs). slow_hot is the slowest of these four corners for settling. Within
the ranges, ss at 0 C with VDD at 1.32 V and VDDH at 3.6 V settles more slowly, and still
meets the 2.0 ns row at code 128. The crossings of the ranges (slow and cold, fast and
hot at low supply, passives against transistors) are in Crossings, where every row of the
shortest benches is met.

Electrical characteristics
--------------------------

Every figure of this section comes from the clean-clone CI run of commit a24dbde
(``.ci/run``, 8 cores), in which signoff/core.toml ended SIGNOFF PASS and
signoff/jewref.toml SIGNOFF OPEN, open only on the P-side's standing-current spread
(Mismatch, below). jr_core is simulated from the extraction of its layout, with the
resistance of its drawn straps at the VDDO, VREF and VSS ports; jr_core_n, not drawn yet,
and the other blocks from their schematics, with the same strap resistances at
jr_core_n's ports.

    signoff sim signoff/jewref.toml settle psrr loop vti_loop bias startup dac trim power noise mux sequencing \
        --corner typical,slow_cold,slow_hot,fast_hot --samples 0 [--schematic]

The trim codes are 128 unless a row says otherwise.

.. list-table:: Output, VREF
   :header-rows: 1
   :widths: 34 16 10 10 10 10

   * - Parameter
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - Settling to 0.59 mV, worst of six events (ns)
     - at most 2.0
     - 1.159
     - 1.498
     - 1.523
     - 0.941
   * - Smallest start offset from VREF (mV)
     - at least 297
     - 299.70
     - 299.46
     - 299.49
     - 299.94
   * - Largest start offset from VREF (mV)
     - at most 303
     - 299.96
     - 299.59
     - 299.58
     - 300.41
   * - Shift after 40 rising events (mV)
     - within ±0.3
     - 0.234
     - 0.247
     - 0.261
     - 0.234
   * - Shift after 40 falling events (mV)
     - within ±0.3
     - -0.181
     - -0.205
     - -0.218
     - -0.163
   * - PSRR from VDD, worst of DC to 1 MHz (dB)
     - at least 40
     - 45.49
     - 44.46
     - 41.48
     - 45.97
   * - PSRR at 1 MHz, .ac of the held load (dB)
     -
     - 45.82
     - 44.75
     - 41.71
     - 46.32
   * - Output noise, 1 kHz to 1 GHz, .noise estimate (uVrms)
     - at most 150 (stretch)
     - 123.1
     - 119.4
     - 126.3
     - 128.8

.. list-table:: Output, VREFN
   :header-rows: 1
   :widths: 34 16 10 10 10 10

   * - Parameter
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - Settling to 0.59 mV, worst of six events (ns)
     - at most 2.0
     - 1.302
     - 1.660
     - 1.798
     - 1.130
   * - Start offset of the sinking events above VREFN (mV)
     - 297 to 303
     - 300.33
     - 300.65
     - 300.59
     - 299.98
   * - Start offset of the sourcing events below VREFN (mV)
     - 197 to 203
     - 198.42
     - 198.66
     - 198.66
     - 198.04
   * - Shift after 40 sinking events (mV)
     - within ±0.3
     - 0.035
     - 0.043
     - 0.017
     - 0.019
   * - Shift after 40 sourcing events (mV)
     - within ±0.3
     - -0.102
     - -0.096
     - -0.081
     - -0.104
   * - PSRR from VDD, worst of DC to 1 MHz (dB)
     - at least 40
     - 47.99
     - 47.36
     - 44.59
     - 48.16
   * - PSRR at 1 MHz, .ac of the held load (dB)
     -
     - 48.39
     - 47.70
     - 44.84
     - 48.56
   * - Output noise, 1 kHz to 1 GHz, .noise estimate (uVrms)
     - at most 150 (stretch)
     - 58.7
     - 55.1
     - 61.5
     - 64.9
   * - Output impedance at 1 kHz, switch open (ohm)
     -
     - 38.0
     - 39.0
     - 45.6
     - 38.2

A settling event starts at the 50 % point of the switch gate's fall and ends at the last
time the capacitor is more than 0.59 mV from VREF as it stood before the first event. The
six measured events are a rising and a falling event in alternation, and the last two of
40 events from each side in a row. The shift rows give the capacitor's error at the end of
the window after 40 events from one side. The noise figure is an estimate, since ngspice
has no periodic noise analysis, and gates nothing. The direct 1 MHz sine on VDD (``make
psrr_sine``) gave 46.26 dB at typical and 42.04 dB at slow_hot on the schematic of commit
38ddfab, before the strap resistances, and was not rerun since.

.. list-table:: Loops, start-up, trim and power, P-side
   :header-rows: 1
   :widths: 34 16 10 10 10 10

   * - Parameter
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - Replica-loop phase margin (deg)
     - at least 60
     - 74.2
     - 75.4
     - 75.4
     - 72.5
   * - Replica-loop gain at 1 MHz (dB)
     -
     - 25.6
     - 24.6
     - 22.7
     - 26.2
   * - Current of one output unit (uA)
     -
     - 102.3
     - 83.4
     - 88.4
     - 125.1
   * - V-to-I loop phase margin (deg)
     - at least 60
     - 81.7
     - 81.0
     - 82.5
     - 83.0
   * - Smallest V_DS - V_dsat of the V-to-I mirrors, both sides (mV)
     - at least 100
     - 148.5
     - 115.9
     - 127.3
     - 184.1
   * - Start-up from EN to 0.59 mV (ns)
     - at most 1000
     - 468
     - 550
     - 560
     - 395
   * - Power-up, both rails from 0 V, to 0.59 mV (us)
     - at most 20
     - 14.8
     - 16.8
     - 19.2
     - 14.1
   * - Smallest trim step (mV)
     - at least 0.30
     - 0.374
     - 0.373
     - 0.373
     - 0.375
   * - Largest trim step (mV)
     - at most 0.45
     - 0.376
     - 0.375
     - 0.375
     - 0.378
   * - VREF after trim, from 800 mV (mV)
     - within ±0.6, typical
     - 0.079
     -
     -
     -
   * - Drift of trimmed VREF over supply and temperature (mV)
     - at most 3
     - 0.073
     - 0.086
     - 0.086
     - 0.064
   * - Power from both rails at code 168 (mW)
     - at most 3.0, typical
     - 2.89
     -
     -
     -

.. list-table:: Loops, start-up, trim and power, N-side
   :header-rows: 1
   :widths: 34 16 10 10 10 10

   * - Parameter
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - Replica-loop phase margin (deg)
     - at least 60
     - 80.0
     - 80.9
     - 81.7
     - 79.4
   * - Replica-loop gain at 1 MHz (dB)
     -
     - 21.7
     - 20.7
     - 18.7
     - 22.1
   * - Current of one output unit (uA)
     -
     - 110.2
     - 97.6
     - 98.7
     - 124.8
   * - Standing current from VDD, replica and ten units (uA)
     -
     - 1212
     - 1073
     - 1086
     - 1373
   * - Start-up from EN to 0.59 mV (ns)
     - at most 1000
     - 489
     - 588
     - 557
     - 379
   * - Power-up, both rails from 0 V, to 0.59 mV (us)
     - at most 20
     - 14.5
     - 16.5
     - 18.9
     - 13.8
   * - Smallest trim step (mV)
     - at least 0.30
     - 0.373
     - 0.372
     - 0.372
     - 0.374
   * - Largest trim step (mV)
     - at most 0.45
     - 0.374
     - 0.374
     - 0.374
     - 0.375
   * - VREFN after trim, from 200 mV (mV)
     - within ±0.6, typical
     - 0.045
     -
     -
     -
   * - Drift of trimmed VREFN over supply and temperature (mV)
     - at most 3
     - 0.098
     - 0.113
     - 0.113
     - 0.089
   * - Drift of VREF − VREFN over supply and temperature (mV)
     - at most 3
     - 0.148
     - 0.172
     - 0.172
     - 0.127
   * - Power of both sides from both rails (mW)
     - at most 5.5, typical
     - 5.44
     -
     -
     -

The replica loop is broken at the error amplifier's inverting input. The unit current is
read from the VDDO strap, which feeds only the ten output units, and follows I_REP, which
falls with wcs resistors. Start-up from EN is the worse of codes 128 and 255, with the bias
already up. Power-up ramps both rails from 0 V in 1 us with every node discharged and EN
following VDD. The trim bench reads VREF at code 128, sweeps the 17 codes around the one
that the design step puts at 800 mV at typical supplies and 27 C, then holds the code over
VDD 1.08 to 1.32 V, VDDH 3.0 to 3.6 V and 0 to 85 C at the corner's process. Power is the
average of both rails over 16 cycles at 250 MS/s, at code 168 because the DAC draws more
with code and a die at the +3 sigma end of the spread below trims to about code 156. The
power row is judged at typical only.

On the N-side the replica loop is broken the same way at jr_error_amp_n's inverting input.
The unit current is read from the N-side's own VDDO strap and follows IREPN, the sinks'
bias from jr_vti. The standing current is the N-side's whole draw from VDD, replica and
ten units. The N-side's DAC rises with code and its trim sweep looks for 200 mV. The power
of both sides is read with the P-side at code 168 and the N-side at code 140. A die at
-3 sigma of VREFN's spread in this run (-6.58 mV) trims to about code 146: with the N-side
at code 148 the power bench at typical reads 5.46 mW (on commit 325a0c2, which changes
only that code and documents).

.. list-table:: Test pin
   :header-rows: 1
   :widths: 34 16 10 10 10 10

   * - Parameter
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - Sense current against 1/64 of the output NMOS current, ATEST at 0 V (%)
     - within ±5
     - -0.13
     - -2.18
     - -1.36
     - 1.67
   * - Change of the sense current from 0 V to VDDH - 0.5 V (%)
     - at most 5
     - 3.05
     - 2.69
     - 3.00
     - 3.88
   * - VREF read on ATEST by a 10 MOhm meter, error (mV)
     - within ±0.1
     - -0.036
     - -0.040
     - -0.056
     - -0.038
   * - ATEST leakage, TSEL 000, forced to 0 V and VDDH (nA)
     - at most 1
     - 0.005
     - 0.003
     - 0.035
     - 0.441
   * - N-side sense current against 1/64 of its follower current, ATEST at 0 V (%)
     - within ±5
     - -0.06
     - -1.78
     - -1.01
     - 1.55
   * - Change of the N-side sense current from 0 V to VDDH - 0.5 V (%)
     - at most 5
     - 3.12
     - 2.78
     - 3.17
     - 3.86
   * - VREFN read on ATEST by a 10 MOhm meter, error (mV)
     - within ±0.1
     - -0.007
     - -0.008
     - -0.010
     - -0.008
   * - ATEST leakage, TSEL 100, forced to 0 V and VDDH (nA)
     - at most 1
     - 0.005
     - 0.003
     - 0.035
     - 0.441

Mismatch
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 42 24

   * - Figure
     - Result
     - Run
   * - Settling, 10 samples at typical
     - 1.112 to 1.201 ns (limit 2.0)
     - clean-clone CI run, commit a24dbde
   * - Quiescent current from VDD, 20 samples at typical (bias bench)
     - sigma 3.54 % of the mean (limit 3.33 %, not met; open in signoff/pending)
     - same
   * - Quiescent current from VDD, 100 samples at typical (bias bench)
     - sigma 3.31 % of the mean; 2.34 to 3.78 % in blocks of 20
     - ``signoff sim signoff/jewref.toml bias --samples 100 --seed 7``, commit 196a67c
   * - VREF before trim, 20 samples at typical
     - -14.33 to 16.64 mV as mean and 3 sigma
     - clean-clone CI run, commit a24dbde
   * - VREF after trim, same samples
     - -0.189 to 0.139 mV (limit ±0.6)
     - same
   * - Trim step, 20 samples at typical
     - 0.349 to 0.399 mV (limits 0.30 and 0.45)
     - same
   * - V-to-I mirror margin, 20 samples at slow_cold
     - mean less 3 sigma 102.95 mV (limit 100)
     - same
   * - VREFN settling, 10 samples at typical
     - 1.285 to 1.330 ns (limit 2.0)
     - same
   * - N-side standing current from VDD, 20 samples at typical (bias bench)
     - sigma 1.54 % of the mean (limit 3.33 %); 1.87 % over the 100 samples above
     - same
   * - VREFN before trim, 20 samples at typical
     - -6.58 to 6.04 mV as mean and 3 sigma
     - same
   * - VREFN after trim, same samples
     - -0.182 to 0.085 mV (limit ±0.6)
     - same
   * - N-side trim step, 20 samples at typical
     - 0.342 to 0.397 mV (limits 0.30 and 0.45)
     - same
   * - Settling, 30 samples at slow_hot, schematic
     - 1.518 to 1.659 ns, mean 1.577 ns, sigma 0.031 ns, mean + 3 sigma 1.670 ns (limit 2.0)
     - settle part of ``make mc_long SEED=7``, commit 5f8cfb9, before the unit-current, V-to-I bias and C_SET changes

The 30-sample settling run at slow_hot was made before the unit-current, V-to-I bias and
C_SET changes and before the N-side, and was not repeated; the CI run's 10 samples at
typical cover the settling rows over mismatch. The P-side's standing current spreads at
its row's limit: a 20-sample estimate falls either side of 3.33 %. A first split puts most
of it on the GP branch's 10/1 um bias diode in jr_replica (design notes, CI over its CPU
budget with both sides).

Start-up and supply sequencing
------------------------------

The bias starts by itself whenever VDDH is up, and EN only enables the amplifier and the
output stage. The rails may come up in either order. Below the lockout threshold on VDD
the buffer is off exactly as with EN low, and every thin-oxide gate is pulled down. The
lockout draws about 3 uA from VDDH (10 uW at typical). With VDD up first, the lockout
waits for its own bias from VDDH, and VREF is within 0.59 mV 11.4 to 15.8 us after the
end of the VDDH ramp.

The sequencing bench starts from discharged nodes with VDDH first, then drops VDD and
brings it back, gives a 200 ns EN pulse and sweeps VDD slowly through the lockout. It
then starts again with VDD first and holds a sag at the lockout threshold. Each supply
event has 20 us to recover and the EN pulse 4.8 us, and an event that has not recovered
when its window closes reads 1 ms. The vdd_loss bench drops VDD for 5 us on jr_top, with
the controller outside test mode, TCLK idle and RST_N high, so that the code on the DAC
pins must come back from the TRIM pins alone.

.. list-table::
   :header-rows: 1
   :widths: 40 20 10 10 10 10

   * - Parameter
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - Peak V_GS or V_GD of any thin-oxide device, both sides (V)
     - at most 1.65
     - 1.20
     - 1.09
     - 1.09
     - 1.33
   * - Lockout threshold, VDD falling (V)
     - at least 0.85
     - 0.881
     - 0.881
     - 0.881
     - 0.881
   * - Lockout threshold, VDD rising (V)
     - at most 1.03
     - 0.975
     - 0.975
     - 0.975
     - 0.975
   * - Recovery to 0.59 mV after a supply event (us)
     - at most 20
     - 13.5
     - 15.5
     - 17.9
     - 12.8
   * - Recovery to 0.59 mV after a 200 ns EN pulse (ns)
     - at most 1000
     - 446
     - 522
     - 533
     - 381
   * - Recovery after VDD is lost, jr_top with TCLK idle (us)
     - at most 20
     - 3.72
     - 4.16
     - 4.78
     - 3.57
   * - VREFN's recovery to 0.59 mV after a supply event (us)
     - at most 20
     - 13.2
     - 15.3
     - 17.6
     - 12.5
   * - VREFN's recovery to 0.59 mV after a 200 ns EN pulse (ns)
     - at most 1000
     - 466
     - 572
     - 533
     - 361
   * - VREFN's recovery after VDD is lost, jr_top with TCLK idle (us)
     - at most 20
     - 3.51
     - 3.94
     - 4.52
     - 3.34

The thresholds were measured on 15 mV/us ramps of VDD. A sag held at the falling threshold
for 10 us locks the buffer out at every corner without chatter. The supply-event row
assumes that the ADC's sequencer waits the 20 us of the power-up row after a power-up and
after any supply event that trips the lockout. A lone EN pulse is held to the 1 us of the
start-up row.

Trim
----

The code on TRIM_Q sets I_TRIM, which is sunk from V_SET. VREF falls by 0.375 mV (nominal)
for each step of the code. On the extracted core at slow_hot it is 848.0 mV at code 0,
800.2 mV at code 128 and 752.8 mV at code 255. PSRR is met over the whole range.
Settling is slowest at the high end, and at ss, 0 C, VDD 1.32 V and VDDH 3.6 V it fails
the 2.0 ns row at code 255, a code that no die of the mismatch table needs.

.. list-table:: Trim range ends (extracted, code 128 from the CI run of commit 1a24593, codes 0 and 255 from ``--at code=0,255`` on the same commit)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - code 0
     - code 128
     - code 255
   * - VREF at slow_hot (mV)
     - 848.0
     - 800.2
     - 752.8
   * - Worst settling event at slow_hot (ns)
     - 1.386
     - 1.523
     - 1.709
   * - Worst settling event at slow_cold (ns)
     - 1.324
     - 1.498
     - 1.760
   * - PSRR, worst of DC to 1 MHz, slow_hot (dB)
     - 41.12
     - 41.48
     - 41.77
   * - PSRR, worst of DC to 1 MHz, slow_cold (dB)
     - 44.40
     - 44.46
     - 44.61

At the range ends the events start 252 and 347 mV from VREF, since the precharge levels
stay at 0.5 and 1.1 V, so the start-offset and shift rows do not apply there.

Controller
~~~~~~~~~~

Outside test mode jr_ctrl passes TRIM to TRIM_Q through gates alone. The stored code
reaches the DAC without a clock or a reset, and whatever the flip-flops hold after VDD
has been lost and restored does not change it. In test mode TRIM_Q is an 8-bit test
register, which runs on TCLK. TRIM_Q switches to the register on the first rising edge of
TCLK that samples TEST high, and back to TRIM as soon as TEST falls. RST_N is synchronous,
so TCLK must run while RST_N is low.

.. list-table:: jr_ctrl test register on a rising edge of TCLK
   :header-rows: 1
   :widths: 12 22 66

   * - RST_N
     - TEST
     - Action
   * - low
     - any
     - The register loads TRIM. The STROBE synchroniser is set so that a STROBE held
       high through reset is not counted as an edge.
   * - high
     - low, or high for the first edge
     - The register loads TRIM. STROBE is ignored.
   * - high
     - high since the edge before
     - A rising edge of STROBE, after two synchronising flip-flops, adds one to the
       register. At 255 the code stays at 255.

The register steps two rising TCLK edges after the edge that first samples STROBE high.
STROBE must stay high, and then low, for more than one TCLK period so that each
level is sampled.

.. list-table:: Test-mux select
   :header-rows: 1
   :widths: 12 14 12 62

   * - TEST
     - TSEL_IN
     - TSEL
     - ATEST carries
   * - low
     - any
     - 00
     - nothing (open)
   * - high
     - 00
     - 00
     - nothing (open)
   * - high
     - 01
     - 01
     - VREF
   * - high
     - 10
     - 10
     - VR, through 20 kOhm so that the pin cannot load the loop
   * - high
     - 11
     - 11
     - a current out of the pin of 1/64 of the output NMOS current. The sense copy's
       cascode bias is on only in this state.

TSEL follows TEST and TSEL_IN without a clock.

Trim procedure
~~~~~~~~~~~~~~

Trim is done at typical supplies (1.2 V and 3.3 V) and 27 C, with the buffer enabled and
settled. Because the controller only counts up and VREF falls as the code rises, the
search must start at or below the code that the die needs. Starting from code 128, the
code of an untrimmed part, reaches only dies whose VREF at code 128 is above 800 mV. The
20 samples of the mismatch table needed codes 104 to 147.

#. Hold RST_N low for at least one rising edge of TCLK with the start code on TRIM, then
   release it.
#. Set TEST high and TSEL_IN to 01, and read VREF on ATEST with a meter of 10 MOhm or
   more.
#. Pulse STROBE and read VREF after each step until VREF is below 800 mV. The code
   reached is the start code plus the number of pulses, up to 255.
#. Take the code whose VREF lies nearest 800 mV (the lower code on a tie). Store it so
   that it is on TRIM, reset the controller, and check that VREF is within ±0.6 mV of
   800 mV.
#. Set TEST low. The DAC then takes the stored code from TRIM, ATEST is open and STROBE
   is ignored.

The current at ATEST with TSEL_IN = 11 checks the output bias against 1/64 of the output
NMOS current.

``make tester MODE=trim`` plays this sequence on jr_top in ngspice at typical, with
jr_core extracted and the controller as its synthesised kit cells. It takes its start code
from one reading at the stored code, dividing VREF's distance from 800 mV by 0.45 mV (the
largest step of the specification) when VREF is high and by 0.30 mV when it is low, and
repeats each reading every microsecond until two agree within 10 uV, since a one-code step
of the DAC settles in about 5 us and the 127 to 128 carry in about 9 us. On the nominal
die with 128 stored, on commit 1a24593, it chose code 128 after one step, with VREF
0.033 mV above 800 mV on ATEST and 0.070 mV at the VREF pin, VR 798.37 mV and a sense
current of 15.75 uA into ATEST at 0 V. With the controller of commit d589709 and 128, 124
and 120 stored, it chose code 128 after 1, 2 and 3 steps.

Layout
------

jr_core, the replica and output stage, is drawn by layout/jr_core.py with the kit's PCells.
The ten output units and the replica unit form two rows, NMOS above PMOS, with the replica
in the middle of each row and a dummy at both ends, so the output array and the replica
share one centroid. Every PMOS sits in a well of its own, tied to its source. The gate
filter resistors and capacitors lie beside the array. VDDO (the output drains), VREF and
VSS each have a strap from Metal3 to TopMetal1 across the array, sized for the 6 mA
largest load current of the settle bench at fast_hot. VDD feeds only the replica, the GP
branch and the clamp.

.. figure:: jr_core_layout.png

   jr_core as drawn, written by ``make plot`` from the drawing of commit 1a24593.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Area
     - 23,557 um2 (250.1 um by 94.2 um)
   * - DRC, kit's KLayout deck
     - no violation
   * - LVS
     - 53 devices and 13 ports match
   * - Wiring capacitance
     - 736.9 fF
   * - C(GNF, VDD), C(GNF, VDDO)
     - 0.57 fF, 4.34 fF
   * - C(GPF, VDD), C(GPF, VDDO)
     - 0.26 fF, none extracted
   * - Series resistance of the VREF, VDDO and VSS straps
     - 0.387, 0.533 and 0.348 Ohm

DRC, LVS and the capacitances are from ``signoff run signoff/core.toml`` in the clean-clone
CI run on commit 1a24593. The extraction holds capacitance only, so jr_analog places the strap resistances,
written by ``make layout`` to circuits/jr_core_r.inc, at the core's ports.

Plots
-----

The plots are written by doc/plots.py (``make datasheet``) from the run folders of the
last ``make signoff``. Each names in its footnote the run and commit that made it, and
whether jr_core was extracted.

.. figure:: settling.png

   Error of the capacitor against VREF in the first rising and falling event.

.. figure:: psrr.png

   Rejection of VDD at VREF. The lines are the .ac of the held load, the circles the
   step response sampled on the switched load, from which the PSRR row is taken.

.. figure:: trim_dac.png

   VREF against trim code at the four corners, and the step of each code over the
   mismatch samples at typical.

.. figure:: startup.png

   VREF from EN with the bias up, and from both rails at 0 V.

Error-and-noise model
---------------------

The Python model in model/ (``make model CORNER=...``) takes its parameters from block
runs at the corner given: the output array's current against VREF with its gates held, the
switch's current and turn-on, the node and plate capacitances, the gate coupling and
filter, the replica loop's gain, the supply paths at 1 MHz and the output noise spectrum.
It integrates the settle bench's own sequence of load events and is compared with the
settle deck run on the same netlist. The table is from the model bench in the clean-clone
CI run on commit 1a24593, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - Settling, model / transistors (ns)
     - 1.164 / 1.159
     - 1.507 / 1.498
     - 1.531 / 1.523
     - 0.944 / 0.941
   * - Model against transistors, limit 15 % (%)
     - 0.49
     - 0.62
     - 0.49
     - 0.26
   * - Shift after 40 rising events, model (mV)
     - 0.265
     - 0.278
     - 0.302
     - 0.267
   * - tau = (R_SW + R_OUT) C (ns)
     - 0.134
     - 0.171
     - 0.175
     - 0.106
   * - R_SW, R_OUT (Ohm)
     - 30.7, 28.5
     - 39.2, 30.4
     - 37.4, 34.0
     - 24.2, 27.6
   * - Share of a VREF step on the NMOS gate (%)
     - 5.3
     - 5.0
     - 4.7
     - 5.7
   * - PSRR at 1 MHz, model (dB)
     - 45.8
     - 44.8
     - 41.7
     - 46.3
   * - Output noise, 1 kHz to 1 GHz, model (uV)
     - 132.4
     - 127.7
     - 135.6
     - 139.2
   * - Trim step, model (mV)
     - 0.375
     - 0.374
     - 0.374
     - 0.375
   * - SNDR loss, 4096 samples, stretch limit 0.5 dB (dB)
     - 0.133
     - 0.105
     - 0.126
     - 0.154

The model reads within 1 % of the transistors at every corner. The SNDR loss is taken
on a coherent -1 dBFS sine at 62.3 MHz, with the 1.5-bit first stage connecting a 2 pF
capacitor to VREFP whenever its decision is not zero. Each sample's reference error is the
model's residue 2.0 ns after the switch closes for that sample's step, with the gate state
left by the samples before it, and the reference noise is drawn from the fitted spectrum
with a fixed seed. The ideal converter gives 61.01 dB.

Controller timing
-----------------

jr_ctrl is synthesised, placed and routed by the kit's stock OpenROAD flow with a 10 MHz
TCLK, and timed at the slow and fast Liberty corners with a 5 % derate. From the flow bench
in the clean-clone CI run on commit 1a24593:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - slow
     - fast
   * - Worst setup slack (ns)
     - 47.58
     - 48.72
   * - Worst hold slack (ns)
     - 1.236
     - 0.211

The routed controller has no violation in the stock router's own check. The controller's
self-checking testbench (4506 checks in Icarus and in Verilator) and its
Icarus reset test (118 checks) report no failure in the same run.
