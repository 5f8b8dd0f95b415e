Design notes
============

What each block is, how it was sized, the design failures met on the way with their cause and fix, and what was run. Each table names the run that made it and says whether it holds the schematic netlists or the extracted core. The earlier sections come from the schematic netlists, from before the core was drawn. Since then every bench that holds the core simulates its extracted layout, with the comparator and osc_ramp as schematic netlists, and the model takes its parameters from those blocks.

PTAT core
---------

Core
~~~~

The core forces the PTAT voltage of a weak-inversion composite pair across R. M1 (one unit, 6 um / 2 um) sits under M2 (20 units as ng=20), both on the common gate g, so the pair's middle node x settles at U_T ln(1 + S) with S = 20. M3 is a copy of M2 with its source on R (node vr). A simple PMOS mirror of 16 um / 16 um units forces equal currents in the two branches, so V_R follows V_X.

The kit's long-channel threshold is too low to bias M2 from a diode-connected pair (R1), so the common gate is driven through a level shift:

- MSF, a narrow 40 um long NMOS follower, takes the mirror node a down to g. Its sink is four unit devices in series on g (about I_0/4). The sinks on g are the pair's own unit, so that their share of I_0 does not move when the unit changes.
- MC2 and MC3 are equal NMOS cascodes with their gates on a. MC2 is diode-connected, so d2 and d3 sit at one level (a less one V_GS) and M2 gets a V_DS of 8 U_T or more.
- MC2 and MC3 are 8 um / 8 um so that the diode MC2 has a V_GS above 4 U_T. A wider MC2 dropped its V_DS into the weak-inversion triode region and left d2 14 mV below d3 at the fast corner.
- Each of MC2 and MC3 has a self-cascode top device on the same gate (MC2T, MC3T, 64 um / 2 um, 32 times the W/L). MC3's drain is pb, which follows the supply, and a plain MC3 let d3 follow it far enough to move V_R by about 0.45 %/V at tt.

The mirror units are 16 um long because the V_SD of MPA follows the supply while MPB sits at its own V_SG, and the channel-length modulation of MPA is most of what is left of V_R's supply sensitivity. Longer units cut it further but slow the loop, whose time constant is set by the gate area on pb (see the failures below). The iramp leg alone has PMOS cascodes (MCR1, MCR2, 8 um / 8 um) on pc, so iramp follows neither its own output voltage nor the supply. pc comes from MPC, a 1 um / 64 um diode on vsw fed by four unit NMOS in series on g (MB1 to MB4, about I_0/4), which puts MPR1 and MPR2 at 0.17 V of V_SD at ss and -40 C and 0.26 V at ff and 85 C. The wells of the mirror devices, MPC, the iramp cascodes and MPU are on vsw, so that MPEN also cuts their leakage in power-down.

iramp is two mirror units (2 I_0) and ibias one unit. The sense copy MPS is a quarter unit (I_0/4). Its pull-down is eight unit devices in series (MS1 to MS8) on sbias, a unit diode (MLD) fed from vdda by one 0.15 um / 160 um PMOS (MLK1, gate on en_b). The pull-down does not depend on the core and sinks 3 to 13 nA over corners and temperature, against an I_0/4 copy of 43 nA or more, so the sense node is high whenever the core runs and low whenever it does not. Two inverters give startb and ready. While startb is high and en is asserted, MST and MST2 pull pb low, which turns the whole mirror on. The leg carries no current once the sense node is high.

Power-down cuts the mirror supply (vsw) with MPEN, a 0.5 um PMOS chosen for its lower leakage when hot. Short NMOS switches pull g, a and the sense node to vssa, MPU (0.5 um / 2 um) ties pb to vsw so the mirror stays off, and the leaker is off with en_b high.

The schematic is drawn with wires. Every internal net carries one net-name tag so that the names below stay fixed, and bulk pins, capacitor returns and the enables use labels. Every net except the supplies has an estimated wire load marked "wire estimate": 0.5 fF on a node between two series devices, 2 fF on a net local to a small group, 5 fF on a net joining groups, 10 fF on a port or a net that runs the length of the cell, and the earlier 20 fF on pb, g and vr.

Nodes that a parent bench may probe:

================= ==========================================================
Node              Meaning
================= ==========================================================
``xdut.vr``       top of R, V_R = I_0 R
``xdut.x``        middle of the composite pair, V_PTAT
``xdut.d2``       drain of M2 (d3 is the drain of M3)
``xdut.g``        common gate
``xdut.pb``       PMOS mirror gate
``xdut.pc``       gate of the iramp cascodes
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

R is ten rppd segments (1 um x 122.3 um) and two rhigh segments (0.5 um x 8.0 um), about 367 kOhm at tt. The rhigh share is 12% of R. In the kit models this share does not null TC1 (that happens near 5.5%), but it gives the smallest worst-corner bow of U_T ln 21 / R over -40 to 85 C, which is what the reading sees. We swept the share from 3% to 18% at the three resistor corners in a scratch deck with one segment of each kind (the resistor bench, with the drawn segments, gives 0.087, 0.177 and 0.143 C at 12%):

====== ============== ============== ==============
Share  bow tt (C)     bow wcs (C)    bow bcs (C)
====== ============== ============== ==============
7%     0.35           0.30           0.42
10%    0.16           0.09           0.26
11%    0.10           0.10           0.20
12%    0.08           0.17           0.15
13%    0.15           0.24           0.10
====== ============== ============== ==============

R is 1.17 times larger than U_T ln 21 / 250 nA because the pair's V_X is 1.13 to 1.21 times U_T ln 21 in these models. R was scaled so that I_0 is about 250 nA at tt. With the cascode on the iramp leg the iramp units sit at a smaller V_SD than the MPB diode, which took iramp about 2.4% lower at tt, so R was made 2.4% shorter to keep iramp at 496 nA there.

Results
~~~~~~~

Schematic netlist of the drawn sheet with 16 um mirror units, from the sign-off run of commit 5d625cc (``.ci/run`` on a clean clone, see the README). The resistor figures come from ``signoff sim`` of the resistor bench, which the sign-off run does not hold, with the same R. The supply bench holds the whole analog part.

=========================== ========= ========= ========= =============
Figure                      tt        slow      fast      Limit
=========================== ========= ========= ========= =============
startup.settle_us           12.27     13.79     12.03     40 us
startup.case2_us (1 us)     11.35     13.36     10.79
startup.vds2_ut             12.9      20.1      8.23      5 or more
startup.vr_ratio            1.167     1.210     1.131
loop.gain_db                -10.96    -11.47    -10.36    -3 dB
loop.vds2_ut_m40            17.1      20.1      14.2      5 or more
loop.vds2_ut_85             10.5      12.5      8.23      5 or more
loop.vr_supply_pct_v        0.46      0.74      0.37
brownout.recover_us         5.50      6.01      5.02      40 us
brownout.dead_us            14.5      16.9      12.8      40 us
brownout.vr_dip_mv          59.0      33.3      84.1
resistor.r27_kohm           367.4     411.7     323.0
resistor.tc1_ppm            -184.8    -224.3    -134.5
resistor.bow_c              0.087     0.177     0.143
supply.active_ua            2.66                3.82      4 uA at tt
supply.powerdown_na         0.69                25.4      50 nA at fast
=========================== ========= ========= ========= =============

At tt the core settles at I_0 = 249 nA (startup bench). The bias leg of the iramp cascodes (MB1 to MB4) adds about I_0/4 and the leaker 19 to 67 nA. With en low the cell alone draws 7.5 nA at ff, 85 C and 1.32 V, read 80 to 100 us after en falls in a scratch transient (8.0 nA before).

Start-up now takes 12 to 14 us instead of 3 us, because the 16 um units put four times the gate area of the first mirror on pb and the loop settles to 1% more slowly. After that the frequency approaches its end value with a time constant of about 3 us, so the oscillator benches count periods from 29 us or more after enable. In the 1 ms supply ramp the core current reaches its 1% band before the supply passes 1.08 V, at every corner, so that case counts as zero.

The loop bench cannot cut a net inside the cell. It takes the loop gain from Blackman's relation at pb: Z_pb = Z_pb0 / (1 - T), where Z_pb0 is measured with node a held at AC ground by a 1 F capacitor. On a scratch copy of the first netlist with M3's gate cut (1 GH inductor closing DC, 1 F capacitor injecting AC) at tt, we got a DC loop gain of +0.249 and a peak of -12.1 dB, against +0.280 and -11.05 dB from the bench. The bench reads about 1 dB high, and a factor of 2 in the loop gain (6 dB) shows clearly. The cross-check was not repeated on the present mirror.

Supply sensitivity
~~~~~~~~~~~~~~~~~~

