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

From the CI run of 27 December 2026 on commit c162d92 (`bash .ci/run` on a clean clone with shared copied beside it and an empty HOME). It ran `signoff run` on the four drawn cells' configurations first, each of which ended SIGNOFF PASS (zero DRC errors, an LVS match, extraction and its row on the extracted cell), and then `signoff run signoff/wiltherm.toml`, whose rows gave the table below (36 of 38 met, the other two in `signoff/pending`) and which ended SIGNOFF FAIL, because one of its three planted faults could not be built: two faults' builds drew GDS at once and the kit's PCell library broke one of them. Commit 1cc44cf lets KLayout run one at a time; it was not run through a whole CI run (see CI). Every bench simulates the extracted layouts of the four analog cells (capacitance only, from signoff's Magic extraction, fingers merged). Status and limits are signoff's words: it writes 'on the schematic' where a run also holds a kit cell with no layout of the project's (sg13g2_buf_1, the bench's load on osc and ready, or the controller's interface cells), and the analog cells in such a run are still the extracted ones. The words '(extracted core, rest as schematic)' in the residual row are the locked row's own, written before the other cells were drawn. A row whose corner did not run says so.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit with its controller, fast mode: code against oscillator edges counted in the window | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Whole circuit with its controller, quick mode: code against oscillator edges counted in the window | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Start-up, later of enable and VDD at 1.08 V until the PTAT current is within 1% of its settled value (extracted core) | at most 40 | 15.022 | us | slow | 13.39 | 15.022 | met |
| Largest residual of oscillator frequency from its best-fit line over -40 to 85 C, in C (extracted core, rest as schematic) | at most 0.6 | 0.31845 | C | fast | 0.16115 | 0.31845 | met on the schematic |
| Largest error after a two-point trim at -40 and 85 C at 1.2 V, slow mode, read at 1.08 to 1.32 V, mismatch included (model) | at most 2 | 0.94196 | C | slow sample 4 | 0.56575 | 0.94196 | met |
| Fast mode, enable to valid code (model) | at most 2.1 | 2.0679 | ms | slow | 2.0648 | 2.0679 | met |
| Fast mode, coarsest step over -40 to 85 C, in C per LSB (model) | at most 0.5 | 0.35556 | C | slow | 0.24727 | 0.35556 | met |
| Slow mode, enable to valid code (model) | at most 10.1 | 10.068 | ms | slow | 10.065 | 10.068 | met |
| Slow mode, coarsest step over -40 to 85 C, in C per LSB (model) | at most 0.1 | 0.071112 | C | slow | 0.049454 | 0.071112 | met |
| Active supply current of the analog blocks (transistors) | at most 4 | 3.1146 | uA | tt | 3.1146 | 3.1146 | met on the schematic |
| Power-down supply current of the analog blocks (transistors) | at most 50 | 27.592 | nA | fast | 27.592 | 27.592 | met on the schematic |
| Oscillator frequency, model against transistors, at the corner | at most 2 | 0.028182 | % | tt | 0.00043735 | 0.028182 | met |
| Oscillator frequency at 27 C (transistors) | at least 330 | 431.11 | kHz | slow temp=27 | 431.11 | 654.47 | met on the schematic |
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
| Design review R3: part of the off-time that does not track the charging time, share of the 27 C period | at least -2, at most 2 | -0.73885 | % | fast | -0.73885 | 0.023729 | met on the schematic |
| Design review R4: ramp left after reset at 85 C | at most 0.1 | 0.028319 | mV | slow | 0.028319 | 0.028319 | met on the schematic |
| Design review R8: code of a conversion started during a 1 ms supply ramp against the window times the frequency settled after the ramp | at most 2 | 0.52606 | LSB | tt | 0.11918 | 0.52606 | met on the schematic |
| Design review S4: oscillator frequency against the supply over 1.08 to 1.32 V, worst of -40, 27 and 85 C | at most 1 | 1.5498 | %/V | slow | 0.88368 | 1.5498 | missed on the schematic |
| Threshold reference at 27 C, within 15% of 0.35 V | at least 297.5, at most 402.5 | 378.18 | mV | slow | 338.83 | 378.18 | met |
| Threshold reference at 27 C, within 15% of 0.35 V, mismatch included | at least 297.5, at most 402.5 | 360.76 | mV | tt sample 7 | 354.77 | 360.76 | met |
| V_DS of the reference's CTAT diode over U_T at 85 C, lowest supply | at least 5 | 7.3595 |  | fast | 7.3595 | 8.5416 | met |
| Threshold reference 40 us after ready, from its settled value | at most 0.05 | 0.027453 | % | slow | 0.0029944 | 0.027453 | met on the schematic |
| Largest residual of oscillator frequency from its best-fit line over -40 to 85 C with vth tied to vref | at most 0.6 | 0.28984 | C | fast | 0.059556 | 0.28984 | met on the schematic |
| Oscillator frequency against the supply over 1.08 to 1.32 V with vth tied to vref, worst of -40, 27 and 85 C | at most 1 | 0.87769 | %/V | slow | 0.31083 | 0.87769 | met on the schematic |
| Frequency with vth tied to vref against vth held by an ideal source at vref's settled value | at least -0.05, at most 0.05 | -0.18457 | % | fast | -0.18457 | -0.12654 | missed on the schematic |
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

