Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second reading of the plan added cases C1 and C2. No circuit was simulated in either review. The first circuit was then reviewed by running it at its corners and tracing its simulation stops, which added cases S1 to S7. The drawn core added L1 and L2, and the drawn comparator and osc_ramp added L3 and L4. A review of the landed design, run as a new user would run it, added D1 to D5. A reading of the plan for the on-chip threshold reference added E1 to E5, a review of the complete specification, run as a new user would with held-out cases, added V1 to V3, and a reading of the documents against the extracted cells added N1. Each line below gives the failing case, its severity, the fix taken and the test or run that covers it. A test marked pending is listed in ``signoff/pending`` and does not run yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A diode-connected composite pair at the long-channel threshold (about 0.20 V) leaves M2 with V_DS2 of about 1.7 U_T at 27 C and under 1 U_T at fast, 85 C, so M2 leaves saturation. With short devices M3's drain follows the supply and DIBL moves V_R.
     - blocks residual
     - V_DS2 of 5 U_T or more at every corner and temperature, and equal drain voltages for M2 and M3 (see the PTAT core notes for the way chosen)
     - rows ``r1_vds2_cold`` and ``r1_vds2_hot`` (``loop`` at -40 and 85 C) at every corner; ``startup`` prints ``vds2_ut`` and ``vr_ratio``
   * - R2
     - The two-point trim budget booked the best-fit residual, but a trim at -40 and 85 C leaves the chord error, about 1.5 times larger. The sum came to 2.2 C against 2.0 C.
     - risks trim2_error
     - Budget the chord error, with a best-fit target of 0.4 C, supply 1.0 %/V and quantisation 0.15 C
     - ``linearity`` prints ``chord_c``; row ``trim2_error`` (model bench) at every corner with mismatch, printed with its chord, supply and quantisation parts
   * - R3
     - A share of the off-time that does not scale as 1/T bends the line by about 0.087 C per percent. At 9 % it leaves -0.78/+0.40 C.
     - risks residual and resolution
     - Non-tracking part of t_off within 2 % of the period at 27 C
     - row ``r3_toff_fixed`` (``linearity``, fitted over its points) at every corner; ``osc`` prints the share at 27 C
   * - R4
     - A self-timed reset at ss, 1.08 V and 85 C leaves 25 to 68 mV on the ramp, about 1 C per mV.
     - blocks residual
     - 0.1 mV or less left at ss, 1.08 V, 85 C, with a minimum pulse width that does not shrink with the bias
     - row ``r4_ramp_left`` (``linearity`` at 85 C) at the slow corner; ``osc`` prints it at 27 C
   * - R5
     - The model period counted only the trip delay and cap_cmim. The reset pulse, the node's other capacitance and the comparator's kick on a shared bias all add to the period.
     - risks model_agreement
     - t_off is the whole non-charging time and C_node the node's whole charge per volt; the comparator has its own bias diode
     - ``osc``; row ``model_agreement``: the model bench fits C_node V_TH and t_off at two ramp currents and runs the whole oscillator with its core at each corner
   * - R6
     - The corners move rhigh by 25 % and rppd by 10 %, so a share tuned at tt changes the TC1 by corner.
     - risks residual at fast
     - Share chosen on the worst of the three corners
     - ``resistor`` at every corner; ``linearity`` at fast
   * - R7
     - After a good conversion, a second one with the core at zero current finds the old acknowledgement, copies the old count and raises valid without a timeout.
     - risks the reading
     - Acknowledgement toggle new in each conversion, counter cleared when the window opens, oscillator-domain flops reset asynchronously. The logic bench later found that an oscillator stopped inside a window and started again inside the next one still added the old count, so the window now opens only once the oscillator domain has seen it low (design notes, Logic bench)
     - rows ``logic_bench`` and ``logic_reset``: the ``logic`` bench holds the oscillator low and high after a good conversion, stops it inside the window and brings it back after the next wake, and the reset test asserts reset with the oscillator held and running
   * - R8
     - With enable high and a 1 ms supply ramp, a wake counted from enable opens the window long before the core settles, and valid rises on a wrong code.
     - risks the reading after power-up
     - The wake counts 50 cycles from a synchronised ready, which the core takes from its start-up sense node; timeout when ready never comes
     - row ``r8_supply_ramp``: ``supply_ramp`` runs a 1 ms supply ramp with enable high at every corner
   * - R9
     - A design at the 330 kHz floor with a 9 % constant delay has its coarsest step at 85 C, and fails both resolution rows.
     - minor
     - 400 kHz design floor at 27 C
     - ``osc`` at every corner; rows ``fast_resolution`` and ``slow_resolution`` (model bench), which print the temperature of the coarsest step
   * - R10
     - A planted fault aimed at trim2_error reruns 24 sampled runs and adds about 18 minutes.
     - minor
     - Faults aim at rows without samples
     - ``sense_pulldown_on_core_gate`` (row ``s7_dead_core``) and ``ramp_capacitor_twice`` (row ``fast_resolution``); the logic fault is pending
   * - R11
     - The active budget left out the start-up sense copy, and a 10-cycle handover is short at slow, -40 C.
     - minor
     - Sense copy at 1:4, comparator 1.8 uA at most, 20-cycle handover
     - ``supply``; row ``logic_bench`` holds the handover to 20 cycles at 336.9 kHz (slow corner, -40 C)
   * - R12
     - rppd with about 5 % rsil can't null the TC1 in this kit, because both are positive (+170 and +3100 ppm/K). The bow alone is -1.17/+0.59 C.
     - blocks residual
     - rppd with an rhigh section (-2300 ppm/K)
     - ``resistor`` prints the TC1 of both pairings
   * - C1
     - With enable high and a 1 ms supply ramp, a reset released at about 0.7 V lets ready rise within microseconds, and the whole quick reading is taken below 1.08 V with valid high and no timeout. A check against the oscillator edges of the same window agrees with the wrong code.
     - risks the reading after power-up
     - The system holds rst_n low until the supply has reached 1.08 V, and a conversion starts when enable is already high at the release of reset
     - row ``r8_supply_ramp``: ``supply_ramp`` ramps the supply in 1 ms with enable high, holds reset until 1.08 V, and compares the code with the window times the frequency taken from the oscillator's periods once the supply has settled
   * - C2
     - The conversion-time rows assume 5 us from enable to ready, which nothing measures. A core whose ready comes after 35 us passes start-up yet runs past 2.1 ms in fast mode.
     - risks the conversion-time rows
     - The model bench measures enable-to-ready in a core transient at each corner and adds it to both conversion times
     - rows ``fast_conversion_time`` and ``slow_conversion_time``: the model bench takes enable to ready from a core transient at each corner and adds the controller's cycles counted from its RTL
   * - S1
     - Whole-circuit conversions and some oscillator transients stopped with 'timestep too small'. The kit's PSP103 has no Newton limiting, so at a latch flip inside one step a node inside a stack (b1 of the q pull-up) ran away to tens of volts and then NaN, from which ngspice 45 never recovers.
     - blocks the whole-circuit rows
     - Estimated wire load on every net of the leaf cells; the input that switches at the end of the pulse on the device next to the output; a reset handover in a fixed order with a Schmitt trigger after the pulse detector; trtol=1 in every transient
     - every transient of the sign-off run goes to its end at every corner on the extracted cells, the whole-circuit decks included (``conversion_fast``, ``conversion_quick``, ``r8_supply_ramp``, CI run of 27e0b63), so no 'tool:' row is left in ``signoff/pending``; the stops moved with every change of the netlists before, and ``make limited`` keeps the stand-in runs with a Newton-limiting wrapper around the kit's PSP103 (design notes, Simulation stops)
   * - S2
     - With backward Euler and the XSPICE bridges, ngspice 45 writes past its fourth state vector at the first time point and corrupts the solution.
     - corrupts whole-circuit runs
     - Decks with XSPICE code models set the second-order gear rule themselves; every other deck has used it too since backward Euler proved slower and less accurate (design notes, Integration order)
     - ``quick``, ``supply_ramp`` and ``conversion`` at every corner that they run
   * - S3
     - At the fast corner the frequency fell 0.23 % below the line at 85 C only, a residual of 0.89 C against 0.6 C, which grew with temperature like an off-state leak.
     - blocks residual at fast
     - MPU, the switch that holds pb off in power-down, fed 1.04 nA into pb at ff and 85 C at 0.13 um; it is 2 um long now (0.05 nA). MST pulled 0.71 nA the other way and is stacked. The oscillator side leaks about 0.2 nA more at 85 than at 27 C
     - row ``residual`` (``linearity``) at every corner
   * - S4
     - The frequency moved 2.1 %/V with the supply at tt and 27 C (2.6 at -40 C), against the 1.0 %/V that the trim budget allows.
     - risks trim2_error
     - Mirror units of 16 um / 16 um, a cascode on the iramp leg alone and a self-cascode top device on MC2 and MC3, whose drain followed the supply through pb; two more attempts are recorded in the design notes (24 um units; a faster comparator, which met the row but took the residual at fast over 0.6 C)
     - row ``s4_supply_sensitivity`` (``sensitivity`` at -40, 27 and 85 C) at every corner; missed at the slow corner after three attempts (1.55 %/V at -40 C on the extracted cells, 1.34 on the sheets) and at tt on the extracted cells (1.13 %/V), and pending
   * - S5
     - The leaf schematics were typed out as sheets of net labels, so a reviewer could not follow the core's loop or the reset latch.
     - review
     - Drawn sheets with wires; the netlists compared device for device
     - the sorted netlist comparison in the design notes
   * - S6
     - The quick bench ran 1.8 ms of the whole circuit at each corner and the osc bench ran twice a corner, so CI would have taken about an hour a corner with trtol=1.
     - risks the CI time
     - One settled quick conversion a corner, the supply ramp as a bench of its own, one osc run a corner, shorter linearity and supply runs
     - CI time recorded in the README
   * - S7
     - The start-up sense node was pulled down by a stack on the core's own gate, so after a supply dip with en high the core could stay at zero current with ready high.
     - risks the reading after a brown-out
     - The sense pull-down runs on sbias, a unit diode fed from vdda by one 0.15 um / 160 um PMOS, so it sinks a few nA whether or not the core runs (a stack of four 40 um devices had floating inner nodes that the model's channel charge drove to -13.8 V)
     - rows ``s7_brownout`` (``brownout``: a 2 us dip to 0.5 V with en high) and ``s7_dead_core`` (a core started at zero current with the sense node charged) at every corner; the planted fault that wires the pull-down to g again
   * - L1
     - In the first floorplan of the drawn core the sense node ran across the whole cell and carried 193 fF. Its pull-down sinks a few nA, so a core left at zero current took 57.5 us to restart at slow (limit 40 us).
     - risks the reading after a brown-out
     - The vdda well sits between the NMOS rows and the vsw well, and the start-up and ready devices stand at the ends of their rows next to the spines (78 fF)
     - row ``s7_dead_core`` on the extracted core at every corner
   * - L2
     - Magic's netlist of the drawn core holds every finger as a device (120 instead of the schematic's 49), and the benches that hold the core ran 2.4 times longer, against a CI time already over its aim.
     - risks the CI time
     - The fingers that share every net, model, length and finger width are merged into one multi-finger device before simulation, with their junction areas summed, and dummies with all terminals on one net are dropped, as LVS drops them (Magic booked every tie strip's diffusion on them, which took an operating point to NaN); capacitors and resistors stay as Magic wrote them
     - the merge script's tests; the startup bench at tt gives V_R and the current of Magic's own netlist to five digits; CI time recorded in the README
   * - L3
     - In the first layout of the comparator every net ran to the right-hand spines, and n1 and n2 carried 49 and 55 fF against estimates of 5 fF, so the trip delay at tt was 128.9 ns against 52 ns on the sheet.
     - risks the off-time share and the supply sensitivity
     - n1, d1, tail and n2 join their channels on short Metal2 columns in spaces between devices, with the rows aligned on them (4.8 to 12.1 fF)
     - row ``trip_delay`` (comparator bench) on the extracted comparator at every corner, in ``signoff/comparator.toml``
   * - L4
     - With the first drawn osc_ramp the latch and pulse nets (q, qb, rstb, done, rst, cp) carried 33 to 59 fF against estimates of 2 to 10 fF. The latch and drivers slowed at low supply, and the frequency with vth tied to vref moved 1.28 %/V at slow and -40 C, over its 1 %/V row.
     - blocks supply_sensitivity_vref
     - Channel tracks at twice the pitch, the latch and the rstb inverter at twice their widths, and C2 at 3 um for the wiring on cp; a second tie strip above each row for LU.a and LU.b
     - rows ``supply_sensitivity_vref`` and ``s4_supply_sensitivity`` at every corner on the extracted cells; row ``ramp_left`` in ``signoff/osc_ramp.toml``
   * - D1
     - The three whole-circuit decks stop inside the sign-off where the project's own runs stopped them (the fast-mode conversion at tt, the quick conversion at tt and the supply ramp at fast, each with a step of 2.5e-21 s), so their rows can't leave the pending list while ngspice 45 stops them.
     - blocks the model's ending as first planned
     - The rows stay in ``signoff/pending`` with their 'tool:' reasons and the stand-in runs outside the sign-off, rerun after the last change of a netlist or of the controller; the stops moved with the 6 um pair units (fast-mode conversion at 1.7768 ms, quick at tt and fast at 232.93 and 242.34 us, supply ramp at fast at 856.26 us, CI runs of fb10b46 and 3ee6120)
     - CI prints them while they stop; on the extracted cells every deck went through (CI run of 27e0b63), and their 'tool:' rows left ``signoff/pending``; ``make limited``
   * - D2
     - A model with one C_node and t_off per corner reads too little of the supply's effect. At the slow corner and -40 C the frequency moves +0.306 % from 1.08 to 1.32 V while the ramp's slope moves +0.229 %, because the reset pulse and the ramp's restart level both grow with the supply.
     - risks trim2_error
     - C_node V_TH and t_off fitted at two ramp currents at each of 1.08, 1.2 and 1.32 V, with the core's output capacitance on the bench's ramp current; the model prints its own supply sensitivity
     - model bench: ``freq_pct_per_v`` beside row ``s4_supply_sensitivity`` (design notes, Model)
   * - D3
     - CI took 249 CPU-minutes before the model and the flow existed, so a 2-core machine would need over two hours. The osc bench ran three temperatures at each corner although the linearity bench runs both ends, and every oscillator point spent 30 of its 48 us on the core's start-up and settling.
     - risks landing
     - Every oscillator point starts from an operating point with the core running and the ramp held inside its range, and the bench fails a point whose core is not settled at its start; the osc bench runs 27 C alone, and the t_off share and the ramp left after reset come from the linearity points (rows R3 and R4 moved with them). CI took 141 CPU-minutes and 41 minutes on 8 cores in the run of 3ee6120, with the finer linearity grid, and 189 CPU-minutes and 53 minutes with the model, the flow and the logic bench in the run of d87839e (over the 50 minutes aimed at, because the fast-mode conversion starts after the model's runs)
     - CI time and the CPU time of each bench in the README
   * - D4
     - The residual at fast read 0.540 C from six points 25 C apart. Taken from the line over the whole range with equal weight for every degree it was 0.796 C, because the frequency bends down above 60 C. The bend is the composite pair's own and grows as the current per square falls (8 um / 2 um units).
     - blocks residual
     - Pair units and the sinks on g narrowed to 6 um / 2 um (0.230 C at fast in the CI run of fb10b46, 0.217 and 0.227 C at tt and slow); the residual is taken from a spline through the points and the line over the whole range, on a grid checked against a 5 C grid at fast
     - row ``residual`` at every corner; the 5 C check and the attempts in the design notes
   * - D5
     - ``make demo``, the README's first command, ran the quick deck inside ``signoff sim``, where ngspice 45 stops it (S1), so a new user's first run failed.
     - blocks the main job
     - ``make demo`` runs the quick deck at tt with the stand-in runner and its Newton-limiting wrapper, outside the sign-off, and says so
     - ``make demo`` on a clean clone, its result and time in the README
   * - E1
     - A diode-connected long lv NMOS as the reference's CTAT part sits at about 0.10 V at ff and 85 C, a V_DS of about 3.3 U_T, and the weak-inversion drain term then lifts vref by 0.41 % at 85 C alone, about 0.59 C of residual at fast.
     - blocks the residual with vref at fast
     - The CTAT device runs in moderate inversion (2.4 um / 30 um at I_0/2), which keeps its V_DS at 7.3 U_T or more at 85 C; a weak-inversion diode was run among the candidates and left 1.4 to 2.8 U_T at fast (design notes, Threshold reference)
     - row ``e1_ctat_vds`` (``vref`` at 85 C, lowest supply) at every corner; row ``residual_vref`` at every corner
   * - E2
     - The threshold moves about 50 mV between the process corners and the resistor part of a V_GS plus PTAT sum does not follow it, so vref moves by up to 13 % over process and the frequency at slow falls toward the 330 kHz floor.
     - risks the frequency floor and resolution with vref
     - vref within 15 % of 0.35 V over corners and samples; the 30 um length halves the spread of a 10 um device (scratch candidates, design notes); the resolution rows and the frequency at 27 C are judged with vref at every corner and sample
     - rows ``e2_vref`` at every corner and ``e2_vref_samples`` (8 samples at tt); model rows ``fast_resolution_vref``, ``slow_resolution_vref`` and ``e2_frequency_vref`` (8 samples at every corner)
   * - E3
     - A copy for the reference as one or two more 16/16 units on the mirror gate pb adds 19 or 38 % to its gate, and the dead-core restart at slow already took 35.3 of its 40 us.
     - risks row s7_dead_core
     - iref is a half unit (MPF, two 4 um halves in the mirror rows), 9.5 % more gate on pb; the restart at slow now takes 38.8 us, inside the 40 us but with little margin
     - row ``s7_dead_core`` at every corner with vth_ref on iref
   * - E4
     - The plan's CI figure was stale: the last runs took 159 to 166 CPU-minutes and 62 to 66 minutes, set by the fast-mode conversion, which started after the earlier rows' runs.
     - minor
     - The locked rows now start the whole-circuit decks first; the reference's benches are kept to DC sweeps, one settling transient and one two-copy oscillator run a corner
     - CI time and each bench's CPU time in the README
   * - E5
     - The active budget kept a 3.0 uA target although the reference adds up to 0.5 uA, and the kit notes lacked the HBT note the plan pointed at.
     - minor
     - Target 3.5 uA with the reference; the reference draws I_0/2 (about 125 nA at tt); the HBT candidate stalled at -35 C as the kit notes say
     - row ``active_current`` (``supply``, which holds vth_ref)
   * - V1
     - The model bench gave no value in 4 of 96 mismatch runs: three oscillator runs stopped with 'timestep too small' and stopped again in their longer reruns, and one core sweep came only from ngspice's transient fallback. CI's 8 samples passed by the luck of their seeds.
     - risks trim2_error
     - A stopped oscillator or agreement run is rerun with a 1 ns and then a 0.5 ns step cap; a core sweep that falls back or jumps is rerun from -40 C up and then from 85 C down with itl2 = 1000; no check was loosened
     - 32 samples of the model bench at each corner, outside CI, recorded in the design notes (Model, Reruns); the bench's unit tests
   * - V2
     - CI's wall time was the fast-mode conversion's single run plus the 5.7 minutes before it started, because signoff starts its runs in the order of the rows.
     - minor
     - The lock puts the whole-circuit rows first, with their rows and limits unchanged
     - CI time in the README
   * - V3
     - The comparator's trip disturbs vth. Through the bench's 10 kOhm it recovers within tens of ns, but vref's source impedance is about 1 MOhm, so a kick lasts microseconds.
     - risks the residual with vref
     - The trip-disturbance row compares the oscillator with vth tied to vref against a copy held at vref's settled value. It found a larger effect first, the ramp coupling into iref through the core's wiring, which the layout now avoids; the comparator's own kick is left, and the row stays pending after three attempts
     - row ``v3_trip_disturbance`` at every corner (pending); row ``residual_vref`` at every corner
   * - N1
     - The datasheet left vddd's level free though en gates PMOS switches on vdda, and its code noise silently left out the comparator's low-frequency noise.
     - misleads integrators
     - vddd tied to vdda; the noise row names I_RAMP alone from 1 Hz
     - documents only
