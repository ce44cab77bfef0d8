# ota1_swing, attempt 2: larger boosters to lower the fold nodes

Row ota1_swing (OTA1's swing per side to half gain, at least 200 mV at every corner; design review F5).

Change tried: OTA1's boosters at w = 6 um, l = 2 um, to lower the fold nodes.

Run: a scratch copy of the swing deck (the ota1_ac deck's swing sweep), schematic, 2026-12-21 05:15
to 05:30.

Result: 198 to 212 mV per side at ss_cold, but only 2 mV more at ss_hot; noise 23.5 uV. The row
stays unmet at ss_hot. Not taken.

Design notes: failure 18.
