Design notes
============

What each block is, how it was sized, the design failures met on the way with their cause and fix, and what was run. Every figure here comes from the schematic netlists, not from an extracted layout; each table names the run that made it.

PTAT core
---------

Core
~~~~

The core forces the PTAT voltage of a weak-inversion composite pair across R. M1 (one unit, 8 um / 2 um) sits under M2 (20 units as ng=20), both on the common gate g, so the pair's middle node x settles at U_T ln(1 + S) with S = 20. M3 is a copy of M2 with its source on R (node vr). A PMOS mirror at L = 8 um forces equal currents in the two branches, so V_R follows V_X.

The kit's long-channel threshold is too low to bias M2 from a diode-connected pair (R1), so the common gate is driven through a level shift:

- MSF, a narrow 40 um long NMOS follower, takes the mirror node a down to g. Its sink is four unit devices in series on g (about I_0/4).
- MC2 and MC3 are equal NMOS cascodes with their gates on a. MC2 is diode-connected, so d2 and d3 sit at one level (a less one V_GS) and M2 gets a V_DS of 8 U_T or more.
- MC2 and MC3 are 8 um / 8 um so that the diode MC2 has a V_GS above 4 U_T. A wider MC2 dropped its V_DS into the weak-inversion triode region and left d2 14 mV below d3 at the fast corner.

iramp is two mirror units (2 I_0) and ibias one unit. The sense copy MPS is a quarter unit (I_0/4) against a pull-down of eight unit devices in series on g (about I_0/8), so the sense node goes high whenever the core carries current, whatever its level. Two inverters give startb and ready. While startb is high and en is asserted, MST pulls pb low, which turns the whole mirror on. The leg carries no current once the sense node is high.

Power-down cuts the mirror supply (vsw) with MPEN, a 0.5 um PMOS chosen for its lower leakage when hot. Short NMOS switches pull g, a and the sense node to vssa, and MPU ties pb to vsw so the mirror stays off.

Nodes that a parent bench may probe:

================= ==========================================================
Node              Meaning
================= ==========================================================
``xdut.vr``       top of R, V_R = I_0 R
``xdut.x``        middle of the composite pair, V_PTAT
``xdut.d2``       drain of M2 (d3 is the drain of M3)
``xdut.g``        common gate
``xdut.pb``       PMOS mirror gate
``xdut.sense``    start-up sense node, high when the core runs
================= ==========================================================

Threshold against length
~~~~~~~~~~~~~~~~~~~~~~~~

``vt_length`` prints V_GS of a diode-connected sg13_lv_nmos at 100 nA x W/L (a constant-current threshold).

====== ======= ======= =======
L (um) tt (V)  slow    fast
====== ======= ======= =======
0.13   0.411   0.515   0.310
0.25   0.305   0.414   0.202
0.5    0.245   0.353   0.145
1      0.212   0.316   0.115
2      0.191   0.291   0.097
4      0.175   0.271   0.085
====== ======= ======= =======

A threshold of 0.32 V at the fast corner would need L at 0.13 um, where DIBL moves the current with every drain voltage. We therefore kept long units for the pair and added the level shift.

Resistor
~~~~~~~~

R is ten rppd segments (1 um x 125.3 um) and two rhigh segments (0.5 um x 8.2 um), about 376 kOhm at tt. The rhigh share is 12% of R. In the kit models this share does not null TC1 (that happens near 5.5%), but it gives the smallest worst-corner bow of U_T ln 21 / R over -40 to 85 C, which is what the reading sees. We swept the share from 3% to 18% at the three resistor corners in a scratch deck with one segment of each kind (the resistor bench, with the drawn segments, gives 0.087, 0.177 and 0.143 C at 12%):

====== ============== ============== ==============
Share  bow tt (C)     bow wcs (C)    bow bcs (C)
====== ============== ============== ==============
7%     0.35           0.30           0.42
10%    0.16           0.09           0.26
11%    0.10           0.10           0.20
12%    0.08           0.17           0.15
13%    0.15           0.24           0.10
====== ============== ============== ==============

R is 1.17 times larger than U_T ln 21 / 250 nA because the pair's V_X is 1.13 to 1.21 times U_T ln 21 in these models. R was scaled so that I_0 is about 250 nA at tt.

Results
~~~~~~~

Schematic netlist. The startup and loop figures come from the sign-off run
of 25 December 2026 (startup with backward Euler); the resistor figures come
from ``signoff sim`` of the resistor bench at each corner, which the sign-off
run does not hold.