With the 24 um units that preceded the present 16 um ones: iramp into 0.35 V and into 0.66 V (the peak during the oscillator's reset), and V_R, each from operating points at 1.08 and 1.32 V, in %/V. Scratch decks with the corner's process at three temperatures, res and cap at the corner of that process, cell netlist of the drawn sheet (run folder /work/runs/core/final, sens_final4.txt). The first circuit gave 2.6 %/V for iramp and 1.25 %/V for V_R at tt and 27 C in the same deck.

======= ======= ================== ================== ===========
Process Temp    iramp at 0.35 V    iramp at 0.66 V    V_R
======= ======= ================== ================== ===========
tt      -40 C   0.539              0.544              0.440
tt      27 C    0.431              0.437              0.343
tt      85 C    0.414              0.425              0.312
ss      -40 C   0.664              0.669              0.565
ss      27 C    0.543              0.548              0.458
ss      85 C    0.528              0.538              0.436
ff      -40 C   0.493              0.499              0.375
ff      27 C    0.426              0.432              0.304
ff      85 C    0.459              0.474              0.296
======= ======= ================== ================== ===========

iramp misses the aim of 0.5 %/V at tt and -40 C and at ss (0.54 to 0.67 %/V). What is left is the channel-length modulation of MPA, whose V_SD follows the supply while MPB sits at its own V_SG. At ss, 1.08 V and -40 C the iramp leg keeps its headroom with iramp at 0.66 V: V_SD is 0.166 V on MPR1 and MPR2 and 0.251 V on MCR1 and MCR2. MPA has 0.306 V and MC3 with its top device 0.139 V. The frequency's own sensitivity was not run, since that needs the oscillator.

Leakage at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

The oscillator's residual at fast came with a frequency 0.23% low at 85 C only. We took iramp into 0.35 V from operating points at ff, 1.32 V (res and cap bcs) with each switch on pb, a and g removed in turn, and measured the drain current of each by a 0 V source. Change of iramp when the device is removed:

=========== ========================= ========================= ==============
Device      First circuit, 85 C       First circuit, 27 C       Final, 85 C
=========== ========================= ========================= ==============
MPU (pb)    +0.454% (1.04 nA into pb) +0.062%                   +0.022%
MST (pb)    -0.313% (0.71 nA from pb) -0.034%                   0.19 nA [1]_
MAC (a)     +0.061% (0.47 nA)         +0.007%                   +0.062%
MGC (g)     -0.013%                   -0.001%                   -0.014%
MSC         0.000%                    0.000%                    0.000%
all five    +0.189%                   +0.033%
=========== ========================= ========================= ==============

.. [1] Without the start-up leg the operating point settles in a low state, so only the stack's current is given. It is a quarter of the single device's.

MPU is the leak that pulls the frequency down at 85 C and not at 27 C. At 0.13 um it fed 1.04 nA into pb, which the mirror takes from every leg. At 2 um it feeds 0.05 nA. MST pulled the other way with 0.71 nA from pb, so it was stacked (MST, MST2) at the same time; fixing MPU alone would have left iramp 0.25% high at 85 C. A longer MST leaked more, not less (0.5 um gave +2.5% on iramp), as the kit's longer short-channel devices do. The rest on a and g (MAC, MGC) moves iramp by less than 0.07%. The junction leakage of the other devices on pb, a and g was not separated from their channels.

Bend at the hot end
~~~~~~~~~~~~~~~~~~~

With 8 um / 2 um units the frequency at the fast corner bent down above 60 C. The six linearity points, 25 C apart, read 0.540 C and stepped over the bend. Taken from the line over the whole range with equal weight for every degree, the residual was 0.796 C, over the specification's 0.6 C. We separated the blocks on the extracted core of commit d00ceb2 with scratch decks, at the corner's process, supply, resistor and capacitor:

- I_RAMP alone came from DC sweeps of the core at 2.5 C steps, with iramp into a 0.18 V source and ibias into an NMOS diode.
- The frequency came from transients of the linearity bench's circuit at -40, -20, 0, 20, 40, 60, 72.5 and 85 C. Each started from an operating point with the ramp held at 0.1 V and was measured over three periods. Its residual is taken from a not-a-knot spline through the points, as in the linearity bench.

=========================== ========= ========= =========
Residual (C), 8 um units    tt        slow      fast
=========================== ========= ========= =========
V_X                         0.277     0.111     0.912
I_RAMP                      0.251     0.074     0.890
Frequency                   0.188     0.119     0.796
=========================== ========= ========= =========

The core bends and the oscillator takes about 0.1 C of it back at tt and fast. On the 10 C grid of the design review the same I_RAMP reads 0.722 C, because a uniform grid with both 80 and 85 C weighs the hot end twice. V_R follows V_X within 0.1 mV, so the bend is in the composite pair and not in the mirror or the resistor. The oscillator's switches and M24 on ``iramp`` can't be its source, since I_RAMP into a fixed voltage bends more than the frequency does.

Two runs removed the suspects inside the pair:

- Junctions. With the junction areas of M1, M2 and M3 set to zero the residual of V_X at fast stayed at 0.911 C, so it is not junction leakage.
- Current density. The pair alone (M1 under M2, gate 0.25 V above d2 from an ideal source, an ideal PTAT current of 558 nA at 27 C into d2) bends with the density of its unit at fast: 0.108 C with 4 um / 2 um units (bending up), 0.381 C with 8 um / 2 um, 0.689 C with 16 um / 2 um (bending down) and 0.315 C with 8 um / 4 um (up). The lower the current per square, the more V_X falls below its line at the hot end. Wider or more units, the candidate of the design review, make it worse.

Attempts, each with its figures:

1. M1 as two units and M2 and M3 as 40 units, S unchanged (half the density). I_RAMP at fast bent by 5.8 C. Dropped.
2. 6 um / 2 um units for M1, M2 and M3 alone. I_RAMP read 0.28, 0.22 and 0.29 C at tt, slow and fast (schematic), but V_R moved 1.33 to 2.0 %/V with the supply at slow, against 0.74 to 0.54 %/V before. The sinks on g (MK1 to MK4, MB1 to MB4) stayed 8 um units, so a higher g gave them a larger share of I_0. Node a rose by about 100 mV and MC3T fell into triode (c3 within 3 mV of pb at 85 C), so d3 followed the supply. Dropped.
3. 6 um / 2 um units for the pair and for both sinks on g, R unchanged. This is the present core.

For the choice of unit width and rhigh share we predicted the frequency as f(T) = h(T) I_RAMP(T), with h = f / I_RAMP taken from the 8 um frequency runs above, and I_RAMP from DC sweeps of schematic variants in which the sinks on g follow the unit. The worst-corner figure is flat near 6 um with the present rhigh share (8 um segments):

============== ====== ====== ====== ======
Predicted (C)  rhigh  tt     slow   fast
============== ====== ====== ====== ======
5.5 um units   7 um   0.19   0.18   0.14
6 um units     7 um   0.14   0.14   0.27
6 um units     8 um   0.22   0.23   0.21
6.5 um units   8 um   0.18   0.20   0.34
7 um units     8 um   0.13   0.17   0.49
============== ====== ====== ====== ======

Narrower units straighten the line a little more but raise the supply sensitivity (V_R at slow and -40 C moved 0.84 %/V with 5.5 um units, 0.82 with 6 um and 0.75 with 8 um, schematic) and the mismatch of M1. We kept 6 um and the resistor as it was. On the extracted 6 um core the same scratch runs read:

=========================== ========= ========= =========
Residual (C), 6 um units    tt        slow      fast
=========================== ========= ========= =========
I_RAMP                      0.176     0.185     0.325
Frequency                   0.216     0.227     0.226
=========================== ========= ========= =========

The predictions were 0.219, 0.230 and 0.215 C. I_0 rose 1.4 % at tt (V_X over U_T ln 21 now falls from 1.21 at -40 C to 1.17 at 85 C), V_R moves 0.88, 0.68 and 0.55 %/V with the supply at slow, tt and fast and -40 C (0.82, 0.64 and 0.53 before), and the loop, start-up and brown-out rows stay met (``signoff sim`` of loop, startup and brownout on this core: loop gain -10.31 dB at worst, V_DS2 at least 9.17 U_T, start-up 12.53 to 14.14 us, dead-core restart 35.5 us at slow).

The linearity bench takes the residual from a not-a-knot cubic spline through its points and the least-squares line to that spline over -40 to 85 C, every degree weighted alike, and reports the largest distance on a 0.1 C grid. Its seven points (-40, -15, 10, 35, 55, 70 and 85 C) are denser at the hot end. ``make reference`` runs the same bench at fast on a 5 C grid (26 points, outside CI). On the 6 um core (commit 9e55a95 netlists, 20 us of settling and four periods a point) the 5 C grid read 0.2274 C, and its own seven points read 0.2281 C, so the grid moves the figure by 0.0007 C. The six points 25 C apart of the former bench read 0.2261 C on the same data, and the points alone, without the spline, 0.2065 C. On the 8 um core the same check read 0.7969 C on the 5 C grid and 0.7974 C on the seven points. Under the second-order rule, with a 1 ns cap on the 5 C grid (Integration order), the 5 C grid read 0.2298 C and the seven points 0.2286 C.

Brown-out
~~~~~~~~~

``benches/brownout.spice`` settles the cell with the supply up in 1 us and en from its own source through 10 kOhm, then takes the supply to 0.5 V for 2 us with 1 us edges. recover_us runs from the supply back at 1.08 V until V_R last leaves the 1% band around its final value. The run fails if the core was not running before the dip, if the supply never comes back, if V_R ends more than 1% from its value before the dip, or if no band exit is found.

At 0.5 V the core does not reach zero current at any corner (V_R falls to 30 to 82 mV). Scratch runs of the first circuit with en held high recovered in 1.6 to 2.5 us from dips to 0.5 V and to 0 V at tt, slow and fast, in 3.9 us from 0.3 V held for 20 us, and at once from 0 V with a 100 us return. The returning supply probably pulls the mirror on through the capacitance of pb. The failure of the design review was shown only by forcing it: with the core's nodes held at zero current and the sense node charged (initial conditions, en high, settled supply), the first circuit stayed at V_R = 7.6 uV with ready high for 100 us at ss, 1.08 V and -40 C. At tt and ff it restarted on leakage. The present circuit came back to 74.0 mV in the same case.

The bench therefore holds a second core, ``xdead``, on a settled supply with en high, started from that state: pb at the supply, g, a and vr at 0 V and the sense node charged (``.ic``). ``dead_us`` is the time until its V_R is last outside 1% of the first core's settled V_R. A core that has not started by the end of the run reads the whole run, 163 us, which fails the row ``s7_dead_core`` (at most 40 us). The planted fault ``tests/faults/sense_pulldown_on_core_gate.patch`` wires the pull-down to g again, as in the first circuit; in a scratch copy at the slow corner it read 163 us against 16.9 us for the present circuit.

Known weak points
~~~~~~~~~~~~~~~~~

- V_R moves up to 0.74 %/V with the supply at the slow corner (loop bench), so the oscillator's own sensitivity row has less margin there than elsewhere. Longer units would lower it but slow the loop, and cascodes on the core's own legs are outside the simple mirror that the specification keeps.
- V_R / (U_T ln 21) falls from about 1.21 at -40 C to 1.17 at 85 C (tt). Most of this is linear and trims out, but it adds to the curvature that the rhigh share was chosen against.
- A supply dip to 0.5 V never took the core to zero current, so the brown-out bench also starts a second core in the zero-current state with the sense node charged (``dead_us``). The first circuit stayed dead there at the slow corner and restarted on leakage at tt and fast.

Design failures met
~~~~~~~~~~~~~~~~~~~

- Short-channel level shift. The first follower was 0.5 um / 0.13 um. At fast and 85 C its DIBL took its V_GS to about zero, M2 fell into triode with 45 mV across it, and the core went into a relaxation oscillation through the start-up leg. The follower became 0.15 um / 40 um, which keeps its V_GS in moderate inversion at every corner.
- Pair in moderate inversion. With 4 um units the pair's V_X was 1.16 times U_T ln 21. Wider units helped only a little, because most of the excess comes from the model and not from the inversion level. We kept 8 um / 2 um units then, and later narrowed them to 6 um / 2 um for the bend at the hot end.
- Power-down leakage. MPU first pulled pb to vdda directly, which fed MC3 and M3 (long, gate at 0 V) around the supply switch. The ptat_core supply current with en low was 38 nA at fast, 85 C and 1.32 V. With MPU fed from vsw and an extra switch pulling a to vssa it fell to 8.0 nA (operating point, cell alone, one diode load on each output).
- Supply sensitivity of V_R from MC3. MC3's drain follows the supply through pb. Longer MC2 and MC3 helped little, since the kit's long devices keep a large output conductance, and 32 um / 96 um put 6100 um2 of gate on a, which made start-up take 35 to 48 us at tt. The self-cascode top devices fixed it at 8 um / 8 um.
- Start-up latch with cascoded core legs. With a cascode on the a leg, the 1 ms ramp at tt left the core at V_R = 9 mV with ready high: the cascode gate sat near vsw with its sink off and blocked the core while pb was low, and the sense copy read that as running. A cascoded sense copy cured it. Both cascodes were later removed, since the specification keeps a simple mirror for the core. With them iramp moved 0.12 to 0.23 %/V and start-up took 5 to 8 us.
- Cascode on MPB. A wide-swing cascode on MPB sat in triode at ff and 85 C, where V_SG of MPB is only 0.33 V, and made leaks on pb count three times over. It was dropped.
- Long mirror units. 48 um / 48 um units brought iramp to 0.50 %/V but took start-up to 101 us at every corner and the brown-out recovery past the end of its run. 24 um units started in 25 us, but the frequency then took 60 us after enable to come within 1e-4 of its end value (time constant about 6 us at ff and 85 C), and a trim run that counted periods from 14 us read 16 to 28% high at slow and fast. Every oscillator bench would have needed twice its simulated time. With 16 um units start-up takes 12 to 14 us and V_R moves 0.46, 0.74 and 0.37 %/V at tt, slow and fast (loop bench), against 0.34, 0.56 and 0.30 with 24 um units.
- Well leakage in power-down. With 24 um units in wells on vdda the fast supply bench read 49.7 nA (limit 50 nA): the well junctions held vsw at 0.42 V for more than 100 us after en fell. The mirror's wells are now on vsw, and the bench reads 24.4 nA.
- Lower iramp at tt. iramp at tt fell 2.4% with the iramp cascode, and the supply bench then found no 21st oscillator edge before en fell. R was made 2.4% shorter.
- Overlapping pins in the typed-out sheet. A cascode placed on the follower's coordinates merged iramp with vsw, and xschem returned 10 with no message. The placement was moved.
- Net names on the drawn sheet. xschem ignores a name on a wire and joins crossing wires only at a junction, so the first drawing came out with numbered nets and startb in two pieces. Each net now carries one net-name tag and every tee has a wire end on it.
- Brown-out bench. With en fed through 10 kOhm from the dipping supply, the dip acts as a power-down and the core restarts from scratch. en now has its own source.
- Leaker stack. The leaker was four 0.15 um / 40 um PMOS in series with their gates on en_b. When en rose, each device's channel formed at once in the quasi-static PSP103, and the channel charge came out of the floating nodes between them: sb1 went to -13.8 V at 7.50 us in the quick conversion at tt, in accepted time points of the kit's model. The same happened with the gates on vssa and the stack fed from vsw (-8.3 V), and with a switch under MLD (-3.4 V during the supply ramp). One 0.15 um / 160 um device has no inner node: its charge comes from vdda and from sbias, which carries the gates of MS1 to MS8, and sbias now dips to -0.23 V at the edge (scratch transients of the quick deck to 12 us on the schematic netlists, kit model). The run that found it was the first stand-in run with the Newton-limiting wrapper (Simulation stops), which stopped at 7.50 us because the accepted point lay beyond its clamp.

What was run
~~~~~~~~~~~~

- loop, startup, brownout and supply at their corners in the sign-off run of the 16 um circuit, and resistor at tt, slow and fast through ``signoff sim``.
- The 24 um circuit through ``signoff sim`` on the way (figures in the failures above), and the supply sensitivity table, the leakage table, the power-down transient of the cell alone and the forced zero-current case as scratch decks (corner libraries and options copied from the sign-off decks).
- For the bend at the hot end: scratch DC sweeps of the core and of the pair alone, scratch settled transients of the oscillator at eight temperatures and three corners (8 um and 6 um cores, extracted), ``make reference`` at fast on the 6 um core, and ``signoff sim`` of loop, startup and brownout on the 6 um core. Mismatch samples of the 6 um core were not run.
- Not run: vt_length again (the cell is not in it), the supply-ramp cases at other temperatures than the corner's, and the loop cross-check on the present mirror. The iramp and ibias loads in the core benches are NMOS diodes, not the ramp capacitor and its switch.

Layout of the PTAT core
-----------------------

The core, its resistor and the start-up leg are drawn by ``layout/ptat_core.py``, which places the kit's PCells one at a time with the KLayout Python API and draws the wiring of this cell only (``make gds``), with the placement helpers that the four cells' scripts share (``layout/draw.py``). The cell is 199.4 um by 183.0 um.

.. image:: ptat_core.png

Floorplan
~~~~~~~~~

- The resistor array stands on the left. The NMOS rows are stacked to its right, bottom to top: the three rows of the composite pair, the cascodes (MC2T, MC2, MC3, MC3T), the stacks (MK, MB, MLD, MS) and the switches. A P+ tie strip runs under every NMOS row.
- Above them are two n-wells, each with an N+ tie strip under every row. The vdda well holds the enable inverter, the ready inverters and MPEN in one row, and the 160 um leaker in a row of its own. The vsw well holds the bias row (MPC, MCR1, MCR2, MPU, MPS) and the two mirror rows.
- Each row has a wiring channel below it and one above it. Drains and sources reach the lower channel's Metal3 tracks through Metal1 pads and Metal2 stubs, staggered so that the stripes of a 0.13 um device keep their Metal1 space. The gates of a run of devices on one net share a Metal1 bar, which reaches the upper channel the same way. Nets that leave a channel run on Metal2 spines at the right-hand edge.
- The ports are labelled on Metal2 at the top of their spines. The iref spine runs outermost, beyond the rails, away from the iramp spine. The inner nets that benches probe (vr, x, d2, g, a, pb, vsw, sense) are labelled on their spines as well.

Matching
~~~~~~~~

- The composite pair is 41 units of 6 um / 2 um in three rows of 14, 13 and 14 units, with a dummy at each end of each row. M1 sits in the middle of the middle row, and the array has 180-degree symmetry about it, so the centroids of M1, M2 and M3 fall on one point and a linear gradient in any direction cancels in V_PTAT.
- The 16 um mirror units are drawn as two 8 um / 16 um halves each, in two rows (A B R F I R over R I F R B A, dummies at the ends). MPF, the half unit for iref, is two 4 um / 16 um halves, centred on the rows' height. MPA, MPB, the ramp pair MPR1 and MPR2, MPF and MPI then share one centroid.
- MC2 and MC3 sit side by side, between MC2T and MC3T.
- The ten rppd segments stand in a row, chained as a serpentine from vr to r10, with a dummy segment at each end. The two rhigh segments sit at the two ends of the row, half-way up, so that the rppd and rhigh sections share one centroid.

Sign-off of the block
~~~~~~~~~~~~~~~~~~~~~

``signoff/ptat_core.toml`` (kind analog) runs the kit's DRC, LVS against the sheet's netlist, and extraction of capacitance only, and holds the start-up row on the extracted cell at the three corners. In the CI run of dc08920, with iref drawn, it ended SIGNOFF PASS, with start-up from 13.39 us (fast) to 15.02 us (slow) and an area of 36,480 um2 (36,745 um2 in the CI run of c6a84f6 before iref, with start-up from 12.42 to 13.83 us). The planted fault ``tests/faults/resistor_via_missing.patch`` leaves out the via between the vr stub and the first rppd segment, and LVS catches it.

The project's own rule script (``tools/layout_rules.py``, run by ``make test``) measures LU.b and the spaces beside wide lines on the GDS. On the drawn core it reads a largest distance of 11.30 um from N+ area to a substrate tie (limit 20 um, CI run of dc08920), and finds no Metal1 to Metal5 or TopMetal2 line beside a wide line closer than twice the rule.

Extracted netlist
~~~~~~~~~~~~~~~~~

Magic's netlist (``signoff extract`` through ``layout/extract.toml``) holds every finger as its own device: 120 transistor fingers, 14 resistor segments and 327 capacitors. Each bench that holds the core then ran 2.4 times longer than on the schematic (startup bench at tt, 71 s against 28 s). ``tools/merge_parallel.py`` merges the fingers that share their model, length, gate, bulk and diffusion nets into one device with the summed width, finger count and junction areas, as the schematic writes them, and drops the 14 dummy fingers whose four terminals share one net, as LVS does (47 devices). It leaves every capacitor and resistor as Magic wrote it. Both sign-off configurations simulate that netlist through their ``extracted`` key. On the startup bench at tt the merged netlist (dummies still in) ran in 30 s, with V_R and the current equal to Magic's netlist to five digits and the start-up time 0.9 % shorter (12.63 against 12.74 us).

The largest wiring capacitances of the extracted core, to every other net, are vssa 832 fF, vsw 384 fF, pb 310 fF, g 272 fF, a 195 fF, vr 163 fF and sense 78 fF.

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Loop bench through ``signoff sim`` with and without ``--schematic``, on this commit's netlists (the schematic without its estimated wire loads). The residual on the extracted core is from the CI run of c6a84f6 (merged fingers), and on the schematic from the CI run of abb568f (with the wire estimates). ``signoff sim`` of the linearity bench on Magic's unmerged netlist read 0.109, 0.081 and 0.540 C.

============================== =============== =============== ===============
Figure (extracted / schematic) tt              slow            fast
============================== =============== =============== ===============
I_0 at the corner (nA)         248.50 / 248.61 174.44 / 174.58 329.42 / 329.52
V_R at 1.08 V (mV)             91.801 / 91.860 73.918 / 73.985 106.10 / 106.15
V_R against supply (%/V)       0.51 / 0.46     0.82 / 0.74     0.39 / 0.37
Residual (C)                   0.108 / 0.108   0.080 / 0.084   0.540 / 0.533
============================== =============== =============== ===============

The current and V_R move by less than 0.1 %, and the residual by at most 0.007 C, well under 0.1 C. V_R moves about 10 % more with the supply on the extracted core, and the frequency's supply sensitivity at slow and -40 C rose from 1.19 to 1.26 %/V (S4 row, CI run of c6a84f6). Its cause in the extracted netlist was not traced.

Design failures met
~~~~~~~~~~~~~~~~~~~

- Resistor end pads. The first script placed the vias and jumpers at the rppd's SalBlock end, 0.3 um beyond its Metal1 pad, so the dummies hung open at their top ends. LVS counted 3 rppd against 1 and DRC found M1.b and M1.d at those pads. The pads are now taken at l + 0.28 um, the centre of the PCell's own Metal1.
- Short track. A track ran from its stub only, so where the spine lay to the left of the stub (sbias at the leaker's far end) it missed the spine. LVS split sbias, and DRC found M3.d on the short piece. Every track now spans its stubs and its spine.
- LU.a at the leaker. With the leaker run past the spines, its far end lay more than 20 um from the vdda well tie. The tie strip now runs the leaker's whole length.
- Shorted dummies. Magic books the whole diffusion of a net on one device of that net, and on this cell that is a dummy: the vssa dummies carried 483 um2 and 2.3 mm of junction perimeter (every substrate tie strip) and the vsw dummies 251 um2 and 1.3 mm (the n-well ties). The junction has no voltage across it, yet in the first CI run on the extracted core the sensitivity bench's operating point at ss, -40 C and 1.32 V went to NaN after gmin and source stepping, and the quick conversion stopped at 34.7 us at tt and at 145 us at slow, where it had gone through on the schematic. The same operating point with the dummies dropped, or on the schematic, converged at once. The merge now drops a device whose four terminals share one net, as LVS does. With them dropped the quick conversion at slow went through (84 / 84), and the one at tt stopped later, at 96.0 us (``signoff sim``), which is the stop of the design review's finding S1 and no longer the dummies.
- Ramp coupling into iref. With iref added, its cascode's tracks ran beside the iramp tracks in the bias row's channel and the iref spine beside the iramp spine, about 14 fF from a node that swings 0.35 V each period into one of about 1 MOhm. The oscillator with vth tied to vref ran 0.26 % slow at tt (Threshold reference). The cascode went to the end of the row (it was dropped later for the supply sensitivity), the iref spine outermost, and the coupling fell under 0.1 fF.
- Sense wiring. In the first floorplan the sense node ran from the switches row at the bottom to the ready row at the top, 193 fF in all. The sense pull-down sinks a few nA, so the dead-core restart at slow took 57.5 us (limit 40 us) and the 1 us supply ramp at slow took 27.1 us to start. The vdda well now sits between the NMOS rows and the vsw well, and the start-up and ready devices sit at the right-hand ends of their rows beside the spines. sense fell to 78 fF, the dead-core restart at slow to 35.4 us and the start-up at slow to 14.0 us (``signoff sim`` on Magic's netlist).

Layout of the oscillator and the reference
------------------------------------------

The comparator, osc_ramp and vth_ref are drawn by ``layout/comparator.py``, ``layout/osc_ramp.py`` and ``layout/vth_ref.py`` in the core's manner: the kit's PCells placed one at a time, rows of devices with a Metal3 channel below and above each, and Metal2 spines at the right-hand edge where the ports are pinned. The placement helpers that the four scripts share (PCell placement, rows, ties, spines and via stacks) are in ``layout/draw.py``. Every bench of the sensor now simulates the four extracted netlists (capacitance only, fingers merged), and each cell has a configuration of kind analog with one row on the cell alone.

=========== ===================== =========== ================ ==============================================
Cell        Size (um)             Area (um2)  Wiring (fF)      Row on the cell alone (tt / slow / fast)
=========== ===================== =========== ================ ==============================================
ptat_core   199.3 x 183.0         36,480      2,076            start-up 13.69 / 15.02 / 13.39 us (40 or less)
comparator  47.1 x 58.5           2,750       164              trip delay 51.20 / 53.25 / 47.51 ns (60 or less)
osc_ramp    130.2 x 78.2          10,181      315              ramp left at 85 C 0.043 / 0.053 / 0.043 mV (0.1 or less)
vth_ref     60.5 x 152.4          9,211       632              CTAT V_DS at 85 C 7.66 / 8.54 / 6.79 U_T (5 or more)
=========== ===================== =========== ================ ==============================================

Figures from the CI runs of c162d92 and 27e0b63, which gave the same (``signoff run`` on each cell's configuration, SIGNOFF PASS for each). Wiring is the extraction's total capacitance of the cell's nets.

.. image:: comparator.png

.. image:: osc_ramp.png

.. image:: vth_ref.png

Comparator
~~~~~~~~~~

- Floorplan, bottom to top: the NMOS switches with the output inverter's NMOS, the load row (bias diode M1, cascode M3, load mirror, M15 and the second stage M12), then one n-well with the input pair, the bias mirror and the PMOS switches with the inverter's PMOS.
- The input pair is drawn as 2 um / 1 um halves in an A B B A row with a dummy at each end, so both devices share one centroid. M5, M7 and M14 are 2 um / 2 um units interdigitated as 7 14 5 14 7 in the pair's well, with dummies. M10 and M11 stand side by side under the pair between dummies.
- n1, d1, tail and n2 do not go to the spines. Each joins its channels on a short Metal2 column of its own in a space between devices, and the rows are aligned on those columns. These four nets carry 4.8, 7.0, 7.8 and 12.1 fF.
- The trip delay on the comparator bench is close to the sheet's with its estimated loads (51.2 against 52.0 ns at tt in the block's own run).

osc_ramp
~~~~~~~~

- Floorplan, left to right: C1 (41 um x 41 um), an NMOS row over a substrate tie with the PMOS row above it in one vdda well, the spines, then C7, C2 and C28 on a shared bottom plate. A second tie strip runs above each row's gate channel.
- The ramp node is short and shielded. XM23 and XM21 stand at the left-hand end of the NMOS row beside C1, and their ramp stubs meet on the lowest track of the channel, which runs straight into the via stack at C1's edge, where the ramp port is pinned. The substrate tie lies under that track and the vssa track over it, and C1's bottom plate shields its top plate from below. rst, rstb, q and osc have their stubs further right, so none of their tracks runs beside the ramp. The ramp node's own wiring is 16.2 fF, against C1's 2.52 pF.
- The channels have tracks at 1.1 um, twice the core's pitch, to keep the coupling on the latch and pulse nets low (design failures below).

vth_ref
~~~~~~~

- Floorplan, bottom to top: an NMOS row (MENN, MN, MPD) over a substrate tie, the PMOS row (MENP) in its n-well, the resistor channel and the resistor array. C1 sits over the top third of the array, so that its Metal5 bottom plate at vssa shields the resistor from above.
- R_A is made of the core's own segments (rppd 1 um x 122.3 um and rhigh 0.5 um x 8 um), twice as many, so the ratio R_A / R = 2 is set by the count. The twenty rppd segments form a serpentine, and the four rhigh sit half-way up, two at each end, so that both sections share the array's centroid. A dummy segment on vssa closes each end. RF is one more segment, inside the right-hand dummy.
- The ratio to the core's resistor is taken across two cells. A gradient over the distance between the two arrays, which the models do not hold, and the random mismatch of the segments both go into vref. In the CI run the 8 mismatch samples at tt, with every device's mismatch in them, read vref from 354.8 to 360.8 mV. Placing the two arrays side by side at the level above would remove most of the gradient part, and the random part would stay.
- The vref spine runs outermost, with the vssa spine between it and iref. vref couples 0.05 fF to en and 0.03 fF to en_b.

What the parasitics moved
~~~~~~~~~~~~~~~~~~~~~~~~~

The sensor's figures on the four extracted cells (CI run of c162d92, the same as 27e0b63 but for the trip bench) against those with the comparator, osc_ramp and vth_ref as sheets with estimated wire loads (CI run of 06ecaf5, the same as dc08920), tt / slow / fast:

=========================================== ======================== ========================
Figure                                      Sheets with estimates    Extracted cells
=========================================== ======================== ========================
Frequency at 27 C (kHz)                     528.5 / 432.2 / 658.8    526.1 / 431.1 / 654.5
Residual (C)                                0.218 / 0.226 / 0.229    0.161 / 0.163 / 0.318
Residual with vref (C)                      0.112 / 0.291 / 0.197    0.060 / 0.233 / 0.290
Supply sensitivity, worst (%/V)             0.98 / 1.34 / 0.81       1.13 / 1.55 / 0.88
Supply sensitivity with vref (%/V)          0.39 / 0.70 / 0.25       0.52 / 0.88 / 0.31
Ramp left after reset at 85 C (mV), worst   0.004                    0.034
Trip disturbance (%)                        -0.085 / -0.064 / -0.109 -0.155 / -0.127 / -0.185
Active current at tt (uA)                   2.83                     3.11
=========================================== ======================== ========================

- The frequency falls by 0.2 to 0.7 %, because the ramp node gains its 16 fF of wiring and the comparator's drawn input, and the reset pulse is longer (95 against 77 ns at tt and 27 C in the osc bench).
- The supply sensitivity rises with osc_ramp's wiring on the latch and pulse nets (design failures below). After the mend the row with vref is met with 0.88 %/V, and the design review's row with the bench threshold stays pending at 1.55 %/V, now missed at tt as well (1.13 %/V at -40 C).
- The residual at fast rises to 0.32 C, under the 0.4 C target, and falls at tt and slow. The part of t_off that does not track the period is -0.40, +0.02 and -0.74 % at 27 C.
- The active current rises by 0.28 uA, close to the charge of the added switching capacitance at the oscillator's frequency.
- The trip disturbance grows to -0.13 to -0.19 % (``signoff/pending``). In the run of 27e0b63 the bench's check that the core starts settled failed at slow (V_R 78.65 mV at the start against 74.79 mV later), and the figures above are from the run of c162d92, with the shunt of Simulation stops.

Design failures met
~~~~~~~~~~~~~~~~~~~

- Comparator wiring. In the first layout every net ran to the right-hand spines. n1 carried 49 fF and n2 55 fF, and the trip delay at tt was 128.9 ns against 52 ns on the sheet. With the rows right-aligned and the n1 and n2 devices at the right-hand ends it was 78.2 ns, with n1 at 15.1 fF (28 ns of it) and n2 at 27.2 fF (18 ns), found by removing each net's wiring capacitance in scratch runs. The local columns brought it to 51.2 ns at tt.
- Comparator via. A column's Via2 lay 0.06 um from a stub's Via2 on the mirror's tail track, and the two merged into a 0.25 um via (V2.a). No column via is now drawn where a stub lies within 0.3 um.
- Reset pulse of osc_ramp. The drawn cp carries about 33 fF of wiring against the sheet's 2 fF estimate, and with C2 at 5.5 um the reset pulse grew from 77 to 142 ns at tt and 27 C, and the fixed part of t_off reached -2.05 % at fast (limit 2 %). C2 is now 3 um square (13.5 fF).
- Supply sensitivity of osc_ramp. With the first drawn osc_ramp the frequency with vth tied to vref moved 1.28 %/V at slow and -40 C (row limit 1 %/V, 0.70 on the sheet), and with the bench threshold 1.96 %/V. Exchanging the blocks one at a time at slow and 27 C (osc bench at 1.08 and 1.32 V) put the cause in osc_ramp, not the comparator: q, rstb, qb, done, rst and cp carried 33 to 59 fF each against 2 to 10 fF estimates, so the latch and drivers slowed at low supply and the trip delay fell by 7.0 ns from 1.08 to 1.32 V against 5.1 ns on the sheet. Tracks at twice the pitch took those nets to 22 to 36 fF, and the latch and the rstb inverter at twice their widths brought the tied sensitivity back to 0.87 %/V at slow (``signoff sim``).
- Latch-up spacing. At the wider pitch the devices lay up to 22.4 um from the tie strips (LU.a, LU.b). A second tie strip above each row's gate channel mended it.
- Via stacks of vth_ref. The 0.29 um pads of the first stacks were under the 0.144 um2 minimum area of Metal2 to Metal4 (M2.d to M4.d). The shared stacks draw 0.38 um pads.
- iref against vref. The iref and vref spines first ran side by side, 11.2 fF that bypassed RF. The vssa spine now runs between them (0.04 fF).
- A missing PCell. ``layout/draw.py`` ended a script with SystemExit when the kit had no PCell of a name ("cap_cmim" for "cmim"), and KLayout in batch mode ends that with code 0 and no message, so ``make gds`` passed without a GDS. It now raises an error, which fails the build.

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
27 C alone. The linearity bench holds the same circuit at seven
temperatures, and the reset figures over temperature come from its points.

Every oscillator point starts from an operating point with en high, the
ramp held at 0 V and the latch cleared (``.ic``), so the core is at its
settled current from the first step. Without the ``.ic`` the operating
point is the oscillator's unstable balance, which leaves the core about 2 %
off. The resets then kick the core's mirror (``vsw`` dips by about 57 mV
for a few ns at each release, tt and -40 C), and the period settles with
the core's time constant of 2.8 us, from 1.9e-3 at the first period to
within 5e-6 after 20 us (scratch runs on the extracted core with 8 um units). The linearity and sensitivity benches measure two
periods from 14 us, the osc bench four from 20 us. Each bench's post
script (``benches/linearity.py``, ``sensitivity.py`` and ``osc.py``) fails
a point when V_R is below 10 mV, when V_R at the start differs from its mean
over the measured periods by more than 1e-3, or when the two halves of
those periods differ by more than 30 ppm. The
definitions are:

- t_off runs from the ramp crossing ``vth`` to the fall of ``osc`` (the
  release of the switch). Shares are t_off over the period, in percent.
- The non-tracking share is found by fitting t_off = k t_charge + b over the
  linearity points, with t_charge = period - t_off. t_charge is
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

Schematic, osc bench, sign-off run of commit 5d625cc (16 um core), with the
reset handover and wire estimates described above. Frequencies are at the
corner's process and supply. The first circuit's figures are in brackets.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - freq_khz at -40 / 27 / 85 C
     - 408.5 / 521.8 / 619.5
     - 333.2 / 427.0 / 508.5
     - 510.8 / 650.0 / 767.7
   * - toff_share at -40 / 27 / 85 C (%)
     - 6.96 / 6.80 / 6.57
     - 7.14 / 7.03 / 6.86
     - 6.80 / 6.63 / 6.35
   * - toff_fixed_share_27 (%)
     - -0.99 (-0.96)
     - -0.71 (-0.88)
     - -1.18 (-1.04)
   * - ramp_left_mv at -40 / 85 C
     - 0.0009 / 0.0070
     - 0.0006 / 0.0065
     - 0.0019 / 0.0108
   * - reset_ns_27
     - 72.8 (63.7)
     - 95.3 (83.6)
     - 53.9 (47.3)
   * - trip_ns_27
     - 57.4
     - 69.4
     - 48.1
   * - ramp_slope_v_per_us_27
     - 0.192
     - 0.157
     - 0.238

The reset is about 10 ns longer than in the first circuit, because the
Schmitt trigger trips lower on ``dn`` and ``cp`` charges further. With the
old core the frequency at 27 C fell by about 1.2 % at tt from this and the
wire estimates.

Linearity, same sign-off run: best-fit residual 0.107 C at tt, 0.084 C at
slow and 0.534 C at fast (0.893 C in the first circuit), chord error 0.187,
0.136 and 0.810 C. At fast the 85 C point is still 0.53 C below the line,
so a leak at the hot end remains, at a third of its first size; 0.48 C, the
target that leaves 20 % of the limit, is not reached there. The
oscillator's own leaks change by about 0.2 nA from 27 to 85 C (scratch
operating points), so most of what remains is not on the ramp node. The
bend turned out to be the composite pair's own (PTAT core, Bend at the hot
end). With 6 um pair units the CI run of fb10b46 read 0.217, 0.227 and
0.230 C at tt, slow and fast, from the spline of seven points and the line
over the whole range, with chord errors of 0.253, 0.300 and 0.235 C, a t_off
share that does not track of -1.07, -0.72 and -1.32 % and 0.0052 mV left
on the ramp at slow and 85 C.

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
- The frequency moves 1.20 %/V with the supply at the slow corner and
  -40 C (row ``s4_supply_sensitivity``, at most 1 %/V; CI run of 5d625cc),
  and a faster comparator that met the row broke the residual at fast.
  In the comparator bench at slow (schematic, ``--at vdd=1.08,1.32``, bias 250 nA) the
  delay on the ramp fell from 54.5 to 50.8 ns over the supply range: 15 ns/V,
  or 0.51 %/V of the 3.0 us period at -40 C, beside 0.74 %/V from V_R. Most
  of it was the first stage: the time from the crossing until ``n1``
  reached 0.3 V went from 32.9 to 28.9 ns, because the comparator's current
  rose 10% with the supply (1.095 to 1.205 uA), and ``n1`` had to charge
  the 2 um2 gate of M12. Scratch runs of the same bench on the schematic netlist (run folder
  /tmp/cmpx): M1 and M3 at 4 um / 8 um took the delay's change to 2.9 ns;
  M12 at 1 um / 0.5 um as well (the same W/L, a quarter of the gate area)
  kept 2.9 ns with a 3 ns shorter delay; a tail and second stage of four
  times ``ibias`` as well (M7, M14 at 8 um / 2 um) took the delay to
  38.5 ns and its change to 2.2 ns, for about 0.5 uA more at tt. With that
  comparator the sensitivity bench read (schematic) 0.83, 0.63 and 0.58 %/V worst at
  slow, tt and fast (sign-off run of the working tree before commit b51d961,
  ``make test``), which meets the row, but the residual at fast rose from
  0.534 to 0.638 C, over the specification's 0.6 C. The trip delay at fast
  and 27 C fell from 48.1 to 35.4 ns, and the frequency at -40 and 85 C
  fell against 27 C (514.65 / 655.10 / 773.17 kHz against 510.8 / 650.0 /
  767.7): the old delay's share fell faster than 1/T and had been
  offsetting part of the knee above 60 C (core, Leakage at the fast
  corner). The comparator went back to its 500 nA stages. That was the
  third attempt at the row, after the 16 um units with the iramp cascode
  (1.20 %/V) and 24 um units (0.77 %/V at slow and -40 C in the
  sensitivity bench, but 23 us to start at slow and a frequency that
  settles too slowly for the oscillator benches; core, Design failures
  met). Both changes together gave 0.42 %/V. The row stays in
  ``signoff/pending`` with 1.19 %/V (CI run of b51d961).
