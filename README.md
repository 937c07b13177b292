# guaranteedcutoff

guaranteedcutoff is a calibrated gm-C low-pass filter IP for IHP SG13G2, meant as the anti-alias filter ahead of an ADC. It is a fully differential Butterworth biquad (Q = 0.707) whose -3 dB frequency is set by the bias current of three transconductors. After enable, a start-up calibration sets that current so that the cutoff lands at 2.0 MHz within 5% from -40 to 125 C and from 3.0 to 3.6 V. The analog blocks use sg13_hv MOS devices, rppd resistors and cap_cmim capacitors, and the calibration sequencer is synthesisable SystemVerilog.

Each transconductor is a balanced-output OTA whose gm is linear in a bias current, gm = K_T x I_X: a PMOS fully differential input pair is folded onto a translinear gain cell of MOS current squarers with cascoded 1:2 dual-output mirrors ("A balanced output CMOS OTA with wide linear current tunable range", Kaewdang and Surakampontorn, section 2). A master copy of the transconductor integrates a 50 mV step from an rppd divider onto a cap_cmim capacitor for 16 clock periods, chopped at half time, and a StrongARM comparator compares the result with a second tap. A successive-approximation search over a 6-bit current DAC sets gm/C to a ratio of clock period, resistors and capacitors. When the search ends, the calibrated master itself takes the place of the filter's second transconductor.

```
   VREF 1.2 V                                          CLK 16 MHz   EN
      |                                                    |         |
 +------------+ taps T1P/T1N, T2P/T2N    +------------------+   +------------+
 | gc_divider |------------------------->| gc_master        |   | gc_cal (SV)|
 | rppd string|--- VCM 0.9 V ---+        | core M, C_M,     |   | SAR, clock |
 +------------+                 |        | chopper, preset  |   | gate       |
                                |        +------------------+   +------------+
 +---------+ I_B I_Y  +---------+       cmp |  ^ I_X   ^ preset chop swap   ^ cmp
 | gc_bias |--------->| gc_idac |-- I_X --> | gc_comp StrongARM -- gc_lsdn -+
 +---------+          +---------+  x4       |                 code, strobe via gc_lsup
                                            | after the search core M moves to gm_B
 INP/INN --> [gm_A] --> node X (C2) --> [gm_B: core B0, then M] --> node Y (C1) --> OUTP/OUTN
                          ^   gc_cmfb                                   |   gc_cmfb
                          +------------- [gm_C, two balanced outputs] <-+
```

## Results

Every figure below is from the schematic (no layout is drawn yet), from `signoff sim signoff/lpf.toml BENCH --samples 0` runs of this version (the CI's `signoff run` gave the same lpf figures at every corner), at the corners of the specification. The limits are the specification's.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Bench |
|---|---|---|---|---|---|---|
| Code found | 25 | 45 | 44 | 12 | 0 to 63 | lpf |
| -3 dB frequency after calibration (MHz) | 2.013 | 2.048 | 2.045 | 2.019 | 1.9 to 2.1 | lpf |
| f3dB with the code frozen, -40 to 125 C and 3.0 to 3.6 V (MHz) | 1.971 to 1.974 | 2.042 to 2.068 | 2.025 to 2.045 | 2.011 to 2.032 | 1.9 to 2.1 | lpf |
| Enable to calibrated and settled (us) | 13.72 | 13.71 | 13.71 | 13.76 | 20 | lpf |
| THD, 150 mV peak at 100 kHz (dB) | -49.9 | -56.1 | -44.6 | -45.4 | -40 | lpf |
| Output noise, 1 kHz to 10 MHz (uVrms) | 286.8 | 299.3 | 219.0 | 282.1 | 300 at tt | lpf (.noise) |
| VDDA current after calibration (mA) | 0.825 | 0.991 | 0.599 | 0.764 | 1.2 at tt | lpf |
| f3dB against code, worst deviation from a line (%) | 0.51 | | | | 3 at tt | tuning |
| Smallest CMFB phase margin (deg) | 73.9 | | | 70.8 | 45 | cmfb |
| Bias start-up (us) | | 1.15 | | 1.01 | 2 | bias |
| Excess phase of gm at 2 MHz (deg) | | 1.87 | | 1.52 | 2.5 | ota |

The CI's `signoff run` of this version gave the same nominal figures. In that run most mismatch samples stopped at the operating point of their forced-code AC run (9 of 10 at tt, 6 of 8 at the other corners), so f3db_mismatch and cutoff_spread were not measured; an earlier version gave a spread of 1.58% sigma/mean against 1.2%. Both stand in `signoff/pending`. The model, the logic bench, the OpenROAD flow and the drawn core are not built yet.

One lpf run (calibration transient with the logic in d_cosim, AC, noise and the four frozen-code AC runs) takes about 3.6 minutes of CPU at tt on this machine (3 min 42 s for the first whole run), one ngspice thread.

## Set-up

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim and `vlnggen` | every simulation, and the logic through Verilator |
| Verilator | the calibration logic inside ngspice |
| IHP SG13G2 kit under `PDK_ROOT` | device models |
| Python 3 with venv | measurements and plots (numpy, scipy, matplotlib and pytest are installed into `build/venv` from `requirements.txt`) |

Two commands do the whole set-up on a fresh machine:

```
make typical    # builds the logic and the Python environment, then runs the filter at 27 C and 3.3 V
make test       # unit tests, then signoff run on every configuration in signoff/
```

`make typical` enables the circuit at 0.5 us, calibrates it with a 100 mV differential DC input, applies a 150 mV peak 100 kHz tone from 20 us, and prints the code, the -3 dB frequency (from an AC run at the found code in the same session), the THD and the other figures of the lpf bench. `make corners` runs the same at every corner of the specification, then two fixed-seed mismatch samples at the typical corner. `make plots` redraws the datasheet curves from the last typical lpf run and a fresh tuning run. `make layout`, `make extract`, `make model` and `make tuning` are not built yet and stop with a message.

## Files

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block; `gc_master`, `gc_biquad` and `gc_analog` are the levels above |
| `rtl/` | `gc_cal.sv`, the calibration sequencer, and its d_cosim wrapper |
| `benches/` | ngspice decks and the scripts that take their figures |
| `tools/` | measurements (`gcmeas.py`), the divider generator and the plot script |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
| `tests/` | unit tests, test cases and planted faults |

Every open item stands in `signoff/pending` with its reason, and CI prints that list.
