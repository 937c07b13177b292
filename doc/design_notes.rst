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

In some mismatch samples at ss_cold, the operating point for AC and noise did not converge, although the calibration transient had run. Two causes were found by removing blocks one at a time. The disabled comparator's tail node floated, and so did the C_M plates once the search had ended and every switch around them was open. The comparator now clamps its tail to VSS while disabled, and gc_calsw keeps the preset switches closed during SWAP so the plates stay on the target taps. Clamps on a disabled core's tail and cell nodes were tried too, and made the typical corner fail instead, so they were left out. The calibration transient itself could not find its starting point at ss, -40 C, with every block disabled, so it now starts from rest (uic), as the circuit does at power-up. A supply ramp with Gear integration was tried first; it got two mismatch samples through, but made each run about twice as slow and stopped at the VREF node during the ramp at ss_cold and ff_cold, so it was taken out. Newton's path through this circuit stays sensitive to small changes. In one sign-off run most mismatch samples still stopped at the operating point of their forced-code AC run.

Fault patch out of date
-----------------------

Adding sizing comments to gc_cmfb changed the lines that the CMFB polarity fault patches, so the patch no longer applied and the CI's fault check failed. The patch is regenerated from the present gc_cmfb; a change to a cell that a fault patches now needs its patch checked with the cell.

Transient operating point with too long a step
-----------------------------------------------

The logs of those samples showed Newton, gmin stepping and source stepping failing one after the other, and then ngspice's transient operating point stopping on too small a step. Its default step is 100 ns over 10 us. In one sample the same operating point converged in a session that had not run the calibration transient first, and after a 2 us transient followed by the AC analysis alone, but failed after the same 2 us transient followed by the deck's whole control block, so the failure depends on the session's history and not on the circuit alone; its cause inside ngspice was not found. The lpf deck now sets the transient operating point to 10 ns steps over 20 us (``optran 1 1 1 10n 20u 0``), which is longer than the bias start-up. Newton is still tried first; at the typical corner it converges and the figures did not move, and in a run that forced the transient operating point there the f3dB agreed to six digits. With it, 37 of 40 mismatch samples of the previous core ran every analysis (``signoff sim`` of lpf with ten samples at each corner), and 8 of 10 typical samples of the present core. The runs that still stop end in ngspice's transient operating point on too small a step, after Newton's iterates had turned to NaN; forcing the transient operating point from the start (``optran 0 0 0``) and Gear integration for it were tried on two such samples, and each still stopped at one of the frozen-code runs. On the same two samples, with the operating points alone, a 10 or 100 GOhm shunt, more gmin and source steps, and other pivot tolerances each left at least one sample stopping at -40 C and 3.6 V; the KLU solver got one of them through but has no .noise. The cause was then found in the bench, as the next note describes.

Operating points of the forced-code runs, found
-----------------------------------------------

After gc_ready and the 20 ns VDDA ramp were added, every one of the ten typical samples stopped at an operating point of a forced-code run (``signoff sim`` of lpf with ten samples at tt, schematic). The kit's warnings that Newton's iterates drove the divider's rppd units beyond their vmax pointed at the divider first, so it was rebuilt from 18 instances instead of 96, with the two spans that set the ratio kept as equal units and each outer span as one long device. The ratio stayed exactly 8 at every resistor corner, but the runs failed as before, so the divider was put back.

An operating point of one failing sample run on its own then showed two causes in the lpf deck. While the found state is forced, the logic under d_cosim still read RDY, EN, CMP and CLK through its bridges, and between Newton's iterations it switched, until ngspice gave up with "too many analog/event-driven solution alternations" at the RDY bridge. And the transient operating point, ngspice's last resort, takes each source's waveform at t = 0, where the power-up ramp of VDDA sits at 0 V, so it found the circuit off (0.14 uA from VDDA) or stopped on too small a step. The deck now raises the thresholds of the logic's input bridges above VDDD while the state is forced, so that the logic reads every input low (resistors that pulled the inputs low instead stopped the run with VREF late at 3.74 us, on too small a step), and it gives VDDA and VREF as steady sources with their power-up waveforms in series, zero while the state is forced, so every operating point sees the supplies that ``alter`` sets. Sample 2, which had stopped, then ran every analysis, and the typical corner read 1.99568 MHz as before. The 1 TOhm shunt stays: without it, the nominal typical run failed two of its operating points before the transient operating point got through.

