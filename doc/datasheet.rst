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
break-before-make, and grounds ATEST otherwise. Above the load range a
current limit holds the output current near 38 mA and raises the sense
current above full scale, so that an overload or a short never reads as a
light load (Section 6).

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
   * - Load current edge, 0.2 to 20 mA (us)
     - 1
     -
     -
   * - CLK frequency (MHz), edges of 2 ns
     -
     - 10
     -
   * - Load on ATEST, tester (kOhm in series with pF)
     -
     - 1 and 50
     -

The VIN slew limit follows from the line testbench: VIN edges of 10 us keep
VOUT within 3 %, while 1 us edges take it well beyond 5 % (Section 4.2).
Above 20 mA the output current is limited to 33 to 44 mA (Section 6), and
the regulation holds up to 22 mA. Load edges must take 1 us or more. With 100 ns edges from 0.2 to 20 mA VOUT
collapses, because 18 mA discharges the 100 pF at 0.18 V/ns long before
the loop answers near 1 MHz. The step testbench's deck rerun by hand with
that edge, on the schematic with the sense core extracted, pulled VOUT
below ground into the ideal load, to -0.84 V at tt and -0.86 V at ss_hot.
The rows undershoot and step_from_idle hold the 1 us edges from 2 and from
0.2 mA.
The sense rows assume that the replica sits at the centroid of the pass
array, in the same orientation as its units (Section 10).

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

The row clamp_phase_margin runs with 0.1, 0.26, 0.5, 5 and 13 mA pushed into
VOUT against a load of 0.2 mA. With 0.1 mA pushed the shunt does not
conduct and the clamp's loop gain stays below 0 dB at every frequency, so
no loop can oscillate and the clamp testbench reports 180 degrees, with
the peak loop gain printed.

.. results: begin
..
   Generated by tools/results_table.py from the signoff runs' spec/values.csv;
   do not edit between the results markers.