- A control loop variable named ``temp`` made ngspice report a type error
  on the temperature option in every run. The loop variable is now
  ``celsius``.

Simulation stops
~~~~~~~~~~~~~~~~

Runs of the first circuit stopped with 'timestep too small' and a solution
vector full of NaN, deterministically, about 60 ns after a rising edge of
``osc``, where ``done``, ``q``, ``rst``, ``rstb``, ``cmp`` and ``cp``
switched within 3 ns. The kit's PSP103 is an OSDI model without Newton
limiting, so at a latch flip inside one step a stack node (b1 of the ``q``
pull-up) overshot to tens of volts and the model returned NaN a few passes
later. ngspice 45 hands the last iterate to OSDI models and does not restore
it after a rejected step, so such a run never recovers. With backward Euler
and the XSPICE bridges, ngspice 45 also writes past its fourth state vector
at the first time point, which corrupts the solution of the whole-circuit
decks. The traces are in the design review, findings S1 and S2.

We removed the trigger in the circuit and kept the options that lower the
odds:

- Every net of the leaf cells carries its estimated wire load, the inner
  stack nodes included.
- The input that switches at the end of the pulse drives the device next to
  the gate output, so no inner node is left floating by the edge.
- The reset hands over in a fixed order (pulse timer, latch, then ``cp``
  some 37 ns later), and a Schmitt trigger sharpens the detector's edge.
