.subckt copsa_bias iref nbias bias_ok pd_bias vdd vss

* mirror
xdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.15 l=1 ad=0.6235 as=0.6235 pd=4.88 ps=4.88 $ 2.15 rather than 2 because the narrow diode runs a lower current density than the w=15 tail, 75 uA at tt
xpassn iref active nbias vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low threshold and wide, about 6 kohm at ss, 1.62 V, -40 C with nbias near 0.82 V
xpassp iref pd_bias nbias vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the nfet alone is near threshold there and a regular-vt pair reaches 900 kohm
xdecap vss nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.25 pF by area, 0.22 pF at the operating point, small enough to settle in 40 ns at ss

* power-down
xinvp active pd_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
xinvn active pd_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xshunt iref pd_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the 10 uA reference, iref stays under 15 mV
xclamp nbias pd_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the decap in a few ns

* current detector
* The load is always on. It draws nothing in power-down because nbias is clamped, and it keeps
* sense high there so that bias_ok cannot pulse while the load would charge the node after release.
* Its current follows vdd and the pmos corner by more than 3 to 1, so the trip is placed below half
* of nominal to keep fs at 1.98 V and -40 C tripping under 7.5 uA.
xsense sense nbias vss vss sky130_fd_pr__nfet_01v8 w=1.08 l=1 ad=0.3132 as=0.3132 pd=2.74 ps=2.74 $ half the diode, 5 uA at nominal
xload sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, 1.8 uA at tt, trips at 3.7 uA in the diode

* bias_ok = nor(sense, pd_bias)
xnorp1 stack pd_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, drives one flip-flop input
xnorp2 bias_ok sense stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xnorn1 bias_ok sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnorn2 bias_ok pd_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends
