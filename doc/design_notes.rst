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

Unit current off its design point
   The GP branch carried 40 uA in devices of 1.33 times four tenths of a unit, a ratio
   said to make up for the body effect of xqn. The loop bench read 1023 uA from VDD at
   typical and 828 uA at slow_cold, so a unit carried 89 and 72 uA, not 100 uA. The body
   effect does not differ, since qx sits within 10 mV of VR. The ratio is set by drain
   voltage: the branch's diode-connected PMOS has V_SD = V_SG (0.39 to 0.55 V) and a
   unit's PMOS has VR (0.8 V) across it, and at the same gate drive its 0.13 um channel
   then carries 1.22 times the density at typical. A diode cannot have 0.8 V across it,
   since its drain is GP, 0.25 to 0.42 V above VSS. The branch is now half a unit, finger for
   finger (12/0.2 um NMOS, 15/0.13 um PMOS), at 42 uA, and the loop bench prints the
   current of one unit from the VDDO strap (unit_ua). On the schematic a unit carries 102,
   83, 88 and 125 uA at typical, slow_cold, slow_hot and fast_hot (`signoff sim
   signoff/jewref.toml loop --schematic --samples 0`). The unit current still follows
   I_REP, which falls with wcs resistors. At slow_hot on the extracted core the settle
   bench reads 1.524 ns against 1.604 ns before, on the same deck (its steady shifts
   0.261 and -0.218 mV against 0.278 and -0.233 mV), and the power bench at slow_hot reads
   2.317 mW; at typical the power row reads 2.89 mW against 2.72 mW. The quiescent-current
   spread over 20 samples at typical reads 3.22 % of the mean on the extracted core
   against 1.96 % before, 0.11 % inside its row. On the schematic, with the same seeds,
   the old and the new branch read 2.86 % and 2.84 %, so the sizes do not widen it; the
   extraction draws each finger's mismatch on its own, and the draws moved with the
   drawing (`signoff sim signoff/jewref.toml loop --corner typical --samples 20`).

