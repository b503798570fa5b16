# Release share read across two copies of the core

The release bench divided the replica current of an open copy of the core, whose mirror gates were
forced, by that of a second, closed-loop copy. Each copy had its own mismatch draw, so the 30-sample
spread of startup_release carried the difference in core current between two dies.

Fix: one copy serves both runs. The loop is closed for the nominal output, then opened by
testbench resistors that signoff's alterparam switches between runs of one sample, with the gates
forced and ramped as before. Last, the gates are held where the kick let go, and the output is read
once the filter has settled. The share is that output over the nominal one, so it is the branch
current of the same part at its own release. The replica's current cannot be read on the extracted
start-up, whose devices are renumbered, and the output is the branch that the release protects.

Read on the output, the share is 1.1 to 1.4 points below the replica's, because the output mirror
and the replica are separate copies of vg with their own mismatch. Over 30 samples at
ss_high_cold, on the schematic, the share's sigma was 1.03 points.
