guaranteedcutoff datasheet
==========================

guaranteedcutoff is a second-order Butterworth low-pass filter for the input of an ADC. Its -3 dB frequency is trimmed to 2.0 MHz by a start-up calibration that runs once after enable and then stops its clock. The filter is fully differential, with its inputs and outputs at a 0.9 V common mode, and it drives the ADC's 0.5 pF sampling capacitors directly.

Every figure below comes from a simulation with the IHP SG13G2 models and names the run that made it and its view. The transconductor core gc_ota is drawn, and every figure of the filter comes from runs with its extracted netlist (wiring capacitance, parallel fingers merged into one device) in every gm place and the schematics of the other blocks.

Operation
---------

You drive EN high with CLK running. The search waits for the analog part: gc_ready raises RDY once the reference current flows, the cascode gates have settled, VCM lies inside 0.58 to 1.32 V and VDDA has reached about 2.8 V, and RDY is combined with EN ahead of the logic's synchroniser. RDY drops again below about 2.25 V of VDDA. Both VDDA levels are set against VCM, so they scale with VREF. EN can therefore rise before VDDA or VREF, in any order. Once the analog part is ready, the logic waits 2 us for the bias and the common-mode loops to settle and then searches the 6-bit code, most significant bit first, in 30 clock cycles a bit. DONE rises 15.9 us after EN with every supply present (tt), 24 cycles after core M has taken the gm_B place, and the output is settled within 1% of a 2 MHz tone by 16.5 us. CODE holds the result. A new calibration runs after EN has been low, and also when RDY drops, for example when VDDA or VREF is lost and comes back.

Without a clock the logic stays idle, and the filter still filters through its own second transconductor at the DAC's reset code, but uncalibrated. Only DONE tells you that the cutoff has been trimmed.

During the search the filter already passes signal through its own second transconductor. When the search ends, the calibrated master transconductor replaces it, so the filter's cutoff no longer depends on how well two cores match.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDDA
     - supply
     - 3.3 V analog supply (3.0 to 3.6 V)
   * - VDDD
     - supply
     - 1.2 V logic supply (1.08 to 1.32 V)
   * - VSS
     - supply
     - ground
   * - VREF
     - input
     - 1.2 V reference, loaded by the 21 kOhm divider (57 uA); it can rise after EN
   * - CLK
     - input
     - 16 MHz clock, VDDD levels
   * - EN
     - input
     - enable, VDDD levels; high starts a calibration
   * - INP, INN
     - input
     - differential input, common mode 0.9 V
   * - OUTP, OUTN
     - output
     - filtered output, common mode 0.9 V, for the ADC interface below
   * - VCM
     - output
     - 0.9 V common-mode reference for the driving stage (divider tap, decoupled by 20 pF)
   * - DONE, CODE[5:0]
     - output
     - calibration finished, and the code it found, VDDD levels

Output load
-----------

The cutoff is trimmed for an ADC that samples OUTP and OUTN at 16 MS/s on 0.5 pF a side, tracks for half of each period and holds for the other half, and does not reset its sampling capacitors between samples. Each track then starts from the previous sample's charge and takes C_s (V(t) - V(t - T/2)) from the output, which acts at 2 MHz as about 0.6 uS from each output to the common mode. Every f3dB figure below carries this load as its equivalent, 0.5 pF and 1.64 MOhm from each output to VCM. A run with the real sampler (kit switches and cap_cmim clocked at 16 MHz) read f3dB 0.14% below the run with the equivalent load at the same code (2.0205 against 2.0234 MHz, adcload bench of ``signoff run signoff/lpf.toml``, tt, extracted core).

If your ADC resets its sampling capacitors between samples, each output sees fs C_s, 8 uS at 16 MS/s, and the cutoff falls by about 7.8% at the calibrated code. Such an ADC needs a buffer between it and the filter, or its own trim.

Characteristics
---------------