- The transistor benches integrated with backward Euler and trtol=1, which
  shortens the steps once an edge starts, until commit 4d7f2f4; they now
  use the second-order gear rule with trtol=1 (Integration order below).
  The whole-circuit decks (``benches/whole_circuit.spice``) set the
  second-order rule themselves, because of the state-vector overrun, and
  no ``xtrtol``.

The whole-circuit decks met one more stop of a different kind. The supply
ramp case stopped at exactly 0.9 ms (timestep 2.5e-21, 'trouble with node
vddd#branch') with a 2 ns cap, with a 100 ns reset edge and with the
trapezoidal rule, but went through with a 20 ns cap or with the reset
moved 0.3 us later. At 0.9 ms the reset's breakpoint fell on a falling edge
of the clock. The two times differ only by rounding, and with a 2 ns cap
ngspice's least step is below the resolution of a double at 0.9 ms, so it
could not step between them. The reset and enable edges of every
whole-circuit deck now sit a quarter clock period off the clock's edges.

Runs that went through over runs tried, with the present cells:

=============================================== ============= ==============================
Run                                             Went through  Notes
=============================================== ============= ==============================
osc bench, tt, slow, fast (old core)            6 of 6        two transients a corner
supply bench, tt and fast (old core)            2 of 2
linearity bench, fast (old core)                11 of 11      points, in the sign-off deck
                                                              and scratch copies
quick conversion, 15 ns cap, tt, slow, fast     3 of 3        130/130, 83/83, 190/190 codes
(old core)                                                    against edges
1 ms oscillator-only transient, fast and slow   2 of 2 to the ended at 269 us and 554 us
(old core)                                      point reached (about 200 and 180 cycles)
quick conversion at tt, 2 ns and 20 ns caps     2 of 2        134/134 both; 12.6 and 8.0 CPU
(24 um core)                                                  minutes
supply-ramp deck to 0.95 ms, tt                 2 of 4        stops at 0.9 ms explained above
trim deck, slow corner at -40 C (24 um core)    0 of 1        stopped at 10.7 us, 'trouble
                                                              with node enable'
quick conversion at fast, 20 ns cap             0 of 1        stopped at 17.14 us, 35 ns
(sign-off run, 16 um core)                                    after a rising edge of osc
the same deck: gear 2 ns / trap 20 ns /         1 of 2        2 ns: 192/192 in 13.7 min;
trap 2 ns / gear 20 ns with reltol 5e-5         finished      reltol 5e-5 stopped at 225 us;
                                                              the two trap runs were ended
                                                              unfinished after 25 min
quick conversion, 2 ns cap, tt, slow, fast      3 of 3        130/130, 84/84, 192/192
(sign-off run)
supply-ramp deck, 20 ns cap, tt, slow, fast     2 of 3        slow stopped at 1.035 ms, just
(sign-off run)                                                after a reset pulse
supply-ramp deck, 2 ns cap, tt, slow, fast      see notes     tt stopped at 1.001 ms
(signoff sim)
fast-mode conversion at tt, 20 ns cap           0 of 1        stopped at 1.366 ms
(sign-off run)
fast-mode conversion at tt, 2 ns cap            0 of 1        stopped at 37.4 us, before its
(signoff sim)                                                 window; the quick deck is the
                                                              same deck up to there
=============================================== ============= ==============================

So the trigger is rarer but not gone. The quick deck and the fast-mode
deck differ only in the mode pins and the stop time until the window
opens, and one went through while the other stopped at 37.4 us, so the
odds move with round-off. The rows ``conversion_fast`` and ``r8_supply_ramp`` stand in
``signoff/pending`` with a 'tool:' reason, and the stand-in runs below take
their place outside the sign-off.

On the extracted cells
^^^^^^^^^^^^^^^^^^^^^^

With all four cells drawn and extracted (CI run of 27e0b63) every deck of the sign-off went to its end: the quick conversion at tt, slow and fast (131 / 131, 84 / 84 and 193 / 193), the supply ramp at every corner and the fast-mode conversion at tt (1052 / 1052). The quick and fast-mode decks ran with a 10 ns step cap, for the CI's CPU time. At 2 ns the fast-mode conversion on the extracted cells before the osc_ramp mend was still running after 69 CPU-minutes when the run was ended, and at 10 ns it went through in 55.6 CPU-minutes (``signoff sim`` on those netlists) and in 59.5 in the CI run. The quick deck at fast took 10.2 CPU-minutes at 10 ns against 15.0 at 2 ns, with the same code. The rows ``conversion_fast`` and ``conversion_quick`` left ``signoff/pending``. Nothing in ngspice changed, and a later change of a netlist can bring a stop back, so ``make limited`` stays.

Two operating points failed on the extracted cells. Magic's netlists of the resistor chains put the serpentine's nodes in an order in which the first Newton pass met a singular matrix. In the model bench's agreement run with the ramp capacitor at twice its size (the planted fault) at slow, gmin and source stepping failed and the transient fallback stopped, and in the trip bench at slow the operating point of the two copies settled V_R 5 % high. Both decks now get 1 TOhm from every node to ground (``rshunt``), which loads no node by more than a few pA: the model bench only when the first agreement run falls back, and the trip bench always. The same agreement deck then converged at once.

Stand-in runs with Newton limiting
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make limited`` runs the decks that stop inside the sign-off (now the
fast-mode conversion at tt, the quick conversion at tt and fast and the
supply ramp at fast) outside
``signoff`` and with a Newton-limiting wrapper around the kit's PSP103.
``benches/limited.py`` sets each deck up as the sign-off does (the corner's
kit libraries, supply and temperature from the limits file, the options and
cells of ``signoff/wiltherm.toml``, the deck with its includes typed in),
runs ngspice on one thread and then the bench's own post-processing.

The wrapper (``tools/psp103_limit.c``) loads the kit's ``psp103.osdi``,
exports a copy of its descriptors and replaces three entry points: the
evaluation and the two right-hand-side loads. While a node voltage of an
instance lies more than 5 V from the instance's bulk, or is not a number,
those calls see the node clamped to bulk plus or minus 5 V, so the model is
evaluated and linearised at the clamped point, as SPICE's own device
limiting does; the evaluation then reports the iterate as limited, and
ngspice counts it as not converged. An iterate in range passes untouched,
so every accepted time point is the kit model's own, and a solution beyond
the clamp is never accepted. ``tests/test_limited.py`` checks both: a kit
inverter transient is the same to the last digit with and without the
wrapper, and a drain held at 8 V, which the kit model accepts, does not
converge with it.

The first wrapper clamped at 2.5 V and then at 5 V, and both stopped the
quick deck at tt at 7.50 us: the leaker stack's inner node had a real (in
the model) excursion to -13.8 V there, which the clamp could not accept. The
circuit was mended (core, Design failures met, 'Leaker stack'), and the
limit stayed at 5 V, about four times the highest supply.

The same decks in the CI run of c6a84f6 (extracted core, rest as schematic), and their stand-in runs on the same netlists (``make limited``, outside the sign-off, with the wrapper, run beside the CI run, so the times are upper bounds):

=============================== ======================== =================================== ==================
Deck and corner                 CI run of c6a84f6        make limited, outside the sign-off  clamped iterates
=============================== ======================== =================================== ==================
fast-mode conversion, tt, 2 ns  stopped at 675.1 us      code 1043, 1043 edges (55.8 min)    22476 of 6.84e8
quick conversion, tt, 2 ns      stopped at 96.04 us      code 130, 130 edges (8.4 min)       2922 of 1.10e8
supply ramp, fast, 20 ns        stopped at 1.0937 ms     code 192, 192 edges; 0.13 LSB from  3551 of 1.33e8
                                                         the settled frequency (9.9 min)
quick conversion, slow and fast 84 and 192, = edges      not needed
supply ramp, tt and slow        130 and 84, = edges;     not needed
                                0.39 and 0.75 LSB
=============================== ======================== =================================== ==================

With the 6 um pair units (CI run of fb10b46, extracted core, rest as schematic) the stops moved again, and the stand-in runs were repeated on those netlists (``make limited``, outside the sign-off, with the wrapper, run beside other simulations, so the times are upper bounds):

=============================== ======================== =================================== ==================
Deck and corner                 CI run of fb10b46        make limited, outside the sign-off  clamped iterates
=============================== ======================== =================================== ==================
fast-mode conversion, tt, 2 ns  stopped at 1.7768 ms     code 1057, 1057 edges (102.5 min)   23665 of 6.88e8
quick conversion, tt, 2 ns      stopped at 232.93 us     code 133, 133 edges (16.1 min)      3562 of 1.11e8
quick conversion, fast, 2 ns    stopped at 242.34 us     code 196, 196 edges (16.2 min)      3276 of 1.29e8
supply ramp, fast, 20 ns        stopped at 856.26 us     code 195, 195 edges; 0.38 LSB from  3620 of 1.34e8
                                                         the settled frequency (18.6 min)
quick conversion, slow          84, = edges              not needed
supply ramp, tt and slow        133 and 84, = edges;     not needed
                                0.85 and 0.22 LSB
=============================== ======================== =================================== ==================

The controller then changed (a5615a2): the window opens only after the oscillator domain has seen the last one close (Controller and digital interface, Logic bench). ``make limited`` on a clean clone of a5615a2, run beside other simulations, read the same codes and clamped the same number of evaluations in each deck (23665, 3562, 3276 and 3620), so the analog runs did not change. It took 53.2 minutes for the fast-mode conversion, 9.6 and 11.1 for the quick conversion at tt and fast and 11.4 for the supply ramp.

On the schematic core (CI run of b51d961) the stops were elsewhere: the fast-mode conversion at 578.1 us, the quick conversion at fast at 298.8 us and the supply ramp at tt at 1.184 ms. The stand-in runs of those decks on the schematic netlists read code 1043 against 1043 edges (69.9 min, 18684 of 6.95e8 iterates clamped), 192 against 192 (16.0 min, 2791 of 1.31e8) and 130 against 130 with 0.43 LSB from the settled frequency (15.0 min, 2394 of 1.22e8).

With the threshold reference inside wiltherm_analog the stops moved again. In the CI run of e338862 (the reference's stacked pull-down) the oscillator benches met them too: the linearity bench and the supply bench at tt stopped at 3.79 and 10.13 us, and both tied decks at slow at 12.65 us, where every one had gone through before. A single pull-down device, without the stack's floating node, and a 1 ns cap for the tied decks carried all of them through (``signoff sim`` on the working tree, then the CI run of dc08920). The whole-circuit decks of dc08920, with their stand-ins on the same netlists:

=============================== ========================== =================================== ==================
Deck and corner                 CI run of dc08920          make limited, outside the sign-off  clamped iterates
=============================== ========================== =================================== ==================
fast-mode conversion, tt, 2 ns  stopped at 33.38 us        code 1057, 1057 edges (78.5 min)    21500 of 7.20e8
quick conversion, fast, 2 ns    stopped at 164.57 us       code 196, 196 edges (15.7 min)      3663 of 1.34e8
quick conversion, tt and slow   132 and 84, = edges        not needed
supply ramp, every corner       132, 84 and 195, = edges;   not needed
                                0.13, 0.22 and 0.32 LSB
=============================== ========================== =================================== ==================

The supply-ramp deck now goes through at every corner inside the sign-off, so its row left the pending list. ``make demo`` (the quick deck at tt with the wrapper) read 132 against 132 edges on the same netlists.

Every figure in the third column comes from outside the sign-off, with the wrapper. The wrapper
clamped one evaluation in 30,000 to 51,000. A trace of the quick deck at tt with the stack leaker
(``WILTHERM_LIMIT_OBSERVE``, which reports the iterates beyond 5 V and clamps none) found them
in osc_ramp's reset latch, Schmitt trigger and switch drivers and in the ``osc`` buffer, about
once an oscillator period, and in the leaker stack. The
same decks on the netlists with the faster comparator that was dropped (supply ramp at slow,
quick conversion at tt and fast) also went through with the wrapper and read codes equal to
their edges.

Options still decide whether some of these runs go through, so the whole-circuit decks carry
their own step cap: 2 ns for the quick deck, which went through at every corner with it until
the leaker changed and now stops at fast, 20 ns for the supply-ramp deck, which goes through at
two corners of three with it (which two moves with the circuit), and 2 ns for the fast-mode
conversion, which stopped with either cap.

The sign-off run of the present circuit is given in the README, and each of
its transients is counted there.

Integration order
^^^^^^^^^^^^^^^^^

Up to commit 4d7f2f4 every transistor bench integrated with backward Euler (gear, maxord=1) and trtol=1, and only the whole-circuit decks with the second-order rule. The model's 27 runs and the osc bench's three come before the fast-mode conversion, CI's longest run, in the order of the rows, so their cost set when it started, and the model's nominal runs are what the ramp-capacitor fault reruns after the rows. Now the configuration gives the second-order gear rule to every deck (``signoff/spice.toml``, which the sensor's and the core's configurations, the crossings, the reference grid and the stand-in runner all read). Backward Euler proved the less accurate rule as well as the slower.

The model's oscillator run at tt, 85 C and 1.32 V (scratch copies of ``benches/model_osc.spice`` with the core's currents of the model bench, seven ngspice side by side), period and CPU time:

============================ ======================= ======================= =======================
Rule                         2 ns cap                0.5 ns cap              0.2 ns cap
============================ ======================= ======================= =======================
gear, second order           1588.814 ns, 6.3 s      1588.821 ns, 10.7 s     1588.823 ns, 27.0 s
backward Euler, trtol=1      1588.624 ns, 13.6 s     1588.671 ns, 17.5 s     not run
============================ ======================= ======================= =======================

With a 10 ns cap the second-order rule read 1588.750 ns in 3.8 s and backward Euler 1588.632 ns in 15.8 s. At -40 C and 1.08 V the second-order rule read 2423.158 ns in 8.1 s and backward Euler 2422.859 ns in 18.6 s. So backward Euler with the benches' 2 ns cap puts the period some 125 ppm short, about alike at both ends of the range, where the second-order rule is within 6 ppm of its value with a ten times finer cap. The benches keep their 2 ns cap.

Every bench that CI runs was run at the three corners with ``signoff sim`` under both rules: backward Euler on a worktree of commit 4d7f2f4 and the second-order rule on the working tree, the two side by side on 8 cores (the osc and model benches one rule after the other). Every one of these runs went through under both rules, the model's 27 runs with their 162 oscillator transients among them, none of which needed its longer retry.

