CI wall time close to its 25 minutes
====================================

The whole ``.ci/run`` on a clean clone with an empty HOME took 1344 s (9065 s of CPU) on commit
3a2b713, 1299 s (8814 s) on dd768b1, 1357 s on e541f1a and 1412 s (9601 s, 23 min 34 s of wall time
with the installs) on 641f281 and 1418 s (9891 s, 23 min 40 s) on 1c11074, both of which changed
documents only. The first three gave identical values.csv, and the datasheets generated from the
runs of 641f281 and 1c11074 equal the one from dd768b1, so the spread of about 9% is the machine's,
not the design's.

Cause: at 1418 s the run kept 82 s of the 25 minutes; the macro's rows took 1285 s of it in
signoff's count.

Fix: none in this session. The route is less CPU a bench, as in the CPU cut that landed before
commit dd768b1 (alter in place of reset, a narrower bisection bracket); no row is dropped.