The corners are those of the specification: tt (3.3 V, 27 C), ss_hot (slow MOS, 3.0 V, 125 C), ss_cold (slow MOS, 3.0 V, -40 C) and ff_cold (fast MOS, 3.6 V, -40 C), each with its passives' corner. Every figure comes from ``signoff run signoff/lpf.toml`` or ``signoff run signoff/ota.toml`` of this version, or from ``signoff sim`` of the bench named, with the view given. 

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
     - Bench, view
   * - Code found
     - 24
     - 42
     - 42
     - 11
     - 0 to 63
     - lpf, extracted core
   * - -3 dB frequency after calibration (MHz)
     - 1.996
     - 1.996
     - 2.022
     - 1.995
     - 1.9 to 2.1
     - lpf, extracted core
   * - f3dB with the code frozen over -40 to 125 C and 3.0 to 3.6 V (MHz)
     - 1.950 to 1.959
     - 1.991 to 2.021
     - 1.991 to 2.021
     - 1.990 to 2.006
     - 1.9 to 2.1
     - lpf, extracted core
   * - Enable to calibrated and settled (us)
     - 16.53
     - 16.73
     - 17.23
     - 16.43
     - 20
     - lpf, extracted core
   * - THD, 150 mV peak differential at 100 kHz (dB)
     - -49.4
     - -55.5
     - -44.2
     - -44.9
     - -40
     - lpf, extracted core
   * - Output noise, 1 kHz to 10 MHz, from .noise (uVrms)
     - 285.0
     - 298.5
     - 218.0
     - 281.7
     - 300 at tt
     - lpf, extracted core
   * - VDDA current after calibration (mA)
     - 0.826
     - 0.987
     - 0.599
     - 0.765
     - 1.2 at tt
     - lpf, extracted core
   * - f3dB against code, worst deviation from a line (%)
     - 0.55
     -
     -
     -
     - 3 at tt
     - tuning, extracted core
   * - Smallest CMFB phase margin, every loop and each state of the search (degrees)
     - 71.1
     - 75.1
     - 72.7
     - 66.9
     - 45
     - cmfb, extracted core
   * - Excess phase of one core's gm at 2 MHz (degrees)
     - 2.09
     - 2.34
     - 2.29
     - 1.91
     - 2.5
     - ota, extracted core
   * - Comparator decision at 1 mV (ns)
     - 5.17
     - 7.68
     - 5.42
     - 3.75
     - 20
     - comp, schematic
   * - DAC settling to half an LSB after a code step (ns)
     - 21
     - 41
     - 15
     - 141
     - 375
     - idac_settle, schematic

The 20 us start-up time counts from the last of three events: EN rising, VDDA reaching 3.0 V and VREF reaching 1.0 V. With VDDA ramped from 0 V over 30 us the output settled 13.8 us after VDDA reached 3.0 V (code 24, 1.996 MHz), and with VREF rising as 1.2 V (1 - exp(-t / 10 us)) it settled 10.8 us after VREF reached 1.0 V (code 24, 1.996 MHz), 28.5 us after EN (``signoff sim signoff/lpf.toml lpf --corner tt --at vdda_ramp=30e-6``, and likewise ``vref_tau=10e-6``, extracted core). With VDDA or VREF held at 0 V until 3 us after EN, f3dB read 1.996 MHz at tt, the code of the run on time, and the output settled by 19.7 us (VDDA late) and 19.4 us (VREF late) (``signoff sim signoff/lpf.toml lpf --corner tt``, extracted core). The noise is that of .noise at the calibrated state. ngspice has no periodic noise analysis, so the noise of the clocked calibration is not included, and the clock is gated off after the search.

Timing
------

The calibration logic counts cycles of the 16 MHz clock (T = 62.5 ns) once EN and RDY are both high. These counts are those of the RTL, as its own bench checks them.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
   * - enable synchronised
     - 3
   * - bias and common-mode settling, PRESET high
     - 32
   * - each bit: preset while the trial code settles
     - 12
   * - each bit: integration, CHOP toggled after 8
     - 16
   * - each bit: strobe and decision
     - 2
   * - six bits, most significant first
     - 180
   * - swap of core M into the gm_B place, then DONE
     - 24
   * - EN and RDY high to DONE
     - 239 (14.94 us)

