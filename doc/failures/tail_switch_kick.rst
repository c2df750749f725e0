nbias kicked by the preamplifier's tail switch
==============================================

The first cut gated the preamplifier's tail with an NMOS switch in its source (nfet_01v8, W = 30 um,
L = 0.15 um) and nothing else on nbias. With tail_en back 2.5 ns after clk falls, nbias at tt was
7.3 mV low at the equaliser's release and 4.4 mV low at the earliest sense enable in 100 MHz
steady state, 0.94% of its value with the tail held on. The figures are from a copy of the nbias
bench's deck at tt with the schematic blocks, run once in ngspice and not kept.

Cause: as the switch opens, the tail's source rises and its gate gives its channel charge back to
nbias, and as the switch closes the gate takes it again. The bias diode's 10 uA restores nbias
through the 0.22 pF decap with a time constant of a few nanoseconds, so the kick of the turn-on
has not died away by the release.

A cancelling device on nbias (below) was first drawn at W = 10 um. It overcorrected, and `signoff
sim signoff/copsa.toml nbias --corner tt,ss,ff,sf,fs --samples 0 --schematic` gave nbias_error_pct
from 0.66% at sf to 1.38% at ff, with nbias high.

Fix: an nfet_01v8 of the tail's L with its gate on nbias and its source and drain on tail_en. Its
channel forms while tail_en is low, so it takes charge from nbias as the tail gives it back and
returns it as the tail takes it. Since its charge and the tail's both follow nbias less the
threshold, the cancellation holds across the corners. At W = 4 um the same command without
--schematic, on the extracted core, gave 0.094% at tt, 0.017% at ss, 0.184% at ff, 0.012% at sf
and 0.166% at fs.
