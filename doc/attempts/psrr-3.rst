PSRR, attempt 3: replica on the filtered gates and three times the amplifier's gm
===================================================================================

Change
   The replica pair's gates moved from GN and GP to GNF and GPF, so the lag of the gate
   filter and the supply coupling into the output gates sit inside the replica loop.
   R_F fell from 7.5 kOhm to 2.5 kOhm and the compensation capacitor was removed, since
   C_F is now the loop's dominant pole. The error amplifier's input pair went from 40 um
   at 20 uA a side to 240 um at 60 uA a side, with the folding sinks at 80 uA so that each
   cascode branch keeps 20 uA. The GP branch went to four tenths of a unit (40 uA) for
   the quiescent-current spread, and the sense copy and its cascode bias are off unless
   TSEL selects the sense current, which pays for the amplifier's current.

Command
   Design runs: an .ac analysis from VDD to VREF on jr_analog with 2 pF behind 30 Ohm on
   VREF, and the loop bench, run by ngspice in a scratch folder at each corner. The
   figure below is from the psrr bench,
   ``signoff sim signoff/jewref.toml psrr --corner slow_hot --schematic --samples 0``.

Figures
   ==========================================  ==========  ==========  ==========  ==========
   Candidate, .ac at 1 MHz (dB)                  typical     slow_cold   slow_hot    fast_hot
   ==========================================  ==========  ==========  ==========  ==========
   First circuit                                 34.6        33.6        31.3
   Replica on GNF and GPF, R_F 2.5 kOhm                      37.4        34.6
   and the input pair 4 times wider                                      38.4
   and 3 times the pair current (60 uA a side)   49.1        48.0        45.4        49.6
   and the pair 6 times wider (kept)                                     46.5
   ==========================================  ==========  ==========  ==========  ==========

   The loop gain at 1 MHz of the kept circuit is 29.3 dB at slow_hot, with phase margins
   of 63.4 to 67.9 degrees over the four corners (loop bench). The psrr bench gave
   44.9 dB at slow_hot for the candidate with the 4 times wider pair, 0.5 dB under its
   .ac figure. For the kept circuit it gave 45.9 dB at slow_hot (1 MHz, with DC at 66.4 dB,
   10 kHz at 64.8 dB and 100 kHz at 61.3 dB), on the first load before its precharge was
   repaired. The figures at every corner are in the README with the run that made them.
