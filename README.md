# arbsubvolt: sub-1 V bandgap reference for SKY130

A 0.600 V bandgap reference hard macro for the supply-monitor and thermal-sensor converters of a
SKY130 processor die, which buffer its output. It is a Banba current-mode bandgap: a PTAT current
(VT ln 8 / r_ptat, from a unit pnp_05v5 beside an array of eight) and a VBE current (VBE1 / r_vbe)
are summed by a cascoded PMOS mirror into an output resistor, so the output sits far below the
1.4 V minimum supply. Every resistor is res_xhigh_po, and every figure is untrimmed. Two static
pins select normal operation, the unit device's VBE on a test pad, or the core disabled for IDDQ.

```
                     vdd (1.4 to 1.98 V)
   +------------------+-----------------------+------------------------------+
   | cascoded mirror, gates on vg, cascodes on vc; uncascoded copy -> vnb, vc |
   |    ia |          ib |               iout |                               |
   |    va o          vb o                    o vref (2 pF)                   |
   |    Q1 x1    r_ptat + Q2 x8         r_out |                               |
   |  r_vbe_a      r_vbe_b                    |                               |
   +------------------------------------------+-------------------------------+
   va, vb --> bandgap_amp --> vg          bandgap_startup --> vg, vc
   va --> vbe_buffer --> gate --> vbe_pad  mode1, mode0 --> mode_decoder --> mode_drivers --> enables
```

| mode1 mode0 | mode | core | VBE buffer and pad gate |
|---|---|---|---|
| 0 0 | normal | on | off |
| 0 1 | VBE test | on | on |
| 1 0 | IDDQ | off, start-up held off | off |
| 1 1 | normal | on | off |

The disable is asserted at least 100 ns after code 10 appears and released at once, so a skewed
change between the two normal codes never disturbs the core.

## Results

Figures from `signoff run signoff/bandgap.toml` (verdict SIGNOFF OPEN), every block simulated from
its schematic, no block drawn yet. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.4 V, -20 C), ff_hot
(ff, 1.98 V, 100 C).

| row | limit | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|
| vref_typical, output (V) | 0.594 to 0.606 | 0.59943 | | | schematic |
| vref_corners, output (V) | 0.588 to 0.612 | 0.59943 | 0.59961 | 0.59697 | schematic |
| drift, box method -20 to 100 C (ppm/C) | at most 80 | 30.3 | 31.7 | 29.2 | schematic |
| line, 1.4 V against 1.8 V (%) | at most 0.5 | | 0.0033 | | schematic |
| psrr at 1 kHz (dB) | at least 40 | 84.2 | 86.3 | 82.2 | schematic |
| supply_current (uA) | at most 10 | 7.04 | | | schematic |
| startup, settling to 1% from a 10 us ramp (us) | at most 100 | 22.0 | 31.5 | 17.5 | schematic |
| phase_margin of the core loop (deg) | at least 45 | 59.3 | 53.2 | 66.2 | schematic |
| test_pad error in VBE mode (mV) | at most 3 | 0.157 | 0.183 | 0.128 | schematic |
| buffer_phase_margin (deg) | at least 45 | 71.8 | 71.7 | 72.9 | schematic |
| mismatch, sigma over mean of 30 samples (stretch) | at most 0.5% | 0.70% (missed) | | | schematic |
| iddq (nA, stretch) | at most 50 | | | 6.31 | schematic |
| modes: output in codes 00, 01 and 11 (V) | 0.588 to 0.612 | 0.59943 | 0.59961 | 0.59697 | schematic |
| modes: recovery from IDDQ to 1% (us) | at most 100 | 13.7 | 20.2 | 9.5 | schematic |
| modes: excursion on a skewed 00 to 11 change (%) | at most 1 | 0.035 | 0.175 | 0.024 | schematic |
| start-up, worst of 30 mismatch samples (us) | at most 100 | 22.3 | 32.1 | 17.9 | schematic |
| start-up release, share of nominal current (%) | 65 to 90 | 77.9 | 79.5 | 69.1 | schematic |
| net leakage onto vg at 100 C (nA) | at most 1 | | | 0.0022 | schematic |
| model_agreement, logic and flow rows | | not built | | | |

The last rows down from modes are the project's own. The signed-off model set drops the body
temperature coefficient of res_xhigh_po, so `make drift-tc` runs the drift deck on the kit's
`libs.tech/ngspice` set (tc1 = -1.47e-3/K). It reads 13.8 ppm/C at tt, 26.6 ppm/C at ss_cold and
17.1 ppm/C at ff_hot. The signed-off slope is centred near -26 ppm/C so that both stay well under
the limit. Every open item, met or not, stands in `signoff/pending`, which CI prints.

The mirrors, the amplifier's load and every PMOS in a bias or signal path are pfet_01v8_lvt, not
the pfet_01v8 that the specification names, because a long pfet_01v8 needs about 1.2 V of
source-gate voltage and leaves no headroom for a cascode at 1.4 V (`doc/notes/pfet-headroom.md`).

## Running

`signoff` is the project's sign-off command and is required (it is installed on the build machine,
with ngspice, xschem, Yosys and the SKY130 PDK under `$PDK_ROOT`). Its last line is the verdict,
and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `bash .ci/run` | installs the packages, builds everything from source and runs the tests (CI) |
| `make test` | the test command: unit tests, then `signoff run signoff/bandgap.toml` |
| `make sim BENCH=function CORNER=tt` | one bench at one corner while designing |
| `make drift-tc CORNER=tt` | the drift deck on the kit's `libs.tech/ngspice` set |
| `make schematics` | types the leaf schematics and symbols out from their device tables |

A whole CI run (`bash .ci/run` on a clean clone) took 139 s of wall time on 8 cores, of which the
spec check was 128 s.

## Layout of the project

| path | contents |
|---|---|
| `cells/*.devices` | device tables of the leaf cells, with the reason for each size |
| `cells/*.sch`, `cells/*.sym` | xschem schematics and symbols, typed out from the tables by `scripts/schematic.py` |
| `cells/bandgap_top.spice` | the hard macro, hand-written SPICE joining the blocks |
| `rtl/mode_decoder.sv` | the mode decoder, mapped by `rtl/mode_decoder.ys` to sky130_fd_sc_hd cells |
| `scripts/decoder_spice.py` | writes the mapped decoder as a SPICE netlist of the kit's cells |
| `benches/` | one ngspice deck for each group of figures |
| `measure/` | measurement code called from the decks' post scripts (drift, settling, loop gain, modes) |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `tests/` | unit tests, their inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | design review and design notes |

The specification was written from two theses (titles in translation): "Design of a CMOS voltage
reference circuit operated under low-power and low-supply-voltage conditions" (Pontifical Catholic
University of Peru, 2022), chapter 2 for the box-method coefficient and the Banba topology, and
"Analysis of leakage currents in MOS transistors" (Meritorious Autonomous University of Puebla,
2021), chapter 2 for the IDDQ budget.
