guaranteedcutoff datasheet
==========================

guaranteedcutoff is a second-order Butterworth low-pass filter for the input of an ADC. Its -3 dB frequency is trimmed to 2.0 MHz by a start-up calibration that runs once after enable and then stops its clock. The filter is fully differential, with its inputs and outputs at a 0.9 V common mode, and it drives the ADC's 0.5 pF sampling capacitors directly.

Every figure below comes from a simulation of the schematic (no layout has been drawn yet) with the IHP SG13G2 models, and names the run that made it.

Operation
---------

You drive EN high with CLK running and VREF present. The logic synchronises EN, waits 2 us for the bias and the common-mode loops to settle, and then searches the 6-bit code, most significant bit first, in 30 clock cycles a bit. DONE rises about 13.4 us after EN, and the filter output is settled within 1% by about 13.7 us. CODE holds the result. A new calibration runs only after EN has been low.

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
     - 1.2 V reference, loaded by the 21 kOhm divider (57 uA)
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
     - filtered output, common mode 0.9 V, 0.5 pF load each
   * - VCM
     - output
     - 0.9 V common-mode reference for the driving stage (divider tap, decoupled by 20 pF)
   * - DONE, CODE[5:0]
     - output
     - calibration finished, and the code it found, VDDD levels

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Worst over corners
     - Limit
     - Run
   * - -3 dB frequency after calibration
     - 2.034 MHz
     - 2.047 MHz (ss_cold)
     - 1.9 to 2.1 MHz
     - lpf
   * - f3dB with the code frozen over -40 to 125 C, 3.0 to 3.6 V
     - 1.994 MHz
     - 2.047 MHz (ss_hot, ss_cold)
     - 1.9 to 2.1 MHz
     - lpf
   * - Enable to calibrated and settled
     - 13.74 us
     - 13.77 us (ff_cold)
     - 20 us
     - lpf
   * - THD, 150 mV peak differential at 100 kHz
     - -49.8 dB
     - -44.5 dB (ss_cold)
     - -40 dB
     - lpf
   * - Output noise, 1 kHz to 10 MHz, from .noise
     - 283.7 uVrms
     - 297.9 uVrms (ss_hot)
     - 300 uVrms at tt
     - lpf
   * - VDDA current after calibration
     - 0.826 mA
     - 0.987 mA (ss_hot)
     - 1.2 mA at tt
     - lpf
   * - f3dB against code, deviation from a line
     - 0.53%
     -
     - 3% at tt
     - tuning

All figures are from the schematic, `signoff sim signoff/lpf.toml BENCH --samples 0`. The noise is that of .noise at the calibrated state; ngspice has no periodic noise analysis, so the noise of the clocked calibration is not included (its clock is gated off after the search).

Curves
------

The curves are drawn by ``tools/plot_datasheet.py`` (``make plots``) from the typical runs of the lpf and tuning benches, schematic. The committed pictures come from ``make typical`` and ``make plots`` of this version.

.. image:: img/response_tt.png

.. image:: img/calibration_tt.png

.. image:: img/tuning_tt.png

.. image:: img/noise_tt.png

Limitations
-----------

The items below are not met or not built yet, and stand in ``signoff/pending``.

- The cutoff spread over mismatch is 1.50% sigma/mean at tt against 1.2%, over the eight of ten fixed-seed samples that ran (lpf, schematic). The calibration sets the master core, which becomes gm_B; gm_C is a separate core whose mismatch enters the cutoff at half weight.
- Two of the ten typical mismatch samples stop at an operating point of a forced-code AC run, so the mismatch rows are not measured in every sample.
- The ADC's sampling capacitors are taken as a fixed 0.5 pF load. A capacitor that is reset every sample damps the output node and lowers the cutoff (7% at 16 MS/s in one run), so the ADC interface must be agreed.
- THD over mismatch reads -30.8 to -45.5 dB over the eight typical samples that ran, five above -40 dB (lpf, schematic): the cores' third-order term acts on the DC offsets that mismatch leaves at the filter's nodes (26 to 39 mV at the output in the worst samples).
