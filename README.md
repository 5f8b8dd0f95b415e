Wiltherm
========

Wiltherm is a duty-cycled temperature sensor IP for industrial sensor-node chips on IHP SG13G2. A self-biased core forces the PTAT voltage of a weak-inversion composite NMOS pair, U_T ln(1 + S) with S = 20, across a resistor. A copy of that current charges a MIM capacitor in a relaxation oscillator, so the oscillator frequency is proportional to absolute temperature. A SystemVerilog controller powers the analog blocks, waits for the core to settle, counts oscillator cycles in a window of the 1 MHz system clock and powers the blocks down again.

```
           +-----------------------------+    iramp    +-------------------------------+
 en ------>| ptat_core                   |------------>| relax_osc                     |
           |  composite pair  S = 20     |    ibias    |  osc_ramp: cap_cmim, reset    |
           |  level shift, cascodes      |------------>|    switch, timed pulse, buffer|   osc
           |  R = rppd + 12% rhigh       |             |  comparator: two-stage, PMOS  |-------+
           |  PMOS mirror, start-up, ready             |    input, own bias diode      |       |
           +-----------------------------+             +-------------------------------+       |
                 ^ analog_en     | ready         vth (0.35 V from the system) --^              |
                 |               v                                                             v
           +-----+-----------------------------------------------------------------------------+
           | wiltherm_ctrl: wake 50 cycles from ready, count osc in a window, power down          |
           +--------------------------------------------------------------------------------------+
              clk (1 MHz)  rst_n  enable  mode[1:0]                      code[15:0]  valid  timeout
```

Results
-------

<!-- RESULTS BEGIN: typed by doc/results_table.py -->

