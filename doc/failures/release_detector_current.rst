Current through copsa_release's detectors
=========================================

With pfet_01v8_lvt detectors (W = 0.42 um, L = 0.35 um) over an nfet_01v8 of minimum size, the
cell drew 31.8 uA at 100 MHz at ff, 1.98 V, 125 C, of which 10.9 uA went through the two detectors
(their own supply in a scratch deck), against a few uA for the whole cell.

Cause: hot and at 1.98 V the low-threshold pmos starts to conduct once the ramp is about 0.3 V
below vdd, while the nmos is still fully on, so both conducted for about a nanosecond on each ramp.

Fix: the detector's devices are long (pmos L = 1 um, nmos L = 0.5 um), and a minimum nmos gated by
the detector's output empties the ramp's sink once the detector trips, so the detector passes its
threshold in tens of ps. In the same deck (eq loaded with 15 fF and tail_en with 40 fF, run once a
corner and not kept) the detectors of the committed cell draw 2.1 uA at ff and 1.4 uA at tt, and the
whole cell 20.7 uA and 17.5 uA, of which about 10 uA charges those two loads.
