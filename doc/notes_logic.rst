Controller and digital interface
================================

The controller ``wiltherm_ctrl`` (rtl/wiltherm_ctrl.sv) runs on the 1 MHz
system clock ``clk`` and counts rising edges of ``osc`` in a window of ``clk``
cycles. Every flop has the asynchronous active-low reset ``rst_n``. There are
no latches and no initial blocks, and each always block has one clock. Yosys
(read_slang, ``synth``, ``check -assert``) reads it without warnings or
latches.

Ports
-----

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
--------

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
-----------------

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
---------------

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
-----------------------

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
-------

Icarus check (tests/cases/wiltherm_ctrl_check.sv, run with ``iverilog -g2012``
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
-------

- No signoff bench runs this interface yet. The quick and conversion benches
  that will hold it belong to the system decks.
- Only the tt corner was simulated in ngspice.
- The OpenROAD flow was not run on the controller.

Failures met
------------

- **Outputs stayed unknown in the Icarus check.** The bench declared
  ``rst_n`` with an initial value of 0, which gives no edge, so the
  asynchronous reset never fired. We start ``rst_n`` unknown and drive it low
  at 1 ns. In ngspice the shim writes 0 to every input at start, which does
  give an edge.
- **False unknown-output reports.** In Icarus 13, ``$isunknown`` on the
  concatenated outputs reported unknown values while every bit was known. We
  did not isolate the cause and test with the reduction XOR (``^{...} ===
  1'bx``) instead.
- **Edge count with osc held high.** The scratch deck counts edges with a
  loop of ``meas``, and a failed ``meas`` kept its old value, which printed
  999 edges. The code and timeout were right. A bench that counts edges must
  test that each ``meas`` succeeded.
