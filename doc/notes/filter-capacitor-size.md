# Output filter at 18 pF

With the stacked core, the wider input pair and the start-up whose pull-up copies the core
current, the output overshot again during power-up. On the extracted core the peak bench read
0.6633 V at ff_hot from its 1 us ramp against the startup_peak limit of 0.66 V, and 0.6598 V at tt;
the startup bench's 10 us ramp read 0.6606 V at ff_hot (`signoff sim signoff/bandgap.toml peak
startup --samples 0`). The schematic core gave 0.6626 V and 0.6603 V at ff_hot. The larger pair
puts more gate load on nodes a and b, so they lag the branch current for longer after the kick
lets go, and the output branch passes the overshoot to vref.

Trials on the schematic core, before the start-up's weak pull-up was added (design note "Start-up
after a brownout at sf, 1.4 V, -20 C"), largest output at ff_hot and settling at ss_cold:

| Cfilt | peak bench (V) | startup bench peak (V) | settling at ss_cold (us) |
|---|---|---|---|
| 10.8 pF, six units | 0.6626 | 0.6603 | 49.8 |
| 14.4 pF, eight units | 0.6253 | 0.6238 | 57.5 |
| 16.2 pF, nine units | 0.6104 | 0.6094 | 62.1 |
| 18 pF, ten units | 0.5983 | 0.5976 | 66.1 |
| 21.6 pF, twelve units | 0.5970 | 0.5970 | 74.0 |

Fix: ten 30 by 30 um MIM units (18 pF), five columns of two over the resistor array, which the core
already had room for, so the area is unchanged. With r_out the filter is 6.5 us. The start-up is
slower for it, 62 us at ss_cold against the startup limit of 100 us on the extracted core, and the
Verilog-A model's c_out follows.

The weak pull-up that was added afterwards for the start-up after a brownout strengthens the kick
at the highest supply, so the output overshoots again at ff_hot, within the limit: in the CI run
at 93a54ae the peak bench reads 0.6277 V there and the worst of 30 mismatch samples 0.6293 V, and
the startup bench settles in 62.4 us at ss_cold.