.. list-table::
   :header-rows: 1
   :widths: 18 8 6 18 18 8 16 8

   * - Parameter (row)
     - Limit
     - Unit
     - Typical (tt)
     - Worst (corner)
     - Run
     - Source
     - Status
   * - sense_typical
     - <= 2
     - % FS
     - 0.1274
     - 0.1274 (tt)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - sense_untrimmed
     - <= 2
     - % FS
     - 0.1274
     - 0.1932 (ss_cold)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - sense_mismatch
     - <= 4
     - % FS
     - 0.08754 to 2.725 over 30 samples
     - 2.725 (tt sample 22)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - sense_trimmed
     - <= 1
     - % FS
     - 0.008327
     - 0.01099 (ss_cold)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - test_mode
     - <= 0.5
     - % FS
     - 0.000418
     - 0.00186 (ss_hot)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - sense_stability
     - <= 2.3
     - dB
     - 0 (iload=0.2m), 0 (iload=20m)
     - 0 (tt iload=0.2m)
     - mudsense
     - extracted layout of sense_core
     - met
   * - vout
     - <= 3
     - %
     - 0.09406 (vdd=2.4), 0.07823 (vdd=3.3), 0.07363 (vdd=3.6)
     - 0.1048 (ss_cold vdd=2.4)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - undershoot
     - <= 300
     - mV
     - 116.3
     - 160.3 (ss_hot)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - settling
     - <= 5
     - us
     - 1.48
     - 1.873 (ss_hot)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - phase_margin
     - >= 45
     - deg
     - 79.13 (iload=0.2m), 87.38 (iload=20m)
     - 77.01 (ff_hot iload=0.2m)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - startup_time
     - <= 50
     - us
     - 18.87 (iload=0.2m), 18.83 (iload=20m)
     - 24.78 (ss_hot iload=20m)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - startup_overshoot
     - <= 5
     - %
     - 0.004167 (iload=0.2m), 0 (iload=20m)
     - 0.047 (ff_hot iload=0.2m)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - iq
     - <= 500
     - uA
     - 385.2
     - 385.2 (tt)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - model_agreement
     - <= 0.5
     - % FS
     - 0.0003773
     - 0.00155 (ss_hot)
     - mudsense
     - model, fitted to schematic with sense_core extracted
     - met on the schematic
   * - dynamic_range (stretch)
     - >= 70
     - dB
     - 77.7
     - 76.56 (ss_hot)
     - mudsense
     - model, fitted to schematic with sense_core extracted
     - met on the schematic (stretch)
   * - temperature_trim (stretch)
     - <= 0.5
     - % FS
     - 3.117
     - 3.117 (tt)
     - mudsense
     - model, fitted to schematic with sense_core extracted
     - missed on the schematic (stretch)
   * - logic_bench
     - <= 0
     - -
     - 0
     - 0 (tt)
     - mudsense
     - RTL
     - met
   * - logic_setup
     - >= 0
     - ns
     - 96.22
     - 96.22 (tt)
     - mudsense
     - routed controller
     - met
   * - logic_hold
     - >= 0
     - ns
     - 0.2089
     - 0.2089 (tt)
     - mudsense
     - routed controller
     - met
   * - logic_routing
     - <= 0
     - -
     - 0
     - 0 (tt)
     - mudsense
     - routed controller
     - met
   * - release_overshoot
     - <= 5
     - %
     - 3.497
     - 4.854 (ss_hot)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - headroom
     - >= 25
     - mV
     - 58.02
     - 47.85 (ss_cold)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - sense_stability_mismatch
     - <= 2.3
     - dB
     - 0 to 0 over 30 samples at 2 points each
     - 0 (tt iload=0.2m sample 1)
     - mudsense
     - extracted layout of sense_core
     - met
   * - vout_mismatch
     - <= 1.5
     - %
     - 0.05793 to 0.8373 over 30 samples at 3 points each
     - 0.8373 (tt vdd=2.4 sample 7)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - iq_mismatch
     - <= 500
     - uA
     - 363.4 to 406.3 over 30 samples
     - 406.3 (tt sample 25)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - sense_mismatch_corners
     - <= 4
     - % FS
     - not run
     - 3.193 (ff_cold sample 22)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - headroom_mismatch
     - >= 10
     - mV
     - not run
     - 34.73 (ss_cold sample 15)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - mux_overlap
     - <= 0.3
     - V
     - 0.04643
     - 0.0486 (ff_hot)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - mux_break
     - <= 0.1
     - cycles
     - 0.0009
     - 0.0014 (ss_cold)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - mux_ground
     - <= 2.5
     - mV
     - 9.309e-05
     - 0.0001189 (ff_hot)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - mux_reset
     - <= 0.3
     - V
     - 1.005e-05
     - 1.326e-05 (ff_hot)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - psrr
     - >= 40
     - dB
     - 53.72
     - 50.81 (ss_hot)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - clamp_phase_margin
     - >= 45
     - deg
     - 180 (push=0.1m), 56.71 (push=0.26m), 63.55 (push=0.5m), 68.83 (push=5m), 71.32 (push=13m)
     - 54.81 (ss_hot push=0.26m)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - startup_fast
     - <= 5
     - %
     - 0.004167 (iload=0.2m), 0 (iload=20m)
     - 0.047 (ff_hot iload=0.2m)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - startup_fast_time
     - <= 50
     - us
     - 13.22 (iload=0.2m), 13.37 (iload=20m)
     - 17.13 (ss_hot iload=20m)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - startup_late_vref
     - <= 5
     - %
     - 0.004167 (iload=0.2m), 0 (iload=20m)
     - 0.047 (ff_hot iload=0.2m)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - startup_late_vref_time
     - <= 50
     - us
     - 13.54 (iload=0.2m), 13.63 (iload=20m)
     - 16.73 (ss_hot iload=20m)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - sense_startup
     - <= 50
     - us
     - 40.73 (iload=0.2m), 18.44 (iload=20m)
     - 42.32 (ss_cold iload=0.2m)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - line_transient
     - <= 3
     - %
     - 2.146 (iload=0.2m), 2.288 (iload=20m)
     - 2.953 (ss_hot iload=20m)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - line_regulation
     - <= 0.2
     - %
     - 0.03592
     - 0.047 (ff_hot)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - step_from_idle
     - <= 300
     - mV
     - 188.9
     - 250.5 (ss_hot)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - current_limit
     - >= 25 and <= 60
     - mA
     - 38.14, 38.16, 38.12
     - 44.26 (ff_cold)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - current_limit_22ma
     - <= 3
     - %
     - 0.08135
     - 0.1075 (ss_cold)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - current_limit_mismatch
     - >= 25 and <= 60
     - mA
     - 34.67 to 43.21 over 30 samples at 3 points each
     - 51.03 (ff_cold sample 3)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - overload_sense
     - >= 40
     - uA
     - 66.61
     - 57.11 (ss_cold)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - short_recovery
     - <= 5
     - %
     - 0.004173 (edge=10n), 0.004173 (edge=1u)
     - 0.047 (ff_hot edge=10n)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - short_recovery_settle
     - <= 3
     - %
     - 0.004173 (edge=10n), 0.004173 (edge=1u)
     - 0.047 (ff_hot edge=10n)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - limit_phase_margin
     - >= 45
     - deg
     - 69.03 (hold=0), 69.13 (hold=0.9), 69.31 (hold=1.7), 71.26 (hold=1.8)
     - 65.57 (ff_cold hold=0)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - model_agreement_mismatch
     - <= 0.5
     - % FS
     - 0.003203 to 0.08729 over 30 samples
     - 0.08729 (tt sample 22)
     - mudsense
     - schematic with sense_core extracted
     - met on the schematic
   * - core_sense
     - <= 2
     - % FS
     - 0.007281
     - 0.07916 (ss_hot)
     - sense_core
     - extracted layout
     - met
