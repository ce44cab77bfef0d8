# ota1_swing, attempt 1: PMOS sources from their own bias

Row ota1_swing (OTA1's swing per side to half gain, at least 200 mV at every corner; design review F5).

Change tried: OTA1's PMOS current sources biased from a reference of their own at 0.125 uA/um,
a lower current density than vbp's, so that each source needs less headroom above the output.

Run: a scratch copy of the swing deck (the ota1_ac deck's swing sweep), schematic, 2026-12-21 05:15
to 05:30.

Result: 159 mV per side at ss_hot, with 4 to 7 dB more gain. The input-referred noise rose to 25.5
uV at ff_hot, over the noise row's 25 uV. Not taken.

Design notes: failure 18.
