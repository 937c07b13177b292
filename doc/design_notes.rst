Design notes
============

Each entry is a design failure met while building the circuit and its benches, with its cause and the fix that was taken. Figures name the run that showed them. Every run here is of the schematic unless it names the extracted core.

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

After gc_ready and the 20 ns VDDA ramp were added, mismatch samples still stopped at an operating point of a forced-code run. The kit's warnings that Newton's iterates drove the divider's rppd units beyond their vmax pointed at the divider first, so it was rebuilt from 18 instances instead of 96, with the two spans that set the ratio kept as equal units and each outer span as one long device. The ratio stayed exactly 8 at every resistor corner, but every one of the ten typical samples then stopped at one of its operating points (``signoff sim`` of lpf with ten samples at tt, schematic), so the divider was put back.

An operating point of one failing sample run on its own then showed two causes in the lpf deck. While the found state is forced, the logic under d_cosim still read RDY, EN, CMP and CLK through its bridges, and between Newton's iterations it switched, until ngspice gave up with "too many analog/event-driven solution alternations" at the RDY bridge. And the transient operating point, ngspice's last resort, takes each source's waveform at t = 0, where the power-up ramp of VDDA sits at 0 V, so it found the circuit off (0.14 uA from VDDA) or stopped on too small a step. The deck now raises the thresholds of the logic's input bridges above VDDD while the state is forced, so that the logic reads every input low (resistors that pulled the inputs low instead stopped the run with VREF late at 3.74 us, on too small a step), and it gives VDDA and VREF as steady sources with their power-up waveforms in series, zero while the state is forced, so every operating point sees the supplies that ``alter`` sets. Sample 2, which had stopped, then ran every analysis, and the typical corner read 1.99568 MHz as before. The 1 TOhm shunt stays: without it, the nominal typical run failed two of its operating points before the transient operating point got through. In the sign-off run that followed (``signoff run signoff/lpf.toml``), typical sample 8 still failed the operating point of its frozen-code run at -40 C and 3.6 V, after Newton, gmin and source stepping and the transient operating point; a 20 ns supply ramp inside the transient operating point did not get it through either. That sample stays open.

Late reference stopped on too small a step
------------------------------------------

With VREF rising from 3.5 to 3.7 us after EN, the f3db_vref_late run stopped at 3.742 us on too small a step (1e-20 s), just as gc_ready's output began to rise while VCM crossed the lower edge of its window. It stopped at the same time in every variant of the deck tried (``signoff sim`` of lpf at tt, schematic). Gear integration or a 5 ns largest step also got past that point in a short run, but would slow every run. A reference rises more slowly behind its decoupling anyway, so the late VREF now rises over 1 us, and the run completes. The cause inside ngspice was not found.

Late supplies held at twice their value
---------------------------------------

At the crossing ff_wcs_cold the run with VDDA 3 us late found code 31 and 1.804 MHz, and DONE rose earlier than with VDDA on time. A run of that deck with VDDA, VREF, RDY and gc_ready's nodes saved (extracted core) showed VDDA at 7.2 V from 20 ns to 3.5 us, where it should have been 0 V: RDY rose at 1.2 us, and the search ran on through VDDA's fall to 3.6 V. The lpf deck gated the late waveforms as ``{vdda_late > 0 ? -vdd*(1 - force) : 0}``, and ngspice reads a unary minus after the ``?`` as a plus: a four-line deck gave +3.6 for ``{a > 0 ? -b : 0}`` and -3.6 with ``(-b)``, ``0 - b`` or ``-b*(a > 0)``. So every run with VDDA or VREF late, at every corner and crossing, had held that supply at twice its value until it fell to its own, and f3db_vdda_late and f3db_vref_late had not tested a late supply. At the other corners RDY had dropped as the supply fell, and the search had started again. The waveforms are now gated by multiplying with ``(late > 0)``, the deck prints VDDA and VREF 1.5 us after EN, and two rows, vdda_late_absent and vref_late_absent, hold them below 50 mV in the late runs. ``tests/test_decks.py`` fails on any brace expression of the project's decks whose branch after ``?`` starts with a minus sign; on the old lpf deck it found the four. The note above was written from runs with that fault.

Cutoff spread over mismatch
---------------------------

Over the ten typical samples the calibrated f3dB spread 1.55% sigma/mean (1.915 to 2.015 MHz), against 1.2% (``signoff sim`` of lpf with ten samples at tt, schematic, after the operating-point fix above). The first reading of the cause was wrong. It held that gm_C is a separate core whose mismatch enters f0 at half weight. On the ideal biquad (node X: s C2 V_X = gm_A V_IN - gm_Cfb V_Y, node Y: s C1 V_Y = gm_B V_X - gm_Cd V_Y), a 1% change moves f3dB by +1.0% for gm_B and for gm_C's feedback output, by -1.0% for its damping output and for C2, and by less than 0.01% for gm_A, for gm_C's core (both outputs together) and for C1, because at Q = 0.707 the change of f0 and the change of Q cancel. The calibrated cutoff follows gm_B (gm_Cfb / gm_Cd) / C2, and after the swap gm_B is core M.

Mismatch was then switched off in one instance at a time in the three worst typical samples of the version before the ready flag (samples 5, 8 and 10 of that version; adding devices has since changed which draw each sample gets). The runs used the lpf bench at tt on the schematic with a rewritten copy of the kit's mismatch libraries that keeps every other draw. Each cell gives f3dB (MHz), THD (dB) and the output offset (mV) where they were taken.

.. list-table::
   :header-rows: 1

   * - Mismatch off in
     - Sample 5
     - Sample 8
     - Sample 10
   * - nothing
     - 1.9655, -30.8, -31
     - 2.0281, -31.6, +38.7
     - 1.9872, -36.0, -34.3
   * - core A
     - 2.0010, -38.0, -5
     - 2.0355, -35.6, +22.7
     - 1.9926, -44.4, -7.3
   * - core C with its second output set
     - 1.9930, -35.3, -26
     - 2.0297, -39.8, +17.2
     - 1.9991, -40.7
   * - gm_C's second output set alone
     - 1.9716
     - 2.0217
     - 1.9865
   * - core M
     - 1.9798 (code 24)
     - 2.0502 (code 28), -32.6
     - no change
   * - comparator
     - 1.9950 (code 27)
     - 2.0011 (code 20)
     - no change
   * - gc_bias
     - 1.9686
     - 2.0208 (code 19)
     - 1.9936
   * - gc_idac
     - 1.9609
     - 2.0393
     - 1.9950
   * - each CMFB
     - no change
     - 2.0288, -31.8
     - no change

The divider, gc_calsw, core B0 and the level shifters changed nothing. Inside one core (ota bench at tt, 16 seeds, mismatch on one device group at a time), the input-referred offset is 15.2 mV rms: 7.9 mV from the squarers, 4.45 mV from the PMOS output legs, 4.42 mV from the NMOS legs, 2.5 mV from the pair, 0.7 mV from the fold sinks and 0.3 mV from the I_X mirror. gm spreads 3.4% and gm_Cfb / gm_Cd 0.31%.

So the offsets of cores A and C set DC offsets of tens of millivolts on nodes X and Y. The cores' third-order term turns those offsets into a shift of core M's small-signal gm in the filter away from the gm that the search measured on C_M, where core M sat within 50 mV of its own offset, and into second harmonic (next note). Core A alone moved the worst sample by 1.8%. The comparator's offset moves the found code by up to four codes (1.3 to 1.5%), a term that the plan's budget leaves out. The second output set, the DAC and the bias each stay below 0.5%.

Three attempts on the core followed from this, each run as the lpf bench at tt and its first four typical samples (schematic, this version). The figures are the nominal f3dB (MHz), THD (dB), noise (uVrms), VDDA current (mA) and frozen-code range (MHz), then f3dB and THD of samples 1 to 4.