.. results: end

4.2 Further figures
-------------------

The figures below are printed by the testbenches of the signoff run
``mudsense`` without a row of their own, on the schematic (transistor level)
with the sense core extracted, or by the model fitted to it. Where a
testbench runs two loads, the tt column gives both.

.. further: begin
..
   Generated by tools/results_table.py from the testbenches' logs of the
   signoff run mudsense; do not edit between the further markers.

.. list-table::
   :header-rows: 1
   :widths: 46 10 16 16 12

   * - Figure
     - Unit
     - tt
     - Range over the five corners
     - Testbench
   * - VSNS settling to 1 % FS after a 2 to 20 mA step with 1 us edges
     - us
     - 2.266
     - 1.992 to 2.586
     - step
   * - VSNS settling to 1 % FS after a 20 to 0.2 mA release with 1 us edges
     - us
     - 7.304
     - 5.237 to 9.524
     - release
   * - PSRR, VIN to VOUT, at 1 kHz and 0.2 mA
     - dB
     - 53.72
     - 51.54 to 55.73
     - psrr
   * - PSRR, VIN to VOUT, at 1 kHz and 20 mA
     - dB
     - 53.91
     - 50.81 to 56.42
     - psrr
   * - PSRR, VIN to VOUT, at 1 MHz and 0.2 mA
     - dB
     - -0.4438
     - -1.495 to 1.032
     - psrr
   * - PSRR, VIN to VOUT, at 1 MHz and 20 mA
     - dB
     - 0.2856
     - -0.7892 to 1.614
     - psrr
   * - VOUT peak on VIN steps of 2.4 to 3.6 V with 1 us edges, 0.2 and 20 mA
     - %
     - 7.504, 13.71
     - 6.384 to 16.33
     - line
   * - VOUT undershoot on the VIN step back with 1 us edges, 0.2 and 20 mA
     - mV
     - 336.8, 341.1
     - 257.5 to 429.9
     - line
   * - regulation loop crossover, 0.2 and 20 mA
     - MHz
     - 0.6997, 0.7263
     - 0.5046 to 0.9857
     - loop
   * - VSNS noise, 100 Hz to 1 MHz, at 0.2 mA, an estimate from .noise
     - uV rms
     - 20.07
     - 17.48 to 22.9
     - model
   * - VSNS noise, 100 Hz to 1 MHz, at 20 mA, an estimate from .noise
     - uV rms
     - 65.15
     - 55.44 to 74.33
     - model
   * - VSNS temperature coefficient at 20 mA, -40 to 85 C
     - ppm/K
     - 460.9
     - 460.1 to 461.4
     - model
   * - model gain error g, fitted
     - % FS
     - -0.2011
     - -16.38 to 16.09
     - model
   * - model offset o, fitted
     - % FS
     - 0.05682
     - 0.04738 to 0.06643
     - model
   * - model bend b, fitted
     - % FS
     - -0.04178
     - -0.04178 to 0.0344
     - model
.. further: end

5. Test mode
============

