# pnp array collectors too close at the cell's own size

The first core layout placed the nine pnp_05v5_W3p40L3p40 cells side by side at their outline of
6.7 um. The collector rings of neighbouring cells then stood 0.26 um apart, and both DRC decks
reported diffusion spacing under 0.27 um (difftap.3) along every shared edge of the 3 by 3 array.

Fix: the array is placed at the kit's own pitch of 6.44 um, at which neighbouring cells share one
collector ring. The array is 19.58 um square inside its guard ring.
