# ota1_swing, attempt 3: a local cascode gate that squeezes the sources

Row ota1_swing (OTA1's swing per side to half gain, at least 200 mV at every corner; design review F5).

Change tried: the PMOS cascodes' gate from a local bias that leaves the PMOS sources 0.11 V of
drain-source voltage.

Run: a scratch copy of the swing deck (the ota1_ac deck's swing sweep), schematic, 2026-12-21 05:15
to 05:30.

Result: 201 mV per side at ss_hot, but the gain fell to 57 dB: a weaker OTA, as OTA2's first swing
attempt was. Not taken.

Analysis: at 1.08 V a PMOS source at vbp's density needs 0.24 V and its cascode 0.14 V above the
output, against 0.28 V available. Meeting the row needs a lower-density vbp with vbpc about 0.05 V
nearer vdd, whose noise cost attempt 1 shows. The row stays pending with its best figure as built:
125.3 mV per side at ss_hot, OTA1 extracted (clean-clone CI run C8).

Design notes: failure 18.
