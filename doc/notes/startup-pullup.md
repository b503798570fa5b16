# Start-up pull-up drew 0.54 uA

A single pfet_01v8 of W = 0.42 um, L = 20 um as the start-up's weak pull-up drew 0.54 uA once the
threshold device had released the kick, against a budget of 0.3 uA for the whole start-up.

Fix: six such devices in series, which draw 89 nA at tt, 23 nA at ss_cold and 135 nA at ff_hot
(operating point of the release deck with a 0 V probe in series with the stack).
The start-up's static current after release is 0.27 uA at tt.
