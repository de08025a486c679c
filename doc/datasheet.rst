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
    jr_test_mux ◄─ VREF, VR, I_SENSE ─► ATEST   (TSEL[1:0])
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
   * - TSEL_IN[1:0]
     - input
     - VDD logic
     - ATEST source in test mode

Inside jr_top, jr_ctrl drives the trim code TRIM_Q[7:0] and the mux select TSEL[1:0] of
jr_analog. Where jr_analog is used without the controller, these are its pins (VDD logic,
code 128 before trim).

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
0.5 V or 1.1 V.

The corners are typical (tt, 27 C, VDD 1.2 V, VDDH 3.3 V), slow_cold (ss, 0 C, 1.08 V,
3.0 V, wcs passives), slow_hot (ss, 85 C, 1.08 V, 3.0 V, wcs) and fast_hot (ff, 85 C,
1.32 V, 3.6 V, bcs). slow_hot is the worst corner for settling. The crossings of the
ranges (slow and cold, fast and hot at low supply, passives against transistors) are in
Crossings, where every row of the shortest benches is met.

Electrical characteristics
--------------------------

Each corner has a schematic (sch.) and an extracted (ext.) column. In the extracted
column jr_core is simulated from the extraction of its layout, with the resistance of its
drawn straps at the VDDO, VREF and VSS ports, and the other blocks from their
schematics. Both columns come from design runs with no mismatch samples on commit
5f8cfb9::

    signoff sim signoff/jewref.toml settle psrr loop vti_loop startup dac trim power noise mux sequencing \
        --corner typical,slow_cold,slow_hot,fast_hot --samples 0 [--schematic]

The trim code is 128 unless a row says otherwise. The psrr bench was shortened from 200
to 100 switched cycles after those runs. Its extracted figures are from the clean-clone
CI run on commit 0455709, and its schematic ones from the 200-cycle bench, which the
shorter record moves by at most 0.03 dB.

.. list-table:: Output
   :header-rows: 2
   :widths: 30 14 7 7 7 7 7 7 7 7

   * -
     -
     - typical
     -
     - slow_cold
     -
     - slow_hot
     -
     - fast_hot
     -
   * - Parameter
     - Limit
     - sch.
     - ext.
     - sch.
     - ext.
     - sch.
     - ext.
     - sch.
     - ext.
   * - Settling to 0.59 mV, worst of six events (ns)
     - at most 2.0
     - 1.194
     - 1.215
     - 1.549
     - 1.568
     - 1.576
     - 1.600
     - 0.964
     - 0.988
   * - Smallest start offset from VREF (mV)
     - at least 297
     - 299.74
     - 299.74
     - 299.48
     - 299.49
     - 299.48
     - 299.48
     - 300.06
     - 300.06
   * - Largest start offset from VREF (mV)
     - at most 303
     - 300.05
     - 300.05
     - 299.59
     - 299.60
     - 299.55
     - 299.55
     - 300.55
     - 300.55
   * - Shift after 40 rising events (mV)
     - within ±0.3
     - 0.269
     - 0.250
     - 0.283
     - 0.263
     - 0.297
     - 0.279
     - 0.269
     - 0.249
   * - Shift after 40 falling events (mV)
     - within ±0.3
     - -0.207
     - -0.192
     - -0.234
     - -0.218
     - -0.248
     - -0.233
     - -0.186
     - -0.173
   * - PSRR from VDD, worst of DC to 1 MHz (dB)
     - at least 40
     - 45.91
     - 45.47
     - 44.80
     - 44.36
     - 41.81
     - 41.40
     - 46.50
     - 46.00
   * - PSRR at 1 MHz, .ac of the held load (dB)
     -
     - 46.26
     - 45.79
     - 45.09
     - 44.66
     - 42.05
     - 41.64
     - 46.87
     - 46.35
   * - Output noise, 1 kHz to 1 GHz, .noise estimate (uVrms)
     - at most 150 (stretch)
     - 153.8
     - 153.7
     - 151.4
     - 151.3
     - 156.5
     - 156.4
     - 157.7
     - 157.5

