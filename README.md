# mudsense

mudsense is a capless 1.8 V low-dropout regulator for SKY130 with a linear
load-current sense output. It supplies 0.2 to 20 mA from VIN of 2.4 to
3.6 V over -40 to 85 C, with 100 pF of MIM capacitance on chip and no
external capacitor. A replica of the pass device, 1:500 in width, carries a
copy of the load current. A class A second-generation current conveyor holds
the replica drain at VOUT, so that replica and pass device see the same gate,
source and drain voltages, and sources the replica current into a 12.5 kOhm
res_high_po resistor: 0.5 V at 20 mA. A static TEST pin routes the sense
voltage to the analog test pin ATEST. Above the load range a current limit
holds the output near 38 mA (33 to 45 mA over the corners), so a shorted
VOUT is held and recovered on the soft start's ramp, and a flag current of
at least 50 uA into VSNS makes an overload read above full scale instead of
as a light load. The IP is built from the g5v0d10v5
devices and the native 5 V NMOS of the SKY130 PDK.

```
 VREF ─► ldo_ss ─► ldo_ea ─► ldo_buf ─► PG ─┬─► ldo_pass ─────────────┬─► VOUT (ldo_cout 100 pF, load)
                     ▲                       │                        │
                     └── VFB ◄── ldo_fb ◄────┼────────────────────────┤
                                             │   ldo_clamp ◄──────────┤
                                             │   sense_core           │
                                             └─► sense_replica ─► X   │
                                                             ccii  Y ◄┘
                                                                   Z ─► VSNS ─► sense_res ─► SNSRTN
                              TEST ─► test_drv ─► testmux: VSNS or VSS ─► ATEST
 ldo_ilim: limit replica on PG and VOUT; above the limit it lifts PG, pulls REFSS towards VFB and sources a flag current into VSNS
 bias: VREF-referenced currents for ldo_ea, ldo_buf, ldo_clamp, ldo_ilim, ccii and ldo_start
 ldo_start: holds PG at VIN and ldo_ss at 0 V until the bias and VIN are up, then pulses STARTUP to ccii
```

## 1. Results

The table below holds every row of the specification's locked limits, then
the project's own rows of `signoff/mudsense.toml`, with the figure at the
typical corner and at the worst corner or sample. A row whose figure
misses, or whose part is not built yet, stands in `signoff/pending`. The
figures come from the sign-off runs of `.ci/run` on a clean clone of commit
03635de with an empty HOME on 8 cores, which ended SIGNOFF PASS for both
`mudsense` and `sense_core`, with 195.6 CPU minutes of simulation against
the budget of 240 and a wall time of 1643 s against 30 minutes. The stretch row
temperature_trim is measured, missed and listed in `signoff/pending`.
Stretch rows gate nothing. Outside CI, `make crossings` on commit 5a0dc26,
before the current limit, met every row in all of its 198 runs. On commit
363fe19, with the limit's testbenches and the resized conveyor, it met 245
of 252 runs; the limit loop's margin missed at seven crossings, which stand
in `signoff/pending`.

<!-- results: begin -->
Figures from the signoff runs `mudsense` and `sense_core`, at transistor level; written by tools/results_table.py from each run's spec/values.csv and spec/table.md. The Source column gives each row's netlist: the extracted layout, or the schematic with the cells that the row's testbench simulated from their extraction, read from the head of each run's cells.spice. signoff's status of a row of the whole circuit says 'on the schematic' because its other blocks are schematics.

