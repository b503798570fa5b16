=====================================
arbsubvolt 0.600 V bandgap reference
=====================================

The arbsubvolt macro is a 0.600 V bandgap reference for the supply-monitor and thermal-sensor
converters of a SKY130 processor die. It is a Banba current-mode bandgap. A PTAT current
(VT ln 8 / r_ptat, from a unit pnp beside an array of eight) and a VBE current (VBE / r_vbe) are
summed by a cascoded PMOS mirror into an output resistor, so the output sits far below the 1.4 V
minimum supply. The output is untrimmed. It is a high-impedance node filtered at 6.5 us, and every
converter buffers it. Two static pins select normal operation, the unit pnp's VBE on a test pad,
or the core disabled for IDDQ.

Block diagram
=============

::

                          vdd
     +--------------------+---------------------+--------------------+
     | bandgap_core: cascoded PMOS mirror (vg, vc), three branches   |
     |     Q1, r_vbe_a       r_ptat, Q2 x8, r_vbe_b     r_out, Cfilt --+--> vref
     +------------+-------------------+------------------------------+
                  | va                | vb
                  +----> bandgap_amp <+ ----> vg
                  |      bandgap_startup ---> vg, vc (power-up only)
                  +----> vbe_buffer --> pad gate -----------------------> vbe_pad
     mode1, mode0 ---> mode_decoder ---> mode_drivers ---> dis, dis_b, en, en_b
                          vss

The error amplifier holds va equal to vb, so the branch current is VBE1 / r_vbe + VT ln 8 / r_ptat.
The output branch copies it into r_out (360 kOhm at tt, the model bench's fit in the sign-off run
named below) with an 18 pF MIM capacitor across it.
The start-up pulls vg low until a replica of the branch current passes 65 to 90% of its nominal
value, and is re-armed on every return from IDDQ. In VBE mode a unity-gain buffer copies va to
the pad through a transmission gate, with its feedback sensed on the pad side of the gate.

Pins
====

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - pin
     - type
     - function
   * - vdd
     - supply
     - 1.4 to 1.98 V
   * - vss
     - ground
     - substrate and ground
   * - vref
     - analog out
     - 0.600 V reference, high impedance, for gate loads only
   * - vbe_pad
     - analog out
     - unit pnp's VBE in code 01, high impedance (gate open) in every other code
   * - mode1
     - digital in
     - mode select, static CMOS level on vdd
   * - mode0
     - digital in
     - mode select, static CMOS level on vdd

Modes
=====

.. list-table::
   :header-rows: 1
   :widths: 12 14 30 30

   * - mode1 mode0
     - mode
     - core
     - VBE buffer and pad gate
   * - 0 0
     - normal
     - on
     - off
   * - 0 1
     - VBE test
     - on
     - on
   * - 1 0
     - IDDQ
     - off, start-up held off
     - off
   * - 1 1
     - normal
     - on
     - off

The disable is asserted at least 100 ns after code 10 appears on the pins and is released at
once. A skewed change between the two normal codes (00 and 11) passes through 10 for less than
that, so it never disturbs the core.

Operating conditions
====================

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - parameter
     - min
     - max
   * - supply vdd (V)
     - 1.4
     - 1.98
   * - junction temperature (C)
     - -20
     - 100
   * - capacitance on vref (pF)
     - 0
     - 2
   * - DC current out of vref (nA)
     - 0
     - 0.3
   * - tester load on vbe_pad, resistance (MOhm)
     - 10
     -
   * - tester load on vbe_pad, capacitance (pF)
     - 50
     - 50

The VBE buffer takes its dominant pole from the pad's capacitance. With the pad open or lightly
loaded it rings or oscillates, so vbe_pad must carry the tester's 10 MOhm and 50 pF whenever code
01 is driven.

vref is r_out in parallel with the output cascode, so each nanoampere drawn from it lowers the
output by about 0.36 mV. Every figure below is simulated with 2 pF on vref and with 10 MOhm and
50 pF on vbe_pad.

