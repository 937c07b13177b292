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

The squarer device whose source sits at the gain-cell input has its bulk at VSS, so its threshold rises with that node and gm follows 8.97 uS/uA x (I_X - 2.0 uA) at tt instead of K_T x I_X (ota bench). gm is still linear in I_X, but the code range spans 25 to 90 uS and one code step is about 1.9% of gm. The calibration finds the code, so the offset is kept, and the model must carry it.

vlnggen output name
-------------------

ngspice's vlnggen takes the name of its library from a ``.v`` argument only, so the SystemVerilog sources gave a library named ``.so``. The Makefile renames it to ``gc_cal_cosim.so``.