Sense copy 18 % low
   The 1/64 sense NMOS was one narrow finger (3.75 um against the output's 6 um), and its
   hv cascode ran at 2.5 times the current density of the diode that biases it, which
   left the sense drain about 0.15 V below VDD. With the output NMOS near its triode edge
   that cost 18 % of current. The sense device is now one 6 um finger (1/40) with an 8:5
   PMOS mirror to ATEST, and the cascode is 2.5 times the diode's width. The error is now
   0.0 % at typical and within 2.3 % at the corners.

Follower's own supply rejection
   With the output gates held, the output pair rejects VDD by only 28.6 dB at typical,
   because the output NMOS has 0.3 to 0.4 V of V_DS and a large DIBL. A .dc sweep of the
   NMOS alone at ss, 0 C, 1.08 V gave 28 dB at L = 0.13 um and only 34 dB at L = 1 um, so
   length cannot give the 40 dB that the plan asked of it. The loop must cancel the rest.

Supply path at 1 MHz, split by term (first circuit)
   The first circuit rejected VDD by 33.6 dB at 1 MHz at slow_cold. The split below comes
   from .ac runs of jr_analog at slow_cold with 2 pF behind 30 Ohm on VREF (the same
   33.6 dB as the psrr bench). Each term is the phasor that it adds to VREF for 1 V on
   VDD, found from the node phasors of GN, GNF, GP, GPF and VR, the gate-to-VREF gains
   (0.46 from GNF and 0.44 from GPF) and the filter's own transfer from GN to GNF
   (0.985 - j0.124, with the supply quiet).

   ==========================================================  ==========  =========
   Term                                                          V/V         dB
   ==========================================================  ==========  =========
   Followers' own feedthrough, gates held                        0.0388      -28.2
   Replica-loop residual at VR, 18.3 dB of loop gain at 1 MHz    0.0133      -37.5
   of which the GP branch NMOS, drain on VDD                     0.0038      -48.4
   Coupling into the output gates behind R_F                     0.0031      -50.2
   Lag of the gate filter on the loop's correction               0.0047      -46.5
   Sum at VREF                                                   0.0210      -33.6
   ==========================================================  ==========  =========

   The residual of the loop is the largest term, and the last two terms sit outside the
   loop. Taking the replica's gates from GNF and GPF puts both of those inside it. The
   loop gain at 1 MHz then sets the figure, and it scales with the amplifier's gm.

Supply rejection at 1 MHz short of 40 dB (first circuit)
   Cause: the split above. Fix: the replica pair's gates moved to GNF and GPF, R_F fell to
   2.5 kOhm, the compensation capacitor went (C_F is now the dominant pole), and the
   input pair went to 4 times the width at 3 times the current (60 uA a side, folding
   sinks 80 uA). The loop gain at 1 MHz rose from 16.5 to 28.0 dB at slow_hot with
   72 degrees of phase margin. The attempts are in doc/attempts.

Shift of VREF under a one-sided load
   After 40 rising events in a row at slow_hot, the capacitor ended each window 0.59 mV
   above VREF's unloaded value (-0.45 mV after 40 falling events), so the steady events
   never settled. Each event moves VREF by tens of millivolts and couples a fraction k of
   that into GNF and GPF through the output devices' C_gs (k is about C_gs/C_F). R_F
   restores the gates to their average, while the window ends with VREF back at its
   settled value, so the gates end high by k times VREF's average dip. That dip is the
   average load current (150 uA) over the output transconductance, 6.9 mV at slow_hot,
   whatever the filter's time constant. A separate replica filter, a smaller GP branch and
   a compensation capacitor on GN each left 0.52 to 0.57 mV. Doubling C_F halved the
   shift, so C_F is now 4.5 pF, which gives +0.27 and -0.21 mV at slow_hot (scratch runs of
   the settle deck at slow_hot: 2 pF +0.59/-0.45 mV, 3 pF +0.40/-0.31 mV, 4 pF
   +0.30/-0.24 mV, 4.5 pF +0.27/-0.21 mV). Because C_F is the replica loop's dominant
   pole, the loop gain at 1 MHz fell from 29.3 to 22.8 dB at slow_hot and the .ac
   rejection at 1 MHz from 46.5 to 42.0 dB (doc/attempts/psrr-4.rst).

Load-shift correction through V_SET (not kept)
   A 93 kOhm rppd from VREF to V_SET feeds 8 % of VREF's average into the loop's set
   point and cancelled the steady shift (+0.01 and +0.04 mV at slow_hot). It remembers
   the load pattern for the 40 ns of C_SET, so the first event after 40 events from the
   other side ended 0.18 to 0.7 mV off and did not settle at typical, slow_cold and
   fast_hot. It was dropped for the larger C_F.

Folding branches starved
   A first try at more amplifier current doubled the tail and the folding sinks together
   through the bias mirror, which left the cascode branches with no current. The loop
   gain at 1 MHz rose, but the amplifier's transconductance had a pole near 12 MHz and
   the phase margin fell to 42 degrees at slow_hot. With 20 uA kept in each cascode
   branch, the margin is 72 degrees.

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

Strap resistance left out of the benches
   The extraction holds capacitance only, so until the strap resistances were placed the
   extracted core drove VREF from its array through no metal at all. The layout script now
   writes them (0.387, 0.533 and 0.348 ohm for VREF, VDDO and VSS) to a file that
   circuits/jr_core_r.inc copies and `make layout` checks, and jr_analog puts them at the
   core's three ports. With them the settle bench on the extracted core at slow_hot reads
   1.600 ns against 1.581 ns without (10 ps step limit: 1.602 ns), and the steady shifts
   stay at +0.279 and -0.233 mV.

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

Mirror devices at the edge of saturation
   The cascode gate came from a 0.5/5 um hv PMOS diode at 1 uA, which left the mirror
   devices (xmvti, xmset, xmdac, xmamp, xmrep) 0.385 V across them against 0.363 V of
   V_dsat at slow_cold, a margin of 22 mV (44 mV at fast_hot). I_SET, I_REP and the DAC
   reference then depended on their drain voltages. The diode is now 0.5/8 um, which
   lifts its V_SG by about 0.21 V. The vti_loop bench prints the smallest V_DS - V_dsat of
   the mirrors, their cascodes and the amplifier's tail (mirror_margin_mv), with a row of
   100 mV at every corner and one on the mean less 3 sigma of 20 samples at slow_cold. In
   a design run on the extracted core (`signoff sim signoff/jewref.toml vti_loop --samples 0`)
   the mirrors sit 196, 172, 204 and 237 mV above V_dsat at typical, slow_cold, slow_hot
   and fast_hot, and the binding device is now the amplifier's tail, at 149, 116, 127 and
   184 mV. Twenty samples at slow_cold (seed 7) gave a mean of 115 mV and a mean less
   3 sigma of 108 mV. The cascodes keep over 0.9 V of margin, and the V-to-I phase
   margin reads 77.7 to 80.3 degrees.

Output noise
   The noise bench read 153.8 uV at typical, 151.4 uV at slow_cold, 156.5 uV at slow_hot
   and 157.7 uV at fast_hot on the schematic of commit bb09ddd, over its 150 uV stretch
   row. ngspice's per-device entries of the PSP and r3_cmc devices do not add up to the
   total, so the noise of the typical and fast_hot runs was split by runs with one part
   made quiet. The devices of that part were given, in a scratch copy of the bench's run
   deck, copies of their kit models with every noise source off: fnto, nfalw, nfblw, nfclw
   and swign at zero, the parasitic gate, bulk and junction resistances (rint, rshg, rgo,
   rbulko, rwello, rjunso, rjundo) at zero, sw_noise=0 on the rppd resistors and noisy=0
   on ideal resistors. jr_uvlo kept its parasitic resistances, because without its gate
   resistances the lockout's bias settled elsewhere and moved V_SET by 4 mV. Every run
   held VREF, V_SET, GN, GP, IDAC and the V-to-I bias nodes within 1 uV of the full run. A
   part's power is the total's less that of the run without it, and its band holds the
   middle 80 % of that power. With every part quiet, 0.29 uV (typical) and 0.81 uV
   (fast_hot) are left, the shot noise of junction and gate currents that the models
   cannot switch off. The parts add up to 99.99 % and 99.98 % of the total power.

   =========================================  =======  =======  ===========  ========  =======  ===========
   Part                                       typical  share    band (MHz)   fast_hot  share    band (MHz)
                                              (uV)                           (uV)
   =========================================  =======  =======  ===========  ========  =======  ===========
   jr_vti with VBG's source, R_SET and C_SET  139.9    82.7 %   0.18 to 4.5  139.9     78.7 %   0.16 to 5.6
   jr_error_amp                               47.4     9.5 %    2.5 to 63    55.6      12.4 %   2.8 to 63
   jr_replica with R_F and the GP branch      27.0     3.1 %    0.01 to 50   30.8      3.8 %    0.013 to 50
   jr_trim_dac                                24.4     2.5 %    0.28 to 13   25.2      2.6 %    0.36 to 16
   jr_output                                  21.4     1.9 %    28 to 890    23.7      2.3 %    32 to 890
   MDAC switch                                6.6      0.2 %    450 to 1000  6.0       0.1 %    450 to 1000
   Everything else                            3.2      0.04 %   89 to 890    3.6       0.05 %   56 to 890
   Sum of the parts                           153.8    100.0 %               157.6     100.0 %
   =========================================  =======  =======  ===========  ========  =======  ===========

   The source of VBG is the bench's 1 kOhm. Everything else is jr_uvlo, jr_test_mux, the
   straps, the rest of the MDAC load, the bench's own resistors and the shot noise left
   with every part quiet. Inside jr_vti, device by device:

   ======================================  =======  ======  ===========  ========  ======  ===========
   Device                                  typical  share   band (MHz)   fast_hot  share   band (MHz)
                                           (uV)                          (uV)
   ======================================  =======  ======  ===========  ========  ======  ===========
   xmvti, mirror output into R_VTI         88.1     32.8 %  0.14 to 3.2  82.7      27.5 %  0.11 to 3.2
   xin1 and xin2, OTA input pair           58.2     14.3 %  0.08 to 3.2  61.7      15.3 %  0.07 to 3.2
   xmset, mirror output into R_SET         45.4     8.7 %   0.45 to 11   48.2      9.4 %   0.56 to 13
   R_VTI, xrv1 to xrv15                    43.5     8.0 %   0.22 to 3.2  43.5      7.6 %   0.20 to 3.2
   xld1 and xld2, OTA loads                40.0     6.8 %   0.14 to 3.2  41.9      7.1 %   0.11 to 3.2
   xnb, bias diode                         29.6     3.7 %   1.0 to 5.0   28.4      3.3 %   0.89 to 5.0
   R_SET, xrset                            27.0     3.1 %   0.45 to 11   30.8      3.8 %   0.56 to 14
   xncas, cascode-gate sink                23.8     2.4 %   1.0 to 5.0   22.2      2.0 %   0.89 to 5.6
   xmb, bias mirror output                 18.2     1.4 %   1.0 to 5.0   17.3      1.2 %   0.89 to 5.6
   xpcas, cascode-gate diode               12.6     0.7 %   1.0 to 5.0   11.6      0.5 %   0.89 to 5.6
   xmdac, xmamp and xmrep, bias outputs    10.9     0.5 %   5.0 to 79    13.3      0.7 %   7.1 to 71
   Tail, cascodes, start-up, VBG's source  9.2      0.4 %   0.71 to 13   9.7       0.4 %   0.71 to 16
   jr_vti                                  139.9    82.7 %  0.18 to 4.5  139.9     78.7 %  0.16 to 5.6
   ======================================  =======  ======  ===========  ========  ======  ===========

   Cause: the set point carries the V-to-I converter's noise. The V-to-I loop holds the
   current of xmvti at VBG over R_VTI, so the noise of the OTA, of R_VTI and of xmvti
   itself moves the mirror gate and is copied into I_SET at 53:5. Across R_SET that is
   0.71 times their voltage (10.6 times 8 kOhm over 120 kOhm). These terms reach up to
   the V-to-I loop's unity-gain frequency (1.07 MHz at slow_hot and 1.24 MHz at
   fast_hot). xmset, R_SET and the bias devices reach on to the pole of R_SET and C_SET
   (4 MHz with 5 pF). The replica loop crosses over at 11 to 17 MHz, so VREF follows
   V_SET over the whole band.

   Fix: C_SET is now 10 pF, which puts that pole at 2 MHz. It is xcapset and a second
   5 pF cap_cmim, xcapset2, because one MIM device may not exceed 5625 um2 (rule MIM.g).
   No other device changed. jr_vti is not part of the drawn core, so the layout is
   unchanged. After the fix jr_vti gives 120.6 uV (79.5 %) of 135.3 uV at typical and
   123.4 uV (75.8 %) of 141.8 uV at fast_hot, and jr_error_amp 46.5 and 54.3 uV.

   ===========================================  =======  =========  ========  ========
   Noise (uV)                                   typical  slow_cold  slow_hot  fast_hot
   ===========================================  =======  =========  ========  ========
   C_SET 5 pF, schematic, commit bb09ddd        153.8    151.4      156.5     157.7
   C_SET 10 pF, schematic, commit b91f03d       135.3    131.0      139.0     141.8
   C_SET 10 pF, extracted core, commit b91f03d  135.2    130.9      138.8     141.6
   ===========================================  =======  =========  ========  ========

   Each figure is one run of ``signoff sim signoff/jewref.toml noise --corner CORNER
   --samples 0 -j 1``, with ``--schematic`` for the schematic rows.

   The larger C_SET also slows the recovery of V_SET from the kick that the amplifier's
   input pair gives it at enable (86 mV with 5 pF and 49 mV with 10 pF at slow_hot, in
   scratch copies of the startup deck), since the kick now decays over 80 ns instead of
   40 ns. Start-up from EN went from 387 to 572 ns at slow_hot, against 1000 ns. The other
   rows that the change could move were checked on the schematic of commit b91f03d, one
   bench at one corner at a time (settle and psrr ran on the same devices before the
   commit):

   ================================  ============  =======  =============  =============
   Row                               Limit         typical  slow_hot       fast_hot
   ================================  ============  =======  =============  =============
   Settling into 2 pF (ns)           at most 2.0            1.576          0.963
   Steady shift, rise and fall (mV)  within 0.3             0.297, -0.248  0.269, -0.186
   PSRR, worst of DC to 1 MHz (dB)   at least 40            41.82          46.49
   Replica-loop phase margin (deg)   at least 60            75.9           73.2
   V-to-I phase margin (deg)         at least 60            77.2           78.0
   Start-up from EN (ns)             at most 1000  475      572            409
   Power-up from 0 V (us)            at most 20    13.35    17.07          12.76
   Power at code 168 (mW)            at most 3.0   2.722
   ================================  ============  =======  =============  =============

   Start-up from EN reads 552 ns at slow_cold. Before the change, on commit bb09ddd,
   start-up read 387 ns, power-up 17.02 us, the replica-loop margin 75.3 degrees and the
   V-to-I margin 77.1 degrees at slow_hot. Settling, the steady shifts and power agree
   with the README's schematic figures of commit 5f8cfb9 to their last digit, and PSRR
   within 0.02 dB (that run used the 200-cycle psrr bench). The sequencing bench was not
   rerun.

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

Supply sequencing and under-voltage lockout
-------------------------------------------

Unless an entry says otherwise, the figures of this section are from the sequencing
bench (benches/sequencing.sp) at the four corners, typical, slow_cold, slow_hot and
fast_hot, or from ngspice runs of the whole jr_analog with the startup bench's loads.

