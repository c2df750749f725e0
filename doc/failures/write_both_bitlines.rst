Pattern write failed at fs
==========================

read_pattern_all_corners read 16 of 32 cells wrong at fs (1.98 V, 125 C) and passed at the other
corners. The cells written with a 1 still held a 0.

Cause: the bench writes eight rows at once, and the first write driver only pulled one bitline
low and left the other floating. Every open cell that held a 0 discharged the floating bitline
too, so both lines sat near 0 V (0.08 V and 0.40 V) and no cell could flip. At fs the driver's
slow NMOS lost most of the race.

Fix: the write driver now holds the other bitline at vddc with a PMOS (both W = 4 um), as a real
write driver does. All 32 reads are right at fs.

The 16 wrong reads are from a read_pattern run at fs made before commit 9407771, whose log was
not kept; all 32 reads were right at fs in the whole runs of commits 9407771 and 3827cce.