=========================== ========= ========= ========= =============
Figure                      tt        slow      fast      Limit
=========================== ========= ========= ========= =============
startup.settle_us           2.78      3.51      2.68      40 us
startup.case2_us (1 us)     2.08      3.11      2.03
startup.vds2_ut             12.9      20.1      8.14      5 or more
startup.vr_ratio            1.168     1.208     1.133
loop.gain_db                -11.05    -11.55    -10.44    -3 dB
loop.vds2_ut_m40            17.1      20.1      14.2      5 or more
loop.vds2_ut_85             10.4      12.4      8.14      5 or more
resistor.tc1_ppm            -184.8    -224.3    -134.5
resistor.bow_c              0.087     0.177     0.143
resistor.tc1_rsil_ppm       323.2     328.4     316.7
resistor.bow_rsil_c         1.18      1.20      1.17
=========================== ========= ========= ========= =============

At tt the cell draws 585 nA of its own (2 I_0, the sense copy and the follower sink) besides the 494 nA of iramp and 247 nA of ibias (operating point with the diode loads at 0.25 V and 0.23 V). With en low it draws 8.0 nA at fast, 85 C and 1.32 V.

In the 1 ms supply ramp the core current reaches its 1% band before the supply passes 1.08 V, at every corner, so that case counts as zero. The worst case is enable on a settled supply.

The loop bench cannot cut a net inside the cell. It takes the loop gain from Blackman's relation at pb: Z_pb = Z_pb0 / (1 - T), where Z_pb0 is measured with node a held at AC ground by a 1 F capacitor. On a scratch copy of the netlist with M3's gate cut (1 GH inductor closing DC, 1 F capacitor injecting AC) at tt, we got a DC loop gain of +0.249 and a peak of -12.1 dB, against +0.280 and -11.05 dB from the bench. The bench reads about 1 dB high, and a factor of 2 in the loop gain (6 dB) shows clearly.

Known weak points
~~~~~~~~~~~~~~~~~

- V_R moves 1.1 to 1.7 %/V with the supply, mostly from the mirror ratio (MPA and MPB at different V_SD) and the DIBL of MC3, whose drain follows pb. The oscillator's supply budget is 1.0 %/V for the frequency, and iramp adds the channel-length modulation of its own output. A cascoded mirror would fix both and has not been tried. In a scratch deck, PMOS units of 16 um / 16 um brought V_R to 1.0 %/V and iramp from 2.4 to 1.8 %/V at tt, which we did not judge worth four times the mirror area.
- V_R / (U_T ln 21) falls from about 1.20 at -40 C to 1.15 at 85 C. Most of this is linear and trims out, but it adds to the curvature that the rhigh share was chosen against. The share should be checked again on the whole oscillator.
- The sense pull-down runs on g, so it stops with the core. If the core fell to zero current while en stays high, the sense node would keep its charge and the leg would not restart the core. Every enable and every power-up starts with the sense node at vssa.
- D2 and D3 differ by up to 12 mV at fast and 1.32 V because MC2 and MC3 sit at different V_DS.

Design failures met
~~~~~~~~~~~~~~~~~~~

- Short-channel level shift. The first follower was 0.5 um / 0.13 um. At fast and 85 C its DIBL took its V_GS to about zero, M2 fell into triode with 45 mV across it, and the core went into a relaxation oscillation through the start-up leg. The follower became 0.15 um / 40 um, which keeps its V_GS in moderate inversion at every corner.
- Pair in moderate inversion. With 4 um units the pair's V_X was 1.16 times U_T ln 21. Wider units helped only a little, because most of the excess comes from the model and not from the inversion level. We kept 8 um / 2 um units.
- Power-down leakage. MPU first pulled pb to vdda directly, which fed MC3 and M3 (long, gate at 0 V) around the supply switch. The ptat_core supply current with en low was 38 nA at fast, 85 C and 1.32 V. With MPU fed from vsw and an extra switch pulling a to vssa it fell to 8.0 nA (operating point, cell alone, one diode load on each output).

What was run
~~~~~~~~~~~~

- vt_length, loop and resistor at tt, slow and fast through ``signoff sim``.
- startup at tt, slow and fast through ``signoff sim``.
- The scratch loop cross-check at tt only, and the power-down current at fast only (operating point, not a transient).
- Not run: mismatch samples, the supply-ramp cases at other temperatures than the corner's, and any bench with the oscillator as the load. The iramp and ibias loads in these benches are NMOS diodes, not the ramp capacitor and its switch.

Relaxation oscillator
---------------------

Design
~~~~~~

The oscillator charges the ramp node with the core's ramp current (``iramp``,
2 I_0) and resets it when the comparator sees the ramp cross ``vth``. Its
period is C_node V_TH / I_RAMP + t_off. The ramp node holds 2.6 pF in all
(a 41 um x 41 um cap_cmim, the comparator gate, the switch and a wire
estimate), which gives about 520 kHz at the typical corner.

The reset is a latch, not a one-shot timed by gate delays. Each step hands
over to the next in a fixed order:

- ``cmp`` rising sets the latch (``q`` high). The switch closes and the
  ramp current is steered away from the ramp into a 45 fF timing capacitor
  (``cp``).
