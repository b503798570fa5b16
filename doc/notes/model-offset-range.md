# Model off by 65 mV with a large amplifier offset

With the amplifier's load mirror output drawn at twice its width (Mout at W = 20 um), the error
amplifier holds its inputs 26 mV apart at tt. The model bench fitted that offset and the model read
0.4317 V, but the macro on transistors read about 0.479 V, so model_agreement missed by 65.5 mV, and
the bench ran 8 to 10 minutes at each corner instead of 2 to 3.

Cause: the model treats the offset as a small signal. It adds vos to the PTAT voltage across
r_ptat and solves the branch currents in two closed-form passes, which holds for the real offset
(about 14 uV) but not where the offset is a tenth of the PTAT voltage and moves the pnps' currents
far from their fitted range.

Fix: none in the model, whose use is the macro as designed. The datasheet states the range. The
planted fault is the same device at W = 12 um (6.9 mV of offset), where the model agrees within
0.34 mV at every corner and its output (0.558 V at tt) leaves the model_vref window
(`signoff sim signoff/bandgap.toml model --corner tt` on a patched copy).
