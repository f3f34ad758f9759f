# macro at sf timed out in the whole run

In the first whole `signoff run` on a clean clone the five `macro` runs
started together with one more whole-macro deck beside them. With six such
runs sharing the memory bandwidth, `macro` took 48 to 58 minutes (tt, ss, ff
and fs) against 40 to 44 minutes with fewer beside it, and the sf run reached
its 60 minute limit and was stopped, so `array_pattern` had no figure at sf.

`minutes` of the `macro` bench is now 120.
