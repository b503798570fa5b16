# BSIM4 parameter check of the start-up at ss, -20 C

signoff's start-up file sets ng_nomodcheck, which hides BSIM4's own parameter checks. The former
weak pull-up (six pfet_01v8 of W = 0.42 um, L = 20 um in series) failed one of them: at ss,
-20 C the model bin of that device stops the run with "Fatal: Pclm = -0.00102272 is not positive".
An nfet_01v8 of the same size fails the same check ("Pclm = -0.00432268").

The present start-up has no device of that kind. Its long devices are W = 1 um or wider, and its
W = 0.42 um devices are at most 8 um long. The check was run on the start-up cell alone, biased
at an operating point (vdd 1.98 V, vg 1.4 V, vc 0.9 V, enabled), with the kit's models and no
start-up file, so that every check is active:

```
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -20
.include build/cells/bandgap_startup.spice
```

The same deck was also run with the corner file that `signoff sim` writes for ss_cold and
ss_high_cold in place of the `.lib` line.

| netlist | result at ss, -20 C |
|---|---|
| present start-up (schematic netlist) | no fatal error |
| former start-up with the six-device pull-up | "Pclm = -0.00102272 is not positive" |

The present cell still prints warnings that do not stop a run: "Eta0 is negative" for the
nfet_01v8 bins of Mhold (W 0.42, L 1) and Mkg3 (W 1, L 1), and "A2 = 1.008 is larger than 1" for
the pfet_01v8 bin of Mpen (W 0.42, L 1).
