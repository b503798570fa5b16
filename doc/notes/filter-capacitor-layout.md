# Output filter capacitor in the core layout

The first placement of the MIM array landed 66 um right of and 32 um above its intended place.
The layout script moved each generated cell with `move to`, which reads the box in other units
than `select bbox` gives, so only a cell whose outline starts at its origin landed where asked, and
the MIM generator's cell is centred on its origin. Once placed, LVS found three capacitors where
the schematic has one, because the generator joins the plates of a column only. A metal4 strap
drawn across the top plates then shorted vref to vss, because the generator joins the bottom
plates of a column on a metal4 strip at the column's right edge.

Fix: cells are placed by relative moves. The columns' bottom plates are joined by metal3 along
the array's bottom edge, and their top plates by metal4 above the array, from each column's
top-plate stub, where no bottom strip reaches. `signoff run signoff/bandgap_core.toml` then passes
DRC and LVS with the filter in place.
