Wiltherm datasheet
==================

Wiltherm is a duty-cycled temperature sensor for IHP SG13G2 sensor-node chips. A self-biased core forces U_T ln(1 + S), with S = 20, from a weak-inversion composite NMOS pair across an rppd resistor with an rhigh section. Two copies of that current charge a MIM capacitor in a relaxation oscillator, so the oscillator's frequency rises in proportion to absolute temperature. The controller powers the analog blocks, waits 50 clock cycles after the core reports ready, counts oscillator edges in a window of the 1 MHz system clock and powers the blocks down again. The code is the number of edges in the window.

Every figure on this page comes from the schematic netlists (no layout exists yet) and names its run. The sign-off run is ``signoff run signoff/wiltherm.toml`` of 25 December 2026. The model that the specification asks for is not built, so no trimmed accuracy, resolution or conversion time is given here.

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

A conversion takes the core's start-up (under 4 us in the startup bench), two clock cycles of synchronisation, 50 cycles of wake, the window and a handover of at most three oscillator periods and three clock cycles. The reading is the code divided by the window length, that is, the oscillator's mean frequency in the window. The frequency is close to proportional to absolute temperature, so a two-point trim turns it into degrees.

Characteristics
---------------

Schematic, sign-off run of 25 December 2026, at the specification's corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, resistors and capacitors wcs) and fast (ff, 1.32 V, 85 C, bcs). A bench that sweeps temperature keeps the corner's process and supply.

=========================================== ========= ========= ========= ==============
Figure                                      tt        slow      fast      Specification
=========================================== ========= ========= ========= ==============
Oscillator frequency at 27 C (kHz)          524.6     427.6     656.2     330 or more
Oscillator frequency at -40 C (kHz)         412.9     335.3     518.6
Oscillator frequency at 85 C (kHz)          620.8     507.9     771.4
Residual from the best-fit line (C)         see below 0.121     0.893     0.6 or less
Chord error of a -40/85 C trim (C)          see below 0.159     1.170
Start-up, enable to 1% of I_0 (us)          2.78      3.51      2.68      40 or less
Core loop gain, peak (dB)                   -11.05    -11.55    -10.44    -3 or less
Active current, analog blocks (uA)          2.38                3.39      4 or less at tt
Power-down current, analog blocks (nA)      2.19                24.8      50 or less at fast
=========================================== ========= ========= ========= ==============

The residual at tt has no figure from this run: two of the linearity bench's eleven transients at tt stopped with 'timestep too small' (see the design notes). In an earlier scratch run of the same bench at tt with backward Euler, before M32, C7 and C8 were added to osc_ramp, the residual was 0.135 C and the chord error 0.182 C.

The residual misses the specification at the fast corner. The frequency there falls below the line above 60 C, by 0.89 C at 85 C. The cause has not been found yet.

.. image:: frequency.png

Frequency against temperature and residual from the best-fit line, at each corner's process and supply (linearity bench, sign-off run of 25 December 2026). The tt curve lacks the 85 C point, whose transient stopped before its measurement; the 72.5 C transient stopped after it.

Conversions
-----------

Whole circuit on transistors with the controller in Icarus through d_cosim, sign-off run of 25 December 2026. The quick bench ramps the supply in 1 ms with enable high and reset held until 1.08 V, then converts again on the settled supply.

=================================== ============ ============ ============
Figure                              tt           slow         fast
=================================== ============ ============ ============
Quick, code during the supply ramp  stopped      stopped      193
Quick, edges counted in that window stopped      stopped      193
Quick, code on the settled supply   stopped      stopped      193
Quick, edges counted in that window stopped      stopped      193
Fast mode, code against edges       stopped      not run      not run
=================================== ============ ============ ============

A stopped run ended with 'timestep too small' before its code (see the design notes); the fast-mode conversion runs at tt only. At fast the oscillator ran at 772 kHz in both windows.

Not characterised
-----------------

- Trimmed accuracy, resolution and conversion time, which need the model.
- Mismatch, noise and the supply sensitivity of the reading.
- The extracted layout.