Electrical characteristics
==========================

Every figure below is from the clean-clone CI run of ``signoff run signoff/bandgap.toml`` at
commit c16234c, which met every row at every corner. "macro" is the whole macro with every block
simulated from its layout extraction (capacitance only) and the decoder from the extraction of its
routed layout, joined by the top level's schematic with each strap's extracted capacitance, with
2 pF on vref and 10 MOhm and 50 pF on vbe_pad. The whole drawn macro, extracted as one cell, reads
0.60159, 0.60143 and 0.59953 V in normal mode, settles in 38.1, 58.6 and 30.0 us from a 10 us ramp
at tt, ss_cold and ff_hot, and draws 7.09 uA at tt (``signoff run signoff/bandgap_macro.toml`` in
the same CI run).
Rows marked "model" are figures of the Verilog-A model fitted at the corner. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.4 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V,
100 C, resistors and capacitors low).

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 12

   * - parameter
     - limit
     - tt
     - ss_cold
     - ff_hot
     - from
   * - output voltage (V)
     - 0.588 to 0.612
     - 0.60159
     - 0.60143
     - 0.59952
     - macro
   * - drift, box method, -20 to 100 C (ppm/C)
     - at most 80
     - 23.5
     - 24.6
     - 22.8
     - macro
   * - drift with tc1 = -1.47e-3/K on the resistors (ppm/C)
     - at most 80
     - 21.8
     - 22.2
     - 21.3
     - model
   * - drift with tc1 = -2.47e-3/K on the resistors (ppm/C)
     - at most 80
     - 39.5
     - 40.2
     - 38.7
     - model
   * - output at 1.4 V against 1.8 V (%)
     - at most 0.5
     -
     - 0.0032
     -
     - macro
   * - PSRR at 1 kHz (dB)
     - at least 40
     - 78.8
     - 73.4
     - 73.5
     - macro
   * - supply current, normal mode (uA)
     - at most 10 at tt
     - 7.09
     - 6.06
     - 8.34
     - macro
   * - start-up, settling to 1% after a 10 us supply ramp (us)
     - at most 100
     - 38.3
     - 58.3
     - 30.2
     - macro
   * - start-up, worst of 30 mismatch samples (us)
     - at most 100
     - 39.2
     - 59.0
     - 32.8
     - macro
   * - output after power-up, 30 mismatch samples (V)
     - 0.588 to 0.612
     - 0.5963 to 0.6055
     - 0.5954 to 0.6055
     - 0.5942 to 0.6033
     - macro
   * - output after a 20 us collapse and return, 30 mismatch samples (V)
     - 0.588 to 0.612
     - 0.5963 to 0.6054
     - 0.5947 to 0.6048
     - 0.5942 to 0.6033
     - macro
   * - return to 1% after a 20 us collapse, worst of 30 samples (us)
     - at most 100
     - 35.6
     - 55.4
     - 22.6
     - macro
   * - largest output during power-up, 1 us ramp and 10 us return after a collapse (V)
     - at most 0.66
     - 0.6016
     - 0.6011
     - 0.6501
     - macro
   * - largest output, 10 us ramp and 1 us return, worst of 30 mismatch samples (V)
     - at most 0.66
     - 0.6055
     - 0.6055
     - 0.6549
     - macro
   * - phase margin of the core loop (deg)
     - at least 45
     - 59.8
     - 53.1
     - 66.5
     - macro
   * - phase margin of the VBE buffer (deg)
     - at least 45
     - 73.4
     - 73.6
     - 73.6
     - macro
   * - test pad against VBE in normal mode (mV)
     - at most 3
     - 0.167
     - 0.208
     - 0.130
     - macro
   * - test pad settling to 0.1% after code 01 (us)
     -
     - 8.7
     - 12.6
     - 6.5
     - macro
   * - largest output excursion on entering or leaving code 01 (%)
     - at most 1
     - 0.536
     - 0.633
     - 0.458
     - macro
   * - output sigma over mean, 30 mismatch samples (%)
     - at most 0.5 (stretch)
     - 0.3868
     -
     -
     - macro
   * - supply current in IDDQ mode, settled (nA)
     - at most 50 (stretch)
     -
     -
     - 6.15
     - macro
   * - recovery from IDDQ to 1% of final (us)
     - at most 100
     - 34.0
     - 52.3
     - 22.4
     - macro
   * - delay from code 10 to the disable (ns)
     - at least 100
     - 264
     - 459
     - 243
     - macro
   * - start-up release, share of nominal current (%)
     - 65 to 90
     - 75.6
     - 79.3
     - 80.4
     - macro
   * - net leakage onto the mirror gates at 100 C (nA)
     - at most 1
     - 0.0040
     - 0.0024
     - 0.0055
     - macro
   * - model against transistors, -20 to 100 C at 1.8 V (mV)
     - at most 1
     - 0.104
     - 0.037
     - 0.166
     - model