TEST is sampled on the rising edge of CLK by two flops. A change of the
synchronised TEST opens the closed switch at once and closes the other two
clock cycles later, so that VSNS and ATEST are never joined to VSS through
both switches. The controller's outputs come straight from flops and drive
inverters on VOUT, which swing the switches' gates between VSS and VOUT.
The sense switch is an NMOS alone, which carries the 0 to 0.5 V of VSNS,
and the ground switch pairs an NMOS with a small PMOS. While RSTN is low, ATEST is grounded at once and needs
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

An earlier sign-off run read one break of ten, on leaving test mode at
ff_hot and 20 mA, as 1.5 cycles. The cause was a time step of the
simulator that flipped a flip-flop of the kit's cells, whose netlists
carry no junction capacitance, with its clock high and its inputs steady.
The testmux testbench now holds each step to its error estimate, and the
break reads two cycles there (failure note "Short break at ff_hot").

ATEST settles to the 0.5 % FS row within 10 us of a change of mode with the
tester load of 1 kOhm and 50 pF. The 50 pF pulls VSNS down when the sense
switch closes, and VSNS recovers through the sense resistor with a time
constant of about 0.7 us. The controller routed through the kit's stock
OpenROAD flow takes 23 cells in a 60 by 60 um block: 7 flip-flops, 5 gates,
a tie cell, 4 clock buffers and 6 delay cells that the flow added for hold
at the fast corner.

6. Current limit
================

The current limit ldo_ilim holds the output current of an overloaded or
shorted VOUT near 38 mA at tt and between 33 and 45 mA over the five
corners, and raises the sense current above full scale while it acts. A
second pass unit (XMR) has its gate on PG and its drain on VOUT, so it sees
the pass device's Vgs and Vds at every VOUT, in regulation and in a short,
and carries 1/557 to 1/583 of the output current. Its source resistor XRS
drops 53 to 58 mV at the trip. A common-gate comparator (XMA, XMB) holds
that drop against the limit's bias current on XRT, 13.3 units of XRS, and
above the trip its output turns on a PMOS (XMP) that lifts PG against the
buffer's sink. The trip follows the bias current, VREF over res_high_po, so
its spread over the corners is that of the sheet resistance, and the
nominal sits near 38 mA to stay within 25 to 60 mA.

While the limit acts, three more things happen. REFSS is pulled towards VFB
through a switch and 100 kOhm (XMRS, XRSW), never below it, so that the
error amplifier rests at its low rail and VOUT returns on the soft start's
ramp once the overload ends. A native device (XMEC) holds EAO about one
threshold below PG, so the amplifier takes PG back from the limit soon after
a short is removed. A switched mirror sources at least 50 uA into VSNS, so an
overload reads above full scale at every VOUT, where the conveyor alone would
read a short as no load. The mirror is off in regulation and leaks under
0.2 nA into VSNS at 85 C, and the test mux carries VSNS on an NMOS alone, so
that no junction on VSNS is tied to VOUT.

The replica's current reaches VOUT beside the pass device, so the sense
reads it as missing, 0.17 to 0.18 % of the reading. The sense rows of
Section 4.1 are measured with the limit in place. The limit adds about
16 uA to the quiescent current (the iq row).

The limit's rows are listed below with their figures from the signoff run
``mudsense`` of commit 03635de, on the schematic with the sense core
extracted. They also stand in Section 4.1.

.. list-table::
   :header-rows: 1
   :widths: 28 36 12 24

   * - Row
     - Condition
     - Limit
     - Figure
   * - current_limit
     - VOUT held through 1 Ohm at 0, 0.9 and 1.7 V, five corners
     - 25 to 60 mA
     - 33.49 to 44.26 mA
   * - current_limit_mismatch
     - the same, 30 fixed-seed samples at tt, ss_hot and ff_cold
     - 25 to 60 mA
     - 30.63 (ss_hot) to 51.03 mA (ff_cold)
   * - current_limit_22ma
     - 22 mA of load, no hold, five corners
     - 3 %
     - 0.108 % at most
   * - overload_sense
     - sense current at SNSRTN, VOUT held at 0, 0.4, 0.8, 1.2 and 1.7 V
     - 40 uA
     - 57.1 uA at least
   * - limit_phase_margin
     - loop cut at the lift's output into PG, the three holds and the knee
     - 45 degrees
     - 65.6 degrees at least (ff_cold, 0 V)
   * - short_recovery
     - 1 Ohm short at 0.2 mA removed with 10 ns and with 1 us edges
     - 5 %
     - 0.047 % at most
   * - short_recovery_settle
     - deviation from 50 to 80 us after the removal
     - 3 %
     - 0.047 % at most

