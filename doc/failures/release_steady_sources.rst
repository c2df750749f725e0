Release delay in steady state at ss with the load sources
=========================================================

With the load sources and their switches in, the tail 16 um wide and the tail's cancelling device
scaled with it to 4.3 um, the nbias bench at ss gave a release_error_pct of 1.04 to 1.13%, against
the 1% of release_steady (schematic core with the extraction's wire loads, no mismatch).

Cause: at ss and -40 C the release's detector trips with the ramp only about 20 mV above ground,
where the ramp's mirror device is in triode and the time left depends steeply on nbias. nbias came
into the fifth cycle's clk rise 2.1 mV below its static value, the residue of the tail switch's kick,
and into the first cycle at its static value.

Fix: the tail's cancelling device widened to 5.6 um, a third of the tail's gate area. At 3.8, 4.8,
5.4 and 6 um the release error at ss was 1.37, 0.89, 0.61 and 0.34%, and nbias_error_pct stayed
at 0.27% or less at ss, ff, sf and fs.