Thin-oxide overstress while VDD falls (fixed)
   The design review ramped VDD from its corner value to 0 V with VDDH held and EN
   following VDD. Repeated over 20 us down and 20 us back up at all four corners, the
   first circuit passed 1.65 V on the output and replica NMOS from VDD = 0.78 V on the
   way down to 0.80 to 0.81 V on the way up, with a peak of 2.14 to 2.21 V: below about
   0.85 V the replica can no longer reach V_SET, the loop drives GN to 2.7 V, and the EN
   level shifter only disables the buffer below 0.73 V. Two measures now stand, and
   each alone is enough. The lockout (next entry) disables the buffer below 0.88 V,
   before the loop loses VR, and a GN-to-VDD clamp holds GN within a threshold of VDD.
   With the lockout bypassed and the clamp in, the same ramp peaks at 1.09 to 1.13 V.
   The sequencing bench, with both, reads oxide_max_v 1.27, 1.11, 1.17 and 1.47 V at
   typical, slow_cold, slow_hot and fast_hot; the 1.47 V is the sense copy's drain (see
   below), and no output or replica device passes 1.33 V (V_GD = -VDD while disabled).

Under-voltage lockout, jr_uvlo
   An hv PMOS comparator on VDDH finds whether Y = VDD + I R is above VBG, so VBG sees
   only a gate. I is a copy of VBG as well: one 0.5 uA unit of the trim DAC's reference
   (IDAC, VBG / R_VTI / 20) mirrored 1:4 into a string of rppd units of the R_VTI
   geometry between Y and VDD, so that I R is n VBG / 75, 16 mV a unit, and the
   threshold VDD = VBG (1 - n / 75) holds whatever the resistor corner, process or
   temperature. 19 units (0.896 V) set the falling threshold while OK is high; while OK is
   low, 4 of them are shorted, and 15 units (0.960 V) set the rising one. OK gates the
   pull-down of the EN level shifter in jr_error_amp, so that below the threshold ENBH
   stays high and the buffer is off exactly as with EN low. Measured on 15 mV/us ramps
   in the sequencing bench, uvlo_fall_v is 0.880 to 0.881 V and uvlo_rise_v 0.975 V at
   all four corners (94 to 95 mV apart): the comparator lags about 1 us, 15 mV at that
   rate; the block alone at typical on a 1 mV/us ramp switches at 0.892 and 0.959 V.
   The falling threshold lies 65 mV or more above the 0.78 to 0.815 V at which the
   circuit without lockout and clamp first passed 1.65 V, and the rising one 105 mV
   under 1.08 V. It draws 2.7 to 3.3 uA from VDDH while OK is high (3.0 uA, 10 uW at
   typical; 2 uA of it leaves through the string into VDD) and up to 3.9 uA while
   locked. With no bias, Y is VDD, under VBG at any VDD under 1.2 V, so the buffer stays
   locked out until the bias is up. A VDD sag held at the measured falling threshold for
   10 us locks the buffer out at every corner, with no chatter.

Lockout that broke the trim bench's operating points (fixed)
   The first lockout compared VDD with a threshold I R to ground, made by the same
   mirror. The trim bench's operating points at typical with VDDH at 3.4 V or more then
   failed (gmin and source stepping failed; at 1.08 V, 3.6 V and 0 C no solution at all,
   elsewhere a transient fallback 2 mV off): in the Newton iterations the bias chain
   overshoots, the threshold rises past VDD, the lockout flips the whole buffer off, and
   the iteration does not come back. An ideal comparator of gain 500 on the same
   threshold failed the same way; one of gain 50, or one of gain 5000 on VDD against a
   fraction of IDAC, did not. Turned round, with the bias current
   adding to VDD against VBG, an overshoot of the bias can only release the lockout,
   which is the state of every operating point the benches take; all nine hold points
   of the trim bench now converge directly and equal those of the circuit without
   lockout to 1 uV.

Lockout release waits for the DAC bias (reported)
   With VDD first and VDDH ramped afterwards, IDAC takes about 9 us to come up, and at
   VDD under 1.2 V the lockout releases only once about half its bias has, so the buffer
   is enabled about 9 us after VDDH (at fast_hot, with VDD at 1.32 V above VBG, the
   lockout is released from the start, and the amplifier waits for its own bias from the
   same jr_vti). VREF is then within 0.59 mV 11.4 to 15.8 us after the end of the VDDH
   ramp (recovery_powerup_vdd_first_ns), about as long as the power_up row's
   both-rails start, against the 20 us of the sequencing_recovery row.

GN-to-VDD clamp and its leakage
   One hv NMOS diode, 4/1 um, from GN to VDD (xlc in the limiter section of jr_replica).
   At 40 uA, about the amplifier's full output current, it holds GN at VDD + 1.29 to
   1.38 V over the corners; it conducts 1 nA at VDD + 0.58 to 0.75 V. A 2/0.45 um diode
   clamped 0.1 to 0.2 V lower but, short and narrow, leaked 20 nA at fast_hot with GN
   0.6 V above VDD; the longer device leaks 0.05, 0.005, 0.39 and 1.6 nA there (typical,
   slow_cold, slow_hot, fast_hot). A current drawn from GN moves VREF by 5.3, 5.4, 6.5
   and 5.5 uV per nA, so even with GN 0.6 V above VDD the clamp moves VREF by 9 uV at
   most, against the 0.05 mV allowed. In regulation GN sits 0.087, 0.275 and 0.229 V above
   VDD and 0.119 V below it at the four corners, and VREF with and without the clamp is
   the same to 1 nV.

GN-to-VR limiter, re-characterised
   xl1 and xl2, two stacked 2/0.45 um hv diodes from GN to VR, measured with VR at 0.8 V:
   GN - VR of 1.17, 1.39, 1.18 and 0.87 V at 1 nA (typical, slow_cold, slow_hot,
   fast_hot), 1.66, 1.84, 1.76 and 1.45 V at 1 uA, 1.96, 2.11, 2.12 and 1.79 V at 10 uA
   and 2.33, 2.47, 2.56 and 2.21 V at 40 uA. It therefore cannot hold the replica NMOS
   under 1.65 V at the amplifier's full current, as its old comment claimed; the lockout
   and the GN-to-VDD clamp do that now. In regulation GN - VR is 0.40 to 0.56 V, where it
   is off, and over every sequencing event GN - VR stays at or under 0.61 V
   (vgs_rep_n_max_v), so it never conducts; it remains as a backstop against a VR
   shorted low while GN is high. Its middle node was the node that broke the operating
   point with EN low (below), and is now held low while disabled.

Recovery row that could not fail (fixed)
   The sequencing bench cut each event's recovery off at the end of its own window (10,
   4.8, 15, 14 and 20 us), and an event still outside 0.59 mV when its window closed
   reported the window's length. Every window was at most the row's 20 us, and signoff
   passes a figure equal to its limit, so a VREF that never came back read at most
   20000 ns and passed; the lone EN pulse was judged against 20 us as well. Every supply
   event now has a window of 20 us, an event still outside the band when its window
   closes reads 1 ms, and the EN pulse, with its 4.8 us window, has a row of its own
   (sequencing_en_pulse) at the 1 us of the startup row. A scratch copy of the bench with
   EN held low from the EN pulse on read 1 ms for recovery_en_pulse_ns and
   recovery_max_ns at typical, so both rows failed (`signoff sim` of that copy at
   typical). The vti_loop bench's new rows failed the same way on a copy with the old
   cascode diode: vti_mirror_margin read 21.5 mV at slow_cold.

Trim code lost with VDD (fixed)
   The sequencing bench drives jr_analog's trim pins from sources that follow VDD, so it
   could not see the controller lose its register when VDD was lost. The vdd_loss bench
   runs jr_top from its operating point with the controller outside test mode, TCLK idle,
   RST_N high and the stored code 128 on the TRIM pins, takes VDD to 0 V for 5 us and
   reads VREF's recovery over 20 us (row vdd_loss_recovery). A window that ends with
   another code on the DAC pins, or an operating point on another code, reads 1 ms. With
   the controller of commit bb09ddd, which loaded its register only on a TCLK edge under
   reset, the DAC pins read code 0 from the operating point on, and the bench read 1 ms
   at typical; with the controller that passes the TRIM pins through outside test mode,
   the window ends on code 128. Read as a waveform at slow_hot, VDD falls to 0 V from 1 to
   4 us and is back at 12 us, VREF falls to 40 mV, overshoots to 832 mV and is within
   0.59 mV of 800.161 mV 4.78 us after the ramp, with the code on the DAC pins again 128;
   the bench prints VDD's lowest value (vdd_min_v).

   The whole sequencing bench was first moved onto jr_top. The controller's 85 cells make
   the bench about three times as costly (760 s of CPU at slow_hot on jr_top, against
   235 s at typical on jr_analog, both at 5 ns steps). With steps of up to 20 or 50 ns,
   tried to win that back, ngspice stopped with a time step too small at the lockout's
   trip in the slow VDD sweep and the sag (typical) and at the controller's reset input
   on the VDD ramp (slow_cold, fast_hot).
   The supply events therefore stay on jr_analog, and the one event that the controller
   can fail runs on jr_top in its own 32 us bench. Both take steps of up to 10 ns: against
   5 ns steps (the clean-clone CI run of commit 8c2395b) the sequencing bench reads the
   EN pulse's recovery 5.7 ns shorter at typical, 3.4 ns shorter at slow_hot and within
   1.3 ns at slow_cold and fast_hot, the other recoveries within 3 ns and the oxide and
   lockout figures within
   1 mV, in 135 s against 235 s; the vdd_loss bench reads within 9 ns at every corner,
   in 100 s against 200 s.

