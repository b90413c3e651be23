# CI time with the model bench

## What failed
The first full `signoff run signoff/wurx.toml` with the model bench and its planted fault (commit 04ae704) took 29.6 minutes on this machine. The rows took 1406 s and the faults 369 s, which left almost nothing of the 30 minute aim for the tests, the layout and the LNA's own configuration.

## Cause
signoff starts the rows in the order of the limits file, so the wake-up bench, at about 13 minutes a corner the longest, starts only after the 150 balance samples. The balance samples had grown from about 14.5 to 17 s with the model-only run. The fault check reruns the model bench at five corners in two waves, so its time is twice that of one bench, and the bench's gain test was a 1.1 us transistor transient.

## Fix
- The model bench's gain test and the balance bench's model readings take one IF period from 0.1 us of a 0.6 us record. Both gains moved by under 0.005 dB.
- The follower drive transients of the model bench run at a 10 ps step, with the same fitted figures at tt.
- The wake-up bench runs records of 1 and 2.5 us in place of 1.5 and 3 us. At tt, ss_cold and ss_hot it gave the same wake-up figures. A 100 ps step limit was also tried and saved no time, because the LO edges set the step.

`.ci/run` on a clean clone of commit 58fa346 then took 1496 s, and of commit 7a3b97e 1349 s.