Behavioural model
-----------------

``model/gc_lpf.va`` is a Verilog-A model of the filter for system simulation, compiled by OpenVAF. It is linear and continuous-time, with the code as a parameter. It computes I_X = ix_base + ix_step x code, gm = kt x I_X + gm0 for every transconductor, one first-order lag a core for its excess phase at 2 MHz, and the two capacitor nodes with their common mode held at VCM. It has no distortion, noise or calibration sequence, so you set the code that the calibration would find (the table above gives it at each corner).

Its ports are inp, inn, outp, outn, vcm and vss. The outputs are node Y, so you attach the ADC's load outside it, as for the IP. Compile it with ``openvaf model/gc_lpf.va``, load the result in ngspice with ``pre_osdi gc_lpf.osdi``, and instantiate it as ``N1 inp inn outp outn vcm 0 lpf`` with ``.model lpf gc_lpf code=24`` and the parameters of your corner. ``make model`` fits them from block simulations of gc_ota, gc_idac and the node loads at every corner and compares the model's f3dB at code 32 with a whole-filter AC run of the transistors. These are the fitted values of this version (``signoff sim signoff/lpf.toml model``, extracted core).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ix_base (uA)
     - 3.939
     - 4.670
     - 2.690
     - 3.617
   * - ix_step (nA)
     - 93.65
     - 111.03
     - 63.97
     - 85.99
   * - kt (uS/uA)
     - 6.843
     - 5.098
     - 9.397
     - 8.494
   * - gm0 (uS)
     - 7.197
     - 6.669
     - 4.192
     - 6.077
   * - phase_deg (degrees at 2 MHz)
     - 2.079
     - 2.329
     - 2.277
     - 1.901
   * - cx, node X, one side (pF)
     - 11.650
     - 12.786
     - 12.791
     - 10.507
   * - cy, node Y, one side without the load (pF)
     - 5.233
     - 5.723
     - 5.721
     - 4.737
   * - f3dB at code 32, model against transistors (MHz)
     - 2.218, 2.215
     - 1.787, 1.781
     - 1.789, 1.791
     - 2.725, 2.726

The model's f3dB agrees with the transistors' within 0.31% at code 32 over the corners, against 3%. The straight line of gm against I_X departs from the core's gm by at most 0.74% over the DAC's range. ``make tuning``, last run on the version before the master's preset load, compared the two at nine codes across the range at every corner, where they agreed within 1.92% (tuning table, ``doc/model_tuning_table.rst``); the load moved the transistors' f3dB at code 32 by at most 0.13% (ss_cold; model bench of ``signoff run signoff/lpf.toml`` of this version, extracted core).

Curves
------

``tools/plot_datasheet.py`` (``make plots``) draws the first four curves from the run folders of ``signoff run signoff/lpf.toml`` of this version (extracted core): the response at the calibrated code at every corner, the calibration transient, the output noise density and the tuning bench's eight codes at tt. ``model/tuning_sweep.py`` (``make tuning``) draws the model's f3dB over all 64 codes with the transistors' spot checks, and ``tools/plot_layout.py`` the drawn core.

.. image:: img/response_corners.png

.. image:: img/calibration_tt.png

.. image:: img/noise_tt.png

.. image:: img/tuning_tt.png

.. image:: img/model_tuning.png

.. image:: img/gc_ota_layout.png

Over mismatch
-------------