=================================== ============================= ============================= ==========
Figure (tt / slow / fast)           backward Euler                second order                  Limit
=================================== ============================= ============================= ==========
linearity.residual_c                0.2169 / 0.2270 / 0.2296      0.2168 / 0.2276 / 0.2286      0.6 C
linearity.toff_fixed_share_27       -1.067 / -0.717 / -1.323      -1.059 / -0.706 / -1.323      ±2 %
linearity.ramp_left_mv_85, slow     0.0052                        0.0046                        0.1 mV
sensitivity.freq_pct_per_v          0.981 / 1.337 / 0.802         0.988 / 1.344 / 0.808         1 %/V
osc.freq_khz                        528.60 / 432.31 / 659.10      528.53 / 432.25 / 659.01      330 kHz
supply.active_ua, tt                2.6940                        2.6936                        4 uA
supply.powerdown_na, fast           25.312                        25.312                        50 nA
startup.settle_us                   12.82 / 14.14 / 12.53         12.63 / 13.97 / 12.32         40 us
brownout.recover_us                 5.378 / 5.483 / 5.106         5.312 / 5.438 / 5.034         40 us
brownout.dead_us                    27.61 / 35.52 / 17.64         27.42 / 35.32 / 17.44         40 us
comparator delay (ns)               51.72 / 54.48 / 46.96         51.98 / 54.78 / 47.16
model.trim2_error_c, worst sample   0.931 (slow)                  0.937 (slow)                  2.0 C
model.fast_lsb_c                    0.2925 / 0.3533 / 0.2432      0.2926 / 0.3533 / 0.2432      0.5 C
model.freq_error_pct                0.0340 / 0.0007 / 0.0073      0.0348 / 0.0023 / 0.0080      2 %
model.freq_pct_per_v                0.985 / 1.341 / 0.805         0.994 / 1.350 / 0.812
=================================== ============================= ============================= ==========

The loop bench (operating point and AC) read the same under both rules. CPU time, the user time of ``signoff sim`` over the three corners (the model with 8 samples a corner), in minutes, backward Euler first: linearity 38.7 and 11.0, sensitivity 32.5 and 9.8, supply 17.0 and 6.2, osc 9.4 and 2.8, model 37.6 and 13.1, startup 2.0 and 0.8, brownout 1.2 and 0.2, comparator 1.5 and 1.5. These runs shared the machine with each other. The planted dead-core fault, applied with patch to a worktree and run with the brownout bench under the second-order rule, read 163 us at tt against the row's 40 us, so it is still caught.

The reference grid at fast (``make reference``, 26 points) under the second-order rule with the bench's 2 ns cap stopped at -25 C with 'timestep too small' at 10.99 us ('trouble with node enable'), a point that backward Euler had carried through in the reference run of the 6 um core (commit 9e55a95 netlists). Backward Euler has stopped that way too, on the trim deck at slow and -40 C with the 24 um core (table above), so the odds of such a stop move with the rule and the round-off, and neither rule is free of them. With a 1 ns cap the same part of the grid went through, so ``make reference`` now runs with 1 ns. All 26 points went through and read a residual of 0.2298 C, against 0.2286 C from the bench's seven points with its 2 ns cap (the second-order column above), so grid and cap together move the figure by 0.0012 C, against the 0.37 C between it and the limit. The three parts took 17.9 CPU-minutes side by side.

The second-order rule was first kept to the model's decks and the osc bench alone (commit a77ed1a). CI then took 68 minutes 39 seconds and 250 CPU-minutes (CI runs below), over the 200 CPU-minutes allowed, on a machine that ran the same decks about 1.4 times slower than in the earlier runs: the quick deck at slow, run alone with ``signoff sim``, took 8.4 CPU-minutes against 5.9 in the CI run of 3ee6120, and the fast-mode conversion 58.7 CPU-minutes against 39.5 in the run of c1b480c, stopping at the same 1.7768 ms. That run's linearity, sensitivity and supply benches took 98.6 CPU-minutes under backward Euler, so the rule went to every deck.

CI time
^^^^^^^

The runs of 858da96 and 885139b (CI runs below) came on a machine that ran the osc bench about 1.9 times slower than the machine of the run of c162d92. CI took 109 to 110 minutes and 460 to 485 CPU-minutes there, and the fast-mode conversion, one ngspice run, had not finished at its 100-minute time-out, so ``conversion_fast`` gave no value. The whole-circuit decks spend their time in the kit's PSP103. In 30 us of the fast-mode deck at tt (a scratch copy outside signoff with the kit's model, extracted cells of 413ba73) ngspice made 58,305 Newton passes over 13,091 accepted and 5,073 rejected time points, and of its 88 s of CPU time 63.5 s went to loading the matrix and 17.1 s to factoring it. We changed what moves the figures by much less than their margins:

- The whole-circuit decks solve with KLU, which factored the matrices of the same 30 us in 4.7 to 5.6 s in the scratch variants, and integrate with the trapezoidal rule, which took 46,252 passes over 10,407 accepted time points. With both, the fast-mode conversion at tt went to its end in 72.4 CPU-minutes (code 1052 against 1052 edges, ``signoff sim`` on this machine). With KLU and the gear rule the same run took 91.6 CPU-minutes to the same code. With both, the quick deck and the supply-ramp deck went to their ends at every corner (quick codes 131, 84 and 193 against as many edges, supply ramp 0.516, 0.119 and 0.212 LSB at tt, slow and fast), in 95.4 CPU-minutes for the six runs side by side, against 109.1 with KLU and the gear rule.
- The oscillator benches (osc, linearity, sensitivity, their tied copies, trip and supply) cap their steps at 10 ns instead of 2 ns. On the linearity bench at tt (scratch copy, extracted cells) this moved the frequency by 2 ppm at -40 C and 44 ppm at 85 C and the residual from 0.1611 to 0.1629 C, and it took 325 s of CPU time against 460 s. The CI run of this change is compared with the 2 ns figures of the run of c162d92 in the README.

Tried and dropped:

- reltol=1e-3 in the whole-circuit decks, with KLU. It stopped the quick deck at 92.4, 116.4 and 91.2 us (tt, slow and fast), the fast-mode conversion at 216.1 us and the supply ramp at tt at 1.0333 ms, each with 'timestep too small'. In a scratch copy of the fast-mode deck it had cut the CPU time of its first 100 us by 39 %.
- KLU in every bench. At slow and -40 C the operating point of the linearity and sensitivity benches came out with V_R at 78.65 mV against 74.79 mV settled, and each bench's own check voided its run. Sparse finds the settled point, so the other benches keep it. The whole-circuit decks start from a supply ramp and need no operating point of the core.
- A 20 ns cap on the fast-mode deck saved 5 %, and with reltol=1e-3 and abstol=1e-12 it stopped at 11.1 us.

Not run
~~~~~~~

- No run with the extracted core.
- The leakage and cell power-down figures above come from scratch
  transients, not from a committed bench.
- The 1 ms oscillator-only transients were ended before 1 ms.

Schematics
----------

The three leaf cells are drawn xschem sheets with wires, placed with throwaway scripts that are not kept. Ports, supplies and the enables use labels, and each internal net has one name tag so that benches can probe it by name. Before the sheets replaced the typed-out label sheets, each drawing was netlisted and compared with the netlist of the last typed-out sheet of the same circuit:

.. code-block:: sh

   diff <(grep -v '^\*' typed/CELL.spice | sort) <(grep -v '^\*' build/netlist/CELL.spice | sort)

The comparison was empty for ptat_core, comparator and osc_ramp. Against the netlists of the first circuit (the same command on the netlists of the sheets before this change), the differences are the changes described above and nothing else:

============ ======= ===== ===================================================================
Cell         Removed Added What changed
============ ======= ===== ===================================================================
ptat_core    30      90    45 wire estimates; mirror units 16 um / 16 um with wells on vsw;
                           iramp cascodes MCR1, MCR2 with their bias MPC and MB1 to MB4;
                           MC2T, MC3T; MPU 2 um long; MST stacked with MST2; sense pull-down
                           MS1 to MS8 on sbias from MLK1 to MLK4 and MLD; R segments 122.3 um
                           and 8.0 um
comparator   1       12    wire estimates (C1 of 2 fF on out became a 10 fF estimate)
osc_ramp     8       30    18 wire estimates (C5 on iramp enlarged); C8 and M31 removed;
                           Schmitt trigger M29, M30, M33 to M36; delayed clear M37, M38 and
                           C28 driving M25; done on M9 next to q, enb on M7 at the top
============ ======= ===== ===================================================================

The same command against the netlists of commit a85e040 shows the one change of commit b51d961 in ptat_core: MLK2, MLK3, MLK4 and their wire estimates CW36 to CW38 removed, and MLK1 from sb1 to sbias at 160 um long instead of 40 um (core, Design failures met, 'Leaker stack'). comparator and osc_ramp compare empty.

When the core was drawn its 46 estimated wire loads (CW1 to CW49) came off its sheet, together with the wires and labels that served them alone. The same command against the netlist of commit 4c32942 shows those 46 capacitors removed and nothing else. The extracted netlist carries the wiring capacitance instead (Layout of the PTAT core).

Mismatch
--------

Fixed-seed mismatch samples of the blocks, run outside CI with ``signoff sim --samples`` (``make mismatch`` runs the same set), one ngspice thread at a time: 30 samples at tt and 8 at slow and fast, with the nominal run beside them. Schematic netlists, 16 um mirror units; the table below is of the core (loop bench, with the four-device leaker that commit b51d961 replaced, which is outside the loop) and the comparator.

=================================== ============== ============== ==============
Figure (sigma, and range)           tt (30)        slow (8)       fast (8)
=================================== ============== ============== ==============
V_R at 1.08 V (loop), mV            0.95 (1.03 %)  0.55 (0.74 %)  0.56 (0.52 %)
iramp / 2 at the corner (loop), nA  2.93 (1.18 %)  1.68 (0.96 %)  2.12 (0.64 %)
iramp / 2 at -40 C                  1.43 %         0.94 %         0.91 %
iramp / 2 at 85 C                   1.01 %         0.67 %         0.63 %
comparator offset, mV               5.86           5.38           5.04
                                    (-13.6..7.2)   (-7.7..7.6)    (-7.8..6.7)
comparator delay on the ramp, ns    22.1           20.4           19.5
=================================== ============== ============== ==============

The delay's spread is the offset seen through the ramp's slope (5.9 mV at 0.25 V/us is 23 ns), not a spread of the comparator's speed.

What a two-point trim leaves: for each tt sample we took the core current at -40, 27 and 85 C, drew the chord through -40 and 85 C, and read 27 C from it. The reading's spread is 0.030 C (sigma; range 27.11 to 27.23 C, whose mean offset of 0.17 C is the nominal curvature, not mismatch), against the 0.3 C that the plan books for mismatch. The core's mismatch is almost a pure gain error, which the trim removes.

The oscillator's own frequency over samples (``trim`` bench: the analog blocks, three periods from 28 us at -40, 27 and 85 C), on the schematic netlists of the present circuit (the old comparator, the one-device leaker): 34 samples at tt, 22 of the fixed-seed draw that ``make mismatch`` runs and 12 of a second draw (``--seed 2``, seeds from 20001) run beside it to finish sooner, 8 at slow and 8 at fast. The runs of the first draw past sample 22 were stopped unfinished at the end of the session. Sigma with n - 1.

=================================== ============== ============== ==============
Figure (sigma, and range)           tt (34)        slow (8)       fast (8)
=================================== ============== ============== ==============
frequency at -40 C, kHz             7.55 (1.86 %)  4.58 (1.39 %)  7.45 (1.47 %)
                                    (384.1..418.0) (319.0..333.7) (488.3..512.1)
frequency at 27 C, kHz              8.96 (1.73 %)  5.22 (1.23 %)  8.37 (1.30 %)
                                    (492.9..534.0) (411.6..428.7) (625.8..653.1)
frequency at 85 C, kHz              10.16 (1.65 %) 5.79 (1.15 %)  9.28 (1.22 %)
                                    (587.2..633.8) (492.1..511.3) (741.8..772.4)
27 C read from the -40/85 C chord   0.046 C        0.032 C        0.071 C
                                    (26.94..27.17) (26.79..26.89) (27.61..27.79)
=================================== ============== ============== ==============

What a two-point trim leaves of it: for each sample we drew the chord through its -40 and 85 C frequencies and read 27 C from it. The reading's spread is the last row, 0.03 to 0.07 C (sigma), against the 0.3 C that the plan books for mismatch; its mean (27.07, 26.84 and 27.72 C at tt, slow and fast) is the nominal curvature, not mismatch. The frequency's spread (1.2 to 1.9 %) is almost a pure gain error, which the trim removes. The comparator's offset (1.7 % of the threshold, sigma) is part of that gain error; its drift with temperature is inside these samples, since each sample keeps its devices at all three temperatures. The slow and fast columns rest on 8 samples each.

The same comparator bench on the faster comparator that was tried and dropped (supply sensitivity, oscillator notes) gave an offset sigma of 5.88, 5.42 and 5.02 mV at tt, slow and fast (30, 8 and 8 samples), the same as the kept one within the sampling.

Not run: ibias over samples, and the core's samples again after the leaker change (the leaker is outside the loop).

Crossings
---------

``benches/crossings.toml`` holds four corners that cross the specification's ranges, and ``make crossings`` runs startup, loop, brownout, osc and supply there: slow_cold (ss, 1.08 V, -40 C, wcs passives, the sign-off run's slow corner), fast_hot_low (ff, 1.08 V, 85 C, bcs), ss_passives_bcs (ss, 1.08 V, 85 C, bcs) and ff_passives_wcs (ff, 1.32 V, 85 C, wcs). Schematic, ``signoff sim`` of the 16 um circuit with the four-device leaker that commit b51d961 replaced; they were not run again, and of these figures the leaker can move only ``dead_us`` and ``recover_us``.

=================== =========== ============ =============== ===============
Figure              slow_cold   fast_hot_low ss_passives_bcs ff_passives_wcs
=================== =========== ============ =============== ===============
settle_us           13.79       12.31        14.94           13.52
vds2_ut             20.1        8.24         14.0            6.62
loop gain_db        -11.47      -10.34       -10.85          -10.45
V_R %/V (loop)      0.74        0.37         0.99            0.34
recover_us          6.01        4.72         6.02            5.14
dead_us             16.9        13.0         17.9            14.3
=================== =========== ============ =============== ===============

The core works at every crossing and meets its rows there. M2's V_DS is smallest with fast transistors and slow passives (6.6 U_T against 5). V_R's supply sensitivity is largest with slow transistors and fast passives (0.99 %/V), which adds to the miss of the oscillator's own sensitivity row at the slow end.

The oscillator and the supply bench at the same crossings (same runs):

=========================== =========== ============ =============== ===============
Figure                      slow_cold   fast_hot_low ss_passives_bcs ff_passives_wcs
=========================== =========== ============ =============== ===============
freq_khz at -40 / 27 / 85 C 333 / 427   510 / 649    524 / 667       324 / 415
                            / 509       / 767        / 792           / 491
toff_fixed_share_27 (%)     -0.71       -1.30        -0.35           -1.41
ramp_left_mv at 85 C        0.0065      0.0766       0.0251          0.0067
active_ua                   1.76        3.52         3.43            3.02
powerdown_na                0.06        20.3         0.56            25.4
=========================== =========== ============ =============== ===============

Every transient went through, and every figure meets the row that holds it at the specification's corners (330 kHz, +-2 %, 0.1 mV, 4 uA and 50 nA). The ramp left after reset is largest with fast transistors at 1.08 V and 85 C (0.077 mV against 0.1 mV), where the reset pulse is shortest; we keep that case as a known weak point rather than a row, since the row of the design review is set at ss. The lowest frequency, 324 kHz at -40 C, comes with fast transistors and slow passives, and 27 C stays at 415 kHz.

Threshold reference
-------------------

vth_ref makes the comparator's threshold on chip, so that the sensor needs nothing from the system but its supply and clock. The integrator ties vth to vref, or drives vth from the system as before. The specification's rows keep the bench threshold (0.35 V through 10 kOhm), and project rows judge the sensor with vth tied to vref against the same limits.

Design
~~~~~~

vref is the V_GS of an NMOS diode MN carrying iref plus iref across R_A:

- iref is I_0/2 from MPF, a half unit of the core's PMOS mirror on pb, so vth_ref has no start-up of its own and powers down with the core.
- R_A is 20 rppd segments of 1 um x 122.3 um and 4 rhigh segments of 0.5 um x 8 um, twice the core's resistor in the same mix. iref R_A is then V_R of the core (about 93 mV at tt, PTAT) and the resistor's TC cancels.
- MN (2.4 um / 30 um) runs in moderate inversion. Its V_GS falls with temperature, and its W/L of 0.08 sets the slope that the PTAT part leaves. V_DS is V_GS, 7.3 U_T or more at 85 C.
- RF, one rppd segment, carries no DC current and joins the top of the chain to vref, where C1 (2.5 pF cap_cmim) takes the comparator's charge at each trip.
- MPD, a narrow 0.13 um device, pulls vref to vssa when en is low. A local inverter makes en_b.

