Wiltherm datasheet
==================

Wiltherm is a duty-cycled temperature sensor for IHP SG13G2 sensor-node chips. A self-biased core forces U_T ln(1 + S), with S = 20, from a weak-inversion composite NMOS pair across an rppd resistor with an rhigh section. Two copies of that current charge a MIM capacitor in a relaxation oscillator, so the oscillator's frequency rises in proportion to absolute temperature. A third copy makes the comparator's threshold on chip (vth_ref), or the system drives it. The controller powers the analog blocks, waits 50 clock cycles after the core reports ready, counts oscillator edges in a window of the 1 MHz system clock and powers the blocks down again. The code is the number of edges in the window.

Every figure on this page names its run and says whether it comes from the transistors or from the model. The four analog cells (ptat_core, the comparator, osc_ramp and vth_ref) are drawn, and every transistor figure comes from their extracted layouts (capacitance only, fingers merged). The sign-off run is ``.ci/run`` of commit c162d92 on a clean clone, which ran ``signoff run`` on the four cells' configurations (SIGNOFF PASS each) and on ``signoff/wiltherm.toml`` (SIGNOFF OPEN). The model takes its parameters from block runs of the same netlists at each corner and mismatch sample, in the same run.

Pins
----

=========== ====== ==================================================
Pin         Dir    Function
=========== ====== ==================================================
vdda, vssa  supply analog supply, 1.08 to 1.32 V
vddd        supply controller and interface cells, at the same voltage as vdda
clk         in     system clock, 1 MHz
rst_n       in     asynchronous reset, active low; hold low until the supply has reached 1.08 V
enable      in     a rising edge starts one conversion
mode[1:0]   in     window: 00 fast (2000 cycles), 01 slow (10000), 1x quick (250)
vth         in     oscillator threshold: tied to vref, or 0.35 V from the system, decoupled
vref        out    on-chip threshold, about 0.35 V; tie to vth, load with nothing else
code[15:0]  out    edges counted in the window, saturating at 65535
valid       out    the code is ready; held until enable falls
timeout     out    ready or the oscillator's handover did not come in 64 cycles; code is 0
=========== ====== ==================================================

en drives PMOS switches on vdda, so vddd must sit at vdda's voltage. With vddd below vdda those switches conduct and the reading fails.

Modes and timing
----------------

=========== ========== ============ ===================== ==========================
Mode        mode[1:0]  Window       Coarsest step (C)     Enable to valid (ms)
=========== ========== ============ ===================== ==========================
fast        00         2000 cycles  0.36 (0.5 or less)    2.068 (2.1 or less)
slow        01         10000 cycles 0.071 (0.1 or less)   10.068 (10.1 or less)
quick       10, 11     250 cycles   2.8                   0.32
=========== ========== ============ ===================== ==========================

Worst of the three corners, from the model (sign-off run of c162d92), with the limits in parentheses. The quick mode is a coarse test mode, for a plausibility reading and for simulating the whole circuit. Its figures are not printed by the model: its step is eight times the fast mode's, and its time follows from the cycle count below.

A conversion takes the core's start from enable to ready (0.14 to 0.22 us in the model's core transient), then the controller's own cycles, counted from its RTL: two for the enable synchroniser and the state machine, the ready synchroniser, 50 cycles of wake, the window, at most three oscillator periods for the oscillator domain to hand the count over and three clock cycles to take it. The sum is 58 + N + floor(t_ready / 1 us) + 1 clock cycles and three periods for a window of N cycles. The 50 wake cycles cover the core's settling, 12.3 to 15.0 us to 1 % in the startup bench. If ready or the handover does not come within 64 cycles, timeout rises with valid and the code is 0.

The reading is the code divided by the window length, that is, the oscillator's mean frequency in the window. The frequency is close to proportional to absolute temperature, so a two-point trim turns it into degrees.

Characteristics
---------------

Transistors, extracted cells, sign-off run of c162d92, at the specification's corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, resistors and capacitors wcs) and fast (ff, 1.32 V, 85 C, bcs). A bench that sweeps temperature keeps the corner's process and supply.

=========================================== ========= ========= ========= ==============
Figure                                      tt        slow      fast      Limit
=========================================== ========= ========= ========= ==============
Oscillator frequency at 27 C (kHz)          526.1     431.1     654.5     330 or more
Oscillator frequency at -40 C (kHz)         411.9     336.4     514.1
Oscillator frequency at 85 C (kHz)          625.3     513.5     775.1
Residual from the best-fit line (C)         0.161     0.163     0.318     0.6 or less
Chord error of a -40/85 C trim (C)          0.176     0.208     0.328
Supply sensitivity, worst of -40/27/85 C    1.13      1.55      0.88      1 %/V (review)
Start-up, enable to 1% of I_0 (us)          13.69     15.02     13.39     40 or less
Core loop gain, peak (dB)                   -10.87    -11.39    -10.31    -3 or less
Active current, analog blocks (uA)          3.11                4.58      4 or less at tt
Power-down current, analog blocks (nA)      0.75                27.6      50 or less at fast
=========================================== ========= ========= ========= ==============