.. list-table::
   :header-rows: 1

   * - Core
     - Nominal
     - Samples 1 to 4, f3dB
     - Samples 1 to 4, THD
   * - present
     - 1.9957, -49.4, 284.9, 0.825, 1.953 to 1.959
     - 1.989, 1.960, 1.996, 1.943
     - -45.2, -43.6, -34.7, -30.4
   * - 1: squarers 1.5 times wider, for their offset
     - 1.9965, -48.5, 285.5, 0.819, 1.924 to 2.002
     - 1.986, 1.957, 2.002, 1.972
     - -44.7, -43.5, -34.2, -29.6
   * - 2: input pair at half width for a smaller third-order term, I_X mirror 13.8 um
     - 1.9914, -56.4, 305.8, 0.870, 1.923 to 1.980
     - 1.975, 1.950, 2.016, 1.970
     - -51.7, -49.8, -41.3, -38.2
   * - 3: as 2, with the tail and fold sinks 1.5 times wider (96 uA) and the I_X mirror at 11.2 um to win the noise back
     - 2.0056, -54.9, 295.7, 0.931, 1.929 to 1.995
     - 1.995, 1.948, 2.012, 1.970
     - -50.3, -51.1, -40.3, -35.7

None of them narrowed the spread, because sample 2 stayed about 2% low in each. The wider squarers hardly moved the offsets (sample 3 read -28.7 mV against -30.0 mV), since the legs carry as much offset as they do. Attempts 2 and 3 gained 5 to 8 dB of THD, but sample 4 still missed -40 dB, attempt 2 broke the noise limit and attempt 3 left 4 uVrms of it and drew 0.1 mA more. The present core was kept, and cutoff_spread and thd_mismatch stay pending with their figures. The levers left are the comparator's offset (a larger input pair or an offset-cancelled comparator) for the spread, and a trimmed or cancelled core offset for the THD.

THD over mismatch
-----------------

The ten typical samples read -27.6 to -47.8 dB of THD, six of them above -40 dB, against -49.4 dB without mismatch (``signoff sim`` of lpf with ten samples at tt, schematic). It is mostly second harmonic. The specification's THD row holds the corners without mismatch, so the configuration has its own row, thd_mismatch, over the ten typical samples. The mechanism was measured on one core without mismatch (ota bench, tt, schematic): a DC input offset of 10, 20 and 40 mV under the 150 mV tone gives 0.52, 1.05 and 2.10% HD2, the core's third-order term (1.3% HD3) acting on the offset. The output offset of the ten samples is 26 mV sigma with a mean of -15 mV, and the worst sample (-27.6 dB) carries -68 mV. The attribution above puts most of it on cores A and C, and the attempts above are the ones made on it.