From the CI run of 26 December 2026 on commit 11bd0d0 (`bash .ci/run` on a clean clone with shared copied beside it and an empty HOME; `make demo` ran beside it for 12 minutes). It ran `signoff run signoff/ptat_core.toml` first, which ended SIGNOFF PASS (zero DRC errors, an LVS match, extraction, start-up on the extracted core from 12.32 to 13.97 us, and the planted layout fault caught), and then `signoff run signoff/wiltherm.toml`, which ended SIGNOFF OPEN with the table below and its three planted faults caught. The commits after it change documents only. Every bench that holds the PTAT core simulates its extracted layout (capacitance only, from signoff's Magic extraction), with the comparator and osc_ramp as schematic netlists. Status and limits are signoff's words: it writes 'on the schematic' where a run also holds a cell with no layout (the comparator and osc_ramp), and the core in such a run is still the extracted one. A row whose corner did not run says so.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up, later of enable and VDD at 1.08 V until the PTAT current is within 1% of its settled value (extracted core) | at most 40 | 13.973 | us | slow | 12.322 | 13.973 | met |
| Largest residual of oscillator frequency from its best-fit line over -40 to 85 C, in C (extracted core, rest as schematic) | at most 0.6 | 0.22855 | C | fast | 0.21683 | 0.22855 | met on the schematic |
| Largest error after a two-point trim at -40 and 85 C at 1.2 V, slow mode, read at 1.08 to 1.32 V, mismatch included (model) | at most 2 | 0.93732 | C | slow sample 7 | 0.53899 | 0.93732 | met on the schematic |
| Fast mode, enable to valid code (model) | at most 2.1 | 2.0679 | ms | slow | 2.0648 | 2.0679 | met on the schematic |
| Fast mode, coarsest step over -40 to 85 C, in C per LSB (model) | at most 0.5 | 0.35333 | C | slow | 0.2432 | 0.35333 | met on the schematic |
| Slow mode, enable to valid code (model) | at most 10.1 | 10.068 | ms | slow | 10.065 | 10.068 | met on the schematic |
| Slow mode, coarsest step over -40 to 85 C, in C per LSB (model) | at most 0.1 | 0.070665 | C | slow | 0.048641 | 0.070665 | met on the schematic |
| Active supply current of the analog blocks (transistors) | at most 4 | 2.6936 | uA | tt | 2.6936 | 2.6936 | met on the schematic |
| Power-down supply current of the analog blocks (transistors) | at most 50 | 25.312 | nA | fast | 25.312 | 25.312 | met on the schematic |
| Oscillator frequency, model against transistors, at the corner | at most 2 | 0.034768 | % | tt | 0.002257 | 0.034768 | met on the schematic |
| Oscillator frequency at 27 C (transistors) | at least 330 | 432.25 | kHz | slow temp=27 | 432.25 | 659.01 | met on the schematic |
| Whole circuit with its controller, fast mode: code against oscillator edges counted in the window | at most 1 |  | LSB |  |  |  | not measured |
| Whole circuit with its controller, quick mode: code against oscillator edges counted in the window | at most 1 |  | LSB |  |  |  | not measured |
| Peak over frequency of the self-biased core's loop gain at its operating point | at most -3 | -10.31 | dB | fast | -11.384 | -10.31 | met |
| Self-checking controller bench against the model's timing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the controller's OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 49.177 | ns | tt | 49.177 | 49.177 | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.11286 | ns | tt | 0.11286 | 0.11286 | met |
| Largest error after a one-point trim at 27 C, mismatch included (model) | at most 2 | 3.3522 | C | fast sample 1 | 0.57573 | 3.3522 | missed on the schematic (stretch) |
| Design review R1: V_DS of M2 over U_T at -40 C, so that M2 stays saturated | at least 5 | 14.807 |  | fast | 14.807 | 20.691 | met |
| Design review R1: V_DS of M2 over U_T at 85 C, so that M2 stays saturated | at least 5 | 9.1695 |  | fast | 9.1695 | 13.066 | met |
| Design review S7: core back within 1% of its settled current after a 2 us supply dip to 0.5 V with en high | at most 40 | 5.4375 | us | slow | 5.0339 | 5.4375 | met |
| Design review S7: core left at zero current with en high and the sense node charged, until it is within 1% of its settled current | at most 40 | 35.318 | us | slow | 17.441 | 35.318 | met |
| Design review R3: part of the off-time that does not track the charging time, share of the 27 C period | at least -2, at most 2 | -1.3227 | % | fast | -1.3227 | -0.70569 | met on the schematic |
| Design review R4: ramp left after reset at 85 C | at most 0.1 | 0.0045801 | mV | slow | 0.0045801 | 0.0045801 | met on the schematic |
| Design review R8: code of a conversion started during a 1 ms supply ramp against the window times the frequency settled after the ramp | at most 2 |  | LSB |  |  |  | not measured |
| Design review S4: oscillator frequency against the supply over 1.08 to 1.32 V, worst of -40, 27 and 85 C | at most 1 | 1.344 | %/V | slow | 0.80821 | 1.344 | missed on the schematic |

<!-- RESULTS END -->

A row whose runs did not all give a value reads 'not measured', and `signoff/pending` says why. The datasheet (doc/datasheet.rst) gives the figures of each corner from the same run.

Set-up and use
--------------

The machine needs ngspice with d_cosim, xschem, Icarus Verilog, KLayout with its Python module, Yosys and OpenROAD-flow-scripts (its flow folder in `FLOW_HOME`, /opt/orfs/flow by default), the IHP SG13G2 kit under `PDK_ROOT` and the sign-off command `signoff` (which runs Magic and Netgen for the layout), which this project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make demo    # one quick conversion on transistors at tt, outside signoff, printing the code, the edges and the frequency
make test    # unit tests and the layout rule script, then signoff run
             # on signoff/ptat_core.toml (the drawn core) and on signoff/wiltherm.toml
```

Both commands install the Python packages of `requirements.txt` first. `make sim BENCH=osc CORNER=tt` runs one bench at one corner. `make logic` runs the controller's testbench and reset test in Icarus as the sign-off's `logic` bench does. `make flow` runs the controller through OpenROAD-flow-scripts in build/flow and prints its violations and its worst setup and hold slack at the slow and fast corners with a 5% derate, as the flow bench does (about 2 CPU-minutes), and `make doc/wiltherm_ctrl.png` renders the routed controller. `make gds` draws the core into build/gds, `make extracted` extracts it and merges the fingers of its arrays into the netlist that the benches simulate, and `make doc/ptat_core.png` renders the picture in the design notes. `make demo` runs the quick conversion of the whole circuit with its controller at tt (`benches/quick.spice`) with the stand-in runner, outside `signoff` and with the Newton-limiting wrapper around the kit's PSP103 (see Known problems), because ngspice 45 stops that deck inside the sign-off. It says so on screen, prints the code (`settled_code`), the oscillator edges counted in the 250 us window (`settled_count`) and their frequency (`settled_freq_khz`), and fails when the run stops. On the clean clone of commit 11bd0d0, beside its CI run, it read code 133 against 133 edges, 532 kHz, in 12 minutes 22 seconds (10.9 CPU-minutes, build included).

After a sign-off run, `make plots` draws the datasheet's curves from its runs (frequency, supply sensitivity and the model's trim error), and `make sheets` draws the three leaf sheets with xschem in a virtual X server, which needs Debian's xvfb package. The pictures are committed.

Four targets run what CI leaves out, and their results are recorded in the design notes: `make crossings` runs each block's short benches at the crossings of the specification's ranges (benches/crossings.toml), `make mismatch` runs fixed-seed mismatch samples of the core, the comparator and the oscillator, `make reference` runs the linearity bench at fast on a 5 C grid with a 1 ns step cap (26 points, 6.5 minutes on three cores and 17.9 CPU-minutes when last run, on 26 December 2026) to check the bench's own seven points, and `make limited` runs the stand-in for the whole-circuit decks that stop inside the sign-off (see Known problems). `make limited` builds a Newton-limiting wrapper around the kit's PSP103 with gcc (`tools/psp103_limit.c`) and runs the same decks at the same corners outside `signoff` with it (`benches/limited.py`); nothing of a `signoff` run loads it, and every figure it gives is quoted as coming from outside the sign-off.

CI
--

CI runs `.ci/run`, which installs the Python packages (and make, python3 and gcc where they are missing), checks the tools and calls `make test`. The last run, on a clean clone of commit 11bd0d0 (the options moved into `signoff/spice.toml`, with the same header and the same table of results), took 66 minutes 3 seconds on 8 cores and 166 minutes of CPU time (user 9805 s and system 130 s) with `make demo` beside it for 12 minutes, and ended SIGNOFF OPEN; its conversion took 57.1 CPU-minutes, from 4.8 to 63.4 minutes, and its faults 2.7 minutes. The figures below are from the run before it, with nothing beside it. On a clean clone of commit a614128 with an empty HOME, on 26 December 2026, with nothing else running, it took 62 minutes 2 seconds on 8 cores and 159 minutes of CPU time (user 9404 s and system 123 s). A 2-core machine of the same speed needs about 80 minutes for the same work. That is over the 50 minutes on 8 cores that the work asked for. The wall time is the fast-mode conversion's: it is one ngspice run of 53.7 CPU-minutes, which started 4.9 minutes after CI (after the 38 runs of the rows above it; signoff starts the runs in the order of the rows) and ran until 59.0 minutes, and the planted faults took 3.0 minutes after it. This machine ran the same decks about 1.4 times slower than the machine of the earlier runs (the quick deck at slow, alone, 8.4 CPU-minutes against 5.9), and the run of c1b480c on that machine, with the conversion at 39.5 CPU-minutes, took 53 minutes 54 seconds. Every bench but the whole-circuit decks now integrates with the second-order gear rule, which took the CPU time from 250 to 159 minutes between the runs of a77ed1a and a614128 on this machine (design notes, Integration order). The design notes keep the earlier runs.

CPU time of each bench in that run, in minutes of one core, read every 2 s from each simulator process:

| Bench | tt | slow | fast | All corners | What one run holds |
|---|---|---|---|---|---|
| conversion | 53.7 | | | 53.7 | whole circuit, fast mode, stopped at 1.7768 ms of 2.12 ms |
| supply_ramp | 10.8 | 9.8 | 5.4 | 25.9 | whole circuit, 1 ms supply ramp (fast stopped at 856 us) |
| quick | 6.8 | 8.4 | 8.3 | 23.6 | whole circuit, quick mode (tt and fast stopped at 233 and 242 us) |
| model | 4.1 | 3.9 | 3.2 | 11.1 | one run without a seed (0.9 to 1.2) and 8 mismatch samples (2.0 to 3.2 together): core sweeps, six oscillator runs, and in the first run also ready, agreement and noise |
| linearity | 3.3 | 3.6 | 4.0 | 11.0 | seven temperatures, each 14 us of settling and two periods |
| sensitivity | 3.0 | 3.0 | 2.9 | 8.9 | three temperatures at 1.08 and 1.32 V |
| supply | 2.7 | | 3.1 | 5.8 | 170 us with en high and then low |
| osc | 1.0 | 0.9 | 1.0 | 2.9 | 27 C, 20 us of settling and four periods |
| flow | 2.1 | | | 2.1 | the controller through the OpenROAD flow (from a `signoff sim` of the same netlist in an earlier session; OpenROAD was not sampled in the run) |
| startup | 0.3 | 0.3 | 0.2 | 0.8 | the core alone, three start cases (run again, 0.9, by the core's own sign-off) |
| brownout | 0.0 | 0.1 | 0.0 | 0.1 | the core alone |
| logic | 0.0 | | | 0.0 | the controller's testbench and reset test in Icarus (2 CPU-seconds) |
| loop | 0.0 | 0.0 | 0.0 | 0.0 | operating points and AC |

The planted faults took 4.1 CPU-minutes (3.9 of them the model runs with the ramp capacitor at twice its size), and the rest (netlists, extraction, DRC, LVS, unit tests, post scripts and the model's own Python) about 8.

Layout of the project
---------------------

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells ptat_core, comparator and osc_ramp, with their symbols |
| `spice/` | relax_osc and wiltherm_analog, and the controller's standard-cell interface |
| `rtl/`, `tb/` | the controller, its d_cosim wrapper, its self-checking testbench and its reset test |
| `flow/` | the controller's OpenROAD flow: its configuration, SDC, hooks, run script and figures |
| `model/` | the sensor's model: frequency, codes, steps, conversion times, trims and the noise estimate |
| `layout/` | the drawing script of the PTAT core, and the configuration that extracts it for the merge |
| `tests/` | unit tests of the post scripts, the model and its bench, the logic bench's runner, the flow's figures, the stand-in runner, the rule script and the merge, their cases, and the planted faults |
| `tools/` | the LU.b and wide-line rule script, the finger merge of the extracted netlist, and the Newton-limiting wrapper around the kit's PSP103 for the stand-in runs outside sign-off |
| `benches/` | ngspice benches, their post scripts and the model's command bench with its block decks |
| `signoff/` | the configurations of the sensor and of the drawn core, the simulator options that they and the outside-CI configurations include (`signoff/spice.toml`), the locked limits and the pending list |
| `doc/` | design notes, design review and datasheet, with the generators of its pictures |

Resistor
--------

The resistor is rppd with an rhigh section, not the rppd with a 5% rsil section that the specification names, because rsil can't null the TC1 of rppd in this kit: both coefficients are positive, +170 ppm/K for rppd and +3100 ppm/K for rsil (SG13G2 Process Specification, Rev. 1.2, sections 2.7 and 2.8). rhigh has -2300 ppm/K (section 2.9).

Known problems
--------------

- The oscillator's frequency moves 1.34 %/V (extracted core, CI runs of fb10b46, 3ee6120 and d87839e; 1.26 %/V with the former 8 um pair units, CI run of c6a84f6) with the supply at the slow corner and -40 C, against the 1 %/V of the design review's row (`s4_supply_sensitivity`, pending after three attempts). A faster comparator met the row (0.83 %/V) but took the residual at fast over the specification's 0.6 C, and 24 um mirror units met it but slowed the loop too much for the oscillator benches; the design notes give the figures. The 6 um pair units raised V_R's own supply sensitivity at slow and -40 C from 0.82 to 0.88 %/V (scratch operating points).
- The kit's PSP103 has no Newton limiting, and ngspice 45 does not recover once a Newton pass returns NaN. The cells are drawn so that no stack node is left floating at a switching edge, and the options are set per deck; the design notes list the runs that stopped on the way.
- Inside the sign-off, ngspice 45 stops the fast-mode conversion at tt (at 1.7768 ms), the quick conversion at tt and fast (at 232.93 and 242.34 us) and the supply-ramp conversion at fast (at 856.26 us) with 'timestep too small' (CI runs of fb10b46, 3ee6120 and d87839e); the corner and time at which they stop move with each change of the netlists. Their rows stand in `signoff/pending` with 'tool:' reasons, and `make limited` runs the same decks outside the sign-off with the Newton-limiting wrapper, where each went through with its code equal to the edges counted (design notes, Simulation stops).
- Mismatch enters the trims through the model's 8 fixed-seed samples at each corner (two-point trim error 0.54 to 0.93 C over them, CI run of d87839e). Each sample draws the core, the comparator and osc_ramp, but the oscillator's own runs are fed from the bench at the sample's core currents, so a sample's ibias and ramp current are the core's and the oscillator's mismatch enters through its own devices. No transistor run of the whole oscillator is sampled in CI.
- The one-point trim at 27 C (a stretch row, which gates nothing) misses the specification's 2.0 C in the model: 2.62 C at fast without mismatch and up to 3.36 C over its 8 samples, because the count is not proportional to absolute temperature (design notes, Model). The model bench has not yet run inside a CI run; the design notes give its figures from `signoff sim` at each corner.
- CI takes 54 minutes on 8 cores, over the 50 minutes that the project aims at. The fast-mode conversion alone takes 39.5 minutes of one core, and signoff starts it after the 38 runs of the rows above it (the model's 27 among them), about 9.5 minutes into the sensor's sign-off. The planted faults add 4.7 minutes after the rows.