Sense copy drain lifted while disabled (fixed)
   With the output off, the sense copy xsn carries no current, and its hv cascode lifts
   its drain to VCAS less a subthreshold V_GS: 1.47 V at fast_hot with GNF at 0 V. On
   enable, VCAS reached its working level (VDD + 0.95 V at fast_hot) within 3 ns, 25 ns
   before GN began to rise, and the drain rose with it, so V_GD of xsn reached 1.67 V at
   fast_hot, the one value over 1.65 V in the first sequencing run. While disabled, VCAS
   is now pulled to VDD (xpd8), and 1 pF from VCAS to VDD lets it rise over about 50 ns
   once released, while GNF comes up. vgd_sense_max_v is now 1.27, 1.11, 1.17 and 1.47 V;
   the remaining 1.47 V at fast_hot is at the disable edge, where GNF falls before the
   slowly rising ENBH turns the VCAS pull-down on.

Error-and-noise model
---------------------

model/jewref_model.py integrates the VREF node, the switch and the top plate of the MDAC
load, and the two filtered output gates, over the settle bench's own sequence of load
events (taken from benches/settle_clocks.py), with a 1 ps step. Its parameters come from
two block runs on the same netlist and corner. model/blocks.sp wires jr_analog by hand and
measures:

* the output array's current against a forced VREF with GN held, read as NMOS current
  from the VDDO path and PMOS current as the rest, for the large-signal phase;
* the admittance of the VREF node and its transfer to GNF and GPF, with the replica loop
  closed and the switch closed onto a top plate held at VREF, for the node capacitance and
  the response of the output gates, which is fitted with 16 fixed real poles from 50 ps
  to 10 us;
* the replica loop's gain, and the supply paths at 1 MHz with the loop open and with the
  gates held;
* the output noise spectrum, with the loop closed and the switch closed as in the noise
  bench, and VREF at trim codes 0 and 255.

model/load.sp runs the MDAC load alone, with VREF forced to the operating point found by
the first run, and measures:

* the top plate's capacitance with the switch closed and both precharge switches off;
* the switch current against its gate voltage (0 to 1.35 V in 50 mV steps), VREF (0.65 to
  0.95 V in 50 mV steps) and the voltage across the switch (within 0.45 V in 10 mV steps);
* one closing and opening of the switch with no voltage across it, which gives the gate
  waveform from its driver and the charge that each gate edge pushes into the top plate
  and into VREF.

In an event the switch carries its static current at the recorded gate voltage, and the
edge charges enter both nodes with their sign. The model bench runs benches/settle.sp on
the same netlist as its reference, so that no figure passes between benches.

Model settling read 8 to 9 % short (fixed)
   Up to commit bb09ddd the model's worst event was 7.6 to 9.4 % shorter than the settle
   deck's on the extracted core (clean-clone CI run on commit 25969fa: 1.110 / 1.215 ns at
   typical, 1.445 / 1.568 at slow_cold, 1.479 / 1.600 at slow_hot, 0.895 / 0.988 at
   fast_hot). The model's trajectory was compared with the settle deck's waveforms at
   typical and slow_hot, and each difference was measured by a block run. These runs were
   made with `signoff sim ... --samples 0` on scratch copies of commit bb09ddd, whose
   block runs had the added measurements and whose settle deck wrote VREF, the top plate,
   the switch gate, GNF, GPF, GN and VR. The model was then changed one term at a time.
   The table gives the worst event's time (event 87, the rising event after 40 falling
   ones) and the change that each term made, in the order in which they were made.

   ==========================================================  ============  ============
   Term                                                         slow_hot      typical
   ==========================================================  ============  ============
   Model of commit bb09ddd (ns)                                 1.4785        1.1101
   Switch current from its gate voltage, not a clipped share     -25.0 ps      -20.0 ps
   Closing charge into the top plate, kept with its sign         +26.8 ps      +26.8 ps
   Closing charge into VREF, kept with its sign                  +8.9 ps       +8.7 ps
   Top plate capacitance with the switch closed                  +27.2 ps      +22.5 ps
   VREF node capacitance with the switch closed                  +4.6 ps       +4.3 ps
   Switch grid along the voltage across, not the top plate       +46.3 ps      +35.3 ps
   Output gates from their loop-closed transfer                  +47.5 ps      +31.0 ps
   Final form of the fits and the recorded opening edge          -3.1 ps       +4.9 ps
   Model of commit c79d46c (ns)                                 1.6118        1.2236
   Settle deck (ns)                                             1.6002        1.2148
   ==========================================================  ============  ============

   The terms are as follows.

   * The old turn-on was the switch current of a transient with 20 mV across the switch,
     as a share of its final value and clipped at zero. The share hid the charge of the
     closing edge and started the conduction about 30 ps late. The closing edge pushes
     -78 fC (slow_hot) and -89 fC (typical) into each side of the switch, about 32 and
     40 mV on the top plate. The switch's static current, swept against its gate and read
     at the gate voltage of the turn-on transient, matches that transient's current less
     the edge charge within 0.15 mA with 300 mV across. With 300 mV across and the gate
     low, the switch passes 3.7 mA into a rising event's top plate and 12.3 mA out of a
     falling one's at slow_hot, so a share taken at 20 mV also turned the falling events on
     too late.
   * The top plate read 2.404 pF at slow_hot and 2.201 pF at typical with the switch open
     and the precharge on, and 2.454 and 2.253 pF with the switch closed and the precharge
     off. The VREF node reads 41 fF more with the switch closed (1.366 against 1.325 pF at
     slow_hot).
   * The switch's conductance grows with VREF, from 15.3 mS at 0.70 V to 37.3 mS at 0.90 V
     (slow_hot, 10 mV across). Interpolated linearly in VREF at a fixed top plate voltage,
     a grid with 100 mV steps reads 0.14 mA too high halfway between its points (the
     0.80 V row left out and compared), so the old grid with 50 mV steps read up to about
     35 uA too high in the tail, where the switch carries under 0.5 mA. At a fixed voltage
     across, the current is almost linear in VREF, so the switch is now swept and
     interpolated that way. With VREF forced to the deck's own waveform, the model's top
     plate then settles within 2 ps of the deck's.
   * GN is not held during an event. In event 87 at slow_hot it falls by 5.3 mV while VREF
     dips by 65 mV, and GNF falls by 3.2 mV. With the loop closed, the transfer from VREF
     to GNF peaks at 5.3 % near 40 MHz and is 4.6 % at 1 GHz. The old kick fraction and
     filter pole, fitted with GN held, and the old loop rate do not reproduce this.
   * The last row covers the differences between the analysis copy and the committed model:
     16 poles instead of 20, the opening edge recorded instead of mirrored, and the node
     capacitance read with the loop closed.

   Other terms were measured and are small. The 1 ps step reads 1.8 ps short of the same
   model at 0.25 ps, at both corners. The deck's switch gate rises up to 5 mV above the
   recorded edge while the plates move, and forcing the model's gate to the deck's adds
   1.8 and 1.4 ps. The model and the deck time each event from the switch gate's
   half-supply crossing to the last crossing of 0.59 mV, both interpolated, and reading
   the error against the deck's VREF at 0.9 ns instead of the block run's operating point
   moves event 87 by 0.3 ps.

   The model of commit c79d46c reads 0.7 % long at slow_hot (11.6 ps) and typical
   (8.8 ps). Replaying event 87 from the deck's own state at its clock edge, with parts of
   the model forced to the deck's waveforms, splits that into the state left by the 40
   events before it (-7.8 and -4.0 ps), the output gates (+8.9 and +8.0 ps), the VREF node
   (+8.4 and +3.1 ps) and the load with the deck's VREF (+2.0 and +1.6 ps). The state term
   shows in the steady shift, which the model reads 0.03 to 0.04 mV above the deck at
   every corner.

   Model bench, `make model CORNER=...` (run as `signoff sim signoff/jewref.toml model
   --corner ... --samples 0`) on commit c79d46c, extracted core:

   =======================================  ===============  ===============  ===============  ===============
   Figure                                   typical          slow_cold        slow_hot         fast_hot
   =======================================  ===============  ===============  ===============  ===============
   Worst event, model / deck (ns)           1.2236 / 1.2148  1.5810 / 1.5678  1.6118 / 1.6002  0.9953 / 0.9881
   settle_error_pct (%)                     0.73             0.84             0.73             0.72
   First rise, model / deck (ns)            1.1549 / 1.1554  1.4886 / 1.4887  1.5035 / 1.5082  0.9389 / 0.9391
   First fall, model / deck (ns)            1.0033 / 1.0034  1.2323 / 1.2388  1.3005 / 1.3060  0.8329 / 0.8312
   Steady shift, rise, model / deck (mV)    0.282 / 0.250    0.296 / 0.263    0.321 / 0.279    0.280 / 0.249
   Closing charge into each side (fC)       -89.2            -77.3            -78.1            -101.7
   SNDR loss (dB)                           0.178            0.171            0.174            0.188
   =======================================  ===============  ===============  ===============  ===============

   The two block runs take 30 to 37 s a corner, and the settle deck 195 to 212 s.