The frequency is I_RAMP / (C_node V_TH), so the value of vref is trimmed with the gain, and its shape is not. Over -40 to 85 C vref departs from its best-fit line by 0.03 to 0.09 % of itself, and its TC (-2 to +114 ppm/K) bends the line against the core's own bend at tt and fast.

=================== ====== ====================================================
Port                Dir    Function
=================== ====== ====================================================
vdda, vssa          supply analog supply
en                  in     high to run; low pulls vref to vssa
iref                in     I_0/2 from ptat_core, into the top of R_A
vref                out    about 0.35 V, to vth
=================== ====== ====================================================

Candidates
~~~~~~~~~~

Three kinds of CTAT part were run at the three corners, each as a DC sweep from -40 to 85 C at the corner's process and supply, on the schematic core of 954feac (scratch decks, not committed). The weak-inversion and HBT candidates each had a core of their own. The moderate-inversion devices were fed from one core through ideal current copies of its iref, and the resistor part was added to their V_GS afterwards, scaled so that vref is 0.35 V at tt. The residual column is the best-fit residual of I_RAMP / vref from the same sweeps, in C, as a first look at the sensor's line.

================================== ========================== =========================== ================== ===================
Candidate                          vref at 27 C (V)           TC (ppm/K)                  V_DS / U_T, 85 C   Residual (C)
                                   tt / slow / fast           tt / slow / fast            tt / slow / fast   worst corner
================================== ========================== =========================== ================== ===================
Weak inversion, 10 um / 2 um, 3 R  0.258 / 0.294 / 0.226      -1668 / -1546 / -1666       2.2 / 3.2 / 1.4
Weak inversion, 4 um / 2 um, 3 R   0.306 / 0.344 / 0.271      -1141 / -1040 / -1227       3.8 / 4.9 / 2.8
Moderate, 0.5 um / 10 um, 0.82 R   0.350 / 0.386 / 0.315      -153 / -195 / -93           9.8 / 10.9 / 8.7   0.46 (slow)
Moderate, 1.6 um / 20 um, 1.71 R   0.350 / 0.375 / 0.327      -78 / -124 / -21            8.2 / 8.9 / 7.5    0.55 (slow)
Moderate, 2.4 um / 30 um, 1.91 R   0.350 / 0.371 / 0.330      +12 / -41 / +74             7.9 / 8.5 / 7.3    0.35 (slow)
Moderate, 3.2 um / 40 um, 2.07 R   0.350 / 0.369 / 0.332      +80 / +24 / +145            7.6 / 8.2 / 7.1    0.51 (fast)
HBT diode and R_A, halved          0.586 / 0.633 / 0.520      -277 / -368 / +138
================================== ========================== =========================== ================== ===================

- The weak-inversion diode needs about five times the core's resistor to reach a flat vref, at about 0.41 V, and its V_DS at fast and 85 C is under 5 U_T.
- In moderate inversion the zero-TC point falls to about 0.37 V. A longer device spreads less over process: the slow corner sits 10 % above 0.35 V at 10 um and 6 % at 30 um.
- The HBT candidate (npn13G2 diode under R_A, with an rhigh divider to halve it) bent by 1.7 to 3.4 % of itself, and its sweep stopped at -35 C when run from the cold end, as the kit notes warn. A bandgap with a proper current-mode sum would need an amplifier, which this budget does not hold, so it was not taken further.

We took 2.4 um / 30 um with R_A at exactly twice the core's resistor, so that R_A is the core's own segments and the ratio is set by their count. vref then sits at 0.358 V at tt.

Results
~~~~~~~

In the CI run of dc08920 (extracted core, vth_ref and the oscillator as schematic) every row of the reference was met but the trip disturbance. vref at 27 C read 358.0, 378.2 and 338.8 mV at tt, slow and fast (354.3 to 360.7 mV over the 8 samples at tt), the CTAT diode's V_DS at 85 C 7.36 U_T or more, and vref was within 0.024 % of its settled value 40 us after ready. With vth tied to vref the residual read 0.112, 0.291 and 0.197 C, the supply sensitivity 0.39, 0.70 and 0.25 %/V, and the model's two-point trim error 0.25 to 0.78 C over its samples, with the fast and slow steps at 0.383 and 0.077 C at worst and the frequency at 27 C at 393 kHz or more. The datasheet (On-chip threshold) gives every figure by corner. The dead-core restart with the reference on iref took 38.9 us at slow.

Trip disturbance
~~~~~~~~~~~~~~~~

The trip bench runs two copies of wiltherm_analog: one with vth tied to vref, and one whose vth is held by an ideal source at its own vref's mean over whole periods of a first run. No comparator loads that second vref, so it is the settled value in operation, with the core's ripple but without a trip. The first bench held the copy at vref's operating point instead, and at slow that operating point was the oscillator's unstable balance (283 mV), so the mean is taken.

- The first runs read -0.26 % at tt. The top of R_A rose by 2 mV during each ramp in both copies, while V_R and pb stayed within 0.01 %. The cause was the drawn core's wiring: the iref and fr tracks ran beside the iramp track in the bias row's channel and the iref spine beside the iramp spine, about 14 fF in all. The ramp swings iramp by 0.35 V each period into vref's node of about 1 MOhm. MCF moved to the end of its row and the iref spine to the far side of the rails, and the coupling from iramp fell under 0.1 fF. The row read -0.105 %, and -0.074 % against the mean.
- C1 at 4.5 pF read -0.052, -0.041 and -0.066 % at tt, slow and fast, but vref then missed its settling row at slow (0.58 %).
- iref without its cascode read -0.055 % at slow with 3 pF.

What is left is the comparator's own kick through its input pair into vref during each trip, a charge of about 0.6 fC. A larger C1 takes it down only at the cost of vref's settling, because R_A sets the time constant, so the row stays pending with its best figure. A buffer or a cascoded input stage in the comparator would be the next step.

Design failures met
~~~~~~~~~~~~~~~~~~~

- Leaking pull-down. One 0.5 um / 0.13 um NMOS from vref to vssa leaked enough at ff and 85 C to bend vref down by 0.35 mV at the hot end (shape 0.105 %). Two stacked devices took the shape to 0.072 %, but left a floating node between them, and in the CI run of e338862 the linearity and supply benches at tt stopped with 'timestep too small' (at 3.79 and 10.13 us), where they had gone through before the reference, and so did both tied decks at slow (12.65 us). One device of 0.15 um / 0.13 um leaks a third as much (shape 0.088 % at fast), and with it those four runs went through (``signoff sim``, the tied decks with a 2 ns cap).
- Supply sensitivity. With a cascode on iref (MCF on pc) the frequency with vth tied to vref moved 1.003 %/V at slow and -40 C. Without it iref rises with the supply, vref follows, and the frequency moves 0.71 %/V there. The cascode is gone.
- Settling. Without the cascode, iref follows the core's start-up overshoot (V_R 33 % high 5 us after enable at slow), and vref overshot by 38 % and then fell with a time constant of 5 us at slow (3 pF). It missed its 0.05 % 40 us after ready (0.063 %). C1 at 2.5 pF settles to 0.024 %.
- Drift and stops in the tied decks. With C1 at 3 pF a period at slow still moved by 38 ppm after 14 us, because the kicks into vref build up with its time constant, so the tied decks first settled for 20 us. With 2.5 pF the drift at 14 us was 18 ppm at most, and they settle for 14 us like the decks they are made from. With the decks' 2 ns cap both stopped with 'timestep too small' at slow, 85 C and 1.08 V at 12.65 us on the schematic oscillator, so ``make vref-decks`` gave them a 1 ns cap (Simulation stops). With every cell extracted they run at the decks' own 2 ns again: on the extracted cells (commit 466b88a netlists, ``signoff sim`` at each corner) the 2 ns cap read a residual of 0.0545, 0.2367 and 0.3165 C against 0.0540, 0.2363 and 0.3164 C at 1 ns, and a supply sensitivity of 0.880, 1.274 and 0.626 %/V against 0.880, 1.275 and 0.626 %/V, at about half the CPU time (4.0 against 7.1 CPU-minutes for the linearity deck at tt).
- Restart. The half unit on pb took the dead-core restart at slow from 35.3 to 38.8 us (limit 40 us), close to the limit. A quarter unit would double R_A and vref's time constant.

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
WAKE        counts 50 cycles from synchronised ``ready``, then waits until the
            oscillator domain has seen the window low, at most 64 cycles more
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
0 and ``analog_en`` low. It comes when ``ready``, the oscillator domain's
sight of the window low after the wake, or the acknowledgement has not
arrived within its 64 cycles.

Oscillator domain
~~~~~~~~~~~~~~~~~

``window`` passes a three-flop chain clocked by ``osc``. The count is set to 1
on the first ``osc`` edge that sees the synchronised window high and
increments on each later one, so it holds the edges of the window within one.
It saturates at 65535. On the first edge that sees the window low again,
``ack_toggle`` flips, and the count stays still from then on.

When the window closes, the ``clk`` domain expects the inverse of the
acknowledgement it sees at that moment, and it copies ``count`` only when the
synchronised acknowledgement matches. ``rst_n`` clears the oscillator-domain
flops without an ``osc`` edge, so a held oscillator times out instead of
handing over an older count.

An oscillator that stops while the window is open (``enable`` falling inside
the window stops it with the core) leaves the oscillator domain with that
window still open and its count. The last flop of the window chain,
``window_sync[2]``, therefore passes two flops back into the ``clk`` domain
(``echo_s``), and the window opens only once ``echo_s`` is low. Without this,
an oscillator that stayed stopped through the next wake and started inside
the next window added its edges to the old count, and valid rose without a
timeout on a wrong code (see Logic bench). The toggle owed for the
old window is sent on the same ``osc`` edge that clears ``window_sync[2]``,
so it has reached the ``clk`` domain long before the new window closes.

Note that ``count`` crosses into the ``clk`` domain as a 16-bit bus without a
synchroniser. It is stable from the toggle until the next window opens, so the
timing flow treats ``clk`` and ``osc`` as asynchronous (see Controller flow).

The handover takes at most three ``osc`` periods plus three ``clk`` cycles.
At 336.9 kHz (slow corner, -40 C) it took 11 cycles in the logic bench,
against a budget of 20.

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

- ``vddd`` must sit at ``vdda``'s voltage: ``en`` drives PMOS switches on
  ``vdda``, and with ``vddd`` below ``vdda`` they conduct and the reading fails.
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

Logic bench
~~~~~~~~~~~

The controller is judged by the ``logic`` bench of ``signoff/wiltherm.toml``,
a command bench with no corners. ``benches/logic.py`` compiles
tb/wiltherm_ctrl_bench.sv and tb/wiltherm_ctrl_reset.sv, each with the RTL,
with ``iverilog -g2012``, runs them with ``vvp`` in the run folder and prints
the figures below. ``make logic`` runs the same outside signoff, in
build/logic.

=============== ============================================ ======================
Figure          Meaning                                      Row
=============== ============================================ ======================
cases, checks   cases run and checks made by the testbench
failures        checks that failed                           ``logic_bench``, 0
reset_samples   output samples taken by the reset test
unknown_outputs output bits seen X or Z in those samples     ``logic_reset``, 0
=============== ============================================ ======================

The script prints no figure and exits non-zero when a compile or a
simulation fails, when a bench ends without reaching ``$finish``, when a
summary line is missing, repeated or not a whole number, when the count of
failures differs from the FAIL lines printed, when no check or sample was
made, or when a run of the reset test never reaches ``valid``.
tests/test_logic.py covers each of these.

Until the model gives it, the testbench takes the sensor's timing from the
transistor runs of the CI run of 3ee6120 (extracted core, comparator and
osc_ramp as schematic), in one parameter block. We take the startup bench's
time from enable to 1% of I_0, 12.5 to 14.1 us, as the delay from
``analog_en`` to ``ready``, drawn anew for each conversion. The oscillator
runs from the core's start at the osc bench's frequencies at 27 C (432.3,
528.6 and 659.1 kHz) or at the linearity bench's at the ends of the range,
from 336.9 kHz (slow corner, -40 C) to 781.6 kHz (fast corner, 85 C). Each
half period has up to 2% of jitter, so the phase of ``osc`` is unrelated to
``clk``, and the oscillator stops when ``analog_en`` falls. Both draws come
from fixed seeds.

A conversion that should give a code is checked for:

- a code within one of the rising ``osc`` edges that the bench drove while
  ``window`` was high (65535 when there are more), with no timeout
- ``analog_en`` high within 4 cycles of ``enable``, and low when ``valid``
  rises
- one power-up and one window, opened 50 to 55 cycles after ``ready`` and
  exactly as long as the mode's window
- a handover within 20 cycles, and enable to valid within the
  specification's 2.1 ms (fast) and 10.1 ms (slow), or 400 us (quick)
- ``code``, ``valid`` and ``timeout`` held while ``enable`` stays high with
  no second conversion, then ``valid`` and ``timeout`` low within 4 cycles of
  ``enable`` falling, with ``code`` kept

A conversion that should time out is checked for ``timeout`` and ``valid``
with ``code`` 0 and ``analog_en`` low, 64 cycles after its cause. Every case
also checks that each output stayed known.

The cases below come from the bench run on a copy of commit 5be12db, which
made 351 checks with no failure. In the two cases where the oscillator comes
back, a first conversion stops it 100 us into its window and times out, and
the table gives the second. The five back-to-back conversions run at 413.3,
528.6, 629.1, 781.6 and 336.9 kHz in modes 10, 00, 10, 11 and 00, with
``enable`` low for 2.5 cycles between them.

=================================================== ===== ============== =========== ===== ======= ====================
Case                                                Mode  osc (kHz)      Code        Edges Timeout Enable to valid (us)
=================================================== ===== ============== =========== ===== ======= ====================
start from reset, enable high in a 1 ms supply ramp 00    528.6          1057        1057  0       2076.25 (from reset)
fast mode, tt, 27 C                                 00    528.6          1057        1057  0       2076.00
fast mode, slow corner, -40 C                       00    336.9          674         674   0       2078.00
slow mode, slow corner, -40 C                       01    336.9          3369        3369  0       10080.00
slow mode, fast corner, 85 C                        01    781.6          7817        7817  0       10074.00
quick mode, slow corner, 27 C                       10    432.3          108         108   0       325.00
mode 11, fast corner, 27 C                          11    659.1          165         165   0       325.00
mode changed to 01 after the start                  10    528.6          132         132   0       326.00
ready 40 us after analog_en                         10    528.6          132         132   0       352.00
ready 75 us after analog_en                         10    528.6          0           0     1       67.00
ready never comes                                   00    528.6          0           0     1       67.00
enable dropped in the window, raised again          00    629.1          1258        1258  0       2074.70
enable dropped before ready, raised again           10    528.6          132         132   0       323.00
good conversion before a stop                       10    528.6          132         132   0       326.00
oscillator held low                                 10    528.6          0           0     1       383.00
oscillator held high                                10    528.6          0           0     1       383.00
oscillator stops inside the window                  10    528.6          0           54    1       383.00
conversion after the stop                           10    528.6          133         133   0       326.00
oscillator back 20 us after the next wake           10    528.6          132         132   0       350.00
oscillator back 100 us after the next wake          10    528.6          0           0     1       133.00
five conversions back to back                       mixed 336.9 to 781.6 103 to 1057 equal 0       324.50 to 2079.50
count saturates at 65535                            01    10000          65535       99999 0       10071.50
=================================================== ===== ============== =========== ===== ======= ====================

The reset test asserts ``rst_n`` at a time unrelated to ``clk`` with every
combination of the other inputs: ``osc`` held low, held high or running at
528.6 kHz, ``ready`` low or high, ``enable`` low or high and ``mode`` 00 to
11, which makes 48 runs. Four more resets come inside a conversion: waiting
for ready, in the wake, in the window and in the handover. After each reset
the test releases ``rst_n``, raises ``enable`` if it was low and follows the
first conversion to ``valid``. The 19 output bits are sampled 1 ns after
``rst_n`` falls, on each ``clk`` edge and at each change of an output, and
every bit that is X or Z counts once in each sample. The run of commit
5be12db took 315,231 samples and saw no unknown bit.