At the knee a load resistor leaves 0.1 % of the buffer's sink in the error
amplifier's follower, with VOUT 1.764 to 1.797 V. The limit loop crosses
over at 0.9 to 1.7 MHz, all in the same run. In ``signoff sim`` runs of
the ilimloop testbench during the design, the phase below crossover dipped
to -171 degrees at ff_cold near 60 to 100 kHz, where the loop gain is still
35 to 50 dB, from a lightly damped pole pair near 15 to 20 kHz. It never
crossed -180 degrees, but the row reads the margin at crossover alone. On
the removal of a short the clamp's shunt sinks 10.9 mA at ss_hot up to
33.1 mA at ff_cold for a few microseconds (short testbench of the same
run). ``signoff sim`` runs of the clamp testbench at each corner's peak
current, outside the sign-off, read 70.7 to 76.5 degrees. No row covers that point,
because above about 15 mA at ss_cold and ss_hot a pushed current moves
VOUT beyond the clamp's range, so one list of pushes cannot serve every
corner.

The output current against VOUT, held through 1 Ohm by a source that rises
at 10 mV/us, and the sense current at SNSRTN, are shown below at the five
corners.

.. image:: img/current_limit.png

A 1 Ohm short applied at tt with 0.2 mA of load, and removed 30 us later
with 10 ns and with 1 us edges, is shown below. On the removal VOUT first
jumps towards 1.6 V, the clamp pulls it back while the pass device is
still at the limit, and VOUT then rises on the soft start's ramp.

.. image:: img/short_circuit.png

7. Typical curves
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

8. Trim procedure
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
repeated or garbled reading. The row sense_trimmed in Section 4.1 gives
the error after the trim at the five corners. The mismatch spread grows
with the load, so it is mostly gain error, which the trim removes.

The trim does not hold over temperature. The res_high_po body moves the
sense resistor by about 460 ppm/K, so a trim taken at 27 C leaves about
2.6 % FS at -40 C and 3.1 % FS at 85 C in the model at tt (stretch row
temperature_trim, unmet). The sense
current itself moves by about 0.02 % over the range, so a trim at the
temperature of use, or a correction by the coefficient below, is needed.
The design note *Sense voltage over temperature* holds the analysis and the
short resistor units that were tried. The coefficient at each corner is
given in Section 4.2, and the error after a 27 C trim is the row
temperature_trim in Section 4.1.

9. Sense model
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

The fitted g, o and b are given in Section 4.2, and the agreement in
Section 4.1.

The model ran on seeded load profiles of a million points each, outside the
sign-off, with the two-point trim on its output:

.. include:: profiles.rst

10. Layout and area
===================

The sense core (replica, conveyor and sense resistor) is drawn in Magic
from the kit's device generators by ``layout/sense_core.tcl``. The three
PMOS mirror halves with their cascodes, the follower with the X diode, and
the sink's three degeneration resistors are placed in common centroid, the
sink units interleaved, the replica among dummies of its own size, and the
sense resistor as matched units with dummies.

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
     - 12.47 pF, 7.16 pF of it between VIN and VSS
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

11. Verification summary
========================

The design is judged by the project's sign-off command, ``signoff``, whose
last line SIGNOFF PASS alone is a sign-off. Two configurations are run.
``mudsense`` runs every testbench of the whole circuit at the five corners,
with 30 fixed-seed mismatch samples where matching matters, and holds each
figure to the specification's locked limits and the project's own rows.
``sense_core`` judges the drawn core alone: DRC in Magic and in the kit's
KLayout deck, LVS in Netgen, extraction, and the core testbench at the five
corners. The runs below were made on a clean clone of commit 03635de. The
commits after it change documents, the make target of the unmerged run and
the layout script's bookkeeping, which draws the same shapes; ``.ci/run``
on a clean clone of commit 363fe19 also passed, in 1690 s with 198.0 CPU
minutes of simulation. Figures in Sections 4 and 6 come from the runs of
03635de.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Run
     - Result
     - Open items
   * - ``signoff run signoff/mudsense.toml`` in ``.ci/run``, clean clone of commit 03635de, empty HOME, 8 cores
     - SIGNOFF PASS: 47 of 47 rows met; 4 of 4 faults caught
     - temperature_trim (stretch, unmet)
   * - ``signoff run signoff/sense_core.toml`` in the same run
     - SIGNOFF PASS: DRC, LVS, extraction, row core_sense, 1 of 1 fault caught
     - none
   * - ``.ci/run``, the same clone
     - pytest 159 passed; wall time 1643 s; 195.6 CPU minutes of simulation (table below)
     - none