Cutoff spread over mismatch
---------------------------

With every mismatch sample measured, the calibrated f3dB spread 1.33% sigma/mean over the ten typical samples (``signoff sim`` of lpf with ten samples, schematic) against 1.2%. The calibration sets core M's gm against C_M, and core M then becomes gm_B, but gm_C is a separate core whose own mismatch enters f0 at half weight; the plan's budget lists only gm_C's two output-leg sets. Mismatch switched on one group of gc_ota's devices at a time (ota bench, tt, eight seeds, ``mm_ok`` of the kit's devices) showed that the squarers (3.4% of gm, schematic throughout this note) and the fold sinks (3.0%) dominate, then the tail and fold feeds (1.1%); the pair, the I_X mirror and the output legs stay below 0.5%. The fold and tail errors land on I_X about three times over, because the fold sinks carry the pair's 32 uA against 1.5 I_X. Three attempts, each as gm sigma of one core over 16 seeds with gc_bias held without mismatch (it is common to every core):

1. Fold sinks, tail and fold feed 6 um long at the same overdrive: 4.1% to 3.1%, gm phase at ss_hot 1.87 to 1.92 degrees. Kept.
2. Squarers 2.25 um long as well, at the same width ratio: 2.4%, phase 2.24 degrees, but gm then fell 7.6% from -40 to 125 C, and the frozen-code rows read 1.88 MHz (ff_cold) and 2.23 MHz (ss_hot). The body-effect compensation of device b depends on its length.
3. Attempt 2 with device b narrowed to 1.1 um to restore the temperature slope, and IREF lowered to re-centre the codes: the slope came back (cold over hot 1.006), but the core's HD3 rose to 3.1% at tt and 5.5% at ss_cold and its phase to 2.63 degrees at ss_hot. Rejected.

In the filter, attempt 1 did not show: eight typical samples that ran gave 1.50% (the earlier core 1.33% over ten), and the worst sample stayed at 1.965 MHz. Mismatch switched off one block at a time in that sample (lpf bench, tt) brought it back to 2.034 MHz only for gc_ota, so the rest is the squarers', which attempt 2 showed cannot be lengthened without losing the temperature compensation. The row stays unmet and listed.

THD over mismatch
-----------------

The mismatch samples also showed THD far above the nominal corners: -30.8 to -45.5 dB over eight typical samples, against -49.8 dB without mismatch, mostly second harmonic (2.6% in the worst sample, with a 26 mV output offset). The specification's THD row holds the corners without mismatch, so the configuration now has its own row, thd_mismatch, over the ten typical samples. In the worst sample, switching mismatch off in gc_ota alone gave -49.6 dB, in gc_idac alone -48.4 dB, in gc_divider alone -44.4 dB and in gc_bias alone -36.8 dB; the other blocks left it near -31 dB. The mechanism was then measured on one core without mismatch (ota bench, tt, schematic): a DC input offset of 10, 20 and 40 mV under the 150 mV tone gives 0.52, 1.05 and 2.10% HD2, which is the core's third-order term (1.3% HD3) acting on the offset. The samples with the worst THD had 26 to 39 mV of differential offset at the output, which gm_C sees at its input. The output offset current of a core is 0.56 uA rms over 16 seeds, mostly from the squarers (0.73 uA rms with mismatch on them alone over eight seeds, against about 0.2 uA from each leg group), so the lever is again the squarers' length, which attempt 2 above showed to break the temperature compensation, or a lower third-order term in the core. The row is listed as unmet.

Supply step at the start of the calibration transient
------------------------------------------------------

Once gc_ready was in the circuit, the lpf deck's VDDA still stepped to its full value at t = 0 under ``uic``, and 9 of 11 runs (``signoff sim`` of lpf at tt with ten samples, schematic) stopped at 0.16 ps with "timestep too small" at gc_ready's switched supply node. A 20 fF capacitor on that node got most samples through but stopped sample 8. The benches now raise VDDA over 20 ns, as a real supply does, and every sample ran; nothing in the circuit was changed for it.

vlnggen output name
-------------------

ngspice's vlnggen takes the name of its library from a ``.v`` argument only, so the SystemVerilog sources gave a library named ``.so``. The Makefile renames it to ``gc_cal_cosim.so``.