- ``cp`` charges from the ramp current until the detector (M28 against the
  weak load M27) pulls ``dn`` low near one NMOS threshold. A Schmitt
  trigger (M29, M30, M33 to M36) turns the slow ``dn`` edge into a fast rise
  of ``done``, which clears the latch. The switch opens and the current goes
  back to the ramp.
- ``cp`` is cleared by M25, whose gate ``dly`` rises through a long PMOS
  (M37, 0.15 um / 8 um) into 45 fF (C28) once ``q`` has fallen. ``dn`` and
  ``done`` return about 37 ns after the latch has settled (tt), well inside
  the 2 us charging phase.
- The clear does not wait for ``cmp``. If the comparator is still high when
  ``done`` falls, the latch sets again and the ramp gets a second discharge,
  so no state can hold the oscillator.

In the latch and the drivers, each input that switches at the end of the
pulse drives the device next to the gate output (``done`` on M9 next to
``q``, ``q`` on M4 next to ``qb``, ``rstb`` on M15 next to ``rst``). No
inner stack node is then left floating by that edge. In the first circuit
``done`` drove the top of the ``q`` pull-up, and its node b1 was the first
to run away in the simulation stops.

Every net of both cells carries an estimated wire load to vssa: 0.5 fF
inside a stack, 2 fF on a net local to one gate, 5 fF between groups and
10 fF on ports and on nets that run the length of the cell.

The pulse width is C_p V_x / I_RAMP, so it tracks the period rather than
shrinking at the hot, slow corner. Because the ramp current flows into
``cp`` during the reset, the switch discharges the ramp towards 0 V and not
towards I_RAMP R_on.

The comparator takes its own bias through an NMOS diode on ``ibias`` and
copies it into a PMOS diode, which sets a 500 nA tail and a 500 nA second
stage. The PMOS input pair (4 um / 1 um) needs a V_SG of about 0.43 V at
ss, -40 C, so the ramp (0 to 0.4 V) and ``vth`` (0.35 V) stay in range at
1.08 V.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Use
   * - comparator
     - vdda vssa en
     - supplies and enable (active high)
   * - comparator
     - ibias
     - bias current from the core, sunk by the cell's own diode
   * - comparator
     - inp inn out
     - ramp, threshold, output (high when inp > inn)
   * - osc_ramp
     - iramp
     - ramp current from the core, steered to ``ramp`` or ``cp``
   * - osc_ramp
     - ramp
     - ramp capacitor node, to the comparator's ``inp``
   * - osc_ramp
     - cmp
     - comparator output
   * - osc_ramp
     - osc
     - rail-to-rail clock, high during the reset pulse
   * - relax_osc
     - vdda vssa en ibias iramp vth osc
     - comparator and osc_ramp
   * - wiltherm_analog
     - vdda vssa en vth osc ready
     - ptat_core and relax_osc

Power-down
~~~~~~~~~~

With ``en`` low every bias leg is cut by a PMOS or a short NMOS, the
comparator output is held low and the latch is held with ``q`` low. The
switch gate is ``nand(rstb, en)``, so the switch itself is held closed and
acts as the ramp clamp. No separate clamp device is used, because every
extra NMOS on the ramp adds off leakage. M32 holds ``dn`` high, so
``done`` is low, and ``dly`` is high, so M25 and M26 hold ``cp`` at 0 V.

Measurements
~~~~~~~~~~~~

The osc bench (``benches/osc.spice``) holds wiltherm_analog with ``vth``
from 0.35 V through 10 kOhm and ``osc`` driving a kit buffer. It runs at
27 C for 20 periods and at -40 and 85 C for 6 periods, each counted from
29 us after enable. The definitions are:

- t_off runs from the ramp crossing ``vth`` to the fall of ``osc`` (the
  release of the switch). Shares are t_off over the period, in percent.
- The non-tracking share is found by fitting t_off = k t_charge + b over the
  three temperatures, with t_charge = period - t_off. t_charge is
  C_node V_TH / I_RAMP, so b is the part of t_off that does not scale with
  the ramp current. It is given as b over the 27 C period, in percent.
- The ramp left after reset is the ramp voltage 1 ns before the latch
  output falls, that is, at the end of the discharge while the switch is
  still fully on. It is the magnitude of the residue of the discharge.
- After the release the ramp steps up by about 1 mV, because the ``iramp``
  node (charged to about 0.5 V during the pulse) shares its charge with the
  ramp. That step is a fixed charge, so its time scales with 1/I_RAMP and it
  is counted as charging time, not as reset residue.

Results
~~~~~~~