Supply current in each mode
===========================

The supply current in each code is read from the modes bench of the same run, which steps the pins
through the codes after power-up. The IDDQ figure there is taken 80 to 100 us after code 10 is
driven. The settled IDDQ row above is read 150 to 200 us after a power-up in code 10.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - code
     - tt
     - ss_cold
     - ff_hot
   * - 00, normal (uA)
     - 7.09
     - 6.06
     - 8.34
   * - 01, VBE test (uA)
     - 63.0
     - 53.0
     - 74.8
   * - 10, IDDQ (nA)
     - 1.90
     - 1.46
     - 6.96
   * - 11, normal (uA)
     - 7.09
     - 6.06
     - 8.34

Noise
=====

The output noise is simulated by ``.noise`` on the macro as in the table above, in normal mode
with 2 pF on vref. The pnps' base-current flicker noise dominates below some kHz, and the error
amplifier's input pair adds thermal noise above (design note on the output noise). The sign-off
models make the bodies of res_xhigh_po noiseless; counted separately, they add about 2% at 1 kHz
and 4% from 10 Hz to 100 kHz, which the figures below leave out.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - from
   * - output noise density at 1 kHz (nV/rtHz)
     - 1116
     - 1113
     - 1105
     - macro
   * - output noise, 0.1 to 10 Hz (uV rms)
     - 65.6
     - 66.5
     - 62.1
     - macro
   * - output noise, 10 Hz to 100 kHz (uV rms)
     - 123.7
     - 117.0
     - 129.1
     - macro

Typical curves
==============

The curves are drawn by ``scripts/datasheet_plots.py`` (``make datasheet-plots``) from the run
folders of the sign-off run named above, on the macro as in the table.

.. figure:: datasheet/vref_temperature.png

   Output against temperature at the three corners.

.. figure:: datasheet/vref_supply.png

   Output and supply current against supply at tt and 27 C, on a 1 mV/us ramp from 2.0 V down
   to 1.2 V.

.. figure:: datasheet/psrr.png

   Supply rejection against frequency at the three corners.

.. figure:: datasheet/startup.png

   Output during power-up from a 10 us supply ramp at the three corners.

.. figure:: datasheet/mismatch.png

   Output over 30 fixed-seed mismatch samples at tt.

.. figure:: datasheet/noise.png

   Output noise density at the three corners, with 2 pF on vref.

Production test
===============

VBE measurement
---------------

The pad carries the unit pnp's VBE at the core's own bias, which gives the die temperature and
checks the PTAT core without trimming anything.

1. Apply vdd and leave the pins at code 00 for at least 100 us, so that the core has settled.
2. Load vbe_pad with 10 MOhm and 50 pF.
3. Drive code 01 (mode1 low, mode0 high). The core stays on and vref holds its value.
4. Wait at least 50 us before reading the pad. The buffer's tail current ramps in over about 20 us,
   and the pad settles to 0.1% within 6.5 to 12.7 us (testpad bench, whole macro extracted, at
   tt, ss_cold and ff_hot).
