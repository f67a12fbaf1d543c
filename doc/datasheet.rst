.. ==============================================================================
.. datasheet.rst -- mudsense datasheet
.. ==============================================================================

=====================================================
mudsense: capless 1.8 V LDO with load-current sense
=====================================================

1. Description
==============

mudsense is a capless low-dropout regulator for SKY130 that supplies 1.8 V
at 0.2 to 20 mA from a 2.4 to 3.6 V input over -40 to 85 C, with 100 pF of
MIM capacitance on chip and no external capacitor. Its load current is
sensed by a replica of the pass device at 1:500 in width. A class A
second-generation current conveyor holds the replica's drain at VOUT, so
that replica and pass device share gate, source and drain voltages, and
conveys the replica current to its Z output. That current, 40 uA at full
scale, develops 0.5 V across a 12.5 kOhm res_high_po resistor. A clocked
controller routes the sense voltage to the analog test pin ATEST on demand,
break-before-make, and grounds ATEST otherwise.

The conveyor's Y node is a native source follower on VOUT. Its X node is a
regulated current cell that holds the replica drain at VOUT, with a
diode-connected native device that shares the follower's source node, so
that the body-effect offsets of the two cancel. A cascode PMOS mirror copies
the replica current to Z. The pass device and the replica use L = 2 um,
because the replica's threshold mismatch sets the untrimmed error.

The circuit is built from the g5v0d10v5 devices and the native 5 V NMOS of
the SKY130 PDK, res_high_po and cap_mim_m3_1. The controller is
synthesisable SystemVerilog in sky130_fd_sc_hd cells on VOUT.

::

   VREF ─► soft start ─► error amp ─► buffer ─► PG ─┬─► pass PMOS ───────────┬─► VOUT (100 pF)
                            ▲                       │                        │
                            └── VFB ◄── divider ◄───┼─────── clamp ◄─────────┤
                                                    │   sense core (drawn)   │
                                                    └─► replica ─► X         │
                                                              conveyor Y ◄───┘
                                                                       Z ─► VSNS ─► 12.5 kOhm ─► SNSRTN
   TEST, CLK, RSTN ─► controller ─► gate drivers ─► test mux: VSNS or VSS ─► ATEST

2. Ports
========

The top cell ``mudsense`` has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - VIN
     - supply
     - 2.4 to 3.6 V
   * - VSS
     - supply
     - ground
   * - VOUT
     - output
     - 1.8 V, 100 pF on chip, also the controller's supply
   * - VREF
     - input
     - 1.2 V reference, high impedance
   * - VSNS
     - output
     - sense voltage, 0.5 V at 20 mA, for an ADC input of about 2 pF
   * - SNSRTN
     - input
     - sense resistor return, tied to VSS
   * - TEST
     - input
     - test select, 1.8 V logic, pulled low inside, synchronised to CLK
   * - ATEST
     - output
     - analog test pin: VSNS in test mode, VSS otherwise
   * - CLK
     - input
     - controller clock, 10 MHz, 1.8 V logic
   * - RSTN
     - input
     - controller reset, active low, pulled low inside

3. Operating conditions
=======================

The figures of Section 4 hold under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - VIN (V)
     - 2.4
     - 3.3
     - 3.6
   * - Junction temperature (C)
     - -40
     - 27
     - 85
   * - Load current (mA)
     - 0.2
     -
     - 20
   * - VREF (V), through up to 1 kOhm
     -
     - 1.2
     -
   * - VIN slew (V/us)
     -
     -
     - 0.12
   * - CLK frequency (MHz), edges of 2 ns
     -
     - 10
     -
   * - Load on ATEST, tester (kOhm in series with pF)
     -
     - 1 and 50
     -

The VIN slew limit follows from the line testbench: VIN edges of 10 us keep
VOUT within 3 %, while 1 us edges overshoot by up to @@line_fast_peak@@ % (Section 4.2).
The sense rows assume that the replica sits at the centroid of the pass
array, in the same orientation as its units (Section 8).

4. Electrical characteristics
=============================

4.1 Specification rows
----------------------

The table below gives every row of the specification's limits and of the
project, with the figure at the typical corner (tt: 3.3 V, 27 C) and the
worst over the five corners (tt; ss_cold and ss_hot at 2.4 V, -40 and 85 C
with high resistors and capacitors; ff_cold and ff_hot at 3.6 V, -40 and 85 C
with low ones) or over 30 fixed-seed mismatch samples. The Run column names
the signoff run that made the figure. The Source column says whether it
comes from the model, from the schematic (transistor level, with the sense
core simulated from its extracted layout in every testbench of the whole
circuit) or from the extracted layout alone. The logic rows come from the
controller's RTL and its routed netlist.

.. results: begin
.. results: end

4.2 Further figures
-------------------

The figures below are printed by the testbenches of the signoff run
``mudsense`` without a row of their own. All are at transistor level on the
schematic with the sense core extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - Range over the five corners
     - Testbench
@@further@@

5. Test mode
============

TEST is sampled on the rising edge of CLK by two flops. A change of the
synchronised TEST opens the closed switch at once and closes the other two
clock cycles later, so that VSNS and ATEST are never joined to VSS through
both switches. The controller's outputs come straight from flops and drive
inverters on VOUT, which swing the NMOS and PMOS gates of each switch
between VSS and VOUT. While RSTN is low, ATEST is grounded at once and needs
no clock. RSTN is released on a clock edge through two flops of its own.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Timing, at 10 MHz
     - Cycles
     - Time
   * - TEST to the opening switch, from the first clock edge after TEST
     - 2
     - 200 ns
   * - Break, both switches open
     - 2
     - 200 ns
   * - RSTN low to ATEST grounded
     - none
     - gate delays
   * - RSTN high with TEST high to the sense switch closing, from the first clock edge after RSTN
     - 6
     - 600 ns

