Wake-up slowed by the pbias line
================================

With bias_ok waiting for pbias as well as nbias, `signoff sim` of the wakeup bench at ss (schematic
core with the extraction's wire loads) gave 164.6 ns against the specification's 150 ns.

Cause: pbias is held at vdd in power-down and must fall to 0.37 V at ss and -40 C, 1.25 V below
vdd, through about 0.3 pF of source and cancelling gates, on the reference's 2.5 uA. It took about
90 ns, after nbias had settled.

Fix: a boost leg in copsa_bias, eight times the reference's mirror of nbias, on from the release of
power-down until the pbias detector's pgood rises. pbias then falls within about 10 ns of nbias's
settling, undershoots its level by 0.1 V, and is back within 30 ns. The same run gave 104.6 ns, with
pbias 0.34% from its final value at ready.
