.. ==============================================================================
.. temperature.rst -- sense voltage over temperature after a 27 C trim
.. ==============================================================================

==============================
Sense voltage over temperature
==============================

1. Temperature coefficient
==========================

The sense current is the replica's copy of the load and stays flat over
temperature. The sense voltage is that current in the 12.5 kOhm res_high_po
resistor, so it follows the resistor's body, which the kit's model gives a
first-order coefficient of 0.514e-3 per K and a second-order one of
1.22e-6 per K squared about 30 C. The model gives the contact heads no
temperature coefficient.

The table below gives VSNS and the sense current at 20 mA of load at the
three temperatures of the model testbench, at each corner's process and
supply, and the resulting coefficient of VSNS from -40 to 85 C. The ss and
ff corners share one temperature chain each, because the testbench runs
-40, 27 and 85 C at the corner's process and supply.

.. list-table:: VSNS and sense current at 20 mA
   :header-rows: 1

   * - Corners
     - VSNS at -40 / 27 / 85 C (V)
     - Sense current at -40 / 27 / 85 C (uA)
     - VSNS coefficient (ppm/K)
     - temp_err_pct_fs (% FS)
   * - tt, 3.3 V
     - 0.4871 / 0.5003 / 0.5158
     - 40.036 / 40.029 / 40.026
     - 459.5
     - 3.113
   * - ss_cold, ss_hot, 2.4 V
     - 0.5492 / 0.5642 / 0.5818
     - 39.990 / 39.996 / 39.997
     - 463.2
     - 3.124
   * - ff_cold, ff_hot, 3.6 V
     - 0.4192 / 0.4305 / 0.4439
     - 40.036 / 40.029 / 40.029
     - 459.0
     - 3.111

Over the whole range the sense current moves by 0.02 % of its value, and
VSNS by 5.7 %. After the two-point trim at 2 and 20 mA taken at 27 C, the
model fitted over the three temperatures reads -2.6 % FS at -40 C and
+3.1 % FS at 85 C at full scale (tt), so the stretch row temperature_trim
(0.5 % FS) is missed by a factor of six at every corner. The error is a
gain error, so a trim at the temperature of use removes it.

2. Current tilt
===============

The current is not tilted to cancel the resistor. The untrimmed rows
sense_untrimmed (2 % FS) and sense_mismatch (4 % FS) judge the sense current
at every corner, including -40 and 85 C. A current falling by 460 ppm/K
would read +3.1 % FS at -40 C and -2.7 % FS at 85 C at full scale before any
mismatch, beyond the 2 % FS of sense_untrimmed at both ends, while the
present current stays within 0.09 % FS (sense_untrimmed at ff_cold). A tilt
would also need a temperature-dependent current into or out of Z beside the
replica's copy, with its own spread and mismatch.

3. Short resistor units
=======================

Because the heads carry no coefficient in the kit's model, units whose
heads hold a large share of the resistance have a smaller coefficient.
Alone at tt, one 1.41 by 12.36 um unit of the present resistor moves by
461 ppm/K from -40 to 85 C, and one 1.41 by 0.5 um unit by 217 ppm/K. A
trial replaced the four present units with 32 units of 1.41 by 0.5 um in
series (12.58 kOhm at 27 C) in a patched copy of the project and ran the
model testbench on the schematic. The table below compares it with the same
run on the unchanged schematic.

.. list-table:: Sense resistor trial at tt, schematic
   :header-rows: 1

   * - Sense resistor
     - VSNS coefficient (ppm/K)
     - temp_err_pct_fs (% FS)
     - agree_10ma_pct_fs (% FS)
   * - four units of 1.41 by 12.36 um (present)
     - 459.5
     - 3.112
     - 0.0006
   * - 32 units of 1.41 by 0.5 um (trial)
     - 215.5
     - 1.463
     - 0.0007

The trial halves the error and still misses the row by a factor of three.
It was not kept, because the gain rests on heads that the model leaves
without a coefficient, and the heads bring their own mismatch term and the
spread of the contacts into the sense rows. The widths that the kit offers
for res_high_po (0.35 to 5.73 um) share one body coefficient, and a wide
short unit (5.73 by 0.5 um, 208 ppm/K alone) gives no more.

4. Runs
=======

The table below lists the runs behind the figures above. None of them is
part of the sign-off run.

.. list-table::
   :header-rows: 1

   * - Figures
     - Run
     - Netlist
   * - VSNS, sense current, coefficient and temp_err_pct_fs at the five corners
     - ``signoff sim signoff/mudsense.toml model --corner CORNER --samples 0`` for tt, ss_cold, ss_hot, ff_cold and ff_hot; temp_err_pct_fs from the model fitted to those runs
     - schematic with the sense core extracted
   * - resistor trial and its reference
     - ``signoff sim signoff/mudsense.toml model --corner tt --schematic --samples 0`` on two copies of the project, one with the trial resistor in ``ip/sense_res.sp``
     - schematic
   * - single units
     - ngspice operating points of one res_high_po unit at -40, 27 and 85 C with the tt models
     - kit model alone

The temperature chain was not run with mismatch samples, and no resistor
other than res_high_po was tried.