ATEST settles to the 0.5 % FS row within 10 us of a change of mode with the
tester load of 1 kOhm and 50 pF. The 50 pF pulls VSNS down when the sense
switch closes, and VSNS recovers through the sense resistor with a time
constant of about 0.7 us. The controller routed through the kit's stock
OpenROAD flow takes @@ctl_cells@@ cells in a 60 by 60 um block.

6. Typical curves
=================

Each curve is drawn by ``tools/plots.py`` from the signoff run ``mudsense``,
on the schematic (transistor level) with the sense core extracted, at tt
unless it says otherwise.

The sense current error before trim and the sense voltage error after the
two-point trim are shown below at the five corners and for 30 mismatch
samples at tt.

.. image:: img/sense_error.png

The VSNS noise density below is an estimate from .noise of the model
testbench. ngspice has no periodic noise analysis, and the controller's
clock does not run in this testbench.

.. image:: img/noise_density.png

VSNS through a 2 to 20 mA load step and a 20 to 0.2 mA release, both with
1 us edges, is shown below.

.. image:: img/sense_settling.png

VOUT through the same step and through releases to 2 and 0.2 mA is shown
below.

.. image:: img/load_transients.png

The line transient below steps VIN from 2.4 to 3.6 V and back, first with
10 us edges and then with 1 us edges, at 0.2 and 20 mA.

.. image:: img/line_transient.png

The power-supply rejection from VIN to VOUT at 0.2 and 20 mA is shown below.

.. image:: img/psrr.png

The regulation loop gain, taken by Tian's injection at VFB, is shown below.

.. image:: img/loop_gain.png

Start-up from a VIN ramp of 10 us is shown below, with VOUT and the sense
current as a share of the load.

.. image:: img/startup.png

7. Trim procedure
=================

The sense voltage is trimmed in gain and offset from two readings of VSNS,
taken at forced loads of 2 and 20 mA at the conditions of use. The line
through the two readings gives a gain G (V/A) and an offset V0 (V). A later
reading is corrected to the load that it implies, as the ideal 25 V/A line
would show it:

.. math::

   V_{\mathrm{corrected}} = 25\ \mathrm{V/A} \cdot \frac{V_{\mathrm{SNS}} - V_0}{G}

``python3 -m mudsense.trim READINGS`` applies the procedure to a file of
``<load in A> <VSNS in V>`` lines, in either order, and rejects a missing,
repeated or garbled reading. After the trim the error stays within
@@trim_worst@@ % FS at the five corners (row sense_trimmed). The mismatch
spread grows with the load, so it is mostly gain error, which the trim
removes.

The trim does not hold over temperature. The res_high_po body moves the
sense resistor by about 460 ppm/K, so a trim taken at 27 C leaves about
3.1 % FS at -40 and 85 C (stretch row temperature_trim, unmet). The sense
current itself moves by about 0.02 % over the range, so a trim at the
temperature of use, or a correction by the coefficient below, is needed.
The design note *Sense voltage over temperature* holds the analysis and the
short resistor units that were tried.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - VSNS temperature coefficient at 20 mA, -40 to 85 C
     - @@tc_range@@ ppm/K
   * - Error from -40 to 85 C after a trim at 27 C
     - @@temp_range@@ % FS

8. Sense model
==============

A behavioural model in ``model/sense.py`` describes the sense chain by
three parameters and a noise term:

.. math::

   V_{\mathrm{SNS}}(I) = V_{FS} \left[ (1 + g)\,x + o + b\,x(1 - x) \right] + n, \qquad x = I / 20\ \mathrm{mA}

with V_FS = 0.5 V, gain error g, offset o and bend b fitted by least
squares to transistor operating points at 0.2, 2, 5, 15 and 20 mA, and n a
Gaussian sense noise whose rms is the .noise estimate from 100 Hz to 1 MHz.
The point at 10 mA is held out and compared with the transistors (row
model_agreement at the five corners, and model_agreement_mismatch over 30
mismatch samples at tt, where the error at 10 mA spreads over about 3 % FS).
g, o and b are also fitted at -40, 27 and 85 C for the temperature row.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Fitted at tt
     - Value
     - Run
@@model_fit@@

The model ran on seeded load profiles of a million points each, outside the
sign-off, with the two-point trim on its output:

.. include:: profiles.rst

9. Layout and area
==================

The sense core (replica, conveyor and sense resistor) is drawn in Magic
from the kit's device generators by ``layout/sense_core.tcl``. The three
PMOS mirror halves with their cascodes, and the follower with the X diode,
are placed in common centroid, the sink units interleaved, the replica among
dummies of its own size, and the resistor as matched units with dummies.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Run
   * - Sense core area
     - 376.96 by 359.22 um, 135,410 um2
     - signoff run ``sense_core``, from the GDS
   * - Extracted capacitance of the core
     - 11.85 pF, 6.97 pF of it between VIN and VSS
     - signoff run ``sense_core``, Magic, capacitance only
   * - Controller block
     - 60 by 60 um, 3,600 um2
     - ``make flow``, stock OpenROAD flow
   * - DRC and LVS of the core
     - clean, Netgen match
     - signoff run ``sense_core``

.. image:: img/sense_core_layout.png

The pass device is not part of the drawn core. In a full layout the replica
must sit at the centroid of the pass array, in the same orientation as its
units, so that gradients of threshold and of source resistance reach both
alike.

10. Verification summary
========================

@@verification@@
