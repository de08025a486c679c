Design review
=============

The plan was reviewed before design work began, and a second reading of the plan
against the specification followed. Each finding below is kept with its failing case,
its severity, the fix that was made (or the reason for none) and the run that covers it.
The status column gives the state of that run on the schematic at the time of the last
sign-off run recorded in the README.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - PSRR at 1 MHz falls below 40 dB at ss, 0 C, 1.08 V, because the output NMOS has
       0.28 V of V_DS and its DIBL limits the follower's own rejection to about 30 dB.
     - Serious
     - PMOS wells on their own sources, gate filter of 15 ns, loop gain near 19 dB at
       1 MHz. A .dc sweep showed that NMOS length alone cannot reach 40 dB (34 dB at
       L = 1 um), so the output stays at L = 0.2 um and the loop carries the rest.
     - psrr row at every corner and follower_rejection_db of the psrr bench. Met:
       41.4 dB at slow_hot on the extracted core, after V3.
   * - R2
     - The MDAC switch limits the rising event at the slow corner.
     - Serious
     - The fixed load uses a 160 um switch driven by sg13g2_inv_16, and 2.5 pF in all.
     - settle row, rising and falling events printed apart (t_rise_ns, t_fall_ns).
   * - R3
     - A clamp from GN to ground regulates wrongly or protects nothing, and GN floats
       while EN is low.
     - Serious
     - Two stacked hv NMOS diodes from GN to VR, EN buffered on VDD and shifted to VDDH
       by a shifter whose weak load keeps ENBH high without VDD, and default-on hv
       pull-downs on GN, GP, GNF, GPF and the GP-branch bias.
     - startup bench (power-up from discharged nodes), and the sequencing bench: both
       power-up orders, VDD lost and back, a sag at the lockout threshold and an EN
       pulse, with the peak V_GS and V_GD of every thin-oxide device (rows
       sequencing_oxide, sequencing_recovery, uvlo_fall and uvlo_rise). The review of the
       first circuit found the limiter ineffective (GN to 2.7 V and 1.9 to 2.1 V on the
       output NMOS as VDD fell); an under-voltage lockout (jr_uvlo) and a GN-to-VDD clamp
       were added (doc/design_notes.rst).
   * - R4
     - GP has no headroom at the slow corner.
     - Serious
     - PMOS wells on their sources, output PMOS of 30 um at L = 0.13 um, and a GP sink
       of W/L = 10 in weak inversion.
     - gp_mv of the loop bench (250 mV at slow_cold), settle row at slow_cold (1.38 ns).
   * - R5
     - DAC unit matching fails the mismatch rows one time in five.
     - Serious
     - Unit current of 0.5 uA on 80 um2 of gate ahead of one common 32:3 mirror.
     - dac_step_min_mismatch and dac_step_max_mismatch, 20 samples.
   * - R6
     - The DAC bias cannot restart within 1 us of EN.
     - Serious
     - jr_vti and the DAC run whenever VDDH is up. EN wakes only the amplifier, the GP
       branch and the replica and output currents.
     - startup row at code 128 and code 255.
   * - R7
     - The trim code had two sources and was lost at reset.
     - Serious
     - Rule for jr_ctrl: step only in test mode and saturate at 255. Loading the
       register at reset left the code to the register after a VDD loss (W2), so outside
       test mode the code is now the TRIM pins themselves.
     - logic bench (row logic_bench) and the sequencing bench on jr_top (W2).
   * - R8
     - The sense copy puts a thin-oxide drain on the test pin.
     - Serious
     - The sense drain is held near VDD by an hv cascode, and an hv PMOS mirror on VDDH
       sends the current to ATEST.
     - mux bench, ATEST forced to 0 V, VDDH - 0.5 V and VDDH in each state.
   * - R9
     - A transient PSRR bench cannot finish in CI.
     - Serious
     - Each DAC segment is one instance, and PSRR comes from a sampled step response:
       100 switched cycles joined to a 12 us run with the load held (400 cycles at
       first, cut for the CI budget; doc/design_notes.rst).
     - psrr row; .ci/run prints the CPU time of every bench.
   * - R10
     - The gate kick was budgeted on the wrong capacitance.
     - Minor
     - C_F = 2 pF behind 7.5 kOhm on each output gate. The kick and its residual at
       the end of the phase are printed.
     - settle bench, gate_kick_mv and gate_residual_mv.
   * - R11
     - VR on ATEST loads the loop.
     - Minor
     - About 20 kOhm of rppd ahead of the VR gate.
     - loop bench, phase_margin_pin_deg with TSEL = 10 and 20 pF on ATEST.
   * - R12
     - The trim range end was misjudged.
     - Minor
     - Saturation at 255 is a rule for jr_ctrl.
     - settle and psrr run once at codes 0 and 255 at slow_hot, the slowest of the four
       corners for settling (doc/design_notes.rst, trim range ends at slow_hot).
   * - R13
     - The noise target was set too low.
     - Minor
     - C_SET across R_SET.
     - noise row (stretch).
   * - R14
     - The level shifters are untested at the widest supply split.
     - Minor
     - None needed.
     - One mux run at VDD 1.08 V and VDDH 3.6 V at ss, 0 C, on the whole circuit at the
       crossings (doc/crossings.rst).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - S1
     - With the switch closed for only 2 ns, the search for the last time outside
       0.59 mV stops at the end of the window, so an unsettled buffer reads just under
       2.0 ns and passes.
     - Serious
     - Every measured event keeps the switch closed for 4 ns, and an event still
       outside the band when the window closes reports the whole window.
     - settle bench, tests/test_settle_clocks.py.
   * - S2
     - jr_vti is self-biased with no start-up circuit, and no bench starts it from zero.
     - Serious
     - A start-up branch in jr_vti that moves charge from the mirror gate into the
       bias node and switches itself off. The startup bench ramps both rails from 0 V
       with every node discharged and prints t_power_up_ns.
     - startup bench, row power_up of the project's own configuration.
   * - S3
     - Alternating load events hide the reference shift that a steady ADC input causes.
     - Serious
     - The settle bench runs 40 events from 0.5 V before one from 1.1 V, and the
       reverse, and the worst of them counts.
     - settle bench, t_rise_steady_ns and t_fall_steady_ns.
   * - S4
     - The PSRR bench counts load-induced drift as supply response.
     - Serious
     - The psrr bench runs the same deck without the step and subtracts its samples
       cycle by cycle.
     - psrr bench.
   * - S5
     - PSRR and the model comparison are required on the extracted core but planned on
       the schematic.
     - Serious
     - Rule for the drawn core: the settle, psrr and model benches of the jewref
       configuration use the extracted jr_core from the same build and fail if it is
       missing.
     - jr_core is listed with its layout in the jewref configuration, so every bench
       simulates its extraction; signoff/core.toml judges it on its own.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The settle bench's rising events started 176 mV from VREF at slow_cold, because the
       precharge gate could not pull 2 pF to 0.5 V.
     - Serious
     - Precharge by a boosted lv NMOS to 0.5 V and an lv PMOS to 1.1 V, each with an
       antiphase dummy. The sampling switch, its driver and the capacitor are unchanged.
       The bench prints every measured event's starting offset.
     - settle bench, rows settle_start_min and settle_start_max.
   * - V2
     - Slow and hot is the worst corner for settling.
     - Serious
     - The corner slow_hot is in the lock, so every row runs there.
     - All rows at slow_hot.
   * - V3
     - PSRR at 1 MHz is limited outside the replica loop.
     - Serious
     - Replica gates on GNF and GPF, R_F 2.5 kOhm, no compensation capacitor, an input
       pair six times wider at three times the current. The split by term is in
       doc/design_notes.rst and the attempts in doc/attempts.
     - psrr row, psrr_sine run.
   * - V4
     - VDD falling with VDDH up put 1.9 to 2.1 V on the output NMOS gate oxide.
     - Serious
     - Under-voltage lockout jr_uvlo (0.88 V falling, 0.98 V rising) and a GN-to-VDD hv
       diode clamp.
     - sequencing bench, rows sequencing_oxide, sequencing_recovery, uvlo_fall and
       uvlo_rise.
   * - V5
     - Extraction takes PSRR margin and carries no wiring resistance.
     - Moderate
     - GNF and GPF run between VSS shields. The layout script prints the lumped resistance
       of the VREF, VDDO and VSS straps, and jr_analog places them at the core's ports
       from circuits/jr_core_r.inc, which make layout checks against the drawing.
     - core.toml, and every bench through jr_analog.
   * - V6
     - The PSRR record truncated the DAC bias pole.
     - Moderate
     - The switched record is joined to a 12 us run with the load held, and the bench
       prints the .ac figures beside the step figures.
     - psrr bench.
   * - V7
     - Power depends on the trim code, and current was spent without need.
     - Moderate
     - The sense copy and its cascode bias are off unless TSEL = 11. The power bench runs
       at code 168, which covers a die at +3 sigma of the before-trim spread.
     - power row.
   * - V8
     - The sense copy's current lands on VREF but not on VR.
     - Minor
     - The sense copy is off outside TSEL = 11, which is not used in operation.
     - mux bench.
   * - V9
     - The quiescent-current spread is set by the small GP-branch devices.
     - Minor
     - The GP branch was four tenths of a unit (40 uA), which gave 2.8 % sigma over 20
       samples at typical; it is now half a unit at 42 uA (W4).
     - row iq_spread (loop bench, 20 samples).
   * - V10
     - With EN low at ss, 0 C the operating point needed a 1 Tohm shunt.
     - Minor
     - Pull devices on the limiter's middle node, VR and the amplifier's nodes while
       disabled. The startup deck has no shunt.
     - startup bench at every corner.
   * - V11
     - The loop's unity-gain frequency and phase margin are ill-conditioned.
     - Minor
     - The loop gain at 1 MHz is printed and was the figure designed by.
     - loop bench, loop_gain_1mhz_db.
   * - V12
     - After 40 events from the same side VREF sat near the edge of the settling band.
     - Serious
     - The gate filter capacitors are 4.5 pF, since the shift is the gate kick C_gs/C_F
       times VREF's average dip.
     - settle bench, rows steady_shift_rise and steady_shift_fall.

