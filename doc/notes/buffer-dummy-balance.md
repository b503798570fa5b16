# Power-up peak rose with the VBE buffer's tail held at tail_ref

Once the buffer's tail was held at tail_ref while off (design note on entering and leaving the VBE
test mode), the power-up peak of the peak bench rose from 0.653 to 0.695 V at ss, 1.98 V, -20 C with
res and cap low, and from 0.628 to 0.656 V at ff_hot (extracted core, other blocks on their
schematics, `signoff sim crossings/bandgap.toml peak --samples 0`). The input device on va now had
its channel on a node that follows va, so node a saw little of its 4.4 pF at power-up, while the
dummy gate on vb, M32, still had its channel on vss and loaded node b with the whole of it. va ran
ahead of vb by 100 to 150 mV while the core came up, and the amplifier pulled vg further past its
working point.

Fix: M32's source and drain are on tail_ref too, so nodes a and b carry the same load in every mode
and through power-up. The peak then read 0.618 V at ss_high_cold and 0.631 V at ff_hot in the same
configuration. M32's channel does not move between modes, because tail_ref does not.
