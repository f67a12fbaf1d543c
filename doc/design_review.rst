.. ==============================================================================
.. design_review.rst -- design review findings and their coverage
.. ==============================================================================

=============================
mudsense design review record
=============================

1. Findings
===========

The plan was reviewed before any design work, by reviewers who had the
requirements and the plan only. Each finding below gives the failing case,
its severity, the fix now in the circuit and the run that covers it. The
covering runs are the testbenches of ``signoff/mudsense.toml`` unless stated
otherwise. A finding whose covering run does not exist yet is marked open and
stands in ``signoff/pending``. Findings R2-1 and R2-2 come from a second
reading of the plan and the specification. Findings R3-1 to R3-11 come from a
third review, in which each case was run in ngspice on the schematic of the
whole circuit before the sense core was drawn. Findings R4-1 to R4-5 come
from a fourth review, of the controller in the whole circuit and of the
model testbench, once both were built, with traces through the RTL and
ngspice runs of the routed controller's cells. Findings R5-1 to R5-14 come
from a fifth review, of the signed-off circuit with the extracted core and
the controller's netlist (R5-1 to R5-3 and R5-14, run in ngspice) and of
the plan's sections beyond the specification (R5-4 to R5-13). Finding
R6-1 comes from a mismatch run at ff_cold on the unmerged extraction. A finding of
that review whose part is not built yet is marked open, with the section
of the mudsense architecture that takes it.

