Wiltherm datasheet
==================

Wiltherm is a duty-cycled temperature sensor for IHP SG13G2 sensor-node chips. A self-biased core forces U_T ln(1 + S), with S = 20, from a weak-inversion composite NMOS pair across an rppd resistor with an rhigh section. Two copies of that current charge a MIM capacitor in a relaxation oscillator, so the oscillator's frequency rises in proportion to absolute temperature. The controller powers the analog blocks, waits 50 clock cycles after the core reports ready, counts oscillator edges in a window of the 1 MHz system clock and powers the blocks down again. The code is the number of edges in the window.

Every figure on this page names its run and says whether it comes from the transistors or from the model. The PTAT core is drawn, and every bench that holds it simulates its extracted layout (capacitance only), with the comparator and osc_ramp as schematic netlists. The sign-off run is ``.ci/run`` of commit a614128 on a clean clone, which ran ``signoff run`` on ``signoff/ptat_core.toml`` (SIGNOFF PASS) and on ``signoff/wiltherm.toml`` (SIGNOFF OPEN). The model takes its parameters from block runs of the same netlists at each corner and mismatch sample, in the same run.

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

Modes and timing
----------------

=========== ========== ============ ===================== ==========================
Mode        mode[1:0]  Window       Coarsest step (C)     Enable to valid (ms)
=========== ========== ============ ===================== ==========================
fast        00         2000 cycles  0.35 (0.5 or less)    2.068 (2.1 or less)
slow        01         10000 cycles 0.071 (0.1 or less)   10.068 (10.1 or less)
quick       10, 11     250 cycles   2.8                   0.32
=========== ========== ============ ===================== ==========================

Worst of the three corners, from the model (sign-off run of a614128), with the limits in parentheses. The quick mode is a coarse test mode, for a plausibility reading and for simulating the whole circuit. Its figures are not printed by the model: its step is eight times the fast mode's, and its time follows from the cycle count below.

A conversion takes the core's start from enable to ready (0.13 to 0.20 us in the model's core transient), then the controller's own cycles, counted from its RTL: two for the enable synchroniser and the state machine, the ready synchroniser, 50 cycles of wake, the window, at most three oscillator periods for the oscillator domain to hand the count over and three clock cycles to take it. The sum is 58 + N + floor(t_ready / 1 us) + 1 clock cycles and three periods for a window of N cycles. The 50 wake cycles cover the core's settling, 12.3 to 14.0 us to 1 % in the startup bench. If ready or the handover does not come within 64 cycles, timeout rises with valid and the code is 0.

The reading is the code divided by the window length, that is, the oscillator's mean frequency in the window. The frequency is close to proportional to absolute temperature, so a two-point trim turns it into degrees.

Characteristics
---------------

Transistors, extracted core with the rest as schematic, sign-off run of a614128, at the specification's corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, resistors and capacitors wcs) and fast (ff, 1.32 V, 85 C, bcs). A bench that sweeps temperature keeps the corner's process and supply.

=========================================== ========= ========= ========= ==============
Figure                                      tt        slow      fast      Limit
=========================================== ========= ========= ========= ==============
Oscillator frequency at 27 C (kHz)          528.5     432.3     659.0     330 or more
Oscillator frequency at -40 C (kHz)         413.3     336.9     517.1
Oscillator frequency at 85 C (kHz)          629.0     515.6     781.5
Residual from the best-fit line (C)         0.217     0.228     0.229     0.6 or less
Chord error of a -40/85 C trim (C)          0.255     0.299     0.233
Supply sensitivity, worst of -40/27/85 C    0.99      1.34      0.81      1 %/V (review)
Start-up, enable to 1% of I_0 (us)          12.63     13.97     12.32     40 or less
Core loop gain, peak (dB)                   -10.87    -11.38    -10.31    -3 or less
Active current, analog blocks (uA)          2.69                3.90      4 or less at tt
Power-down current, analog blocks (nA)      0.69                25.3      50 or less at fast
=========================================== ========= ========= ========= ==============