Model noise in the wrong load state
   The first block run took its noise spectrum with the switch closed and the precharge
   to 0.5 V still on, which put a DC path from VREF into the precharge source, and read
   139 uV at typical against the noise bench's 153.7 uV. With the precharge off, as the
   noise bench holds it, the block run's own total is 153.696 uV, equal to the bench's.

The planted fault for the model draws the NMOS gate filter capacitor at a tenth of its
area. At typical the model then read 3.60 ns against the settle deck's 3.95 ns, both far
over 2.0 ns, with 25.5 % of a VREF step on the NMOS gate against 5.1 % (design run on a
patched copy of the tree of commit 25969fa); the project row model_settle fails on it, and
the CI run of that commit caught it there at 3.597 ns. The model of commit c79d46c, on a
patched copy of that commit after `make layout`, reads 3.929 ns at typical, the whole
window since no event settles, against the deck's 3.950 ns, and the NMOS gate takes 25.3 %
of a VREF step at 3 GHz against 5.1 %. model_settle fails on it (`signoff sim
signoff/jewref.toml model --corner typical --samples 0`).

Benches
-------

Settling window clipped by the switch phase
   With the switch closed for only 2 ns, the last time outside 0.59 mV could never be
   later than the end of the phase, so an unsettled buffer read just under 2.0 ns. The
   measured events now keep the switch closed for 4 ns, and an event still outside the
   band when its window closes reports the whole window (3.95 ns), which fails the row.

An event that never settles voided the settle run (fixed)
   The settle bench searched each event's last crossing of 0.59 mV before it checked the
   error at the end of the window. An event that never came within the band has no
   crossing, the failed measure voided the run, and signoff took the planted GP-bias
   mirror fault as caught on a run that gave no value. The bench now reads the error at
   the end of the window first and searches the crossing only where the event settled.
   On the fault the six events now read 3.951 ns (settle_typical fails by its figure), and
   the steady shifts -8.32 and 9.48 mV (design run on a patched copy at typical).

PSRR transform inside ngspice
   The first psrr bench formed the step response and its transform in the ngspice
   control language. At typical and slow_cold it stopped with a DC gain of exactly zero,
   although the samples it had printed gave -86 dB. The deck now prints the samples as
   microvolts from 0.8 V, and benches/psrr_post.py, which has its own tests, forms the
   response and the rejection.

Operating point with EN low at ss, 0 C
   With EN low and both rails at their minimum (1.08 V and 3.0 V) at ss, 0 C, the
   operating point of the startup bench failed with every node at NaN, while EN high, or
   either rail at its typical value, converged. The startup deck set rshunt to 1 Tohm to
   converge. A 1 Tohm resistor to ground on one node at a time found the cause: the
   middle node of the GN-to-VR limiter (lm, between two hv diodes that are both off
   while GN is low) or VR alone makes the operating point converge, while the disabled
   amplifier's nodes do not. The pull-down section of jr_replica now holds lm and VR low
   while ENBH is high, and the bias-off section of jr_error_amp holds the tail, both
   folding nodes, the NMOS cascode gate and OUT low and the PMOS cascode gate, mirror
   gate and mirror drains at VDDH, so that every node of the disabled buffer is driven.
   The rshunt line is gone from benches/startup.sp, whose operating point now converges at
   all four corners. startup without the shunt: t_start_ns 333.4, 386.7, 415.0 and 285.6
   ns and t_power_up_ns 13330, 14983, 17051 and 12748 ns at typical, slow_cold, slow_hot
   and fast_hot (with the shunt and before the lockout: 331.6 and 385.5 ns, 13288 and
   14940 ns at typical and slow_cold).

CI over its CPU budget
   The first clean-clone run of .ci/run with the drawn core took 185.5 min of CPU, over
   the 180-minute budget. The psrr bench took about 18 min a corner (two switched runs of
   1.61 us at a 50 ps step limit, 529 and 543 s of analysis at slow_hot) and the settle
   bench about 4 min a run, with fourteen runs in the configuration and four more in
   core.toml. Two changes, each checked against the old bench on the extracted core:

   * Settle's step limit went from 10 to 20 ps. At typical, slow_hot and fast_hot the
     worst event reads 1.2148, 1.6002 and 0.9881 ns against 1.2177, 1.6022 and 0.9915 ns
     (2.0 to 3.4 ps shorter), the steady shifts agree to 0.1 uV, and the analysis takes
     163 to 170 s against 240 to 251 s. A 40 ps limit read 11.5 ps shorter at slow_hot
     and was not taken.
   * The psrr bench's switched record went from 400 to 200 samples (0.81 us), and the held
     run now starts at 406.98 ns, so that the two are still compared over the second half
     of the switched record. Cutting the 400-sample record of the same slow_hot run to 200
     samples and joining the same held tail moved the 1 MHz figure from 41.415 to
     41.394 dB, and DC and 10 kHz by +0.46 and +0.45 dB; those two stand over 20 dB above
     the binding 1 MHz figure. The new bench reads 41.42 dB at slow_hot, with its tail
     mismatch at -0.08 % (-10.2 % with the old record) and DC 1.04 dB under the .ac value.

   The clean-clone run of .ci/run on commit 76250d8, with both changes, still took
   184.3 min of CPU (from `time`) in 31 min of wall time: by the time stamps of its run
   folders, settle's fourteen runs took 56.7 min, psrr's four 52.2 min, trim 14.9,
   sequencing 13.8, startup 9.0 and dac 8.8. Run alone, settle at typical takes 203 s with
   the 20 ps limit and 287 s with 10 ps; under eight runs at once each run is about a fifth
   slower. The figure that .ci/run printed itself was zero: `times` in a pipeline reports
   a subshell with no children. It now writes to a file in the script's own shell.

   A third change halved the psrr record again, to 100 samples (0.41 us), with the held
   run from 206.98 ns. From the logs of the 200-sample runs at the four corners, cut to
   100 samples and joined to the same tail, the 1 MHz figure moves by -0.031 to +0.000 dB
   and DC by at most 0.22 dB. The join now carries the mean of the last two switched
   samples, which stands for their midpoint, on to the end of the record along the held
   run's slope; without that, a first-order test response read 0.011 dB off at DC with the
   shorter record. Run alone at slow_hot on the extracted core, the new bench takes 520 s
   (each switched run 242 s, since most of a run's cost is in its first few hundred
   nanoseconds) and reads 41.40 dB, with its tail mismatch at 1.5 %.

   The clean-clone run of .ci/run on commit 0455709 then took 151.8 min of CPU in 24.9 min
   of wall time on 8 cores, inside the 180-minute budget. A second clean-clone run, of
   commit eb470e9, which changes only documents, took 220.0 min in 35.9 min, and
   signoff/core.toml alone 313 s instead of 221 s. The same settle deck, run alone with
   ngspice, took 203 s before that run and 277 s after it, so the host itself ran about a
   third slower. The budget is met only on the faster host and stays in signoff/pending;
   settle, with 20 runs over both configurations, is the cost to cut next.

   The model bench runs the settle deck once more at each corner, and its planted fault
   runs the model bench at typical. A profile of the settle deck at typical
   (`rusage all` in a scratch copy) put 188 of its 216 s in loading the device models,
   over 30641 time points, so no single block of the deck dominates its cost. The
   clean-clone run of commit 25969fa, with the model, the controller's benches and flow
   and the two new faults, took 151.7 min of CPU in 27.5 min of wall time on 8 cores, so
   the budget is met on that run and has left signoff/pending. The flow bench took 79 s of
   CPU and the logic bench a few seconds. The clean-clone run of commit d1b0341, with the
   same benches and circuits, took 178.1 min of CPU in 28.0 min, so the budget held there
   by 1.9 min only, and signoff/core.toml took 238 s against 204 s: the host again
   decides a sixth of the total. The settle deck, run 24 times over both configurations,
   is still the cost to cut first if the budget is missed.