Review of the signed-off buffer
-------------------------------

The signed-off buffer was read again as a whole: every circuit, the benches, the
controller and the model. Each finding below has its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The sequencing recovery row could not fail. An event still outside 0.59 mV at the
       end of its window reported the window's length, every window was at most the
       row's 20 us, and the lone EN pulse was judged against 20 us.
     - Serious
     - Every supply event has a 20 us window, an event not recovered when its window
       closes reads 1 ms, a window that ends with another code on the DAC pins than the
       stored one counts as not recovered, and the EN pulse has its own row at 1 us.
     - rows sequencing_recovery and sequencing_en_pulse. A scratch copy with EN held low
       after the pulse read 1 ms on both at typical (doc/design_notes.rst, Recovery row
       that could not fail). The settle bench had the same kind of hole: an event that
       never settled voided the run instead of reading its window; it now reads 3.95 ns.
   * - W2
     - The trim code was lost when VDD was lost: jr_ctrl loaded TRIM_Q only on a TCLK
       edge under reset, so after VDD came back the DAC took whatever its flip-flops held.
     - Serious
     - Outside test mode TRIM_Q is the TRIM pins themselves; entering test mode loads the
       test register from TRIM.
     - logic bench (row logic_bench), and the vdd_loss bench (row vdd_loss_recovery), which
       drops VDD on jr_top with TCLK idle and RST_N high; with the old controller it read
       code 0 and 1 ms, and failed.
   * - W3
     - The model's load-side fits were taken with the switch open, and its turn-on charge
       was clipped at zero, so the model read 8 to 9 % short.
     - Serious
     - The load is fitted in the event's state (doc/design_notes.rst, Error-and-noise
       model).
     - row model_agreement at every corner, and the model's tests.
   * - W4
     - The output units carried 72 to 89 uA, not 100 uA, because the GP branch's ratio was
       set by the PMOS drain voltages, not by body effect.
     - Moderate
     - The GP branch is half a unit, finger for finger, at 42 uA, sized for the measured
       ratio of the two drain voltages.
     - unit_ua of the loop bench at every corner; settle at slow_hot reads 80 ps shorter
       on the same deck.
   * - W5
     - jr_vti's mirror devices sat 22 mV above V_dsat at slow_cold.
     - Moderate
     - The cascode bias diode is 0.5/8 um, which leaves every mirror device, and the
       amplifier's tail, at least 115 mV above V_dsat at every corner.
     - rows vti_mirror_margin at every corner and vti_mirror_margin_mismatch (mean less
       3 sigma of 20 samples at slow_cold).
   * - W6
     - Output noise read 151 to 158 uV against its 150 uV stretch limit.
     - Minor
     - C_SET is 10 pF, which halves the bandwidth of V_SET's noise; the split by source is
       in doc/design_notes.rst (Output noise).
     - noise row at every corner.
   * - W7
     - CI took 152 to 220 CPU-minutes of 180, with no room for the N-side.
     - Moderate
     - Settle solves its measured windows on a 40 ps breakpoint grid with steps of up to
       100 ps elsewhere, psrr keeps 50 switched samples, the trim search sweeps 17 codes,
       and the sequencing, startup and power benches take longer steps, each shown against
       the old deck at slow_hot (doc/design_notes.rst, CI cut for the N-side).
     - .ci/run prints its CPU time and that of each bench: 96.5 min on a clean clone of
       commit 1a24593.
   * - W8
     - The datasheet called slow_hot the worst settling case, claimed settling over the
       whole trim range, and left the N-side's switch unnamed.
     - Minor
     - Those sentences narrowed; the switch named.
     - Datasheet, Operating conditions and Trim.