The sign-off is held to 240 CPU minutes of simulation, so that a machine
of two cores finishes CI within its limit, and no run may take over 30
minutes. The table below gives each testbench's summed simulation time
over its run folders, from the time its deck was written to the end of its
log, in the runs above. It is written by ``tools/sim_time.py`` (``make
table``).

.. sim-time: begin
..
   Generated by tools/sim_time.py from the run folders of the signoff runs;
   do not edit between the sim-time markers.

.. list-table::
   :header-rows: 1
   :widths: 22 22 12 22 22

   * - Run
     - Testbench
     - Runs
     - Summed CPU minutes
     - Longest run, minutes
   * - ``mudsense``
     - sense
     - 155
     - 54.1
     - 1.0
   * - ``mudsense``
     - testmux
     - 5
     - 32.3
     - 7.5
   * - ``mudsense``
     - reg
     - 105
     - 31.3
     - 0.8
   * - ``mudsense``
     - ilim
     - 95
     - 17.0
     - 0.6
   * - ``mudsense``
     - headroom
     - 65
     - 11.2
     - 0.4
   * - ``mudsense``
     - startup
     - 10
     - 10.1
     - 1.2
   * - ``mudsense``
     - line
     - 10
     - 8.9
     - 1.2
   * - ``mudsense``
     - ilimloop
     - 20
     - 7.3
     - 1.1
   * - ``mudsense``
     - clamp
     - 25
     - 4.5
     - 0.3
   * - ``mudsense``
     - release
     - 5
     - 2.8
     - 0.9
   * - ``mudsense``
     - iq
     - 31
     - 2.6
     - 0.1
   * - ``mudsense``
     - short
     - 10
     - 2.5
     - 0.3
   * - ``mudsense``
     - step
     - 5
     - 1.6
     - 0.4
   * - ``mudsense``
     - linereg
     - 5
     - 1.6
     - 0.5
   * - ``mudsense``
     - ilim, fault ilim_sense_resistor_single
     - 5
     - 1.3
     - 0.5
   * - ``mudsense``
     - model
     - 5
     - 1.2
     - 0.4
   * - ``mudsense``
     - loop
     - 10
     - 1.2
     - 0.5
   * - ``mudsense``
     - model_mismatch
     - 30
     - 1.2
     - 0.1
   * - ``mudsense``
     - model, fault cascode_diode_short
     - 5
     - 0.9
     - 0.3
   * - ``mudsense``
     - psrr
     - 5
     - 0.8
     - 0.4
   * - ``mudsense``
     - ccii
     - 70
     - 0.4
     - 0.0
   * - ``mudsense``
     - sense, fault pass_short_channel
     - 1
     - 0.2
     - 0.2
   * - ``mudsense``
     - logic
     - 1
     - 0.1
     - 0.1
   * - ``mudsense``
     - logic, fault test_sync_one_stage
     - 1
     - 0.1
     - 0.1
   * - ``mudsense``
     - flow
     - 1
     - 0.0
     - 0.0
   * - ``sense_core``
     - core
     - 5
     - 0.3
     - 0.1
   * - all
     -
     - 685
     - 195.6
     - 7.5
.. sim-time: end

