# VBE buffer leaks through its lvt devices when off

With the buffer disabled, its lvt PMOS sources and cascodes leaked at zero gate-source voltage,
about 10 nA through the output branch into the output clamp, 14.6 nA at ff_hot in all.

Fix: a pfet_01v8 header (gate on en_b) feeds every lvt PMOS from a switched rail, which brought the
current to 1.2 nA. The clamps that first pulled the bias nets to vdd then kept the rail charged
through the lvt diodes, so the bias nets are clamped to vss instead, which gives 0.10 nA.