A settling event starts at the 50 % point of the switch gate's fall and ends at the last
time the capacitor is more than 0.59 mV from VREF as it stood before the first event. The
six measured events are a rising and a falling event in alternation, and the last two of
40 events from each side in a row. The shift rows give the capacitor's error at the end of
the window after 40 events from one side. The noise figure is an estimate, since ngspice
has no periodic noise analysis. It gates nothing, and in the table it misses its stretch
limit at every corner. C_SET went from 5 pF to 10 pF after those runs (commit b91f03d),
and the noise bench then read 135.3, 131.0, 139.0 and 141.8 uV on the schematic and 135.2,
130.9, 138.8 and 141.6 uV on the extracted core, at typical, slow_cold, slow_hot and
fast_hot (design notes, Output noise). The direct 1 MHz sine on VDD (``make psrr_sine``)
gave 46.26 dB at typical and 42.04 dB at slow_hot on the schematic of commit 38ddfab,
before the strap resistances.

.. list-table:: Loops, start-up, trim and power
   :header-rows: 2
   :widths: 30 14 7 7 7 7 7 7 7 7

   * -
     -
     - typical
     -
     - slow_cold
     -
     - slow_hot
     -
     - fast_hot
     -
   * - Parameter
     - Limit
     - sch.
     - ext.
     - sch.
     - ext.
     - sch.
     - ext.
     - sch.
     - ext.
   * - Replica-loop phase margin (deg)
     - at least 60
     - 74.3
     - 73.6
     - 75.6
     - 74.9
     - 75.3
     - 74.7
     - 72.5
     - 71.8
   * - Replica-loop gain at 1 MHz (dB)
     -
     - 25.8
     - 25.7
     - 24.7
     - 24.6
     - 22.9
     - 22.7
     - 26.4
     - 26.3
   * - V-to-I loop phase margin (deg)
     - at least 60
     - 76.0
     - 76.0
     - 74.8
     - 74.8
     - 77.1
     - 77.1
     - 77.9
     - 77.9
   * - Start-up from EN to 0.59 mV (ns)
     - at most 1000
     - 323
     - 324
     - 377
     - 378
     - 387
     - 388
     - 273
     - 274
   * - Power-up, both rails from 0 V, to 0.59 mV (us)
     - at most 20
     - 13.3
     - 13.3
     - 15.0
     - 15.0
     - 17.0
     - 17.0
     - 12.7
     - 12.7
   * - Smallest trim step (mV)
     - at least 0.30
     - 0.374
     - 0.374
     - 0.373
     - 0.373
     - 0.373
     - 0.373
     - 0.375
     - 0.375
   * - Largest trim step (mV)
     - at most 0.45
     - 0.376
     - 0.376
     - 0.375
     - 0.375
     - 0.375
     - 0.375
     - 0.378
     - 0.378
   * - VREF after trim, from 800 mV (mV)
     - within ±0.6, typical
     - 0.132
     - 0.132
     -
     -
     -
     -
     -
     -
   * - Drift of trimmed VREF over supply and temperature (mV)
     - at most 3
     - 0.066
     - 0.066
     -
     -
     -
     -
     -
     -
   * - Power from both rails at code 168 (mW)
     - at most 3.0, typical
     - 2.72
     - 2.72
     - 2.13
     - 2.13
     - 2.19
     - 2.19
     - 3.47
     - 3.47

The replica loop is broken at the error amplifier's inverting input. Start-up from EN is
the worse of codes 128 and 255, with the bias already up. With C_SET at 10 pF (commit
b91f03d), V_SET recovers more slowly from the kick of the amplifier's input pair at
enable, and start-up from EN reads 475, 552, 572 and 409 ns on the schematic at typical,
slow_cold, slow_hot and fast_hot, within its 1000 ns. Power-up ramps both rails from 0 V
in 1 us with every node discharged and EN following VDD. The trim bench searches the code
at typical supplies and 27 C, then holds it over VDD 1.08 to 1.32 V, VDDH 3.0 to 3.6 V and
0 to 85 C at the typical process. Power is the average of both rails over 16 cycles at
250 MS/s, at code 168 because the DAC draws more with code and a die at the +3 sigma end
of the spread below trims to about code 163. The power row is judged at typical only.