The planted fault tests/faults/count_not_cleared_at_open.patch drops the
counter's clear when the window opens. On a copy of commit 5be12db with the
patch applied the bench read 18 failures, the first being code 2114 against
1057 edges in the second case, and none without it. Both benches together
took 2.2 CPU-seconds there, and ``signoff sim signoff/wiltherm.toml logic
--corner tt`` took 3.3 CPU-seconds with signoff's own work.

Results
~~~~~~~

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

Failures met
~~~~~~~~~~~~

- **A restarted oscillator added the old count.** On the RTL of commit
  3ee6120 the logic bench failed the case in which the oscillator stops
  100 us into a window, stays stopped through the next wake and comes back
  20 us after it. The second conversion read code 176 against 123 edges with
  no timeout. The oscillator domain had never seen the first window close,
  so it saw no opening either and went on counting from 53. The window now
  opens only once the oscillator domain has seen it low (see Oscillator
  domain). With the oscillator back 100 us after the wake, that RTL read
  code 133 against 80 edges, where the conversion now times out.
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


Controller flow
---------------

The controller goes through the stock OpenROAD-flow-scripts flow with the platform ihp-sg13g2. ``flow/run.sh`` runs it from synthesis to the final report and prints three figures, which the flow bench judges: ``violations``, ``setup_slack_ns`` and ``hold_slack_ns``. ``make flow`` runs the same script in build/flow, and the bench runs it in its own run folder. Every run starts from empty work folders, so no figure can come from an older run. The flow's inputs are in flow/: the design configuration, the SDC, the track and global-route settings, and a hook on the final report step.

Floorplan
~~~~~~~~~

============== ==========================================================
Item           Value
============== ==========================================================
Die            162.61 um x 162.61 um
Core           127.20 um x 124.74 um, 33 rows, 17.5 um margin for the ring
Cells          394 after synthesis, of which 72 are flops
Utilisation    41% after synthesis, 45% after repair (7111 um2)
Routing        Metal2 to Metal5, supplies on the platform's grid
============== ==========================================================

Constraints
~~~~~~~~~~~

``clk`` is timed at 1000 ns. ``osc`` reaches about 0.78 MHz at the fast corner and 85 C, and is timed at 500 ns (2 MHz) to leave margin for the spread of the analog blocks.

The two clocks are asynchronous. No path between them is timed against a clock edge. Each crossing has a bound of 50 ns on its wire instead (``set_max_delay -ignore_clock_latency`` both ways, with ``set_false_path -hold``), so that a long route can't eat the settling time of a synchroniser or the still time of ``count`` before it is copied into ``code``. ``rst_n`` has a false path to the ``osc`` flops, because each of them already holds its reset value when ``rst_n`` is released.

The inputs ``rst_n``, ``enable``, ``mode`` and ``ready`` arrive 0 to 200 ns after ``clk`` from an ``sg13g2_buf_4``, and the outputs must be valid 200 ns before the next edge into 10 fF.

Corners and figures
~~~~~~~~~~~~~~~~~~~

The flow repairs both corners at once (``CORNERS = slow fast``): the slow Liberty at 1.08 V and 125 C and the fast one at 1.32 V and -40 C. Hold is repaired with a margin of 0.1 ns. After extraction with the platform's OpenRCX rules, the hook sets ``set_timing_derate -early 0.95`` and ``-late 1.05`` on cell and net delays of clock and data paths, and writes the worst setup and hold slack of each corner. The script takes the worst of the two corners. ``violations`` is the count of the detailed router's DRC report plus the antenna nets that ``check_antennas`` finds on the final database.

From ``signoff sim signoff/wiltherm.toml flow`` on commit 25acba3:

================ ========== ========== ==============================================
Figure           slow       fast       Worst path
================ ========== ========== ==============================================
Setup slack (ns) 49.163     49.668     ``count[11]`` to ``code[11]``, the crossing bound
Hold slack (ns)  0.270      0.114      ``ready_sync[0]`` to ``ready_sync[1]``
================ ========== ========== ==============================================

The router ended with 0 violations after its fourth iteration, and no net broke the antenna rule, so ``violations`` is 0. The worst hold slack sits just above the 0.1 ns margin that the flow repaired to. Without the derate it is 0.128 ns at fast, read in a scratch OpenSTA session on the same database. Two runs of the commit, the bench and the one that ``make doc/wiltherm_ctrl.png`` made in build/flow, gave the same final database.

The bench took 1 minute 48 seconds and 2.1 CPU-minutes (user and system, ``signoff sim`` timed with ``/usr/bin/time``). The flow runs OpenROAD on two threads. Detailed routing takes 70 of the 97 CPU-seconds of the flow's steps and global routing 12.

.. image:: wiltherm_ctrl.png

The picture is ``make doc/wiltherm_ctrl.png``, drawn from that run of commit 25acba3 with the layers that doc/layout_png.py shows (the supply ring on the top metals is hidden).

Flow traps
~~~~~~~~~~

- The stock flow repairs one corner only. ``CORNERS`` with ``SLOW_LIB_FILES`` and ``FAST_LIB_FILES`` makes it repair both.
- Liberty's fanout limit of 8 binds the clock nets too, so the tree has ``CTS_CLUSTER_SIZE = 8`` and ``CTS_BUF_DISTANCE = 100``.
- The platform's tracks miss the cell grid. The flow makes its own tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and sets the global router's layer adjustment to 0.3. The platform's own tracks were not tried.
- Filling follows detailed routing in this flow, so ``FILL_CELLS`` lists the plain fillers alone and leaves the platform's decap cells out.
- The first run missed setup by 150.5 ns. ``rst_n`` counted its 200 ns input delay into the 50 ns crossing bound on its way to the ``osc`` flops. The false path above removed it.
- The final report's extraction writes a scratch file into the folder that the flow runs in, so the script runs the flow's make from the work folder and never from the project or the flow's install.
- ``SKIP_CTS_REPAIR_TIMING`` with a ``POST_CTS_TCL`` hook is not used. The I/O delays count from the clock edge at the port, not from the tree's mean arrival, so the stock repair after the clock tree serves.

Not run: the kit's KLayout DRC deck and LVS on the routed GDS, a gate-level simulation of the routed netlist and timing at the typical corner. signoff does not judge the routed block itself (the sensor's configuration is of kind models), only the three figures of the flow bench.

Model
-----

The model carries the sensor from block runs at one corner and one mismatch sample to the figures that no transistor run of CI reaches: the trims over the whole range of temperature and supply, the steps of the codes and the conversion times. ``model/wiltherm_model.py`` holds the equations and ``benches/model.py`` runs the blocks, as the command of the ``model`` bench. Every figure below comes from the model bench on the extracted core with the comparator and osc_ramp as schematic netlists, unless a line names another source.

Equations
~~~~~~~~~

.. code-block:: text

   f(T, VDD) = 1 / (C_node V_TH / I_RAMP(T, VDD) + t_off(VDD))
   n         = f(T, VDD) x window           window = 2000, 10000 or 250 cycles of the 1 MHz clk
   code      = floor(n) or floor(n) + 1     the window's phase against osc decides

- I_RAMP(T, VDD) comes from DC sweeps of the core at every degree from -40 to 85 C, at 1.08, 1.2 and 1.32 V. The model reads at these three supplies only.
- C_node V_TH and t_off are fitted at each supply from the oscillator's periods at two ramp currents, P_1 = C_node V_TH / I_1 + t_off and P_2 = C_node V_TH / I_2 + t_off.
- The step of a mode is 1 / (n(T + 1) - n(T)) in C per LSB over each degree of the range. The coarsest step is the largest over the range and the three supplies, printed with its temperature and supply.
- The two-point trim takes the slow-mode codes at -40 and 85 C at 1.2 V and reads ``T = -40 + 125 (code - c_m40) / (c_85 - c_m40)``. The one-point trim takes the code at 27 C and reads ``T + 273.15 = 300.15 code / c_27``.
- A trim error is the largest ``|T_read - T|`` at every degree of -40 to 85 C at each supply, with either code at the reading and at each trim point. Beside it the bench prints three parts: the chord (line, for the one-point trim) at 1.2 V without rounding, the supply part (how far 1.08 and 1.32 V read from 1.2 V without rounding) and the quantisation part (how far rounding moves a reading). The parts do not add up to the error, since their worst cases fall at different temperatures.
- The supply sensitivity is ``100 (f(1.32 V) - f(1.08 V)) / mean / 0.24 V`` at -40, 27 and 85 C, as in the sensitivity bench.
- The agreement is ``100 |f_model / f_transistor - 1|`` at the corner's own temperature and supply.

Conversion time
~~~~~~~~~~~~~~~

Enable to valid, worst case, with the cycles counted from ``rtl/wiltherm_ctrl.sv``:

=========================================================== ============================ ==========================
Step                                                        Time                         Where it comes from
=========================================================== ============================ ==========================
enable rises just after a clk edge                          1 cycle                      asynchronous input
``enable_sync[1]``, so ``enable_s``                         1 cycle                      two-flop synchroniser
IDLE raises ``analog_en``                                   1 cycle                      state machine
core from en to ready                                       t_ready                      model_ready transient
first clk edge after ready (``ready_sync[0]``)              floor(t_ready / 1 us) + 1    synchroniser
``ready_sync[1]``, then WAIT_READY moves to WAKE            2 cycles                     synchroniser, state
wake                                                        50 cycles                    WAKE
window                                                      2000 or 10000 cycles         WINDOW
``ack_toggle`` flips on the third osc edge after the close  3 periods at most            ``window_sync``
first clk edge after the toggle, ``ack_sync[1]``, valid     3 cycles                     synchroniser, HANDOVER
=========================================================== ============================ ==========================

The sum is 58 + N + floor(t_ready / 1 us) + 1 cycles plus three periods, where the period is the longest over the range at the corner's supply (at -40 C). The model fails the run if ready or the handover would reach the controller's 64-cycle timeout.

Block runs
~~~~~~~~~~

``benches/model.py`` copies each deck into the run's folder and runs it there on one ngspice thread with signoff's header and cells. Any ngspice error, a failed measure, an operating point that only the transient fallback found, a missing or garbled value or a core at zero current fails the run.

The CPU column is that of the CI run of a614128 (second-order rule, Integration order), read every 2 s from each ngspice process, so runs under 2 s are rounded.

=================== =============================================== ===================================================== =========== ===========
Deck                Holds                                           Analysis                                              Runs        CPU at tt
=================== =============================================== ===================================================== =========== ===========
model_core          ptat_core, the comparator as the ibias load     operating point and AC at 100 kHz, then a DC          all         3 s
                                                                    temperature sweep at 1 C steps, at each supply
model_osc           comparator and osc_ramp (relax_osc), currents   six transients: at each supply, -40 and 85 C at the   all         11 to 26 s,
                    from the bench                                  core's I_RAMP and ibias there, two edges after the                with the
                                                                    first (a third in the nominal run)                                third edge
                                                                                                                                      31 s
model_noise         ptat_core, comparator                           .noise of iramp and of the comparator's first stage   nominal     0.4 s
model_ready         ptat_core, comparator as the ibias load         transient, en rising on a settled supply              nominal     0.4 s
model_agreement     wiltherm_analog                                 transient, 10 us of settling and two periods          nominal     21 s
=================== =============================================== ===================================================== =========== ===========

- In the oscillator runs, ideal sources from the bench stand in for the core's iramp and ibias outputs at the core's own currents, with the core's output capacitance on iramp (32.4 fF at tt and 1.2 V, from the AC point of the core run). Its charge comes back into the ramp at each release. Without it the period at tt and 27 C read 0.04 % long against the whole oscillator (scratch runs).
- The two runs at each supply sit at -40 and 85 C, each at the core's currents there. The comparator's delay follows its bias current and the temperature, so it is neither a fixed time nor exactly proportional to 1/I_RAMP. Fitted at the two ends, the model is exact at both trim temperatures, and between them the tracking part of the delay goes into the charging term. The fitted t_off comes out within a few ns of zero (1.9 ns at tt and 1.2 V, -6 to +12 ns over samples), because the reset pulse is timed from I_RAMP and the comparator's bias tracks it.
- With bench currents the oscillator is steady from its first edge on: the second period differed from the first by less than 10 ppm in every nominal run, so the sampled runs measure one period and the nominal run checks a second. The shortest period runs first with a generous stop time, and each later one stops 0.3 periods after its last edge, scaled from the period of the point before. A point that still misses an edge runs once more with 2.5 times the stop time, and one that stops runs again with a finer step cap (Reruns below).
- The sweep converges at reltol 1e-7 and runs from 85 C down. With the bench options' 1e-4, I_RAMP at 85 C differed by 9e-5 between sweeps of 1 C and 0.25 C steps, which moved the chord error at fast by 0.023 C. The sweep starts at the hot end, and a run that needs the transient fallback runs again from -40 C up (Reruns below).
- The agreement run starts with the ramp released and the latch cleared, as the osc bench does, and measures two periods after 10 us. The period has then settled to about 5e-5 (from 1.9e-3 with a time constant of 2.8 us, linearity bench), and the two periods differed by 31 to 40 ppm at the three corners, well inside the row's 2 %.

The rows without samples (conversion times, steps and agreement) are judged on the run without a seed, so only that run holds the ready, agreement and noise decks and the third edge of each oscillator run. The sampled runs, which the trim rows read, print the trims, steps and supply sensitivity.

CPU time of the bench in the CI run of a614128 (second-order rule), read every 2 s from each ngspice process, beside the other runs of CI, in seconds of one core:

======================= ========== ========== ==========
                        tt         slow       fast
======================= ========== ========== ==========
nominal run (s)         56         63         73
each sampled run (s)    15 to 29   16 to 27   11 to 20
all 9 runs (min)        4.1        3.9        3.2
======================= ========== ========== ==========

The bench took 11.1 CPU-minutes of ngspice over the three corners of that run, against 22.5 under backward Euler in the run of c1b480c on a machine about 1.4 times faster (Integration order). The planted fault below reruns the three nominal runs with twice the periods. We checked the grid once, under backward Euler before the change of integration order: with 0.25 C steps in the core's sweep and in the reading, on the runs of the tt and fast corners, the two-point trim error stayed the same to 1e-6 C, the chord moved by less than 1e-4 C, the steps by less than 0.0005 C per LSB and the one-point trim error by 0.023 C at fast. That check swept from -40 C up, and the sweep from 85 C down gives the same currents within 2e-6.

Reruns
^^^^^^

A run that fails for one of two simulator causes is run again with other solver settings. The checks stay as they are, so a rerun that fails in the same way still voids the run.

- An oscillator or agreement transient that stops with 'timestep too small' stops again at the same time with the same options and stop time. It runs again with a 1 ns step cap and, if that stops too, with 0.5 ns. The 0.5 ns cap moves the period by 4 ppm against the 2 ns cap (Integration order).
- The core's temperature sweep can miss the 50 Newton iterations (itl2) of one point. ngspice then starts gmin and source stepping from the diverged iterate, and these end in the transient fallback. In one sample at tt a point at -39 C even passed as converged with I_RAMP 11 % high and the start-up stack node st1 at -73 mV, and the next point fell back. Such a deck runs again from -40 C up with itl2=1000, and then from 85 C down with itl2=1000. In the 86 runs of the three corners that converged both ways, the two sweeps gave the same currents within 6e-5.
- A swept current whose second difference over 1 C exceeds 5e-4 of its value also fails the sweep and takes the same reruns, so that a point like the one at -39 C cannot pass. Converged sweeps stayed below 6e-5 in those runs.

The core's nodesets were not changed. With every inner node of the core set near its value at 85 C, 8 of 13 decks that had fallen back still fell back, because the trouble lies inside the sweep and not at its first point.

We ran the model bench with 32 samples at tt, slow and fast (``signoff sim signoff/wiltherm.toml model --corner C --samples 32 -j 3 --schematic``), once on commit 954feac without the reruns and once on commit ea1359b with them. The core ran from its schematic netlist in both, since the layout has no iref yet and cannot be extracted. Samples that gave a value, and the runs that gave none before:

=========== ============== ================================================================== ===================
Corner      Before, after  No value before (cause)                                            trim2_error_c after
=========== ============== ================================================================== ===================
tt          24, 32         samples 1, 2, 8, 22, 25, 26, 27 and 31 (core fallback), nominal     0.543 to 0.710 C
                           (agreement run stopped at 1.96 us)
slow        31, 32         sample 7 (oscillator at 1.32 V and -40 C stopped at 3.16 us)       0.699 to 0.994 C
fast        25, 32         samples 2, 25, 26 and 30 and nominal (core fallback), samples 1     0.505 to 0.733 C
                           (1.08 V, -40 C, 1.98 us), 16 (1.32 V, 85 C, 2.61 us) and 22
                           (1.2 V, 85 C, 1.28 us) (oscillator stopped)
