# Drop columns in the VBE buffer layout

The buffer's script places most of its drops and risers in free metal3 columns along tracks and
gate bars. With the columns 0.64 um apart, the spacing that `draw_buses` checks, `signoff run
signoff/vbe_buffer.toml` failed DRC with 12 errors of met3.2 in Magic and two of m3.2 in KLayout
(metal3 spacing under 0.3 um). At both places a drop's via3 pad (0.38 um) on its bus stood level
with the via2 pad (0.34 um) where a drop of another net began beside it, 0.29 um apart.

Fix: the script's free columns stand 0.7 um apart, which leaves at least 0.3 um between any two
pads of different nets.