With every sample running (next notes, after the comparator's wells were moved), the ten typical samples read -31.1 to -46.6 dB, seven above -40 dB, with output offsets of -38.4 to +31.4 mV (``signoff sim signoff/lpf.toml lpf``, extracted core). The four worst, -31.1 to -34.9 dB, carry 27 to 38 mV of offset; samples 3, 4 and 8 miss by 0.2 to 3.3 dB with 8 to 16 mV, so part of the second harmonic is each core's own imbalance, as the offset sweep alone would not predict. At 0.52% HD2 for each 10 mV, -40 dB needs every offset below about 19 mV, a sigma near 7 mV against the 21 mV of these ten samples (mean +8.7 mV). The core's offset is spread over its squarers (7.9 mV), its PMOS and NMOS legs (4.45 and 4.42 mV) and its pair (2.5 mV), so halving it needs four times the area in every group; widening the squarers alone moved nothing (attempt 1), and the drawn core's excess phase, 2.34 degrees at ss_hot against 2.5 at 0.008 to 0.013 degrees a femtofarad on its inner nodes, leaves no room for four times the gate area on the cell and GP nodes. The other lever is to trim or cancel the offsets of cores A and C, which needs a second calibration loop with its own DACs and sequence; the plan has none, and the continuous-time path cannot be chopped at its own cutoff. After the three attempts recorded above, thd_mismatch stays pending with its best figure.

Second harmonic and drift over mismatch, attributed
---------------------------------------------------

The reading above budgeted on the output offset. It was taken again on the transistors, per core and per device group. Each worst sample of ``signoff sim signoff/lpf.toml lpf --corner tt,ss_cold,ff_cold`` (the version before the ready flag's VDDA check, extracted core in every gm place, the samples CI drew then) was run again from its own run folder with its found code forced, in a deck that holds the filter at that code and applies the 150 mV tone from its operating point. The mismatch of one group was removed by scaling its draws to zero in a copy of the kit's MOS mismatch library, so every other device keeps its draw. The kit's own ``mm_ok=0`` skips the draw and shifts every later device's, so it was not used. With nothing removed the deck gave the lpf bench's figures (sample 6: 2.00718 against 2.00721 MHz, -31.12 against -31.12 dB, -38.41 mV). The groups of a core are the input pair, the squarers (a on the cell node, b from VREF, c the copy of a and its cascode k), the squarer reference, the PMOS mirrors and legs, the NMOS mirrors and legs, and the bias (tail, fold sinks, I_X mirror). The table gives HD2 (%) with the mismatch of the named group removed.

.. list-table::
   :header-rows: 1

   * - Mismatch removed in
     - tt 6
     - tt 1
     - tt 5
     - ss_cold 1
     - ff_cold 1
   * - nothing
     - 2.74
     - 2.74
     - 2.41
     - 4.34
     - 5.39
   * - core A
     - 0.67
     - 1.73
     - 0.73
     - 2.57
     - 3.37
   * - core C with its second output set
     - 2.11
     -
     - 1.58
     - 1.87
     - 2.16
   * - A's squarers and reference
     - 1.08
     - 1.06
     - 1.17
     - 1.72
     - 2.11
   * - C's squarers and reference
     - 1.91
     - 1.69
     - 1.38
     - 2.66
     - 3.28
   * - A's PMOS mirrors and legs
     - 2.37
     - 3.66
     - 1.75
     - 5.59
     - 7.35
   * - C's PMOS mirrors and legs
     - 2.86
     - 2.55
     - 2.71
     - 4.20
     - 5.14
   * - A's NMOS mirrors and legs
     - 2.68
     - 2.52
     - 2.60
     - 4.02
     - 4.92
   * - C's NMOS mirrors and legs
     - 2.78
     - 2.25
     - 2.23
     - 3.59
     - 4.32
   * - A's or C's input pair, bias
     - 2.75 to 2.84
     - 2.71 to 2.75
     - 2.39 to 2.59
     - 4.29 to 4.37
     - 5.27 to 5.43
   * - core M, core B0, gm_C's second set
     - 2.74
     -
     -
     -
     -
   * - A's device a, device c, device b
     - 1.94, 1.81, 2.81
     - 1.99, 1.82, 2.73
     -
     -
     -
   * - C's device a, device c, device b
     - 2.50, 2.27, 2.61
     -
     -
     -
     -

So on the transistors the gain cells of cores A and C come first, and within them the squarer's diode a and its copy c. Their mismatch moves the side's standing current 2 I_Y, whose difference reaches the outputs like a leg offset. They are the smallest devices on the signal path (2.6 by 1.5 um, 3.5 mV of threshold sigma each). The PMOS mirrors and legs come second, with either sign, and the NMOS ones third, larger at ff_cold. The input pairs, the bias devices, core M and core B0 make no second harmonic, as the plan has it for B and C. The plan's behavioural reading, which put gm_A's and gm_C's legs first and the gain cells second, is corrected by this table, and the output offset is still the wrong measure, because the cells and the legs add to it with their own signs.

Over the ten samples of each corner in the same run, HD2 read 1.70% rms at tt, 2.74% at ss_cold and 4.07% at ff_cold (six samples that ran there), against a THD of 0.34, 0.62 and 0.58% without mismatch. For -40 dB in every sample at three sigma HD2 must stay below about 0.95% at tt and 0.8% at the cold corners, so the terms above must fall by about 5 at tt, 10 at ss_cold and 15 at ff_cold. The cold corners are worse because the constant-gm bias lowers the pair's overdrive there, which raises k3 (one core's HD3 at a fixed I_X reads 1.33% at tt, 2.40% at ss_cold and 2.05% at ff_cold, ota bench, extracted core).

The drift with the code frozen was taken in the same way in typical sample 3, which read 1.818 MHz at -40 C. The table gives f3dB at -40 C and 3.0 V against f3dB at 27 C with the same code.

.. list-table::
   :header-rows: 1

   * - Mismatch removed in
     - -40 C against 27 C
   * - nothing
     - 0.939
   * - core M
     - 0.975
   * - core M's squarers and reference
     - 0.961
   * - core M's bias (tail, fold sinks, I_X mirror)
     - 0.953
   * - core M's PMOS, NMOS or pair
     - 0.939 to 0.942
   * - core A
     - 0.952
   * - core C, gm_C's second set
     - 0.946, 0.943

Without mismatch the ratio is 0.977. So the drift over mismatch is core M's own: its squarers, whose temperature compensation is the difference of two large terms, and the bias devices that set its cell's operating point. The offsets of core A add a smaller part by moving core M's operating point in the filter.

The comparator's offset on the C_M plates was measured with its own bench (``benches/comp_offset.sp``: the comparator on two plates of the C_M size, preset through 1 kOhm and released 20 ns before the strobe, the trip point found by bisection to 10 uV). Over 16 seeds it read 1.56 mV sigma at tt and 1.33 mV at ss_cold, worst 3.3 mV, about a third of a code sigma (``signoff sim`` of that bench with 16 samples, schematic). Most of it is the input pair: its threshold gives 0.94 mV, and the kit draws one length error of 3 nm a device whatever its area, which on a 0.75 um gate gives another 0.85 mV. The latch adds 0.47 mV. The kickback at the strobe and the pair's load on the plates change the trip point by less than 0.03 mV. The earlier reading that the comparator moved the found code by up to four codes was wrong: the shifts it measured, 1.3 to 1.5% of f3dB, are about one code, as a third of a code sigma gives in some samples. The pair was first made 192 by 1.5 um a side (288 um2), which read 0.78 mV sigma at tt and 0.66 mV at ss_cold on the same seeds. In the whole run that followed (``signoff run signoff/lpf.toml``, extracted core) it brought back the frozen-code operating-point failure: typical samples 1 and 3 and ss_cold sample 2 stopped in ngspice's transient operating point at -40 C (and at 27 C in sample 1), as the disabled comparator's tail had done before its wells were moved, because the wider pair doubles the junctions on that node. Decks of the same operating points from those samples' run folders converged with the earlier pair and with a pair of the same width made longer. The pair is now 96 by 1.5 um a side (144 um2), with the earlier width and junctions, and it read 1.07 mV sigma at tt, 0.94 mV at ss_cold and 1.11 mV at ff_cold over 16 seeds (``signoff sim signoff/lpf.toml comp comp_offset``, schematic), and decided in 3.75 to 7.68 ns. C_M is 90.2 um a side, because the longer pair adds 85 fF to each plate. A row holds the offset at the plan's 1.5 mV sigma. With this pair the preset bench's plate shift reads 0.0018 mV (0.028 mV before) against 0.2 mV, and CI's run then failed that row because signoff took so small a value for one printed in the wrong unit; the preset bench now lists the figure as printed in mV.

Three attempts were then made on the second harmonic, each run on the same five samples with the same forced code and the same draws (deck as above, extracted core with the named devices resized), and the core bench at the four corners. The figures are HD2 (%) of samples tt 6, tt 1, tt 5, ss_cold 1 and ff_cold 1, then the core's excess phase at ss_hot and what else moved.

.. list-table::
   :header-rows: 1

   * - Attempt
     - HD2 of the five samples
     - Excess phase at ss_hot, other figures
   * - none
     - 2.74, 2.74, 2.41, 4.34, 5.39
     - 2.34 degrees
   * - 1: squarers a, b, c and the reference twice as long, for half the offset current of their standing term
     - 1.56, 1.43, 1.32, 2.30, 2.87
     - 3.05 degrees against 2.5; VREF of the squarers 2.77 V at 3.0 V VDDA (2.42 V before); gm up 7%; the frozen code at tt read +2.9% at -40 C and -7.4% at 125 C against -2.3% and -1.8%, so the body-effect compensation would need a new width of device b
   * - 2: input pair twice as long with twice the tail and fold-sink current, for twice the pair's overdrive
     - 2.12, 2.48, 1.90, 3.77, 5.39 (at a gm 16% lower, so the search would take a higher code)
     - 2.51 degrees; HD3 of one core 1.70% at ss_cold (2.40%); 40 to 68 uA more a core
   * - 3: an ideal differential current at node X that nulls the output offset with the input at zero, the reach of a start-up trim
     - 0.59, 1.19, 0.71, 1.83, 2.53
     - none; the trim currents were -1.74 to +1.40 uA

Attempt 1 halves the cell's term but breaks the excess-phase row and the drift rows, and the squarers' reference leaves 0.2 V of headroom at 3.0 V, so it was not kept. Attempt 2 gains little, because the pair is not where the second harmonic comes from, and it breaks the excess-phase row. Attempt 3 gains 2 to 4.6 times with no change to the core, and it would also null the output offset. None of them reaches the factor of 5 to 15 above on its own, and the two that do not need a new architecture each break a met row. The offset current of a squarer or a mirror is its threshold sigma times its gm, so at a fixed excess phase (its capacitance over its gm) and a fixed current it falls only with length, which the squarers' headroom at 3.0 V and the excess-phase row bound. A start-up trim at node X is the lever left. It is a new loop, with a DAC, a comparator on the output, switches that hold core A's input at VCM and a second search in gc_cal. Its review (design review, rows 30 to 35) showed that nulling the output offset is the wrong target, because it turns the input pairs' offsets, which make no second harmonic, into a leg-type offset, and that its range and its timing need more work, so it is not built in this form; the curvature of the DC transfer, taken from two more divider taps, is the target that the review proposes. The core was not changed, thd_mismatch and drift_mismatch_low stay pending with these figures, and the mean shift of the cutoff over mismatch stays as it is. In CI's run of this version (``signoff run signoff/lpf.toml`` in a fresh clone, extracted core) the samples' mean sat 0.8% below the nominal run at tt (ten samples), 0.7% at ss_hot and at ss_cold (two samples each) and 0.9% at ff_cold (the one sample that ran).

Excess phase of the drawn core
------------------------------

The first drawing of gc_ota passed DRC and LVS, but its extracted core read 2.39 degrees of excess phase at tt, 2.69 at ss_hot and 2.61 at ss_cold against 2.5 (``signoff run signoff/ota.toml``, extracted, capacitance only), where the schematic read 2.33 at ss_hot. Removing one net's wiring capacitance at a time at ss_hot put it on GP (17.7 fF a side, 3.8 fF of it to EN, 0.23 degrees), the cell nodes (24.7 fF, 11 fF of it to substrate, 0.24 degrees), square_drain (0.09 degrees) and GN (0.07 degrees). The core was redrawn. The squarers, the references and the I_X mirror now share one short row between a GP channel below and a cell channel above, the PMOS mirror stack is aligned at its top so its gate stubs are short, gate contacts face away from those channels, and EN never runs beside GP or a cell node. Routing alone reached about 2.43 degrees at ss_hot. The rest came from junction area, by drawing the fold sinks as the four fingers that the schematic gives (cell node on the shared inner strips) and each GP cascode as two fingers with GP on the shared middle strip. GP fell to 7.3 fF, the cell nodes to 17 fF and square_drain to 1.8 fF, and the extracted core now reads 2.09, 2.34, 2.29 and 1.91 degrees at tt, ss_hot, ss_cold and ff_cold, in 18840 um2 instead of 23753 um2. At ss_hot each femtofarad on both sides costs 0.013 degrees on GP, 0.012 on square_drain, 0.008 on the cell nodes and 0.002 on GN. Splitting the NMOS cascodes differently to move GN outward added a drain strip and raised the phase, so it was not kept. While the script was reworked, a track packer without a bound on its search kept Magic busy for ten minutes, and an automatic choice of finger orientation put a cascode's GN strip against its gate contacts so that the script stopped; both were replaced by explicit placement in the script's row table. The schematic still gives the GP cascodes as one finger and the NMOS cascodes as one, where the drawing has two and three, so schematic runs carry somewhat larger junctions on GP and GN than the extracted core.

Filter runs with the extracted core
-----------------------------------

With gc_ota's extracted netlist in every gm place of the filter's configuration, no lpf run finished within its 12 minutes on the loaded 8-core machine (``signoff run signoff/lpf.toml``, and ``signoff sim`` of lpf at tt alone, which used 535 s of CPU a run before it was stopped), and the tuning bench's operating point failed at tt. For one stop the configuration simulated the core's schematic again. Even with the schematic, the whole sign-off run had taken 29 minutes, because the bench's clock kept forcing ngspice's steps onto its edges after the logic had gated it; the lpf bench's clock now stops after 352 periods (22 us), which cut the typical transient from 22500 to 17100 time points with the same figures.

The time went into the frozen-code operating points, not the transient. At tt (one run by hand, extracted core) the calibration transient took 1.4 times as long as with the schematic, but Newton's dynamic and true gmin stepping failed on every frozen-code operating point, source stepping or the transient operating point took over, and the one at -40 C and 3.0 V took 3.5 minutes. With the schematic, gmin stepping converged in 5 to 20 s. Magic's netlist gives every finger and every dummy as a device of its own (114 against the schematic's 54 instances a core). Removing the shorted dummies, the wiring capacitors or the junction areas from it left gmin stepping failing; merging each set of parallel fingers into one device (widths, junction areas and perimeters added, ng the number of fingers, so that the kit's model keeps each finger's width) made it converge in 5 to 8 s at 27 C and 3.3 V and at -40 and 125 C with 3.0 and 3.6 V. f3dB at code 24 moved by at most 0.13% against the split netlist. ``tools/merge_fingers.py`` writes that netlist from Magic's, ``make`` builds it, and the configuration simulates it as the project's own extraction (``extracted`` of gc_ota), which signoff matches against the schematic (netgen: circuits match uniquely). Its every wiring capacitor is Magic's.

The first whole run with it (``signoff run signoff/lpf.toml``, 21.6 minutes) left three runs without a value. The tuning bench at code 9 at tt stopped in ngspice's default transient operating point (100 ns steps); it now takes the lpf bench's 10 ns one. Typical sample 3 stopped in the transient operating point of its frozen-code run at -40 C and 3.6 V. ff_cold sample 1 stopped in its calibration transient at 1.27 us, on a step of 1e-20 s, as gc_ready's ``unsettled`` node tripped: the fastest nodes were that node and the gates it drives, and the node had no capacitance but its gates'. Gear integration ran both, but took 8 to 14% more time, and with it ff_cold sample 2 stopped at the same place, 1.267 us. A 10 fF cap_cmim on ``unsettled``, the load that its wiring will add, ran both ff_cold samples through 1.27 us with the trapezoidal rule, and gear was dropped.

The frozen-code operating points remain the bench's weak part. A 1 GOhm shunt on the internal nodes of any one of gc_bias, gc_cmfb, gc_comp, gc_idac or gc_lsup let gmin stepping converge at the tuning bench's code 9, so the failures sit at the edge of what Newton's stepping reaches, not in one block. The frozen state holds nodes that only leakage defines: core B0 while it is off, the master's open switches, its CMFB and comparator while disabled, and the level shifters' hold paths at nanoamperes. Where the transient operating point takes over, it leaves those nodes with the charge of its own power-up. For typical sample 3 at -40 C and 3.6 V it read a DC gain of 0.851 and 2.249 MHz with the capacitor on ``unsettled`` in place, against 1.958 MHz in 5 ns steps without it, in a state where the outputs differ by 19.5 mV. The rows that the drift runs feed are judged at the four corners without mismatch. Clamping the off core's and the switches' floating nodes looked like the fix at the cause; the runs below showed otherwise, and the cause was found in gc_comp (Frozen-code operating points, found at the comparator's tail).

The failing operating points were then taken out of the bench and run on their own: the lpf deck's netlist with the found state forced as in its frozen-code runs, one fresh ngspice session for each operating point, with Newton, gmin and source stepping and the 10 ns transient operating point as in the deck (extracted core, tt, the typical seeds). At -40 C and 3.0 V every one of ten seeds converged by dynamic gmin stepping in about 10 s. At -40 C and 3.6 V seeds 2, 6 and 9 failed after about 170 s, and seeds 3, 8 and 10 needed the transient operating point, so the failures are not a matter of the session's history. In the failing runs the kit's rppd units of gc_divider report voltages beyond their vmax during source stepping, and every node then reads NaN. Each change below was run on the six hard seeds (2, 3, 6, 8, 9 and 10), the last but one on all ten.

.. list-table::
   :header-rows: 1

   * - Change (diagnostic only, not kept)
     - Seeds that failed
   * - none
     - 2, 6, 9
   * - 1 GOhm to VSS on the internal nodes of every gc_ota (tail, cell nodes, squarer drains, leg drains)
     - 9
   * - 1 GOhm on the internal nodes of every gc_cmfb
     - 10
   * - 1 GOhm on the internal nodes of every gc_lsup
     - 3, 9
   * - 1 GOhm on the leakage-defined nodes of gc_ota, gc_cmfb, gc_lsup, gc_calsw, gc_comp and gc_ready together
     - 6, 9
   * - gc_divider's units as ideal 219 Ohm resistors
     - 3, 6, 8
   * - gc_comp's tail clamp four times wider (seed 2 only)
     - none
   * - gc_bias's start-up load 1 um by 5 um instead of 0.5 um by 30 um, so that the zero-current state lies further from a solution
     - 6, 8
   * - the calibration logic and its bridges removed
     - none (five of six by the transient operating point)
   * - only the logic's output bridge removed
     - 6
   * - only the logic's input bridge disconnected
     - 2, 6

Each change moved which seeds failed, and a change that removes drawn mismatch (the ideal divider) gives other draws to every device after it. Defining every leakage-defined node with a shunt still left two of ten seeds failing, so no clamp was drawn into the core. The next note gives the cause, which these runs did not find.

The second whole run (``signoff run signoff/lpf.toml``, 17.3 minutes) ran every lpf run, and two other benches failed at the place where the first had: the ready bench at ff_cold stopped on too small a step at 33.4 us ("trouble with node vref"), as VCM came back down through the ready window's upper edge, and the adcload bench's default transient operating point stopped at tt. gc_ready's two window nodes, ``below`` and ``under``, are as bare as ``unsettled`` was and now carry 10 fF each too; the adcload bench takes the lpf bench's 10 ns transient operating point. Both then ran (``signoff sim`` at ff_cold and tt).

The third whole run, of the version before the comparator's fix (``signoff run signoff/lpf.toml``, 19.8 minutes, nothing else running), left typical samples 2 and 6 and ss_hot sample 1 without a value: the transient operating point of a frozen-code run at -40 C stopped on too small a step, with gear as well (each run by hand). Those rows then stood pending. With the two capacitors added to gc_ready the same seeds gave other mismatch draws (nothing else changed between the two runs), and the ten typical samples moved from 0.96% sigma/mean and 9 mV of output offset sigma in the second run to 1.77% (eight samples) and 15 mV in the third; with the schematic core the same seeds had given 1.55% and 26 mV. Ten samples fix sigma only to about 25%, and these three sets of draws spread further than that, so the spread and THD rows are judged on whichever draws the netlist gives and neither is met with margin.

One extracted lpf run took 291 s at tt and 288 to 595 s over the 22 runs (ss_hot the longest), each on its own core with all eight busy, against about 4.8 minutes at tt with the schematic, so it runs past the plan's 5 minutes of CPU at ss_hot. The whole configuration took 19.8 minutes, within CI's 30 with the rest of ``make test``, so the benches were not shortened.

Frozen-code operating points, found at the comparator's tail
------------------------------------------------------------

The failing operating points were then reached another way. The standalone deck of typical seeds 9 and 2 at -40 C and 3.6 V, with the found state forced and VDDA and VREF rising over 2 us from rest (``tran`` with ``uic`` to 20 us, extracted core), powered up and settled with no trouble, to output offsets of 28.44 and 7.95 mV. With the settled node voltages given as ``.nodeset``, Newton alone converged at once, to the same offsets within 0.01 mV. So the operating point exists and is a regular solution; what failed was every path to it from zero. In each of the eight logs of failed runs that were kept, ngspice's transient operating point had stopped on too small a step with "trouble with node xdut.xms.xcp.tail", the tail of gc_comp, which is disabled in the frozen state. A transient operating point with its supplies ramped over 2 us (``optran 0 0 0 10n 20u 2u``) stopped at the same node for seeds 2, 6 and 9.

The comparator's input pair had its wells on the tail. While the comparator is disabled, that node is held at VSS by the 1 um clamp alone, and it carries the well junctions of two 96 um wide devices. Run as before on all ten seeds at -40 C and 3.6 V:

.. list-table::
   :header-rows: 1

   * - Change to gc_comp
     - Seeds that failed
   * - none
     - 2, 6, 9
   * - tail clamp 4 um wide instead of 1 um
     - 6 (2 and 9 converged by gmin stepping)
   * - input pair's wells on VDDA instead of the tail
     - none (1, 3 and 9 by the transient operating point)

Every seed that converged gave the output offset that the power-up had settled to. The pair's wells now sit on VDDA, and the clamp is 1 um as before. The body effect raises the pair's threshold while it compares, and the comparator still resolved -1, +1 and -1 mV and decided in 3.04 to 6.28 ns at the four corners (``signoff sim`` of comp, schematic), against 3.75 to 7.70 ns before. The device count is unchanged, so every other device keeps its mismatch draw. Without mismatch, tt and ss_cold found the same codes as before, and ss_hot and ff_cold one code lower (42 and 10 instead of 43 and 11), 1.996 and 1.959 MHz instead of 2.016 and 1.995 MHz, within the limits (``signoff run signoff/lpf.toml`` of this version, 23.5 minutes). The comparator's inputs load the C_M plates, and the last decision of a search that ends near a code boundary can follow small changes there; this was not traced further.

The lpf bench then ran every one of its 22 runs (``signoff sim signoff/lpf.toml lpf``, four corners, ten typical samples and two at each other corner, extracted core in every gm place). Every corner's samples read 1.937 to 2.042 MHz, the ten typical samples spread 1.18% sigma/mean (1.935 to 2.014 MHz) against 1.2%, and seven of them read above -40 dB of THD (worst -31.1 dB). With the comparator's body effect its offset changed: of the eight typical samples that had given a value in the last whole run, samples 3, 4 and 8 now found a code one step away (31, 27 and 27 instead of 30, 28 and 26), and the other five found the same code. The spread is met over these fixed seeds with little margin, and ten samples fix sigma only to about 25%.

The same run showed what the frozen-code figures, which the drift rows judge at the corners without mismatch, do over mismatch. Held at its code, typical sample 3 (code 31, 1.935 MHz) read 1.818 MHz at -40 C (1.795 MHz at code 30 in the last whole run, where the figure was printed but judged by no row), and the ten typical samples read 1.818 to 2.009 MHz at -40 and 125 C, 3.0 and 3.6 V, five of them below 1.9 MHz: samples 3, 5, 8 and 9 at -40 C and sample 2 (1.898 MHz) at 125 C and 3.6 V. The squarer's temperature compensation rests on the width of one device against the others (Squarer body effect; Cutoff drift with the code frozen), so it moves with their mismatch. A part that changes temperature by much after its calibration needs to calibrate again, and the datasheet says so. Two rows now judge these figures over the ten typical samples: drift_mismatch_high is met (2.009 MHz against 2.1), and drift_mismatch_low stands in the pending list.

Supply step at the start of the calibration transient
------------------------------------------------------

Once gc_ready was in the circuit, the lpf deck's VDDA still stepped to its full value at t = 0 under ``uic``, and 9 of 11 runs (``signoff sim`` of lpf at tt with ten samples, schematic) stopped at 0.16 ps with "timestep too small" at gc_ready's switched supply node. A 20 fF capacitor on that node got most samples through but stopped sample 8. The benches now raise VDDA over 20 ns, as a real supply does, and every sample ran; nothing in the circuit was changed for it.

CMFB bench behind the switch block's ports
------------------------------------------

When gc_calsw gained its EN input and its ENB0 output for core B0, the cmfb bench kept its old instance line, so ngspice stopped on too few subcircuit parameters at every corner and the CMFB polarity fault could catch nothing (``signoff run signoff/lpf.toml``, and every crossing). The bench now passes EN and drives core B0's enable from ENB0, as gc_master does, and reads 73.9 degrees at tt as before. A change of a cell's ports now needs every bench that instantiates the cell checked with it.

Master's common-mode loop in the preset
---------------------------------------

In the preset gc_calsw takes core M's outputs off the C_M plates and shorts them (xms17), so that core M's offset current stays off the target taps. The master's CMFB then drove only the core's own output capacitance and the wiring, about 0.5 pF, in place of the 12.2 pF of C_M that sets the loop's dominant pole, and it oscillated in the start-up preset and in the first 12 cycles of each bit. The cmfb bench had run the master on a full C_M only, as between two integrations, so cmfb_phase_margin passed. Broken at gc_cmfb's sense gates in the preset, the loop read -36.0 degrees at tt, -32.1 at ss_hot, -35.8 at ss_cold and -41.7 at ff_cold, with unity gain near 35 MHz (the run of the preset_load fault, which removes the fix below, in ``signoff run signoff/lpf.toml``, extracted core). A transient of the preset at tt held a limit cycle of 551 mV p-p on the outputs' common mode, and VCM carried 1.42 mV p-p (cmfb_preset bench before the fix, extracted core). The search still found its codes, but every integration started from a ringing common mode.

The cmfb bench now builds the master from gc_master's own instances with the CMFB's sense gates brought out (a unit test holds the two netlists in step), and breaks its loop in each state that the sequencer drives: integration with the outputs straight, crossed (which the strobe shares), and the preset, which the start-up preset shares, each at codes 0, 32 and 63. The smallest margin of every loop and state is the figure of cmfb_phase_margin, and the preset's own is the row cmfb_preset_phase_margin. The cmfb_preset bench holds gc_analog in the preset, kicks the master's outputs with 100 fC a side and reads their common mode and VCM 1 to 2 us later.

gc_calsw now switches a cap_cmim onto each of core M's outputs in the preset only, through an NMOS the size of xms17 (xms18, xms19), so the load leaves with the preset and C_M alone sets the integration and the calibration target. The preset's margin against the side of the square capacitor (cmfb bench's preset figure, ``signoff sim`` at tt and ff_cold, extracted core):

.. list-table::
   :header-rows: 1

   * - Side (um)
     - Capacitance (pF)
     - tt (degrees)
     - ff_cold (degrees)
   * - 26
     - 1.0
     - 37.2
     - 32.3
   * - 37
     - 2.0
     - 53.7
     - 48.7
   * - 45
     - 3.0
     - 62.5
     - 57.7
   * - 52
     - 4.1
     - 68.4
     - 63.9
   * - 56
     - 4.7
     - 71.1
     - 66.9
   * - 60
     - 5.4
     - 73.5
     - 69.5

The 56 um capacitor, 4.7 pF a side, was taken: the preset is now the smallest margin at every corner, within 4 degrees of node Y's loop (70.7 degrees at ff_cold), and larger plates buy little more. At the five crossings of the specification's ranges the preset read 69.3 to 72.7 degrees and its ripple at most 0.0115 mV (``signoff sim benches/crossings.toml cmfb cmfb_preset``, extracted core).

The load alone moved the found codes to 23 (1.968 MHz) at tt and 9 (1.924 MHz) at ff_cold (``signoff sim`` of lpf, extracted core). At every strobe the plates read 3.1 mV higher at tt and 6.3 mV at ff_cold than before (the plate voltages of the same runs against those of the version before): the output decode took PRESET directly and turned core M back onto the plates one gate before on_preset opened the short and the load, so the load's charge reached the plates. Each output phase now also waits for on_preset to fall (a fifth PMOS in series and an NMOS in parallel in each NOR). The plates then read 0.4 to 0.5 mV below their old values at tt and 2.5 to 3.0 mV below at ff_cold (``signoff sim`` of lpf at tt and ff_cold, extracted core), and the search finds codes 24, 42, 42 and 11 at tt, ss_hot, ss_cold and ff_cold (1.996, 1.996, 2.022 and 1.995 MHz), against 24, 42, 42 and 10 before (``signoff run signoff/lpf.toml`` of this version, extracted core).

Nothing holds the load between presets: it keeps the charge of the last preset, about 0.9 V, and leaks toward the off switch's own balance. A keeper was tried three ways, each in a whole ``signoff run signoff/lpf.toml`` (extracted core): a weak NMOS to VCM (0.5 by 10 um, about 110 kOhm) left five typical samples and the VDDA-ramp and slow-VREF runs out of time, one to VSS while SWAP is high left the ss_hot and ss_cold runs without mismatch out of time, and a strong one to VCM left the late-VDDA run at tt stopping on too small a step at 3.545 us, as the first version of the load, before the decode change, had. Those runs shared the machine with other simulations, and a run of the present version under such load also left both ss_cold mismatch samples out of time, which ran when the run had the machine alone; so part of those time-outs may come from the load on the machine rather than from the keepers, and the keepers were not run again.

Without a keeper the operating point has no level for the load, since only the off switch's leakage and ngspice's gmin tie it, and Newton may stop anywhere. The adcload bench's operating point stopped without a start value, so it starts Newton with the load at 0.9 V (``.nodeset``). The level matters to the filter after the swap, because core M's output carries the off switch: at ss_cold the lpf bench read f3dB 2.0215 MHz with the load near 0 V (``signoff run signoff/lpf.toml`` of this version, alone on the machine) and 2.0187 MHz with the same ``.nodeset`` in the lpf bench (the run before, same netlist), against 2.019 MHz without the load in the version before; the model bench's transistor run converged to the load near 0 V with or without the start value (1.7910 MHz at code 32, ``ngspice`` of its ss_cold deck). The ``.nodeset`` in the lpf bench also moved which mismatch samples converged (typical sample 1 ran out of time), so the lpf bench has none. Switching the capacitors' lower plates to VSS instead, with the same devices, gave the node VSS as its level: the adcload operating point converged without a start value, the preset's margin read 70.5, 73.6, 72.1 and 66.5 degrees at tt, ss_hot, ss_cold and ff_cold (``signoff sim`` of cmfb, extracted core), and the search found the same codes, with 2.0187 MHz at ss_cold and 1.9928 MHz at ss_hot, where the open switch's leakage at 125 C now loads core M's output. In its whole run (``signoff run signoff/lpf.toml``, stopped before its faults) the frozen-code operating point at -40 C and 3.0 V failed at ff_cold without mismatch, and so did typical sample 1's, which the present version runs, so it was not kept. The level and its 0.14% stand among the datasheet's limitations; no check fails on them.

On seeds that CI does not use, the first five typical samples of seed 5113 (``signoff sim signoff/lpf.toml lpf --corner tt --samples 5 --seed 5113``, extracted core, the montecarlo target's seed) found codes 21, 21, 26, 24 and 22. Samples 1 to 4 read f3dB 1.967, 1.967, 2.009 and 1.996 MHz, THD -45.8, -40.4, -37.9 and -40.5 dB, noise 283.0, 282.3, 301.3 and 294.9 uVrms, the frozen-code low side 1.917, 1.906, 1.958 and 1.946 MHz, and calibrated and settled by 16.50 to 16.68 us. Sample 5 was still in its frozen-code operating point at 125 C after 26 minutes when the run was stopped for lack of time, so it gave no figure. Five samples say little of the yield; the 30-sample run of ``make montecarlo`` was not made on this version.

The first cmfb_preset deck's operating point in the preset stopped at ss_hot and ff_cold, so the bench raises VDDA from 0 V over 20 ns.

Calibration plot read with the wrong column count
-------------------------------------------------

When the lpf bench added VDDA and VREF to its transient table, ``tools/plot_datasheet.py`` still read it as six columns and stopped, so ``make plots`` left the calibration, noise and tuning curves of an older version in the datasheet. It now reads the eight columns, and the four curves were drawn again from ``signoff run signoff/lpf.toml`` of this version.

Crossings of the specification's ranges
---------------------------------------

Each block's shortest bench was run once at the crossings that the specification's ranges allow, beyond its four corners (``signoff sim benches/crossings.toml`` with every bench of the filter's configuration, schematic, one run each). Slow and cold is the specification's own ss_cold corner, which CI runs. The table gives, for the lpf bench, the found code, f3dB (MHz), THD (dB) and the frozen-code range (MHz), then the worst figure of each other bench where it was near or past a limit.

.. list-table::
   :header-rows: 1

   * - Crossing
     - lpf
     - Other benches
   * - ff_hot_low: ff, 3.0 V, 125 C, bcs passives
     - 10, 1.977, -55.9, 1.949 to 1.977; VDDA or VREF late 1.977
     - gm r_out 730 against 1000 (ota); VDDA current 1.22 mA
   * - ss_bcs: ss, 3.3 V, 27 C, bcs passives
     - 10, 1.991, -51.6, 1.830 to 1.951; VDDA late 1.991
     - the frozen code at 125 C and 3.0 V reads 1.830 MHz against 1.9
   * - ff_wcs: ff, 3.3 V, 27 C, wcs passives
     - 40, 2.015, -47.5, 1.976 to 2.010; VDDA late 2.015
     - the ready bench stopped at 27.9 us on too small a step
   * - ss_bcs_hot: ss, 3.0 V, 125 C, bcs passives
     - stopped at an operating point of a forced-code run; after the comparator's wells were moved to VDDA: 15, 1.963, -48.8, 1.963 to 2.116; VDDA or VREF late 1.963
     - gm r_out 324 against 1000 (ota); tuning line 4.2% from straight (3% at tt); VCM's upper ready edge 1.464 V against 1.45
   * - ff_wcs_cold: ff, 3.6 V, -40 C, wcs passives
     - 40, 2.010, -42.9, 1.976 to 2.010; VREF late 2.010
     - with VDDA 3 us late, DONE rose at 15.5 us, earlier than with VDDA on time, and the search found code 31 and 1.800 MHz

The bias start-up (at most 1.18 us), the core's excess phase (at most 2.31 degrees), the level shifters with VDDD off or gated (at most 86 mV, 9.1 nA), their delay (at most 3.4 ns) and the preset against core M's offset current (at most 0.051 mV) met their rows at every crossing. The cmfb bench did not run there in this pass, because its switch block lacked the enable ports added with the ready flag. The runs with VREF late at ss_bcs, ff_wcs and ss_bcs_hot used the 0.2 us VREF ramp and stopped or timed out. After the comparator's wells were moved to VDDA (Frozen-code operating points, found at the comparator's tail), the lpf bench alone was run again at ss_bcs_hot (``signoff sim benches/crossings.toml lpf --corner ss_bcs_hot --samples 0``, extracted core): every analysis ran, with the 1 us VREF ramp of the present bench, and the found code held at -40 C read 2.116 MHz against the drift rows' 2.1. Noise (362.9 uVrms) and VDDA current (1.288 mA) there are above the limits that the specification sets at tt only. The misses were not mended and stand in the pending list: the NMOS legs leave saturation at the low end of the output range when both the constant-gm bias current is high (bcs resistors) and the transistors are slow or hot, the frozen-code drift is not compensated when the resistors and the transistors sit at opposite corners. The early search with VDDA late at ff_wcs_cold was not traced to its cause in this pass; the ready bench met its rows at that crossing.

After the comparator's wells were moved to VDDA and the late-supply waveforms were mended (the notes above), the lpf and ready benches were run again at the five crossings (``signoff sim benches/crossings.toml lpf ready --samples 0`` at each crossing, and the lpf bench once more for the late runs; extracted core). Each lpf cell gives the found code, f3dB (MHz), THD (dB), the frozen-code range (MHz) and the time to calibrated and settled (us), then the late runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - lpf
     - Late VDDA, late VREF
     - ready bench
   * - ff_hot_low
     - 10, 1.973, -55.8, 1.953 to 1.973, 16.03
     - code 10, 1.973; code 10, 1.973
     - met
   * - ss_bcs
     - 9, 1.957, -51.3, 1.799 to 1.916, 16.03
     - code 9, 1.957; code 9, 1.957
     - met
   * - ff_wcs
     - 40, 2.015, -47.5, 1.972 to 2.014, 16.93
     - code 40, 2.015; code 40, 2.015
     - met (it had stopped on too small a step before)
   * - ss_bcs_hot
     - 15, 1.963, -48.8, 1.963 to 2.116, 15.98
     - code 15, 1.963; code 15, 1.963
     - VCM's upper ready edge 1.478 V against 1.45
   * - ff_wcs_cold
     - 40, 2.014, -43.0, 1.972 to 2.014, 17.93
     - code 40, no value; code 40, 2.014
     - met

Every late run now finds the code of the run on time. With VDDA late at ff_wcs_cold, DONE rose at 19.8 us, and the output, which takes 1.8 us to settle after DONE at that crossing, had not settled when the bench's 2 MHz test tone ended at 22 us, so the post gave no figure. The misses that stay listed are the frozen-code range at ss_bcs (1.799 MHz) and ss_bcs_hot (2.116 MHz), VCM's upper ready edge at ss_bcs_hot, the settling window of the late run at ff_wcs_cold, and, from the first pass, gm r_out and the tuning line at ff_hot_low and ss_bcs_hot. Noise and VDDA current read up to 380.9 uVrms and 1.288 mA at the crossings with bcs passives, against limits that the specification sets at tt only.

Ready flag blind to the VDDA level
----------------------------------

In a run of the previous version with VDDA ramped from 0 to 3.3 V over 30 us and EN at 0.5 us (tt, extracted core, logic in d_cosim), RDY rose at VDDA 1.28 V (1.38 V at ss_cold). The search then ran while VDDA rose through 1.71 to 2.74 V, kept its four upper bits and found code 60, which gave 2.969 MHz at 3.3 V against 1.996 MHz at the on-time code 24. Every check in gc_ready passed at low VDDA. The current sense trips near 0.96 V, the settled delay runs through PMOS devices that VCASP near 0 V holds fully on, and the VCM window follows VREF. The late-VDDA rows apply VDDA as a step, so they could not show it.

gc_ready now compares a tap of VDDA with VCM in a PMOS pair. The tap is 9/28 of VDDA while the supply is low and 12/31 once it is good, so RDY rises at 2.80 V and falls at 2.33 V by design, and the low falling level keeps RDY up at 3.0 V with VCM near the top of its window. The string is 31 equal rppd units of 170 kOhm (0.63 uA at 3.3 V), cut by EN. A 0.48 pF capacitor from VDDA to the tap cancels the lag that the units' own capacitance gives on a ramp (about 0.12 V at 0.1 V/us without it). The pair's output reads a low supply unless the pair's own current pulls it up, and it is also cleared while the window's upper check reads above, because charge left after a short loss of VDDA otherwise let RDY rise at 1.19 V at ss_cold. On a 30 us ramp RDY rose at 2.796 to 2.813 V and fell at 2.251 to 2.271 V over the four corners, and gc_ready drew at most 2.53 uA while ready (``signoff sim signoff/lpf.toml ready``, schematic). With VDDA ramped over 30 us the lpf bench found code 24 and 1.99578 MHz, and the output settled 13.8 us after VDDA reached 3.0 V (``--at vdda_ramp=30e-6``, tt, extracted core). With VREF rising as 1.2 V (1 - exp(-t / 10 us)) it found code 23 and 1.967 MHz, DONE came 27.8 us after EN, and the output settled 10.8 us after VREF reached 1.0 V. Two ready rows hold the levels at every corner, and four lpf rows the f3dB and the start-up time of both cases at tt.

With VDDA 3 us late and rising over 0.2 us, the lpf run at ff_cold stopped on too small a step at 3.54 us as VDDA rose (``signoff sim signoff/lpf.toml lpf --corner tt,ss_hot,ss_cold,ff_cold --samples 0``, which runs the late cases at every corner, not only at tt as their rows do); tt, ss_hot and ss_cold found the codes of their runs on time. The same deck saving every node and ending at 4.5 us passed that point, so the cause was not found, and the case is listed with the crossings. The string keeps charging for some microseconds after EN falls, so gc_ready's current 2 to 3 us after EN falls rose from about 1 nA to 212 to 277 nA (43 nA after 9 us); no row covers that current. The ready bench has no mismatch run, and the level check's offset was not simulated.

Measurement library reading garbled tables
------------------------------------------

``tools/gcmeas.py`` read a four-column file written without ``wr_singlescale`` as a three-column gm table, so its imaginary column held the frequencies, dropped a first data row such as "nan 1.0" as a header without a word, and the model bench kept the first of two capacitor arrays on a node. ``read_table`` now takes the exact column count, reads a first line as names only when no word of it is a number and there is one name a column, and fails on any value that is not finite. The model bench's netlist reader fails on a second cap_cmim on a node. Each case has its test in ``tests/test_gcmeas.py`` and ``tests/test_model.py``, and the lpf, tuning and model posts gave the same figures as before on copies of real run folders.

vlnggen output name
-------------------

ngspice's vlnggen takes the name of its library from a ``.v`` argument only, so the SystemVerilog sources gave a library named ``.so``. The Makefile renames it to ``gc_cal_cosim.so``.

Block benches in the configuration
----------------------------------

The comparator, DAC and divider benches had run only by hand, so nothing showed when they broke. They now have rows of their own in the filter's configuration. At every corner (``signoff sim`` of comp, idac, idac_settle and divider, schematic), gc_comp resolved -1, +1 and -1 mV in turn and decided in 3.75 to 7.70 ns (ss_hot the slowest), so its systematic offset is below 1 mV. The DAC spans 2.498 times its base current with a largest step error of 0.002 LSB, and its output settles to half an LSB in 15 to 141 ns after the code steps 31 to 32 and 32 to 0, against the 750 ns preset in which a trial code settles (ff_cold the slowest). The divider's ratio is 8 at every corner and spreads 0.18% sigma over ten samples, against the plan's 0.3%.

The DAC's settling has a bench of its own, because the level sweep of the first DAC bench drives the bits from behavioural sources that step without an edge, and ngspice stopped on too small a step when those sources switched in a transient. The settling bench drives the bits with 2 ns edges. The CMFB unit bench was removed, because the cmfb bench measures the three loops in the whole filter and carries the CMFB polarity fault.

Logic bench
-----------

``tests/logic/run.sh all`` runs two Icarus benches of gc_cal and prints their failure counts, as the logic bench of the filter's configuration. The first wraps gc_cal around a model of the master and the comparator, in which gm rises with the code, the integral adds the gm of the code present in each integrating cycle, and the comparator reads high at the strobe when the integral is positive. A 2.5 uS offset in the model cancels only under an exact eight-and-eight chop, so a misplaced chop moves the found code. The bench runs 191 targets (below code 0, above code 63, and halfway, 2% below and 2% above every code step), compares every output with the schedule at every cycle, checks that the gated clock has no edge for 256 cycles after DONE while the comparator toggles, restarts the search by dropping EN or RDY at seven points of the sequence, and holds the comparator stuck at either level. It read 0 failures in 624 checks in 0.6 s. Both benches first printed their counts as ``logic.failures`` and ``logic.unknown_outputs``, which signoff does not read, because it files a bench's bare names under the bench's own name, so the rows would have had no value. They now print ``failures`` and ``unknown_outputs`` under one command bench named logic, and the flow script prints its three figures the same way. The reset test starts EN and RDY unknown and steps them low at 1 ns, before the first clock edge at 31.25 ns, because Icarus sees no falling edge on a signal that is 0 from time 0, so an input held low from the start never fires the asynchronous clear. It samples every output each nanosecond up to that edge, then after both edges of every cycle while EN or RDY is low, through a calibration and after it, and counts the output bits that were unknown or floating. It read 0 in 630 samples.

The first reset test sampled only after the first clock edge, and with the synchroniser's asynchronous clear removed it still read 0. With that slip (``tests/faults/sync_clear.patch`` on a copy) the present test reads 12 unknown outputs, all before the first clock edge, and the bench 12 failures (``signoff sim signoff/lpf.toml logic`` on the patched copy). The configuration judges that fault on logic_reset.

With the bit decision inverted (``tests/faults/cal_bit_decision.patch`` on a copy) the bench read 415 failures. Other one-line slips tried on copies and then deleted read 269 (chop one cycle late), 1 (clock gate removed), 10 (restart on EN only), 207 (swap or start-up one cycle short), and 7 unknown outputs (code and strobe left out of the reset).

The bench follows the RTL where it differs from the plan's sequence. The enable takes three clock edges to start the sequence (two synchroniser stages and one idle cycle), so the first trial code comes 33 cycles after the synchronised enable. PRESET stays high through the 32 start-up cycles and the first bit's 12, CHOP stays high from the eighth integrating cycle through the strobe, and DONE follows the swap by 24 cycles, 239 cycles (14.94 us) after EN and RDY are both high. The search keeps the largest code whose gm is still below the target, one code below the smallest code that reaches it, which C_M's half-LSB centring allows for.

Model fit
---------

The model bench (``model/model_bench.py``) runs gc_bias driving one extracted gc_ota with its second output legs at eleven values of I_X from 2.5 to 14 uA, gc_idac over its 64 codes, and the pin capacitances of the cores, the second legs and the CMFB inputs, each with both sides driven in antiphase. Driving one side alone gave a negative capacitance at the CMFB pins, because they are its outputs too. Side by side it runs the whole transistor filter at code 32, as the tuning bench does, then compiles and runs the model.

The core's gm/I_X falls by 7.7 to 13.3% over the DAC's range (ss_cold to ss_hot), so gm is not proportional to I_X. A fit through the origin missed the transistors' f3dB at code 32 by 3.9% at tt. K_T taken locally at code 32 met the row (0.27 to 0.63%), but the model then drifted from -7.4% at code 0 to +6.3% at code 63 at tt. The model now carries gm = K_T x I_X + gm_0, fitted over the DAC's range, whose line lies within 0.28 to 0.74% of the core's gm. The model's f3dB at code 32 then agreed with the transistors' (extracted core in every gm place) within 0.02 to 0.31% at the four corners (``signoff sim signoff/lpf.toml model``). A run takes about 40 to 80 s at a corner.

``make tuning`` (``model/tuning_sweep.py``) then ran the model over all 64 codes and the transistors at codes 0, 9, 18, 27, 32, 36, 45, 54 and 63 at every corner. The model stayed within 1.89% (tt), 1.87% (ss_hot), 1.92% (ss_cold) and 1.77% (ff_cold) of the transistors at those codes. The table is ``doc/model_tuning_table.rst``.

With one bit-5 leg of the DAC output that feeds core M at half width (``tests/faults/idac_leg.patch`` on a copy), the fitted step fell from 93.65 to 84.87 nA a code, the DAC line's deviation rose from 0.014% to 2.75%, the transistors' f3dB at code 32 fell to 1.758 MHz, and model_agreement read 23.4% (tt, with the model's earlier local K_T). The tuning line then read 9.75% from straight against 3% (``signoff sim`` of tuning at tt on the patched copy). The fault was first judged on that row alone, although its patch said that the model bench must catch it, so no planted fault moved a figure of the model. With the present model, model_agreement reads 23.09% at tt on the patched copy against 0.157% without it, the fitted DAC step falls from 93.65 to 84.87 nA a code and the DAC line's deviation rises from 0.014% to 2.75% (``signoff sim signoff/lpf.toml model --corner tt`` on both). The configuration now judges the same patch twice, once on tuning_linearity and once on model_agreement. A model run takes about 50 s a corner.

Logic flow
----------

``flow/run.sh`` takes gc_cal through the kit's OpenROAD flow for ihp-sg13g2 (slang front end, slow and fast Liberty repaired together, a 5% derate in the SDC) in about 70 s, with 194 cells on a die 128.7 um square. It times the routed design at each corner in its own OpenROAD session, with one Liberty, the flow's parasitics and the SDC, and reads the routing violations from the detailed router's report. It read 0.329 ns of worst slack at the slow corner, 0.108 ns at the fast one and no routing violation (``signoff sim signoff/lpf.toml flow``). Both worst slacks are output hold checks against the mean clock arrival; the clocked setup slack is about 59 ns. The flow's own LVS step is left out, because the platform names no LVS deck as installed and the step runs nothing.

Without further constraints, OpenSTA traced the clock through the clock gate's enable latch into the gated clock, which gave the gated registers a false latency of 1.3 to 1.5 ns at the slow corner. The SDC therefore puts a combinational generated clock on the gate's output. The clock tree then no longer balances the three ungated registers against the gated ones, which leaves about 0.3 ns of skew at the fast corner, and the flow added two hold buffers on the synchroniser's reset net. EN and RDY are asynchronous to the clock and are bounded by a 10 ns maximum delay without a hold check. Both corners are timed with the one parasitic extraction that the flow writes.
