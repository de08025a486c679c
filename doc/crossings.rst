Crossings
=========

Each block's shortest bench was run once, on the extracted core and with no mismatch samples, at
the crossings of the specification's supply, temperature and process ranges. The table
was written by benches/crossings.py on commit e00d55a with uncommitted changes from the runs of

   ``signoff sim benches/crossings.toml vti_loop dac loop settle mux sequencing --corner NAME --samples 0``

for each crossing below (``make crossings``). The corners are defined in benches/crossings.toml.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process, temperature, supplies
   * - slow_hot
     - ss, 85 C, VDD 1.08 V, VDDH 3.0 V, wcs passives
   * - ff_cold
     - ff, 0 C, VDD 1.32 V, VDDH 3.6 V, bcs passives
   * - ff_hot_low
     - ff, 85 C, VDD 1.08 V, VDDH 3.0 V, bcs passives
   * - ss_cold_split
     - ss, 0 C, VDD 1.08 V, VDDH 3.6 V, wcs passives
   * - ss_bcs
     - ss MOS, bcs passives, 85 C, VDD 1.08 V, VDDH 3.0 V
   * - ff_wcs
     - ff MOS, wcs passives, 0 C, VDD 1.32 V, VDDH 3.6 V

.. list-table:: Rows at each crossing
   :header-rows: 1

   * - Row
     - Limit
     - slow_hot
     - ff_cold
     - ff_hot_low
     - ss_cold_split
     - ss_bcs
     - ff_wcs
   * - Settling from +-0.3 V into 2 pF to 0.59 mV, typical
     - at most 2 ns
     - 1.6002 (met)
     - 0.9305 (met)
     - 0.938 (met)
     - 1.5677 (met)
     - 1.2784 (met)
     - 1.1628 (met)
   * - Settling from +-0.3 V into 2 pF to 0.59 mV, extracted core
     - at most 2 ns
     - 1.6002 (met)
     - 0.9305 (met)
     - 0.938 (met)
     - 1.5677 (met)
     - 1.2784 (met)
     - 1.1628 (met)
   * - Replica-loop phase margin, broken at the error amplifier input
     - at least 60 deg
     - 74.745 (met)
     - 71.974 (met)
     - 72.27 (met)
     - 74.76 (met)
     - 72.383 (met)
     - 74.455 (met)
   * - V-to-I converter loop phase margin
     - at least 60 deg
     - 77.114 (met)
     - 75.8 (met)
     - 77.713 (met)
     - 75.066 (met)
     - 77.973 (met)
     - 74.737 (met)
   * - Smallest trim step (monotonic)
     - at least 0.3 mV
     - 0.37301 (met)
     - 0.37481 (met)
     - 0.37353 (met)
     - 0.37388 (met)
     - 0.37254 (met)
     - 0.37509 (met)
   * - Largest trim step
     - at most 0.45 mV
     - 0.37532 (met)
     - 0.37757 (met)
     - 0.37617 (met)
     - 0.37627 (met)
     - 0.37496 (met)
     - 0.37796 (met)
   * - Smallest starting offset of a measured settle event from VREF, before the switch closes
     - at least 297 mV
     - 299.48 (met)
     - 299.98 (met)
     - 300.08 (met)
     - 299.48 (met)
     - 299.61 (met)
     - 299.9 (met)
   * - Largest starting offset of a measured settle event from VREF, before the switch closes
     - at most 303 mV
     - 299.55 (met)
     - 300.48 (met)
     - 301.29 (met)
     - 299.6 (met)
     - 299.79 (met)
     - 300.37 (met)
   * - Capacitor error against VREF at the end of the window, 40th rising event in a row
     - at least -0.3, at most 0.3 mV
     - 0.2785 (met)
     - 0.2297 (met)
     - 0.2341 (met)
     - 0.2635 (met)
     - 0.2595 (met)
     - 0.2449 (met)
   * - Capacitor error against VREF at the end of the window, 40th falling event in a row
     - at least -0.3, at most 0.3 mV
     - -0.2325 (met)
     - -0.1594 (met)
     - -0.1884 (met)
     - -0.2182 (met)
     - -0.2019 (met)
     - -0.1882 (met)
   * - Peak |V_GS| and |V_GD| of every thin-oxide device of jr_analog through both power-up orders, VDD lost and back, a sag held at the lockout threshold and a 200 ns EN pulse
     - at most 1.65 V
     - 1.0848 (met)
     - 1.3289 (met)
     - 1.085 (met)
     - 1.0893 (met)
     - 1.0854 (met)
     - 1.3294 (met)
   * - VREF within 0.59 mV after the last edge of each sequencing event that ends enabled. The ADC cannot convert until both rails are back in range, and its sequencer already waits for the 20 us of the power_up row after a power-up; a supply event that trips the lockout is a partial power-up and gets the same wait. A lone EN pulse is held to the 1 us of the startup row
     - at most 20000 ns
     - 15747 (met)
     - 9820.1 (met)
     - 12828 (met)
     - 11997 (met)
     - 14310 (met)
     - 10951 (met)
   * - Lockout falling threshold, above the 0.78 to 0.81 V of VDD at which the buffer without lockout and clamp first passed 1.65 V on a thin oxide
     - at least 0.85 V
     - 0.88052 (met)
     - 0.8815 (met)
     - 0.8814 (met)
     - 0.88069 (met)
     - 0.88145 (met)
     - 0.88053 (met)
   * - Lockout rising threshold, at least 50 mV under the lowest operating VDD of 1.08 V
     - at most 1.03 V
     - 0.97529 (met)
     - 0.97447 (met)
     - 0.97343 (met)
     - 0.97639 (met)
     - 0.97244 (met)
     - 0.97666 (met)
   * - ATEST current against 1/64 of the output NMOS current, ATEST at 0 V
     - at least -5, at most 5 %
     - 0.44401 (met)
     - 2.2437 (met)
     - 0.49582 (met)
     - 2.1735 (met)
     - 0.3014 (met)
     - 2.456 (met)
   * - Change of the ATEST sense current from 0 V to VDDH - 0.5 V
     - at most 5 %
     - 2.8532 (met)
     - 3.2475 (met)
     - 3.2326 (met)
     - 3.194 (met)
     - 3.0863 (met)
     - 3.1951 (met)
   * - VREF read on ATEST by a 10 Mohm meter
     - at least -0.1, at most 0.1 mV
     - -0.055984 (met)
     - -0.027894 (met)
     - -0.047258 (met)
     - -0.032108 (met)
     - -0.055986 (met)
     - -0.027893 (met)
   * - ATEST leakage with TSEL 00, forced to 0 V and VDDH
     - at most 1 nA
     - 0.018519 (met)
     - 0.043814 (met)
     - 0.19529 (met)
     - 0.0036594 (met)
     - 0.018519 (met)
     - 0.043814 (met)