=========== ============== ================================================================== ===================

After, every sample and nominal run gave its value, and each of the 18 failed runs went through at its first rerun (a 1 ns cap or the sweep from -40 C up). The 81 runs that gave a value before gave the same values after. The three corners took 35 CPU-minutes before and 40 after.

With the reference in place (commit 1948b92, whose netlists the later commits keep, extracted core with iref, vth_ref on iref in the core's deck, ``signoff sim signoff/wiltherm.toml model --corner C --samples 32 -j 3``), every one of the 96 samples and the three nominal runs gave its value. Two oscillator runs stopped at the 2 ns cap and went through at 1 ns (slow samples 22 and 23); no core sweep needed a rerun. With all four cells extracted (netlists of c162d92, the same command beside the CI run of that commit), every one of the 96 samples and the three nominal runs gave its value again. The two-point trim error read 0.53 to 0.72 C at tt, 0.78 to 0.94 C at slow and 0.57 to 1.00 C at fast, and with vth tied to vref 0.26 to 0.39, 0.61 to 0.87 and 0.21 to 0.77 C.

=========== ======== ===================== ===================== ======================== ==================
Corner      Values   trim2_error_c         trim2_vref_error_c    freq_27_vref_khz         fast_lsb_vref_c
=========== ======== ===================== ===================== ======================== ==================
tt          32 of 32 0.529 to 0.733 C      0.212 to 0.402 C      503.0 to 537.9           0.302 (nominal)
slow        32 of 32 0.729 to 0.937 C      0.617 to 0.832 C      389.4 to 416.3           0.383 (nominal)
fast        32 of 32 0.466 to 0.821 C      0.446 to 0.718 C      662.9 to 708.9           0.242 (nominal)
=========== ======== ===================== ===================== ======================== ==================

The reference bench gave its value in every one of 32 samples at each corner too (``signoff sim signoff/wiltherm.toml vref --corner C --samples 32`` on the same netlists): vref at 27 C from 352.9 to 361.4 mV at tt, 373.2 to 381.6 mV at slow and 333.6 to 342.3 mV at fast, inside 297.5 to 402.5 mV.

Results
~~~~~~~

The model bench in the CI run of a614128 (second-order rule), at each corner with its 8 samples. Nominal run, and the range over the 8 samples where the row reads the samples:

=============================== ================ ================ ================ ==============
Figure                          tt               slow             fast             Limit
=============================== ================ ================ ================ ==============
trim2_error_c, samples          0.539 to 0.693   0.749 to 0.937   0.544 to 0.687   2.0 C
trim2_error_c, nominal          0.603            0.817            0.597
  chord part                    0.184            0.227            0.375
  supply part                   0.340            0.553            0.274
  quantisation part             0.104            0.119            0.091
trim1_error_c, samples          0.58 to 2.65     0.87 to 1.99     1.61 to 3.35     2.0 C, stretch
fast_lsb_c (at, C)              0.2926 (-39.5)   0.3533 (-39.5)   0.2432 (84.5)    0.5 C
slow_lsb_c                      0.0585           0.0707           0.0486           0.1 C
ready_us                        0.147            0.200            0.127
fast_time_ms                    2.0663           2.0679           2.0648           2.1 ms
slow_time_ms                    10.066           10.068           10.065           10.1 ms
C_node V_TH at 1.2 V (pC)       0.9518           1.0459           0.8575
t_off at 1.2 V (ns)             2.0              3.9              1.6
=============================== ================ ================ ================ ==============

Ready rises 0.13 to 0.20 us after en, long before the core settles (12.5 to 14.1 us to 1 %, startup bench), so the 50 wake cycles cover the settling. Both conversion times carry 2059 and 10059 cycles and three periods at -40 C. The coarsest step sits at the cold end at tt and slow, where I_RAMP rises least per degree, and at the hot end at fast, where the pair bends (core notes, Bend at the hot end). The supply part is the largest part of the trim error at tt and slow, and it is largest at slow, where the frequency moves most with the supply. At fast the chord part leads, from the bend at the hot end.

The one-point trim misses the specification's 2.0 C in some samples at tt and fast and at fast in the nominal run (2.62 C). Its line part, the distance of the count from a line through absolute zero, is 1.47, 0.77 and 2.35 C in the nominal runs and grows with mismatch. The row is a stretch row and gates nothing.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The agreement row compares the model with the whole oscillator and its core at the corner's temperature and supply, in the same run. The frequencies at the other ends of the range come from the same CI run of a614128 (linearity bench at -40 and 85 C, osc bench at 27 C, extracted core), all under the second-order rule.

=================================== ================ ================ ================
Frequency (kHz), model / transistor tt               slow             fast
=================================== ================ ================ ================
-40 C                               413.27 / 413.27  336.87 / 336.87  517.06 / 517.06
27 C                                528.69 / 528.53  432.39 / 432.25  659.32 / 659.01
85 C                                629.01 / 629.02  515.58 / 515.59  781.48 / 781.49
freq_error_pct at the corner        0.035            0.002            0.008
=================================== ================ ================ ================

At slow and fast the corner's temperature is a fit point, so the agreement there tests the bench currents and the output capacitance against the core. At tt, 27 C lies between the fit points, and the model reads 0.03 % high. The 27 C values of the osc bench are 0.03 to 0.05 % below the model at every corner, and the -40 and 85 C values of the linearity bench agree with the model within 0.003 %.

The model's own supply sensitivity beside the sensitivity bench's (both from the CI run of a614128, extracted core), worst of -40, 27 and 85 C, in %/V:

=================================== ========= ========= =========
Supply sensitivity (%/V)            tt        slow      fast
=================================== ========= ========= =========
model, nominal (-40 / 27 / 85 C)    0.994 /   1.350 /   0.812 /
                                    0.759 /   1.116 /   0.567 /
                                    0.640     1.027     0.444
model, worst of 8 samples           1.121     1.506     0.918
sensitivity bench, worst            0.99      1.34      0.81
=================================== ========= ========= =========

At slow the sensitivity bench read 1.344, 1.136 and 1.021 %/V at -40, 27 and 85 C, against the model's 1.350, 1.116 and 1.027. Fitting C_node V_TH and t_off at each supply (design review D2) carries the oscillator's own share of the supply term into the trim error.

Noise estimate
~~~~~~~~~~~~~~

ngspice has no periodic noise analysis, so the run without a seed estimates noise from ``.noise`` at the corner. The density of I_RAMP (iramp into 0.175 V) is averaged over a period or a window with a sinc² weight from 1 Hz up, so the flicker noise below 1 Hz, a drift between conversions, is left out. The comparator's first-stage output noise is referred to its input by the stage's DC gain over the whole band, and moves each trip by that voltage over the ramp's slope. Trips are taken as independent, so a period holds two and a count sees one at each end of its window. The comparator's noise is taken per trip, so its low-frequency part, which moves the threshold of every period in a window, is left out of the code noise. These are estimates and no row holds them.

=================================== ========= ========= =========
Estimate (rms)                      tt        slow      fast
=================================== ========= ========= =========
period jitter (ns)                  1.89      2.83      1.34
code noise, fast mode (LSB)         0.16      0.12      0.22
code noise, slow mode (LSB)         0.66      0.48      0.89
code noise, slow mode (C)           0.038     0.034     0.043
=================================== ========= ========= =========

I_RAMP's share of the code noise comes almost wholly from its flicker noise, which a longer window averages less well than white noise, so the slow mode has about four times the fast mode's LSB noise. The trim error above does not include it.

Planted fault
~~~~~~~~~~~~~

``tests/faults/ramp_capacitor_twice.patch`` enters the ramp capacitor C1 82 um wide instead of 41 um. On a patched copy of commit 733a0d0 (``make all``, then ``signoff sim`` of the model bench at the three corners without samples), the fast step read 0.566, 0.682 and 0.467 C per LSB at tt, slow and fast against 0.5 C, so ``fast_resolution`` fails at tt and slow. C_node V_TH rose from 0.952 to 1.841 pC at tt, the frequency at 27 C fell to 273.6 kHz, and the model still agreed with the transistors within 0.08 %. In the CI run of d87839e signoff's fault check applied the patch to a copy and read the same three steps, so the row failed and the fault counts as caught. In the CI run of a614128, with the second-order rule, it read 0.566, 0.683 and 0.467 C per LSB, C_node V_TH 1.841 pC and 273.6 kHz at tt, and agreement within 0.076 %; caught again.

Not run
~~~~~~~

- The model bench at the crossings of the specification's ranges, and readings between the three supplies.
- The noise of vref itself: the noise estimate takes the comparator's threshold as quiet, as it is from the bench.
- The noise estimate over samples, and noise inside the trim error.

CI runs
-------

Each run is ``.ci/run`` on a clean clone with an empty HOME, on 8 cores.

========== =============================================== ========== ===========
Commit     Netlists                                        Wall       CPU minutes
========== =============================================== ========== ===========
abb568f    schematic core                                  46 min 37  259
bb64000    extracted core, shorted dummies still in        44 min 47  239
c6a84f6    extracted core, 8 um pair units                 46 min 48  235
d93ea2f    same                                            45 min 13  239
9b578b0    same                                            46 min 33  249
fb10b46    extracted core, 6 um pair units, settled starts 91 min 51  292
3ee6120    same, osc bench checked by its post script      41 min 27  141
d87839e    same, with the model, logic and flow benches    53 min 15  189
c1b480c    same, make demo beside it for 8 minutes         53 min 54  185
a77ed1a    same, second-order rule for the model and osc   68 min 39  250
a614128    same, second-order rule for every bench         62 min 2   159
11bd0d0    same, options in one file, make demo beside it  66 min 3   166
e338862    threshold reference, stacked pull-down          35 min 24  185
dc08920    threshold reference, one pull-down, 1 ns tied   32 min 37  175
afbbf84    same netlists, pending list and docs            26 min 12  153
06ecaf5    same netlists, one reader of printed scalars    27 min 46  181
27e0b63    four cells extracted, 10 ns whole-circuit caps  67 min 57  233
c162d92    same, shunts in the trip and agreement runs     73 min 25  264
858da96    same netlists, slower machine from here on      110 min    485
885139b    same                                            109 min    460
26f4b2c    same, trapezoidal rule and KLU, 10 ns caps      83 min 53  319
========== =============================================== ========== ===========

The run of fb10b46 had other simulations beside it for its first hour. Its oscillator benches (osc, linearity and sensitivity) took 112 CPU-minutes and the whole-circuit decks (conversion, quick and supply_ramp) 146, of which the fast-mode conversion, which now runs to 1.7768 ms before ngspice stops it, took 70.

The run of 3ee6120 simulated the same netlists with nothing beside it until its last four minutes, and every deck stopped at the same time as in the run of fb10b46. It took less than half the CPU time: the oscillator benches 52 CPU-minutes, the whole-circuit decks 72 and the fast-mode conversion 37. The quick deck at slow, which goes to its end in both runs, took 13.5 and 5.9 CPU-minutes. So the CPU time of a run depends on what runs beside it on the machine (eight simulations of CI and the others shared the cores and their caches), and the figures of the run of fb10b46 are not a measure of the benches. The run of 9b578b0 had nothing beside it either, and its oscillator points each spent 30 of their 48 us on the start-up.

The run of d87839e added the model bench (25.5 CPU-minutes over its 27 runs), the flow (2.1), the logic bench and two planted faults (6.8). Every deck that stopped before stopped at the same time. Its wall time grew by 12 minutes, more than its CPU time explains on 8 cores: signoff starts the runs in the order of the rows, so the fast-mode conversion, the longest run at 37.5 CPU-minutes, started only after the 38 runs of the rows above it, about 9.5 minutes into the sensor's sign-off instead of about 2, and the faults then took 4.6 minutes after the rows.

The runs of a77ed1a and a614128 had nothing beside them, on a machine that ran the same decks about 1.4 times slower than the one of the runs before: the quick deck at slow, alone with ``signoff sim`` between the two runs, took 8.4 CPU-minutes against 5.9 in the run of 3ee6120, and every bench of the run of a77ed1a whose rule had not changed took 1.5 to 1.7 times its CPU time in the run of c1b480c. Every deck that stopped before stopped at the same time in both. In the run of a77ed1a, with the second-order rule in the model's decks and the osc bench alone, the fast-mode conversion started 6.8 minutes after CI started, took 58.7 CPU-minutes and ended at 65.9 minutes, and the faults took 2.7 minutes after it; the CPU time, 250 minutes, was over the 200 allowed. In the run of a614128, with the rule in every bench, the conversion started at 4.9 minutes, took 53.7 CPU-minutes (less beside it) and ended at 59.0 minutes, and the faults took 3.0. So CI now takes the conversion's own time and about 8 minutes: under 50 minutes only where that one run takes under about 42 minutes of one core, as it did (39.5) on the machine of the run of c1b480c. The conversion keeps the 2 ns cap that carries it furthest (Simulation stops); a larger cap runs faster but stops sooner, so it was not changed for the time's sake.

The runs of e338862 and dc08920 added the threshold reference and its benches, with ``make demo`` and stand-in runs of ``make limited`` beside them for most of their time. In the run of e338862 the linearity and supply benches at tt and both tied decks at slow stopped (Simulation stops), so it ended SIGNOFF FAIL, and its fast-mode conversion stopped at 839.5 us. In the run of dc08920 every row gave its value but the two 'tool:' rows, and it ended SIGNOFF OPEN. The fast-mode conversion stopped at 33.38 us and took 1.1 CPU-minutes, so it no longer sets the wall time. The reference's benches took 48.5 CPU-minutes (the tied linearity and sensitivity benches 34.8 at the 1 ns cap, the trip bench 13.4, the reference's DC and settling benches 0.3), more than the 25 the plan had set aside, and the supply-ramp deck, which now goes through at every corner, took 37.4. The run of afbbf84 simulated the same netlists with only the conversion's stand-in beside it: the same table of results, 26 minutes 12 seconds and 153 CPU-minutes.

The run of 27e0b63 simulated the four extracted cells, with ``make demo`` and a scratch fast-mode conversion beside it for most of its time. Every deck went through, the fast-mode conversion at tt in 59.5 CPU-minutes, which set the wall time. The whole-circuit decks took 123.5 CPU-minutes, the trip bench 27.7, the tied decks 23.9 at the decks' 2 ns cap and the other oscillator benches 25.2. It ended SIGNOFF FAIL, because the planted ramp capacitor fault was not caught: the model bench's agreement run at slow in the patched copy could not find its operating point (Simulation stops, On the extracted cells). The run of c162d92 had 96 mismatch runs of the model bench and two scratch runs beside it, which made each bench about 30 % dearer. Every row gave its value, and it ended SIGNOFF FAIL, because two planted faults' builds ran KLayout at once and the kit's PCell library, which writes /tmp/via_stack_code_pre.py as it loads, broke one of them. The GDS rule now takes a lock (flock) around KLayout.

The runs of 858da96 and 885139b simulated the same netlists and decks as the run of c162d92, with nothing beside them, on a machine that ran the osc bench at tt about 1.9 times slower (3.2 against 1.7 CPU-minutes, alone in ``signoff sim``). The four cells' configurations ended SIGNOFF PASS. ``signoff/wiltherm.toml`` ended SIGNOFF FAIL in both, because the fast-mode conversion had not finished at its 100-minute time-out, so ``conversion_fast`` gave no value. Every other row read the same figure as in the run of c162d92, and all three planted faults were caught, so KLayout run one at a time (1cc44cf) holds in a whole run. ``make demo`` in the clone of 885139b went to its end with code 131 against 131 edges, 524 kHz, in 17.5 minutes of ngspice. The whole-circuit decks now use the trapezoidal rule and KLU, and the oscillator benches a 10 ns cap (CI time above).

The run of 26f4b2c, on the same slower machine with nothing beside it, was the first with the trapezoidal rule and KLU in the whole-circuit decks and the 10 ns cap in the oscillator benches (CI time above). Every row gave its value, the three planted faults were caught, and ``signoff/wiltherm.toml`` ended SIGNOFF OPEN on the two pending rows. The fast-mode conversion took 75.5 CPU-minutes and ended about 80 minutes into the run; the README gives each bench's CPU time. At 319 CPU-minutes the run is still over CI's bound of 200 on this machine (``ci_cpu_minutes`` in ``signoff/pending``).