Figures in the failing-case column are the reviewers' estimates from the
plan (DR1 to R2-2) or their ngspice runs (R3-1 to R3-11). Figures in the fix
column of DR1 to R2-2 come from the signoff run ``mudsense`` on the schematic
(transistor level) before the sense core was drawn, where a row or a printed
figure holds them, and otherwise from ``signoff sim`` runs of the named
testbench on the schematic during the design. Figures in the fix column of
R3-1 to R3-11 come from the signoff run ``mudsense`` of this revision, on the
schematic with the sense core simulated from its extracted layout, or from
the signoff run ``sense_core`` on the extracted layout, as each row says.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by
   * - DR1
     - At 0.2 mA VSNS is 5 mV, so a sink at Z cannot carry J = 10 uA. Even an ideal weak-inversion sink settles at 36 mV, 6.2 % FS.
     - serious
     - J is taken out at the input of the PMOS Z mirror by a PMOS source (XMJC) matched to the one at X (XMJX). Z sources the replica current alone.
     - sense testbench at 0.2 and 0.5 mA at the five corners (rows sense_typical, sense_untrimmed, sense_trimmed); headroom testbench
   * - DR2
     - The Y stack with a PMOS level shift left -0.1 to +0.07 V for the Y mirror at ss_cold, 54 mV less with VOUT 3 % low.
     - serious
     - No PMOS level shift. The native follower (XMY) and the diode-connected native of the X branch (XMX) share the source node SHARED, which leaves about 1.2 V for the sink below.
     - headroom testbench at ss_cold with VOUT at 1.746 V (row headroom); sense rows at ss_cold
   * - DR3
     - At a 2 MHz crossover the plan's poles gave 34.5 degrees. The second pole at 0.2 mA cannot exceed gm_pass/(2 pi Cout), about 3.8 MHz at ff_hot.
     - serious
     - Degenerated native pair with a Gm near 70 uS and 12 pF of Miller capacitance from VOUT to EAO. The crossover is 0.51 to 0.99 MHz over the corners and loads (loop testbench, schematic). The buffer pole with the 35 pF of PG is at 5.2 to 8.6 MHz.
     - loop testbench at 0.2 and 20 mA at the five corners (row phase_margin), with ugf_mhz printed
   * - DR4
     - The ccii testbench read Z after the 12.5 kOhm resistor and 2 pF, a 6 MHz low-pass, and stopped at 100 MHz. A coupling ratio above 1 latches the conveyor.
     - serious
     - sense_core brings out ISNS apart from VSNS, and the testbench reads Z in a 0 V source between them from 1 kHz to 1 GHz. The positive coupling of the sink copy (XMK, one of three matched units) is one half, with a dominant pole at CTRL.
     - ccii testbench at 0.2 and 20 mA at the five corners (row sense_stability). A 30-sample mismatch run of the same testbench at tt (row sense_stability_mismatch of the project).
   * - DR5
     - During the VIN ramp VFB sits below VREF, the EA drives PG low and VOUT follows VIN, 6 to 21 % over.
     - serious
     - ldo_ss ramps the EA reference from 0 V through an RC, held at 0 V by a switch that an inverter supplied from VREF turns on while VIN is low. The ramp reaches VREF in 10.8 to 18.3 us.
     - startup testbench at 0.2 and 20 mA at the five corners (rows startup_overshoot, startup_time)
   * - DR6
     - At ff_hot, 3.6 V and 0.2 mA the EA must reach about 3.3 V, which leaves 0.3 V for two PMOS.
     - minor
     - The folding sources run at 0.14 V of Vsd with a self-biased PMOS cascode.
     - headroom testbench at ff_hot and 0.2 mA (row headroom); reg testbench at 3.6 V (row vout)
   * - DR7
     - d_cosim bridges would drive the mux gates with ideal levels.
     - minor
     - No bridge is used. The controller is simulated as its routed netlist on the kit's sky130_fd_sc_hd SPICE, powered from VOUT, and each switch's NMOS and PMOS gates are driven by its own pair of transistor-level inverters on VOUT (test_drv). The clock comes from a 50 Ohm source with 2 ns edges.
     - testmux testbench at the five corners, with the controller clocked at 10 MHz (rows test_mode and mux_overlap)
   * - DR8
     - The mux PMOS halves cannot conduct at 0.6 V and the NMOS has about 0.12 V of overdrive at ss_cold.
     - minor
     - NMOS-led switch of W = 10 um, L = 0.5 um, 1.34 kOhm at ss_cold with its gate at 1.746 V. ATEST is read 10 us after TEST rises, and VSNS 5 us after TEST falls, since the 50 pF pin load pulls VSNS down when the switch closes and VSNS recovers with a time constant of about 0.7 us. Read 5 us after TEST rose, ATEST was 1.07 mV short at tt and 20 mA.
     - testmux testbench at the five corners (row test_mode)
   * - DR9
     - Three corners missed the resistor and bias extremes and the triode edge of the pass device.
     - minor
     - Five locked corners, with ss_hot and ff_cold added.
     - every row at the five corners; ``make crossings``, outside CI, runs each block's shortest testbench at the 18 crossings that the five corners leave out (sf and fs at 2.4 and 3.6 V, ss at 3.6 V and ff at 2.4 V at both temperatures, and tt, ss and ff with the other passives), recorded in the crossings record of the project. Its one miss, headroom at fs, 3.6 V, 85 C, stands in signoff/pending with three recorded attempts.
   * - DR10
     - With 1.0 % systematic error and 1.0 % sigma a fixed seed of 30 samples fails about 4 % of the time.
     - minor
     - Systematic sense error of 0.03 to 0.09 % FS at the five corners. Long J sources, mirror and sink units in the conveyor. An error amplifier whose offset keeps VOUT below the clamp's trip point in every sample (sigma of VOUT 5 mV at tt).
     - sense testbench, 30 fixed-seed mismatch samples at tt (row sense_mismatch); reg and iq testbenches, 30 samples at tt (rows vout_mismatch and iq_mismatch of the project)
   * - DR11
     - The undershoot estimate used 26.5 mS of gm_pass where the kit gives 15 to 19 mS.
     - minor
     - Crossover held at 0.5 MHz or more.
     - step testbench at the five corners (row undershoot)
   * - DR12
     - A pass device of 500 repeated instances would make every transient slow.
     - minor
     - The pass device is one kit device with m = mult = 500. Own subcircuits are never multiplied. Every testbench of the whole circuit but testmux holds CLK and RSTN low through 1 kOhm, so the controller stays in reset and its cells do not switch.
     - CI wall time, printed by .ci/run
   * - DR13
     - The PMOS J source at X runs at VIN - 1.8 V, so at L = 2 um J moves 2.5 to 3 % over VIN.
     - minor
     - All three J sources are 16 um long and cascoded by 4 um PMOS (XMJX/XMJXC, XMJC/XMJCC, XMJD/XMJDC).
     - sense rows at 2.4 V (ss_cold, ss_hot) and 3.6 V (ff_cold, ff_hot)
   * - DR14
     - The divider's Thevenin resistance into the native gate adds a pole at 7 to 20 MHz, and at 20 mA the buffer pole inside the Miller loop can leave 2 to 10 dB of gain margin.
     - minor
     - Crossover at 1 MHz or less at the fastest corner. No feed-forward capacitor was needed.
     - loop testbench gain margin (gm_db, 24.4 dB or more at 20 mA and 14.8 dB or more at 0.2 mA) at the five corners; step testbench settling (row settling)
   * - R2-1
     - The ccii testbench drove the replica current through a diode-connected unit whose 5 uS against 70 fF of gates filters the stimulus above 5 to 10 MHz at 0.2 mA, which hides conveyor peaking.
     - serious
     - The diode sets only the DC bias of PG. PG is driven by a controlled source from the diode's voltage plus the AC signal, a low impedance, so the replica current stays flat beyond the conveyor's bandwidth.
     - ccii testbench (row sense_stability). An under-compensated conveyor read 6.7 to 9.6 dB on it.
   * - R2-2
     - A load release from 20 mA overshoots VOUT by 8 to 13 % by the plan's own figures, beyond the 1.8 V logic on VOUT, and no testbench ran that edge.
     - serious
     - ldo_clamp, a fast shunt on VOUT that a comparator with a built-in offset turns on above about 1.85 V.
     - release testbench, 20 to 2 mA and 20 to 0.2 mA in 1 us at the five corners (row release_overshoot of the project)
   * - R3-1
     - A VIN ramp from 0 in 1 us at 3.6 V and 0.2 mA peaked VOUT at 2.154 V (19.7 %) at ff_hot and 2.148 V at ff_cold. Holding PG at VIN alone, released at 1.2 to 4 us, gave 16 to 40 %, because REFSS had risen and the buffer's sink pulled PG down at the release.
     - serious
     - ldo_start makes a bias-good signal from IB_ST, a copy of the VREF-referenced bias, and a comparator of 4/7 VIN against VREF that lets it rise only above VIN of 2.05 to 2.15 V, then 0.8 to 1.5 us later. Until then XMPH holds PG at VIN and XMNH holds REFSS at 0 V; REFSS is released after PG. The 1 us ramp now peaks at 0.145 % (ff_hot, 0.2 mA) and VOUT settles 10.5 to 17.0 us after the ramp's start.
     - startup testbench, 1 us ramp at 0.2 and 20 mA at the five corners (rows startup_fast and startup_fast_time of the project); its 100 us ramp prints slow_overshoot_pct (0.66 % or less)
   * - R3-2
     - The clamp is a loop whose stability no testbench showed. With 13 mA pushed into VOUT at ff_cold the closed-loop output impedance peaked at 1.9 to 2.1 times the 100 pF line near 60 to 75 MHz, about 28 to 30 degrees. The clamp testbench, once built, read 36.5 degrees at ff_cold and 13 mA on that clamp.
     - serious
     - The comparator's output GATE reaches the shunt gate through a link (XRG) where the testbench cuts the loop. A Miller capacitor of 1.7 pF with a zero resistor of 8 kOhm compensates the loop, the second shunt branch is gone, and a floor on the idle shunt gate (XMPF, XRF, XMFD, XMFL, 9 uA) keeps the release overshoot below 5 %. The margin is 51.3 to 70.7 degrees at 0.5, 5 and 13 mA over the five corners, least at ff_hot with 0.5 mA. Below the row's range the margin falls: with 0.26 mA pushed against the 0.2 mA load, the shunt sinks 51 to 82 uA, and ``signoff sim`` runs of the clamp testbench read 31.3 to 37.9 degrees at the five corners, with the output impedance peaking at 1.33 to 1.96 times the 100 pF line. At 2.4 V and 85 C with slow NMOS the shunt runs short of gate drive with 13 mA pushed: VOUT holds at 1.888 V at ss_hot and at 1.914 V at the crossing fs_hot_2v4, with 23 to 28 dB of loop gain left, while the release row holds.
     - clamp testbench, Tian's injection at the shunt gate's link, 0.5, 5 and 13 mA at the five corners (row clamp_phase_margin of the project); release testbench (row release_overshoot, 4.60 % or less)
   * - R3-3
     - Mismatch ran at tt only. 30 fixed-seed samples gave 3.28 % FS at ss_cold and 2.75 % at ff_hot, and the least headroom fell to 6.9 mV in one sample at ff_hot.
     - minor
     - None for this case; the conveyor's mismatch was reduced under R6-1. In the signoff run ``mudsense`` of commit 03635de, with the core extracted, the worst sense error is 3.19 % FS (ff_cold sample 22) over the four corners and 2.73 % FS at tt, 2.84 % FS of it from the replica XREP.XM1 against the pass device, and the least headroom 34.7 mV (ss_cold sample 15, the error amplifier's XMF1) (design note on the worst mismatch samples).
     - sense testbench with 30 fixed-seed samples at ss_cold, ss_hot, ff_cold and ff_hot (row sense_mismatch_corners of the project); headroom testbench with 30 samples at ss_cold and ff_hot (row headroom_mismatch of the project)
   * - R3-4
     - VIN ramped in 10 us with VREF arriving 30 us later: with no bias PG was undefined and VOUT rose to 2.60 V (44 %) at ff_hot and 0.2 mA; when VREF arrived, the clamp, referenced to a restarting REFSS, dragged VOUT to 0.59 V.
     - serious
     - The bias-good signal of R3-1 comes from IB_ST, so PG is held at VIN and REFSS at 0 V whenever VREF is absent. The late run now peaks at 0.145 % (ff_hot, 0.2 mA), and VOUT settles 10.6 to 16.7 us after VREF's arrival.
     - startup testbench, 10 us ramp with VREF 30 us late, at 0.2 and 20 mA at the five corners (rows startup_late_vref and startup_late_vref_time of the project)
   * - R3-5
     - COPY, the gate of the three PMOS mirror halves (30 pF), came up at VIN and only the replica current pulled it down. At 0.2 mA the sense current reached 99 % at 110 us at ss_cold, and 61 to 108 us over 30 samples at tt, while VOUT settled at 17 us.
     - serious
     - XMST in ccii (W = 1 um, L = 8 um) sinks COPY while STARTUP from ldo_start is high, 7 to 13 us after the holds release, so that the mirror's diode brings COPY back from below. The sense current is within 1 % of its final value 15.7 to 43.8 us after the 10 us ramp's start, longest at ss_hot with 0.2 mA.
     - startup testbench, sense_settle_us at 0.2 and 20 mA at the five corners (row sense_startup of the project)
   * - R3-6
     - Magic's cap_mim_m3_1 generator clamps w and l to 30 um, which drew 1.82 pF for the conveyor's 8.45 pF capacitor XCC, and LVS failed on it.
     - serious
     - XCC is five 29 by 29 um units (mult = 5), drawn side by side; the five corners were re-run on the schematic and then on the extracted core.
     - LVS of the drawn core (signoff run ``sense_core``, Netgen match); sense and ccii rows of the signoff run ``mudsense``
   * - R3-7
     - The model_agreement row cannot fail at the five corners, where the transistor error at 10 mA is 0.03 to 0.09 % FS: a model that predicts zero, swaps its signs or is five times too large still agrees within 0.5 % FS.
     - serious
     - The model's command bench also runs on 30 fixed-seed samples at tt and fits each. Their agreement at 10 mA is 0.0004 to 0.072 % FS (limit 0.5) while the transistor error there spreads over -2.0 to +0.96 % FS. The bench judges the error of VSNS, so at the four corners other than tt the sense resistor's process spread puts the transistor error at 10 mA at -8.1 to +8.2 % FS, and at tt it is 0.029 % FS. Figures from ``signoff sim`` runs of the model testbench, schematic with the sense core extracted, outside the sign-off run.
     - row model_agreement_mismatch of the project; ``tests/test_model.py`` (a known chain recovered with either sign and with twice the gain error)
   * - R3-8
     - The extracted core renumbers devices, and ngspice returns an empty value for an unknown @m parameter without an error, so the core's devices would drop out of the headroom row unnoticed.
     - minor
     - The headroom testbench is a command (``python3 -m mudsense.headroom``) that finds each listed device of the core in the extracted netlist by its drain, gate and source nets, counts the devices that it read and prints a least margin of -9999 mV when one is missing. Every run of the signoff run ``mudsense`` read 277 of 277 devices.
     - rows headroom and headroom_mismatch of the project; ``tests/test_headroom.py`` (a device missing from an extracted netlist fails the figure, either terminal order, unnamed nets)
   * - R3-9
     - The sense testbench solved 200 DC points with gmin stepping, and the extracted core took one sense run from 34 to 76 s.
     - minor
     - The sense testbench solves one operating point at each of its 8 listed loads. The reg testbench does the same: its sweep of 100 points needed gmin stepping at each and took about 4 minutes a run on the extracted core, against 17 s now, with the same figure at tt. A sweep run at ss_cold with 30 mismatch samples during the clamp's design read 5.3 to 5.5 % in samples 7, 12 and 14, where the sweep lost the operating point; the listed loads read 0.035 to 0.717 % in all 90 runs of 30 samples at 2.4, 3.3 and 3.6 V (``signoff sim`` of the reg testbench at ss_cold, outside the sign-off, sense core extracted).
     - CI wall time printed by ``.ci/run``: 1401 s on a fresh clone with an empty HOME on 8 cores, of which the spec check of the signoff run ``mudsense`` took 1279 s
   * - R3-10
     - The temperature_trim stretch row is out of reach with a res_high_po sense resistor, whose tc1 near 0.51e-3 per K moves 12.5 kOhm by +3.3 % at 85 C and -2.9 % at -40 C, about 3 % FS after a 27 C trim.
     - minor
     - None within the specification. The model testbench measures the row at 3.11 to 3.12 % FS at the five corners, with a VSNS coefficient of 459 to 463 ppm/K, and a trial with 32 short resistor units reached 1.46 % FS on the schematic (Sense voltage over temperature, sections 1 and 3). Figures from ``signoff sim`` runs of the model testbench, outside the sign-off run.
     - stretch row temperature_trim, printed by the model testbench and listed unmet in signoff/pending (stretch_temperature_trim)
   * - R3-11
     - VIN stepping from 2.4 to 3.6 V in 1 us at 0.2 mA peaked VOUT at 1.92 to 1.99 V (6.8 to 10.6 %), and the step back undershot by 280 to 420 mV. With 10 us edges VOUT stayed within 1.75 to 1.85 V.
     - minor
     - None in the circuit. With 10 us edges VOUT stays within 1.61 to 2.93 % of 1.8 V over the corners, with the least margin at ss_hot and 20 mA: at ss_hot and 20 mA VOUT sits 47 mV high through the rising edge and 53 mV low through the falling one and recovers after it, which fits an error amplifier that must move EAO with VIN through its Miller capacitor and takes the most input error where its Gm is least (an estimate from the waveform, not a separate run). The 1 us edges print a peak of 5.9 to 10.4 % at 0.2 mA and 11.3 to 17.2 % at 20 mA, and an undershoot of 256 to 427 mV; a VIN slew of 0.12 V/us or less is a condition of use for the datasheet.
     - line testbench, 10 us edges at 0.2 and 20 mA at the five corners (row line_transient of the project), 1 us edges printed
   * - R4-1
     - No power-on reset: with RSTN driven high before VOUT rises, the flops start at random, and the state with both switches closed and TEST high never left, since the sequencer broke only on a change of TEST. VSNS then read 50 mV at 20 mA instead of 500 mV.
     - serious
     - The sequencer opens both switches at the next edge when both are closed, and the gate drivers interlock the switches (R4-2), so both cannot conduct even before a clock edge. The datasheet asks for RSTN low until VOUT is up, which the pin's pull-down gives while it is left open.
     - Icarus reset test of the logic testbench (both switches forced closed with TEST high and no reset, open after one edge); the previous RTL fails it twice
   * - R4-2
     - A reset in test mode swapped the controller's outputs in one step, and the sense switch's NMOS gate fell through 0.9 V only 0.04 ns before the ground switch's rose, an overlap of 1.30 V of gate drive.
     - minor
     - Each switch's driver is a NAND that waits for the other switch's NMOS gate to fall, through an inverter on that gate, so the drivers never close both switches.
     - testmux testbench, which now ends test mode once by a reset (rows mux_overlap and mux_reset of the project)
   * - R4-3
     - No row read ATEST after test mode, the break or the reset levels, so a ground switch that never closed would have passed every row.
     - minor
     - Rows mux_ground (ATEST within 2.5 mV of VSS after test mode and after a reset), mux_break (break within 0.1 cycle of two) and mux_reset (switch gate drives while RSTN is low).
     - testmux testbench at the five corners
   * - R4-4
     - With the controller's cells in the model testbench's netlist, ngspice's .noise needed source stepping for its operating point and read 4.2 mV rms of VSNS noise at ff_hot and 0.2 mA (dr_db 41.5), with 2 mV credited to the flicker noise of one bias mirror device. An AC injection at that device's drain in the same circuit gave a transfer that predicts about 5 million times less.
     - serious
     - The model testbench simulates the sense chain, which is the top without its controller, with the mux drivers held at the controller's reset levels from the rails. The noise at ff_hot and 0.2 mA then reads 20.0 uV rms and dr_db 76.1 (``signoff sim`` of the model testbench at ff_hot, schematic with the sense core extracted). The controller takes no part in the sense chain while it is in reset.
     - stretch row dynamic_range at the five corners
   * - R4-5
     - The agreement rows cannot see the bend term: refitted without it, the agreement at 10 mA is 0.004 to 0.011 % FS at the corners, and with its sign swapped 0.037 % FS, against 0.5.
     - minor
     - None. The bend at the corners is under 0.1 % FS, so no row at 0.5 % FS can tell it from zero there. The fit's unit tests pin the bend's sign and size, and the planted fault cascode_diode_short, which bends the transfer by taking the Z mirror out of saturation near 6.6 mA, is caught by model_agreement.
     - ``tests/test_model.py``; the [[fault]] cascode_diode_short.patch of the signoff run ``mudsense``
   * - R5-1
     - At fs, 3.6 V, 85 C and 0.2 mA the error amplifier's output cascode XMC2 left saturation by 67.6 mV, and VOUT read 1.8012 V at 2.4 V but 1.8217 V at 3.6 V, against under 2 mV of line change at the five corners.
     - serious
     - The buffer's native follower XMN3 is four times as wide at the least length (16 units of 10/0.9 um), which takes about 110 mV off its body-effected Vgs at the top of the PG range, and the room freed at the bottom of EAO's range goes to the amplifier's NMOS mirror: XMM1 and XMM2 twice as wide, with 0.45 V of Vds set by RN. The least margin at fs, 3.6 V, 85 C reads 45.7 mV, against -67.6 mV before (``signoff sim`` before the sign-off, schematic with the sense core extracted; failure note "Error amplifier ceiling at fs, 3.6 V and 85 C"). In the signoff run ``mudsense`` of commit e7c7dcc the least margin is 47.9 mV at the five corners (ss_cold), 21.7 mV in 30 samples at ss_cold and 55.6 mV at ff_hot (1.19 mV before), and VOUT moves 0.047 % at most from 2.4 to 3.6 V (ff_hot).
     - rows headroom (25 mV at the five corners), headroom_mismatch (10 mV in 30 samples at ss_cold and ff_hot) and line_regulation (0.2 % at the five corners) of the project; ``make crossings`` with the headroom and linereg testbenches at the 18 crossings (Crossings record)
   * - R5-2
     - With 0.26 mA pushed into VOUT the clamp loop kept 31 to 38 degrees at the five corners; its closed-loop output impedance peaked at 1.89 times the 100 pF line at ss, 2.4 V, 85 C.
     - serious
     - The zero resistor XRZ is 16 kOhm for gain at light shunt current, the Miller capacitor is 2.7 pF, and a PMOS XMZ bypasses XRZ once the shunt carries more than about 0.1 mA, so the crossover at 13 mA stays below 45 MHz. A 1/100 copy of the shunt (XMZS) switches XMZ's gate, since a gate on VSS let XMZ conduct at light current where the PMOS threshold is low against the shunt's (42.9 degrees at fs, 2.4 V, 85 C with 0.26 mA in the crossings run of commit b4416d6; failure note "Clamp margin at fs, 2.4 V and 85 C"). The gate floor follows a copy of the shunt (XMFR), so the idle shunt carries a few uA at every corner and the release stays within 5 %. With 0.1 mA pushed the shunt stays idle and its loop gain stays below 0 dB, which the clamp testbench reports as 180 degrees with the peak gain printed (failure note "Clamp loop at light push"). In the signoff run ``mudsense`` of commit a618495 the margin is 54.8 degrees or more from 0.26 to 13 mA at the five corners (least at ss_hot with 0.26 mA) and the release overshoots 4.85 % at most (ss_hot), and ``make crossings`` on commit 5a0dc26 reads 47.6 degrees or more at the 18 crossings (least at ss, 2.4 V, 85 C with low resistors and 0.26 mA).
     - row clamp_phase_margin of the project with 0.1, 0.26, 0.5, 5 and 13 mA pushed at the five corners; ``make crossings`` with the clamp testbench
   * - R5-3
     - No current limit: with VOUT held at 0 V through 1 Ohm the pass device carried 219 mA at tt and 342 mA at ff, 3.6 V, -40 C, while the sense read 4.3 and 17.7 mA.
     - serious
     - ldo_ilim: a pass unit (XMR) with its gate on PG and its drain on VOUT, a source resistor (XRS) whose drop a common-gate comparator (XMA, XMB) holds against the bias current on 13.3 units of XRS, and a PMOS lift (XMP) on PG above the trip. In the signoff run ``mudsense`` of commit 68c6ae2 the output current with VOUT held through 1 Ohm at 0, 0.9 and 1.7 V reads 33.49 to 44.26 mA at the five corners and 30.63 to 51.03 mA in 30 samples each at tt, ss_hot and ff_cold, and VOUT is within 0.108 % at 22 mA. The planted fault ilim_sense_resistor_single (XRS one unit in place of four, 8.6 mA at tt) is caught by current_limit. Failure notes "Overload flag half on", "Regulation lost at 22 mA at 85 C" and "Sign-off over its wall time with the current limit". ``make crossings`` on commits 1bdff5b and 363fe19 met current_limit at all 18 crossings (33.98 to 43.59 mA).
     - rows current_limit, current_limit_mismatch and current_limit_22ma of the project; the [[fault]] ilim_sense_resistor_single.patch of the signoff run ``mudsense``
   * - R5-4
     - A short reads as no load: with 40 mA forced through the pass device VSNS fell from about 1 V at VOUT = 1.8 V to 0.25 to 0.44 V at 0.4 V and to 0 V at VOUT = 0, since X rises to VIN and the replica loses its drain voltage.
     - serious
     - While the limit acts, a switched mirror (XMEN, XMFD, XMFO) sources at least 50 uA into VSNS. The test mux's PMOS on VSNS, whose drain junction in a well on VOUT would have carried the flag into a shorted output, is removed, and the NMOS alone carries VSNS. In the signoff run ``mudsense`` of commit 68c6ae2 the sense current at SNSRTN with the output held above the limit at 0 to 1.7 V reads 57.1 uA or more. Off at 85 C the mirror leaked 0.02 to 0.13 nA into VSNS in hand-run decks at ss_hot and ff_hot during the design; no row holds that figure.
     - row overload_sense of the project; the rows test_mode and mux_* with the NMOS-only sense switch
   * - R5-5
     - Removing a short overshoots: the error amplifier sits at its low rail during the short, and on release 12 to 47 mA beyond the clamp's 13 mA charge 100 pF at 0.12 to 0.47 V/ns.
     - serious
     - While the limit acts, XMRS and XRSW pull REFSS towards VFB, 170 mV above it in a short, and the native XMEC holds EAO about one threshold below PG, so VOUT returns on the soft start's ramp (failure notes "Relaxation of the limit at ss_cold" and "Overshoot when a short ends"). In the signoff run ``mudsense`` of commit 68c6ae2 a 1 Ohm short at 0.2 mA removed with 10 ns or 1 us edges overshoots 0.047 % at most and deviates 0.047 % at most from 50 us after the removal. The clamp's shunt sinks 10.9 to 33.1 mA during the recovery; ``signoff sim`` runs of the clamp testbench at each corner's peak current, outside the sign-off, read 70.7 to 76.5 degrees. No row holds the clamp at that current, because above about 15 mA at ss_cold and ss_hot a pushed current moves VOUT beyond the clamp's range.
     - rows short_recovery and short_recovery_settle of the project at the five corners
   * - R5-6
     - Shutdown current is about four times the budget: ldo_start's VIN divider draws 3.6 to 4.2 uA at 3.6 V and ldo_ss's string across VREF 2.1 to 2.5 uA.
     - serious
     - Open: the enable ldo_en (mudsense architecture, Section 15) is not built yet.
     - none yet
   * - R5-7
     - With EN low the mux drivers lose VOUT and ATEST floats; with EN high again, RSTN high and CLK stopped, the controller's flops wake at random and nothing clears a closed sense switch without a clock edge.
     - serious
     - Open: the enable's ATEST clamp on the VIN side and the controller's power-good reset (mudsense architecture, Section 15) are not built yet.
     - none yet
   * - R5-8
     - Drawing more blocks would undo the time budget: the extracted core already brought 298 transistors and 246 capacitors to every testbench, and the pass array and the error amplifier would add about 700 devices to each Newton iteration.
     - serious
     - A budget of 240 CPU minutes of simulation and 30 minutes for any run. The whole-circuit testbenches simulate the sense core from its extraction with its parallel fingers merged (``make core-netlist``: 42 transistors in place of 279), about 45 % cheaper an iteration; the core's own configuration keeps Magic's unmerged extraction. Every operating point still needs gmin stepping, because the high-gain loops converge only from close to their solution; no nodeset held over the corners (failure note "Operating points that always need gmin stepping"). Where no stepping method finds a point, the fallback transient runs 200 us so that it ends past the power-up holds (failure note "Unsettled operating point at ss_hot"). The signoff runs of commit e7c7dcc, with the new rows in, took 102.9 CPU minutes with no run over 5.8 minutes, and ``.ci/run`` took 960 s on 8 cores, against 1589 s before. The runs of commit a618495, with two other simulations sharing the machine, took 175.7 CPU minutes with no run over 9.4 minutes, and ``.ci/run`` took 1530 s. With the current limit and its testbenches in, the runs of commit 68c6ae2 took 226.3 CPU minutes with no run over 10.2 minutes, and ``.ci/run`` took 1901 s, over the 30 minutes (failure note "Sign-off over its wall time with the current limit"). With the sense mismatch row at four corners, the runs of commit 03635de took 195.6 CPU minutes with no run over 7.5 minutes, and ``.ci/run`` took 1643 s. The datasheet's verification summary gives each testbench's summed time. The merged devices draw their mismatch once for their summed area, so the samples of the fixed seed changed: the worst sense sample reads 2.92 % FS at tt and 3.34 % FS at ss_cold (sample 17), against 2.40 and 2.79 % FS before (limit 4).
     - the datasheet's table of simulation time from the signoff runs (``tools/sim_time.py``); the CI wall time printed by ``.ci/run``
   * - R5-9
     - A current sink above the limit has no operating point with VOUT between 0 and 1.7 V, so VOUT goes below 0 V until junctions carry the difference.
     - minor
     - The limit's testbenches hold VOUT through 1 Ohm by a source: ilim reads the holds on a ramp of 10 mV/us from 0 to 1.75 V, and ilimloop cuts the loop at a link between the lift and PG (XRL) at the holds of 0, 0.9 and 1.7 V and at the knee, where a load resistor bisected from the 1.7 V limit current leaves 0.1 % of the buffer's sink in the error amplifier's follower. In the signoff run ``mudsense`` of commit 68c6ae2 the limit loop keeps 65.6 degrees or more (ff_cold, 0 V), crossing over at 0.9 to 1.7 MHz. Open: ``make crossings`` on commit 363fe19 missed the row at seven crossings, the knee near dropout at 2.4 V and 85 C and a phase that passes -180 degrees with gain left at -40 C and 3.6 V (failure note "Limit loop at the crossings"; signoff/pending, crossings_limit).
     - row limit_phase_margin of the project at the five corners
   * - R5-10
     - The sheet corner does not cancel in a VREF/R threshold: the bias spans 8.7 to 11.6 uA over the five corners.
     - minor
     - The limit's nominal is 38.1 mA at tt, with 33.5 to 44.3 mA over the five corners, where the bias follows the sheet resistance. In the signoff run ``mudsense`` of commit 68c6ae2 the 30 samples read 34.67 to 43.21 mA at tt, down to 30.63 mA at ss_hot and up to 51.03 mA at ff_cold.
     - row current_limit_mismatch of the project (30 samples at tt, ss_hot and ff_cold)
   * - R5-11
     - A full pass unit as limit replica takes 1/501 of the output current, 0.2 % FS at full load, and a resistor in its source moves its Vgs.
     - minor
     - One full pass unit is the limit replica, for its match. The drop on XRS makes it carry 1/557 to 1/583 of the output current, which the sense reads as missing. In the signoff run ``mudsense`` of commit 03635de the sense rows hold with it in place: sense_untrimmed reads 0.1932 % FS at worst (ss_cold), sense_mismatch 2.725 % FS (tt sample 22) and sense_mismatch_corners 3.193 % FS (ff_cold sample 22), against 2 and 4 % FS.
     - rows sense_typical, sense_untrimmed, sense_mismatch and sense_mismatch_corners with ldo_ilim in the circuit
   * - R5-12
     - An EN tolerant only up to VIN fails when EN is up before VIN, and a receiver at 1.2 V may draw crowbar current.
     - minor
     - Open: the enable receiver (mudsense architecture, Section 15) is not built yet.
     - none yet
   * - R5-13
     - Moving the replica out of sense_core would take it out of the drawn core that the locked row core_sense and its LVS cover.
     - minor
     - Open: the pass array as a sub-cell of the core's layout (mudsense architecture, Section 16) is not drawn yet. The replica stays in sense_core.
     - LVS and row core_sense of the signoff run ``sense_core``, as today
   * - R5-14
     - From 0.2 to 20 mA with 1 us edges VOUT fell 202 mV at tt and 267 mV at ss, 2.4 V, 85 C, against 158 mV from 2 mA, because the pass device starts in weak inversion. With 100 ns edges VOUT collapses.
     - minor
     - None needed in the circuit: with the wider follower of R5-1 the step from 0.2 mA reads 188.3 mV at tt and 244.7 mV at ss_hot in the signoff run ``mudsense`` of commit e7c7dcc. The step testbench runs the 0.2 to 20 mA step after the 2 to 20 mA one, and the datasheet's operating conditions ask for load edges of 1 us or more: a hand rerun of the step deck with 100 ns edges pulled VOUT to -0.84 V at tt and -0.86 V at ss_hot into the ideal load.
     - row step_from_idle of the project at the five corners; ``make crossings`` with the step testbench
   * - R6-1
     - At ff_cold one of 30 samples read 4.07 % FS on the unmerged core, and no mismatch row ran there.
     - minor
     - Mirror halves at half their gm/I, sink units doubled, four-unit degeneration resistors.
     - row sense_mismatch_corners at four corners; ``make mismatch-unmerged``
