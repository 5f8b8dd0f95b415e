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

From the CI run of 25 December 2026 on commit af1dfcb (`.ci/run` on a clean clone with an empty HOME, which runs `signoff run signoff/wiltherm.toml` with signoff 1.6c and ended SIGNOFF OPEN), on the schematic netlists (no extracted layout exists yet). Status and limits are signoff's words; a row whose corner did not run says so.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up, later of enable and VDD at 1.08 V until the PTAT current is within 1% of its settled value (extracted core) | at most 40 | 3.5062 | us | slow | 2.6789 | 3.5062 | met on the schematic |
| Largest residual of oscillator frequency from its best-fit line over -40 to 85 C, in C (extracted core, rest as schematic) | at most 0.6 |  | C |  |  |  | not measured |
| Largest error after a two-point trim at -40 and 85 C at 1.2 V, slow mode, read at 1.08 to 1.32 V, mismatch included (model) | at most 2 |  | C |  |  |  | not measured |
| Fast mode, enable to valid code (model) | at most 2.1 |  | ms |  |  |  | not measured |
| Fast mode, coarsest step over -40 to 85 C, in C per LSB (model) | at most 0.5 |  | C |  |  |  | not measured |
| Slow mode, enable to valid code (model) | at most 10.1 |  | ms |  |  |  | not measured |
| Slow mode, coarsest step over -40 to 85 C, in C per LSB (model) | at most 0.1 |  | C |  |  |  | not measured |
| Active supply current of the analog blocks (transistors) | at most 4 | 2.3757 | uA | tt | 2.3757 | 2.3757 | met on the schematic |
| Power-down supply current of the analog blocks (transistors) | at most 50 | 24.842 | nA | fast | 24.842 | 24.842 | met on the schematic |
| Oscillator frequency, model against transistors, at the corner | at most 2 |  | % |  |  |  | not measured |
| Oscillator frequency at 27 C (transistors) | at least 330 | 427.62 | kHz | slow temp=27 | 427.62 | 656.19 | met on the schematic |
| Whole circuit with its controller, fast mode: code against oscillator edges counted in the window | at most 1 |  | LSB |  |  |  | not measured |
| Whole circuit with its controller, quick mode: code against oscillator edges counted in the window | at most 1 |  | LSB |  |  |  | not measured |
| Peak over frequency of the self-biased core's loop gain at its operating point | at most -3 | -10.44 | dB | fast | -11.551 | -10.44 | met on the schematic |
| Self-checking controller bench against the model's timing | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing and DRC violations of the controller's OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Largest error after a one-point trim at 27 C, mismatch included (model) | at most 2 |  | C |  |  |  | not measured (stretch) |
| Design review R1: V_DS of M2 over U_T at -40 C, so that M2 stays saturated | at least 5 | 14.193 |  | fast | 14.193 | 20.135 | met on the schematic |
| Design review R1: V_DS of M2 over U_T at 85 C, so that M2 stays saturated | at least 5 | 8.1371 |  | fast | 8.1371 | 12.402 | met on the schematic |
| Design review R3: part of the off-time that does not track the charging time, share of the 27 C period | at least -2, at most 2 | -1.0429 | % | fast | -1.0429 | -0.88176 | met on the schematic |
| Design review R4: ramp left after reset at 85 C | at most 0.1 | 0.017615 | mV | slow | 0.017615 | 0.017615 | met on the schematic |
| Design review R8: code of a conversion started during a 1 ms supply ramp against the window times the settled frequency (one LSB of quantisation in each) | at most 2 |  | LSB |  |  |  | not measured |

<!-- RESULTS END -->

A row whose runs did not all give a value reads 'not measured', and `signoff/pending` says why. The datasheet (doc/datasheet.rst) gives the figures of each corner from the same run.

Set-up and use
--------------

The machine needs ngspice with d_cosim, xschem, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT` and the sign-off command `signoff`, which this project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make demo    # one quick conversion on transistors at tt, printing the code and the frequency
make test    # unit tests, the controller's sequence check, then signoff run on signoff/wiltherm.toml
```

Both commands install the Python packages of `requirements.txt` first. `make sim BENCH=osc CORNER=tt` runs one bench at one corner. `make demo` runs the quick bench at tt, about 8 to 13 minutes of one core.

Two targets run what CI leaves out, and their results are recorded in the design notes: `make crossings` runs each block's short benches at the crossings of the specification's ranges (benches/crossings.toml), and `make mismatch` runs fixed-seed mismatch samples of the core, the comparator and the oscillator.

CI
--

CI runs `.ci/run`, which installs the Python packages, checks the tools and calls `make test`. On a clean clone with an empty HOME, on 25 December 2026, three runs took 31 minutes 53 seconds, 27 minutes 33 seconds and, on commit af1dfcb, 25 minutes 58 seconds on 8 cores (about 105 to 112 minutes of CPU time), and each ended with SIGNOFF OPEN and the table above. The quick bench at the fast corner, which runs 1.8 ms of the whole circuit, sets that time. On 2 cores it was not run; from the CPU time it should take about an hour.

Layout of the project
---------------------

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells ptat_core, comparator and osc_ramp, with their symbols |
| `spice/` | relax_osc and wiltherm_analog, and the controller's standard-cell interface |
| `rtl/`, `tb/` | the controller, its d_cosim wrapper and its sequence check |
| `benches/` | ngspice benches and their post scripts |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design notes, design review and datasheet |

Resistor
--------

The resistor is rppd with an rhigh section, not the rppd with a 5% rsil section that the specification names, because rsil can't null the TC1 of rppd in this kit: both coefficients are positive, +170 ppm/K for rppd and +3100 ppm/K for rsil (SG13G2 Process Specification, Rev. 1.2, sections 2.7 and 2.8). rhigh has -2300 ppm/K (section 2.9).

Known problems
--------------

- The oscillator's frequency moves 1.20 %/V with the supply at the slow corner and -40 C, against the 1 %/V of the design review's row (`s4_supply_sensitivity`, pending).
- The residual from the best-fit line meets the specification at every corner, but at the fast corner (0.53 C) it is above the 0.48 C that we aim at, with the frequency still falling below the line at 85 C.
- The kit's PSP103 has no Newton limiting, and ngspice 45 does not recover once a Newton pass returns NaN. The cells are drawn so that no stack node is left floating at a switching edge, and the options are set per deck; the design notes list the runs that stopped on the way.
- Crossings and mismatch samples of the oscillator have not been run (see `signoff/pending` and the design notes).
- The model, the controller's own bench, its reset test and OpenROAD flow, the layout and three of the four planted faults are not built yet, and stand in `signoff/pending`.
