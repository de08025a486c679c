Design notes
============

Each entry is a failure met while the first-cut circuit was designed, with its cause and
the fix that was made. Entries marked open are still unmet and stand in signoff/pending.
Unless an entry says otherwise, its figures come from single ngspice runs of the block, or
of the bench it names, at tt, 27 C, 1.2 V and 3.3 V, made while the block was designed.
They are not sign-off figures, which are in the README with the run that made them.

Replica loop and output stage
-----------------------------

Error amplifier cascode gates out of range
   The first bias stacked two diodes for each cascode gate. At typical the NMOS cascode
   gate sat at 1.91 V and the PMOS one at 0.27 V, so the folding nodes had no headroom
   and the output could not reach GN (1.3 V). Each gate now comes from one long diode
   (NMOS 1/4 um, PMOS 1.5/2 um), which puts the folding nodes near 0.3 V and the PMOS
   cascode gate near 1.7 V.

Gate filter capacitance loading GN
   With 6 pF in each output gate filter, C_F behind R_F was the load of GN below 10 MHz.
   The replica loop then crossed unity at 2.4 MHz with only 8.9 dB of loop gain at 1 MHz,
   too little to cancel the followers' supply feedthrough. C_F is now 2 pF behind 7.5 kOhm
   (the same 15 ns) and the compensation capacitor 0.34 pF, which gives 19 dB at 1 MHz and
   118 degrees of phase margin at typical. The gate kick rose from 2.5 mV to 7.2 mV and its
   residual at the end of the phase from 0.03 mV to 0.08 mV, which settling absorbs.

Quiescent current 34 % high
   The GP branch was a tenth of an output unit, but its NMOS sits at a source voltage a
   little below VR, so its body effect differs from the replica's. Each unit drew 134 uA
   instead of 100 uA. The branch devices are now 1.33 times a tenth of a unit, which gives
   100 uA a unit at typical.