CI cut for the N-side
   The N-side needs room in the 180-minute budget, so CI was brought toward 120 minutes
   of CPU without dropping a corner, a mismatch sample or a measured event. A profile of
   the settle deck at slow_hot (`rusage all` in a scratch copy) put 177 of its 203 s in
   loading the devices over 29675 time points; loading the models, the netlist and the
   operating point take about 2 s. The extracted jr_core holds one device a finger (142
   thin-oxide devices against 28 in its schematic), so the transient's time points are
   the cost. Each change below was run against the old deck on the same circuit at
   slow_hot, extracted core (CPU seconds of one run):

   * settle: a breakpoint every 40 ps through each measured window and steps of up to
     100 ps elsewhere with trtol = 20, 106 s against 181 s, 14289 time points against
     27323. The worst event reads 1.5236 ns against 1.5199 ns, the steady shifts agree to
     0.2 uV. A 100 ps limit with no breakpoints read 91 ps short, so the windows keep
     their grid; a 20 ps grid read 0.3 ps from the 40 ps one.
   * psrr: 50 switched samples joined to the held run from 106.98 ns, 177 s against
     325 s. The 1 MHz figure reads 41.445 dB against 41.446 dB, 100 kHz 59.006 against
     59.043 dB, 10 kHz 64.611 against 64.761 dB and DC 64.742 against 64.897 dB; the tail
     mismatch, which compares the switched and held runs over the second half of the
     switched record, reads -107 % against 2 % of the DC response (6 uV), since the
     switched response is still moving at 107 to 207 ns. The 1 MHz figure binds, and the
     others stand 18 dB or more above it. Steps of up to 200 ps in the switched runs with
     a breakpoint at each sample read 0.06 dB lower at 1 MHz but 4 dB higher at DC, with
     a tail mismatch of -90 %, because the two runs no longer share their time points,
     and were not taken.
   * startup: steps of up to 5 ns after EN and 20 ns over the power-up, 35 s against
     109 s; t_start_ns 360.3 against 361.2 ns and t_power_up_ns 16952.6 against 16952 ns.
   * power: steps of up to 100 ps, 41 s against 82 s; 2.3167 mW against 2.3158 mW.
   * trim: VREF at code 128, then the 17 codes around the code that the 0.375 mV design
     step puts at 800 mV, in place of all 256 codes, and the drift run only at the
     corners, 31 s against 53 s at a corner and about 10 s on a mismatch sample, with the
     same code and figures. A first try swept every 17th code and took 48 s, since each
     jump of 17 codes needs gmin stepping. The window search needs a monotonic DAC, which
     the dac rows check at every corner and sample; a window that does not straddle
     800 mV fails the bench.
   * sequencing: the supply events stay on jr_analog and the VDD loss on jr_top has a
     bench of its own, both at steps of up to 10 ns (about 135 and 100 s); see Trim code
     lost with VDD.

   The dac bench's sweep takes about 47 Newton iterations a code; a larger itl2 or
   abstol did not shorten it, and a sweep in quarter codes with the bits ramped between
   codes took more iterations in all, so it stands.

   The clean-clone run of .ci/run on commit 8c2395b, with sequencing and vdd_loss still
   at 5 ns steps, took 121.7 min of CPU in 19.1 min of wall time, just over the 120-minute
   target; sequencing (15.7 min) and vdd_loss (13.2 min) then went to 10 ns steps. The
   clean-clone run on commit 1a24593 took 96.5 min of CPU in 15.4 min of wall time on
   8 cores, both configurations SIGNOFF PASS. Its CPU time by bench, from .ci/run's own
   sampling of /proc, is in the README; settle, 19 runs over both configurations and the
   GP-bias fault, is still the largest part at 32 min. A clean clone of commit 8090d35,
   which changes documents only, gave the same figures in 79.0 min of CPU and 12.8 min of
   wall time on the same host, a sixth less than the run before it: the host again moves
   the CPU time by that much.

Recorded runs
-------------

Direct 1 MHz sine on VDD
   `make psrr_sine` on the circuits of commit 38ddfab gave 46.26 dB at typical and
   42.04 dB at slow_hot. The psrr bench's step method gave 41.79 dB at slow_hot in the
   design run named in the README, 0.25 dB from the sine.

Mismatch, trim and DAC, 50 samples at typical
   `signoff sim signoff/jewref.toml trim dac --corner typical --schematic --samples 50
   --seed 7`, run on commit f1ecee9 (before the gate filters went to 4.5 pF, which are
   outside the DC paths of these figures): VREF before trim -13.9 to +12.9 mV as mean and
   3 sigma (sigma 4.47 mV), trim codes 104 to 156, VREF after trim -0.181 to +0.187 mV,
   drift 0.03 to 0.55 mV, smallest step 0.348 mV and largest 0.402 mV.

Mismatch, settle, 30 samples at slow_hot
   `signoff sim signoff/jewref.toml settle --corner slow_hot --schematic --samples 30
   --seed 7` (the settle part of `make mc_long`), commit 5f8cfb9: every sample settles,
   in 1.518 to 1.659 ns, mean 1.577 ns and sigma 0.031 ns, so mean plus 3 sigma is
   1.670 ns against the 2.0 ns row. The nominal schematic reads 1.576 ns there.

Trim range ends at slow_hot
   `signoff sim signoff/jewref.toml settle psrr --corner slow_hot --samples 0 --at
   code=0,255` on the extracted core, commit 5f8cfb9. Both benches read the code back
   from the DAC pins and print it (trim_code 0 and 255).

   =========================================  ==========  ==========  ==========
   Figure at slow_hot                          code 0      code 128    code 255
   =========================================  ==========  ==========  ==========
   VREF (mV)                                   848.1       800.2       752.8
   Worst settling event (ns)                   1.457       1.600       1.792
   PSRR, worst of DC to 1 MHz (dB)             41.11       41.42       41.69
   PSRR at DC (dB)                             86.0        64.5        57.4
   Steady shift, rise and fall (mV)            0.305,      0.279,      0.249,
                                               -0.186      -0.233      -0.280
   =========================================  ==========  ==========  ==========

   Settling and PSRR are met at both ends. At code 255 the rising events settle slowest
   (1.792 ns), although they start only 252 mV below VREF. The filtered NMOS gate sits
   60 mV lower there (1.241 V against 1.301 V at code 128, printed as gnf0) while the
   rising events still start from 0.5 V, so the output NMOS begins each rising event with
   60 mV less gate drive; the time has not been split further into its terms. The precharge levels
   of the MDAC load stay at 0.5 and 1.1 V, so away from code 128 the events start 252 and
   347 mV from VREF, outside the ±0.3 V of the start and steady-shift rows: at code 0 the
   rising events step 347 mV and their steady shift reads 0.305 mV, over the 0.3 mV of
   that row for a larger step than it holds. No trimmed die sits there: the 50-sample
   trim run needs codes 104 to 156.

   The review placed this run at slow_cold, so it was made there too (same command with
   --corner slow_cold, commit 5f8cfb9): settling 1.388 ns at code 0 and 1.835 ns at
   code 255, PSRR 44.36 and 44.51 dB, steady shifts 0.286 / -0.174 mV and
   0.237 / -0.263 mV. Code 255 at slow_cold, at 1.835 ns, is the slowest settling of
   the corners run there, 8 % inside the 2.0 ns row, and code 255 is 99 codes past the
   highest code that the 50-sample trim run needs.

Crossings
   `make crossings` on commit e00d55a, on the extracted core: every row of vti_loop, dac,
   loop, settle, mux and sequencing is met at all six crossings (doc/crossings.rst), the
   whole-circuit mux run at ss, 0 C, VDD 1.08 V and VDDH 3.6 V among them. The page says
   "with uncommitted changes": those were to README.md, doc/design_notes.rst and
   signoff/pending only. The first try stopped after its first crossing, since the
   table reader split the sequencing row's escaped pipes (\|V_GS\|) into cells, and the
   sequencing bench cannot run on the schematic, whose inner net names differ from the
   extraction's; the crossings now run on the extracted core.

Test controller
---------------