.. list-table:: Test pin
   :header-rows: 2
   :widths: 30 14 7 7 7 7 7 7 7 7

   * -
     -
     - typical
     -
     - slow_cold
     -
     - slow_hot
     -
     - fast_hot
     -
   * - Parameter
     - Limit
     - sch.
     - ext.
     - sch.
     - ext.
     - sch.
     - ext.
     - sch.
     - ext.
   * - Sense current against 1/64 of the output NMOS current, ATEST at 0 V (%)
     - within ±5
     - 1.34
     - 1.33
     - -0.69
     - -0.70
     - 0.45
     - 0.44
     - 3.13
     - 3.12
   * - Change of the sense current from 0 V to VDDH - 0.5 V (%)
     - at most 5
     - 2.96
     - 2.96
     - 2.66
     - 2.66
     - 2.85
     - 2.85
     - 3.65
     - 3.64
   * - VREF read on ATEST by a 10 MOhm meter, error (mV)
     - within ±0.1
     - -0.036
     - -0.036
     - -0.040
     - -0.040
     - -0.056
     - -0.056
     - -0.038
     - -0.038
   * - ATEST leakage, TSEL 00, forced to 0 V and VDDH (nA)
     - at most 1
     - 0.004
     - 0.004
     - 0.003
     - 0.003
     - 0.019
     - 0.019
     - 0.219
     - 0.219

Mismatch
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 42 24

   * - Figure
     - Result
     - Run
   * - Settling, 30 samples at slow_hot, schematic
     - 1.518 to 1.659 ns, mean 1.577 ns, sigma 0.031 ns, mean + 3 sigma 1.670 ns (limit 2.0)
     - settle part of ``make mc_long SEED=7``, commit 5f8cfb9
   * - Quiescent current from VDD, 20 samples at typical, extracted
     - sigma 1.96 % of the mean (limit 3.33 %)
     - clean-clone CI run, commit eb470e9
   * - VREF before trim, 50 samples at typical, schematic
     - -13.9 to +12.9 mV as mean and 3 sigma, sigma 4.47 mV, codes 104 to 156 after trim
     - ``signoff sim signoff/jewref.toml trim dac --corner typical --schematic
       --samples 50 --seed 7``, commit f1ecee9
   * - VREF after trim, same samples
     - -0.181 to +0.187 mV (limit ±0.6)
     - same
   * - Drift after trim, same samples
     - 0.03 to 0.55 mV (limit 3)
     - same
   * - Trim step, same samples
     - 0.348 to 0.402 mV (limits 0.30 and 0.45)
     - same

The trim and DAC samples were run before the gate filters went to 4.5 pF and before the
strap resistances were added. The capacitors carry no DC, and the straps drop under 1 mV
at the quiescent current.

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
then starts again with VDD first and holds a sag at the lockout threshold. Its figures
come from the extracted core only, since it probes inner nets of jr_core by their
extracted names.

.. list-table::
   :header-rows: 1
   :widths: 40 20 10 10 10 10

   * - Parameter (extracted)
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - Peak V_GS or V_GD of any thin-oxide device (V)
     - at most 1.65
     - 1.21
     - 1.09
     - 1.08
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
   * - Recovery to 0.59 mV after a sequencing event (us)
     - at most 20
     - 12.0
     - 13.7
     - 15.7
     - 11.4

The thresholds were measured on 15 mV/us ramps of VDD. A sag held at the falling threshold
for 10 us locks the buffer out at every corner without chatter. The recovery row assumes
that the ADC's sequencer waits the 20 us of the power-up row after a power-up and after
any supply event that trips the lockout. A lone EN pulse is held to the 1 us of the
start-up row.

Trim
----

The code on TRIM_Q sets I_TRIM, which is sunk from V_SET. VREF falls by 0.375 mV (nominal)
for each step of the code. On the extracted core at slow_hot it is 848.1 mV at code 0,
800.2 mV at code 128 and 752.8 mV at code 255. Settling and PSRR are met over the whole
range, although settling is slowest at the high end.

