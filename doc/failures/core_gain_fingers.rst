Gain at sense enable of the drawn core on the revised preamplifier
==================================================================

With the preamplifier of commit b9ba3bc (its cells, copsa_bias, copsa_release and bench fixtures)
and this layout, core_gain_tsae on the extracted core gave 4.00 V/V at tt and 2.83 V/V at ff against
at least 3, while the schematic core gave 4.03 V/V at ff (`signoff sim signoff/copsa_core.toml core
--corner ff`, with and without `--schematic`). The margin revision's core gave 2.92 V/V extracted
and 3.62 V/V on the schematic at ff.

Cause: the models as much as the wiring. With every wiring capacitor taken out of the extracted run
deck, ngspice gave 3.38 V/V at ff. The schematic gives the diode loads and the cross pair as single
devices of 9.1 and 5.2 um and the sources as 16.8 um with nf=8, but the layout draws fingers of 1.3
and 2.1 um, which the kit's models put in other width bins. At ff, 125 C and a Vsg of 0.7 V one
pfet_01v8_lvt of 9.1 um by 0.7 um carries 64.5 uA and seven of 1.3 um carry 70.4 uA. The schematic
with those devices written as the drawn fingers gave 3.57 V/V at ff.

Not fixed in the layout. The schematic should give each finger as drawn, by repeated instances since
copies made with m= share one mismatch draw, and the loads be sized again on it. The rest is the
extracted outputs' 23.5 fF of wiring.
