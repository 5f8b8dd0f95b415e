Wiltherm
========

Wiltherm is a duty-cycled temperature sensor IP for industrial sensor-node chips on IHP SG13G2. A self-biased core forces the PTAT voltage of a weak-inversion composite NMOS pair, U_T ln(1 + S) with S = 20, across a resistor. A copy of that current charges a MIM capacitor in a relaxation oscillator, so the oscillator frequency is proportional to absolute temperature. An on-chip threshold reference (vth_ref) makes the comparator's 0.35 V from another copy of the same current, so the sensor needs nothing from the system but its supply and clock. The integrator ties vth to vref, or drives vth from the system. A SystemVerilog controller powers the analog blocks, waits for the core to settle, counts oscillator cycles in a window of the 1 MHz system clock and powers the blocks down again.

```
           +-----------------------------+    iramp    +-------------------------------+
 en ------>| ptat_core                   |------------>| relax_osc                     |
           |  composite pair  S = 20     |    ibias    |  osc_ramp: cap_cmim, reset    |
           |  level shift, cascodes      |------------>|    switch, timed pulse, buffer|   osc
           |  R = rppd + 12% rhigh       |             |  comparator: two-stage, PMOS  |-------+
           |  PMOS mirror, start-up, ready             |    input, own bias diode      |       |
           +-----------------------------+             +-------------------------------+       |
                 ^ analog_en  | ready   | iref (I_0/2)             ^ vth                         |
                 |            |         v                          |                           |
                 |            |   +------------------------+ vref  |                           |
                 |            |   | vth_ref                |-------+ tied by the integrator,   |
                 |            |   |  V_GS of MN + iref R_A |         or 0.35 V from the system |
                 |            |   |  R_A = 2 R, C 2.5 pF   |                                   |
                 |            |   +------------------------+                                   |
                 |            v                                                                v
           +-----+-----------------------------------------------------------------------------+
           | wiltherm_ctrl: wake 50 cycles from ready, count osc in a window, power down          |
           +--------------------------------------------------------------------------------------+
              clk (1 MHz)  rst_n  enable  mode[1:0]                      code[15:0]  valid  timeout
```

Results
-------

<!-- RESULTS BEGIN: typed by doc/results_table.py -->