Schematic, osc bench (``signoff sim``, runs kept as osc_tt, osc_slow and
osc_fast), with the reset handover and wire estimates described above.
Frequencies are at the corner's process and supply. The first circuit's
figures are in brackets.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - freq_khz at -40 / 27 / 85 C
     - 408.0 / 518.2 / 613.2
     - 331.2 / 422.2 / 501.3
     - 512.5 / 648.4 / 762.2
   * - toff_share at -40 / 27 / 85 C (%)
     - 6.80 / 6.65 / 6.45
     - 6.99 / 6.87 / 6.71
     - 6.65 / 6.50 / 6.25
   * - toff_fixed_share_27 (%)
     - -0.92 (-0.96)
     - -0.73 (-0.88)
     - -1.06 (-1.04)
   * - ramp_left_mv at -40 / 85 C
     - 0.0011 / 0.0076
     - 0.0007 / 0.0076
     - 0.0022 / 0.0107
   * - reset_ns_27
     - 70.1 (63.7)
     - 92.2 (83.6)
     - 51.8 (47.3)
   * - trip_ns_27
     - 58.2
     - 70.5
     - 48.5
   * - ramp_slope_v_per_us_27
     - 0.191
     - 0.156
     - 0.239

The frequency at 27 C fell by about 1.2% at tt, mostly from the longer
reset (the Schmitt trigger trips lower on ``dn``, so ``cp`` charges further)
and from the wire estimates on the ramp and ``iramp`` nodes.

Supply bench (``signoff sim``): active current 2.54 uA at tt (2.38 before)
and 3.67 uA at fast; power-down current 2.26 nA at tt and 25.9 nA at fast
(24.8 before). Linearity at fast: best-fit residual 0.887 C (0.893 before),
chord error 1.16 C. The sign-off run of that bench stopped at its own
30 minute time-out after 6 of its 11 temperatures, each point taking about
5 CPU minutes with trtol=1, so the other five points were run in two
scratch copies of the same deck.

Reset sequence at tt (scratch transient of the osc bench's circuit), in ns
from the rising edge of ``osc``:

============== =====
Event          ns
============== =====
``cmp`` low    11.5
``dn`` low     65.5
``done`` high  69.4
``q`` low      69.8
``rst`` low    70.1
``dn`` high    107.4
``done`` low   109.6
============== =====

The drivers and the latch settle within 0.7 ns of ``done``, and nothing
else moves until ``cp`` is cleared 37 ns later.

Leakage into and out of the ramp node at ff, 1.32 V, in the charging state
(scratch transient, ramp held by a source at 0.05 / 0.2 / 0.3 V, positive
out of the ramp). The deck used the first circuit's osc_ramp, whose ramp,
switch and steering devices did not change:

=============================== ========================= =========================
Path                            27 C (nA)                 85 C (nA)
=============================== ========================= =========================
switch stack M21, M22           0.054 / 0.035 / 0.031     0.204 / 0.280 / 0.295
M23 and the ``iramp`` node      -0.173 / -0.078 / -0.044  -0.246 / -0.113 / -0.066
of which M24                    -0.004 / -0.003 / -0.002  -0.014 / -0.011 / -0.009
comparator input gate           -0.009 / -0.007 / -0.005  -0.011 / -0.009 / -0.006
C1                              0                         0
=============================== ========================= =========================

The current into the ramp through M23 barely moves with temperature and is
most likely its own gate current (its gate sits at ``vdda``). Between 27 and
85 C the net leak out of the ramp grows by about 0.21 nA at 0.2 V, almost
all of it in the switch stack. That is a sixth of the 1.2 nA that bends the
line at fast, so the oscillator side is not the main source and the residual
did not move. Halving the switch width would save about 0.14 nA at the cost
of twice the on-resistance, which was not judged worth it.

Power-down current of the cells alone at ff, 1.32 V, 85 C (scratch
transient, 30 to 40 us after the start with ``en`` low): comparator 3.8 nA,
osc_ramp 14.1 nA (13.1 nA in the first circuit).

C7 (20 fF on ``sw``) stays. Both switch devices still open on the same
edge of ``rst``, and their channel charge has nowhere to go but ``sw``.
With C7 the node dips to -0.046 V at tt. C8 went with the node ``cd``,
because ``cp`` is now cleared by a single device.

Scratch figures of the first circuit that still hold, since the devices
concerned did not change:

- The ``iramp`` node peaks at 0.66 V during the reset at ss, 1.08 V,
  -40 C, which leaves 0.42 V across the core's mirror.
- Supply current at tt, 27 C, with a scratch mirror as bias: comparator
  1.13 uA from ``vdda`` (plus the 0.25 uA of ``ibias``).

Design failures met
~~~~~~~~~~~~~~~~~~~

- The oscillator locked at the fast corner (supply bench, first version of
  this change, ``cp`` cleared through ``qb``). A comparator output still
  high at the end of the first pulse after enable kept ``qb`` low, so
  ``cp`` was never cleared, ``done`` stayed high, and the latch could not
  set again. The ramp ran to 1.1 V and ``osc`` stopped. The first circuit
  had the same dependence on ``cmp``. ``cp`` is now cleared from ``q``
  alone, through the delay.
- The power-down current at fast rose to 52.0 nA (supply bench, over the
  50 nA limit). The delay then used two 0.15 um / 8 um NMOS devices on
  ``rstb`` and an inverter with a 0.5 um long NMOS. osc_ramp alone drew
  40.3 nA against 13.1 nA before: about 21 nA of gate current in the long
  NMOS devices, whose gates sit at ``vdda`` while disabled, and 5.6 nA of
  off current in the 0.5 um NMOS, whose threshold is only 0.15 V at fast.
  One long PMOS on ``q`` (gate at 0 V while disabled, far lower gate
  current) now drives M25 directly: 14.1 nA for the cell and 25.9 nA in the
  supply bench.
- A first delayed clear with one weak NMOS (0.15 um / 2 um) on ``qb``
  cleared ``cp`` 1.3 ns after ``qb`` rose, and ``done`` fell 2.4 ns after
  ``q``, no better than the race that it was meant to remove. The delay
  now has its own 45 fF capacitor.
- A single 2 um reset switch leaked 1.8 nA at ff, 85 C (0.27% of I_RAMP).
  Short NMOS leak about 0.8 nA/um at 0.35 V there, and longer ones leak
  more in this kit. We use a stacked pair of 1 um devices (0.30 nA).
- An NMOS steering device into ``cp`` leaked 0.39 nA from the ramp. It was
  replaced by a PMOS, whose off leakage is about 100 times lower. The cost
  is that ``iramp`` rises to about 0.5 to 0.7 V during the pulse.
- The comparator drew 35 nA in power-down, because its long-channel second
  stage and mirror leaked through the PMOS pull-ups. Short NMOS switches on
  ``en`` in both legs brought it to 3.8 nA.
- A 10 ns time step skipped the sub-nanosecond latch events, and the ramp
  residue read 0.4 mV from interpolation. Steps are capped at 2 ns and the
  residue is read 1 ns before the latch falls.
- With ``cp`` cleared by ``qb`` alone, a short ``done`` pulse could clear
  ``cp`` before ``q`` had fallen, and the pulse restarted (65 ns instead of
  46 ns at 85 C in one run). ``cp`` was then cleared through ``qb`` and
  ``rstb`` in series, and is now cleared from ``q`` after the delay.
- Runs stopped with 'timestep too small' at switching events; see
  Simulation stops below for what was tried and what the configuration
  keeps.
- The first supply bench read 2773 nA in power-down at tt, where the
  operating point had promised a few nA. With ``en`` low, the detector node
  ``dn`` of the pulse timer had no driver (M27 is off and M28 sees ``cp`` at
  0 V), so leakage took it to mid-supply in about 80 us and the inverter
  after it conducted; a scratch transient read 2.3 nA 10 us after enable fell,
  58 nA after 50 us and 3.6 uA after 100 us. M32, a minimum PMOS on ``en``,
  now holds ``dn`` high while disabled. The supply bench then read 2.19 nA at
  tt and 24.8 nA at fast (``signoff sim``, runs supply_tt and supply_fast).
  An operating point can't show this, since it settles the floating node
  wherever the solver leaves it; the bench reads the current 80 to 100 us
  after enable falls.
- A control loop variable named ``temp`` made ngspice report a type error
  on the temperature option in every run. The loop variable is now
  ``celsius``.

Simulation stops
~~~~~~~~~~~~~~~~

Runs stopped at switching events of the oscillator with 'timestep too
small', blamed on the first free node of the deck (``en``, ``enable`` or
``vth``) or on no cause at all. With ngspice's ``ngdebug`` set, each stop
showed the solution vector full of NaN ('non-convergence, node en is nan'),
and a stopped run never recovered at any smaller step. A stop is
deterministic: the same deck stops at the same time on every run. It is not
a memory fault: valgrind's memcheck saw no error in 3 us of a failing deck.
Trapping invalid floating-point operations showed that the kit's PSP model
evaluates square roots of negative numbers routinely (thousands of times in
the first microseconds of a run that then went on normally, for instance in
the JUNCAP2 recombination term), so the trap could not single out the iterate
that poisoned the solution. The cause inside the model or the simulator was
not found; the kit's issue tracker reports convergence fixes in a later PSP
release than this kit's 103.6.

What each trial did, on decks that stopped (the osc bench at fast and at
tt, a whole-circuit quick conversion at tt), counted as runs that went
through over runs tried. The first rows were tried with the second-order
gear rule that the configuration used then:

================================================ ==========================
Change                                           Went through
================================================ ==========================
abstol 1e-10 or 1e-12 (from 1e-14)               1 of 3; the linearity
                                                 bench with 1e-10 and 1e-11
                                                 stopped in 1 and 2 of its
                                                 11 transients
rshunt 1e12, cshunt 1e-16 or 1e-15, chgtol 1e-16 8 of 12
itl4 100, gmin 1e-10, the KLU solver             0 of 3
trapezoidal rule                                 0 of 2
ideal resistors, or ideal capacitors for MIM     9 of 15
backward Euler (gear of order 1)                 scratch osc decks at fast
                                                 6 of 6, linearity at tt 11
                                                 of 11 transients, osc at tt
                                                 2 of 3 transients
backward Euler and 20 fF on sw and cd            osc at tt 3 of 3
                                                 transients; in the sign-off
                                                 run osc 18 of 18 and
                                                 linearity 31 of 33
                                                 transients
backward Euler with reltol 1e-3 or 3e-4          1 of 5 runs, osc at tt 0 of
                                                 3 transients
================================================ ==========================

The whole-circuit decks have a second fault of their own. valgrind's
memcheck, on a deck that holds only the controller's interface (adc_bridge,
d_cosim with the Icarus shim, dac_bridge, resistors in place of the kit's
buffers), reports 'Invalid write of size 8' at 0, 8 and 16 bytes past the end of
a block that ngspice allocates at the start of the transient and whose size
follows the number of equations (144, 296, 2,088 and 13,032 bytes for decks
of growing size). Decks without d_cosim (an adc_bridge and a dac_bridge
alone, or one PSP transistor) showed no error. The write corrupts the heap:
one quick run at the slow corner ended with glibc's 'corrupted size vs.
prev_size' abort after its stop, and in the whole deck memcheck also
reports hundreds of reads of uninitialised values in the PSP model's
evaluation. The stops reproduce all the same: the stopped fast-mode
conversion, run again from another folder, stopped at the same time after
the same number of time points. Whether the heap fault causes the stops of
the whole-circuit decks was not settled, since the oscillator's own bench
stops too without d_cosim.

The demonstration deck (one quick conversion at tt, settled supply) shows
how narrow this is. With the step cap at 25, 20, 10, 5 or 2 ns, or with
xtrtol at 5, it stopped between 10 and 256 us; with 15 ns it went through and
read code 131 against 131 edges counted in the window (524 kHz). Scratch
runs of the fast-mode conversion at tt stopped between 27 and 395 us with
step caps of 5, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24,
25, 26, 28, 30 and 40 ns, with vntol 1e-7, with abstol 1e-12 and with the
second-order gear rule. The quick bench at the fast corner, by contrast, ran
its whole 1.8 ms in the sign-off run. Runs with reltol 5e-5
(at 332 us), with xtrtol 5 (at 389 us) and with xtrtol 1 (at about 98 us,
some 7 us of simulated time a minute) had not stopped when they were ended
to free the machine for the sign-off run; none reached 2.12 ms.

The sign-off configuration therefore integrates with backward Euler
(``method=gear maxord=1``) and trtol=1, keeps reltol at 1e-4, and caps steps
at 2 ns in the oscillator benches and at 20 ns in the whole-circuit benches.
The first circuit also had 20 fF on ``cd`` (C8), whose edges kicked it to
-0.20 V. That node is gone.

With the reset handover above, the nodes that switch at the end of the
pulse do so in a chain, and ``cp``, ``dn`` and ``done`` follow some 37 ns
later. Every run of the new circuit went through, with the configuration's
options in the transistor benches and with ``method=gear maxord=2 trtol=1``
and no ``xtrtol`` in the whole-circuit deck:

================================== ============ ===========================
Run                                Went through Notes
================================== ============ ===========================
osc bench, tt, slow, fast          6 of 6       two transients a corner
supply bench, tt and fast          2 of 2
linearity bench, fast              11 of 11     points; the sign-off run
                                                reached its 30 min time-out
                                                after 6, the other 5 ran in
                                                scratch copies
demo deck (quick conversion)       3 of 3       code against edges in
                                                the window: 130 / 130 at
                                                tt, 83 / 83 at slow,
                                                190 / 190 at fast
1 ms oscillator-only transient     none stopped not finished: ended at
                                                269 us at fast (about 200
                                                cycles) and 554 us at slow
                                                (about 180 cycles) to free
                                                the machine; tt ended
                                                after 49 minutes with its
                                                time not recorded
scratch transients, tt and fast    4 of 4       25 to 40 us each, on
                                                this and earlier versions
================================== ============ ===========================

Not run
~~~~~~~

- No mismatch samples, no supply sweep and no run with the extracted core.
- The leakage and cell power-down figures above come from scratch
  transients, not from a committed bench.
- The osc bench takes about 15 minutes of two cores per corner with
  backward Euler, trtol=1 and the 2 ns step cap. The linearity bench at
  fast needs about 50 CPU minutes, more than the time-out of its sign-off
  run.
- Linearity at tt was not run with the new circuit, nor the quick and
  conversion benches. The demo runs were scratch copies of the demo deck
  with ``method=gear maxord=2``, without ``set xtrtol=7`` and with the
  deck's 15 ns step cap. The committed deck still sets ``xtrtol``.

Controller and digital interface
--------------------------------

The controller ``wiltherm_ctrl`` (rtl/wiltherm_ctrl.sv) runs on the 1 MHz
system clock ``clk`` and counts rising edges of ``osc`` in a window of ``clk``
cycles. Every flop has the asynchronous active-low reset ``rst_n``. There are
no latches and no initial blocks, and each always block has one clock. Yosys
(read_slang, ``synth``, ``check -assert``) reads it without warnings or
latches.

Ports
~~~~~

=========== ====== ==================================================
Port        Dir    Function
=========== ====== ==================================================
clk         in     system clock, 1 MHz
rst_n       in     asynchronous reset, active low
enable      in     a rising edge starts one conversion
mode[1:0]   in     window length, sampled when a conversion starts
osc         in     oscillator output from relax_osc
ready       in     settled flag from ptat_core
analog_en   out    powers the analog blocks (``en``)
code[15:0]  out    count of osc edges in the window, saturating
valid       out    code is ready
timeout     out    ready or the handover did not come in time
=========== ====== ==================================================

Sequence
~~~~~~~~

``enable``, ``ready`` and the acknowledgement from the oscillator domain each
pass two flops in the ``clk`` domain. The state machine has six states:

=========== ================================================================
State       Action
=========== ================================================================
IDLE        waits for ``enable`` high while armed, then raises ``analog_en``
WAIT_READY  waits for synchronised ``ready``, at most 64 cycles
WAKE        counts 50 cycles from synchronised ``ready``
WINDOW      holds ``window`` high for the mode's number of cycles
HANDOVER    waits for this conversion's acknowledgement, at most 64 cycles
DONE        holds ``code`` and ``valid`` with ``analog_en`` low
=========== ================================================================

The controller is armed by reset and by ``enable`` low, so a rising
``enable`` starts exactly one conversion, and so does ``enable`` already high
when ``rst_n`` is released. ``enable`` low returns to IDLE from any state,
which lowers ``analog_en``, ``window``, ``valid`` and ``timeout`` and aborts a
conversion in progress. ``code`` keeps its value until the next conversion
ends.

========= ======== ====================
mode[1:0] Name     Window (clk cycles)
========= ======== ====================
00        fast     2000
01        slow     10000
10        quick    250
11        quick    250
========= ======== ====================

A timeout ends the conversion with ``timeout`` and ``valid`` high, ``code`` at
0 and ``analog_en`` low.

Oscillator domain
~~~~~~~~~~~~~~~~~

``window`` passes a three-flop chain clocked by ``osc``. The count is set to 1
on the first ``osc`` edge that sees the synchronised window high and
increments on each later one, so it holds the edges of the window within one.
It saturates at 65535. On the first edge that sees the window low again,
``ack_toggle`` flips, and the count stays still from then on.

When the window closes, the ``clk`` domain expects the inverse of the
acknowledgement it sees at that moment, and it copies ``count`` only when the
synchronised acknowledgement matches. A toggle left over from an oscillator
that stopped in an earlier window has already arrived by then, because the
oscillator runs through WAKE. ``rst_n`` clears the oscillator-domain flops
without an ``osc`` edge, so a held oscillator times out instead of handing
over an older count.

Note that ``count`` crosses into the ``clk`` domain as a 16-bit bus without a
synchroniser. It is stable from the toggle until the next window opens, so the
timing flow must treat ``clk`` and ``osc`` as asynchronous clock groups.

The handover takes at most three ``osc`` periods plus three ``clk`` cycles.
At 310 kHz (slow corner, -40 C) it took 11 cycles in the Icarus check, against
a budget of 20.

d_cosim wrapper
~~~~~~~~~~~~~~~

tb/wiltherm_ctrl_cosim.sv is the top module for d_cosim with Icarus
(``simulation="ivlng"``). It has one input vector and one output vector, and
it brings out ``window`` by hierarchical reference. d_cosim maps the first
node of each SPICE list to the most significant bit of the vector, so the
lists read in the order below. The timescale is 1 ns / 1 ns. We keep unit and
precision equal because the Icarus shim scales the VPI time by the unit.

====== ===============================================================
Vector Order in the SPICE list
====== ===============================================================
d_in   clk rst_n enable mode1 mode0 osc ready
d_out  analog_en code15 ... code0 valid timeout window
====== ===============================================================

Standard-cell interface
~~~~~~~~~~~~~~~~~~~~~~~

spice/ctrl_io.spice holds the subcircuit ``wiltherm_digital``:

.. code-block:: spice

   .subckt wiltherm_digital vddd vssd clk rst_n enable mode0 mode1 osc ready analog_en
   + code0 code1 ... code15 valid timeout window

A deck includes the file and instantiates it as follows:

.. code-block:: spice

   .include $ROOT/spice/ctrl_io.spice
   xdig vddd 0 clk rst_n enable mode0 mode1 osc ready en
   + c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 valid timeout window
   + wiltherm_digital

The deck must run ``make rtl`` first (build/rtl/wiltherm_ctrl_cosim.vvp) and
define ``vdd``. The kit's standard cells are supplied by signoff, and a plain
ngspice run must include them itself.

- ``clk``, ``osc`` and ``ready`` pass an ``sg13g2_buf_1`` on ``vddd`` with
  5 fF of estimated flop input load, and ``analog_en`` leaves through another.
  ``rst_n``, ``enable`` and ``mode`` go straight to the bridge.
- The bridge, d_cosim and dac models are defined inside the subcircuit.
  ngspice accepts them there and evaluates ``{vdd}`` in them.
- The adc_bridge thresholds are both at ``vdd/2``. Distinct thresholds would
  hand an ``x`` to the asynchronous reset during a slow edge.
- Delays are set explicitly: 10 ps in the adc_bridge, 100 ps in d_cosim and
  100 ps edges from the dac_bridge.
- The dac_bridge outputs are referred to ground, not to ``vssd``, so a bench
  must keep ``vssd`` at 0 V.
- Only one instance per run is supported, because the Icarus shim keeps a
  single context.

Results
~~~~~~~

Icarus check (tb/wiltherm_ctrl_check.sv, run with ``iverilog -g2012``
and ``vvp``, self-checking, exits non-zero on a failure). Every output was
known from reset onwards with ``osc`` held. Edges are counted by the bench on
``osc`` while ``window`` is high.

==================== ===== ====== ======= ===============
Case                 code  edges  timeout enable to valid
==================== ===== ====== ======= ===============
start from reset     125   125    0
quick, 500 kHz       125   125    0       318 us
mode 11              125   125    0       318 us
osc held             0     0      1       374 us
osc stops in window  0     45     1       374 us
quick after the stop 125   125    0       318 us
ready never          0     0      1       67 us
fast, 310 kHz        620   620    0       2071 us
slow, 10 MHz         65535 100000 0       10063 us
==================== ===== ====== ======= ===============

ngspice scratch deck at tt (1.2 V, 27 C, mos_tt), ``wiltherm_digital`` with
``clk`` from a pulse source through 1 kOhm, ``osc`` at 500 kHz through
10 kOhm, ``ready`` through 10 kOhm at 10 us, ``enable`` at 5 us, quick mode:

============================ ====== ====== ======= =========
Case                         code   edges  timeout CPU
============================ ====== ====== ======= =========
quick conversion             125    125    0       38 s
ready never comes            0             1       13 s
osc held low                 0             1       33 s
osc held high                0             1       27 s
============================ ====== ====== ======= =========

The window measured 250.0 us, ``analog_en`` rose 3 us after ``enable`` and
fell with ``valid`` 8 us after the window closed. The CPU time is user time
for 420 us of simulated time on one thread, of which 37 s is the transient
itself. A second run of the same deck took 44 s. Almost all of it is in the four standard
cells. With the cells replaced by resistors the same run took 1.8 s, with
37,000 instead of 75,000 accepted time points.

Not run
~~~~~~~

- The quick and conversion benches hold this interface, but none of their
  sign-off runs went through (see Simulation stops), so no code from the
  whole circuit is judged yet. An earlier quick run at tt, with the second
  order gear rule and 2 ns steps, gave code 131 on a settled supply before
  its second transient failed because the Icarus shim can't be restarted.
- The OpenROAD flow was not run on the controller.

Failures met
~~~~~~~~~~~~

- **Outputs stayed unknown in the Icarus check.** The bench declared
  ``rst_n`` with an initial value of 0, which gives no edge, so the
  asynchronous reset never fired. We start ``rst_n`` unknown and drive it low
  at 1 ns. In ngspice the shim writes 0 to every input at start, which does
  give an edge.
- **False unknown-output reports.** In Icarus 13, ``$isunknown`` on the
  concatenated outputs reported unknown values while every bit was known. We
  did not isolate the cause and test with the reduction XOR (``^{...} ===
  1'bx``) instead.
- **A second transient in one deck.** The first quick bench ran the settled
  conversion and then, after ``reset``, the supply-ramp case. The Icarus shim
  refused the second run ('This VVP simulation has already run and can not
  be reused') and the ramp case read code 0. The quick bench now runs both
  conversions in one transient, the ramp case first and the settled case
  after enable has been low for 50 us, and the post script reads each code
  in the valid pulse that follows its window.
- **Edge count with osc held high.** The scratch deck counts edges with a
  loop of ``meas``, and a failed ``meas`` kept its old value, which printed
  999 edges. The code and timeout were right. A bench that counts edges must
  test that each ``meas`` succeeded.

