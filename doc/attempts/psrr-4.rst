PSRR, attempt 4: gate filters at 4.5 pF for the shift under a one-sided load
=============================================================================

Change
   The circuit of attempt 3 with both gate filter capacitors raised from 2 pF to 4.5 pF
   (cmim 54.7 um square), which holds the shift of VREF after 40 events from the same
   side within 0.3 mV (doc/design_notes.rst, shift of VREF under a one-sided load). C_F
   is the replica loop's dominant pole, so the loop gain at 1 MHz falls with it.

Command
   Design runs: the .ac analysis of attempt 3 and the loop bench at each corner, run by
   ngspice in a scratch folder. The psrr bench figures are in the README with the run
   that made them.

Figures
   ======================  ==========  ==========  ==========  ==========
   .ac at 1 MHz (dB)         typical     slow_cold   slow_hot    fast_hot
   ======================  ==========  ==========  ==========  ==========
   C_F 2 pF (attempt 3)                              46.5
   C_F 4 pF                                          42.8
   C_F 4.5 pF (kept)         46.3        45.1        42.0        46.9
   ======================  ==========  ==========  ==========  ==========

   With 4.5 pF the loop gain at 1 MHz is 22.8 dB at slow_hot (24.7 to 26.4 dB at the
   other corners) and the phase margin 72.6 to 75.7 degrees. The row's 40 dB is met at
   every corner on the schematic, but the 44 dB that would leave margin for extraction
   is missed at slow_hot. Reaching it with 4.5 pF needs about 1.6 times the amplifier's
   gm, which the power row does not allow at the code a 3 sigma die needs.