From the CI run of 27 December 2026 on commit 26f4b2c (`bash .ci/run` on a clean clone with shared copied beside it and an empty HOME). It ran `signoff run` on the four drawn cells' configurations first, each of which ended SIGNOFF PASS (zero DRC errors, an LVS match, extraction and its row on the extracted cell), and then `signoff run signoff/wiltherm.toml`, whose rows gave the table below (36 of 38 met, the other two in `signoff/pending`) and whose three planted faults were caught, so it ended SIGNOFF OPEN. Every bench simulates the extracted layouts of the four analog cells (capacitance only, from signoff's Magic extraction, fingers merged). Status and limits are signoff's words: it writes 'on the schematic' where a run also holds a kit cell with no layout of the project's (sg13g2_buf_1, the bench's load on osc and ready, or the controller's interface cells), and the analog cells in such a run are still the extracted ones. The words '(extracted core, rest as schematic)' in the residual row are the locked row's own, written before the other cells were drawn. A row whose corner did not run says so.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit with its controller, fast mode: code against oscillator edges counted in the window | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Whole circuit with its controller, quick mode: code against oscillator edges counted in the window | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Start-up, later of enable and VDD at 1.08 V until the PTAT current is within 1% of its settled value (extracted core) | at most 40 | 15.022 | us | slow | 13.39 | 15.022 | met |
| Largest residual of oscillator frequency from its best-fit line over -40 to 85 C, in C (extracted core, rest as schematic) | at most 0.6 | 0.31911 | C | fast | 0.16291 | 0.31911 | met on the schematic |
| Largest error after a two-point trim at -40 and 85 C at 1.2 V, slow mode, read at 1.08 to 1.32 V, mismatch included (model) | at most 2 | 0.94196 | C | slow sample 4 | 0.56575 | 0.94196 | met |
| Fast mode, enable to valid code (model) | at most 2.1 | 2.0679 | ms | slow | 2.0648 | 2.0679 | met |
| Fast mode, coarsest step over -40 to 85 C, in C per LSB (model) | at most 0.5 | 0.35556 | C | slow | 0.24727 | 0.35556 | met |
| Slow mode, enable to valid code (model) | at most 10.1 | 10.068 | ms | slow | 10.065 | 10.068 | met |
| Slow mode, coarsest step over -40 to 85 C, in C per LSB (model) | at most 0.1 | 0.071112 | C | slow | 0.049454 | 0.071112 | met |
| Active supply current of the analog blocks (transistors) | at most 4 | 3.1146 | uA | tt | 3.1146 | 3.1146 | met on the schematic |
| Power-down supply current of the analog blocks (transistors) | at most 50 | 27.592 | nA | fast | 27.592 | 27.592 | met on the schematic |
| Oscillator frequency, model against transistors, at the corner | at most 2 | 0.028182 | % | tt | 0.00043735 | 0.028182 | met |
| Oscillator frequency at 27 C (transistors) | at least 330 | 431.11 | kHz | slow temp=27 | 431.11 | 654.5 | met on the schematic |
| Peak over frequency of the self-biased core's loop gain at its operating point | at most -3 | -10.311 | dB | fast | -11.385 | -10.311 | met |
| Self-checking controller bench against the model's timing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the controller's OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 49.177 | ns | tt | 49.177 | 49.177 | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.11286 | ns | tt | 0.11286 | 0.11286 | met |
| Largest error after a one-point trim at 27 C, mismatch included (model) | at most 2 | 4.1748 | C | fast sample 7 | 0.67285 | 4.1748 | missed (stretch) |
| Design review R1: V_DS of M2 over U_T at -40 C, so that M2 stays saturated | at least 5 | 14.806 |  | fast | 14.806 | 20.691 | met |
| Design review R1: V_DS of M2 over U_T at 85 C, so that M2 stays saturated | at least 5 | 9.1672 |  | fast | 9.1672 | 13.066 | met |
| Design review S7: core back within 1% of its settled current after a 2 us supply dip to 0.5 V with en high | at most 40 | 5.389 | us | tt | 5.1856 | 5.389 | met |
| Design review S7: core left at zero current with en high and the sense node charged, until it is within 1% of its settled current | at most 40 | 38.853 | us | slow | 19.066 | 38.853 | met |
| Design review R3: part of the off-time that does not track the charging time, share of the 27 C period | at least -2, at most 2 | -0.74958 | % | fast | -0.74958 | 0.01996 | met on the schematic |
| Design review R4: ramp left after reset at 85 C | at most 0.1 | 0.028303 | mV | slow | 0.028303 | 0.028303 | met on the schematic |
| Design review R8: code of a conversion started during a 1 ms supply ramp against the window times the frequency settled after the ramp | at most 2 | 0.51616 | LSB | tt | 0.11907 | 0.51616 | met on the schematic |
| Design review S4: oscillator frequency against the supply over 1.08 to 1.32 V, worst of -40, 27 and 85 C | at most 1 | 1.5498 | %/V | slow | 0.88262 | 1.5498 | missed on the schematic |
| Threshold reference at 27 C, within 15% of 0.35 V | at least 297.5, at most 402.5 | 378.18 | mV | slow | 338.83 | 378.18 | met |
| Threshold reference at 27 C, within 15% of 0.35 V, mismatch included | at least 297.5, at most 402.5 | 360.76 | mV | tt sample 7 | 354.77 | 360.76 | met |
| V_DS of the reference's CTAT diode over U_T at 85 C, lowest supply | at least 5 | 7.3595 |  | fast | 7.3595 | 8.5416 | met |
| Threshold reference 40 us after ready, from its settled value | at most 0.05 | 0.027453 | % | slow | 0.0029944 | 0.027453 | met on the schematic |
| Largest residual of oscillator frequency from its best-fit line over -40 to 85 C with vth tied to vref | at most 0.6 | 0.29016 | C | fast | 0.06037 | 0.29016 | met on the schematic |
| Oscillator frequency against the supply over 1.08 to 1.32 V with vth tied to vref, worst of -40, 27 and 85 C | at most 1 | 0.87703 | %/V | slow | 0.30861 | 0.87703 | met on the schematic |
| Frequency with vth tied to vref against vth held by an ideal source at vref's settled value | at least -0.05, at most 0.05 | -0.19012 | % | fast | -0.19012 | -0.1267 | missed on the schematic |
| Largest error after a two-point trim with vth tied to vref, as trim2_error (model) | at most 2 | 0.8149 | C | slow sample 8 | 0.22097 | 0.8149 | met |
| Fast mode, coarsest step with vth tied to vref, in C per LSB (model) | at most 0.5 | 0.38466 | C | slow | 0.24368 | 0.38466 | met |
| Slow mode, coarsest step with vth tied to vref, in C per LSB (model) | at most 0.1 | 0.076931 | C | slow | 0.048735 | 0.076931 | met |
| Oscillator frequency at 27 C with vth tied to vref, mismatch included (model) | at least 330 | 391.94 | kHz | slow sample 6 | 391.94 | 706.1 | met |