| Row | Figure | Limit | Unit | At tt | Worst corner | Source | Status |
|---|---|---|---|---|---|---|---|
| sense_typical | sense.ierr_pct_fs | <= 2 | % FS | 0.1274 | 0.1274 (tt) | schematic with sense_core extracted | met on the schematic |
| sense_untrimmed | sense.ierr_pct_fs | <= 2 | % FS | 0.1274 | 0.1932 (ss_cold) | schematic with sense_core extracted | met on the schematic |
| sense_mismatch | sense.ierr_pct_fs | <= 4 | % FS | 0.08754 to 2.725 over 30 samples | 2.725 (tt sample 22) | schematic with sense_core extracted | met on the schematic |
| sense_trimmed | sense.vtrim_err_pct_fs | <= 1 | % FS | 0.008327 | 0.01099 (ss_cold) | schematic with sense_core extracted | met on the schematic |
| test_mode | testmux.delta_pct_fs | <= 0.5 | % FS | 0.000418 | 0.00186 (ss_hot) | schematic with sense_core extracted | met on the schematic |
| sense_stability | ccii.peaking_db | <= 2.3 | dB | 0 (iload=0.2m), 0 (iload=20m) | 0 (tt iload=0.2m) | extracted layout of sense_core | met |
| vout | reg.vout_err_pct | <= 3 | % | 0.09406 (vdd=2.4), 0.07823 (vdd=3.3), 0.07363 (vdd=3.6) | 0.1048 (ss_cold vdd=2.4) | schematic with sense_core extracted | met on the schematic |
| undershoot | step.undershoot_mv | <= 300 | mV | 116.3 | 160.3 (ss_hot) | schematic with sense_core extracted | met on the schematic |
| settling | step.settle_us | <= 5 | us | 1.48 | 1.873 (ss_hot) | schematic with sense_core extracted | met on the schematic |
| phase_margin | loop.pm_deg | >= 45 | deg | 79.13 (iload=0.2m), 87.38 (iload=20m) | 77.01 (ff_hot iload=0.2m) | schematic with sense_core extracted | met on the schematic |
| startup_time | startup.settle_us | <= 50 | us | 18.87 (iload=0.2m), 18.83 (iload=20m) | 24.78 (ss_hot iload=20m) | schematic with sense_core extracted | met on the schematic |
| startup_overshoot | startup.overshoot_pct | <= 5 | % | 0.004167 (iload=0.2m), 0 (iload=20m) | 0.047 (ff_hot iload=0.2m) | schematic with sense_core extracted | met on the schematic |
| iq | iq.iq_ua | <= 500 | uA | 385.2 | 385.2 (tt) | schematic with sense_core extracted | met on the schematic |
| model_agreement | model.agree_10ma_pct_fs | <= 0.5 | % FS | 0.0003773 | 0.00155 (ss_hot) | model, fitted to schematic with sense_core extracted | met on the schematic |
| dynamic_range (stretch) | model.dr_db | >= 70 | dB | 77.7 | 76.56 (ss_hot) | model, fitted to schematic with sense_core extracted | met on the schematic (stretch) |
| temperature_trim (stretch) | model.temp_err_pct_fs | <= 0.5 | % FS | 3.117 | 3.117 (tt) | model, fitted to schematic with sense_core extracted | missed on the schematic (stretch) |
| logic_bench | logic.failures | <= 0 |  | 0 | 0 (tt) | RTL | met |
| logic_setup | flow.setup_slack_ns | >= 0 | ns | 96.22 | 96.22 (tt) | routed controller | met |
| logic_hold | flow.hold_slack_ns | >= 0 | ns | 0.2089 | 0.2089 (tt) | routed controller | met |
| logic_routing | flow.violations | <= 0 |  | 0 | 0 (tt) | routed controller | met |
| release_overshoot | release.peak_pct | <= 5 | % | 3.497 | 4.854 (ss_hot) | schematic with sense_core extracted | met on the schematic |
| headroom | headroom.min_margin_mv | >= 25 | mV | 58.02 | 47.85 (ss_cold) | schematic with sense_core extracted | met on the schematic |
| sense_stability_mismatch | ccii.peaking_db | <= 2.3 | dB | 0 to 0 over 30 samples at 2 points each | 0 (tt iload=0.2m sample 1) | extracted layout of sense_core | met |
| vout_mismatch | reg.vout_err_pct | <= 1.5 | % | 0.05793 to 0.8373 over 30 samples at 3 points each | 0.8373 (tt vdd=2.4 sample 7) | schematic with sense_core extracted | met on the schematic |
| iq_mismatch | iq.iq_ua | <= 500 | uA | 363.4 to 406.3 over 30 samples | 406.3 (tt sample 25) | schematic with sense_core extracted | met on the schematic |
| sense_mismatch_corners | sense.ierr_pct_fs | <= 4 | % FS | not run | 3.193 (ff_cold sample 22) | schematic with sense_core extracted | met on the schematic |
| headroom_mismatch | headroom.min_margin_mv | >= 10 | mV | not run | 34.73 (ss_cold sample 15) | schematic with sense_core extracted | met on the schematic |
| mux_overlap | testmux.overlap_v | <= 0.3 | V | 0.04643 | 0.0486 (ff_hot) | schematic with sense_core extracted | met on the schematic |
| mux_break | testmux.break_error_cycles | <= 0.1 | cycles | 0.0009 | 0.0014 (ss_cold) | schematic with sense_core extracted | met on the schematic |
| mux_ground | testmux.atest_ground_mv | <= 2.5 | mV | 9.309e-05 | 0.0001189 (ff_hot) | schematic with sense_core extracted | met on the schematic |
| mux_reset | testmux.reset_drive_v | <= 0.3 | V | 1.005e-05 | 1.326e-05 (ff_hot) | schematic with sense_core extracted | met on the schematic |
| psrr | psrr.psrr_1khz_db | >= 40 | dB | 53.72 | 50.81 (ss_hot) | schematic with sense_core extracted | met on the schematic |
| clamp_phase_margin | clamp.pm_deg | >= 45 | deg | 180 (push=0.1m), 56.71 (push=0.26m), 63.55 (push=0.5m), 68.83 (push=5m), 71.32 (push=13m) | 54.81 (ss_hot push=0.26m) | schematic with sense_core extracted | met on the schematic |
| startup_fast | startup.fast_overshoot_pct | <= 5 | % | 0.004167 (iload=0.2m), 0 (iload=20m) | 0.047 (ff_hot iload=0.2m) | schematic with sense_core extracted | met on the schematic |
| startup_fast_time | startup.fast_settle_us | <= 50 | us | 13.22 (iload=0.2m), 13.37 (iload=20m) | 17.13 (ss_hot iload=20m) | schematic with sense_core extracted | met on the schematic |
| startup_late_vref | startup.late_overshoot_pct | <= 5 | % | 0.004167 (iload=0.2m), 0 (iload=20m) | 0.047 (ff_hot iload=0.2m) | schematic with sense_core extracted | met on the schematic |
| startup_late_vref_time | startup.late_settle_us | <= 50 | us | 13.54 (iload=0.2m), 13.63 (iload=20m) | 16.73 (ss_hot iload=20m) | schematic with sense_core extracted | met on the schematic |
| sense_startup | startup.sense_settle_us | <= 50 | us | 40.73 (iload=0.2m), 18.44 (iload=20m) | 42.32 (ss_cold iload=0.2m) | schematic with sense_core extracted | met on the schematic |
| line_transient | line.dev_pct | <= 3 | % | 2.146 (iload=0.2m), 2.288 (iload=20m) | 2.953 (ss_hot iload=20m) | schematic with sense_core extracted | met on the schematic |
| line_regulation | linereg.change_pct | <= 0.2 | % | 0.03592 | 0.047 (ff_hot) | schematic with sense_core extracted | met on the schematic |
| step_from_idle | step.idle_undershoot_mv | <= 300 | mV | 188.9 | 250.5 (ss_hot) | schematic with sense_core extracted | met on the schematic |
| current_limit | ilim.limit_ma | >= 25 and <= 60 | mA | 38.14, 38.16, 38.12 | 44.26 (ff_cold) | schematic with sense_core extracted | met on the schematic |
| current_limit_22ma | ilim.vout_22ma_err_pct | <= 3 | % | 0.08135 | 0.1075 (ss_cold) | schematic with sense_core extracted | met on the schematic |
| current_limit_mismatch | ilim.limit_ma | >= 25 and <= 60 | mA | 34.67 to 43.21 over 30 samples at 3 points each | 51.03 (ff_cold sample 3) | schematic with sense_core extracted | met on the schematic |
| overload_sense | ilim.overload_sense_ua | >= 40 | uA | 66.61 | 57.11 (ss_cold) | schematic with sense_core extracted | met on the schematic |
| short_recovery | short.overshoot_pct | <= 5 | % | 0.004173 (edge=10n), 0.004173 (edge=1u) | 0.047 (ff_hot edge=10n) | schematic with sense_core extracted | met on the schematic |
| short_recovery_settle | short.dev_50us_pct | <= 3 | % | 0.004173 (edge=10n), 0.004173 (edge=1u) | 0.047 (ff_hot edge=10n) | schematic with sense_core extracted | met on the schematic |
| limit_phase_margin | ilimloop.pm_deg | >= 45 | deg | 69.03 (hold=0), 69.13 (hold=0.9), 69.31 (hold=1.7), 71.26 (hold=1.8) | 65.57 (ff_cold hold=0) | schematic with sense_core extracted | met on the schematic |
| model_agreement_mismatch | model_mismatch.agree_10ma_pct_fs | <= 0.5 | % FS | 0.003203 to 0.08729 over 30 samples | 0.08729 (tt sample 22) | schematic with sense_core extracted | met on the schematic |
| core_sense | core.ierr_pct_fs | <= 2 | % FS | 0.007281 | 0.07916 (ss_hot) | extracted layout | met |
<!-- results: end -->