The residual is taken from a spline through seven temperatures (-40, -15, 10, 35, 55, 70 and 85 C) and its least-squares line over the whole range, every degree weighted alike. A 5 C grid at fast, with a finer step cap, moved it by 0.0012 C (design notes, Integration order). The layout of the core is pictured in the design notes (Layout of the PTAT core).

.. image:: frequency.png

Frequency against temperature and residual from the best-fit line, at each corner's process and supply (linearity bench, the same sign-off run). The dots are the simulated points and the lines their spline.

.. image:: supply.png

Frequency change over 1.08 to 1.32 V at -40, 27 and 85 C (sensitivity bench, the same sign-off run). The slow corner misses the design review's 1 %/V at -40 and 27 C.

Trimmed accuracy
----------------

From the model, sign-off run of a614128: trimmed with slow-mode codes at -40 and 85 C at 1.2 V, and read at every degree of -40 to 85 C at 1.08, 1.2 and 1.32 V, with either code that a window can give at the reading and at each trim point. Mismatch enters through 8 fixed-seed samples at each corner.

=========================================== ============= ============= ============= ==============
Figure                                      tt            slow          fast          Limit
=========================================== ============= ============= ============= ==============
Two-point trim error, 8 samples (C)         0.54 to 0.69  0.75 to 0.94  0.54 to 0.69  2.0 or less
Two-point trim error, nominal (C)           0.603         0.817         0.597
  of which the chord                        0.184         0.227         0.375
  of which the supply                       0.340         0.553         0.274
  of which quantisation                     0.104         0.119         0.091
One-point trim error at 27 C, 8 samples (C) 0.58 to 2.65  0.87 to 1.99  1.61 to 3.35  2.0, stretch
Model frequency against transistors (%)     0.035         0.002         0.008         2 or less
Model supply sensitivity, worst (%/V)       0.994         1.350         0.812
Period jitter, estimate (ns rms)            1.89          2.83          1.34
Slow-mode code noise, estimate (C rms)      0.038         0.034         0.043
=========================================== ============= ============= ============= ==============

The one-point trim at 27 C (a stretch row) misses 2.0 C in some samples at tt and fast, because the count is not proportional to absolute temperature (t_off and the resistor's curvature). The noise figures are estimates from ``.noise`` of the ramp current and the comparator, since ngspice has no periodic noise analysis (design notes, Model).

.. image:: trim.png

Error of the two-point trim against temperature at each supply, nominal and the 8 samples, from the model with codes not rounded (the same sign-off run).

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

Controller
----------

The controller is synthesisable SystemVerilog (``rtl/wiltherm_ctrl.sv``). In the sign-off run of a614128 its self-checking testbench ran 22 cases and 351 checks in Icarus with no failure, its reset test found no unknown output, and the stock OpenROAD flow on ihp-sg13g2 routed it with no violation on a 162.61 um square die (394 cells, 72 flops). With a 5 % derate the worst setup slack was 49.18 ns and the worst hold slack 0.113 ns over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries.

.. image:: wiltherm_ctrl.png

The routed controller (``make flow``, then ``make doc/wiltherm_ctrl.png``).

Layout and sheets
-----------------

.. image:: ptat_core.png

The drawn PTAT core, 195.6 um x 181.9 um (``make doc/ptat_core.png``).

.. image:: sheet_ptat_core.png

.. image:: sheet_comparator.png

.. image:: sheet_osc_ramp.png

The three leaf sheets, ptat_core, the comparator and osc_ramp (``make sheets``).

Not characterised
-----------------

- Noise by measurement. The figures above are estimates from ``.noise``, at the nominal run of each corner and not over the samples.
- The model between the three supplies and at the crossings of the specification's ranges.
- The routed controller by the kit's own DRC and LVS decks, and by a gate-level simulation.