<!-- RESULTS END -->

A row whose runs did not all give a value reads 'not measured', and `signoff/pending` says why. The rows of the ON-CHIP THRESHOLD section of `signoff/wiltherm.toml` are the project's own: they judge the sensor with vth tied to vref against the specification's limits, while the specification's rows keep the bench threshold. The datasheet (doc/datasheet.rst) gives the figures of each corner from the same run.

Set-up and use
--------------

The machine needs ngspice with d_cosim, xschem, Icarus Verilog, KLayout with its Python module, Yosys and OpenROAD-flow-scripts (its flow folder in `FLOW_HOME`, /opt/orfs/flow by default), the IHP SG13G2 kit under `PDK_ROOT` and the sign-off command `signoff` (which runs Magic and Netgen for the layout), which this project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make demo    # one quick conversion on transistors at tt, outside signoff, printing the code, the edges and the frequency
make test    # unit tests and the layout rule script, then signoff run on the four drawn cells'
             # configurations (signoff/ptat_core.toml, comparator, osc_ramp, vth_ref) and on signoff/wiltherm.toml
```

Both commands install the Python packages of `requirements.txt` first. `make demo` runs the quick conversion of the whole circuit with its controller at tt (`benches/quick.spice`, vth from the bench) with the stand-in runner, outside `signoff` and with the Newton-limiting wrapper around the kit's PSP103 (see Known problems), because ngspice 45 has stopped that deck inside the sign-off at times that moved with every change of the netlists, and a command that a user runs first must not depend on them. It says so on screen, prints the code (`settled_code`), the oscillator edges counted in the 250 us window (`settled_count`) and their frequency (`settled_freq_khz`), and fails when the run stops. On a clean clone of commit 26f4b2c, after its CI run and on the same machine, it read code 131 against 131 edges, 524 kHz, in 12 minutes 39 seconds (12.6 minutes of ngspice, under the trapezoidal rule and KLU of the whole-circuit decks), and the wrapper clamped none of the model's 62.7 million evaluations.

`make sim BENCH=osc CORNER=tt` runs one bench at one corner. `make logic` runs the controller's testbench and reset test in Icarus as the sign-off's `logic` bench does, and `make flow` runs the controller through OpenROAD-flow-scripts in build/flow. `make gds` draws the four leaf cells into build/gds, `make extracted` extracts them and merges the fingers of their arrays into the netlists that the benches simulate, and `make vref-decks` makes the linearity and sensitivity decks with vth tied to vref from the specification's own decks. After a sign-off run, `make plots` draws the datasheet's curves from its runs, `make sheets` draws the four leaf sheets with xschem in a virtual X server (Debian's xvfb package), and `make layouts` draws the four layouts with KLayout. The pictures are committed.

Four targets run what CI leaves out, and their results are recorded in the design notes: `make crossings` (each block's short benches at the crossings of the specification's ranges), `make mismatch` (fixed-seed mismatch samples of the core, the comparator and the oscillator), `make reference` (the linearity bench at fast on a 5 C grid) and `make limited` (the stand-in for the whole-circuit decks, which ngspice 45 stopped inside the sign-off in earlier runs). `make limited` builds a Newton-limiting wrapper around the kit's PSP103 with gcc (`tools/psp103_limit.c`) and runs the same decks at the same corners outside `signoff` with it (`benches/limited.py`); nothing of a `signoff` run loads it, and every figure it gives is quoted as coming from outside the sign-off.

CI
--

CI runs `.ci/run`, which installs the Python packages (and make, python3, gcc and flock where they are missing), checks the tools and calls `make test`. The last whole run, on a clean clone of commit 26f4b2c with shared copied beside it and an empty HOME, on 27 December 2026, took 83 minutes 53 seconds on 8 cores and 319 minutes of CPU time (user 18932 s and system 183 s), with nothing beside it. The four cells' configurations ended SIGNOFF PASS, and `signoff/wiltherm.toml` ended SIGNOFF OPEN: every row gave its value (36 of 38 met, the two others in `signoff/pending`), and the three planted faults were caught (288 s).

That run, like the runs of 858da96 and 885139b before it, came on a machine that runs the osc bench at tt about 1.9 times slower than the machine of the run of c162d92 (3.2 against 1.7 CPU-minutes, alone in `signoff sim`). There the runs of 858da96 and 885139b took 460 to 485 CPU-minutes, and their fast-mode conversion, one ngspice run, had not finished at its 100-minute time-out. Since 26f4b2c the whole-circuit decks integrate with the trapezoidal rule and solve with KLU, and the oscillator benches cap their steps at 10 ns instead of 2 ns (design notes, CI time). Against the 2 ns figures of the run of c162d92 at the corners that its table shows (each row's least and worst, extracted cells in both runs), the residual moved by 0.0018 C at most, R3's share of the off-time by 0.011 %, the trip disturbance by 0.0056 % (at fast), the supply sensitivity with vref by 0.0022 %/V and every other transistor row by less. The whole-circuit decks' codes equal their edges as before.

On this machine CI stays over its bound of 200 CPU-minutes, which lets it end within 120 minutes on 2 cores: 319 CPU-minutes would take about 160 minutes there. That stands in `signoff/pending` (`ci_cpu_minutes`). On 8 cores the fast-mode conversion, 75.5 CPU-minutes in one run, sets the wall time.

CPU time of each bench in the run of 26f4b2c, in minutes of one core, read every 2 s from each simulator process, with the same benches' total in the run of c162d92 (2 ns caps and the gear rule, on the faster machine, with other runs beside it):

| Bench | tt | slow | fast | All corners | c162d92 | What one run holds |
|---|---|---|---|---|---|---|
| conversion | 75.5 | | | 75.5 | 61.5 | whole circuit, fast mode at a 10 ns cap, to its end (1052 against 1052 edges) |
| supply_ramp | 19.9 | 18.0 | 22.0 | 59.9 | 51.5 | whole circuit, 1 ms supply ramp |
| quick | 11.5 | 9.7 | 14.2 | 35.4 | 31.7 | whole circuit, quick mode at a 10 ns cap |
| model | 6.5 | 9.1 | 7.1 | 22.7 | 8.3 | one run without a seed and 8 mismatch samples (the model and startup runs of the first 8 minutes of the run of c162d92 were not read) |
| trip | 6.7 | 4.9 | 8.5 | 20.1 | 17.5 | two copies of the analog blocks, a short run and a run of two periods |
| linearity_vref | 6.5 | 5.6 | 7.2 | 19.3 | 16.2 | seven temperatures with vth tied to vref |
| sensitivity_vref | 5.8 | 5.5 | 6.1 | 17.4 | 15.0 | three temperatures at 1.08 and 1.32 V with vth tied to vref |
| linearity | 4.5 | 4.2 | 5.7 | 14.4 | 14.7 | seven temperatures, each 14 us of settling and two periods |
| sensitivity | 4.3 | 4.4 | 5.3 | 14.0 | 13.5 | three temperatures at 1.08 and 1.32 V |
| supply | 3.3 | | 3.9 | 7.2 | 8.7 | 170 us with en high and then low |
| osc | 1.5 | 1.1 | 1.5 | 4.1 | 4.6 | 27 C, 20 us of settling and four periods |
| startup, vref, vref_settle, brownout, loop | 1.2 | 0.9 | 0.5 | 2.6 | 0.9 | DC sweeps and short transients (startup not read in the run of c162d92) |
| planted faults | | | | 6.9 | | the three patched copies and their rows |
| cells' rows | | | | 3.4 | | the simulation of one row for each of the four cells |

The rest (netlists, extraction, DRC and LVS of the cells, unit tests, post scripts, the model's own Python and signoff itself) took about 16 CPU-minutes.

The design notes (CI runs) keep the earlier runs.

Layout of the project
---------------------

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells ptat_core, comparator, osc_ramp and vth_ref, with their symbols (vth_ref's sheet is typed out by `xschem/vth_ref_sheet.py`) |
| `spice/` | relax_osc and wiltherm_analog (core, reference and oscillator), and the controller's standard-cell interface |
| `rtl/`, `tb/` | the controller, its d_cosim wrapper, its self-checking testbench and its reset test |
| `flow/` | the controller's OpenROAD flow: its configuration, SDC, hooks, run script and figures |
| `model/` | the sensor's model: frequency, codes, steps, conversion times, trims and the noise estimate |
| `layout/` | the drawing scripts of the four leaf cells, the placement helpers that they share (`layout/draw.py`), and the configuration that extracts them for the merge |
| `tests/` | unit tests of the post scripts, the model and its bench, the logic bench's runner, the flow's figures, the stand-in runner, the rule script and the merge, their cases, and the planted faults |
| `tools/` | the LU.b and wide-line rule script, the finger merge of the extracted netlist, and the Newton-limiting wrapper around the kit's PSP103 for the stand-in runs outside sign-off |
| `benches/` | ngspice benches, their post scripts and the model's command bench with its block decks |
| `signoff/` | the configurations of the sensor and of the four drawn cells, the corners that the cells' configurations include (`signoff/corners.toml`), the simulator options that they and the outside-CI configurations include (`signoff/spice.toml`), the locked limits and the pending list |
| `doc/` | design notes, design review and datasheet, with the generators of its pictures |

Resistor
--------

The resistor is rppd with an rhigh section, not the rppd with a 5% rsil section that the specification names, because rsil can't null the TC1 of rppd in this kit: both coefficients are positive, +170 ppm/K for rppd and +3100 ppm/K for rsil (SG13G2 Process Specification, Rev. 1.2, sections 2.7 and 2.8). rhigh has -2300 ppm/K (section 2.9).

Known problems
--------------

- The threshold reference's trip disturbance misses its row: with vth tied to vref the frequency is 0.127 to 0.190 % below a copy held at vref's settled value (`v3_trip_disturbance`, pending after three attempts, CI run of 26f4b2c). The sensor's own rows with vref are met (residual 0.060 to 0.290 C, trimmed error 0.22 to 0.81 C in the model), so the kick is near a gain error, but it was not shown to stay constant over supply and process. The design notes (Threshold reference) give the attempts.
- With the bench threshold the frequency moves 1.55 %/V with the supply at the slow corner and -40 C, against the 1 %/V of the design review's row (`s4_supply_sensitivity`, pending after three attempts). With vth tied to vref it moves 0.88 %/V there, because vref follows the same mirror. The design notes give the attempts.
- The kit's PSP103 has no Newton limiting, and ngspice 45 does not recover once a Newton pass returns NaN. In earlier runs it stopped the whole-circuit decks inside the sign-off with 'timestep too small', at times that moved with each change of the netlists. On the extracted cells (CI runs of 27e0b63 and, under the trapezoidal rule and KLU, of 26f4b2c) every deck went to its end, the fast-mode conversion at tt with code 1052 against 1052 edges, so their 'tool:' rows left `signoff/pending`. A later change of a netlist can bring a stop back, and `make limited` keeps the stand-in runs with the Newton-limiting wrapper (design notes, Simulation stops).
- CI takes 319 CPU-minutes on the machine of its last run, over its bound of 200 (`ci_cpu_minutes` in `signoff/pending`, see CI). Most of it is the whole-circuit transients, and the fast-mode conversion alone is one ngspice run of 75.5 minutes there.
- The dead-core restart at slow takes 38.9 us against the design review's 40 us, because iref's half unit adds 9.5 % to the mirror's gate. A smaller copy would double the reference's resistor and time constant.
- Mismatch enters the trims through the model's 8 fixed-seed samples at each corner in CI (two-point trim error 0.57 to 0.94 C with the bench threshold and 0.22 to 0.81 C with vref, CI run of 26f4b2c). The design notes (Model, Reruns) record 32 samples at each corner, every one with a value. Each sample draws the core, the comparator, osc_ramp and vth_ref, but the oscillator's own runs are fed from the bench at the sample's core currents, and no transistor run of the whole oscillator is sampled in CI.
- The one-point trim at 27 C (a stretch row, which gates nothing) misses the specification's 2.0 C in the model, up to 4.17 C over its samples at fast, because the count is not proportional to absolute temperature (design notes, Model).
