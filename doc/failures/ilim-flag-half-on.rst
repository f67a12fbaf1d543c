Overload flag half on
=====================

In the first cut of ldo_ilim the flag's enable came straight from the
comparator's output D. Where the error amplifier and the limit shared PG,
D settled between the rails, and the flag current into VSNS was only
partly on.

Cause: near the knee the limit amplifier works in its linear range, so its
output holds no logic level, and a switch driven from it conducts in part.

Fix: FL, taken from D through XMPC, drives the switch that pulls REFSS
down as an analog gate, and a skewed inverter pair makes the flag's enable
ON from FL. The inverter trips near one NMOS threshold, below the level at
which the REFSS switch conducts, so the flag is fully on wherever the
limit pulls REFSS.

Figures: hand-run decks of the limit at tt during the design, schematic
with the sense core extracted. The finished circuit's figures are those of
the row overload_sense.
