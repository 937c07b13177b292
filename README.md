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

Every row below comes from `signoff run signoff/lpf.toml` of this version in the checkout, and the ota rows also from `signoff run signoff/ota.toml` of the version before, which has the same core. In the filter's configuration every gm place holds the drawn core gc_ota as extracted (wiring capacitance, each set of parallel fingers merged into one device by `tools/merge_fingers.py`); every other block is its schematic. The ota rows are given from both configurations: lpf.toml runs the merged netlist, ota.toml Magic's own. The limits are the specification's.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Bench, view |
|---|---|---|---|---|---|---|
| Code found | 24 | 42 | 42 | 11 | 0 to 63 | lpf, extracted core |
| -3 dB frequency after calibration (MHz) | 1.996 | 1.996 | 2.022 | 1.995 | 1.9 to 2.1 | lpf, extracted core |
| f3dB with the code frozen, -40 to 125 C and 3.0 to 3.6 V (MHz) | 1.950 to 1.959 | 1.991 to 2.021 | 1.991 to 2.021 | 1.990 to 2.006 | 1.9 to 2.1 | lpf, extracted core |
| Enable to calibrated and settled (us) | 16.53 | 16.73 | 17.23 | 16.43 | 20 | lpf, extracted core |
| THD, 150 mV peak at 100 kHz (dB) | -49.4 | -55.5 | -44.2 | -44.9 | -40 | lpf, extracted core |
| Output noise, 1 kHz to 10 MHz (uVrms) | 285.0 | 298.5 | 218.0 | 281.7 | 300 at tt | lpf (.noise), extracted core |
| VDDA current after calibration (mA) | 0.826 | 0.987 | 0.599 | 0.765 | 1.2 at tt | lpf, extracted core |
| f3dB against code, worst deviation from a line (%) | 0.55 | | | | 3 at tt | tuning, extracted core |
| Smallest CMFB phase margin, every loop and each state of the search (deg) | 71.1 | 75.1 | 72.7 | 66.9 | 45 | cmfb, extracted core |
| Bias start-up (us) | 1.07 | 1.15 | 1.15 | 1.01 | 2 | bias, schematic |
| Excess phase of gm at 2 MHz (deg) | 2.09 | 2.34 | 2.29 | 1.91 | 2.5 | ota, extracted core (both configurations) |
| gm r_out at 0.70 to 1.10 V | 2089 | 1220 | 2228 | 1975 | 1000 | ota, extracted core (lpf.toml) |
| f3dB with the sampler against its equivalent load (%) | -0.14 | | | | 0.5 | adcload, extracted core |
| Comparator decision at 1 mV (ns) | 5.17 | 7.68 | 5.42 | 3.75 | 20 | comp, schematic |
| Comparator offset on the C_M plates, sigma over 16 samples (mV) | 1.07 | | 0.94 | | 1.5 | comp_offset, schematic |
| VDDA at which RDY rises, falls on a slow ramp (V) | 2.81, 2.26 | 2.80, 2.27 | 2.80, 2.27 | 2.81, 2.25 | 2.7 to 2.95, 2.0 to 2.5 | ready, schematic |
| DAC range, I_X at code 63 against code 0 | 2.498 | 2.498 | 2.498 | 2.498 | 2.45 to 2.55 | idac, schematic |
| DAC settling to half an LSB (ns) | 21 | 41 | 15 | 141 | 375 | idac_settle, schematic |
| Divider ratio, target against step | 8.000 | 8.000 | 8.000 | 8.000 | 7.99 to 8.01 | divider, schematic |
| Model f3dB against the transistors at code 32 (%) | 0.16 | 0.31 | 0.16 | 0.05 | 3 | model, Verilog-A against extracted core |
| Logic bench failures, unknown outputs after reset | 0, 0 | | | | 0, 0 | logic, RTL in Icarus |
| Logic flow: worst slack at the slow and fast corners (ns), routing violations | 0.329, 0.108, 0 | | | | at least 0, at least 0, 0 | flow, gc_cal through the kit's OpenROAD flow |

The start-up cases ran at tt in the checkout's run (extracted core). With VDDA ramped from 0 V over 30 us, the search found code 24 (1.996 MHz) and the output settled 13.8 us after VDDA reached 3.0 V; with VREF rising as 1.2 V (1 - exp(-t / 10 us)) it found code 24 (1.996 MHz) and settled 10.8 us after VREF reached 1.0 V; with VDDA or VREF held at 0 V until 3 us after EN it found code 24 and settled 19.7 and 19.4 us after EN. The 20 us count from the last of EN, VDDA at 3.0 V and VREF at 1.0 V.