Review of the N-side plan
-------------------------

The plan's N-side section was reviewed before design; each fix below is in the plan's
text, and each case has a run of its own. The N-side core is simulated from its
schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The P-side's trim DAC sinks through a cascoded NMOS that leaves saturation below
       V_SET = 0.6 V, so at V_SETN = 0.15 to 0.25 V its step gain would move.
     - Serious
     - jr_trim_dac_n, whose hv PMOS sum mirror (32:6, cascoded, each cascode in its own
       n-well) sources I_TRIMN into V_SETN; jr_vti's fixed I_SETN is 38 uA.
     - `make review` on commit a24dbde (benches/review_n1.sp, slow_cold): with V_SET swept
       from 0.15 to 0.85 V, the P-side's DAC at 0.2 V gives 5.3 % (code 128) and 6.3 %
       (code 255) less current than at 0.8 V, its output cascode 0.22 and 0.30 V below
       V_dsat; the N-side's DAC changes by under 0.001 % over the sweep, its output
       cascode 1.45 and 1.22 V above V_dsat at 0.2 V and its copy device 0.89 and 0.98 V.
       Rows dac_step_min_n and dac_step_max_n at every corner and over 20 samples: 0.372
       to 0.375 mV at the four corners and 0.342 to 0.397 mV over 20 samples at typical,
       monotonic everywhere (the clean-clone CI run of commit a24dbde).
   * - N2
     - Ten local loops in parallel (a super source follower a unit) drive VREFN against
       each other: a 3 sigma offset pushes 0.1 to 0.7 mA through the neighbours.
     - Serious
     - Open-loop units of an NMOS follower and a mirrored NMOS sink on shared filtered
       gates, as on the P-side.
     - `make review` on commit a24dbde (benches/review_n2.sp, typical): 5 mV in series
       with unit 0's follower gate gives it 120.9 uA against 109.1 uA in each of the other
       nine (10.8 % more), every sink 110.3 uA, 1102.6 uA in all. Row iq_spread_n, sigma
       over mean of the standing current over 20 samples at typical: 1.54 % over 20
       samples against 3.33 % (the clean-clone CI run of commit a24dbde), and 1.87 % over
       100 samples (`signoff sim signoff/jewref.toml bias --samples 100 --seed 7` on commit
       196a67c, whose bias bench and circuits are those of a24dbde).
   * - N3
     - A drain node that drives a PMOS pull-up and an NMOS pull-down sets the standing
       current by VDD less two thresholds: 0.3 mA at ss, 0 C to 2.7 mA at ff, 85 C.
     - Serious
     - The sink is a 5:1 mirror of a bias diode on IREPN (24 uA from jr_vti), so the
       standing current follows jr_vti's current, not VDD.
     - loop bench, iq_n_ua and unit_n_ua at every corner: 1073 uA at slow_cold and 1373 uA
       at fast_hot from VDD (replica and ten units), 97.6 and 124.8 uA a unit, 1212 and
       1086 uA at typical and slow_hot (the clean-clone CI run of commit a24dbde), a
       change of 28 % from ss, 0 C to ff, 85 C against the plan's 0.3 to 2.7 mA.
   * - N4
     - A super source follower unit rings with the load (zeta about 0.17 with the
       switch open).
     - Serious
     - Open-loop followers with no local loop. The plan's capacitive coupling of VREFN
       into the sinks' gate was dropped, since its average shifted VREFN under one-sided
       events (doc/design_notes.rst, N-side buffer).
     - loop bench at fast_hot, .ac of VREFN's impedance with the switch open, curve in
       loop_zout_n.dat (the clean-clone CI run of commit a24dbde): 38.2 ohm at 1 kHz,
       rising to 39.3 ohm near 100 kHz (0.24 dB, printed as zout_n_peaking_db), then
       falling with no peak to 36.9 ohm at 1 GHz and 13.1 ohm at 10 GHz; at the other
       corners it rises 0.15 to 0.20 dB. There is no resonance, but the impedance does rise
       above its 1 kHz value, so the review's "no peaking" is not met to the letter; it
       stands in signoff/pending as review_n4, and the cause of the rise has not been
       split out.
   * - N5
     - The N-side doubles the cost of CI.
     - Moderate
     - Both loads on one clock in one deck for settle, psrr, startup, sequencing and
       power; the block benches run both sides' blocks in one netlist (dac, trim, loop,
       mux, vti_loop, bias, noise share their runs), and the cuts of doc/design_notes.rst
       (CI over its CPU budget with both sides).
     - .ci/run prints CI's CPU time, and each bench's: in the clean-clone CI run of commit
       a24dbde, 169.0 min of CPU in 25.5 min of wall time on 8 cores; settle 46.7 min (14
       runs of both sides in one deck), psrr 20.2, dac 16.7, model 15.0, sequencing 14.3,
       trim 9.8, settle in core.toml 8.4 (the P-side alone), vdd_loss 8.1, bias 5.0,
       startup 4.5, the faults 7.7, and under 3 each for the rest. The first run with both
       sides, before the cuts in doc/design_notes.rst (CI over its CPU budget with both
       sides), took 251.8 min.
