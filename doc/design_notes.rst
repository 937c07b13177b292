Design notes
============

Each entry is a design failure met while building the circuit and its benches, with its cause and the fix that was taken. Figures name the run that showed them. Every run here is of the schematic.

Operating point of the whole circuit
------------------------------------

The first AC and noise runs of the whole circuit stopped at the operating point: gmin stepping, source stepping and the transient operating point all failed, with a singular matrix reported at internal nodes of the divider's rppd units. The divider alone converges. The fix is a 1 TOhm shunt on every node (``rshunt=1e12`` in the configuration's ngspice options), which leaves 1 pA at 1 V and changes no figure.

Code read back in the control block
-----------------------------------

The lpf deck first compared the code lines with ``>``, which ngspice's control language takes as an output redirect, so the deck stopped. The comparisons now use ``gt``.

AC taken about the calibration input
------------------------------------

The first lpf runs took AC and noise about the transient's initial state, a 100 mV differential DC input. The input pair's gm falls with that offset, and f3dB read about 3% low against the tuning bench at the same code (2.07 against 2.13 MHz, tt). The deck now sets the input's DC to zero whenever it forces the found code.

Common-mode loop gain with the loop reversed
--------------------------------------------

With the CMFB's sense pairs reversed, the cmfb bench's operating point settled at a rail, where the loop gain was below one at every frequency and no phase margin could be measured. Each node's operating point is now held at 0.9 V through a large inductor, so the loop gain is taken at the point the loop regulates, whatever its sign. The reversed loop then reads about -107 degrees (tt), and the design reads 74 degrees.

DAC settling after a code step
------------------------------

Cutting the switched units of gc_idac off made a code step from 0 to 63 overshoot by 34% and settle in 2 us, which is longer than the 0.75 us preset of one trial. The switched units are now steered into a dump cascode on VDDA instead, and the output settles to 0.1% in 0.35 us (idac bench, tt).

Squarer body effect
-------------------

The squarer device whose source sits at the gain-cell input has its bulk at VSS, so its threshold rises with that node, and in the first cut gm followed 8.97 uS/uA x (I_X - 2.0 uA) at tt instead of K_T x I_X (ota bench). gm was still linear in I_X, but one code step was about 1.9% of gm. The offset also moved with temperature, which is the drift below.

Output noise
------------

The first cut gave 431 uVrms from 1 kHz to 10 MHz at tt (lpf bench, schematic) against 300. About 75% of it came from the squarer devices and the I1/I2 PMOS diodes, whose noise reached the outputs multiplied by the mirror gain n = 2, and the flicker noise of those small devices dominated below 200 kHz. Three attempts were recorded, each measured at code 27, tt, with a whole-filter .noise deck:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Noise (uVrms)
     - gm phase at ss_hot (deg)
     - gm r_out at ss_hot
   * - 1
     - n = 1, input pair, tail and fold sinks doubled
     - 243
     - 1.66
     - 1458
   * - 2
     - as 1, with the I_X mirror at 1:1.5 and I_Y at 9 uA, because attempt 1 left THD at ss_cold within 2 dB of the limit
     - 286
     - 1.59
     - 1015
   * - 3
     - as 2, with larger PMOS mirrors (4.2u/1.1u) and longer NMOS cascodes
     - 275
     - 1.81
     - 1300

Attempt 3 was kept, and the lpf bench then read 277.6 uVrms at tt.

Cutoff drift with the code frozen
---------------------------------

With the code frozen at 24, f3dB read 2.136 MHz at -40 C, 2.016 MHz at 27 C and 1.825 MHz at 125 C (tt, 3.3 V, tuning deck), so a part calibrated cold and warmed up ended about 14% low. The reference behaved as planned (gm_in x R within 0.8% over temperature, I_X/I_Y constant). The loss was in the squarer, whose small-signal gain fell by 11% from -40 to 125 C because the body-effect offset of the device on the cell node grows with temperature. Three attempts were recorded, each as the peak-to-peak spread of gm at one frozen code over -40, 27 and 125 C and 3.0 and 3.6 V:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss
     - ff
   * - 1
     - squarer device on the cell node at 2/3 the width of its diode, which cancels most of the offset
     - 8.5%
     - 7.6%
     - 9.6%
   * - 2
     - as 1, with a long-channel reference and a cascode on the squarer copy device
     - 3.0%
     - 3.1%
     - 3.0%
   * - 3
     - as 2, with I_Y and the squarer scaled by 1.3 for distortion and the tail mirrors kept shorter than their diode, so gm_in rises with VDDA as the squarer gain falls
     - 2.2%
     - 2.3%
     - 2.7%

Attempt 3 was kept. THD at tt fell from -58 to -50 dB with it, because the compensated squarer is less linear.

C_M trimmed the wrong way
-------------------------

With the plan's 13.3 pF a side, the calibrated f3dB came out 2.10 to 2.16 MHz over the corners (lpf bench). The first trim enlarged C_M by 6.5% on the idea that the master needed more capacitance, and f3dB rose to 2.27 to 2.31 MHz, because a larger C_M asks for a larger gm. C_M is now 12.3 pF a side, 8% below the plan.

Operating point of the forced AC runs
-------------------------------------

In some mismatch samples at ss_cold, the operating point for AC and noise did not converge, although the calibration transient had run. Two causes were found by removing blocks one at a time. The disabled comparator's tail node floated, and so did the C_M plates once the search had ended and every switch around them was open. The comparator now clamps its tail to VSS while disabled, and gc_calsw keeps the preset switches closed during SWAP so the plates stay on the target taps. Clamps on a disabled core's tail and cell nodes were tried too, and made the typical corner fail instead, so they were left out. The calibration transient itself could not find its starting point at ss, -40 C, with every block disabled, so it now starts from rest (uic), as the circuit does at power-up. A supply ramp with Gear integration was tried first; it got two mismatch samples through, but made each run about twice as slow and stopped at the VREF node during the ramp at ss_cold and ff_cold, so it was taken out. Newton's path through this circuit stays sensitive to small changes. In the last sign-off run most mismatch samples still stopped at the operating point of their forced-code AC run, which is listed as open.

vlnggen output name
-------------------

ngspice's vlnggen takes the name of its library from a ``.v`` argument only, so the SystemVerilog sources gave a library named ``.so``. The Makefile renames it to ``gc_cal_cosim.so``.
