.subckt copsa_bias iref nbias pbias bias_ok pd_bias vdd vss

* mirror
xdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.15 l=1 ad=0.6235 as=0.6235 pd=4.88 ps=4.88 $ 2.15 rather than 2 because the narrow diode runs a lower current density than the tail
xpassn iref active nbias vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low threshold and wide, about 6 kohm at ss, 1.62 V, -40 C with nbias near 0.82 V
xpassp iref pd_bias nbias vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the nfet alone is near threshold there and a regular-vt pair reaches 900 kohm
xdecap vss nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.25 pF by area, 0.22 pF at the operating point, small enough to settle in 40 ns at ss

* power-down
xinvp active pd_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
xinvn active pd_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xshunt iref pd_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the 10 uA reference, iref stays under 15 mV
xclamp nbias pd_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the decap in a few ns
xpclamp pbias active vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; the leg is off with nbias, so pbias would float

* load source reference
xpleg pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=1 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 $ a third of the diode's W, for about 60% of each preamplifier side's current in the sources
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ one finger of a load source, which has eight

* start-up of pbias
* The sources' gates hold about 0.3 pF, which the reference alone slews down by up to 1.25 V in 90 ns
* at ss and -40 C. Eight times its current is added until pgood rises, and none in power-down.
xbstp1 boost_stack pgood vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, boost = nor(pgood, pd_bias)
xbstp2 boost pd_bias boost_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbstn1 boost pgood vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbstn2 boost pd_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpboost pbias nbias boost_sink vss sky130_fd_pr__nfet_01v8 w=5.8 l=1 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ eight times the reference leg
xpboostsw boost_sink boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops a few tens of mV at 22 uA

* current detector
* The load is always on. It draws nothing in power-down because nbias is clamped, and it keeps
* sense high there so that bias_ok cannot pulse while the load would charge the node after release.
* Its current follows vdd and the pmos corner by more than 3 to 1, so the trip is placed below half
* of nominal to keep fs at 1.98 V and -40 C tripping under 7.5 uA.
xsense sense nbias sensed vss sky130_fd_pr__nfet_01v8 w=1.08 l=1 ad=0.3132 as=0.3132 pd=2.74 ps=2.74 $ half the diode, 5 uA at nominal
xsensep sensed pgood vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sense falls only once pbias is up as well
xload sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, 1.8 uA at tt, trips at 3.7 uA in the diode

* pbias detector: pgood rises once the reference's mirror outruns a smaller mirror of nbias
xpsense pgood pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.7 uA at nominal
xpload pgood nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.5 uA, so pgood rises near 70% of the sensed current
xpdgood pgood pd_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds pgood low in power-down

* bias_ok = nor(sense, pd_bias)
xnorp1 stack pd_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, drives one flip-flop input
xnorp2 bias_ok sense stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xnorn1 bias_ok sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnorn2 bias_ok pd_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends
