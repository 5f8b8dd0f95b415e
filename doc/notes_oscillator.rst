Relaxation oscillator
=====================

Design
------

The oscillator charges the ramp node with the core's ramp current (``iramp``,
2 I_0) and resets it when the comparator sees the ramp cross ``vth``. Its
period is C_node V_TH / I_RAMP + t_off. The ramp node holds 2.6 pF in all
(a 41 um x 41 um cap_cmim, the comparator gate, the switch and a wire
estimate), which gives about 520 kHz at the typical corner.

The reset is a latch, not a one-shot timed by gate delays:

- ``cmp`` rising sets the latch (``q`` high). The switch closes and the
  ramp current is steered away from the ramp into a 45 fF timing capacitor
  (``cp``).
- ``cp`` charges from the ramp current until the detector (M28 against the
  weak load M27) trips near one NMOS threshold. This clears the latch, the
  switch opens and the current goes back to the ramp.
- ``cp`` is cleared only when ``q`` is low and ``cmp`` has fallen, so a
  comparator that is still high at the end of the pulse holds the latch
  without a second pulse.

The pulse width is C_p V_x / I_RAMP, so it tracks the period rather than
shrinking at the hot, slow corner. Because the ramp current flows into
``cp`` during the reset, the switch discharges the ramp towards 0 V and not
towards I_RAMP R_on.

The comparator takes its own bias through an NMOS diode on ``ibias`` and
copies it into a PMOS diode, which sets a 500 nA tail and a 500 nA second
stage. The PMOS input pair (4 um / 1 um) needs about 0.43 V of |V_GS| at
ss, -40 C, so the ramp (0 to 0.4 V) and ``vth`` (0.35 V) stay in range at
1.08 V.

Ports
-----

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
----------

With ``en`` low every bias leg is cut by a PMOS or a short NMOS, the
comparator output is held low and the latch is held with ``q`` low. The
switch gate is ``nand(rstb, en)``, so the switch itself is held closed and
acts as the ramp clamp. No separate clamp device is used, because every
extra NMOS on the ramp adds off leakage.

Measurements
------------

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
  still fully on. It is the residue of the discharge above 0 V.
- After the release the ramp steps up by about 1 mV, because the ``iramp``
  node (charged to about 0.5 V during the pulse) shares its charge with the
  ramp. That step is a fixed charge, so its time scales with 1/I_RAMP and it
  is counted as charging time, not as reset residue.

Results
-------

Schematic, osc bench, ``signoff sim`` at each corner. Frequency is at
27 C at the corner's process and supply. The tt column comes from a clean
run of the bench with a 2 kOhm enable drive. The slow and fast runs ended
with a 'timestep too small' abort in one of their transients (see Open
items), so signoff voided them. Their values were printed before the
abort, and the fast -40 C transient aborted before its measurement.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - freq_khz (27 C)
     - 524.3
     - 427.4
     - 655.3
   * - toff_share_m40 / 27 / 85 (%)
     - 6.02 / 5.62 / 5.56
     - 6.04 / 5.88 / 5.71
     - not measured / 5.49 / 5.21
   * - toff_fixed_share_27 (%)
     - -1.35
     - -0.85
     - not measured
   * - ramp_left_mv_m40 / 85
     - 0.0009 / 0.0068
     - 0.0005 / 0.0090
     - not measured / 0.0115
   * - reset_ns_27
     - 61.3
     - 83.6
     - 45.9
   * - ramp_slope_v_per_us_27
     - 0.192
     - 0.157
     - 0.240

Figures from scratch runs that are not in the bench:

- Ramp-node leakage at ff, 85 C, 1.32 V, from single devices with 0.35 V
  across them: 0.30 nA for the stacked switch, 9 pA for the PMOS steering
  device and 19 pA of comparator gate current. That is 0.33 nA, about
  0.05% of the 660 nA ramp current expected there, so the budget is met
  only at its edge at the top of the ramp.
- Whole wiltherm_analog from ``vdda`` at tt, 27 C: 2.36 uA, averaged over
  four periods.
- The ``iramp`` node peaks at 0.66 V during the reset at ss, 1.08 V,
  -40 C, which leaves 0.42 V across the core's mirror.
- Supply current at tt, 27 C, with a scratch mirror as bias: comparator
  1.13 uA from ``vdda`` (plus the 0.25 uA of ``ibias``), osc_ramp 0.03 uA
  on top of the ramp current.
- Power-down at ff, 85 C, 1.32 V (operating point): comparator 3.8 nA,
  osc_ramp 10.7 nA. The osc_ramp figure is off leakage of its minimum
  short-channel NMOS devices at full supply.

Design failures met
-------------------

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
  46 ns at 85 C in one run). ``cp`` is now cleared through ``qb`` and
  ``rstb`` in series.
- Runs stop at random times with 'timestep too small', reported on the
  enable net (``enable`` behind a kit buf_1, or ``en`` behind a resistor).
  A 10 fF wire estimate on ``en`` in each cell, a 200 Ohm drive and 2 ns
  steps removed it in most short cases, and ``abstol=1e-14`` made it worse.
  It is not solved: a full bench run still aborts in some of its three
  transients (see Open items).
- A control loop variable named ``temp`` made ngspice report a type error
  on the temperature option in every run. The loop variable is now
  ``celsius``.

Open items
----------

- The osc bench is numerically fragile. In the last runs a transient
  aborted with 'timestep too small' on ``en`` at every corner (tt 85 C at
  54 us, slow 27 C at 82 us, fast 27 C at 96 us and -40 C at 37 us), and
  signoff voids the run for that error. The bench sets ``abstol=1e-12``
  because the shared ``abstol=1e-14`` made it fail sooner.
  The cause has not been found. Trapezoidal integration passed one failing
  case and is the next thing to try.

Not run
-------

- No mismatch samples, no supply sweep and no run with the extracted core.
- The leakage and power-down figures above come from scratch operating
  points, not from a committed bench.
- The bench takes about 3 CPU minutes per corner because of the 2 ns step
  cap.
