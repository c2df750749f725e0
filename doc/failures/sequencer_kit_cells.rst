Sequencer's kit cells simulated from their schematics
=====================================================

The hand stand-in of copsa_wake was a [library] schematic in signoff/copsa.toml, and its kit cells
(the clock-blocking nand2, the synchroniser's flip-flops, the sense-enable nand3 and inverter, the
precharge driver and the equaliser's delay chain) ran in every macro bench from the kit's schematic
netlist. The [[cell]] entries with parasitics = "c" reach only the kit cells that a deck or an
included fixture instantiates: the deck of the supply-current bench on the stand-in listed the
sequencer's cells under copsa_wake without junction or wiring capacitance, and defined buf_2 twice
(once extracted for the bench's pd driver, once from the schematic for ready). The offset, read35,
gain and core benches were not affected, since their fixtures instantiate their own copy of the
equaliser chain at deck level.

Cause: signoff takes the children of a project schematic from the kit's SPICE library, and applies a
kit cell's parasitics key only where the deck itself names the cell. The earlier note on the kit
cells' delays assumed that listing a kit cell covered every use of it.

Fix: the sequencer's netlist, synthesised from rtl/copsa_wake.sv, is not listed as a cell. The macro
fixture includes it as it includes cells/copsa.spice, so its kit cells are named in the deck and run
from their extracted layouts, each defined once. On the synthesised sequencer the supply current at
tt rose to 159.37 uA against 155.1 uA on the stand-in (`signoff sim signoff/copsa.toml active
--corner tt`), although its flip-flops stop toggling once ready is high. The sense delay and the
wake-up were run again on the same tree; their figures are in the README.