5. Read vbe_pad. It equals the unit pnp's VBE in normal mode within 3 mV at every corner
   (0.208 mV at worst in the sign-off run). VBE falls by about 1.6 mV/K. The unit pnp's
   parameters in the model's table give VBE against temperature at each corner.
6. Return to code 00. The buffer and the pad gate turn off, and the pad floats. Entering and
   leaving code 01, from 00 or from 11, moves vref by at most 1% (project row
   modes_test_excursion, 0.46 to 0.64% at tt, ss_cold and ff_hot in the sign-off run), for some
   microseconds.

In code 01 the buffer's tail current flows, and the macro draws 53 to 75 uA over the corners
(table of supply current). The supply current limit applies to the normal mode only.

IDDQ measurement
----------------

1. Drive code 10 (mode1 high, mode0 low). The core is disabled at least 100 ns later, vg and vc
   are pulled to vdd, and the amplifier and buffer tails to ground.
2. Wait at least 100 us, so that the filter capacitor and the core's nodes have discharged.
3. Measure the supply current. The limit is 50 nA at 1.98 V and 100 C (6.15 nA in the sign-off
   run, settled).
4. Return to code 00 or 11. The start-up re-arms and the output is within 1% of its value
   52.3 us later at worst.

Model
=====

``model/bandgap.va`` is a Verilog-A model of vref against temperature and supply, for the
converters' decks. It computes the unit pnp's VBE at its own emitter current from its saturation
current, emission coefficient, temperature exponent and band gap, and the PTAT current from
eta VT ln 8 across r_ptat. The resistors are absolute values with one temperature coefficient, so
the branch current and VBE follow the absolute resistance. The loop holds vb at va plus the
amplifier's residual offset, and the output adds a straight line slope against supply. vref is
driven through r_out with the 18 pF filter across it, so a converter's input sees the macro's
own output impedance.

The parameters are fitted at each corner by the ``model`` bench from simulations of blocks alone:
the core's pnps at fixed emitter currents over temperature, its resistors at their working
voltages, the error amplifier at the core's common mode, and a supply sweep of the macro. The
macro's own output against temperature is used only for the comparison.

The fitted parameters of the sign-off run named above (tnom = 27 C, ratio = 8, vdd_nom = 1.8 V):

.. list-table::
   :header-rows: 1
   :widths: 12 40 14 14 14

   * - parameter
     - meaning
     - tt
     - ss_cold
     - ff_hot
   * - is
     - saturation current of the unit pnp (A)
     - 5.363e-18
     - 4.618e-18
     - 6.496e-18
   * - n
     - emission coefficient
     - 1.0124
     - 1.0128
     - 1.0127
   * - xti
     - temperature exponent of is
     - 5.570
     - 5.555
     - 5.575
   * - eg
     - band gap (V)
     - 1.1093
     - 1.1102
     - 1.1085
   * - eta
     - PTAT slope over the ideal VT ln 8
     - 1.0122
     - 1.0127
     - 1.0118
   * - r_ptat
     - r_ptat at 27 C (kOhm)
     - 72.03
     - 82.81
     - 61.25
   * - r_vbe
     - r_vbe at 27 C (kOhm)
     - 734.81
     - 844.80
     - 624.82
   * - r_out
     - r_out at 27 C (kOhm)
     - 360.21
     - 414.13
     - 306.29
   * - tc1
     - first-order coefficient of the resistors (1/K)
     - -5.99e-06
     - -5.86e-06
     - -6.16e-06
   * - tc2
     - second-order coefficient (1/K2)
     - -1.62e-07
     - -1.58e-07
     - -1.66e-07
   * - vos
     - amplifier offset, vb - va (uV)
     - -24.5
     - -24.4
     - -25.7
   * - vos_tc
     - offset coefficient (nV/K)
     - -249.8
     - -240.6
     - -279.7
   * - line
     - output slope against supply (mV/V)
     - 0.047
     - 0.044
     - 0.089