Sense copy 18 % low
   The 1/64 sense NMOS was one narrow finger (3.75 um against the output's 6 um), and its
   hv cascode ran at 2.5 times the current density of the diode that biases it, which
   left the sense drain about 0.15 V below VDD. With the output NMOS near its triode edge
   that cost 18 % of current. The sense device is now one 6 um finger (1/40) with an 8:5
   PMOS mirror to ATEST, and the cascode is 2.5 times the diode's width. The error is now
   0.0 % at typical and within 2.3 % at the corners.

Follower's own supply rejection (open)
   With the output gates held, the output pair rejects VDD by only 28.6 dB at typical,
   because the output NMOS has 0.3 to 0.4 V of V_DS and a large DIBL. A .dc sweep of the
   NMOS alone at ss, 0 C, 1.08 V gave 28 dB at L = 0.13 um and only 34 dB at L = 1 um, so
   length cannot give the 40 dB that the plan asked of it. The loop corrects the replica,
   and the filtered gates carry that correction to the output, but at 1 MHz the 15 ns
   filter and a loop gain of 19 dB leave the rejection near 35 dB. This stays open.

Drawn core
----------

Wire loads refused by LVS
   The schematics of jr_replica and jr_output carried estimated wire loads (cparasitic on
   GNF, GPF, VR and VREF). signoff's LVS refuses a schematic with ideal elements, and a
   drawn block is simulated from its extraction anyway. The loads were removed, so a
   design run with --schematic now sees the core without wiring.

Stripes meeting in the middle channel
   The first floorplan let the NMOS row and the PMOS row reach every track of the channel
   between them. A VR stripe of the replica NMOS, running down to its track below VREF,
   merged on Metal2 with a VREF stripe of an output PMOS running up, and LVS found VR and
   VREF shorted. Each channel is now split in two. The tracks before the bar in the plan
   serve the row above and those after it the row below, and a net that both rows use
   gets a track on each side.

Thick oxide between hv devices
   Each hv device had its own ThickGateOx, 0.8 um from the next one, which TGO.e refuses
   (gaps under 0.86 um must be merged). Neighbouring hv devices now share one piece. The
   substrate tie of the hv row then sat 0.06 um from the oxide edge (TGO.b, 0.27 um) and
   was moved 0.8 um clear of the row.

Small pads at the spines
   The one-cut via stacks that join each substrate tie to the VSS spine left Metal2 and
   Metal3 pads under the minimum area (M2.d, M3.d), and a spine that ended at the centre
   of a 3 um track left vias without an end cap (M4.c1). The pads are now 0.6 um square
   and every spine runs 0.4 um past the outer edge of its last track.

Circuit fault hidden by the extraction
   The planted fault that draws the bias-mirror diode ten times too wide changed only
   circuits/jr_replica.sp. Once jr_core is simulated from its layout, that change cannot
   reach the netlist that is simulated, which follows the drawn device. The patch now
   changes the device table of the layout script too, and its build redraws the layout.
   Under it the settle bench reads 3.95 ns at typical on the extracted core.

V-to-I converter
----------------

Start-up pull-up too strong
   The start-up pull-up (0.5/20 um) gave about 2 uA, more than the sense NMOS on the bias
   node could sink, so the start-up device stayed on in operation and held RV at 2.58 V.
   The pull-up is now 0.3/40 um (about 0.1 uA) and the sense NMOS 8/2 um.

Start-up inrush
   The first start-up device pulled the mirror gate to ground and overdrove every mirror
   until the bias node came up, so RV reached 2.86 V and V_SET 2.4 V, too much for the
   trim DAC's thin-oxide output pair. The start-up device now moves charge from the mirror
   gate into the bias node, so the current it starts switches it off. The overshoot fell
   to 1.22 V on RV and 0.81 V on V_SET.

Phase margin close to its target at ss
   The RV pole and the amplifier's mirror pole lay near the 2 MHz unity-gain frequency,
   giving 70 degrees at ss, 0 C. A 1 pF cap_cmim from the mirror gate to VDDH lowers the
   unity-gain frequency to about 1.4 MHz, for 75 degrees.

Duplicate instance name
   The name xcset was given to a cascode and to C_SET, so one of them was lost. C_SET is
   now xcapset.

Trim DAC
--------

Thin-oxide output mirror with unequal drain voltages
   The first cut summed lv PMOS cells on VDD into an 8:1 lv NMOS mirror whose diode sat at
   0.13 to 0.45 V while its output drain sat at V_SET (0.8 V). The lv NMOS changes its
   current by 20 to 35 % over that gap even at L = 30 um, so the first step was 0.47 mV
   and the last 0.35 mV. Summing moved to an hv PMOS mirror on VDDH, and the output is a
   1:1 cascoded sink whose lv pair sees equal drain voltages.

No headroom on VDD at 1.08 V
   A cascoded NMOS mirror input needs 0.6 to 1.0 V, which left a cell on VDD about 0.1 V.
   The cells are now hv NMOS devices biased from the IDAC diode, summed into the hv PMOS
   mirror.

Switch leakage at ff, 85 C
   lv source switches leaked 3.8 uA in all at ff, 85 C, and that current flowed through
   the off cells into the sum, giving 2.9 mV at code 0 and steps 3 % short. The switches
   are hv devices, which leave 0.7 nA at code 0.

Low output resistance
   A plain 1:1 hv sink gave 12 MOhm over V_SET from 0.74 to 0.86 V. Stacked hv cascodes
   with L = 16 um give 200 MOhm at full scale.

Slow bias line at power-up (open against the plan's budget, met against the own row)
   The cell gates put about 50 pF on the IDAC line, charged by 10 uA, so the trim current
   takes about 8.6 us to reach 1 % after jr_vti comes up. After both rails ramp from 0 V,
   VREF is within 0.59 mV after about 13 us at typical. EN start-up is not affected,
   because the DAC bias runs whenever VDDH is up.

Test mux
--------

Level-shifter current
   The first level-shifter load (0.3/10 um) drew 3.3 to 3.7 uA while its state was
   selected. At 0.3/30 um it draws about 1.1 uA and still switches at ss, 0 C with VDD at
   1.08 V and VDDH at 3.6 V.

Benches
-------

Settling window clipped by the switch phase
   With the switch closed for only 2 ns, the last time outside 0.59 mV could never be
   later than the end of the phase, so an unsettled buffer read just under 2.0 ns. The
   measured events now keep the switch closed for 4 ns, and an event still outside the
   band when its window closes reports the whole window (3.95 ns), which fails the row.

PSRR transform inside ngspice
   The first psrr bench formed the step response and its transform in the ngspice
   control language. At typical and slow_cold it stopped with a DC gain of exactly zero,
   although the samples it had printed gave -86 dB. The deck now prints the samples as
   microvolts from 0.8 V, and benches/psrr_post.py, which has its own tests, forms the
   response and the rejection.

Operating point with EN low at ss, 0 C
   With EN low and both rails at their minimum (1.08 V and 3.0 V) at ss, 0 C, the
   operating point of the startup bench failed with every node at NaN, while EN high, or
   either rail at its typical value, converged. The disabled amplifier leaves nodes that
   only leakage defines. The startup deck sets rshunt to 1 Tohm, which lets it converge.
   Clamping those nodes in the circuit while EN is low is still to be done.
