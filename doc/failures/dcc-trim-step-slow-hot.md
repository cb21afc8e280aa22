# Corrector trim step at slow_hot

The first run of the `dcc` bench (scratch, slow_hot, commit 08ccabd) trimmed every seed within the 48 to 52 % limit, but seed 6 landed at 48.90 %, 1.10 % from 50 % and so more than half the limit. Its searches ended at codes -1 and -3, the mean rounded to -2, and code -1 would have given about 50.3 %.

Cause: with SLVT legs the step next to the mid code is 1.43 % at slow_hot (0.77 % at fast_cold), so half a step plus the residual comparator offset reaches 1 %. Each step grows with the trim edge's slowness, which is greatest at slow and hot.

Fix: the legs' data and switch devices are RVT. They lose more drive than the SLVT main devices at slow and hot, which brings the step there down to 0.91 % (0.52 % at fast_cold, 0.64 % at typical) and leaves the range at fast_cold at 5.4 % down and 4.0 % up, which the seeds' searches stay within (codes -11 to -2). Every seed then trims within 0.58 % of 50 % at the three corners. LVT legs gave 1.19 % at slow_hot. The staircases of the three leg types were scratch runs of 31 codes each on the recorded nominal clock.