Every operating point of the whole circuit needs ngspice's gmin stepping,
about 900 Newton iterations at tt and 2600 at the ss corners, because the
high-gain loops converge only from close to their solution, and ngspice
solves every point of a DC sweep from scratch in the HSPICE compatibility
mode that signoff sets (failure note "Operating points that always need
gmin stepping"). The whole-circuit testbenches therefore simulate the
sense core from its extraction with the parallel fingers merged, which
makes each iteration about 45 % cheaper. Where no stepping method finds a
point, ngspice falls back on a transient from its starting state, which the
configuration runs for 200 us so that it ends past the power-up holds
(failure note "Unsettled operating point at ss_hot"). The controller's standard cells,
about 300 transistors in the kit's models, are part of every testbench of
the whole circuit, and the testmux testbench holds each time step to its
error estimate (Section 5). Nothing was left out to shorten the run.

Each planted fault is a patch that the sign-off applies to a copy of the
project, and each must make its row fail.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Fault
     - Slip
     - Caught by
   * - pass_short_channel
     - the pass device at L = 1.8 um while the replica keeps 2 um
     - row sense_typical
   * - cascode_diode_short
     - the conveyor's cascode diode at L = 0.8 um instead of 10.5 um, in the schematic and the layout; the Z mirror leaves saturation from about 15 mA at tt and the transfer bends
     - row model_agreement, through the model's fit
   * - mirror_unit_crossed
     - the sixth drain pair of the mirror's slot list strapped to the Z drain in the layout, so the input half has 8 fingers and the Z half 16
     - LVS of the signoff run ``sense_core``
   * - test_sync_one_stage
     - the sequencer reads TEST from the first synchroniser stage
     - row logic_bench
   * - ilim_sense_resistor_single
     - the limit replica's source resistor XRS drawn as one unit where four in parallel are meant; the output is limited near 8.6 mA at tt
     - row current_limit

Outside the sign-off, ``make crossings`` ran each block's shortest testbench
at the 18 crossings of the corners (skewed processes, both supply ends,
each process with the other resistor corner) on commit 5a0dc26, before
the current limit came in: all 198 runs met every row (Crossings record,
section 1). There the error amplifier keeps 41.6 mV of headroom or more,
VOUT moves 0.076 % or less from 2.4 to 3.6 V, the clamp loop keeps
47.6 degrees or more from 0.1 to 13 mA pushed (least at ss, 2.4 V, 85 C
with low resistors and 0.26 mA), the release overshoots 4.57 % at most and
a step from 0.2 mA undershoots 238 mV at most. On commit 363fe19, with
the limit's three testbenches and the conveyor's resized mirror and sink,
245 of 252 runs met (Crossings record). The error amplifier and the
conveyor keep 41.6 mV of headroom or more (least at ss, 2.4 V, -40 C with
low resistors), the sense current settles within 45.6 us of a VIN ramp
(ss, 3.6 V, 85 C, 0.2 mA), the clamp loop keeps 47.6 degrees or more, the
release overshoots 4.57 % at most and a step from 0.2 mA undershoots
244 mV at most. The limit holds 33.98 to 43.59 mA, the flag gives
59.4 uA or more, and a short's removal overshoots 0.097 % at most. The
seven misses are the limit loop's margin: at ff, sf and ss (low
resistors) at 2.4 V and 85 C the knee is not found near the pass device's
dropout, and at -40 C and 3.6 V with sf, fs and ss transistors and at ff,
-40 C with high resistors the phase passes -180 degrees below crossover
with gain left (failure note "Limit loop at the crossings"). They stay
listed in signoff/pending.

Not run: the crossings with mismatch, the line testbench with mismatch, the
controller's layout versus its netlist (LVS) and DRC of its GDS outside the
router's own check, and any noise of the clocked controller, since ngspice
has no periodic noise analysis.

12. Known limitations
=====================

The limitations below lie outside every row, and were found in runs that
are not part of the sign-off.

- VIN edges of 1 us overshoot VOUT by up to the figure of Section 4.2, so
  VIN must slew at 0.12 V/us or less.
- At 2.4 V and 85 C with slow NMOS and 13 mA pushed into VOUT, the clamp's
  shunt gate reaches its top and the clamp holds VOUT at 1.888 V with
  28.4 dB of loop gain left, against 1.845 to 1.848 V at the other corners
  (clamp testbench of the signoff run ``mudsense``, which prints VOUT and
  the loop gain at DC with each margin).
- A trim taken at 27 C does not hold over temperature (Section 8).
- The idle shunt conducts a little, since its gate floor tracks the
  shunt's threshold so that the shunt starts sooner on a release. The floor
  is designed for 1 to 6 uA over the corners, which the sense reads as load,
  0.03 % FS at most. The idle current was not measured on its own.
