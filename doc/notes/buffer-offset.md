# VBE buffer offset over budget

With a 200/2 um input pair the buffer's 3-sigma offset over 30 samples was 1.37 mV against the
1.5 mV budget, with little margin for the systematic error.

Fix: a 260/2 um pair and PMOS sources of L = 12 um brought it to 1.08 mV at tt.