Compile the model with OpenVAF (``openvaf model/bandgap.va -o bandgap.osdi``, or ``make model``),
load it in the deck's control block with ``pre_osdi bandgap.osdi``, and place it with a card of
the corner::

    .model bandgap_tt bandgap tnom=27 is=... r_out=... line=...
    nref vdd vss vref bandgap_tt

The card of each corner is written by ``signoff sim signoff/bandgap.toml model --corner CORNER``
into the bench's run folder as ``bandgap_CORNER.mod``. The model follows ``.temp`` and the supply.
The sign-off models of res_xhigh_po carry no body temperature coefficient, so the fitted tc1 holds
only the resistor heads' share. Setting tc1 = -2.47e-3 and tc2 = 2.7e-6 gives the pessimistic
silicon case (drift below). The offset term is linear, so the model holds near the amplifier's
real offset of some tens of microvolts. With one finger of the input pair drawn on the wrong side
(about 9.9 mV of offset) it agreed within 0.62 mV at tt (``signoff sim signoff/bandgap.toml model
--corner tt`` on a patched copy of the tree of 5e33b68), and with the amplifier's load drawn 20%
unequal (6.5 mV) within 0.28 mV at tt and ff_hot on a patched copy of 93a54ae. On the former design,
with a single load device at 20 um (26 mV of offset), it was 65 mV off at tt.

Layout
======