Ten fixed-seed mismatch samples at the typical corner (``signoff run signoff/lpf.toml`` of this version in the checkout, extracted core in every gm place, every block with the kit's mismatch models) gave these figures. Ten samples fix sigma only to about 25%. A DC-coupled sensor path must allow for the output offset.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Mean
     - Sigma
     - Worst
     - Limit
   * - -3 dB frequency after calibration
     - 1.980 MHz
     - 0.85%
     - 1.957 MHz
     - 1.2% sigma/mean
   * - THD, 150 mV peak differential at 100 kHz
     -
     -
     - -30.0 dB (four of ten above -40 dB)
     - -40 dB (project row)
   * - Output DC offset, differential
     - -9.6 mV
     - 19.2 mV
     - -41.5 mV
     -
   * - Output noise, 1 kHz to 10 MHz
     - 284.3 uVrms
     - 14.4 uVrms
     - 312.8 uVrms (one of ten above 300)
     - 300 uVrms (project row)
   * - f3dB with the code frozen, -40 to 125 C, 3.0 to 3.6 V
     -
     -
     - 1.880 MHz at -40 C (two of ten below 1.9 MHz)
     - 1.9 to 2.1 MHz (project rows)

A run of 30 samples on a seed that CI does not use (``make montecarlo``) was stopped after 11 samples had reached their frozen-code runs. Of those, 8 gave every figure: THD -50.8 to -37.7 dB (one above -40 dB), noise 276.2 to 304.2 uVrms (two above 300) and f3dB 1.967 to 2.018 MHz; the other 3 stopped at the frozen-code operating point at -40 C and 3.6 V in the simulator. Its table is not written yet.

The cutoff follows gm_B (gm_Cfb / gm_Cd) / C2, where gm_B is the calibrated master core. Its spread comes from the master's gm in the filter against its gm during the search, which the offsets of the other cores move through the core's third-order term, from the 6-bit quantization and from the comparator's offset (about 0.2 of a code sigma). The second harmonic that dominates THD over mismatch comes mostly from the gain cells of the first and third transconductors, whose squarer devices set each side's standing current, and then from their mirror legs. The frozen-code cutoff moves more over temperature in a mismatched part than at the corners, because the master core's squarer temperature compensation is a difference of two large terms: calibrate again (take EN low, then high; the filter is off while EN is low and its cutoff follows the search until DONE, about 16 us later) after the die temperature has moved by tens of kelvin since the last calibration. The figures above come from a calibration at 27 C and runs at -40 and 125 C; a finer bound on the temperature step was not simulated.

Limitations
-----------

The items below are not met or not built yet, and stand in ``signoff/pending``.

- THD over mismatch misses -40 dB in four of the ten typical samples and in both samples at ss_cold and ff_cold, and the noise of one typical sample exceeds 300 uVrms (above).
- In some mismatch samples the simulator cannot find the forced-code operating point at -40 C (ff_cold sample 1 of the checkout's run, and three of eleven samples on another seed at -40 C and 3.6 V), so those samples give no figure.
- With the code frozen, a mismatched part can leave 1.9 to 2.1 MHz when its temperature moves far from the temperature of its calibration (1.880 MHz at -40 C in one typical sample); calibrate again after such a change.
- At crossings of the ranges beyond the four corners, gm r_out falls below 1000 at fast or slow transistors with low-resistance passives and 125 C, and the frozen-code cutoff reads 1.799 MHz at slow transistors with low-resistance passives (calibrated at 27 C, held at 125 C and 3.0 V) and 2.116 MHz with those passives after a calibration at 125 C and 3.0 V (held at -40 C). Before the master's preset load was added, every calibration at the crossings, with the supplies on time or late, found its code within 1.957 to 2.015 MHz (lpf bench, ``signoff sim benches/crossings.toml``, extracted core; design notes, Crossings).
- The master's preset load holds the charge of the last preset after the search and leaks slowly, and the off switch's load on the filter follows its level: the cutoff at ss_cold read 0.14% higher with the load near 0 V than near 0.9 V (lpf bench, two whole ``signoff run signoff/lpf.toml`` runs of this netlist, one with Newton started at 0.9 V, extracted core; design notes, Master's common-mode loop in the preset).
- The second, programmable cutoff range is not defined yet.