.. list-table:: Trim range ends (extracted, commit 5f8cfb9, ``--at code=0,255``)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - code 0
     - code 128
     - code 255
   * - VREF at slow_hot (mV)
     - 848.1
     - 800.2
     - 752.8
   * - Worst settling event at slow_hot (ns)
     - 1.457
     - 1.600
     - 1.792
   * - Worst settling event at slow_cold (ns)
     - 1.388
     - 1.568
     - 1.835
   * - PSRR, worst of DC to 1 MHz, slow_hot (dB)
     - 41.11
     - 41.42
     - 41.69
   * - PSRR, worst of DC to 1 MHz, slow_cold (dB)
     - 44.36
     -
     - 44.51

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
50 samples above needed codes 104 to 156.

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
die with 128, 124 and 120 stored, it chose code 128 after 1, 2 and 3 steps, with VREF
0.085 mV above 800 mV on ATEST and 0.122 mV at the VREF pin, VR 798.42 mV and a sense
current of 13.962 uA into ATEST at 0 V (runs on the tree of commit d589709 with the
tester deck of the next commit).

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

   jr_core as drawn, written by ``make plot`` from the drawing of commit b32a94c.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Area
     - 23,432 um2 (250.1 um by 93.7 um)
   * - DRC, kit's KLayout deck
     - no violation
   * - LVS
     - 53 devices and 13 ports match
   * - Wiring capacitance
     - 735.6 fF
   * - C(GNF, VDD), C(GNF, VDDO)
     - 0.57 fF, 4.34 fF
   * - C(GPF, VDD), C(GPF, VDDO)
     - 0.26 fF, none extracted
   * - Series resistance of the VREF, VDDO and VSS straps
     - 0.387, 0.533 and 0.348 Ohm

DRC and LVS are from ``signoff run signoff/core.toml`` in the clean-clone CI run on commit
0455709. The capacitances are from the extraction of commit b32a94c, whose drawing is the
same. The extraction holds capacitance only, so jr_analog places the strap resistances,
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
CI run on commit 25969fa, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - Settling, model / transistors (ns)
     - 1.110 / 1.215
     - 1.445 / 1.568
     - 1.479 / 1.600
     - 0.895 / 0.988
   * - Model against transistors, limit 15 % (%)
     - 8.6
     - 7.8
     - 7.6
     - 9.4
   * - Shift after 40 rising events, model (mV)
     - 0.246
     - 0.283
     - 0.294
     - 0.226
   * - tau = (R_SW + R_OUT) C (ns)
     - 0.136
     - 0.174
     - 0.179
     - 0.109
   * - R_SW, R_OUT (Ohm)
     - 30.7, 31.2
     - 39.0, 33.4
     - 37.2, 37.4
     - 24.1, 30.0
   * - Share of a VREF step on the NMOS gate (%)
     - 5.1
     - 4.9
     - 4.6
     - 5.5
   * - PSRR at 1 MHz, model (dB)
     - 45.8
     - 44.7
     - 41.7
     - 46.4
   * - Output noise, 1 kHz to 1 GHz, model (uV)
     - 154.0
     - 151.6
     - 156.7
     - 157.7
   * - Trim step, model (mV)
     - 0.375
     - 0.374
     - 0.374
     - 0.375
   * - SNDR loss, 4096 samples, stretch limit 0.5 dB (dB)
     - 0.177
     - 0.168
     - 0.189
     - 0.184

The model reads 8 to 9 % short of the transistors at every corner. The SNDR loss is taken
on a coherent -1 dBFS sine at 62.3 MHz, with the 1.5-bit first stage connecting a 2 pF
capacitor to VREFP whenever its decision is not zero. Each sample's reference error is the
model's residue 2.0 ns after the switch closes for that sample's step, with the gate state
left by the samples before it, and the reference noise is drawn from the fitted spectrum
with a fixed seed. The ideal converter gives 61.01 dB.

Controller timing
-----------------

jr_ctrl is synthesised, placed and routed by the kit's stock OpenROAD flow with a 10 MHz
TCLK, and timed at the slow and fast Liberty corners with a 5 % derate. From the flow bench
in the clean-clone CI run on commit 25969fa:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - slow
     - fast
   * - Worst setup slack (ns)
     - 49.02
     - 49.30
   * - Worst hold slack (ns)
     - 1.369
     - 0.286

The routed controller has no violation in the stock router's own check. The controller's
self-checking testbench (4292 checks in Icarus and in Verilator) and its
Icarus reset test (59 checks) report no failure in the same run.
