# Tap reach in the amplifier's pair ring

The input pair of the error amplifier sits in one p-tap ring, four rows of 10 um wide fingers with
a tap strip across the middle. In the first layout the two tail devices had a row of their own
between the second pair row and the strip, which put the strip 3.9 um above that row.
`signoff run signoff/bandgap_amp.toml` failed DRC in Magic's full rules with 22 errors of LU.2
(n-diff farther than 15 um from a p-tap) on a band across the inner fingers of the second row,
centred 15.18 um from the contacts of both the ring below and the strip above. With the row gap
cut from 1.0 to 0.6 um the band's centre lay 14.98 um from both contacts and the check still
failed there, so Magic counts a little less than 15 um from the edge of a tap's contact. KLayout's
deck has no such rule and passed.

Fix: the tail devices sit at the left end of the strip's row, and the strip runs beside them at the
height of their diffusion, with their sources joined to the strip and the ring on metal1. The
second row then lies within 14 um of the strip's contacts, and the fingers next to the tail devices
are within 12 um of the ring's left side.