Both commands install the Python packages of `requirements.txt` first. `make demo` runs the quick conversion of the whole circuit with its controller at tt (`benches/quick.spice`, vth from the bench) with the stand-in runner, outside `signoff` and with the Newton-limiting wrapper around the kit's PSP103 (see Known problems), because ngspice 45 has stopped that deck inside the sign-off at times that moved with every change of the netlists, and a command that a user runs first must not depend on them. It says so on screen, prints the code (`settled_code`), the oscillator edges counted in the 250 us window (`settled_count`) and their frequency (`settled_freq_khz`), and fails when the run stops. On a clean clone of commit 27e0b63, beside its CI run, it read code 131 against 131 edges, 524 kHz, in 11 minutes 32 seconds (11.3 CPU-minutes, build included), and the wrapper clamped none of the model's 78.9 million evaluations.

`make sim BENCH=osc CORNER=tt` runs one bench at one corner. `make logic` runs the controller's testbench and reset test in Icarus as the sign-off's `logic` bench does, and `make flow` runs the controller through OpenROAD-flow-scripts in build/flow. `make gds` draws the four leaf cells into build/gds, `make extracted` extracts them and merges the fingers of their arrays into the netlists that the benches simulate, and `make vref-decks` makes the linearity and sensitivity decks with vth tied to vref from the specification's own decks. After a sign-off run, `make plots` draws the datasheet's curves from its runs, `make sheets` draws the four leaf sheets with xschem in a virtual X server (Debian's xvfb package), and `make layouts` draws the four layouts with KLayout. The pictures are committed.

Four targets run what CI leaves out, and their results are recorded in the design notes: `make crossings` (each block's short benches at the crossings of the specification's ranges), `make mismatch` (fixed-seed mismatch samples of the core, the comparator and the oscillator), `make reference` (the linearity bench at fast on a 5 C grid) and `make limited` (the stand-in for the whole-circuit decks, which ngspice 45 stopped inside the sign-off in earlier runs). `make limited` builds a Newton-limiting wrapper around the kit's PSP103 with gcc (`tools/psp103_limit.c`) and runs the same decks at the same corners outside `signoff` with it (`benches/limited.py`); nothing of a `signoff` run loads it, and every figure it gives is quoted as coming from outside the sign-off.

CI
--

CI runs `.ci/run`, which installs the Python packages (and make, python3, gcc and flock where they are missing), checks the tools and calls `make test`. The last whole run, on a clean clone of commit c162d92 with shared copied beside it and an empty HOME, on 27 December 2026, took 73 minutes 25 seconds on 8 cores and 264 minutes of CPU time (user 15653 s and system 198 s), with 96 mismatch runs of the model bench, a trip bench run and a quick deck run beside it for most of its time. The four cells' configurations ended SIGNOFF PASS, and `signoff/wiltherm.toml` ended SIGNOFF FAIL: every row gave its value (36 of 38 met, the two others pending), but the planted fault `sense_pulldown_on_core_gate` could not be built, because two faults' builds ran KLayout with the kit's PCells at once and the kit's library, which writes /tmp/via_stack_code_pre.py as it loads, broke one of them. Commit 1cc44cf runs KLayout one at a time (flock). On a clean clone of it, `make all` and then `signoff run signoff/wiltherm.toml --only faults` was started at the end of this session: both circuit faults' builds went through, and in each of the three patched copies its row failed (s7_dead_core, fast_resolution, logic_bench), but the run of the same rows on the clean copy, and with it signoff's verdict on the faults, had not ended when this was written. A whole CI run of 1cc44cf was not made.

A whole run of commit 858da96 (a change of the datasheet, the design notes and the design review only; the same netlists, decks and configurations as 413ba73, whose landing was reported with CI passed in 3520 s) on a clean clone with shared copied beside it and an empty HOME, on 27 December 2026, ran on a machine about 1.9 times slower per run: the osc bench at tt, alone in `signoff sim`, took 3.2 CPU-minutes there against the 1.7 of the table below. It took 110 minutes on 8 cores and 485 CPU-minutes (user 29122 s and system 240 s), with nothing beside it. The four cells' configurations ended SIGNOFF PASS. `signoff/wiltherm.toml` ended SIGNOFF FAIL, because the fast-mode conversion had not finished at the bench's 100-minute time-out, so `conversion_fast` gave no value. Every other row read the same figure as in the run of c162d92, and all three planted faults were caught, so running KLayout one at a time (1cc44cf) holds in a whole run. On a machine of that speed CI misses its 120 minutes on 8 cores and would need about four hours on 2; the fast-mode conversion's cost is the open item. A second whole run on the same machine, of 885139b (this paragraph added), took 109 minutes and 460 CPU-minutes (user 27354 s and system 218 s) and ended the same way, with the same table; `make demo` in its clone afterwards went to its end with code 131 against 131 edges, 524 kHz, in 17.5 minutes of ngspice, and the wrapper clamped none of 78.9 million evaluations.

The run before it, of 27e0b63 (the same netlists and decks but for the trip bench's shunt and the model bench's agreement retry, which gave the same table but for the trip row and the ramp capacitor fault, see the design notes, Simulation stops), took 67 minutes 57 seconds and 233 CPU-minutes with `make demo` and a scratch fast-mode conversion beside it. The fast-mode conversion now runs to its end on the extracted cells and sets the wall time (59.5 CPU-minutes at its 10 ns step cap). The quick deck at slow on the netlists of 06ecaf5, alone in `signoff sim` beside the run of c162d92, took 10.4 CPU-minutes, against 8.4 on the machine of the run of a614128 and 9.6 here in the session before, so the run of 27e0b63 would take 188 to 204 CPU-minutes on that machine, and that of c162d92 about 213. That is at the 200 CPU-minute bound, not clearly under it: on a 2-core machine of this speed the run of 27e0b63 needs about 117 minutes. The planted faults took 3.0 CPU-minutes.

CPU time of each bench in the run of c162d92, in minutes of one core, read every 2 s from each simulator process, with the runs beside it (about 30 % more than the same benches in the run of 27e0b63; the model and startup runs that ended in the first 8 minutes, before the reading started, are missing from the model row):

| Bench | tt | slow | fast | All corners | What one run holds |
|---|---|---|---|---|---|
| conversion | 61.5 | | | 61.5 | whole circuit, fast mode at a 10 ns cap, to its end (1052 against 1052 edges) |
| supply_ramp | 16.9 | 16.0 | 18.6 | 51.5 | whole circuit, 1 ms supply ramp |
| quick | 10.1 | 8.8 | 12.8 | 31.7 | whole circuit, quick mode at a 10 ns cap |
| trip | 5.9 | 4.4 | 7.2 | 17.5 | two copies of the analog blocks, a short run and a run of two periods |
| linearity_vref | 5.2 | 5.1 | 5.8 | 16.2 | seven temperatures with vth tied to vref |
| sensitivity_vref | 4.9 | 5.0 | 5.0 | 15.0 | three temperatures at 1.08 and 1.32 V with vth tied to vref |
| linearity | 4.8 | 4.7 | 5.2 | 14.7 | seven temperatures, each 14 us of settling and two periods |
| sensitivity | 4.5 | 4.4 | 4.6 | 13.5 | three temperatures at 1.08 and 1.32 V |
| supply | 4.1 | | 4.7 | 8.7 | 170 us with en high and then low |
| model | 1.1 | 4.0 | 3.2 | 8.3 | one run without a seed and 8 mismatch samples (8.4 in the run of 27e0b63) |
| osc | 1.7 | 1.3 | 1.6 | 4.6 | 27 C, 20 us of settling and four periods |
| vref, vref_settle, brownout, loop | 0.4 | 0.2 | 0.2 | 0.9 | DC sweeps and short transients |
| cells' sign-off | | | | 2.3 | DRC, LVS, extraction and one row for each of the four cells (run of 27e0b63) |

The rest (netlists, extraction, unit tests, post scripts, the model's own Python and signoff itself) took about 9 CPU-minutes.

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

- The threshold reference's trip disturbance misses its row: with vth tied to vref the frequency is 0.064 to 0.109 % below a copy held at vref's settled value (`v3_trip_disturbance`, pending after three attempts). The sensor's own rows with vref are met (residual 0.11 to 0.29 C, trimmed error 0.25 to 0.78 C in the model), so the kick is near a gain error, but it was not shown to stay constant over supply and process. The design notes (Threshold reference) give the attempts.
- With the bench threshold the frequency moves 1.34 %/V with the supply at the slow corner and -40 C, against the 1 %/V of the design review's row (`s4_supply_sensitivity`, pending after three attempts). With vth tied to vref it moves 0.70 %/V there, because vref follows the same mirror. The design notes give the attempts.
- The kit's PSP103 has no Newton limiting, and ngspice 45 does not recover once a Newton pass returns NaN. In earlier runs it stopped the whole-circuit decks inside the sign-off with 'timestep too small', at times that moved with each change of the netlists. On the extracted cells (CI run of 27e0b63) every deck went to its end, the fast-mode conversion at tt with code 1052 against 1052 edges, so their 'tool:' rows left `signoff/pending`. A later change of a netlist can bring a stop back, and `make limited` keeps the stand-in runs with the Newton-limiting wrapper (design notes, Simulation stops).
- The dead-core restart at slow takes 38.9 us against the design review's 40 us, because iref's half unit adds 9.5 % to the mirror's gate. A smaller copy would double the reference's resistor and time constant.
- Mismatch enters the trims through the model's 8 fixed-seed samples at each corner in CI (two-point trim error 0.51 to 0.94 C with the bench threshold and 0.25 to 0.78 C with vref). The design notes (Model, Reruns) record 32 samples at each corner, every one with a value. Each sample draws the core, the comparator, osc_ramp and vth_ref, but the oscillator's own runs are fed from the bench at the sample's core currents, and no transistor run of the whole oscillator is sampled in CI.
- The one-point trim at 27 C (a stretch row, which gates nothing) misses the specification's 2.0 C in the model, up to 3.71 C over its samples at fast, because the count is not proportional to absolute temperature (design notes, Model).