These figures hold vth from the bench (0.35 V through 10 kOhm), as the specification's rows do. The analog blocks include vth_ref, whose current is in the active and power-down rows.

The residual is taken from a spline through seven temperatures (-40, -15, 10, 35, 55, 70 and 85 C) and its least-squares line over the whole range, every degree weighted alike. A 5 C grid at fast, with a finer step cap, moved it by 0.0012 C on the schematic oscillator (design notes, Integration order). The layouts are pictured below (Layout and sheets).

.. image:: frequency.png

Frequency against temperature and residual from the best-fit line, at each corner's process and supply (linearity bench, the same sign-off run). The dots are the simulated points and the lines their spline.

.. image:: supply.png

Frequency change over 1.08 to 1.32 V at -40, 27 and 85 C (sensitivity bench, the same sign-off run). The slow corner misses the design review's 1 %/V at every temperature, and tt at -40 C.

On-chip threshold
-----------------

vth_ref makes vref from iref, a half unit of the core's PTAT mirror: the V_GS of a moderate-inversion NMOS diode (2.4 um / 30 um) plus iref across twice the core's resistor in the same rppd and rhigh mix, behind a 2.5 pF output capacitor. It has no start-up of its own, and en low pulls vref to vssa. The integrator ties vth to vref, and then the sensor needs nothing from the system but its supply and clock.

Transistors (extracted cells) and model, sign-off run of c162d92. vref is read at 27 C at each corner's process and supply, from a DC sweep of the core and the reference over -40 to 85 C.

=========================================== ============== ============= ============= ==================
Figure                                      tt             slow          fast          Limit
=========================================== ============== ============= ============= ==================
vref at 27 C (mV)                           358.0          378.2         338.8         297.5 to 402.5
vref at 27 C, 8 samples at tt (mV)          354.8 to 360.8                             297.5 to 402.5
vref at -40 C / 85 C (mV)                   356.7 / 358.9  378.1 / 378.0 336.2 / 340.6
TC of vref's best-fit line (ppm/K)          +51            -2            +111
vref from its best-fit line (% of vref)     0.027          0.030         0.088
vref against supply, worst (%/V)            0.68           0.74          0.70
CTAT diode V_DS / U_T at 85 C               7.93           8.54          7.36          5 or more
vref 40 us after ready (% from settled)     0.009          0.027         0.003         0.05 or less
Residual with vth tied to vref (C)          0.060          0.233         0.290         0.6 or less
Supply sensitivity with vref (%/V)          0.52           0.88          0.31          1 or less
Trip disturbance (%)                        -0.155         -0.127        -0.185        within 0.05 (missed)
Two-point trim error with vref, samples (C) 0.29 to 0.39   0.66 to 0.81  0.22 to 0.77  2.0 or less (model)
Fast / slow step with vref (C per LSB)      0.306 / 0.061  0.385 / 0.077 0.244 / 0.049 0.5 / 0.1 (model)
Frequency at 27 C with vref, samples (kHz)  505 to 538     392 to 418    664 to 706    330 or more (model)
=========================================== ============== ============= ============= ==================

The reference's current is I_0/2, about 126 nA at tt. vref's value is trimmed with the gain, and its shape is not: it departs from its best-fit line by 0.09 % of itself at most, and its TC bends the sensor's line against the core's own bend at tt and fast. Because vref follows the same mirror as the ramp current, the frequency moves less with the supply than with the bench threshold (0.88 against 1.55 %/V at slow and -40 C).

The trip disturbance is the frequency with vth tied to vref against a copy whose vth is held by an ideal source at vref's mean in operation. It misses its 0.05 %: the comparator's kick through its input pair into vref, about 1 MOhm behind 2.5 pF, lasts into the trip. A larger capacitor would take it down only at the cost of vref's settling after enable (design notes, Threshold reference).

.. image:: vref.png

vref against temperature at each corner's process and supply, and its departure from its best-fit line (vref bench, the same sign-off run).

.. image:: frequency_vref.png

Frequency against temperature with vth tied to vref, and its residual from the best-fit line (linearity bench with vth tied to vref, the same sign-off run).

Trimmed accuracy
----------------

From the model, sign-off run of c162d92: trimmed with slow-mode codes at -40 and 85 C at 1.2 V, and read at every degree of -40 to 85 C at 1.08, 1.2 and 1.32 V, with either code that a window can give at the reading and at each trim point. Mismatch enters through 8 fixed-seed samples at each corner.

================================================================= ============= ============= ============= ==============
Figure                                                            tt            slow          fast          Limit
================================================================= ============= ============= ============= ==============
Two-point trim error, 8 samples (C)                               0.57 to 0.72  0.80 to 0.94  0.65 to 0.84  2.0 or less
Two-point trim error, nominal (C)                                 0.591         0.810         0.757
  of which the chord                                              0.118         0.150         0.431
  of which the supply                                             0.465         0.692         0.360
  of which quantisation                                           0.111         0.134         0.085