### Curves

The curves below are drawn by `tools/plots.py` (`make plots`) from the same
signoff run `mudsense` as the table, on the schematic with the sense core
extracted. The mudsense datasheet (`doc/datasheet.rst`) holds the others:
VSNS noise, VSNS settling, line transient, PSRR, start-up and a short applied and removed.

![Sense current error before trim and sense voltage error after the two-point trim, five corners and 30 mismatch samples at tt](doc/img/sense_error.png)

![VOUT on a 2 to 20 mA load step and on releases from 20 to 2 and 0.2 mA at tt](doc/img/load_transients.png)

![Regulation loop gain and phase at tt, 0.2 and 20 mA](doc/img/loop_gain.png)

![Output current and sense current against VOUT in the current limit, five corners](doc/img/current_limit.png)

## 2. Sign-off

The project needs `signoff`, the sign-off command installed on the build
machine (`signoff help`). It runs every testbench of `signoff/mudsense.toml`
at the five locked corners and holds each figure to the specification's
limits in `signoff/mudsense.limits.toml`, an unchanged copy of the locked
file. The sense core, drawn in Magic, is simulated in every testbench of the
whole circuit from its extracted netlist; the other blocks are schematics,
and the controller is its routed netlist on the kit's standard-cell SPICE.
The controller's RTL testbenches, its flow's slack and violations, and the
sense model are command testbenches of the same configuration.
`signoff/sense_core.toml` judges the drawn core alone, with the locked limits
of `signoff/sense_core.limits.toml`: DRC (the kit's KLayout deck and Magic),
LVS (Netgen) against the core's schematic, extraction, and the core
testbench at the five corners. Only its last line `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending` with its reason, and the design is not signed off.

## 3. Getting started

Two commands do all the set-up on a fresh machine, given ngspice 45, Magic,
Netgen, KLayout, Verilator 5 and Icarus Verilog, OpenROAD-flow-scripts under
`$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` and `signoff` on the PATH. Python packages
(numpy, scipy, pytest, matplotlib) are installed into `.venv`.

| command | action |
|---|---|
| `make` | runs `signoff run` on every configuration in `signoff/`, then writes the results table, the datasheet's table of simulation time and the curves above |
| `make test` | runs pytest, then `signoff run` on every configuration, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR` |
| `make layout` | draws the sense core in Magic from `layout/sense_core.tcl` into `build/layout/sense_core.gds` |
| `make core-netlist` | extracts the drawn core with `signoff extract` and merges its parallel fingers into `build/extracted/sense_core_merged.spice`, the netlist of the core in every testbench of the whole circuit |
| `make flow` | takes the controller `rtl/mudsense_ctl.sv` through the stock OpenROAD flow into `build/flow`, then times its slow and fast corners one at a time |
| `make ctl-netlist` | writes the routed controller as the SPICE subcircuit `build/ctl/mudsense_ctl.sp` in the kit's sky130_fd_sc_hd cells |
| `make headroom` | prints Vds less Vdsat of the core and error amplifier devices at ss_cold and ff_hot |
| `make logic` | builds and runs the sequencer's random and reset testbenches in `build/logic` |
| `make profiles` | outside CI: the sense model on three seeded load profiles of a million points, with the parameters of a fresh `signoff sim` run of the model testbench at tt, written to `build/profiles/results.txt` and `doc/profiles.rst` |
| `make mismatch-unmerged` | outside CI: the sense testbench at ff_cold with 30 mismatch samples on the core's unmerged extraction, where every finger draws its own mismatch, with the mean, standard deviation and worst of the samples from `tools/sample_stats.py`, in `build/unmerged` |
| `make crossings` | outside CI: each block's shortest testbench at the eighteen corner crossings of `crossings/crossings.toml`, written to `doc/crossings.rst` by `tools/crossings.py` |
| `bash .ci/run` | the CI entry: installs what is missing, runs `make test`, prints `signoff/pending` and its wall time |

## 4. Ports

The top cell `mudsense` in `ip/mudsense.sp` has the ports below.

| port | direction | function |
|---|---|---|
| VIN | supply | 2.4 to 3.6 V |
| VSS | supply | ground |
| VOUT | output | 1.8 V, 100 pF on chip |
| VREF | input | 1.2 V reference, high impedance |
| VSNS | output | sense voltage, 0.5 V at 20 mA |
| SNSRTN | input | sense resistor return, tied to VSS |
| TEST | input | test select, 1.8 V logic, pulled low inside, synchronised to CLK |
| ATEST | output | analog test pin, VSNS in test mode, VSS otherwise |
| CLK | input | controller clock, 10 MHz, 1.8 V logic |
| RSTN | input | controller reset, active low, pulled low inside; ATEST is grounded while it is low |

## 5. Blocks

Each block is one hand-written SPICE subcircuit in `ip/`, with the reason for
each device size beside it.

| block | function |
|---|---|
| bias | currents from VREF over a res_high_po resistor, through a native follower, and a copy IB_ST for ldo_start |
| ldo_start | power-up holds: a bias-good signal from the bias copy and a VIN comparator against VREF holds PG at VIN and the soft start at 0 V, then a STARTUP pulse 7 to 13 us long starts the conveyor's mirror gate from below |
| ldo_ss | soft start, an RC ramp of the reference from 0 V at every power-up |
| ldo_ea | folded cascode with a degenerated native NMOS pair and Miller compensation |
| ldo_buf | native NMOS follower that drives the pass gate |
| ldo_pass | PMOS common source, 500 units of 12/2 um |
| ldo_fb | res_high_po divider of three matched units, VFB = 2/3 VOUT |
| ldo_cout | 100 pF of cap_mim_m3_1 |
| ldo_clamp | fast shunt on VOUT that limits the overshoot of a load release, with a Miller capacitor and zero resistor for its own loop and a floor on the idle shunt gate |
| ldo_ilim | current limit: a pass unit with its drain on VOUT senses the output current through a source resistor against a threshold from the bias, and above 33 to 44 mA a lift device raises PG, REFSS is pulled down towards VFB and at least 50 uA of flag current flows into VSNS |
| sense_replica | one unit of the pass device |
| ccii | class A current conveyor, Y on VOUT, X on the replica drain, Z into VSNS, with a start-up sink on the mirror gate |
| sense_res | 12.5 kOhm of res_high_po from matched units, its body on VSS |
| sense_core | replica, conveyor and resistor; the drawn cell of `layout/sense_core.tcl`, simulated from its extraction in every testbench |
| mudsense_ctl | `rtl/mudsense_ctl.sv`: TEST and reset synchronisers and the break-before-make sequencer of the mux, in sky130_fd_sc_hd cells on VOUT, simulated as the routed netlist of `make flow` |
| test_drv | pull-downs on TEST and RSTN, and an inverter pair on VOUT for each switch's NMOS and PMOS gates |
| testmux | NMOS transmission gate from VSNS onto ATEST in test mode, and ATEST grounded otherwise |

## 6. Sense core layout

`layout/sense_core.tcl` draws the sense core in Magic from the kit's device
generators (`make layout`), with straight metal2 straps along each row and
metal3 risers between rows written in the script. From the bottom up: the
sink's degeneration resistors as twelve units in common centroid between
dummies, the five 29 by 29 um MIM units of the conveyor's capacitor and the
sense resistor as matched res_high_po units of 1.41 um among dummies; the
NMOS sink units interleaved; the native follower and the X diode (XMY, XMX)
in common centroid, with the sink cascodes, the start-up sink and the bias
bank; the PMOS cascodes and the three PMOS mirror halves (XMPI, XMPZ, XMPD)
in common centroid, the upper mirror row in the reverse order of the lower,
with dummies at each end of a row; the
J source cascodes, the replica among dummies of its own size, and the J
sources. Every port is labelled on metal in the top cell.

| figure | value | run |
|---|---|---|
| area | 376.96 by 359.22 um, 135,410 um2 | signoff run `sense_core` (sense_core.area_um2), from the GDS |
| extracted capacitance | 12.47 pF in 253 capacitors: 7.16 pF between VIN and VSS (n-wells and supply straps) and 5.30 pF on the other nets, the largest on PCAS (1.47 pF) and COPY (1.04 pF) | signoff run `sense_core`, Magic's extraction, capacitance only |
| DRC | clean in Magic and in the kit's KLayout deck | signoff run `sense_core` |
| LVS | Netgen match against `ip/sense_core.sp` and its blocks | signoff run `sense_core` |

![Layout of the sense core, drawn from build/layout/sense_core.gds by tools/layout_png.py](doc/img/sense_core_layout.png)

The pass device is not part of the core. In a full layout the replica must
sit at the centroid of the pass array, in the same orientation as its
units, so that gradients of threshold and of source resistance reach both
alike; the sense rows hold only for that placement.

## 7. Testbenches

Every testbench is a plain ngspice deck in `benches/` that instantiates the
whole top unless stated. Loads are ideal current sinks on VOUT, VREF comes
through 1 kOhm, VSNS carries 2 pF, and the sense current is read in a 0 V
source from SNSRTN to VSS.

| testbench | setup | figures |
|---|---|---|
| sense | DC loads of 0.2, 0.5, 1, 2, 5, 10, 15 and 20 mA, one operating point each | ierr_pct_fs, and vtrim_err_pct_fs after the two-point procedure of `mudsense/trim.py` on the 2 and 20 mA readings; with 30 mismatch samples at ss_cold, ss_hot, ff_cold and ff_hot, sense_mismatch_corners, a row of the project |
| testmux | the routed controller clocked at 10 MHz from 50 Ohm with 2 ns edges, RSTN released at 1 us, TEST high from 3 to 13 us and again from 18 us, RSTN low again at 19 us, at 2 and 20 mA, ATEST through 1 kOhm into 50 pF | delta_pct_fs; rows of the project: overlap_v (mux_overlap, the largest gate drive that both switches hold at once), break_error_cycles (mux_break), atest_ground_mv (mux_ground) and reset_drive_v (mux_reset) |
| psrr | AC from VIN to VOUT at 0.2 and 20 mA | psrr_1khz_db, the worse load, row psrr of the project; each load's figures at 1 kHz and 1 MHz printed |
| ccii | sense core alone, PG driven as a low-impedance voltage around the bias of a diode-connected replica unit | peaking_db of the Z current, 1 kHz to 1 GHz; with 30 mismatch samples at tt, sense_stability_mismatch, a row of the project |
| reg | DC load sweep at VIN 2.4, 3.3 and 3.6 V | vout_err_pct; with 30 mismatch samples at tt, vout_mismatch, a row of the project |
| step | 2 to 20 mA in 1 us, then 0.2 to 20 mA in 1 us | undershoot_mv, settle_us; idle_undershoot_mv (from 0.2 mA), row step_from_idle of the project; sense_settle_us (VSNS within 1 % FS) printed |
| release | 20 to 2 mA and 20 to 0.2 mA in 1 us | peak_pct, a row of the project; sense_settle_us after the release to 0.2 mA printed |
| loop | Tian's injection at VFB | pm_deg, ugf_mhz, gm_db |
| startup | VIN ramps from 0 in 10 us, in 1 us, in 100 us, and in 10 us with VREF arriving 30 us late, at 0.2 and 20 mA | settle_us, overshoot_pct; fast_overshoot_pct, fast_settle_us, late_overshoot_pct, late_settle_us (from VREF's arrival) and sense_settle_us (the sense current within 1 % of its final value), rows of the project; slow_overshoot_pct printed |
| line | VIN steps from 2.4 to 3.6 V and back with 10 us edges, then with 1 us edges, at 0.2 and 20 mA | dev_pct (10 us edges), line_transient, a row of the project; fast_peak_pct and fast_under_mv (1 us edges) printed |
| linereg | operating points at VIN of 2.4 and 3.6 V, at 0.2 and 20 mA, at every corner whatever its vdd | change_pct, VOUT's change in % of 1.8 V at the worse load, row line_regulation of the project |
| clamp | 0.2 mA of load and 0.1, 0.26, 0.5, 5 or 13 mA pushed into VOUT, Tian's injection at the link between the clamp's gate node and the shunt gate | pm_deg, clamp_phase_margin, a row of the project; ugf_mhz, gm_db, shunt_ma printed |
| ilim | 22 mA of load, one operating point; then VOUT held through 1 Ohm by a source that holds 0 V for 20 us and rises at 10 mV/us to 1.75 V, each hold read as the ramp passes it | vout_22ma_err_pct (row current_limit_22ma); limit_ma at 0, 0.9 and 1.7 V (row current_limit, and with 30 mismatch samples at tt, ss_hot and ff_cold, current_limit_mismatch); overload_sense_ua, the least sense current at 0, 0.4, 0.8, 1.2 and 1.7 V (row overload_sense) |
| ilimloop | VOUT held through 1 Ohm at 0, 0.9 and 1.7 V, and at the knee (`hold` of 1.8), where a load resistor bisected from the 1.7 V limit current leaves 0.1 % of the buffer's sink in the error amplifier's follower; Tian's injection at the link between the lift's drain and PG | pm_deg, row limit_phase_margin of the project, failed where the phase passes -180 degrees with gain above 0 dB; ugf_mhz, dc_gain_db, phase_low_deg (the least phase with gain), vout_v, iout_ma and the knee's load printed |
| short | 0.2 mA of load; a 1 Ohm short applied at 5 us, held 30 us and removed with 10 ns or 1 us edges (`edge`), 80 us of recovery | overshoot_pct (row short_recovery) and dev_50us_pct from 50 us after the removal (row short_recovery_settle); settle_us, the output and sense currents during the short and the clamp shunt's peak current printed |
| iq | 100 us transient at 0.2 mA | iq_ua; with 30 mismatch samples at tt, iq_mismatch, a row of the project |
| headroom | a command bench (`python3 -m mudsense.headroom`) that writes its deck from `benches/headroom.sp`: at 2.4 V (ss_cold, ss_hot) with VOUT 3% low at 20 mA, above 3 V (tt, ff_cold, ff_hot) at 0.2 mA. It finds each listed device of the sense core by its drain, gate and source nets, so that it reads the extracted core too, and prints a failing figure when one is missing | min_margin_mv, devices_listed, devices_read; rows headroom (25 mV at the five corners) and, with 30 mismatch samples at ss_cold and ff_hot, headroom_mismatch (10 mV) of the project |
| logic | a command bench (`python3 -m mudsense.logic`) on the test mux sequencer `rtl/mudsense_ctl.sv`. A Verilator testbench drives 200000 cycles of fixed-seed random TEST changes and RSTN pulses, some between two edges, against a reference model, and checks that the switches never both close, open for exactly two cycles between modes and ground ATEST in reset. An Icarus test holds RSTN low from time zero and fails on any unknown output | failures, the sum over both; row logic_bench. A missing tool, a build error or a testbench that prints no verdict fails the command |
| flow | a command bench (`python3 -m mudsense.flow`) that reads the reports of `make flow`: OpenSTA with the slow Liberty (ss, 1.44 V, -40 C) and then the fast one (ff, 1.95 V, -40 C) loaded alone, a 5 % derate, on the routed database with its parasitics, and the router's DRC, antenna and unrouted-net counts. A missing report or section fails the command | setup_slack_ns, hold_slack_ns, violations; rows logic_setup, logic_hold and logic_routing |
| model | a command bench (`python3 -m model.bench`) that writes its deck from `benches/model.sp`: operating points at 0.2, 2, 5, 10, 15 and 20 mA at -40, 27 and 85 C and the corner's own temperature, and .noise of VSNS from the load, 100 Hz to 1 MHz at 20 points a decade, at 0.2 and 20 mA. It fits the model of `model/sense.py` without the 10 mA point, fails the run when a res_high_po of the netlist shows no thermal noise (shorted dummies aside), and applies the two-point trim of `mudsense/trim.py` to the model fitted over temperature. It simulates the sense chain, the top without its controller, with the mux drivers at the controller's reset levels | agree_10ma_pct_fs, dr_db (an estimate from .noise), temp_err_pct_fs; the fit, the noise and the VSNS coefficient printed |
| model_mismatch | the model testbench with `--agreement`: the operating points at the corner's temperature alone, at 30 mismatch samples at tt | agree_10ma_pct_fs, row model_agreement_mismatch of the project |
| core | `signoff/sense_core.toml`: the sense core alone beside the pass device, VOUT held at 1.8 V, PG servoed so that the pass drain sits at VOUT, pass currents of 0.2 to 20 mA | ierr_pct_fs, the locked row of the drawn core |

## 8. Repository

| path | contents |
|---|---|
| `ip/` | one subcircuit a block, and the top |
| `layout/` | the Magic Tcl script that draws the sense core |
| `flow/` | the script, settings and constraints of the controller's stock OpenROAD flow |
| `crossings/` | the configuration of the crossings run |
| `benches/` | ngspice testbenches |
| `rtl/` | the test mux sequencer, with its testbenches in `rtl/tb/` |
| `mudsense/` | the two-point trim procedure and the headroom and logic command benches |
| `model/` | the behavioural sense model, its command bench and the load profiles |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `tools/` | the routed controller's SPICE writer, the merge of the core's parallel fingers, the spread of a row over its mismatch samples, the generators of the results table, of the datasheet's table of simulation time, of the curves and layout picture in `doc/img/` and of `doc/crossings.rst` |
| `doc/` | the datasheet, design review record, the crossings record, the worst mismatch samples by cause, the sense voltage over temperature, the load profile table, and a design note on each failure in `doc/failures/` |
