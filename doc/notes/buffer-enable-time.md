# VBE buffer took 11 us to enable

Starting from bias nets clamped to vdd, 1.2 uA of reference current had to slew about 46 pF of
source-device gates on vbp.

Fix: the clamps pull the bias nets to vss, so the diode charges vbp at high current on enable. The
pad now settles within 1 mV in 0.9 to 1.8 us, at the cost of a 36 to 73 mV overshoot in the first
microsecond.