One-point trim error at 27 C, 8 samples (C)                       1.21 to 3.47  0.67 to 2.85  2.23 to 4.17  2.0, stretch
Model frequency against transistors (%)                           0.028         0.0004        0.005         2 or less
Model supply sensitivity, worst (%/V)                             1.133         1.558         0.933
Period jitter, estimate (ns rms)                                  1.90          2.83          1.36
Slow-mode code noise of I_RAMP alone, estimate from 1 Hz (C rms)  0.038         0.034         0.044
================================================================= ============= ============= ============= ==============

The one-point trim at 27 C (a stretch row) misses 2.0 C in some samples at every corner, because the count is not proportional to absolute temperature (t_off and the resistor's curvature). The noise figures are estimates from ``.noise`` of the ramp current and the comparator, since ngspice has no periodic noise analysis (design notes, Model). The code-noise figure leaves out the comparator's low-frequency noise, which moves the trip threshold for a whole window.

.. image:: trim.png

Error of the two-point trim against temperature at each supply, nominal and the 8 samples, from the model with codes not rounded (the same sign-off run).

Conversions
-----------

Whole circuit on transistors with the controller in Icarus through d_cosim, same sign-off run. The quick and fast-mode benches convert on a settled supply. The supply-ramp bench ramps the supply in 1 ms with enable high and reset held until 1.08 V, and compares the code with the window times the frequency taken from the oscillator's periods after the ramp.

=================================== ============ ============ ============
Figure                              tt           slow         fast
=================================== ============ ============ ============
Quick, code against edges counted   131 / 131    84 / 84      193 / 193
Supply ramp, code against edges     131 / 131    84 / 84      194 / 194
Supply ramp, code against settled   0.53 LSB     0.12 LSB     0.21 LSB
Fast mode, code against edges       1052 / 1052  not run      not run
=================================== ============ ============ ============

Every deck went through to its code in this run, the quick and fast-mode decks with a 10 ns step cap and the supply ramp with 20 ns. ngspice 45 has stopped these decks with 'timestep too small' in earlier runs, at times that moved with every change of the netlists (design notes, Simulation stops). These decks hold vth from the bench.

Controller
----------

The controller is synthesisable SystemVerilog (``rtl/wiltherm_ctrl.sv``). In the sign-off run of c162d92 its self-checking testbench ran 22 cases and 351 checks in Icarus with no failure, its reset test found no unknown output, and the stock OpenROAD flow on ihp-sg13g2 routed it with no violation on a 162.61 um square die (394 cells, 72 flops). With a 5 % derate the worst setup slack was 49.18 ns and the worst hold slack 0.113 ns over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries.

.. image:: wiltherm_ctrl.png

The routed controller (``make flow``, then ``make doc/wiltherm_ctrl.png``).

Layout and sheets
-----------------

The four analog cells are drawn by KLayout scripts that place the kit's PCells (``make gds``), pass the kit's DRC and LVS with no error, and are extracted for every transistor figure on this page (``signoff/ptat_core.toml``, ``signoff/comparator.toml``, ``signoff/osc_ramp.toml`` and ``signoff/vth_ref.toml``, SIGNOFF PASS each in the sign-off run of c162d92). The pictures are ``make layouts``.

=========== ================ =========== ========================================================
Cell        Size (um)        Area (um2)  Contents
=========== ================ =========== ========================================================
ptat_core   199.3 x 183.0    36,480      composite pair, resistor, mirror with iref, start-up
comparator  47.1 x 58.5      2,750       common-centroid input pair, bias mirror, second stage
osc_ramp    130.2 x 78.2     10,181      2.5 pF ramp capacitor, reset switch, latch, pulse timer
vth_ref     60.5 x 152.4     9,211       R_A of the core's segments, CTAT diode, 2.5 pF on vref
=========== ================ =========== ========================================================

.. image:: ptat_core.png

.. image:: comparator.png

.. image:: osc_ramp.png

.. image:: vth_ref.png

The drawn cells, ptat_core, the comparator, osc_ramp and vth_ref, each at its own scale.

.. image:: sheet_ptat_core.png

.. image:: sheet_comparator.png

.. image:: sheet_osc_ramp.png

.. image:: sheet_vth_ref.png

The four leaf sheets, ptat_core, the comparator, osc_ramp and vth_ref (``make sheets``).

Not characterised
-----------------

- The threshold reference's own noise, and its trip disturbance over mismatch samples and supplies.
- The ratio of vth_ref's resistor to the core's across the two cells against a gradient, which the models do not hold. Placing the two arrays side by side at the level above keeps that part small.
- Noise by measurement. The figures above are estimates from ``.noise``, at the nominal run of each corner and not over the samples.
- The model between the three supplies and at the crossings of the specification's ranges.
- The routed controller by the kit's own DRC and LVS decks, and by a gate-level simulation.
