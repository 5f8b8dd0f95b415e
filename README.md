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

RESULTS_TABLE

Set-up and use
--------------

The machine needs ngspice with d_cosim, xschem, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT` and the sign-off command `signoff`, which this project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make demo    # one quick conversion on transistors at tt, printing the code and the frequency
make test    # unit tests, the controller's sequence check, then signoff run on signoff/wiltherm.toml
```

Both commands install the Python packages of `requirements.txt` first. `make sim BENCH=osc CORNER=tt` runs one bench at one corner. CI runs `.ci/run`, which checks the tools and calls `make test`.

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