Trim code lost on a VDD loss (fixed)
   The code at the DAC did not survive a loss of VDD. TRIM_Q was the controller's register
   itself, loaded from the TRIM pins only on a rising TCLK edge with RST_N low, and its
   flip-flops are on VDD. After VDD was lost and restored, the DAC took whatever the
   flip-flops held (code 0 in a run of jr_ctrl alone) until the ADC reset the controller
   with TCLK running. Outside test mode TRIM_Q is now the TRIM pins through a multiplexer,
   whose select is TEST together with a copy of TEST sampled on TCLK, so no clock, reset
   or flip-flop stands between the stored code and the DAC. The register reloads from
   TRIM on every edge until that copy is high. On entry to test mode it already holds the
   pins' code, and the multiplexer switches between equal codes without a glitch. Reset
   and the STROBE synchroniser work as before. The netlist grew from 67 to 85 kit cells.

   The logic bench now checks TRIM_Q against TRIM with TCLK stopped, first with the
   register stepped away from the pins and then with every flip-flop set at random. The
   reset test sets every flip-flop unknown with TCLK stopped and no reset after it, and
   fails on any unknown output. In design runs of the change, `make logic` reported no
   failure in 4506 checks in each of Icarus and Verilator and 118 in the reset test, and
   `make flow` gave a worst setup slack of 47.58 ns (slow), a worst hold slack of
   0.211 ns (fast) and no routing violation. The planted fault that clears the STROBE
   synchroniser at reset gave 191 failures, against 903 before the change, since every
   entry to test mode now reloads the register and clears the false step sooner.

Production trim on jr_top
-------------------------