Every block is drawn. The core (the mirrors, the pnps, the resistors and the filter capacitor) is
simulated on its extraction in every figure above. It measures 408.43 by 82.42 um (33673 um2,
signoff's area figure in the CI run at c16234c). The
nine pnps form a 3 by 3 common centroid with Q1 at the centre. The 264 resistor units, 10 um long,
stand in five rows with end dummies, and r_vbe_a, r_vbe_b and r_out are dealt through every row. The stacked mirror devices
stand in four interdigitated rows, centroidal for branches a, b and the output, and the cascodes in
one, each row with a dummy at either end. The filter capacitor stands over the resistor array with
its bottom plate on vss. The start-up, the VBE buffer, the drivers and the routed decoder are
simulated on their extractions too, and so is the amplifier, whose input pair stands in four
common-centroid rows. The README gives each block's size, matching and own row.

.. figure:: bandgap_core.png

   The drawn core.

.. figure:: bandgap_amp.png

   The error amplifier: the input pair in four common-centroid rows under the compensation
   capacitor, the stacked load above.

.. figure:: bandgap_startup.png

   The start-up: transistors on the left, the sense and shunt resistor units on the right.

.. figure:: vbe_buffer.png

   The VBE buffer: the PMOS sources above, the input pair with the vb dummy gate below.

.. figure:: mode_drivers.png

   The mode drivers.

Floorplan and integration
=========================

The hard macro measures 426.01 by 224.99 um (95,848 um2, signoff's area figure in the CI run at
c16234c). The core lies across the top, with a
channel of metal4 straps under it. The VBE buffer, the error amplifier and the start-up stand
under the channel, and the decoder and drivers in a pocket at the lower right, inside a p-tap
ring of their own. A p-tap ring on vss runs round the whole macro.

.. figure:: bandgap_top.png

   The hard macro: the core at the top, the VBE buffer, the amplifier and the start-up under the
   channel, the drivers and the decoder at the lower right.

Pins are labelled on the metal named, at the macro's edge. Positions are from the macro's lower
left corner.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 20

   * - pin
     - layer
     - edge
     - centre (um)
   * - vdd
     - metal4
     - left
     - y = 134.22
   * - vss
     - metal4
     - left
     - y = 127.72
   * - vref
     - metal2
     - left
     - y = 136.97
   * - vbe_pad
     - metal3
     - bottom
     - x = 190.42
   * - mode1
     - metal3
     - right
     - y = 28.10
   * - mode0
     - metal3
     - right
     - y = 26.74

The macro uses li1 to metal4, which the LEF abstract (written by Magic from the layout) gives as
obstructions. The die may route over the macro on metal5 only, with static or slowly changing
nets. No clock or fast digital net should cross the upper half, where the core's high-impedance
nodes and vref lie.

Integration rules:

- Supply. The supply rejection is at least 73 dB at 1 kHz but falls to 36 to 40 dB between 55 and
  80 kHz, where the core loop's gain crosses unity (psrr bench of the sign-off run). A supply
  ripple of 10 mV there moves vref by up to 0.16 mV (0.03%). vdd should be decoupled at the pin
  so that its ripple from 10 kHz to 1 MHz stays within that.
- Substrate. The pnps' collectors are the substrate. Digital switching should stay outside the
  macro's ring, with the die's own substrate taps on vss around it.
- vref. It leaves on metal2 between two vss lines over a vss plate. Route it to each converter
  the same way, shielded by vss on both sides, and into a gate or a buffer only: every nanoampere
  drawn from it lowers the output by about 0.36 mV. The route's capacitance adds to the 18 pF
  filter and needs no limit for stability, but every figure here is simulated with 2 pF.
- Mode pins. mode1 and mode0 are static CMOS levels of vdd and may come over long wires; each has
  an antenna diode (diode_pw2nd_05v5, 0.66 by 0.66 um) at the right edge.
- vbe_pad. It goes to a test pad, loaded with 10 MOhm and 50 pF whenever code 01 is driven, and
  floats outside code 01.

Departures from the specification
=================================

The mirrors, the amplifier's load and every PMOS in a bias or signal path are pfet_01v8_lvt, not
pfet_01v8. A long pfet_01v8 needs about 1.2 V of source-gate voltage and leaves no headroom for a
cascode at 1.4 V (design note "pfet_01v8 has no headroom at 1.4 V").

The error amplifier's input pair is nfet_01v8, not nfet_01v8_lvt. A pair of standard threshold
leaves the input devices more drain-source voltage at the slow corner, 1.4 V and -20 C, which
keeps the supply rejection under mismatch there. Its tail then has less headroom at 100 C (design
note "Supply rejection over mismatch at sf, 1.4 V, -20 C").

The core mirrors, the uncascoded copy, the vc diode, the amplifier's load and the start-up's
replica are stacks of two L = 20 um devices, because the kit's 1.8 V models end at L = 20 um. The
output's spread before trim is then 0.4120% sigma over mean over 30 fixed-seed samples at tt in
the sign-off run, under the 0.5% of the stretch row, and 0.423% over 300 samples (``make
mismatch-long`` at a05a054, every block extracted), a 3-sigma spread of 1.27% against the
specification's 1.5%. The one-shot trim of r_out that removes this spread is later
work.

The sign-off models of res_xhigh_po carry no body temperature coefficient, so the drift figures
above are those of resistors without one. With the coefficient put back into the model, the
drift reads 21.3 to 22.2 ppm/C at the libs.tech/ngspice value (tc1 = -1.47e-3/K) and 38.7 to
40.2 ppm/C at the value of the sign-off set's own model line (tc1 = -2.47e-3/K), over tt, ss_cold
and ff_hot. Both are held to 80 ppm/C at every corner.

Outside the sign-off corners, at the seven crossings of process, supply and temperature (``make
crossings`` at bf5ea06, figures in the design note "Crossings of the specification's ranges"),
every row is met nominal on the drawn design with every block extracted, and the start-up releases
at 67.4 to 86.8% of nominal current. Over 30 mismatch samples at ss, 1.98 V, -20 C the release
stays within 85.5 to 88.0% and the power-up peak under 0.6334 V. At sf, 1.4 V, -20 C, where the
amplifier's input device has the least headroom, the supply rejection at 1 kHz reads 58.0 dB in
the worst of 30 samples and 71.0 dB nominal.