Over mismatch (the same run, extracted core) the ten typical samples spread 0.85% sigma/mean (1.957 to 2.004 MHz, mean 0.8% below the nominal run), read -48.2 to -30.0 dB of THD with four above -40 dB, and 266.1 to 312.8 uVrms of noise with one above 300; with the found code frozen they read 1.880 to 1.977 MHz, two below 1.9 MHz. The other corners' samples read 1.941 to 2.012 MHz and -50.2 to -22.6 dB, and ff_cold sample 1 gave no value, because its operating points at -40 C and 3.6 V fell to ngspice's slow transient fallback and the run passed its time limit. The attribution of the second harmonic and the drift per core and device group, the three attempts on them and the review of a start-up trim are in the design notes and the design review. These rows, the operating points that fail in some samples, the crossings that missed and the parts not built yet stand in `signoff/pending` with their causes.

Seven planted faults are judged in CI: a CMFB sense pair of the wrong polarity and the master's preset load left out of gc_calsw (cmfb), a DAC leg of the wrong width (once on the tuning line and once on the model's agreement, 23.09% against 3% at tt), an inverted bit decision and a synchroniser without its asynchronous clear in gc_cal (logic bench and reset test), and an input-pair finger on the wrong gate net (lvs of the drawn core, signoff/ota.toml).

## Set-up

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim and `vlnggen` | every simulation, and the logic through Verilator |
| Verilator | the calibration logic inside ngspice |
| IHP SG13G2 kit under `PDK_ROOT` | device models |
| Magic with the kit's tech files | draws gc_ota from `layout/gc_ota.tcl` |
| Python 3 with venv | measurements, plots and the kit-rule scripts (numpy, scipy, matplotlib, pytest and klayout are installed into `build/venv` from `requirements.txt`) |

Two commands do the whole set-up on a fresh machine:

```
make typical    # builds the logic and the Python environment, then runs the filter at 27 C and 3.3 V
make test       # unit tests, then signoff run on every configuration in signoff/
```

`make typical` enables the circuit at 0.5 us, calibrates it with a 100 mV differential DC input, applies a 150 mV peak 100 kHz tone from 20 us, and prints the code, the -3 dB frequency (from an AC run at the found code in the same session), the THD and the other figures of the lpf bench. `make corners` runs the same at every corner of the specification, then two fixed-seed mismatch samples at the typical corner. `make layout` draws gc_ota with Magic, runs the project's scripts for the kit's LU.b and wide-metal spacing rules on it, and runs signoff's DRC and LVS. `make extract` extracts it (capacitance only), merges its parallel fingers, and runs the lpf and tuning benches at the typical corner. `make model` fits the Verilog-A model at every corner from its own block runs and compares its f3dB at code 32 with a whole-filter AC run of the transistors. `make tuning` sweeps all 64 codes on the model at every corner with transistor spot checks at eight codes, and writes `doc/model_tuning_table.rst` and `doc/img/model_tuning.png`; it is not part of CI. `make montecarlo` runs the lpf bench at the typical corner on 30 mismatch samples of a seed that CI does not use (`MC_SEED` in the Makefile) and writes every sample's figures, failures included, with their mean, sigma and worst into `doc/montecarlo_table.rst`; it is not part of CI and takes about an hour on eight cores. `make plots` redraws the datasheet curves from the run folders of the last `make signoff`.

## Files

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block; `gc_master`, `gc_biquad` and `gc_analog` are the levels above |
| `layout/` | the Magic Tcl script that draws gc_ota from the kit's device generators |
| `rtl/` | `gc_cal.sv`, the calibration sequencer, and its d_cosim wrapper |
| `model/` | the Verilog-A model of the filter (`gc_lpf.va`), its fit and comparison bench, and the tuning sweep |
| `flow/` | the script that takes gc_cal through the kit's OpenROAD flow |
| `benches/` | ngspice decks and the scripts that take their figures |
| `tools/` | measurements (`gcmeas.py`), the kit-rule scripts (`kitrules.py`), the finger merge of the extracted core (`merge_fingers.py`), the mismatch yield table (`montecarlo_table.py`), the divider generator and the plot scripts |
| `signoff/` | the configurations (`lpf.toml` for the filter, `ota.toml` for the drawn core), the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
| `tests/` | unit tests, test cases, the logic benches (`tests/logic/`) and planted faults |

Every open item stands in `signoff/pending` with its reason, and CI prints that list.
