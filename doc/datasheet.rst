Wiltherm datasheet
==================

Wiltherm is a duty-cycled temperature sensor for IHP SG13G2 sensor-node chips. A self-biased core forces U_T ln(1 + S), with S = 20, from a weak-inversion composite NMOS pair across an rppd resistor with an rhigh section. Two copies of that current charge a MIM capacitor in a relaxation oscillator, so the oscillator's frequency rises in proportion to absolute temperature. The controller powers the analog blocks, waits 50 clock cycles after the core reports ready, counts oscillator edges in a window of the 1 MHz system clock and powers the blocks down again. The code is the number of edges in the window.

Every figure on this page names its run. The PTAT core is drawn, and every bench that holds it simulates its extracted layout (capacitance only), with the comparator and osc_ramp as schematic netlists. The sign-off run is ``.ci/run`` of commit fb10b46 on a clean clone, which ran ``signoff run`` on ``signoff/ptat_core.toml`` (SIGNOFF PASS) and on ``signoff/wiltherm.toml`` (SIGNOFF OPEN). The CI run of commit 3ee6120 gave the same figures on the same netlists. The model that the specification asks for is not built, so no trimmed accuracy, resolution or conversion time is given here.

Pins
----

=========== ====== ==================================================
Pin         Dir    Function
=========== ====== ==================================================
vdda, vssa  supply analog supply, 1.08 to 1.32 V
vddd        supply controller and interface cells
clk         in     system clock, 1 MHz
rst_n       in     asynchronous reset, active low; hold low until the supply has reached 1.08 V
enable      in     a rising edge starts one conversion
mode[1:0]   in     window: 00 fast (2000 cycles), 01 slow (10000), 1x quick (250)
vth         in     oscillator threshold, 0.35 V from the system, decoupled
code[15:0]  out    edges counted in the window, saturating at 65535
valid       out    the code is ready; held until enable falls
timeout     out    ready or the oscillator's handover did not come in 64 cycles; code is 0
=========== ====== ==================================================

Operation
---------

A conversion takes the core's start-up (12.5 to 14.1 us to 1 % in the startup bench), two clock cycles of synchronisation, 50 cycles of wake, the window and a handover of at most three oscillator periods and three clock cycles. The reading is the code divided by the window length, that is, the oscillator's mean frequency in the window. The frequency is close to proportional to absolute temperature, so a two-point trim turns it into degrees.

Characteristics
---------------

Extracted core with the rest as schematic, sign-off run of commit fb10b46, at the specification's corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, resistors and capacitors wcs) and fast (ff, 1.32 V, 85 C, bcs). A bench that sweeps temperature keeps the corner's process and supply.

=========================================== ========= ========= ========= ==============
Figure                                      tt        slow      fast      Limit
=========================================== ========= ========= ========= ==============
Oscillator frequency at 27 C (kHz)          528.6     432.3     659.1     330 or more
Oscillator frequency at -40 C (kHz)         413.3     336.9     517.1
Oscillator frequency at 85 C (kHz)          629.1     515.7     781.6
Residual from the best-fit line (C)         0.217     0.227     0.230     0.6 or less
Chord error of a -40/85 C trim (C)          0.253     0.300     0.235
Supply sensitivity, worst of -40/27/85 C    0.98      1.34      0.80      1 %/V (review)
Start-up, enable to 1% of I_0 (us)          12.82     14.14     12.53     40 or less
Core loop gain, peak (dB)                   -10.87    -11.38    -10.31    -3 or less
Active current, analog blocks (uA)          2.69                3.90      4 or less at tt
Power-down current, analog blocks (nA)      0.69                25.3      50 or less at fast
=========================================== ========= ========= ========= ==============

The residual is taken from a spline through seven temperatures (-40, -15, 10, 35, 55, 70 and 85 C) and its least-squares line over the whole range, every degree weighted alike. A 5 C grid at fast moved it by 0.0007 C (design notes, Bend at the hot end). The layout of the core is pictured in the design notes (Layout of the PTAT core).

.. image:: frequency.png

Frequency against temperature and residual from the best-fit line, at each corner's process and supply (linearity bench, the same sign-off run). The dots are the simulated points and the lines their spline.

Conversions
-----------

Whole circuit on transistors with the controller in Icarus through d_cosim, same sign-off run. The quick and fast-mode benches convert on a settled supply. The supply-ramp bench ramps the supply in 1 ms with enable high and reset held until 1.08 V, and compares the code with the window times the frequency taken from the oscillator's periods after the ramp.

=================================== ============ ============ ============
Figure                              tt           slow         fast
=================================== ============ ============ ============
Quick, code against edges counted   stopped      84 / 84      stopped
Supply ramp, code against edges     133 / 133    84 / 84      stopped
Supply ramp, code against settled   0.85 LSB     0.22 LSB     stopped
Fast mode, code against edges       stopped      not run      not run
=================================== ============ ============ ============

A stopped run ended with 'timestep too small' before its code: the quick conversion at tt at 232.93 us and at fast at 242.34 us and the fast-mode conversion at tt at 1.7768 ms, all with a 2 ns step cap, and the supply ramp at fast at 856.26 us with a 20 ns cap (see the design notes, Simulation stops). The same decks went through outside the sign-off, with a Newton-limiting wrapper around the kit's PSP103 (``make limited``, same netlists): quick at tt 133 / 133 and at fast 196 / 196, supply ramp at fast 195 / 195 and 0.38 LSB from the settled frequency, fast mode at tt 1057 / 1057. Those four figures are not from the sign-off run. The supply sensitivity misses the design review's 1 %/V at the slow corner.

Not characterised
-----------------

- Trimmed accuracy, resolution and conversion time, which need the model.
- Noise. Mismatch was sampled outside the sign-off, on the schematic netlists with the former 8 um pair units: the frequency moves 1.2 to 1.9 % (sigma) and a -40/85 C trim leaves 0.03 to 0.07 C of it at 27 C (design notes, Mismatch).
