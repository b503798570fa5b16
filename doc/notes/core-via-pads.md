# Via pads of the core layout

The first core layout drew each via2 with a metal2 pad of 0.30 by 0.46 um, long in y. On the
resistor array's head tracks (0.5 um pitch) such a pad came within 0.11 um of the next track
(met2.2, 0.14 um), where a drop left a track beside another resistor's track. Each via3 sat on a
metal3 pad of 0.30 um, narrower than the via3 itself, so Magic reported the metal3 overlap of
via3 (0.03 um in one direction) at every bus connection.

Fix: the via2's metal2 pad runs along the track (0.46 by 0.30 um) and every via3 has a metal3 pad
of 0.38 um square. Both decks then report no violation.
