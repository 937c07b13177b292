Design review
=============

The plan was reviewed from the specification and the plan alone, before any circuit was designed, and again later from a second reading. Each row gives the failing case that was worked through the plan, its severity, the fix taken and the test or run that covers it. Rows 11 to 14 come from the second reading, rows 15 to 20 from a reading of the landed netlists with short single-block runs, rows 21 to 23 from the measurements of that reading, rows 24 to 29 from a reading of the filter with its core drawn, rows 30 to 35 from the review of a proposed start-up offset trim at node X, which is not built, and row 36 from a run of the master in its preset state. Their state is given as it stands now. Every run named here simulated the schematic unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A folded pair passes half the differential input to each squarer, so 16 uA a device gave gm_in of 20 uS and the search railed at code 63 with f3dB near 1.5 MHz.
     - critical
     - gm_in is the current into one gain-cell input per differential volt, and the tail is 32 uA.
     - lpf f3db rows; ota bench prints K_T at typical.
   * - 2
     - An 80 kOhm divider left the 13.3 pF master plates 2.5% short of the target after a 0.75 us preset (4.4% at ss_hot).
     - critical
     - The divider is 96 units of about 219 Ohm, and the preset switches are 1 kOhm or less.
     - lpf bench prints preset_residual_mv; f3db_corners.
   * - 3
     - With the low plate at 0.66 V and every overdrive 1.5 times higher at ss_hot, the master's NMOS legs left saturation and gm r_out fell to a few tens.
     - critical
     - V_target is 0.40 V (low plate at 0.70 V), and the NMOS sink and cascode run at low overdrive.
     - ota bench prints gm_rout at 0.70 V; the crossing runs.
   * - 4
     - Master-to-slave gm matching gave about 1.7% sigma of cutoff spread against 1.2%.
     - critical
     - The calibrated core M takes the gm_B place after the search, and core B0 is powered down.
     - cutoff_spread; lpf bench prints code and swap_state. At Q = 0.707 f3dB follows gm_B (gm_Cfb / gm_Cd) / C2, so gm_A and gm_C's core drop out. What still spreads the calibrated cutoff is core M's gm in the filter against its gm in the search, moved by the offsets of cores A and C through the core's third-order term, and the comparator's offset. Ten typical samples gave 1.55% with the schematic core and 1.18% with the extracted core once every sample ran (lpf bench, ``signoff sim``), so the row is met over the fixed seeds, with little margin (design notes, Cutoff spread over mismatch; Frozen-code operating points, found at the comparator's tail).
   * - 5
     - About 3.5 series nodes at 80 MHz each raised f3dB by 8 to 14% over corners.
     - critical
     - The excess phase of a core is held to 2.5 degrees at 2 MHz at ss_hot, and C_M absorbs the typical shift.
     - ota bench prints gm_phase_deg; f3db_corners.
   * - 6
     - The spread budget added up to the limit and left out the divider ratio and the preset offset current.
     - major
     - The design target is 0.9% sigma; the step spans four units 6 um wide.
     - cutoff_spread.
   * - 7
     - One CMFB design on 12, 6 and 13.3 pF gives node Y about 27 degrees when node X has 45.
     - major
     - Each instance's bias current, and so its correction gain, is scaled to its node, and the VCM tap is decoupled.
     - cmfb_phase_margin at every corner.
   * - 8
     - The noise budget assumed F = 8 where the cell gives about 24, plus flicker noise.
     - major
     - The budget carries F = 24 and the flicker estimate; the gain cell runs at high overdrive.
     - noise row.
   * - 9
     - The supply budget left out the DAC outputs, bias feeds and cascode branches.
     - major
     - Recounted at about 880 uA after calibration, with the bias feeds scaled.
     - supply_current row.
   * - 10
     - gm_C's mirror gates carry 1 + 4n units, which put its pole near 44 MHz.
     - minor
     - gm_C's mirrors are sized for their own load.
     - ota bench; f3db_corners.
   * - 11
     - Enabled at -40 C and warmed to 125 C with the code frozen, gm follows 1/R of the rppd reference (about 170 ppm/K), and the cutoff drifts by about 2.8% on top of the calibration error.
     - major
     - Fixed. A run at a frozen code showed the case and worse (about -14% from -40 to 125 C at tt), from the squarer's body effect. The squarer is now compensated and gm at a frozen code moves 2.2 to 2.7% peak to peak over temperature and supply.
     - lpf rows drift_low and drift_high: the found code held at -40 and 125 C, 3.0 and 3.6 V, at every corner.
   * - 12
     - THD and the eight-code linearity are bound to the extracted core, but the schematic benches alone judge them.
     - major
     - gc_ota is drawn by layout/gc_ota.tcl from the kit's device generators, with a common-centroid input pair and matched fold sinks, squarers, I_X mirror and output legs. Its configuration runs DRC, LVS and the extraction (capacitance only). The filter's configuration simulates the extracted core in every gm place, with its parallel fingers merged into one device each (tools/merge_fingers.py), because with every finger a device of its own gmin stepping failed and one lpf run took more than 12 minutes (design notes, Filter runs with the extracted core).
     - ota_gm_phase on the extracted core (signoff/ota.toml), the finger fault and the kit-rule scripts (make test); thd at every corner and tuning_linearity at tt in signoff/lpf.toml, extracted core.
   * - 13
     - The master's CMFB injected its offset current on the plate side of the output chopper, so it integrated with one sign for all 16 periods (about 1.9% of gm for 50 nA).
     - major
     - The master's CMFB senses and drives the core's outputs, on the core side of the chopper, so its offset current is chopped with the core's.
     - cutoff_spread; gc_master netlist.
   * - 14
     - A switched ADC sampling capacitor that is reset between samples acts as a damping conductance of about 0.25 pF times the sample rate, which lowers f3dB by about 7% at 16 MS/s.
     - major
     - The ADC interface is now specified: 16 MS/s, 0.5 pF a side, tracking for half of each period, not reset between samples. Each track start then takes C_s (V(t) - V(t - T/2)), about 0.6 uS at 2 MHz, so the lpf and tuning benches load each output with 0.5 pF and 1.64 MOhm to VCM. A resetting sampler takes 8 uS and lowers f3dB by about 7.8%, so the datasheet asks for a buffer or its own trim in that case.
     - adc_load_equivalent (adcload bench: the real kit sampler clocked at 16 MHz against the equivalent load, at the same code).
   * - 15
     - Core M's outputs stayed on the C_M plates during the preset, so its offset current flowed through the hold switches into the divider and moved the target. 1 uA from MON into MOP moved the plates by 5.2 mV (preset bench, tt), about 1.3% of V_target, and the chopper cannot cancel it because it acts only while integrating.
     - major
     - gc_calsw's output decode now includes PRESET, so core M's outputs leave the plates during the preset, and a switch shorts MOP to MON so that its offset current has a path of its own. The same 1 uA now moves the plates by 0.03 mV.
     - preset_offset_current (preset bench, at most 0.2 mV at tt).
   * - 16
     - With VDDD off and VDDA up, the first stage of gc_lsup floated. Each shifter drew 48 to 118 uA from VDDA, and at 125 C and 3.6 V ENH came up high, which can enable the whole analog part.
     - major
     - With VDDD off, A is at VSS and a weak PMOS gated by A, fed from VDDA through two diode drops, lifts the latch's first node, so Y stays low. The diode drops keep that device in weak inversion while A is high. A 5 fF capacitor on the other latch node sets the state while VDDA ramps.
     - lsup_vddd_off, lsup_vddd_off_hot, lsup_vddd_off_current, lsup_vddd_gated and lsup_delay (lshift bench).
   * - 17
     - gc_cal started its search from EN alone. With VDDA or VREF late, the comparator read low, every bit was kept, and code 63 froze with f3dB near 3.2 MHz.
     - major
     - gc_ready raises RDY once the reference current flows, the cascode gates have settled and VCM is inside 0.58 to 1.32 V. RDY is shifted down and ANDed with EN ahead of gc_cal's synchroniser, so the search starts only on a ready analog part. The datasheet gives the sequencing.
     - f3db_vdda_late and f3db_vref_late (lpf bench with VDDA or VREF 3 us after EN), with vdda_late_absent and vref_late_absent, which hold the late supply below 50 mV 1.5 us after EN (until they were added, the late runs had held it at twice its value: design notes, Late supplies held at twice their value), and the ready rows (ready bench).
   * - 18
     - The ota bench loaded gm_C's core without its second output set, which read 1.92 degrees of excess phase at ss_hot instead of 2.33.
     - minor
     - The ota bench loads GP and GN with gc_outpair as the filter does.
     - ota_gm_phase.
   * - 19
     - Without a clock, neither core B0 nor core M joined node X to node Y, so the filter passed nothing while it drew its full current.
     - minor
     - Core B0 is enabled from EN and not SWAP, so an uncalibrated filter still filters at the DAC's reset code.
     - gc_calsw and gc_master netlists; the lpf bench's test tone before the search ends.
   * - 20
     - DONE rose before the swap had settled, and the settling time was taken from a DC input whose level does not depend on the code.
     - minor
     - gc_cal holds SWAP for 24 cycles before DONE, and the time to ready is taken from the envelope of a 2 MHz test tone, whose size the cutoff sets.
     - calibration_time (lpf bench prints t_done_us and t_ready_us).
   * - 21
     - Two typical mismatch samples stopped at an operating point, with the divider's rppd units reporting voltages beyond their vmax, so the mismatch rows had no value there.
     - major
     - Fixed at its cause. The divider was not it (18 units instead of 96 made every sample stop). The failing operating points exist and Newton converges from a powered-up state; ngspice's transient operating point named the disabled comparator's tail, which carried the input pair's wells. The wells are now on VDDA, and every one of ten typical seeds converges there (standalone runs at -40 C and 3.6 V, extracted core), and every sample of the lpf bench runs (``signoff run signoff/lpf.toml``, extracted core).
     - f3db_mismatch, cutoff_spread and thd_mismatch, every sample of every corner (lpf bench); the comparator rows (comp bench).
   * - 22
     - Five of eight typical samples missed -40 dB of THD; the second harmonic grows with the output offset through the core's third-order term, and partly with each core's own imbalance.
     - major
     - Not met. The attribution of row 29 replaces the earlier reading that the offset is spread over every device group. Three earlier attempts on the core and three of row 29 are recorded; a start-up offset trim at node X is the lever left.
     - thd_mismatch (pending); the datasheet gives the output offset over the samples.
   * - 23
     - The 6-bit search quantizes gm in steps of 1.26% at tt, about 0.36% sigma of the spread.
     - minor
     - Kept at six bits: the spread is met over the fixed seeds with the quantization in it, and a seventh bit would add 30 cycles (1.9 us) to the 239 of the sequence and take the quantization's 0.36% to 0.18%, which moves the total sigma by about 0.04%.
     - cutoff_spread; calibration_time.
   * - 24
     - gc_ready ignored the VDDA level: with VDDA ramped over 30 us, RDY rose at 1.28 V (1.38 V at ss_cold), the strobes came at VDDA 1.71 to 2.74 V and the search found code 60 (2.969 MHz at 3.3 V).
     - major
     - A VDDA level check in gc_ready, a 31-unit rppd tap of VDDA against VCM in a PMOS pair that reads a low supply by default. RDY rises at 2.80 V and falls at about 2.26 V at every corner.
     - ready_vdda_rise and ready_vdda_fall (ready bench, 30 us ramp, every corner); f3db_vdda_ramp (lpf bench, tt).
   * - 25
     - The 20 us start-up counted from EN, which may come before the supplies: with VREF rising as 1.2 V (1 - exp(-t / 10 us)) DONE came 27.8 us after EN.
     - minor
     - The datasheet counts the 20 us from the last of EN rising, VDDA reaching 3.0 V and VREF reaching 1.0 V, and the lpf post prints that time.
     - startup_vref_slow and startup_vdda_ramp (lpf bench, tt), f3db_vref_slow.
   * - 26
     - No planted fault moved a figure of the model: the DAC-leg patch was judged on the transistor tuning line only.
     - major
     - The same patch has a second named fault entry on model_agreement, and its first lines name both rows. It reads 23.09% at tt against 0.157% without it.
     - The idac_leg_model fault (model bench at every corner).
   * - 27
     - The reset test first sampled after a clock edge, so with the synchroniser's asynchronous clear removed it still read no unknown output.
     - minor
     - EN and RDY start unknown and step low at 1 ns, and every output is sampled each nanosecond up to the first edge. The slip reads 12 unknown outputs.
     - logic_reset; the sync_clear fault.
   * - 28
     - The measurement library read a four-column table as a three-column one, dropped a numeric first row as a header, and the model bench kept the first of two capacitor arrays on a node.
     - minor
     - Exact column counts, a header only as wr_vecnames writes it, an error on any value that is not finite and on a second array on a node.
     - ``tests/test_gcmeas.py`` and ``tests/test_model.py``.
   * - 29
     - The plan's first reading of the THD over mismatch summed 1.5 k3 u A core by core and budgeted on the output offset, which would have put area into devices that make no second harmonic.
     - major
     - HD2 was attributed per core and device group on the transistors with every other draw kept (design notes, Second harmonic and drift over mismatch, attributed). The gain cells of cores A and C come first (the squarer diode and its copy), then the PMOS and the NMOS legs; the input pairs, the bias devices and cores B0 and M make none. HD2 over ten samples reads 1.70% rms at tt, 2.74% at ss_cold and 4.07% at ff_cold. Squarers twice as long halve it but read 3.05 degrees of excess phase; an ideal offset trim at node X lowers it 2 to 4.6 times. Not met: a start-up trim is the lever left, and it needs its own review.
     - thd_mismatch and thd_mismatch_corners (pending); the attribution tables in the design notes.
   * - 30
     - The proposed trim nulls the filter's DC output offset with the input at VCM. A sample whose only offset is a 20 mV difference between the input pairs of A and C makes no second harmonic untrimmed, and the trim would turn it into a leg-type offset of -1.06 uA at node X, about 1.16% HD2 (-38.7 dB).
     - critical
     - Not built. Null the filter's DC curvature instead, V_Y(+V) + V_Y(-V) - 2 V_Y(0) with about 75 mV from two new divider taps, which also cancels the trim comparator's offset, or trim inside cores A and C. On the transistors the pairs' offsets moved the output offset by about 2 mV in the attributed samples, so the case is rarer than the plan's reading, but it is not excluded.
     - Runs with only a pair, only a cell and only a leg offset of 20 mV, where the trimmed THD must never be worse; ten samples at tt with THD per sample.
   * - 31
     - Even the ideal trim current left three of the five worst samples above -40 dB (0.59 to 2.53% HD2), and the samples that pass untrimmed were not run with it.
     - major
     - Not built. The trim is judged on ten samples at tt, ss_cold and ff_cold before it is adopted.
     - That run, with THD and the trim code per sample.
   * - 32
     - A range of plus or minus 2.5 uA covers about 2.4 sigma of the current that nulls the offset (21 mV sigma at 20 mV a uA), so about 1.7% of parts would saturate it, and the measured range came from five samples picked by their distortion.
     - major
     - Not built. Size the range from 30 samples a corner and at least 4 sigma.
     - Mismatch runs that print the trim code and fail at either end of the range.
   * - 33
     - Deciding one trim bit at each trial code of the master search measures the offset at the wrong gm (11% low for bit 3 at ff_cold with a final code of 14), which leaves up to about 3.8 LSB.
     - minor
     - Not built. A redundant search whose last step runs at the final code, about 1.9 us more.
     - Residual output offset after calibration at tt and ff_cold, within one LSB.
   * - 34
     - An unchopped trim comparator with 1.5 mV sigma is about one LSB of the trim.
     - minor
     - Not built. Swap its inputs between two decisions or auto-zero it; the curvature target of row 30 cancels it as well.
     - A run with a planted 4.5 mV comparator offset.
   * - 35
     - A sign-magnitude trim DAC under a plain successive-approximation rule ends at the wrong end of the range for a negative target.
     - minor
     - Not built. Offset-binary coding, or decisions inverted after a negative sign bit.
     - The logic bench with a negative and a positive target.
   * - 36
     - Off C_M in the preset, core M's outputs left the master's CMFB about 0.5 pF, and its loop oscillated (-36 degrees at tt, cmfb bench, extracted core).
     - major
     - 4.7 pF switched onto each output in the preset only.
     - cmfb_preset_phase_margin, cmfb_preset_ripple.

The same review found sound: the swap of core M into the gm_B place (the gm_B and gm_Cd offsets enter node X, so the trim sees the same with either core), the settling of one bit (0.56 us at worst), the noise of the DAC and of the input switches (under 1 uV on 285 uVrms), the DAC tracking the bias reference over temperature, the isolation of the input during calibration, the headroom and the supply current (about 840 uA).
