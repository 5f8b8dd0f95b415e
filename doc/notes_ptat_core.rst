ptat_core design notes
======================

Core
----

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
------------------------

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
--------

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
-------

Schematic netlist, run with ``signoff sim`` at each corner.

=========================== ========= ========= ========= =============
Figure                      tt        slow      fast      Limit
=========================== ========= ========= ========= =============
startup.settle_us           2.69      3.40      2.49      40 us
startup.case2_us (1 us)     1.90      2.92      1.79
startup.vds2_ut             12.9      20.1      8.14      5 or more
startup.vr_ratio            1.168     1.208     1.133
loop.gain_db                -11.05    -11.55    -10.44    -3 dB
loop.gain_dc (real, sign)   +0.280    +0.265    +0.301
loop.i0_na                  246.8     173.3     327.2
loop.vds2_ut_m40            17.1      20.1      14.2      5 or more
loop.vds2_ut_85             10.4      12.4      8.14      5 or more
loop.vr_ratio_85            1.149     1.159     1.133
loop.vr_supply_pct_v        1.25      1.65      1.08
resistor.tc1_ppm            -184.8    -224.3    -134.5
resistor.bow_c              0.087     0.177     0.143
resistor.tc1_rsil_ppm       323.2     328.4     316.7
resistor.bow_rsil_c         1.18      1.20      1.17
=========================== ========= ========= ========= =============

At tt the cell draws 585 nA of its own (2 I_0, the sense copy and the follower sink) besides the 494 nA of iramp and 247 nA of ibias (operating point with the diode loads at 0.25 V and 0.23 V). With en low it draws 8.0 nA at fast, 85 C and 1.32 V.

In the 1 ms supply ramp the core current reaches its 1% band before the supply passes 1.08 V, at every corner, so that case counts as zero. The worst case is enable on a settled supply.

The loop bench cannot cut a net inside the cell. It takes the loop gain from Blackman's relation at pb: Z_pb = Z_pb0 / (1 - T), where Z_pb0 is measured with node a held at AC ground by a 1 F capacitor. On a scratch copy of the netlist with M3's gate cut (1 GH inductor closing DC, 1 F capacitor injecting AC) at tt, we got a DC loop gain of +0.249 and a peak of -12.1 dB, against +0.280 and -11.05 dB from the bench. The bench reads about 1 dB high, and a factor of 2 in the loop gain (6 dB) shows clearly.

Known weak points
-----------------

- V_R moves 1.1 to 1.7 %/V with the supply, mostly from the mirror ratio (MPA and MPB at different V_SD) and the DIBL of MC3, whose drain follows pb. The oscillator's supply budget is 1.0 %/V for the frequency, and iramp adds the channel-length modulation of its own output. A cascoded mirror would fix both and has not been tried. In a scratch deck, PMOS units of 16 um / 16 um brought V_R to 1.0 %/V and iramp from 2.4 to 1.8 %/V at tt, which we did not judge worth four times the mirror area.
- V_R / (U_T ln 21) falls from about 1.20 at -40 C to 1.15 at 85 C. Most of this is linear and trims out, but it adds to the curvature that the rhigh share was chosen against. The share should be checked again on the whole oscillator.
- The sense pull-down runs on g, so it stops with the core. If the core fell to zero current while en stays high, the sense node would keep its charge and the leg would not restart the core. Every enable and every power-up starts with the sense node at vssa.
- D2 and D3 differ by up to 12 mV at fast and 1.32 V because MC2 and MC3 sit at different V_DS.

Design failures met
-------------------

- Short-channel level shift. The first follower was 0.5 um / 0.13 um. At fast and 85 C its DIBL took its V_GS to about zero, M2 fell into triode with 45 mV across it, and the core went into a relaxation oscillation through the start-up leg. The follower became 0.15 um / 40 um, which keeps its V_GS in moderate inversion at every corner.
- Pair in moderate inversion. With 4 um units the pair's V_X was 1.16 times U_T ln 21. Wider units helped only a little, because most of the excess comes from the model and not from the inversion level. We kept 8 um / 2 um units.
- Power-down leakage. MPU first pulled pb to vdda directly, which fed MC3 and M3 (long, gate at 0 V) around the supply switch. The ptat_core supply current with en low was 38 nA at fast, 85 C and 1.32 V. With MPU fed from vsw and an extra switch pulling a to vssa it fell to 8.0 nA (operating point, cell alone, one diode load on each output).

What was run
------------

- vt_length, loop and resistor at tt, slow and fast through ``signoff sim``.
- startup at tt, slow and fast through ``signoff sim``.
- The scratch loop cross-check at tt only, and the power-down current at fast only (operating point, not a transient).
- Not run: mismatch samples, the supply-ramp cases at other temperatures than the corner's, and any bench with the oscillator as the load. The iramp and ibias loads in these benches are NMOS diodes, not the ramp capacitor and its switch.