jr_top is jr_analog with the test controller, whose netlist (circuits/jr_ctrl.sp, 85 kit
cells) is written by `make jr_top` from the stock flow's synthesis. `make tester
MODE=trim` plays the production trim on it in one ngspice run at typical, with jr_core
from its extraction (benches/tester.sp). TCLK runs at 10 MHz throughout, and every pin is
driven through 1 kOhm with 1 ns edges, 25 ns after the rising TCLK edge. The die starts
held in reset with its stored code on the TRIM pins (128 before trim). The sequence is:

1. Reset is released with TEST high and TSEL_IN at 01, and VREF is read on ATEST by a
   10 Mohm meter with 20 pF on the pin.
2. The start code is the stored code plus the reading's distance from 800 mV divided by
   the largest DAC step of the specification (0.45 mV) when VREF is high, or by the
   smallest (0.30 mV) when it is low. Since the code only steps up and VREF falls as the
   code rises, this leaves VREF at or above 800 mV whenever every step is within limits.
   Reset loads the start code from the TRIM pins.
3. STROBE pulses for two cycles, one code at a time, until the reading falls below
   800 mV or the code reaches 255. The nearer of the last two codes is chosen.
4. Reset loads the chosen code and VREF is read again.
5. VR is read with TSEL_IN at 10, then the sense current with TSEL_IN at 11 and ATEST
   held at 0 V by a force channel through 100 ohm.

A reading is the mean over two TCLK cycles, repeated every microsecond until two readings
agree within 10 uV (10 nA for the current). A one-code step of the DAC takes about 5 us to
get there, and the carry from 127 to 128 about 9 us, with a first reading 0.6 mV under
its final value. The rule keeps that undershoot from ending the search early.

The runs below were made on an uncommitted tree on top of commit d589709, the first with
`make tester MODE=trim` and the other two with `signoff sim signoff/jewref.toml tester
--corner typical --samples 0 --at stored_code=124` (and 120). They are the same die with a
lower code stored, so the search starts further below its answer. The three ran side by
side on one host, and every one ended without a failure.

=============================================  ==========  ==========  ==========
Figure                                          stored 128  stored 124  stored 120
=============================================  ==========  ==========  ==========
VREF read at the stored code (mV)               800.093     801.59      803.09
Start code                                      128         127         126
Steps                                           1           2           3
Chosen code, read back from TRIM_Q              128         128         128
VREF error read on ATEST (mV)                   0.086       0.085       0.085
VREF error at the VREF pin (mV)                 0.122       0.122       0.122
VR read on ATEST (mV)                           798.42      798.42      798.42
Sense current into ATEST at 0 V (uA)            13.962      13.962      13.962
Simulated time (us)                             21.6        34.7        40.8
Wall time (min)                                 13.1        20.2        23.8
=============================================  ==========  ==========  ==========

The ATEST reading is 0.036 mV under VREF itself, the drop of the mux gate into the
meter. The run costs 22 s (alone) to 36 s (beside the other two) of CPU per simulated
microsecond, since the 67 cells switch on every TCLK edge, against under 1 s for the
schematic of jr_analog alone in a scratch run of code steps. An earlier version of the
deck, run alone, took 8.4 min for 22.6 us.

Three problems were met while the sequence was brought up.

Registers at random after the operating point
   With TCLK low the registers' slave latches hold, and the operating point left them at
   code 0 for the first 50 ns. VREF then took about 6 us to recover. The deck set the
   slave latch of each TRIM_Q register to the stored code (an .ic on net5 of
   sg13g2_dfrbpq_1). Since the controller passes TRIM through outside test mode (Test
   controller, Trim code lost on a VDD loss), the DAC takes the stored code from the
   operating point on, and the register has loaded the pins before the first TCLK edge
   in test mode. The .ic has been removed. A 1.2 us run of the start of the deck, on the
   schematic of jr_core with 128 and with 85 stored, kept every bit of the code at the
   DAC unchanged from the operating point through the entry to test mode. The table
   above is from the previous controller. `make tester MODE=trim` on commit 1a24593, with
   the new controller, the unit current at 100 uA and no .ic, chose code 128 from stored
   128 in one step, with VREF 0.033 mV from 800 mV on ATEST and 0.070 mV at the pin, VR
   798.37 mV and 15.75 uA of sense current, and no reading left unsettled, in 14.8 min
   for 22.6 us.

Latches flipped between clock edges
   A register's latch changed state with no clock edge where RST_N rose, once with time
   steps of up to 10 ns and once with 2 ns. ngspice sets no time points on the corners of
   a waveform that alter changes during the run, so the edge was stepped over. One run
   loaded code 58 in place of 126, and another stepped the code with STROBE low. Time
   points are now at most 2 ns apart, and a pulse source with corners on every drive edge
   puts time points there. In the runs of the table every reading matches its code, and
   the code read back from TRIM_Q is the chosen one.

A fixed start code
   The first cut started from code 88, 40 codes under 128, to cover the 3 sigma spread of
   VREF before trim. At about 5 us a step that is over 200 us of simulation, one to two
   hours at the cost above, so the start code is now taken from the reading at the stored
   code.

N-side buffer
-------------

The N-side drives VREFN = 0.2 V by the last section of the plan (N-side buffer), with
the fixes of its review. Its core (jr_core_n) is not drawn yet and is simulated from its
schematic; the figures below are from the schematic.

Coupling capacitor from VREFN to the sinks' gate (dropped)
   The plan couples VREFN into the sinks' filtered gate GSF through a capacitor, so that
   a sinking event lifts the sinks' gates and they sink far above their bias. A study
   deck of the N core alone with an ideal amplifier, at slow_hot (a scratch deck, not
   kept), showed the opposite. With 3 pF from VREFN to GSF, and the replica's sink on the
   same gate, the sinking events had not settled when their 3.95 ns windows closed and VRN
   moved 23 mV; with 0.34 pF the events after 40 sinking ones read 3.9 ns and VREFN's
   steady shifts +0.48 and +0.64 mV; with 0.94 pF +1.11 and +1.20 mV; with no capacitor
   every event settled within 2 ns. Cause: the capacitor's charge is restored only through
   the filter resistor, so under events of one sign the coupled steps pump GSF's mean by
   the coupling ratio times the mean of the step over a period, whatever the time
   constant, and every sink follows GSF. The sinks' bias alone, 1.0 to 1.4 mA over the
   corners, takes the 0.6 pC of a sinking event in about 0.5 ns, so the stage keeps the
   plan's open-loop units and mirrored sinks without the capacitor. The plan's fallback,
   the super source follower, was not needed and was not built.

Sinks' spread with a short bias diode
   The first sink bias diode was 2/0.5 um, a tenth of a 40/1 um sink. Over 20 mismatch
   samples at typical (loop bench, iq_spread_n) the standing current's sigma over mean
   read 5.4 %, against 3.33 %, because the diode's own mismatch moves every sink
   together. An 8/1 um diode, one finger of a sink at 5:1, read 2.07 %.

Error amplifier bias held at zero current (fixed)
   In jr_error_amp_n's first cut the PMOS bias diode's sink xb1 was cascoded by a device
   on vcn, and vcn is made from vbp's current. The operating point of jr_analog found
   the solution with the whole bias at zero current and GNN low. xb1 is now a plain
   2 um long sink with its drain on vbp, so no bias current waits on another.

Gate kick and steady shift of VREFN
   With the P-side's 4.5 pF follower gate filter and 20 uA of sink bias (100 uA a unit
   at typical), the settle bench at slow_hot on the schematic read 2.035 ns and a steady
   shift of -0.43 mV after 40 sourcing events, both over their rows: each sourcing event
   kicks GNNF down through the followers' gate-source capacitance, and the loop restores
   it only over the filter's time constant. 9 pF halves the kick: 2.003 ns and
   +0.02 / -0.09 mV, still 3 ps over. The slowest events were the sinking ones, whose
   end waits on the follower coming back from off: 24 uA of sink bias (120 uA a unit at typical) read
   1.798 ns and +0.017 / -0.081 mV, 22 uA 1.89 ns, and a 72 um follower at 20 uA 1.86 ns
   with a shift of -0.21 mV. 24 uA it is; the power bench then reads 5.44 mW for both
   sides at typical, against 5.5 mW.

Mux bench read the N-side on P-side states (bench, fixed)
   The mux bench set TSEL2 for the N-side's states and left it high for the P-side's
   reads that followed, so those read VREFN's nodes. TSEL2 is now set for every state.

Power-up of jr_vti with the N-side's mirrors
   The N-side adds four branches to jr_vti's mirror gate pg and a second DAC reference on
   its own 10 uA. On the extracted core at slow_hot, power-up from 0 V read 19.18 us
   against 17.0 us before, under the 20 us row. A scratch run with the supplies ramped
   showed pg slewing from 2.93 to 1.72 V over about 10 us, then the DAC reference node,
   which carries the gate area of every DAC cell, rising until about 14 us and jr_uvlo
   enabling at about 15 us. A start-up pull-down four times wider (4/2 um) did not move
   pg's slew, so it is left at 1/2 um; the slew is set elsewhere and was not split further.

CI over its CPU budget with both sides
   The clean-clone run of .ci/run on commit 9793b68, the first with both sides, ended
   SIGNOFF PASS for both configurations but took 251.8 min of CPU (user and system) in
   38.5 min of wall time on 8 cores, over the 180-minute budget and the 30 minutes. By
   bench, in CPU minutes: settle 53.9 (14 runs) and 19.7 in core.toml (4 runs), psrr 26.1,
   model 23.7, dac 22.1, sequencing 20.8, mux 15.2, loop 15.0 (24 runs), trim 12.4,
   vdd_loss 11.9, vti_loop 8.3 (24 runs), startup 5.2, and the faults 10.9. A profile of
   the settle deck at typical (`rusage all` in a scratch copy of the run) put 160 of its
   193 s of transient in loading the devices (627 MOS in jr_analog, 44012 iterations over
   14512 time points) and 26 s in factoring and solving. The cuts, each checked against
   the figures of that run:

   * The mux bench ran 31 operating points from scratch, each through gmin stepping, and
     at slow_cold one of them fell back to a transient operating point. Its states are
     now the points of two .dc sweeps, each starting from the last solution: 51 s a run
     at typical and fast_hot against 236 and 212 s. At those two corners every figure
     agrees with the old bench's to the digits printed, except the sense span at typical,
     3.0512 against 3.0522 % (VREFN 3.1222 against 3.1235 %).
   * The standing-current and mirror-margin rows, whose 20 mismatch samples each paid
     for the loop bench's four .ac sweeps or vti_loop's two, read the new bias bench,
     one operating point of the same blocks: about 6 s a run, with the same figures as
     loop and vti_loop at typical and slow_cold (iq 1167.5 and 952.29 uA, mirror margin
     148.54 and 115.90 mV).
   * signoff/core.toml and the model's reference settle the P-side alone
     (benches/settle_p.sp), which leaves out the N-side's DAC, amplifier and core: 132 s
     at typical against 187 s for the settle bench, with the P-side's figures within
     0.6 ps and 0.05 mV of the settle bench's (1.1591 against 1.1585 ns). Both decks
     include the same measurement of VREF's events (benches/settle_vref.inc).
   * KLU in place of Sparse 1.3: the settle deck at typical ran in 180 s against 200 s,
     with the same figures, and the sequencing deck in 208 s against 239 s. The psrr deck
     ran slower with KLU (its first switched run over 400 s against 159 s), and so did the
     loop deck (59 s against 36 s). In the clean-clone run of commit 196a67c, KLU's
     operating point failed at slow_cold in two decks, after gmin and source stepping: in
     the startup bench the transient fallback failed too and the run gave no figure, and
     in the model's copy of settle_p.sp, whose netlist comes in another order, the fallback
     left VREF at 130 mV, so the model's reference read 3.94 ns and model_agreement 61.7 %. Those decks, psrr, loop, and the noise deck and the model's
     block deck (KLU does not run .noise) keep Sparse 1.3 by an option of their own.
   * psrr's truncation error went from trtol = 20 to 50: at typical the 1 MHz figures
     read 45.486 and 47.994 dB against 45.486 and 47.995 dB, and DC moves by 0.10 dB,
     with 8885 time points in the first switched run against 10698 (121 s against 159 s);
     at slow_hot, in a run with KLU, 41.475 and 44.598 dB against 41.483 and 44.578 dB.

   Tried and not taken: a Gray-code order for the dac bench's sweep, so that one switch
   pair toggles a step, fell back to gmin stepping at 37 of 256 codes at slow_cold
   against 46, and 217 s against 303 s, but in the bench itself the sweep stopped at its
   third point at slow_cold ("timestep too small", node xdut.xdac.sum); itl2 = 200 made
   the slow_cold sweep slower (477 s). Cutting psrr's switched record from 50 to 25
   samples moved the 1 MHz figure up by as much as 0.16 dB at slow_hot (41.483 to
   41.644 dB), which would read the row better than the circuit, and was not taken.

   That run of commit 196a67c took 167.7 min of CPU in 25.4 min of wall time. Two other
   misses came out of it. The fault n_sink_mirror_ratio was not judged: its build, make
   layout in signoff's copy, stopped in the kit's PCell library, which writes each
   preprocessed module under a fixed name in TMPDIR (/tmp/bondpad_code_pre.py) and had
   it removed by another fault's build running at the same time. Each klayout run of the
   Makefile now has a TMPDIR of its own. And iq_spread read 3.54 % against 3.33 %: the bias
   bench draws the mismatch in another order than the loop bench, whose 20 samples met the
   row. Over 100 samples at typical (`signoff sim signoff/jewref.toml bias --samples 100
   --seed 7` on commit 196a67c) the P-side's standing current reads 3.31 %, and blocks of 20 of those
   samples 2.34 to 3.78 %, so the P-side sits at its row's limit and a 20-sample estimate
   falls either side of it. The row stays in signoff/pending. The N-side's reads 1.87 %
   over the same 100 samples.

   A first split of the P-side's spread: a scratch copy of commit f6dc9d6 whose bias bench
   also printed the threshold voltages of jr_replica's devices and of one output unit, run
   over 60 samples at typical on the schematic (`signoff sim signoff/jewref.toml bias
   --corner typical --schematic --samples 60 --seed 7`), read 2.86 % for sigma over mean.
   A linear fit of the standing current on those eight thresholds explains 82 % of its
   variance. The largest terms, each as one sigma of the device's threshold times the
   fitted slope: the GP branch's bias diode xqd (10/1 um on IREP) 2.21 % of the mean, the
   GP branch's NMOS xqn (12/0.2 um) 1.43 %, its sink xqs 0.63 %, its PMOS diode xqp
   0.51 %, one output PMOS 0.45 %, and under 0.1 % each for the replica pair itself. As on
   the N-side (Sinks' spread with a short bias diode), the short diode of the bias mirror
   sets most of the spread, and a larger xqd, xqs and xqn are the change to try; each of
   them is in jr_core's drawing, which would have to be redrawn and extracted again.

   On the mux and bias benches, each row was read once on a scratch copy broken on
   purpose: with 1 Gohm from ATEST to VDDH inside jr_test_mux, mux_leak and mux_leak_n
   read 3.305 nA against 1 nA at typical; with jr_vti's amplifier tail drawn 40 um wide in
   place of 8 um, vti_mirror_margin read -65.4 mV at slow_cold. The settle_p runs of
   core.toml at slow_hot and fast_hot were read as waveforms (settle_rise.dat and
   settle_fall.dat): each event falls off smoothly with no ringing, and stays within
   0.59 mV from 1.44 and 1.23 ns at slow_hot and from 0.89 and 0.79 ns at fast_hot.

   The clean-clone run of .ci/run on commit a24dbde, with every change above, took
   169.0 min of CPU (167.7 user, 1.3 system) in 25.5 min of wall time on 8 cores:
   signoff/core.toml SIGNOFF PASS in 157 s and signoff/jewref.toml SIGNOFF OPEN in
   1362 s, open only on iq_spread. By bench, in CPU minutes: settle 46.7 (14 runs) and
   8.4 in core.toml (4 runs), psrr 20.2, dac 16.7, model 15.0 and its fault 3.3,
   sequencing 14.3, trim 9.8, vdd_loss 8.1, bias 5.0 (44 runs), startup 4.5, the settle
   fault 3.2, loop 2.6, mux 2.4, power 1.3, vti_loop 1.1, the power fault 1.0, and under
   1 each for the rest. The budget is met with 11 min to spare on this host, which is
   less than the third by which the CPU time has moved between hosts before.
